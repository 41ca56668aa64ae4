
import numpy as np
import pytest

from didcam.measure.search_measure import SearchError
from didcam.measure.wake_measure import load_plan, measure
from didcam.stimulus import wake_vectors
from didcam.stimulus.search_vectors import matches

VDD = 1.2
K = 0.72
STEP = 2e-12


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
