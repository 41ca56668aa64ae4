import json
import re
from pathlib import Path

import pytest

from didcam.array import netlist, place
from didcam.cells import ml_sense, tcam_compare, tcam_store
from didcam.size.periphery import CELLS, SCHEME
from didcam.size.spec import load
from didcam.stimulus import inputs, offset_vectors
from didcam.stimulus.offset_vectors import CompanionError

REPO = Path(__file__).resolve().parents[2]
DEVICE = re.compile(r"^X(\S+) (\S+ \S+ \S+ \S+) (sg13_lv_[np]mos) w=(\S+)u l=(\S+)u$")

# A comparator away from the generator's own sizes, so that every width is checked
SENSE = {"pair_w": 2.0, "pair_fingers": 4, "clamp_w": 0.25, "latch_p_w": 0.45}


def sizing_report(spec_name, path):
    cells = {}
    for name, module in CELLS.items():
        if name == ml_sense.NAME:
            params = dict(SENSE)
            table = module.device_sizes(params)
        else:
            params = {"wake_up_ns": 1110.0} if name == "tcam_ctrl" else {}
            table = module.device_sizes(module.DRAWN if name in (tcam_store.NAME, tcam_compare.NAME) else None)
        cells[name] = {"params": params, "devices": {device: {"model": model, "w_um": w, "l_um": l}
                                                     for device, (model, w, l) in table.items()}}
    path.write_text(json.dumps({"spec": {"name": spec_name}, "leaf_cells": cells, "built_scheme": SCHEME,
                                "schemes": {SCHEME: {"sizes": {"k": 0.72}}}}))
    return path


def placed(tmp_path, name):
    spec = load(REPO / "specs" / f"{name}.toml")
    path = tmp_path / name / "placement.json"
    path.parent.mkdir()
    place.write(place.placement(spec, sizing_report(spec.name, path.parent / "sizing.json")), path)
    return spec, path


def subckt(text, name):
    body = text[text.index(f".subckt {name} "):text.index(f".ends {name}")].split("\n")
    return body[0].split()[2:], [DEVICE.fullmatch(line).groups() for line in body[1:] if line]


# COMPANION
@pytest.mark.parametrize("name", ["tcam_16x16", "tcam_8x8"])
def test_companion_is_ml_sense_widened_by_the_other_words(tmp_path, name):
    spec, path = placed(tmp_path, name)
    netlist.write(path, tmp_path / "out", leaves=True)
    inputs.write(path)
    ports, leaf = subckt((tmp_path / "out" / "ml_sense.spice").read_text(), ml_sense.NAME)
    text = (path.parent / "offset.inc").read_text()
    wide_ports, wide = subckt(text, offset_vectors.NAME)
    assert wide_ports == ports == ml_sense.PORTS
    assert len(leaf) == len(ml_sense.device_sizes(SENSE))
    assert [item[:3] for item in wide] == [item[:3] for item in leaf]
    for (_, _, _, w, l), (_, _, _, wide_w, wide_l) in zip(leaf, wide):
        assert float(wide_w) == pytest.approx(float(w) * (spec.words - 1), abs=1e-9)
        assert wide_l == l
    assert not re.search(r"(?i)\bm\s*=", text)


def test_report_without_ml_sense_fails(tmp_path):
    _, path = placed(tmp_path, "tcam_16x16")
    sizing = path.parent / "sizing.json"
    report = json.loads(sizing.read_text())
    del report["leaf_cells"][ml_sense.NAME]
    sizing.write_text(json.dumps(report))
    with pytest.raises(inputs.StimulusError, match="no devices of ml_sense"):
        inputs.write(path)
    assert not (path.parent / "offset.inc").exists()


def test_companion_without_ml_sense_or_other_words_fails(tmp_path):
    _, tables = netlist.load_sizing(sizing_report("tcam_16x16", tmp_path / "sizing.json"))
    with pytest.raises(CompanionError, match="no ml_sense"):
        offset_vectors.companion({name: item for name, item in tables.items() if name != ml_sense.NAME}, 16)
    with pytest.raises(CompanionError, match="no other word"):
        offset_vectors.companion(tables, 1)
    assert offset_vectors.companion(tables, 2).name == offset_vectors.NAME


def test_width_off_the_grid_fails(tmp_path):
    _, tables = netlist.load_sizing(sizing_report("tcam_16x16", tmp_path / "sizing.json"))
    table, params = tables[ml_sense.NAME]
    table["NTAIL1"] = (table["NTAIL1"][0], 0.155, table["NTAIL1"][2])
    with pytest.raises(CompanionError, match="NTAIL1"):
        offset_vectors.companion(tables, 16)


def test_bench_holds_one_companion_after_the_dut():
    bench = (REPO / "benches" / "offset.sp").read_text()
    instances = re.findall(r"(?m)^x\S+ .*$", bench)
    assert instances == ["xdut ml vref sae match vdd 0 ml_sense",
                         "xcompanion matched vref sae companion vdd 0 ml_sense_companion"]
    assert ".include $ROOT/build/tcam_16x16/offset.inc" in bench
