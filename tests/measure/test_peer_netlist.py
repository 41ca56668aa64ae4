import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest
from conftest import ngspice_output

from didcam.measure.peer import PeerError
from didcam.measure.peer_netlist import CDL, CELL, KIT_PARAMETERS, LAYOUT_PARAMETERS, convert, kit_cdl
from didcam.stimulus import search_vectors, standby_vectors

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "leakage"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
DECK = REPO / "benches" / "leakage.sp"
NETLIST = REPO / "build" / "schematic" / "tcam_16x16.spice"
MODELS = Path("ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mod.lib")
PORTS = ["blc_bot", "blc_top", "blt_bot", "blt_top", "lwl", "nw", "pw", "rwl", "vdd", "vss"]

# ff_hot at 125 C, as signoff runs the standby_leakage row
FF_HOT = [".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_bcs", ".temp 125"]
VDD = 1.32
I_OFF_NMOS = 7.1e-9  # A per um at W = 1 um, L = 0.13 um, ff, 1.32 V, 125 C
I_OFF_PMOS = 15e-9


def run_converter(pdk_root, out, arguments=None):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, "-m", "didcam.measure.peer_netlist", *([str(out)] if arguments is None else arguments)],
                          cwd=REPO, env=env, capture_output=True, text=True)


def fake_kit(root, source=CASES / "good_cell.cdl"):
    path = root / CDL
    path.parent.mkdir(parents=True)
    path.write_text(source.read_text())
    return path


def figures(output):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", output)}


# CONVERTER
def test_good_cell():
    path = CASES / "good_cell.cdl"
    lines = convert(path).splitlines()
    assert lines[0] == f"* {CELL}: written by python -m didcam.measure.peer_netlist from {path}, do not edit"
    assert lines[1:] == [
        f".subckt {CELL} " + " ".join(PORTS),
        "xmn0 nc nt vss pw sg13_lv_nmos m=2 w=0.4u l=0.15u ng=1",
        "xmn1 nt nc vss pw sg13_lv_nmos m=2 w=0.4u l=0.15u ng=1",
        "xmn3 nc rwl blc_top pw sg13_lv_nmos w=0.35u l=0.15u ng=1",
        "xmn2 blt_bot lwl nt pw sg13_lv_nmos w=0.35u l=0.15u ng=1",
        "xmp1 nt nc vdd nw sg13_lv_pmos w=0.2u l=0.15u ng=1",
        "xmp0 nc nt vdd nw sg13_lv_pmos w=0.2u l=0.15u ng=1",
        "r1 blc_bot blc_top 1m",
        "r0 blt_bot blt_top 1m",
        "r2 rwl lwl 1m",
        f".ends {CELL}",
    ]


def test_missing_subcircuit():
    with pytest.raises(PeerError, match=f"subcircuit {CELL} not found"):
        convert(CASES / "missing_subcircuit.cdl")


def test_unknown_device_line():
    with pytest.raises(PeerError, match="device line not understood: XDUMMY"):
        convert(CASES / "unknown_device.cdl")


@pytest.mark.parametrize("old, new, message", [
    ("MP0 NC NT VDD NW sg13_lv_pmos", "MP0 NC NT VDD NW sg13_hv_pmos", "not four nodes and one of"),
    ("MP0 NC NT VDD NW sg13_lv_pmos", "MP0 NC NT VDD sg13_lv_pmos", "not four nodes and one of"),
    ("MP0 NC NT VDD NW sg13_lv_pmos m=1", "MP0 NC NT VDD NW sg13_lv_pmos sa=0 m=1", "sa=0, which sg13_lv_pmos does not take"),
    ("MP0 NC NT VDD NW sg13_lv_pmos m=1 w=200.00n", "MP0 NC NT VDD NW sg13_lv_pmos m=1 w=wide", "not a number"),
    ("MP0 NC NT VDD NW sg13_lv_pmos m=1 w=200.00n", "MP0 NC NT VDD NW sg13_lv_pmos m=1 w=0", "not a number"),
    ("MP0 NC NT VDD NW sg13_lv_pmos m=1 w=200.00n l=150.00n", "MP0 NC NT VDD NW sg13_lv_pmos m=1 w=200.00n", "no w= or no l="),
    ("MP0 NC NT VDD NW sg13_lv_pmos m=1", "MP0 NC NT VDD NW sg13_lv_pmos m=1 m=1", "parameter m=1 not understood"),
    ("R2 RWL LWL lvsres", "R2 RWL LWL rppd", "not two nodes and lvsres"),
    ("R2 RWL LWL lvsres", "R2 RWL lvsres", "not two nodes and lvsres"),
    ("R2 RWL LWL lvsres w=2.6e-07 l=6e-07\n", "R2 RWL LWL lvsres w=2.6e-07 l=6e-07\nC0 NT NC 1f\n", "device line not understood: C0"),
    ("R2 RWL LWL lvsres w=2.6e-07 l=6e-07\n.ENDS\n", "R2 RWL LWL lvsres w=2.6e-07 l=6e-07\n", "has no .ENDS"),
])
def test_garbled_cell_fails(tmp_path, old, new, message):
    text = (CASES / "good_cell.cdl").read_text()
    assert old in text
    path = tmp_path / "garbled.cdl"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(PeerError, match=message):
        convert(path)


def test_cell_defined_twice_fails(tmp_path):
    text = (CASES / "good_cell.cdl").read_text()
    start = text.index(f".SUBCKT {CELL} ")
    cell = text[start:text.index(".ENDS", start) + len(".ENDS\n")]
    path = tmp_path / "twice.cdl"
    path.write_text(text + cell)
    with pytest.raises(PeerError, match="defined again"):
        convert(path)


def test_empty_cell_fails(tmp_path):
    path = tmp_path / "empty.cdl"
    path.write_text(f".SUBCKT {CELL} A B\n.ENDS\n")
    with pytest.raises(PeerError, match="holds no device"):
        convert(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PeerError, match="cannot read"):
        convert(tmp_path / "nothing.cdl")


# COMMAND
def test_command_writes_the_netlist(tmp_path):
    fake_kit(tmp_path / "kit")
    out = tmp_path / "peer" / "sram_bitcell.spice"
    run = run_converter(tmp_path / "kit", out)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == convert(tmp_path / "kit" / CDL)


@pytest.mark.parametrize("setup, message", [
    ("unset", "PDK_ROOT is not set"),
    ("empty", "no IHP SG13G2 kit"),
    ("no file", "SRAM macro netlist not found"),
    ("no cell", f"subcircuit {CELL} not found"),
    ("unknown device", "device line not understood"),
])
def test_command_fails_and_writes_nothing(tmp_path, setup, message):
    root = tmp_path / "kit"
    root.mkdir()
    if setup == "no file":
        (root / "ihp-sg13g2").mkdir()
    elif setup == "no cell":
        fake_kit(root, CASES / "missing_subcircuit.cdl")
    elif setup == "unknown device":
        fake_kit(root, CASES / "unknown_device.cdl")
    out = tmp_path / "peer" / "sram_bitcell.spice"
    run = run_converter(None if setup == "unset" else root, out)
    assert run.returncode != 0
    assert message in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1
    assert not out.exists() and not out.parent.exists()


def test_command_needs_one_argument(tmp_path):
    fake_kit(tmp_path / "kit")
    run = run_converter(tmp_path / "kit", None, [])
    assert run.returncode != 0
    assert "usage" in run.stderr


# THE KIT'S OWN FILES
def test_real_kit_cell():
    lines = convert(kit_cdl(PDK_ROOT)).splitlines()
    assert lines[1] == f".subckt {CELL} " + " ".join(PORTS)
    devices = Counter(" ".join(line.split()[5:]) for line in lines if line.startswith("x"))
    assert devices == {"sg13_lv_nmos w=0.3u l=0.13u ng=1": 4, "sg13_lv_pmos w=0.15u l=0.13u ng=1": 2}
    markers = [line.split() for line in lines if line.startswith("r")]
    assert sorted(words[0] for words in markers) == ["r0", "r1", "r2"]
    assert all(words[3] == "1m" for words in markers)
    assert lines[-1] == f".ends {CELL}" and len(lines) == 12


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_kit_parameters_are_those_of_the_model_file(model):
    text = (Path(PDK_ROOT) / MODELS).read_text().replace("\n+", " ")
    header = re.search(rf"(?im)^\.subckt {model} d g s b (.*)$", text)
    assert header, f"no .subckt {model} in {MODELS}"
    taken = {word.split("=")[0].lower() for word in header[1].split()}
    assert set(KIT_PARAMETERS) <= taken
    assert not set(LAYOUT_PARAMETERS) & taken


# BENCH DECK
def deck_lines():
    """The deck with the standby stimulus that didcam.stimulus writes for it."""
    return DECK.read_text().splitlines() + standby_vectors.include("tcam_16x16", 16, 16).splitlines()


def test_deck_instantiates_the_array_with_its_ports():
    header = re.search(r"(?m)^\.subckt tcam_16x16 (.*)$", NETLIST.read_text())
    ports = {"VDD": "vdd", "VSS": "0"}
    expected = ["xdut", *(ports.get(port, port.lower()) for port in header[1].split()), "tcam_16x16"]
    assert [line.split() for line in deck_lines() if line.startswith("xdut ")] == [expected]


def test_deck_holds_every_input_low():
    xdut = next(line.split() for line in deck_lines() if line.startswith("xdut "))
    inputs = [node for node in xdut[3:-1] if not node.startswith("match")]
    assert len(inputs) == 3 + 16 + 4 * 16
    sources = [line.split() for line in deck_lines() if line.startswith("v")]
    for node in inputs:
        assert [words for words in sources if words[1] == node] == [[f"v{node}", node, "0", "0"]]


def test_deck_stores_the_search_plan():
    level = {"0": "0", "{vdd}": "1"}
    found = {}
    for line in deck_lines():
        for row, bit, node, value in re.findall(r"v\(xdut\.xrow(\d+)\.xbit(\d+)\.(o[12])\)=(\S+)", line):
            found[int(row), int(bit), node] = level[value]
    stored = search_vectors.plan(16, 16)["stored"]
    code = {"0": ("0", "0"), "1": ("1", "1"), "X": ("0", "1")}
    expected = {(row, bit, node): value for row, word in enumerate(stored) for bit, letter in enumerate(word)
                for node, value in zip(("o1", "o2"), code[letter])}
    assert found == expected


# SECOND CHECKS AT FF_HOT
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bench deck run as signoff runs it at ff_hot, 125 C."""
    folder = tmp_path_factory.mktemp("leakage")
    sram = folder / "sram_bitcell.spice"
    sram.write_text(convert(kit_cdl(PDK_ROOT)))
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace("$ROOT/build/peer/sram_bitcell.spice", str(sram)).replace("$ROOT", str(REPO))
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    output = ngspice_output(folder, "\n".join([title, *FF_HOT, f".include {NETLIST}", body, f".param vdd={VDD}", ".end", ""]))
    found = figures(output)
    assert {"per_bit_pa", "sram_pa", "ratio_to_sram"} <= found.keys(), output
    return found


@pytest.fixture(scope="module")
def leaves(tmp_path_factory):
    """Standby currents in pA of one tcam_bit per stored code and of each periphery cell alone, each
    with its own supply, biased as the array holds them with EN low."""
    output = ngspice_output(tmp_path_factory.mktemp("leaves"), "\n".join([
        "standby leaves of tcam_16x16", *FF_HOT, f".include {NETLIST}", f".param vdd={VDD}",
        "vbit0 hi_bit0 0 {vdd}", "xbit0 0 hi_bit0 0 0 0 hi_bit0 0 hi_bit0 0 hi_bit0 0 tcam_bit_16x16",
        ".ic v(xbit0.o1)=0 v(xbit0.o2)=0",
        "vbit1 hi_bit1 0 {vdd}", "xbit1 0 hi_bit1 0 0 0 hi_bit1 0 hi_bit1 0 hi_bit1 0 tcam_bit_16x16",
        ".ic v(xbit1.o1)={vdd} v(xbit1.o2)={vdd}",
        "vbitx hi_bitx 0 {vdd}", "xbitx 0 hi_bitx 0 0 0 hi_bitx 0 hi_bitx 0 hi_bitx 0 tcam_bit_16x16",
        ".ic v(xbitx.o1)=0 v(xbitx.o2)={vdd}",
        "vwl hi_wl 0 {vdd}", "xwl 0 0 0 0 hi_wl hi_wl wl hi_wl 0 wl_driver_16x16", ".ic v(xwl.qs)=0",
        "vpre hi_pre 0 {vdd}", "xpre ml 0 hi_pre 0 ml_precharge_16x16",
        "vsa hi_sa 0 {vdd}", "xsa hi_sa hi_sa 0 match hi_sa 0 ml_sense_16x16", ".ic v(match)=0",
        "vsl hi_sl 0 {vdd}", "xsl 0 0 0 0 sl1 slb2 hi_sl 0 sl_driver_16x16",
        "vdl hi_dl 0 {vdd}", "xdl 0 0 0 0 hi_dl hi_dl d1 d1b d2 d2b hi_dl 0 dl_driver_16x16", ".ic v(xdl.q1)=0 v(xdl.q2)=0",
        "vctrl hi_ctrl 0 {vdd}", "xctrl 0 0 0 hi_ctrl rsl preb se sae wel wopen wclose wen vref hi_ctrl 0 tcam_ctrl_16x16",
        "vreplica_on hi_replica_on 0 {vdd}", "xreplica_on hi_replica_on 0 0 hi_replica_on 0 0 0 tcam_compare_16x16",
        "vreplica_off hi_replica_off 0 {vdd}", "xreplica_off hi_replica_off 0 0 0 0 0 0 tcam_compare_16x16",
        "vnmos hi_nmos 0 {vdd}", "xnmos hi_nmos 0 0 0 sg13_lv_nmos w=1u l=0.13u",
        "vpmos lo_pmos 0 {-vdd}", "xpmos lo_pmos 0 0 0 sg13_lv_pmos w=1u l=0.13u",
        ".control", "option num_threads=1", "option method=gear", "tran 100p 2n", "let last = length(time) - 1",
        *(f"let {name}_pa = -1e12 * i(v{name})[last]\nprint {name}_pa"
          for name in ("bit0", "bit1", "bitx", "wl", "pre", "sa", "sl", "dl", "ctrl", "replica_on", "replica_off", "nmos")),
        "let pmos_pa = 1e12 * i(vpmos)[last]", "print pmos_pa", ".endc", ".end", ""]), "leaves.sp")
    found = {name[:-3]: value for name, value in figures(output).items() if name.endswith("_pa")}
    assert len(found) == 13, output
    return found


@pytest.mark.ngspice
def test_sram_cell_against_the_off_currents(bench, leaves):
    """With NT high, MN1 and MP0 hold off the full supply and MN3 the bit line."""
    assert leaves["nmos"] * 1e-12 == pytest.approx(I_OFF_NMOS, rel=0.02)
    assert leaves["pmos"] * 1e-12 == pytest.approx(I_OFF_PMOS, rel=0.02)
    hand = (0.3 * I_OFF_NMOS + 0.15 * I_OFF_PMOS + 0.3 * I_OFF_NMOS) * 1e12
    # The off currents are per um at W = 1 um, and the 0.15 um pMOS leaks about a quarter more per um.
    assert bench["sram_pa"] == pytest.approx(hand, rel=0.15)
    assert bench["ratio_to_sram"] == pytest.approx(bench["per_bit_pa"] / bench["sram_pa"], rel=1e-5)


@pytest.mark.ngspice
def test_tcam_per_bit_against_the_sum_of_its_cells(bench, leaves):
    counts = Counter("".join(search_vectors.plan(16, 16)["stored"]))
    cells = counts["0"] * leaves["bit0"] + counts["1"] * leaves["bit1"] + counts["X"] * leaves["bitx"]
    rows = 16 * (leaves["wl"] + leaves["pre"] + leaves["sa"])
    columns = 16 * (leaves["sl"] + leaves["dl"])
    # the replica row: its precharge, and 16 compare cells of which 2 hold O1 at VDD
    replica = leaves["pre"] + 2 * leaves["replica_on"] + 14 * leaves["replica_off"]
    total = cells + rows + columns + leaves["ctrl"] + replica
    # Only VREF at the sense amplifiers (VDD here) and the gate loads on the driven lines differ from the array.
    assert bench["per_bit_pa"] == pytest.approx(total / 256, rel=0.02)
