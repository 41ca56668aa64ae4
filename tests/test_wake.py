import itertools
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from didcam import periphery, ratio_vectors, wake_vectors
from didcam.search_measure import SearchError
from didcam.search_vectors import matches, mismatches
from didcam.wake_measure import load_plan, measure

VDD = 1.2
K = 0.72
STEP = 2e-12
CASES = Path(__file__).resolve().parent / "cases" / "wake"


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


# SYNTHETIC WAVEFORMS
def ramp(time, start, before, after, width=30e-12):
    return before + (after - before) * np.clip((time - start) / width, 0.0, 1.0)


def waveforms(plan, margin=None, level=None, vref_error=0.0, en=True, sae=True, end=None):
    margin, level = margin or {}, level or {}
    edge = plan["first_edge_ns"] * 1e-9
    period = plan["period_ns"] * 1e-9
    time = np.concatenate([np.linspace(0.0, edge - 0.1e-9, 200),
                           np.arange(edge - 0.1e-9 + STEP, (end or edge + period) + STEP / 2, STEP)])
    vref = K * VDD + vref_error
    enable = edge + 0.6e-9
    waves = {"time": time, "xdut_vref": np.full_like(time, vref),
             "en": ramp(time, 1e-9, 0.0, VDD) if en else np.zeros_like(time),
             "xdut_sae": ramp(time, enable, 0.0, VDD) if sae else np.zeros_like(time)}
    key = plan["keys"][0]
    for word, stored in enumerate(plan["stored"]):
        match = matches(stored, key)
        window = (time >= enable + 15e-12) & (time <= enable + 0.2e-9 + 15e-12)
        value = margin.get(word, 0.1)
        after = VDD if match else 0.0
        waves[f"xdut_ml{word}"] = np.where(window, vref + value if match else vref - value,
                                           np.where(time > edge, after, VDD))
        decided = ramp(time, enable + 0.2e-9, VDD, 0.0)
        waves[f"xdut_xsa{word}_oml"] = decided if match else np.full_like(time, VDD)
        waves[f"xdut_xsa{word}_oref"] = np.full_like(time, VDD) if match else decided
        waves[f"match{word}"] = ramp(time, edge + 0.8e-9, VDD, level.get(word, after))
    return waves


@pytest.fixture(scope="module")
def plan():
    return wake_vectors.plan(16, 16, 1110.0, K)


def test_clean_run(plan):
    found = measure(plan, waveforms(plan), VDD)
    assert found["misses"] == 0
    assert found["match_margin_mv"] == pytest.approx(100, abs=1) and found["miss_margin_mv"] == pytest.approx(100, abs=1)
    assert found["vref_error_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("error", [0.02, -0.02])
def test_vref_error_keeps_its_sign(plan, error):
    found = measure(plan, waveforms(plan, vref_error=error), VDD)
    assert found["vref_error_mv"] == pytest.approx(1e3 * error)
    assert found["vref_high_mv"] == pytest.approx(max(1e3 * error, 0.0))


def test_a_wrong_match_is_a_miss(plan):
    word = 1  # stores 1 in bit 0 against key 0
    assert not matches(plan["stored"][word], plan["keys"][0])
    assert measure(plan, waveforms(plan, level={word: VDD}), VDD)["misses"] == 1


@pytest.mark.parametrize("share, misses", [(0.21, 1), (0.19, 0)])
def test_low_level_just_past_and_just_inside(plan, share, misses):
    assert measure(plan, waveforms(plan, level={1: share * VDD}), VDD)["misses"] == misses


@pytest.mark.parametrize("share, misses", [(0.79, 1), (0.81, 0)])
def test_high_level_just_past_and_just_inside(plan, share, misses):
    assert measure(plan, waveforms(plan, level={0: share * VDD}), VDD)["misses"] == misses


@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_match_margin_is_the_least(plan, first, second):
    found = measure(plan, waveforms(plan, margin={0: first, 9: second}), VDD)
    assert found["match_margin_mv"] == pytest.approx(50, abs=1)
    assert found["least"][0] == (0 if first < second else 9)


@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_miss_margin_is_the_least(plan, first, second):
    found = measure(plan, waveforms(plan, margin={1: first, 3: second}), VDD)
    assert found["miss_margin_mv"] == pytest.approx(50, abs=1)
    assert found["least"][1] == (1 if first < second else 3)


@pytest.mark.parametrize("change, message", [({"en": False}, "EN does not rise"), ({"sae": False}, "SAE does not rise"),
                                             ({"end": 1111.5e-9}, "before the search is read")])
def test_broken_run_fails(plan, change, message):
    with pytest.raises(SearchError, match=message):
        measure(plan, waveforms(plan, **change), VDD)


def test_missing_probe_fails(plan):
    waves = waveforms(plan)
    del waves["xdut_xsa4_oml"]
    with pytest.raises(SearchError, match="xsa4.oml"):
        measure(plan, waves, VDD)


@pytest.mark.parametrize("vdd", [0.0, "1.2", float("nan")])
def test_garbled_supply_fails(plan, vdd):
    with pytest.raises(SearchError):
        measure(plan, waveforms(plan), vdd)


@pytest.mark.parametrize("text", ["not json", '{"words": 16}', '{"words": 1, "bits": 4, "stored": ["0000"], '
                                  '"keys": ["00", "11"], "period_ns": 2, "first_edge_ns": 1, "en_edge_ns": 1, '
                                  '"wake_up_ns": 1, "k": 0.7}'])
def test_garbled_plan_fails(tmp_path, text):
    path = tmp_path / "wake.json"
    path.write_text(text)
    with pytest.raises(SearchError):
        load_plan(path)
    with pytest.raises(SearchError, match="no wake-up plan"):
        load_plan(tmp_path / "absent.json")
