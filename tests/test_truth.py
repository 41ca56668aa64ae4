import itertools
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from didcam import truth_vectors
from didcam.search_measure import SearchError, read_waveforms
from didcam.search_vectors import CODES, matches, mismatches
from didcam.truth_measure import TruthError, load_plan, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "truth"
VDD = 1.2
STEP = 10e-12


def writes(found, phase=None):
    return [cycle for cycle in found["cycles"] if cycle["we"] and phase in (None, cycle["phase"])]


def searches(found, phase=None):
    return [(index, cycle) for index, cycle in enumerate(found["cycles"])
            if not cycle["we"] and phase in (None, cycle["phase"])]


# PLAN
@pytest.mark.parametrize("words, bits", [(8, 8), (16, 16), (32, 8)])
def test_every_write_selects_one_word_and_every_search_none(words, bits):
    found = truth_vectors.plan(words, bits)
    for cycle in found["cycles"]:
        assert cycle["wsel"].count("1") == (1 if cycle["we"] else 0)
    for phase in truth_vectors.PHASES:
        assert searches(found, phase)
    for stored in ("0", "1", "X"):
        assert sum(cycle["din"] == stored * bits for cycle in writes(found, "pattern")) == words
    checkerboard = [cycle["din"] for cycle in writes(found, "pattern")[-words:]]
    assert all(value[bit] == str((word + bit) % 2) for word, value in enumerate(checkerboard) for bit in range(bits))


@pytest.mark.parametrize("words, bits", [(8, 8), (16, 16), (32, 8)])
def test_nine_cases_in_the_far_and_near_bit(words, bits):
    found = truth_vectors.plan(words, bits)
    stored = [cycle["din"] for cycle in writes(found, "truth")]
    assert sorted(cycle["wsel"].index("1") for cycle in writes(found, "truth")) == list(range(words))
    for bit in (0, bits - 1):
        assert {word[bit] for word in stored} >= set("01X")
        assert {cycle["key"][bit] for _, cycle in searches(found, "truth")} == set("01X")
        seen = set()
        for word, (_, cycle) in itertools.product(stored, searches(found, "truth")):
            key = cycle["key"]
            if not any(mismatches(word[index], key[index]) for index in range(bits) if index != bit):
                seen.add((word[bit], key[bit]))
        assert seen >= set(itertools.product("01X", "01X"))


@pytest.mark.parametrize("words, bits", [(8, 8), (16, 16), (32, 8)])
def test_every_first_write_flips_both_latches(words, bits):
    found = truth_vectors.plan(words, bits)
    first = {}
    for cycle in writes(found):
        first.setdefault(cycle["wsel"].index("1"), cycle["din"])
    assert len(first) == words
    for word, value in first.items():
        for start, written in zip(found["initial"][word], value):
            assert all(before != after for before, after in zip(CODES[start], CODES[written]))


def test_consecutive_writes_of_different_data_in_both_phases():
    found = truth_vectors.plan(8, 8)
    for phase in truth_vectors.PHASES:
        cycles = [cycle for cycle in found["cycles"] if cycle["phase"] == phase]
        assert any(first["we"] and second["we"] and first["wsel"] != second["wsel"] and first["din"] != second["din"]
                   for first, second in zip(cycles, cycles[1:]))


def test_every_phase_tells_apart_a_word_whose_write_did_not_take():
    found = truth_vectors.plan(8, 8)
    contents = list(found["initial"])
    for index, cycle in enumerate(found["cycles"]):
        if not cycle["we"]:
            continue
        word = cycle["wsel"].index("1")
        old, contents[word] = contents[word], cycle["din"]
        told = False
        for later in found["cycles"][index + 1:]:
            if later["phase"] != cycle["phase"] or later["we"] and later["wsel"] == cycle["wsel"]:
                break
            told |= not later["we"] and matches(old, later["key"]) != matches(cycle["din"], later["key"])
        assert told, f"no search tells apart a failed write of word {word} in cycle {index}"


@pytest.mark.parametrize("words, bits", [(4, 8), (7, 8), (8, 3)])
def test_plan_refuses_a_small_array(words, bits):
    with pytest.raises(ValueError, match="truth plan"):
        truth_vectors.plan(words, bits)


# INCLUDE AND DECK
def test_include_names_the_nodes_of_the_netlist(tmp_path):
    inc, plan_path = truth_vectors.write("tcam_8x8", 8, 8, tmp_path)
    text = inc.read_text()
    assert text.count("\nxdut vdd 0 en clk we wsel0 ") == 1 and text.count("\nvdin2_7 din2_7 0 pwl(") == 1
    # word 2 stores X in bit 0 first, so it starts at (1,0)
    assert "v(xdut.xrow2.xbit0.o1)='vdd' v(xdut.xrow2.xbit0.o1b)=0 v(xdut.xrow2.xbit0.o2)=0" in text
    assert "v(match7)='vdd'" in text and "v(xdut.xsa7.matchb)=0" in text
    assert ".save v(match0) v(match1)" in text
    assert load_plan(plan_path)["end_ns"] == truth_vectors.end(truth_vectors.plan(8, 8))


def test_inputs_change_only_after_a_rising_edge():
    found = truth_vectors.plan(8, 8)
    text = truth_vectors.include(found, "tcam_8x8")
    edges = truth_vectors.edges(found)
    for line in re.findall(r"^v\w+ \w+ 0 pwl\((.*)\)$", text, re.MULTILINE):
        times = [float(value) for value in re.findall(r"([0-9.]+)n", line)]
        assert times[0] == 0 and len(times) == 1 + 2 * len(edges)
        assert all(round(time - 0.1 - edge, 9) in (0.0, 0.05) for time, edge in zip(times[1::2], edges))


def test_deck_runs_to_the_end_of_the_plan():
    deck = (ROOT / "benches" / "truth.sp").read_text()
    assert deck.split("\n")[0].startswith("tcam_8x8 ")
    assert re.search(r"(?m)^tran 20p \$&tstop$", deck)
    found = truth_vectors.plan(8, 8)
    stop = re.search(r"(?m)^\.param tstop=([0-9.]+)n$", truth_vectors.include(found, "tcam_8x8"))
    assert stop and float(stop[1]) == pytest.approx(truth_vectors.end(found))
    assert "$ROOT/build/tcam_8x8/truth.inc" in deck and "wrdata truth.txt" in deck


def test_ngspice_holds_each_input_through_its_edge(tmp_path):
    # The only ngspice test here: the input sources alone, without the array or the kit
    found = truth_vectors.plan(8, 8)
    sources = [line for line in truth_vectors.include(found, "tcam_8x8").split("\n") if re.match(r"v\w+ \w+ 0 pwl", line)]
    pins = [line.split()[1] for line in sources]
    deck = ["input sources of the truth bench", ".param vdd=1.2", *sources, ".control",
            f"tran 20p {truth_vectors.end(found)}n", "set wr_vecnames", "set wr_singlescale",
            "wrdata inputs.txt " + " ".join(f"v({pin})" for pin in pins), ".endc", ".end"]
    (tmp_path / "inputs.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "inputs.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    waves = read_waveforms(tmp_path / "inputs.txt")

    for edge, cycle in zip(truth_vectors.edges(found), found["cycles"]):
        for moment in (edge - 0.5, edge, edge + 0.09):
            level = {pin: float(np.interp(moment * 1e-9, waves["time"], waves[pin])) / VDD for pin in pins}
            assert level["we"] == pytest.approx(cycle["we"])
            assert [round(level[f"wsel{word}"]) for word in range(8)] == [int(value) for value in cycle["wsel"]]
            for bit in range(8):
                assert (round(level[f"din1_{bit}"]), round(level[f"din2_{bit}"])) == CODES[cycle["din"][bit]]
                if not cycle["we"]:
                    assert (round(level[f"key1_{bit}"]), round(level[f"key2_{bit}"])) == CODES[cycle["key"][bit]]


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
