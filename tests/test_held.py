import json
import subprocess
import sys
from pathlib import Path

import pytest

from didcam import held
from didcam.periphery import CELLS

REPO = Path(__file__).resolve().parents[1]
LUT = REPO / "build" / "lut"
MODEL = REPO / "tests" / "cases" / "comparator_fit.json"


def committed():
    return json.loads(held.HELD.read_text())


def written(tmp_path, change=None):
    data = committed()
    if change:
        change(data)
    path = tmp_path / "held.json"
    path.write_text(json.dumps(data))
    return path


def test_every_compiled_size_is_held_with_its_commit():
    data = committed()
    assert set(data["designs"]) == {"tcam_8x8", "tcam_16x16", "tcam_32x8"}
    for name in data["designs"]:
        found = held.load(name)
        assert found.commit == "938fa7f" and found.reason
        assert set(found.params) == set(CELLS)


def test_a_size_not_held_and_a_missing_file_give_none(tmp_path):
    assert held.load("tcam_64x32") is None
    assert held.load("tcam_16x16", tmp_path / "none.json") is None


def test_leaf_cells_take_each_cells_devices_from_its_generator():
    found = held.load("tcam_16x16")
    cells = held.leaf_cells(found)
    assert cells["tcam_compare"]["devices"]["NDA"] == {"model": "sg13_lv_nmos", "w_um": found.sizes.w_data,
                                                      "l_um": 0.13}
    assert cells["ml_sense"]["params"]["pair_w"] == found.sizes.w_pair


def test_the_report_round_trips(tmp_path):
    report = {"spec": {"name": "tcam_8x8"}, "built_scheme": "full_swing",
              "schemes": {"full_swing": {"sizes": committed()["designs"]["tcam_8x8"]["sizes"]}},
              "leaf_cells": {cell: {"params": params} for cell, params in
                             committed()["designs"]["tcam_8x8"]["params"].items()}}
    (tmp_path / "sizing.json").write_text(json.dumps(report))
    held.write([tmp_path / "sizing.json"], "abc1234", "a reason.", tmp_path / "held.json")
    found = held.load("tcam_8x8", tmp_path / "held.json")
    assert found.sizes == held.load("tcam_8x8").sizes and found.commit == "abc1234"


@pytest.mark.parametrize("change", [
    lambda data: data.pop("commit"),
    lambda data: data.update(reason=""),
    lambda data: data["designs"]["tcam_8x8"]["sizes"].pop("k"),
    lambda data: data["designs"]["tcam_8x8"]["sizes"].update(k="0.7"),
    lambda data: data["designs"]["tcam_8x8"]["sizes"].update(spare=1.0),
    lambda data: data["designs"]["tcam_8x8"]["params"].pop("ml_sense"),
    lambda data: data["designs"]["tcam_8x8"]["params"]["sl_driver"].update(driver_n_w=None),
])
def test_a_garbled_hold_fails(tmp_path, change):
    with pytest.raises(held.HeldError):
        held.load("tcam_8x8", written(tmp_path, change))


def test_an_unreadable_hold_or_report_fails(tmp_path):
    (tmp_path / "held.json").write_text("{")
    with pytest.raises(held.HeldError, match="not JSON"):
        held.load("tcam_8x8", tmp_path / "held.json")
    (tmp_path / "sizing.json").write_text("{}")
    with pytest.raises(held.HeldError, match="not a sizing report"):
        held.write([tmp_path / "sizing.json"], "abc1234", "a reason.", tmp_path / "out.json")


def size(tmp_path, *options):
    run = subprocess.run([sys.executable, "-m", "didcam", "size", str(REPO / "specs" / "tcam_8x8.toml"), "--lut", str(LUT),
                          "--comparator", str(MODEL), "--build", str(tmp_path), *options],
                         capture_output=True, text=True, cwd=REPO, timeout=600)
    assert run.returncode == 0, run.stderr
    return json.loads((tmp_path / "tcam_8x8" / "sizing.json").read_text())


@pytest.mark.lut
def test_the_built_design_is_the_held_one_and_the_choice_is_reported(tmp_path):
    report = size(tmp_path / "held")
    kept = held.load("tcam_8x8")
    assert {cell: item["params"] for cell, item in report["leaf_cells"].items()} == kept.params
    assert report["schemes"]["full_swing"]["sizes"]["k"] == kept.sizes.k
    assert report["held"]["commit"] == "938fa7f"
    own = report["held"]["own_choice"]

    # Without the hold the sizer builds its own choice, which the held report named
    free = size(tmp_path / "free", "--held", str(tmp_path / "none.json"))
    assert free["held"] is None
    assert free["schemes"]["full_swing"]["sizes"] == own["sizes"]
    for cell, values in own["differs"].items():
        for key, (built, chosen) in values.items():
            assert report["leaf_cells"][cell]["params"][key] == built
            assert free["leaf_cells"][cell]["params"][key] == chosen


@pytest.mark.lut
def test_the_size_command_refuses_a_garbled_hold(tmp_path):
    path = written(tmp_path, lambda data: data["designs"]["tcam_8x8"]["params"].pop("wl_driver"))
    run = subprocess.run([sys.executable, "-m", "didcam", "size", str(REPO / "specs" / "tcam_8x8.toml"), "--lut", str(LUT),
                          "--comparator", str(MODEL), "--held", str(path), "--build", str(tmp_path)],
                         capture_output=True, text=True, cwd=REPO, timeout=600)
    assert run.returncode != 0 and "wl_driver" in run.stderr
    assert not (tmp_path / "tcam_8x8").exists()
