
import pytest

from didcam.measure.random_measure import load_plan
from didcam.stimulus import random_vectors
from didcam.stimulus.search_vectors import matches


# Answers of the worked plan below, by search and word
WORKED = {
    "stored": ["01X1", "0110", "X0X0", "1XXX"],
    "keys": ["KKKK", "0XK1", "1X0X"],
    "answers": [[False, False, False, False], [True, False, False, False], [False, False, True, True]],
}


# PLAN
def test_worked_answers():
    """Codes (line 1, line 2): 0 = (0,0), 1 = (1,1), X = (0,1), K = (1,0); stored O1 O2, key S1 S2.
    A bit discharges ML where (O1 and not S2) or (not O2 and S1).

    Key KKKK (S1 = 1, S2 = 0) discharges under every stored 0 (not O2) and 1 (O1), so all four
    words miss: 01X1 in bits 0, 1 and 3, 0110 in every bit, X0X0 in bits 1 and 3, 1XXX in bit 0.

    Key 0XK1:
    - 01X1 matches. 0 on 0 and 1 on 1 have neither term, 1 on X has S2 = 1 and O2 = 1, and X on
      K has O1 = 0 and O2 = 1.
    - 0110 misses in bit 2 (1 on K, O1 and not S2) and bit 3 (0 on 1, not O2 and S1).
    - X0X0 misses in bit 3 alone (0 on 1, stack B).
    - 1XXX misses in bit 0 alone (1 on 0, stack A).

    Key 1X0X:
    - 01X1 misses in bit 0 alone (0 on 1).
    - 0110 misses in bit 0 (0 on 1) and bit 2 (1 on 0).
    - X0X0 matches. X on 1 and X on 0 have O1 = 0 and O2 = 1, and 0 on X has S1 = 0.
    - 1XXX matches. 1 on 1, then X under every other bit.
    """
    for key, answers in zip(WORKED["keys"], WORKED["answers"]):
        assert [matches(word, key) for word in WORKED["stored"]] == answers
    assert [random_vectors.stack(word, "0XK1") for word in WORKED["stored"]] == [None, None, "B", "A"]


@pytest.mark.parametrize("words, bits", [(8, 8), (16, 16), (32, 8)])
def test_drawn_plan_has_matches_and_one_bit_misses(words, bits):
    found = random_vectors.plan(words, bits)
    assert found["warm_up"] == 1 and found["keys"][0] == "K" * bits
    judged = found["keys"][1:]
    assert len(judged) == random_vectors.SEARCHES
    assert sum(key.count("K") for key in judged) == random_vectors.KEY10_BITS
    assert all(set(word) <= set("01X") for word in found["stored"])
    stacks = set()
    for key in judged:
        assert any(matches(word, key) for word in found["stored"])
        single = {random_vectors.stack(word, key) for word in found["stored"]} - {None}
        assert single
        stacks |= single
    assert stacks == {"A", "B"}


def test_warm_up_misses_every_word_that_stores_a_zero_or_one():
    found = random_vectors.plan(16, 16)
    for word in found["stored"]:
        assert matches(word, found["keys"][0]) == (set(word) == {"X"})


def test_seed_gives_the_same_plan():
    assert random_vectors.plan(16, 16) == random_vectors.plan(16, 16)
    assert random_vectors.plan(16, 16, seed=17)["stored"] != random_vectors.plan(16, 16)["stored"]


@pytest.mark.parametrize("words, bits", [(7, 16), (16, 3)])
def test_plan_refuses_small_arrays(words, bits):
    with pytest.raises(random_vectors.PlanError, match="at least"):
        random_vectors.plan(words, bits)


def test_plan_that_cannot_be_drawn_fails():
    # One-bit misses of 32-bit words are too rare for every key to have one.
    with pytest.raises(random_vectors.PlanError, match="1000 draws"):
        random_vectors.plan(64, 32)


@pytest.mark.parametrize("draws, drawn", [(5, False), (6, True)])
def test_redraw_count_is_a_limit(draws, drawn):
    # The first five draws of seed 16 on 16 x 16 each lack a case, and the sixth holds them all.
    if drawn:
        assert random_vectors.plan(16, 16, draws=draws)["keys"] == random_vectors.plan(16, 16)["keys"]
    else:
        with pytest.raises(random_vectors.PlanError):
            random_vectors.plan(16, 16, draws=draws)


def test_stimulus_beside_the_placement(tmp_path):
    inc, plan_path = random_vectors.write("tcam_16x16", 16, 16, tmp_path)
    assert (inc.name, plan_path.name) == ("random.inc", "random.json")
    text = inc.read_text()
    found = load_plan(plan_path)
    assert ".param tstop=15.000n" in text and found["end_ns"] == 15.0
    assert text.count("\nxdut vdd 0 en clk we ") == 1 and text.count("vkey1_") == 16
    assert "v(match0)='vdd'" in text and "v(match15)" in text and "v(xdut.ml15)" in text
    cell = "xdut.xrow3.xbit5"
    o1 = "'vdd'" if found["stored"][3][5] == "1" else "0"
    assert f"v({cell}.o1)={o1}" in text
