import json
import re
from pathlib import Path

import pytest
from conftest import placed_with_defaults

from didcam import cli
from didcam.array import netlist

REPO = Path(__file__).resolve().parents[2]
RECORD = REPO / "tests" / "cases" / "wired" / "record.json"


@pytest.fixture
def placed(tmp_path):
    return placed_with_defaults("tcam_8x8", tmp_path)[1:]


def capacitors(text):
    return {name: (first, second, value) for name, first, second, value
            in re.findall(r"(?m)^X(C\S+) (\S+) (\S+) cparasitic c=(\S+)f$", text)}


def body(text, cell):
    return text[text.index(f".subckt {cell} "):text.index(f".ends {cell}\n")]


# LUMPED VALUES
def test_replica_runs_against_the_placement(placed):
    """The bit array starts east of wl_driver (8.00 um), and the replica row lies on the south edge, so the
    east end of its ML (1.06 um up the cell) is at (8.00 + 8 x 5.76, 1.06) = (54.08, 1.06) um. RPRE takes
    the next 2.88 um, and tcam_ctrl sits at (56.96, 0) with RML at (0, 1.06), a run of 2.88 um. Its RSL
    pin is at (56.96, 0). The conducting stacks are RBIT5, RBIT6 and RBIT7, SLB2 at 1.44 um on their south
    edge: (38.24, 0), (44.00, 0) and (49.76, 0). The nearest is 56.96 - 49.76 = 7.20 um away, and the
    farthest 2 x 5.76 um further, 18.72 um."""
    found, _ = placed
    runs = netlist.replica_runs(found)
    assert (runs["ml_net"], runs["sl_net"], runs["sl_line"]) == ("RML", "RSL", "SLB2")
    assert (runs["bits"], runs["stacks"]) == (8, 3)
    assert (runs["ml_nm"], runs["sl_nm"]) == (2880, 18720)


def test_replica_runs_in_either_order_of_the_instances(placed):
    found, _ = placed
    forward = netlist.replica_runs(found)
    found["cells"][-1]["instances"].reverse()
    assert netlist.replica_runs(found) == forward


def test_lumped_values_of_tcam_8x8(placed, tmp_path):
    """From the 8-bit row of the test record (fF per bit: ML 1.2, WL 2.0, SL1 1.0, SLB2 1.1, D1 1.25,
    D1B 1.5, D2 1.75, D2B 2.5; pitch 5.76 x 4.34 um):
    row ML 8 x 1.2 = 9.6 and WL 8 x 2.0 = 16.0;
    each column of 8 words SL1 8.0, SLB2 8.8, D1 10.0, D1B 12.0, D2 14.0, D2B 20.0;
    RML 8 x 1.2 + 2.88 um x 1.2 / 5.76 = 9.6 + 0.6 = 10.2;
    RSL 18.72 um x 1.1 / 4.34 = 4.74470.
    The record's other rows, tcam_row16 and tcam_row8_32x8 (9.0 and 5.0 on every line), must not be taken."""
    _, path = placed
    netlist.write(path, tmp_path / "schematic", wired=tmp_path / "wired", record=RECORD)
    text = (tmp_path / "wired" / "tcam_8x8.spice").read_text()
    row = capacitors(body(text, "tcam_row8_8x8"))
    assert row == {"CWML": ("ML", "VSS", "9.6"), "CWWL": ("WL", "VSS", "16")}
    array = capacitors(body(text, "tcam_8x8"))
    expected = {"SL1": 8.0, "SLB2": 8.8, "D1": 10.0, "D1B": 12.0, "D2": 14.0, "D2B": 20.0}
    for bit in range(8):
        for line, value in expected.items():
            net = f"{line}_{bit}"
            assert array.pop(f"CW{net}") == (net, "VSS", f"{value:g}")
    assert array == {"CWRML": ("RML", "VSS", "10.2"), "CWRSL": ("RSL", "VSS", "4.7447")}
    assert "RML has 8 bits of ML and a run of 2.88 um" in text and "RSL has a run of 18.72 um of SLB2" in text
    assert "tcam_row8_8x8" in text.split("\n")[1] and "never signed off" in text


def test_wired_netlist_holds_every_device_of_the_schematic(placed, tmp_path):
    _, path = placed
    netlist.write(path, tmp_path / "schematic", wired=tmp_path / "wired", record=RECORD)
    plain = (tmp_path / "schematic" / "tcam_8x8.spice").read_text().split("\n")
    wired = (tmp_path / "wired" / "tcam_8x8.spice").read_text().split("\n")
    kept = [line for line in wired if not line.startswith(("*", "XCW"))]
    assert kept == [line for line in plain if not line.startswith("*")]
    assert len(wired) - len(kept) == 4 + (1 + 2) + (3 + 6 * 8 + 2)  # header, then each cell's comments and capacitors


# REFUSED RECORDS
def garbled(path, change):
    record = json.loads(RECORD.read_text())
    change(record)
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("change, message", [
    (None, "no wiring record"),
    ("{not json", "not JSON"),
    (lambda record: record["rows"]["tcam_row8_8x8"]["lines"]["SLB2"].update(total_ff="1.1"), "SLB2 has total_ff"),
    (lambda record: [record["rows"].pop(name) for name in ("tcam_row8_8x8", "tcam_row8_32x8")], "no row of 8 bits"),
    (lambda record: record["rows"]["tcam_row8_8x8"].update(pitch_nm=[5760, 4000]), "bit pitch"),
])
def test_refused_record_fails_and_writes_nothing(placed, tmp_path, change, message):
    _, path = placed
    record = tmp_path / "record.json"
    if isinstance(change, str):
        record.write_text(change)
    elif change:
        garbled(record, change)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.write(path, tmp_path / "schematic", wired=tmp_path / "wired", record=record)
    assert not (tmp_path / "schematic").exists() and not (tmp_path / "wired").exists()


def test_netlist_command_exits_1_with_the_message(placed, tmp_path, capsys):
    _, path = placed
    code = cli.main(["netlist", str(path), "--out", str(tmp_path / "schematic"), "--wired", str(tmp_path / "wired"),
                     "--wiring", str(tmp_path / "absent.json")])
    assert code == 1
    assert "absent.json: no wiring record" in capsys.readouterr().err
    assert cli.main(["netlist", str(path), "--out", str(tmp_path / "schematic"), "--wired", str(tmp_path / "wired"),
                     "--wiring", str(RECORD)]) == 0
    assert (tmp_path / "wired" / "tcam_8x8.spice").is_file()
