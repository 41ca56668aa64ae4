import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from didcam.measure.search_measure import SearchError, elapsed, load_plan, measure, read_waveforms
from didcam.stimulus import search_vectors
from didcam.stimulus.search_vectors import matches

ROOT = Path(__file__).resolve().parents[2]
VDD = 1.2
VREF = 0.86
STEP = 2e-12


# SYNTHETIC WAVEFORMS
def ramp(time, start, before, after, width=30e-12):
    return before + (after - before) * np.clip((time - start) / width, 0.0, 1.0)


def waveforms(plan, delay=None, margin=None, level=None, decision=None, glitch=None, fall=None, sae_at=0.6e-9,
              decide=0.2e-9):
    """Ideal waveforms of a run. delay, margin, level, decision (SAE to the comparator's output) and glitch
    (start and width of a MATCH pulse to the other level) override one (word, search) each, and fall (CLK
    high time at VDD/2) one search."""
    delay, margin, level, decision, glitch, fall = (found or {} for found in (delay, margin, level, decision, glitch,
                                                                              fall))
    period = plan["period_ns"] * 1e-9
    end = plan["first_edge_ns"] * 1e-9 + len(plan["keys"]) * period
    time = np.arange(0.0, end + STEP / 2, STEP)
    waves = {"time": time, "xdut_vref": np.full_like(time, VREF), "xdut_sae": np.zeros_like(time),
             "clk": np.zeros_like(time)}
    for line in ("xdut_sl1_0", "xdut_slb2_0"):
        waves[line] = np.zeros_like(time)
    for word in range(plan["words"]):
        waves[f"xdut_ml{word}"] = np.full_like(time, VDD)
        waves[f"match{word}"] = np.full_like(time, VDD)
        waves[f"xdut_xsa{word}_oml"] = np.full_like(time, VDD)
        waves[f"xdut_xsa{word}_oref"] = np.full_like(time, VDD)
    for search, key in enumerate(plan["keys"]):
        edge = plan["first_edge_ns"] * 1e-9 + search * period
        # Half a step either side, so that no sample falls between two searches by rounding
        inside = (time >= edge - STEP / 2) & ((time < edge + period - STEP / 2) | (search == len(plan["keys"]) - 1))
        line_edge, enable = edge + 0.3e-9, edge + sae_at
        high = fall.get(search, 1.0e-9)
        waves["clk"] += ramp(time, edge - 25e-12, 0.0, VDD, 50e-12) - ramp(time, edge + high - 25e-12, 0.0, VDD, 50e-12)
        for line in ("xdut_sl1_0", "xdut_slb2_0"):
            waves[line] = np.where(inside, ramp(time, line_edge, 0.0, VDD) - ramp(time, edge + 1.0e-9, 0.0, VDD), waves[line])
        waves["xdut_sae"] = np.where(inside, ramp(time, enable, 0.0, VDD) - ramp(time, edge + 1.5e-9, 0.0, VDD), waves["xdut_sae"])
        for word, stored in enumerate(plan["stored"]):
            match = matches(stored, key)
            # Margin over the window from SAE to the decision; the 50 % points are 15 ps into each ramp
            settle = decision.get((word, search), decide)
            window = (time >= enable + 15e-12) & (time <= enable + settle + 15e-12) & inside
            value = margin.get((word, search), 0.1)
            ml = VREF + value if match else VREF - value
            waves[f"xdut_ml{word}"] = np.where(window, ml, np.where(inside, VDD if match else 0.0, waves[f"xdut_ml{word}"]))
            side = "oml" if match else "oref"
            decided = ramp(time, enable + settle, VDD, 0.0) + ramp(time, edge + 1.5e-9, 0.0, VDD)
            waves[f"xdut_xsa{word}_{side}"] = np.where(inside, decided, waves[f"xdut_xsa{word}_{side}"])
            target = level.get((word, search), VDD if match else 0.0)
            start = line_edge + delay.get((word, search), 0.5e-9)
            previous = waves[f"match{word}"][np.argmax(inside) - 1]
            shape = ramp(time, start, previous, target)
            if (word, search) in glitch:
                away, width = glitch[word, search]
                pulse = ramp(time, edge + away, 0.0, 1.0) - ramp(time, edge + away + width, 0.0, 1.0)
                shape += (VDD - 2 * target) * pulse
            waves[f"match{word}"] = np.where(inside, shape, waves[f"match{word}"])
    return waves


@pytest.fixture(scope="module")
def plan():
    found = search_vectors.plan(8, 8)
    return found


def test_clean_run(plan):
    found = measure(plan, waveforms(plan), VDD)
    assert found["misses"] == 0 and found["key10_misses"] == 0
    assert found["delay_ns"] == pytest.approx(0.5, abs=0.003)
    assert found["slack_ns"] == pytest.approx(0.185, abs=0.003)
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


# SLACK TO THE FALLING CLK EDGE
def test_slack_is_the_hand_figure(plan):
    """SAE rises 0.6 ns after the edge, every comparator decides 0.2 ns later and every MATCH that changes
    starts 0.8 ns after the edge, all at 50 % 15 ps into their ramps, so every word has settled 0.815 ns
    after the edge. CLK falls through VDD/2 at 0.9 ns in search 3, so its slack is 0.085 ns."""
    found = measure(plan, waveforms(plan, fall={3: 0.9e-9}), VDD)
    assert found["slack_ns"] == pytest.approx(0.085, abs=0.003)
    assert found["least_slack"][1] == 3


def test_slack_is_negative_where_clk_falls_before_the_decision(plan):
    found = measure(plan, waveforms(plan, fall={1: 0.7e-9}), VDD)
    assert found["slack_ns"] == pytest.approx(-0.115, abs=0.003)
    assert found["misses"] == 0


@pytest.mark.parametrize("slow, fast", [(0, 6), (6, 0)])
def test_slack_takes_the_word_that_settles_last(plan, slow, fast):
    # both words miss in search 3 after matching in search 2
    found = measure(plan, waveforms(plan, decision={(slow, 3): 0.3e-9, (fast, 3): 0.25e-9}), VDD)
    assert found["slack_ns"] == pytest.approx(1.0 - 0.915, abs=0.003)
    assert found["least_slack"] == [slow, 3]


@pytest.mark.parametrize("least, other", [(1, 2), (2, 1)])
def test_slack_is_the_least_over_the_searches(plan, least, other):
    found = measure(plan, waveforms(plan, fall={least: 0.95e-9, other: 0.97e-9}), VDD)
    assert found["slack_ns"] == pytest.approx(0.135, abs=0.003)
    assert found["least_slack"][1] == least


def test_match_that_falls_after_the_decision_sets_the_slack(plan):
    # word 0 falls in search 3; its MATCH starts 0.3 + 0.7 ns after the edge, after CLK has fallen
    found = measure(plan, waveforms(plan, delay={(0, 3): 0.7e-9}), VDD)
    assert found["slack_ns"] == pytest.approx(-0.015, abs=0.003)
    assert found["least_slack"] == [0, 3]


@pytest.mark.parametrize("away, slack", [(0.5e-9, 0.185), (0.85e-9, 0.085), (1.1e-9, -0.165)])
def test_match_glitch_moves_the_settling_only_after_the_decision(plan, away, slack):
    # word 2 matches every search, so its MATCH stays high but for the 50 ps glitch
    found = measure(plan, waveforms(plan, glitch={(2, 1): (away, 0.05e-9)}), VDD)
    assert found["slack_ns"] == pytest.approx(slack, abs=0.003)
    assert found["misses"] == 0
    if slack < 0.185:
        assert found["least_slack"] == [2, 1]


def test_missing_clk_fails(plan):
    waves = waveforms(plan)
    del waves["clk"]
    with pytest.raises(SearchError, match="no clk"):
        measure(plan, waves, VDD)


def test_clk_that_stays_high_through_a_search_fails(plan):
    waves = waveforms(plan)
    edge = (plan["first_edge_ns"] + plan["period_ns"]) * 1e-9
    waves["clk"][(waves["time"] >= edge) & (waves["time"] < edge + 2 * plan["period_ns"] * 1e-9)] = VDD
    with pytest.raises(SearchError, match="CLK does not fall in search 1"):
        measure(plan, waves, VDD)


def test_clk_that_never_rises_fails(plan):
    waves = waveforms(plan)
    waves["clk"][:] = 0.0
    with pytest.raises(SearchError, match="CLK does not fall in search 0"):
        measure(plan, waves, VDD)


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
def write_waves(waves, path, rename=None):
    """A wrdata file of the waveforms, each probe named as ngspice names it unless rename gives another name."""
    names, rename = list(waves), rename or {}
    shown = ["time"] + [rename.get(name, f"v({name.replace('_xsa', '.xsa').replace('xdut_', 'xdut.')})")
                        for name in names[1:]]
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(shown) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_waveform_file_round_trip(plan, tmp_path):
    found = measure(plan, read_waveforms(write_waves(waveforms(plan), tmp_path / "search.txt")), VDD)
    assert found["misses"] == 0 and found["slack_ns"] == pytest.approx(0.185, abs=0.003)


@pytest.mark.parametrize("header", ["v(clk", "v(clock)"])
def test_waveform_file_with_a_garbled_clk_name_fails(plan, tmp_path, header):
    path = write_waves(waveforms(plan), tmp_path / "search.txt", rename={"clk": header})
    with pytest.raises(SearchError, match="no clk"):
        measure(plan, read_waveforms(path), VDD)


@pytest.mark.parametrize("value, message", [("1.2V", "line 1001: not a row of numbers"),
                                            ("nan", "a value is not finite")])
def test_waveform_file_with_a_garbled_clk_value_fails(plan, tmp_path, value, message):
    waves = waveforms(plan)
    path = write_waves(waves, tmp_path / "search.txt")
    lines = path.read_text().split("\n")
    row = lines[1000].split()
    row[list(waves).index("clk")] = value
    lines[1000] = " ".join(row)
    path.write_text("\n".join(lines))
    with pytest.raises(SearchError, match=re.escape(message)):
        read_waveforms(path)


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


# POST SCRIPT
def post(tmp_path, plan, waves):
    plan_path = tmp_path / "search.json"
    plan_path.write_text(json.dumps(plan))
    if waves is not None:
        write_waves(waves, tmp_path / "search.txt")
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5 \n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "search_post.py"), str(plan_path)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_post_prints_the_slack_beside_the_delay(plan, tmp_path):
    run = post(tmp_path, plan, waveforms(plan, fall={2: 0.9e-9}, decision={(6, 2): 0.25e-9}))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.split("\n")
    assert lines[1].startswith("delay_ns = 0.5") and lines[-2] == "core_s = 12.5"
    assert float(lines[2].removeprefix("slack_ns = ")) == pytest.approx(0.9 - 0.865, abs=0.003)
    assert "least slack to the falling CLK edge is word 6 in search 2" in run.stderr


def test_post_without_clk_fails(plan, tmp_path):
    waves = waveforms(plan)
    del waves["clk"]
    run = post(tmp_path, plan, waves)
    assert run.returncode == 1 and "the waveforms have no clk" in run.stderr and "slack_ns" not in run.stdout
