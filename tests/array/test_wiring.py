import copy
import json
import shutil
from pathlib import Path

import pytest

from didcam.array import wiring
from didcam.size import sizer

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "wiring"


# PER-BIT FIGURES OF AN EXTRACTED ROW
def test_per_bit_wiring_against_the_hand_sum():
    """tests/cases/wiring/row2.spice, two bits. ML: 1.0 + 0.4 to VSS over two pieces, 0.1 to SL1_0,
    0.1 to SLB2_1 and 0.2 to WL, 1.8 fF over 2 bits. SL1: 0.9 + 0.1 and 1.1 (a continued line), 2.1 fF
    over 2 columns. D2B: 0.5 and 0.7 to VDD."""
    found = wiring.per_bit(CASES / "row2.spice", 2)
    totals = {line: found[line]["total_ff"] for line in wiring.LINES}
    assert totals == {"ML": 0.9, "WL": 1.1, "CFOOT": 0.6, "SL1": 1.05, "SLB2": 1.0, "D1": 1.0, "D1B": 0.6,
                      "D2": 0.6, "D2B": 0.6}
    assert found["ML"]["to_ff"] == {"supply": 0.7, "SL1": 0.05, "SLB2": 0.05, "WL": 0.1}
    assert found["SLB2"]["to_ff"] == {"storage": 0.5, "supply": 0.45, "ML": 0.05}


def test_a_scale_letter_is_read():
    assert wiring.value("0.4f") == pytest.approx(0.4e-15, rel=1e-12, abs=0)
    assert wiring.value("1.5e-15") == pytest.approx(1.5e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "x", "1.0e-15q", "fF"])
def test_a_garbled_capacitance_fails(text):
    with pytest.raises(wiring.WiringError):
        wiring.value(text)


def test_a_capacitor_line_that_is_not_understood_fails(tmp_path):
    text = (CASES / "row2.spice").read_text().replace("Cw6 CFOOT VSS 1.2e-15", "Cw6 CFOOT VSS 1.2e-15 m=1")
    (tmp_path / "row2.spice").write_text(text)
    with pytest.raises(wiring.WiringError, match="not understood"):
        wiring.per_bit(tmp_path / "row2.spice", 2)


def test_a_missing_port_or_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no port SL1_2"):
        wiring.per_bit(CASES / "row2.spice", 3)
    with pytest.raises(wiring.WiringError, match="no extracted netlist"):
        wiring.per_bit(tmp_path / "none.spice", 2)


def test_a_line_without_wiring_fails(tmp_path):
    lines = [line for line in (CASES / "row2.spice").read_text().splitlines() if not line.startswith("Cw6 ")]
    (tmp_path / "row2.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(wiring.WiringError, match="no wiring on CFOOT"):
        wiring.per_bit(tmp_path / "row2.spice", 2)


# RECORD
def record_rows():
    return {"row2": {"bits": 2, "pitch_nm": [5760, 4340], "lines": wiring.per_bit(CASES / "row2.spice", 2)}}


def test_the_record_reads_back(tmp_path):
    path = tmp_path / "wiring.json"
    wiring.write_record(record_rows(), path)
    assert wiring.load(path) == record_rows()
    assert json.loads(path.read_text())["generator"].startswith("make wiring")


@pytest.mark.parametrize("change", [
    lambda record: record.pop("rows"),
    lambda record: record["rows"]["row2"].pop("lines"),
    lambda record: record["rows"]["row2"]["lines"].pop("SLB2"),
    lambda record: record["rows"]["row2"]["lines"]["ML"].update(total_ff=0),
    lambda record: record["rows"]["row2"]["lines"]["ML"].update(total_ff="1.1"),
    lambda record: record["rows"]["row2"].update(bits=0),
    lambda record: record["rows"]["row2"].update(pitch_nm=[5760]),
])
def test_a_garbled_record_fails(tmp_path, change):
    path = tmp_path / "wiring.json"
    wiring.write_record(record_rows(), path)
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    with pytest.raises(wiring.WiringError):
        wiring.load(path)


def test_a_missing_or_unreadable_record_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no wiring record"):
        wiring.load(tmp_path / "none.json")
    (tmp_path / "wiring.json").write_text("{")
    with pytest.raises(wiring.WiringError, match="not JSON"):
        wiring.load(tmp_path / "wiring.json")


# RECORD AGAINST AN EXTRACTION
def scaled(rows, line, factor):
    found = copy.deepcopy(rows)
    found["row2"]["lines"][line]["total_ff"] *= factor
    return found


@pytest.mark.parametrize("factor", [0.949, 1.051])
def test_a_line_just_past_five_percent_either_way_fails(factor):
    misses = wiring.compare(record_rows(), scaled(record_rows(), "SL1", factor))
    assert len(misses) == 1 and misses[0].startswith("row2 SL1")


@pytest.mark.parametrize("factor", [0.951, 1.049])
def test_a_line_within_five_percent_passes(factor):
    assert wiring.compare(record_rows(), scaled(record_rows(), "ML", factor)) == []


def test_a_row_missing_on_either_side_fails():
    assert wiring.compare(record_rows(), {}) == ["row2: not extracted"]
    assert wiring.compare({}, record_rows()) == ["row2: not in the record"]


def test_the_committed_record_holds_against_a_fresh_extraction(tmp_path):
    """signoff extract on the tiled row cells of this build, against didcam/data/wiring.json."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the record cannot be checked")
    for cell in wiring.ROWS:
        if not (REPO / "build" / "gds" / f"{cell}.gds").is_file():
            pytest.fail(f"build/gds/{cell}.gds is not built; run make tiles")
    wiring.extract(list(wiring.ROWS))
    misses = wiring.compare(wiring.load(), wiring.measure())
    assert misses == []


# THE SIZER'S USE
def test_the_sizer_takes_the_row_of_its_bits_or_the_longest(tmp_path):
    rows = record_rows()
    rows["row4"] = copy.deepcopy(rows["row2"]) | {"bits": 4}
    rows["row4"]["lines"]["ML"]["total_ff"] = 2.0
    path = tmp_path / "wiring.json"
    wiring.write_record(rows, path)
    assert sizer.Wiring.from_record(2, path).ml == pytest.approx(0.9e-15, rel=1e-9, abs=0)
    assert sizer.Wiring.from_record(4, path).ml == pytest.approx(2.0e-15, rel=1e-9, abs=0)
    longest = sizer.Wiring.from_record(32, path)
    assert longest.row == "row4"
    assert longest.search_line == pytest.approx(1.05e-15, rel=1e-9, abs=0)
    assert longest.search_to_ml == pytest.approx(0.05e-15, rel=1e-9, abs=0)


def test_the_sizer_refuses_a_missing_record(tmp_path):
    with pytest.raises(sizer.SizingError, match="no wiring record"):
        sizer.Wiring.from_record(16, tmp_path / "none.json")
