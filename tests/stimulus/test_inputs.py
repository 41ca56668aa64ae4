import json
from pathlib import Path

import pytest
from conftest import placed_with_defaults

from didcam.array import netlist
from didcam.array.place import PlacementError
from didcam.stimulus import inputs

EVERY_BENCH = {"search.inc", "search.json", "ratio.inc", "standby.inc", "truth.inc", "truth.json", "random.inc",
               "random.json", "offset.inc", "wake.inc", "wake.json"}
ENERGY = {"energy.inc", "energy.json", "energy_split.inc", "energy_split.json"}


@pytest.fixture
def placed(tmp_path):
    return placed_with_defaults("tcam_16x16", tmp_path)[1:]


def test_every_bench_gets_its_stimulus_beside_the_placement(placed):
    found, path = placed
    written = inputs.write(path)
    assert {item.name for item in written} == EVERY_BENCH
    assert all(item.parent == path.parent for item in written)
    assert f" {found['cells'][0]['name']}\n" in (path.parent / "ratio.inc").read_text()


def test_ratio_rows_take_the_name_of_the_row_cell(placed):
    _, path = placed
    inputs.write(path, row_as="tcam_row16")
    assert " tcam_row16\n" in (path.parent / "ratio.inc").read_text()


def test_energy_adds_the_energy_bench_and_the_split_variant(placed):
    _, path = placed
    assert {item.name for item in inputs.write(path, energy=True)} == EVERY_BENCH | ENERGY


def test_netlister_and_stimulus_writers_each_write_their_own(placed, tmp_path):
    _, path = placed
    from_netlister = {item.name for item in netlist.write(path, tmp_path / "out", energy=True)}
    from_stimulus = {item.name for item in inputs.write(path, energy=True)}
    assert not from_netlister & from_stimulus
    assert "tcam_16x16_split.spice" in from_netlister


@pytest.mark.parametrize("change, message", [
    (lambda report: report["leaf_cells"]["tcam_ctrl"]["params"].pop("wake_up_ns"), "no wake-up plan"),
    (lambda report: report.pop("schemes"), "no wake-up plan"),
    (lambda report: report["leaf_cells"].pop("ml_sense"), "leaf_cells has no devices of ml_sense"),
])
def test_report_without_what_a_bench_needs_fails(placed, change, message):
    found, path = placed
    sizing = Path(found["sizing"])
    report = json.loads(sizing.read_text())
    change(report)
    sizing.write_text(json.dumps(report))
    with pytest.raises(inputs.StimulusError, match=message):
        inputs.write(path)


def test_garbled_sizing_report_fails(placed):
    found, path = placed
    Path(found["sizing"]).write_text("{not json")
    with pytest.raises(inputs.StimulusError, match="not JSON"):
        inputs.write(path)
    assert not list(path.parent.glob("*.inc"))


def test_missing_placement_fails(tmp_path):
    with pytest.raises(PlacementError, match="no such placement file"):
        inputs.write(tmp_path / "absent.json")
