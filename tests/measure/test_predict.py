import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from didcam.measure.predict import ROWS, Comparison, main, worst

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "predict"
REPORTS = ["tcam_8x8.json", "tcam_16x16.json", "tcam_32x8.json"]
DELAY = ROWS[0]  # tcam_16x16 search_delay


def arguments(folder):
    return ["--sizing", *(str(folder / name) for name in REPORTS), "--values", str(folder / "values.csv"),
            "--limits", str(folder / "limits.toml"), "--pending", str(folder / "pending")]


def run(tmp_path, capsys, *changes):
    """Exit code, standard output and standard error of one run on the cases, each change (file, old, new) made."""
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path)
    for name, old, new in changes:
        path = tmp_path / name
        text = path.read_text()
        assert text.count(old) == 1, (name, old)
        path.write_text(text.replace(old, new))
    code = main(arguments(tmp_path))
    out, err = capsys.readouterr()
    return code, out, err


def line_of(out, start):
    found = [line for line in out.splitlines() if line.startswith(start)]
    assert len(found) == 1, (start, out)
    return found[0]


def point(where, predicted, simulated):
    return Comparison(DELAY, where, f"key {where}", Decimal(predicted), Decimal(simulated), "schematic")


def listed(*keys):
    text = (CASES / "pending").read_text()
    return ("pending", text, text + "".join(f"{key}  waiting for the next bench\n" for key in keys))


# CLEAN CASES
def test_clean_cases_pass(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys)
    assert code == 0, out + err
    lines = out.splitlines()
    assert len(lines) == 15 + 6 + 1
    assert lines[-1].endswith(": pass")
    assert "simulated 0.9 ns (layout search_delay)" in line_of(out, "tcam_16x16 delay ss_hot:")
    assert "predicted 1000, simulated 800 (layout" in line_of(out, "tcam_32x8 ratio ff_hot vdd=1.08:")
    assert "the sizer calls ff_hot vdd=1.08 worst" in line_of(out, "tcam_8x8 ratio worst")


# PREDICTED OVER SIMULATED
@pytest.mark.parametrize("predicted, simulated, missed", [
    ("1.5", "1", True), ("1", "1.5", True),
    ("1.501", "1", True), ("1", "1.501", True),
    ("1.499", "1", False), ("1", "1.499", False),
])
def test_factor_limit_either_way(predicted, simulated, missed):
    assert point("tt", predicted, simulated).missed is missed


@pytest.mark.parametrize("simulated, passes", [("0.3999", False), ("0.9001", False), ("0.4001", True), ("0.8999", True)])
def test_delay_just_past_and_inside(tmp_path, capsys, simulated, passes):
    code, out, _ = run(tmp_path, capsys, ("values.csv", "search_delay,tt,0.5,", f"search_delay,tt,{simulated},"))
    comparison = line_of(out, "tcam_16x16 delay tt:")
    if passes:
        assert code == 0 and comparison.endswith(", pass")
    else:
        assert code == 1 and comparison.endswith("MISS (didcam:predict:tcam_16x16:delay:tt)")


def test_ratio_just_past(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys, ("values.csv", "current_ratio,ff_hot vdd=1.32,800,",
                                          "current_ratio,ff_hot vdd=1.32,599.9,"))
    assert code == 1
    assert line_of(out, "tcam_16x16 ratio ff_hot vdd=1.32:").endswith("(didcam:predict:tcam_16x16:ratio:ff_hot@1.32)")


def test_layout_taken_over_schematic_in_either_order(tmp_path, capsys):
    schematic, layout = "search_delay,ss_hot,2.0,ns,schematic\n", "search_delay,ss_hot,0.9,ns,layout\n"
    code, out, _ = run(tmp_path, capsys, ("values.csv", schematic + layout, layout + schematic))
    assert code == 0
    assert "(layout search_delay)" in line_of(out, "tcam_16x16 delay ss_hot:")


# WORST CORNER
@pytest.mark.parametrize("sense, simulated, expected", [
    ("max", ("1.0", "2.0"), "b"), ("max", ("2.0", "1.0"), "a"),
    ("min", ("1.0", "2.0"), "a"), ("min", ("2.0", "1.0"), "b"),
])
def test_simulated_worst_in_its_own_sense(sense, simulated, expected):
    comparisons = [point("a", "1.5", simulated[0]), point("b", "1.5", simulated[1])]
    assert worst(comparisons, sense)[1].where == expected
    assert worst(comparisons[::-1], sense)[1].where == expected


@pytest.mark.parametrize("sense, predicted, expected", [
    ("max", ("1.0", "2.0"), "b"), ("max", ("2.0", "1.0"), "a"),
    ("min", ("1.0", "2.0"), "a"), ("min", ("2.0", "1.0"), "b"),
])
def test_sizer_worst_in_its_own_sense(sense, predicted, expected):
    comparisons = [point("a", predicted[0], "1.5"), point("b", predicted[1], "1.5")]
    assert worst(comparisons, sense)[0].where == expected
    assert worst(comparisons[::-1], sense)[0].where == expected


@pytest.mark.parametrize("sense, picked, other, spread", [
    ("max", "0.95", "1.0", "0.05"), ("max", "0.949", "1.0", "0.051"),
    ("min", "1.05", "1.0", "0.05"), ("min", "1.051", "1.0", "0.051"),
])
def test_spread_from_the_simulated_worst(sense, picked, other, spread):
    predicted = ("2.0", "1.0") if sense == "max" else ("1.0", "2.0")
    comparisons = [point("a", predicted[0], picked), point("b", predicted[1], other)]
    called, simulated, found = worst(comparisons, sense)
    assert (called.where, simulated.where, found) == ("a", "b", Decimal(spread))


def test_delay_worst_called_at_the_least(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys,
                       ("values.csv", "search_delay,tt,0.5,", "search_delay,tt,0.6,"),
                       ("values.csv", "search_delay,ss_hot,0.9,", "search_delay,ss_hot,0.55,"),
                       ("values.csv", "search_delay,ff_hot,0.4,", "search_delay,ff_hot,0.7,"))
    assert code == 1
    judgement = line_of(out, "tcam_16x16 delay worst")
    assert "calls ss_hot worst" in judgement and "0.7 ns at ff_hot" in judgement
    assert judgement.endswith("MISS (didcam:predict:tcam_16x16:delay:worst)")
    assert out.count("MISS") == 1


def test_ratio_worst_called_at_the_greatest(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys,
                       ("values.csv", "current_ratio,ff_hot vdd=1.08,500,", "current_ratio,ff_hot vdd=1.08,800,"),
                       ("values.csv", "current_ratio,ff_hot vdd=1.32,800,", "current_ratio,ff_hot vdd=1.32,700,"))
    assert code == 1
    judgement = line_of(out, "tcam_16x16 ratio worst")
    assert "calls ff_hot vdd=1.08 worst" in judgement
    assert judgement.endswith("MISS (didcam:predict:tcam_16x16:ratio:worst)")
    assert out.count("MISS") == 1


@pytest.mark.parametrize("typical, code", [("0.801", 1), ("0.8", 0), ("0.79", 0)])
def test_delay_worst_near_a_tie(tmp_path, capsys, typical, code):
    found, out, _ = run(tmp_path, capsys,
                        ("values.csv", "search_delay,tt,0.5,", f"search_delay,tt,{typical},"),
                        ("values.csv", "search_delay,ss_hot,0.9,", "search_delay,ss_hot,0.76,"))
    assert found == code, out
    assert f"0.76 ns there and {typical} ns at tt" in line_of(out, "tcam_16x16 delay worst")


# INPUTS THAT STOP THE CHECK
@pytest.mark.parametrize("change, message", [
    (("values.csv", "row,where,value,unit,netlist", "row,where,value,unit"), "the first line is not"),
    (("values.csv", "search_delay,tt,0.5,ns,schematic", "search_delay,tt,0.5,ns"), ":2: 4 fields, not 5"),
    (("values.csv", "search_delay,tt,0.5,", "search_delay,tt,fast,"), "is 'fast', not a positive number"),
    (("values.csv", "search_delay,tt,0.5,", "search_delay,tt,-0.5,"), "not a positive number"),
    (("values.csv", "search_delay,tt,0.5,", "search_delay,tt,nan,"), "not a positive number"),
    (("values.csv", "search_delay,tt,0.5,ns", "search_delay,tt,500,ps"), "is in 'ps', not 'ns'"),
    (("values.csv", "current_ratio,ff_hot vdd=1.08,500,,", "current_ratio,ff_hot vdd=1.08,500,mA,"), "not ''"),
    (("values.csv", "search_delay,tt,0.5,ns,schematic", "search_delay,tt,0.5,ns,drawn"), "netlist 'drawn'"),
    (("values.csv", "search_delay,tt,0.5,ns,schematic", "search_delay,ss_hot,0.5,ns,schematic"), "given twice"),
    (("values.csv", "current_ratio_8x8,ff_hot vdd=1.08,1000,,schematic\n", ""), "has 1 point"),
    (("values.csv", "current_ratio_8x8,ff_hot vdd=1.08,1000,,schematic\n"
                    "current_ratio_8x8,ff_hot vdd=1.32,1600,,schematic\n", ""), "no rows current_ratio_8x8"),
    (("values.csv", "search_delay_32x8,tt,", "search_delay_32x8,sf_cold,"), "unknown corner sf_cold"),
    (("values.csv", "current_ratio,ff_hot vdd=1.08,", "current_ratio,ff_hot vdd=high,"), "no positive supply"),
    (("values.csv", "current_ratio,ff_hot vdd=1.08,", "current_ratio,ff_hot temp=27,"), "not understood"),
    (("values.csv", "current_ratio,ff_hot vdd=1.08,", "current_ratio,ff_hot vdd=1.2,"), "no condition ff_125C_1.20V"),
    (("values.csv", "current_ratio,ff_hot vdd=1.08,", "current_ratio,ff_hot vdd=1.320,"), "two places under the key"),
    (("tcam_16x16.json", '"built_scheme": "full_swing"', '"built_scheme": "current_race"'), "no spec.name"),
    (("tcam_16x16.json", '"delay": 5e-10', '"delay": 0'), "ff_125C_1.32V delay is not a positive number"),
    (("tcam_16x16.json", '"built_scheme": "full_swing",', '"built_scheme": "full_swing",,'), "cannot read the sizing"),
    (("tcam_32x8.json", '"name": "tcam_32x8"', '"name": "tcam_8x8"'), "a second sizing report of tcam_8x8"),
    (("limits.toml", 'name = "ff_hot"', "name ="), "cannot read the limits"),
    (("limits.toml", 'process = "ss"\n', ""), "corner 2 needs a name, a process"),
    (("pending", "didcam:layout:ml_sense  not drawn yet", "didcam:predict:tcam_8x8:delay:tt"), "has no reason"),
])
def test_garbled_input_stops_the_check(tmp_path, capsys, change, message):
    code, out, err = run(tmp_path, capsys, change)
    assert code == 2 and out == ""
    assert len(err.splitlines()) == 1 and message in err, err


@pytest.mark.parametrize("name", ["values.csv", "tcam_16x16.json", "limits.toml", "pending"])
def test_missing_file_stops_the_check(tmp_path, capsys, name):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path)
    (tmp_path / name).unlink()
    code = main(arguments(tmp_path))
    out, err = capsys.readouterr()
    assert code == 2 and out == "" and f"{name}: cannot read" in err


def test_report_of_a_size_missing_stops_the_check(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, ("tcam_32x8.json", '"name": "tcam_32x8"', '"name": "tcam_64x32"'))
    assert code == 2 and "no sizing report of tcam_32x8" in err


# LISTED MISSES
def test_listed_miss_is_tolerated(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys, ("values.csv", "search_delay,tt,0.5,", "search_delay,tt,0.3,"),
                       listed("didcam:predict:tcam_16x16:delay:tt"))
    assert code == 0, out
    assert line_of(out, "tcam_16x16 delay tt:").endswith("listed miss (didcam:predict:tcam_16x16:delay:tt)")
    assert out.splitlines()[-1].endswith("0 missed, 1 listed, 0 listed without a miss: pass")


def test_listed_worst_is_tolerated(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys,
                       ("values.csv", "current_ratio,ff_hot vdd=1.08,500,", "current_ratio,ff_hot vdd=1.08,800,"),
                       ("values.csv", "current_ratio,ff_hot vdd=1.32,800,", "current_ratio,ff_hot vdd=1.32,700,"),
                       listed("didcam:predict:tcam_16x16:ratio:worst"))
    assert code == 0, out


def test_unlisted_miss_fails_beside_a_listed_one(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys,
                       ("values.csv", "search_delay,tt,0.5,", "search_delay,tt,0.3,"),
                       ("values.csv", "current_ratio,ff_hot vdd=1.32,800,", "current_ratio,ff_hot vdd=1.32,500,"),
                       listed("didcam:predict:tcam_16x16:delay:tt"))
    assert code == 1
    comparison = line_of(out, "tcam_16x16 ratio ff_hot vdd=1.32:")
    assert comparison.endswith("MISS (didcam:predict:tcam_16x16:ratio:ff_hot@1.32)")


@pytest.mark.parametrize("key", ["didcam:predict:tcam_16x16:delay:tt", "didcam:predict:tcam_8x8:ratio:ff_hot@1.08",
                                 "didcam:predict:tcam_32x8:delay:worst", "didcam:predict:tcam_64x32:delay:tt"])
def test_listed_key_without_a_miss_fails(tmp_path, capsys, key):
    code, out, _ = run(tmp_path, capsys, listed(key))
    assert code == 1
    assert f"{key}: listed in" in out and "nothing fails under it; remove the row" in out
    assert "MISS" not in out
