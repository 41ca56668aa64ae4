import json
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from didcam.measure.check_sizes import SizeCheckError, check, main, micrometres

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "check_sizes"
REPORT = CASES / "report.json"
ARRAY = REPO / "build" / "schematic" / "tcam_16x16.spice"
ARRAY_SIZING = REPO / "build" / "tcam_16x16" / "sizing.json"


def problems(netlist, report=REPORT):
    with pytest.raises(SizeCheckError) as raised:
        check(netlist, report)
    return raised.value.problems


def only_problem(netlist, report=REPORT):
    found = problems(netlist, report)
    assert len(found) == 1, found
    return found[0]


def variant(tmp_path, old, new):
    text = (CASES / "clean.spice").read_text()
    assert text.count(old) == 1
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new))
    return path


def report_variant(tmp_path, change):
    report = json.loads(REPORT.read_text())
    change(report)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(report))
    return path


# PASSING NETLISTS
def test_clean_netlist_passes():
    summary = check(CASES / "clean.spice", REPORT)
    assert "6 devices in 3 cells (tcam_compare_2x2, ml_precharge_2x2, tcam_ctrl)" in summary


@pytest.mark.parametrize("case", ["w_inside", "l_inside"])
def test_just_inside_one_percent_passes(case):
    check(CASES / f"{case}.spice", REPORT)


@pytest.mark.parametrize("old, new", [
    ("w=0.30u l=0.13u", "w=0.303u l=0.13u"),
    ("w=0.30u l=0.13u", "w=0.297u l=0.13u"),
    ("w=0.15u l=0.30u", "w=0.15u l=0.303u"),
    ("w=0.15u l=0.30u", "w=0.15u l=0.297u"),
])
def test_exactly_one_percent_passes(tmp_path, old, new):
    check(variant(tmp_path, old, new), REPORT)


# SIZE AND MODEL
def test_w_just_past_one_percent_fails():
    problem = only_problem(CASES / "w_past.spice")
    assert "tcam_compare_2x2 XNSA W 0.3031 um against 0.3 um" in problem and "+1.03%" in problem


def test_l_just_past_one_percent_fails():
    problem = only_problem(CASES / "l_past.spice")
    assert "ml_precharge_2x2 XPKEEP L 0.3031 um against 0.3 um" in problem and "+1.03%" in problem


@pytest.mark.parametrize("old, new, label", [
    ("w=0.30u l=0.13u", "w=0.2969u l=0.13u", "XNSA W"),
    ("w=0.15u l=0.30u", "w=0.15u l=0.2969u", "XPKEEP L"),
])
def test_just_short_of_minus_one_percent_fails(tmp_path, old, new, label):
    problem = only_problem(variant(tmp_path, old, new))
    assert label in problem and "-1.03%" in problem


def test_size_without_suffix_is_metres(tmp_path):
    problem = only_problem(variant(tmp_path, "w=0.30u l=0.13u", "w=0.30 l=0.13u"))
    assert "XNSA W 300000 um" in problem


def test_swapped_model_fails():
    problem = only_problem(CASES / "model_swapped.spice")
    assert "XPPRE is a sg13_lv_nmos, the report has a sg13_lv_pmos" in problem


@pytest.mark.parametrize("text, um", [
    ("0.15u", "0.15"), ("0.15U", "0.15"), ("0.15um", "0.15"), ("150n", "0.15"), ("1.5e-7", "0.15"),
    ("1.5E-4m", "0.15"), ("1M", "1000"), ("2meg", "2e12"), ("1mil", "25.4"), (".5u", "0.5"),
])
def test_ngspice_numbers(text, um):
    assert micrometres(text) == Decimal(um)


@pytest.mark.parametrize("text", ["0.15x", "{wn}", "wn", "0.15u2", "1e", "", "nan", "1e999999999u"])
def test_not_a_number(text):
    assert micrometres(text) is None


# DEVICES AND SUBCIRCUITS
def test_missing_device_fails():
    assert "tcam_compare_2x2 lacks NDA of tcam_compare" in only_problem(CASES / "missing_device.spice")


def test_extra_device_fails():
    assert "XNDB is not a device of tcam_compare" in only_problem(CASES / "extra_device.spice")


def test_device_given_twice_fails(tmp_path):
    line = "XNSA ML SL1 MIDA VSS sg13_lv_nmos w=0.30u l=0.13u"
    problem = only_problem(variant(tmp_path, line, f"{line}\n{line}"))
    assert "XNSA given twice" in problem


def test_undefined_subcircuit_fails():
    problem = only_problem(CASES / "undefined_subckt.spice")
    assert "XPRE1 is an instance of ml_precharge_4x4, which the netlist does not define" in problem


def test_unknown_sized_subcircuit_fails():
    problem = only_problem(CASES / "unknown_cell.spice")
    assert "subcircuit ml_precharge_4x4 holds 2 kit devices" in problem


def test_kit_device_outside_subcircuits_fails(tmp_path):
    path = tmp_path / "loose.spice"
    path.write_text((CASES / "clean.spice").read_text() + "XNSA ML SL1 MIDA VSS sg13_lv_nmos w=0.30u l=0.13u\n")
    assert "1 kit devices outside any subcircuit" in only_problem(path)


def test_netlist_without_report_cells_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text("* no sized cell\n.subckt tcam_bit_2x2 ML VSS\n.ends\n")
    assert "holds no cell of the report" in only_problem(path)


# GARBLED NETLIST
def test_unparsed_line_fails():
    assert "line not understood: MNSB" in only_problem(CASES / "unparsed_line.spice")


@pytest.mark.parametrize("old, new, expected", [
    ("w=0.30u l=0.13u", "w=0.30u", "XNSA has no l="),
    ("w=0.30u l=0.13u", "l=0.13u", "XNSA has no w="),
    ("w=0.30u l=0.13u", "w={wn} l=0.13u", "size that is not a number (w={wn})"),
    ("w=0.30u l=0.13u", "w=0.30u l=0.13u m=2", "XNSA has m=2"),
    ("w=0.30u l=0.13u", "w=0.30u l=0.13u w=0.30u", "XNSA sets w twice"),
    ("w=0.30u l=0.13u", "w=0.30u l=0.13u $ input pair", "after its parameters"),
    ("XNSA ML SL1 MIDA VSS", "XNSA ML SL1 MIDA", "3 nodes, a sg13_lv_nmos takes 4"),
    (".ends tcam_ctrl", ".ends tcam_compare_2x2", "does not close tcam_ctrl"),
    (".ends tcam_ctrl", "", ".subckt inside tcam_ctrl"),
    (".ends tcam_2x2", "", "tcam_2x2 is never closed"),
    ("* tcam_2x2: two array cells and tcam_ctrl under its plain name", "+ VDD", "continuation with no line"),
    (".ends tcam_2x2", ".ends tcam_2x2\n.end", "line not understood: .end"),
])
def test_garbled_netlist_fails(tmp_path, old, new, expected):
    assert any(expected in problem for problem in problems(variant(tmp_path, old, new)))


def test_missing_netlist_fails(tmp_path):
    assert "cannot read the netlist" in only_problem(tmp_path / "absent.spice")


# GARBLED REPORT
def test_missing_report_fails(tmp_path):
    assert "cannot read the sizing report" in only_problem(CASES / "clean.spice", tmp_path / "absent.json")


def test_report_not_json_fails():
    assert "not JSON" in only_problem(CASES / "clean.spice", CASES / "report_not_json.json")


def test_report_without_leaf_cells_fails():
    assert "no leaf_cells" in only_problem(CASES / "clean.spice", CASES / "report_no_leaf_cells.json")


def test_report_with_a_device_twice_fails(tmp_path):
    text = REPORT.read_text()
    entry = '"NDA": {"model": "sg13_lv_nmos", "w_um": 0.15, "l_um": 0.13}'
    assert text.count(entry) == 1
    path = tmp_path / "sizing.json"
    path.write_text(text.replace(entry, f"{entry},\n        {entry.replace('0.15', '0.3')}"))
    assert "key NDA given twice" in only_problem(CASES / "clean.spice", path)


def drop(key):
    def change(report):
        del report["leaf_cells"]["tcam_compare"]["devices"]["NSA"][key]
    return change


def set_nsa(key, value):
    def change(report):
        report["leaf_cells"]["tcam_compare"]["devices"]["NSA"][key] = value
    return change


@pytest.mark.parametrize("change, expected", [
    (drop("model"), "devices.NSA has no model"),
    (drop("w_um"), "devices.NSA has no w_um"),
    (drop("l_um"), "devices.NSA has no l_um"),
    (set_nsa("w_um", "0.3"), "w_um '0.3' is not a positive number"),
    (set_nsa("l_um", 0), "l_um 0 is not a positive number"),
    (set_nsa("w_um", float("nan")), "w_um nan is not a positive number"),
    (set_nsa("model", "nokit_nmos"), "model nokit_nmos is none of"),
    (lambda report: report.pop("spec"), "no spec.name"),
    (lambda report: report["leaf_cells"]["ml_precharge"].pop("devices"), "leaf_cells.ml_precharge has no devices"),
])
def test_garbled_report_entry_fails(tmp_path, change, expected):
    assert expected in only_problem(CASES / "clean.spice", report_variant(tmp_path, change))


# COMMAND LINE
def test_main_prints_summary(capsys):
    assert main([str(CASES / "clean.spice"), str(REPORT)]) == 0
    out, err = capsys.readouterr()
    assert "6 devices in 3 cells" in out and err == ""


def test_main_prints_every_problem(tmp_path, capsys):
    netlist, report = tmp_path / "absent.spice", tmp_path / "absent.json"
    assert main([str(netlist), str(report)]) == 1
    out, err = capsys.readouterr()
    lines = out.strip().split("\n")
    assert err == "" and len(lines) == 3
    assert lines[0].startswith(f"{report}: cannot read") and lines[1].startswith(f"{netlist}: cannot read")
    assert lines[2] == f"{netlist}: 2 problems against {report}"


def test_module_exit_status():
    done = subprocess.run([sys.executable, "-m", "didcam.measure.check_sizes", str(CASES / "model_swapped.spice"), str(REPORT)],
                          cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 1 and done.stderr == ""
    assert "XPPRE is a sg13_lv_nmos" in done.stdout


# BUILD OUTPUT
def test_built_array_matches_its_sizing_report():
    # Make writes both before pytest in CI. With only one of them present the check runs and fails.
    if not ARRAY.exists() and not ARRAY_SIZING.exists():
        pytest.skip(f"{ARRAY} and {ARRAY_SIZING} are not built (make netlists writes them)")
    summary = check(ARRAY, ARRAY_SIZING)
    assert "tcam_compare_16x16" in summary and "tcam_ctrl_16x16" in summary
