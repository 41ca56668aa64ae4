import itertools
import json
import re

import numpy as np
import pytest

from didcam import search_vectors
from didcam.search_measure import SearchError, elapsed, load_plan, measure, one_bit, read_waveforms
from didcam.search_vectors import CODES, matches, mismatches

VDD = 1.2
VREF = 0.86
STEP = 2e-12


# PLAN
@pytest.mark.parametrize("words, bits", [(8, 8), (16, 16), (32, 8), (64, 32)])
def test_plan_covers_the_nine_cases_in_the_far_and_near_bit(words, bits):
    found = search_vectors.plan(words, bits)
    for bit in (0, bits - 1):
        seen = set()
        for word, key in itertools.product(found["stored"], found["keys"]):
            others = [index for index in range(bits) if index != bit]
            if all(not mismatches(word[index], key[index]) for index in others) and key[bit] in "01X":
                seen.add((word[bit], key[bit]))
        assert seen == set(itertools.product("01X", "01X"))


def test_plan_holds_the_key10_and_match_after_miss_words():
    found = search_vectors.plan(16, 16)
    stored, keys = found["stored"], found["keys"]
    assert stored[found["key10_word"]] == "X" * 16 and keys[found["key10_search"]] == "K" * 16
    word = stored[found["match_after_miss"]]
    assert "X" not in word
    results = [matches(word, key) for key in keys]
    assert any(not before and after for before, after in zip(results, results[1:]))
    assert set(found["mids_at_zero"]) == {found["key10_word"], found["match_after_miss"]}


def test_plan_refuses_a_small_array():
    with pytest.raises(ValueError):
        search_vectors.plan(4, 8)


def test_equation_of_the_two_line_code():
    expected = {("0", "1"), ("1", "0"), ("0", "K"), ("1", "K"), ("K", "0"), ("K", "1"), ("K", "K")}
    found = {(stored, key) for stored, key in itertools.product(CODES, CODES) if mismatches(stored, key)}
    assert found == expected
    assert one_bit("0XX1", "1XX1") == 0 and one_bit("0XX0", "1XX1") is None and one_bit("0XX1", "0XX1") is None


def test_inputs_change_after_the_rising_edge():
    found = search_vectors.plan(8, 8)
    text = search_vectors.pwl([0, 1, 0, 1, 1], found)
    edges = search_vectors.edges(found)
    times = [float(value) for value in re.findall(r"([0-9.]+)n", text)]
    assert times[0] == 0 and min(times[1:]) == pytest.approx(edges[0] + 0.1)
    assert all(round(time - 0.1 - edge, 9) in (0.0, 0.05) for time, edge in zip(times[1::2], edges))


def test_include_names_the_nodes_of_the_netlist(tmp_path):
    inc, _ = search_vectors.write("tcam_8x8", 8, 8, tmp_path)
    text = inc.read_text()
    assert text.count("\nxdut vdd 0 en clk we ") == 1
    assert "v(xdut.xrow7.xbit0.o1)=0" in text and "v(xdut.xrow6.xbit3.xcompare.mida)=0" in text
    assert "v(match0)='vdd'" in text and "v(xdut.xsa0.matchb)=0" in text


# SYNTHETIC WAVEFORMS
def ramp(time, start, before, after, width=30e-12):
    return before + (after - before) * np.clip((time - start) / width, 0.0, 1.0)


def waveforms(plan, delay=None, margin=None, level=None, sae_at=0.6e-9, decide=0.2e-9):
    """Ideal waveforms of a run. delay, margin and level override one (word, search) each."""
    delay, margin, level = delay or {}, margin or {}, level or {}
    period = plan["period_ns"] * 1e-9
    end = plan["first_edge_ns"] * 1e-9 + len(plan["keys"]) * period
    time = np.arange(0.0, end + STEP / 2, STEP)
    waves = {"time": time, "xdut_vref": np.full_like(time, VREF), "xdut_sae": np.zeros_like(time)}
    for line in ("xdut_sl1_0", "xdut_slb2_0"):
        waves[line] = np.zeros_like(time)
    for word in range(plan["words"]):
        waves[f"xdut_ml{word}"] = np.full_like(time, VDD)
        waves[f"match{word}"] = np.full_like(time, VDD)
        waves[f"xdut_xsa{word}_oml"] = np.full_like(time, VDD)
        waves[f"xdut_xsa{word}_oref"] = np.full_like(time, VDD)
    for search, key in enumerate(plan["keys"]):
        edge = plan["first_edge_ns"] * 1e-9 + search * period
        inside = (time >= edge) & (time < edge + period)
        line_edge, enable = edge + 0.3e-9, edge + sae_at
        for line in ("xdut_sl1_0", "xdut_slb2_0"):
            waves[line] = np.where(inside, ramp(time, line_edge, 0.0, VDD) - ramp(time, edge + 1.0e-9, 0.0, VDD), waves[line])
        waves["xdut_sae"] = np.where(inside, ramp(time, enable, 0.0, VDD) - ramp(time, edge + 1.5e-9, 0.0, VDD), waves["xdut_sae"])
        for word, stored in enumerate(plan["stored"]):
            match = matches(stored, key)
            # Margin over the window from SAE to the decision; the 50 % points are 15 ps into each ramp
            window = (time >= enable + 15e-12) & (time <= enable + decide + 15e-12) & inside
            value = margin.get((word, search), 0.1)
            ml = VREF + value if match else VREF - value
            waves[f"xdut_ml{word}"] = np.where(window, ml, np.where(inside, VDD if match else 0.0, waves[f"xdut_ml{word}"]))
            side = "oml" if match else "oref"
            decided = ramp(time, enable + decide, VDD, 0.0) + ramp(time, edge + 1.5e-9, 0.0, VDD)
            waves[f"xdut_xsa{word}_{side}"] = np.where(inside, decided, waves[f"xdut_xsa{word}_{side}"])
            target = level.get((word, search), VDD if match else 0.0)
            start = line_edge + delay.get((word, search), 0.5e-9)
            previous = waves[f"match{word}"][np.searchsorted(time, edge) - 1]
            waves[f"match{word}"] = np.where(inside, ramp(time, start, previous, target), waves[f"match{word}"])
    return waves


@pytest.fixture(scope="module")
def plan():
    found = search_vectors.plan(8, 8)
    return found


def test_clean_run(plan):
    found = measure(plan, waveforms(plan), VDD)
    assert found["misses"] == 0 and found["key10_misses"] == 0
    assert found["delay_ns"] == pytest.approx(0.5, abs=0.003)
    assert found["match_margin_mv"] == pytest.approx(100, abs=1) and found["miss_margin_mv"] == pytest.approx(100, abs=1)
    assert found["key10_margin_mv"] == pytest.approx(100, abs=1)
    assert found["vref_ratio"] == pytest.approx(VREF / VDD)


def test_a_wrong_match_is_a_miss(plan):
    word, search = 8 - 1, 2  # a fill word
    wrong = 0.0 if matches(plan["stored"][word], plan["keys"][search]) else VDD
    found = measure(plan, waveforms(plan, level={(word, search): wrong}), VDD)
    assert found["misses"] == 1 and found["key10_misses"] == 0


def test_a_wrong_key10_word_counts_apart(plan):
    found = measure(plan, waveforms(plan, level={(plan["key10_word"], plan["key10_search"]): 0.0}), VDD)
    assert found["key10_misses"] == 1 and found["misses"] == 0


@pytest.mark.parametrize("share, misses", [(0.79, 1), (0.81, 0)])
def test_match_level_just_past_and_just_inside(plan, share, misses):
    word = 2  # stored X in bit 0, matches every search
    found = measure(plan, waveforms(plan, level={(word, 3): share * VDD}), VDD)
    assert found["misses"] == misses


@pytest.mark.parametrize("slow, fast", [((0, 0), (1, 0)), ((1, 0), (0, 0))])
def test_delay_is_the_slowest_one_bit_mismatch(plan, slow, fast):
    found = measure(plan, waveforms(plan, delay={slow: 0.7e-9, fast: 0.6e-9}), VDD)
    assert found["delay_ns"] == pytest.approx(0.7, abs=0.003)
    assert found["slowest"][0] == list(slow)


@pytest.mark.parametrize("first, second", [((0, 1), (1, 1)), ((1, 1), (0, 1))])
def test_match_margin_is_the_least(plan, first, second):
    # words 0 and 1 both match in search 1 after missing in search 0
    found = measure(plan, waveforms(plan, margin={first: 0.04, second: 0.06}), VDD)
    assert found["match_margin_mv"] == pytest.approx(40, abs=1)


@pytest.mark.parametrize("first, second", [((0, 3), (1, 2)), ((1, 2), (0, 3))])
def test_miss_margin_is_the_least(plan, first, second):
    found = measure(plan, waveforms(plan, margin={first: 0.03, second: 0.05}), VDD)
    assert found["miss_margin_mv"] == pytest.approx(30, abs=1)


def test_no_enable_fails(plan):
    waves = waveforms(plan)
    waves["xdut_sae"][:] = 0.0
    with pytest.raises(SearchError, match="SAE does not rise"):
        measure(plan, waves, VDD)


def test_undecided_comparator_fails(plan):
    waves = waveforms(plan)
    waves["xdut_xsa3_oml"][:] = VDD
    waves["xdut_xsa3_oref"][:] = VDD
    with pytest.raises(SearchError, match="comparator of word 3 does not decide"):
        measure(plan, waves, VDD)


def test_missing_probe_fails(plan):
    waves = waveforms(plan)
    del waves["xdut_ml4"]
    with pytest.raises(SearchError, match="no xdut.ml4"):
        measure(plan, waves, VDD)


def test_short_run_fails(plan):
    waves = {name: values[: len(values) // 2] for name, values in waveforms(plan).items()}
    with pytest.raises(SearchError, match="before the last search"):
        measure(plan, waves, VDD)


@pytest.mark.parametrize("vdd", [0.0, float("nan"), "1.2"])
def test_garbled_supply_fails(plan, vdd):
    with pytest.raises(SearchError):
        measure(plan, waveforms(plan), vdd)


# FILES
def test_waveform_file_round_trip(plan, tmp_path):
    waves = waveforms(plan)
    names = list(waves)
    shown = ["time"] + [f"v({name.replace('_xsa', '.xsa').replace('xdut_', 'xdut.')})" for name in names[1:]]
    rows = np.column_stack([waves[name] for name in names])
    path = tmp_path / "search.txt"
    path.write_text(" ".join(shown) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    assert measure(plan, read_waveforms(path), VDD)["misses"] == 0


@pytest.mark.parametrize("text, message", [
    ("", "first column is not time"),
    ("v(a) v(b)\n1 2\n", "first column is not time"),
    ("time v(a)\n0 1\n1e-9 x\n", "not a row of numbers"),
    ("time v(a)\n0 1\n1e-9 1 2\n", "3 values under 2 names"),
    ("time v(a)\n0 1\n", "fewer than two time points"),
    ("time v(a)\n1e-9 1\n0 1\n", "time does not rise"),
])
def test_garbled_waveforms_fail(tmp_path, text, message):
    path = tmp_path / "search.txt"
    path.write_text(text)
    with pytest.raises(SearchError, match=re.escape(message)):
        read_waveforms(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(SearchError):
        read_waveforms(tmp_path / "search.txt")
    with pytest.raises(SearchError):
        load_plan(tmp_path / "search.json")
    with pytest.raises(SearchError):
        elapsed(tmp_path / "run.log")


@pytest.mark.parametrize("change", [
    lambda found: found.pop("keys"),
    lambda found: found.update(stored=found["stored"][:-1]),
    lambda found: found["stored"].__setitem__(0, "Z" * found["bits"]),
    lambda found: found.update(period_ns="2"),
])
def test_garbled_plan_fails(tmp_path, change):
    found = search_vectors.plan(8, 8)
    change(found)
    path = tmp_path / "search.json"
    path.write_text(json.dumps(found))
    with pytest.raises(SearchError):
        load_plan(path)


def test_elapsed_reads_the_last_rusage(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Total elapsed time (seconds) = 1.5 \nTotal elapsed time (seconds) = 121.25 \n")
    assert elapsed(path) == 121.25
    path.write_text("Total analysis time (seconds) = 3\n")
    with pytest.raises(SearchError):
        elapsed(path)
