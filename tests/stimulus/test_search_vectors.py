import itertools
import re

import pytest

from didcam.measure.search_measure import one_bit
from didcam.stimulus import search_vectors
from didcam.stimulus.search_vectors import CODES, matches, mismatches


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
