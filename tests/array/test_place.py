import json
import re
from pathlib import Path

import pytest
from conftest import placed_with_defaults, report_with_defaults

from didcam import cli
from didcam.array import netlist, place
from didcam.cells import ml_precharge, tcam_bit, tcam_compare
from didcam.size.spec import load

REPO = Path(__file__).resolve().parents[2]
SPECS = REPO / "specs"


@pytest.fixture
def placed(tmp_path):
    return placed_with_defaults("tcam_8x8", tmp_path)


def rewrite(path, change):
    found = json.loads(path.read_text())
    change(found)
    path.write_text(json.dumps(found))
    return path


def instance(found, name):
    array = found["cells"][-1]
    return next(item for item in array["instances"] if item["name"] == name)


# PLACEMENT
@pytest.mark.parametrize("name", ["tcam_8x8", "tcam_16x16", "tcam_32x8", "tcam_64x32"])
def test_every_size_places(tmp_path, name):
    spec = load(SPECS / f"{name}.toml")
    found = place.placement(spec, report_with_defaults(spec.name, tmp_path / "sizing.json"))
    row, array = found["cells"]
    assert [item["name"] for item in row["instances"]] == [f"BIT{bit}" for bit in range(spec.bits)]
    counts = {}
    for item in array["instances"]:
        counts[item["cell"]] = counts.get(item["cell"], 0) + 1
    assert counts[row["name"]] == counts["wl_driver"] == counts["ml_sense"] == spec.words
    assert counts["sl_driver"] == counts["dl_driver"] == spec.bits and counts["tcam_ctrl"] == 1
    assert counts["tcam_compare"] == spec.bits and counts["ml_precharge"] == spec.words + 1  # with the replica


def test_bit_zero_is_the_west_column(placed):
    _, found, _ = placed
    row = found["cells"][0]
    xs = [item["origin"][0] for item in row["instances"]]
    assert xs == sorted(xs) and xs[0] == 0
    array = found["cells"][-1]
    assert instance(found, "SA0")["origin"][0] > instance(found, "ROW0")["origin"][0] > instance(found, "WLD0")["origin"][0]
    assert instance(found, "SLD0")["origin"][0] < instance(found, "SLD7")["origin"][0]
    assert array["ports"][:2] == ["VDD", "VSS"]


def test_supplies_lead_the_long_port_lists(tmp_path):
    # ngspice-45 leaves a VDD port in the 100th place or later open, because the corners define vdd.
    spec = load(SPECS / "tcam_64x32.toml")
    found = place.placement(spec, report_with_defaults(spec.name, tmp_path / "sizing.json"))
    for cell in found["cells"]:
        assert len(cell["ports"]) > 100 and cell["ports"][:2] == ["VDD", "VSS"]


# REPLICA ROW AND FRAMES
# RSL crosses RPRE (half a bit width) and the three stacks' bits, at most three and a half bit widths
# wherever SLB2 lies in the bit. Four bit widths leave half a bit width for the height of the RSL pin,
# and a stack one bit further west from tcam_ctrl goes past them.
RSL_LIMIT_NM = 4 * tcam_bit.WIDTH


@pytest.mark.parametrize("name", ["tcam_8x8", "tcam_16x16", "tcam_32x8"])
def test_replica_is_no_longer_than_a_word(tmp_path, name):
    spec = load(SPECS / f"{name}.toml")
    found = place.placement(spec, report_with_defaults(spec.name, tmp_path / "sizing.json"))
    runs = place.replica_runs(found)
    sense, word = instance(found, "SA0"), instance(found, "ROW0")
    word_ml = place.pin_at(sense, found["leaves"]["ml_sense"], "ML")[0] - word["origin"][0]
    assert word_ml == spec.bits * tcam_bit.WIDTH + ml_precharge.WIDTH
    assert runs["bits"] * tcam_compare.WIDTH + runs["ml_nm"] <= word_ml
    assert runs["stacks"] == 3 and runs["sl_nm"] <= RSL_LIMIT_NM

    # Along the south edge, under the bit columns, with the stacks at the east end
    for bit in range(spec.bits):
        replica = instance(found, f"RBIT{bit}")
        assert replica["origin"] == [instance(found, f"SLD{bit}")["origin"][0], 0]
        assert (replica["pins"]["SLB2"] == "RSL") == (bit >= spec.bits - 3)
    assert instance(found, "DLD0")["origin"][1] == tcam_compare.HEIGHT


def test_replica_runs_at_their_limits_pass(placed, tmp_path):
    _, found, path = placed
    assert place.replica_limits(found) == {"ml_nm": 8 * tcam_bit.WIDTH + ml_precharge.WIDTH, "sl_nm": RSL_LIMIT_NM}
    runs = place.replica_runs(found)
    assert 8 * tcam_compare.WIDTH + runs["ml_nm"] == place.replica_limits(found)["ml_nm"]
    rise = RSL_LIMIT_NM - runs["sl_nm"]
    rewrite(path, lambda found: found["leaves"]["tcam_ctrl"]["pins"].update(RSL=[0, rise]))
    assert place.replica_runs(place.load(path))["sl_nm"] == RSL_LIMIT_NM


def moved(found, name, dx=0, dy=0):
    origin = instance(found, name)["origin"]
    origin[0] += dx
    origin[1] += dy


@pytest.mark.parametrize("change, message", [
    (lambda found: found["leaves"]["tcam_ctrl"]["pins"].update(RML=[0, tcam_compare.PINS["ML"][1] + 1]),
     "the replica ML is 48961 nm long to the RML pin, more than a word's ML to its sense amplifier (48960 nm)"),
    (lambda found: found["leaves"]["tcam_ctrl"]["pins"].update(RSL=[0, RSL_LIMIT_NM - 18720 + 1]),
     "RSL runs 23041 nm to the replica's stacks, more than 4 bit widths (23040 nm)"),
    (lambda found: [instance(found, f"RBIT{bit}")["pins"].update(SLB2=net, O1=gate)
                    for bit, net, gate in ((4, "RSL", "VDD"), (7, "VSS", "VSS"))],
     "RSL runs 24480 nm to the replica's stacks"),
    (lambda found: moved(found, "CTRL", dx=-1), "the frames of RPRE [54080, 0, 56960, 4340] and CTRL"),
    (lambda found: found["leaves"]["tcam_ctrl"].update(height_nm=15691), "and SA0 [56960, 15690, 78530, 20030] overlap"),
    (lambda found: moved(found, "ROW1", dy=-1), "the frames of ROW0 [8000, 15690, 54080, 20030] and ROW1"),
    (lambda found: moved(found, "RBIT0", dy=-1), "RBIT0 at [8000, -1, 13760, 1689] nm lies outside the cell's frame"),
    (lambda found: found["cells"][-1].update(width_nm=found["cells"][-1]["width_nm"] - 1), "CTRL at [56960, 0, 148960"),
    (lambda found: found["cells"][-1].update(height_nm="50410"), "height_nm = '50410', not a positive whole number"),
    (lambda found: found["spec"].update(bits="8"), "spec bits = '8', not a positive whole number"),
    (lambda found: found["spec"].pop("bits"), "spec bits = None"),
])
def test_replica_or_frames_past_their_limits_fail(placed, tmp_path, change, message):
    refused(placed, tmp_path, change, message)


@pytest.mark.parametrize("order", [list, lambda items: items[::-1]])
def test_overlap_is_found_in_either_order_of_the_instances(placed, order):
    _, _, path = placed

    def change(found):
        moved(found, "CTRL", dx=-1)
        array = found["cells"][-1]
        array["instances"] = order(array["instances"])

    rewrite(path, change)
    with pytest.raises(place.PlacementError, match="overlap"):
        place.load(path)


def test_frames_that_abut_pass(placed):
    _, found, _ = placed
    rows = [place.extent(instance(found, f"ROW{word}"), (8 * tcam_bit.WIDTH, tcam_bit.HEIGHT)) for word in (0, 1)]
    assert rows[0][3] == rows[1][1]
    assert place.extent(instance(found, "RPRE"), (ml_precharge.WIDTH, 1))[2] == instance(found, "CTRL")["origin"][0]


@pytest.mark.parametrize("change, message", [
    (lambda found: instance(found, "SA3")["pins"].pop("SAE"), "pin SAE of SA3 is left open"),
    (lambda found: instance(found, "SA3")["pins"].update(BULK="VSS"), "SA3 has no pin BULK"),
    (lambda found: instance(found, "SA3")["pins"].update(MATCH="MATCHX"), "net MATCHX reaches one pin only"),
    (lambda found: instance(found, "WLD2").update(cell="wordline"), "instance WLD2 is of 'wordline'"),
    (lambda found: instance(found, "WLD2").update(orientation="R90"), "instance WLD2 has orientation 'R90'"),
    (lambda found: found["cells"][-1]["ports"].append("SPARE"), "port SPARE reaches no pin"),
    (lambda found: found["leaves"].pop("ml_sense"), "is of 'ml_sense', which is not defined before it"),
    (lambda found: found["leaves"]["ml_sense"]["pins"].pop("VREF"), "not one for each port"),
    (lambda found: found.pop("sizing"), "no sizing"),
])
def test_broken_placement_fails(placed, tmp_path, change, message):
    refused(placed, tmp_path, change, message)


def refused(placed, tmp_path, change, message):
    """The changed placement fails to load with the message, and the netlister writes nothing."""
    _, _, path = placed
    rewrite(path, change)
    with pytest.raises(place.PlacementError, match=re.escape(message)):
        place.load(path)
    with pytest.raises(place.PlacementError):
        netlist.write(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_pin_given_twice_fails(placed):
    _, _, path = placed
    text = path.read_text().replace('"SAE": "SAE"', '"SAE": "SAE", "SAE": "VSS"', 1)
    path.write_text(text)
    with pytest.raises(place.PlacementError, match="SAE is given twice"):
        place.load(path)


@pytest.mark.parametrize("text", ["", "{not json", "[]", '{"spec": {}}'])
def test_garbled_placement_fails(tmp_path, text):
    path = tmp_path / "placement.json"
    path.write_text(text)
    with pytest.raises(place.PlacementError):
        place.load(path)


def test_missing_placement_fails(tmp_path):
    with pytest.raises(place.PlacementError, match="no such placement file"):
        place.load(tmp_path / "absent.json")


# NETLIST
def test_netlist_of_the_placement(placed, tmp_path):
    spec, found, path = placed
    written = netlist.write(path, tmp_path / "out", row_as="tcam_row8", leaves=True)
    names = {item.name for item in written}
    assert {"tcam_8x8.spice", "tcam_row8.spice", "ml_sense.spice", "tcam_ctrl.spice"} <= names
    # The netlister writes no bench stimulus; didcam.stimulus does.
    assert {item.suffix for item in written} == {".spice"}
    assert not list(path.parent.glob("*.inc"))
    text = (tmp_path / "out" / "tcam_8x8.spice").read_text()
    defined = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert len(defined) == len(set(defined))
    used = set(re.findall(r"(?m)^X[^=\n]* (\S+)$", text))
    assert used <= set(defined)
    assert not re.search(r"(?i)\bm\s*=", text)
    assert all(name.endswith("_8x8") for name in defined if name != "tcam_8x8")

    # One X line per instance of the placement, each with a net for every port in port order
    array = found["cells"][-1]
    body = text[text.index(".subckt tcam_8x8 "):]
    lines = [line for line in body.split("\n") if line.startswith("X")]
    assert len(lines) == len(array["instances"])
    sense = next(line for line in lines if line.startswith("XSA5 "))
    assert sense.split()[1:-1] == ["ML5", "VREF", "SAE", "MATCH5", "VDD", "VSS"]


def test_netlist_takes_sizes_from_the_report(placed, tmp_path):
    _, found, path = placed
    sizing = Path(found["sizing"])
    report = json.loads(sizing.read_text())
    report["leaf_cells"]["tcam_compare"]["devices"]["NDA"]["w_um"] = 0.42
    sizing.write_text(json.dumps(report))
    netlist.write(path, tmp_path / "out")
    text = (tmp_path / "out" / "tcam_8x8.spice").read_text()
    assert "XNDA MIDA O1 CFOOT VSS sg13_lv_nmos w=0.42u l=0.13u" in text


@pytest.mark.parametrize("change, message", [
    (lambda report: report.pop("leaf_cells"), "no leaf_cells section"),
    (lambda report: report["leaf_cells"].pop("ml_sense"), "leaf_cells has no devices of ml_sense"),
    (lambda report: report["leaf_cells"]["ml_sense"]["devices"]["NTAIL1"].pop("w_um"), "lacks model, w_um or l_um"),
    (lambda report: report["leaf_cells"]["ml_sense"]["devices"]["NTAIL1"].update(w_um="0.5"), "has a size of '0.5'"),
    (lambda report: report["leaf_cells"]["ml_sense"]["devices"]["NTAIL1"].update(model="nokit_nmos"), "not a device of the kit"),
    (lambda report: report["leaf_cells"]["ml_sense"]["devices"].pop("NTAIL1"), "no size for device NTAIL1"),
    (lambda report: report["leaf_cells"]["tcam_ctrl"]["params"].update(decap_count="8"), "TypeError"),
    (lambda report: report["leaf_cells"]["tcam_ctrl"].pop("params"), "no params of tcam_ctrl"),
    (lambda report: report["spec"].update(name="tcam_16x16"), "sizes 'tcam_16x16', not tcam_8x8"),
])
def test_broken_sizing_fails_and_writes_nothing(placed, tmp_path, change, message):
    _, found, path = placed
    sizing = Path(found["sizing"])
    report = json.loads(sizing.read_text())
    change(report)
    sizing.write_text(json.dumps(report))
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.write(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text", ["", "{garbled"])
def test_garbled_sizing_fails(placed, tmp_path, text):
    _, found, path = placed
    Path(found["sizing"]).write_text(text)
    with pytest.raises(netlist.NetlistError, match="not JSON"):
        netlist.write(path, tmp_path / "out")


def test_missing_sizing_fails(placed, tmp_path):
    _, found, path = placed
    Path(found["sizing"]).unlink()
    with pytest.raises(netlist.NetlistError, match="no such sizing report"):
        netlist.write(path, tmp_path / "out")


# COMMANDS
def test_place_refuses_a_missing_sizing_report(tmp_path, capsys):
    assert cli.main(["place", str(SPECS / "tcam_8x8.toml"), "--build", str(tmp_path)]) == 1
    assert "no sizing report" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_place_refuses_a_spec_out_of_range(tmp_path, capsys):
    spec = tmp_path / "tcam_4x8.toml"
    spec.write_text((SPECS / "tcam_8x8.toml").read_text().replace("words = 8", "words = 4"))
    assert cli.main(["place", str(spec), "--build", str(tmp_path)]) == 1
    assert "words = 4: allowed 8 to 64" in capsys.readouterr().err
    assert [path.name for path in tmp_path.iterdir()] == ["tcam_4x8.toml"]


def test_place_refuses_a_report_of_another_array(tmp_path, capsys):
    folder = tmp_path / "tcam_8x8"
    folder.mkdir()
    report_with_defaults("tcam_16x16", folder / "sizing.json")
    assert cli.main(["place", str(SPECS / "tcam_8x8.toml"), "--build", str(tmp_path)]) == 1
    assert "not a sizing report of tcam_8x8" in capsys.readouterr().err
    assert not (folder / "placement.json").exists()


def test_place_and_netlist_commands(tmp_path):
    folder = tmp_path / "tcam_8x8"
    folder.mkdir()
    report_with_defaults("tcam_8x8", folder / "sizing.json")
    assert cli.main(["place", str(SPECS / "tcam_8x8.toml"), "--build", str(tmp_path)]) == 0
    assert cli.main(["netlist", str(folder / "placement.json"), "--out", str(tmp_path / "schematic")]) == 0
    assert (tmp_path / "schematic" / "tcam_8x8.spice").is_file()
    assert (folder / "search.inc").is_file()


def test_compile_refuses_a_spec_out_of_range(tmp_path, capsys):
    spec = tmp_path / "tcam_8x4.toml"
    spec.write_text((SPECS / "tcam_8x8.toml").read_text().replace("bits = 8", "bits = 4"))
    assert cli.main(["compile", str(spec), "--build", str(tmp_path / "build")]) == 1
    assert "bits = 4: allowed 8 to 32" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
