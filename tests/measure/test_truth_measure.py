import json
import re
from pathlib import Path

import numpy as np
import pytest

from didcam.measure.search_measure import SearchError, read_waveforms
from didcam.measure.truth_measure import TruthError, load_plan, measure
from didcam.stimulus import truth_vectors
from didcam.stimulus.search_vectors import matches

CASES = Path(__file__).resolve().parents[1] / "cases" / "truth"
VDD = 1.2
STEP = 10e-12


def searches(found, phase=None):
    return [(index, cycle) for index, cycle in enumerate(found["cycles"])
            if not cycle["we"] and phase in (None, cycle["phase"])]


# SYNTHETIC WAVEFORMS
def waveforms(plan, level=None):
    """Ideal MATCH outputs of a run. level overrides the MATCH of one (cycle, word) each."""
    level = level or {}
    period = plan["period_ns"] * 1e-9
    cycles = plan["cycles"]
    time = np.arange(0.0, plan["first_edge_ns"] * 1e-9 + len(cycles) * period + STEP / 2, STEP)
    waves = {"time": time}
    contents = list(plan["initial"])
    outputs = [np.full_like(time, VDD) for _ in contents]
    for index, cycle in enumerate(cycles):
        if cycle["we"]:
            contents[cycle["wsel"].index("1")] = cycle["din"]
            continue
        after = time >= plan["first_edge_ns"] * 1e-9 + index * period + 0.6e-9
        for word, output in enumerate(outputs):
            output[after] = level.get((index, word), VDD if matches(contents[word], cycle["key"]) else 0.0)
    for word, output in enumerate(outputs):
        waves[f"match{word}"] = output
    return waves


@pytest.fixture(scope="module")
def plan():
    return truth_vectors.plan(8, 8)


def test_clean_run(plan):
    found = measure(plan, waveforms(plan), VDD)
    assert found["misses"] == 0 and found["pattern_misses"] == 0 and found["wrong"] == []


@pytest.mark.parametrize("phase", truth_vectors.PHASES)
def test_a_wrong_match_counts_in_its_own_phase(plan, phase):
    index, cycle = searches(plan, phase)[-1]
    word = 5
    contents = list(plan["initial"])
    for earlier in plan["cycles"][:index]:
        if earlier["we"]:
            contents[earlier["wsel"].index("1")] = earlier["din"]
    wrong = 0.0 if matches(contents[word], cycle["key"]) else VDD
    found = measure(plan, waveforms(plan, {(index, word): wrong}), VDD)
    figures = {"truth": "misses", "pattern": "pattern_misses"}
    assert found[figures[phase]] == 1 and found["misses"] + found["pattern_misses"] == 1
    assert found["wrong"][0]["cycle"] == index and found["wrong"][0]["word"] == word


@pytest.mark.parametrize("share, misses", [(0.21, 1), (0.19, 0)])
def test_low_match_just_past_and_just_inside(plan, share, misses):
    index, cycle = searches(plan, "truth")[2]
    word = 0  # stores 0 in bit 0, and the key has 1 there
    assert cycle["key"][0] == "1"
    assert measure(plan, waveforms(plan, {(index, word): share * VDD}), VDD)["misses"] == misses


@pytest.mark.parametrize("share, misses", [(0.79, 1), (0.81, 0)])
def test_high_match_just_past_and_just_inside(plan, share, misses):
    index, _ = searches(plan, "pattern")[-1]
    word = 1  # the checkerboard key of word 1
    assert measure(plan, waveforms(plan, {(index, word): share * VDD}), VDD)["pattern_misses"] == misses


def test_match_is_not_judged_in_a_write_cycle(plan):
    waves = waveforms(plan)
    period = plan["period_ns"] * 1e-9
    for index, cycle in enumerate(plan["cycles"]):
        if cycle["we"]:
            inside = (waves["time"] > (plan["first_edge_ns"] + 0.5) * 1e-9 + index * period)
            inside &= waves["time"] < (plan["first_edge_ns"] * 1e-9 + (index + 1) * period)
            waves["match3"][inside] = 0.5 * VDD
    assert measure(plan, waves, VDD)["misses"] == 0


def test_missing_probe_fails(plan):
    waves = waveforms(plan)
    del waves["match6"]
    with pytest.raises(SearchError, match="no match6"):
        measure(plan, waves, VDD)


def test_short_run_fails(plan):
    waves = {name: values[: len(values) - 20] for name, values in waveforms(plan).items()}
    with pytest.raises(TruthError, match="before the last cycle"):
        measure(plan, waves, VDD)


@pytest.mark.parametrize("vdd", [0.0, float("nan"), "1.2"])
def test_garbled_supply_fails(plan, vdd):
    with pytest.raises(TruthError):
        measure(plan, waveforms(plan), vdd)


# FILES
def test_waveform_file_round_trip(plan, tmp_path):
    waves = waveforms(plan)
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path = tmp_path / "truth.txt"
    path.write_text(" ".join(["time"] + [f"v({name})" for name in names[1:]]) + "\n"
                    + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    assert measure(plan, read_waveforms(path), VDD)["misses"] == 0


@pytest.mark.parametrize("name, message", [
    ("waves_no_time.txt", "first column is not time"),
    ("waves_garbled.txt", "line 4: not a row of numbers"),
    ("waves_missing.txt", "no waveforms"),
])
def test_missing_or_garbled_waveforms_fail(name, message):
    with pytest.raises(SearchError, match=message):
        read_waveforms(CASES / name)


def test_waveforms_of_a_short_run_fail(plan):
    with pytest.raises(TruthError, match="before the last cycle"):
        measure(plan, read_waveforms(CASES / "waves_short.txt"), VDD)


@pytest.mark.parametrize("name, message", [
    ("plan_two_wsel.json", "cycle 3: a write with 2 WSEL high"),
    ("plan_search_wsel.json", "cycle 8: a search with 1 WSEL high"),
    ("plan_not_json.json", "not JSON"),
    ("plan_of_search.json", "not a truth plan"),
    ("plan_missing.json", "no truth plan"),
])
def test_missing_or_garbled_plan_fails(name, message):
    with pytest.raises(TruthError, match=message):
        load_plan(CASES / name)


@pytest.mark.parametrize("change, message", [
    (lambda found: found["cycles"][0].update(we=2), "WE is 2"),
    (lambda found: found["cycles"][0].update(wsel="1000000"), "WSEL is not 8 levels"),
    (lambda found: found["cycles"][9].update(key="X01Z0101"), "DIN or KEY is not 8 codes"),
    (lambda found: found["cycles"][9].update(phase="search"), "phase 'search'"),
    (lambda found: found.update(initial=found["initial"][:-1]), "starting contents"),
    (lambda found: found.update(cycles=[cycle for cycle in found["cycles"] if cycle["phase"] == "truth"]),
     "no search in phase pattern"),
    (lambda found: found.update(period_ns="2"), "not a truth plan"),
])
def test_changed_plan_fails(tmp_path, change, message):
    found = truth_vectors.plan(8, 8)
    change(found)
    path = tmp_path / "truth.json"
    path.write_text(json.dumps(found))
    with pytest.raises(TruthError, match=re.escape(message)):
        load_plan(path)


def test_written_plan_loads(tmp_path):
    _, path = truth_vectors.write("tcam_8x8", 8, 8, tmp_path)
    assert load_plan(path)["cycles"] == truth_vectors.plan(8, 8)["cycles"]
