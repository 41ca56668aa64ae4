import itertools
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from didcam.measure.search_measure import read_waveforms
from didcam.measure.truth_measure import load_plan
from didcam.stimulus import truth_vectors
from didcam.stimulus.search_vectors import CODES, matches, mismatches

ROOT = Path(__file__).resolve().parents[2]
VDD = 1.2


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
