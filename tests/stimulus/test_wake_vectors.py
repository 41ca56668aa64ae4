import itertools
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from didcam.size import periphery
from didcam.stimulus import ratio_vectors, wake_vectors
from didcam.stimulus.search_vectors import mismatches

K = 0.72
CASES = Path(__file__).resolve().parents[1] / "cases" / "wake"


# PLAN AND STIMULUS
def test_plan_covers_the_nine_cases_in_one_search():
    found = wake_vectors.plan(16, 16, 1110.0, K)
    key = found["keys"][0]
    seen = set()
    for word in found["stored"]:
        for bit in range(16):
            others = [index for index in range(16) if index != bit]
            if all(not mismatches(word[index], key[index]) for index in others):
                seen.add((word[bit], key[bit]))
    assert seen >= set(itertools.product("01X", "01X"))
    assert key[0] == "0" and key[15] == "1"
    assert found["stored"][found["match_after_miss"]] == key and found["mids_at_zero"] == [found["match_after_miss"]]


def observed(found):
    """(bit, stored, key) of every cell whose word has no mismatch in another bit, so its pair decides."""
    key = found["keys"][0]
    seen = set()
    for word in found["stored"]:
        for bit in range(found["bits"]):
            if not any(mismatches(word[other], key[other]) for other in range(found["bits"]) if other != bit):
                seen.add((bit, word[bit], key[bit]))
    return seen


@pytest.mark.parametrize("words", [8, 9])
def test_fewer_words_carry_every_case_of_sixteen(words):
    full, few = wake_vectors.plan(16, 16, 1110.0, K), wake_vectors.plan(words, 16, 1110.0, K)
    assert few["keys"] == full["keys"]
    assert observed(few) >= observed(full)
    matching = few["match_after_miss"]
    assert few["stored"][matching] == few["keys"][0] and few["mids_at_zero"] == [matching]
    assert len(few["stored"]) == words


def test_eight_by_eight_carries_the_cases_in_the_same_bits():
    """Bit 0, the last bit and the middle bit of tcam_8x8 play the parts of bits 0, 15 and 8 of tcam_16x16."""
    full, few = wake_vectors.plan(16, 16, 1110.0, K), wake_vectors.plan(8, 8, 1110.0, K)
    part = {0: 0, 15: 7, 8: 4}
    cases = {(part[bit], stored, key) for bit, stored, key in observed(full) if bit in part}
    assert len(cases) == 9 and cases <= observed(few)
    assert {case[1:] for case in observed(full)} <= {case[1:] for case in observed(few)}


def test_stimulus_of_tcam_16x16_is_unchanged(tmp_path):
    inc, plan_file = wake_vectors.write("tcam_16x16", 16, 16, tmp_path, 1110.0, K)
    assert inc.read_bytes() == (CASES / "tcam_16x16.inc").read_bytes()
    assert plan_file.read_bytes() == (CASES / "tcam_16x16.json").read_bytes()


@pytest.mark.parametrize("words, wake_up, k", [(7, 1110.0, K), (16, 0.0, K), (16, 1110.0, 1.0)])
def test_plan_refuses_what_it_cannot_serve(words, wake_up, k):
    with pytest.raises(ValueError):
        wake_vectors.plan(words, 16, wake_up, k)


def test_clock_waits_for_the_wake_up_time(tmp_path):
    inc, _ = wake_vectors.write("tcam_16x16", 16, 16, tmp_path, 1110.0, K)
    text = inc.read_text()
    assert "ven en 0 pwl(0 0 1.000n 0 1.050n {vdd})" in text
    clock = re.search(r"vclk clk 0 pwl\((.*)\)", text)[1].split()
    assert [float(value[:-1]) for value in clock[2::2]] == pytest.approx([1110.975, 1111.025, 1111.975, 1112.025])
    assert ".param tstop=1113.000n" in text
    pace = [float(value[:-1]) for value in re.search(r"vpace pace 0 pwl\((.*)\)", text)[1].split()[2::2]]
    assert pace[0] == pytest.approx(1110.9) and pace[-1] == pytest.approx(1113.0)
    assert max(np.diff(pace)) == pytest.approx(0.02)
    assert "v(xdut.xrow9.xbit3.xcompare.mida)=0" in text and "v(xdut.xrow8.xbit0.o1)=0" in text


def test_wake_up_time_against_the_calculation():
    """rhigh of 8.75 and 22.33 um give 28.0 and 72.0 kOhm, 20.16 kOhm in parallel. At res_wcs
    (x 1.25) on 9.9 pF the time constant is 249.5 ns, and falling from 0.28 x 1.32 V to within 5 mV
    takes ln(73.9) = 4.30 of them, 1073.7 ns, which is 1080 ns on the 10 ns grid."""
    spec = SimpleNamespace(vdd=SimpleNamespace(max=1.32))
    assert periphery.divider_resistance(8.75, 22.33) == pytest.approx(20165, rel=1e-3)
    assert periphery.wake_up_ns(spec, 0.72, 8.75, 22.33, 9.9e-12) == 1080.0


def test_ratio_rows_differ_only_in_bit_0():
    text = ratio_vectors.include("tcam_16x16", 16, "tcam_row16")
    rows = {line.split()[0]: line.split()[1:-1] for line in text.splitlines() if line.startswith(("xon ", "xleak "))}
    ports = ratio_vectors.place.row_cell("tcam_16x16", 16)["ports"]
    on, leak = (dict(zip(ports, rows[name])) for name in ("xon", "xleak"))
    assert [port for port in ports if on[port] != leak[port]] == ["ML", "SL1_0", "SLB2_0"]
    assert (on["SL1_0"], on["SLB2_0"]) == ("vdd", "0") and (leak["SL1_0"], leak["SLB2_0"]) == ("0", "vdd")
    assert on["ML"] == "ml_on" and leak["ML"] == "ml_leak" and on["VDD"] == "vdd" and on["WL"] == "0"
    assert "v(xon.xbit15.o2b)='vdd'" in text and ".param bits=16" in text
