import json

import numpy as np
import pytest

from didcam.measure.energy_measure import EnergyError, integral, load_plan, measure
from didcam.measure.search_measure import SearchError
from didcam.stimulus import energy_vectors
from didcam.stimulus.search_vectors import matches

VDD = 1.2


# MEASUREMENT
def _waves(found, current, match_levels=None):
    """Waveforms of a run that draws current (A) from vsupply and reads MATCH as the plan says."""
    stop = found["first_edge_ns"] + found["period_ns"] * len(found["keys"])
    time = np.linspace(0, stop * 1e-9, 40001)
    waves = {"time": time, "vsupply#branch": -current(time)}
    for word, value in enumerate(found["stored"]):
        level = np.zeros_like(time)
        for search, key in enumerate(found["keys"]):
            edge = (found["first_edge_ns"] + found["period_ns"] * search) * 1e-9
            inside = (time >= edge) & (time < edge + found["period_ns"] * 1e-9)
            level[inside] = VDD if matches(value, key) else 0.0
        waves[f"match{word}"] = level if match_levels is None else match_levels(word, level)
    return waves


def test_steady_current_against_the_calculation():
    """10 uA from 1.2 V over a 2 ns search is 24 fJ, 0.09375 fJ per bit of 256."""
    found = energy_vectors.plan(16, 16)
    figures = measure(found, _waves(found, lambda time: np.full_like(time, 10e-6)), VDD)
    for stream in ("random", "complement"):
        assert figures[stream]["fj_per_search"] == pytest.approx(24.0, rel=1e-9)
        assert figures[stream]["fj_per_bit"] == pytest.approx(0.09375, rel=1e-9)


def test_each_stream_takes_its_own_window():
    found = energy_vectors.plan(16, 16)
    figures = measure(found, _waves(found, lambda time: np.where(time < 18e-9, 10e-6, 20e-6)), VDD)
    assert figures["random"]["fj_per_search"] == pytest.approx(24.0, rel=1e-4)
    assert figures["complement"]["fj_per_search"] == pytest.approx(48.0, rel=1e-4)
    figures = measure(found, _waves(found, lambda time: np.where(time < 18e-9, 20e-6, 10e-6)), VDD)
    assert figures["random"]["fj_per_search"] == pytest.approx(48.0, rel=1e-4)
    assert figures["complement"]["fj_per_search"] == pytest.approx(24.0, rel=1e-4)


def test_integral_interpolates_the_window_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert integral(time, np.array([0.0, 1.0, 2.0, 3.0]), 0.5, 2.5) == pytest.approx(3.0)
    with pytest.raises(EnergyError):
        integral(time, time, 0.5, 3.5)


def test_wrong_match_fails_the_run():
    found = energy_vectors.plan(16, 16)
    flipped = _waves(found, lambda time: np.full_like(time, 10e-6), lambda word, level: VDD - level if word == 3 else level)
    with pytest.raises(EnergyError, match="word 3"):
        measure(found, flipped, VDD)


def test_undecided_match_fails_the_run():
    found = energy_vectors.plan(16, 16)
    half = _waves(found, lambda time: np.full_like(time, 10e-6), lambda word, level: np.full_like(level, VDD / 2))
    with pytest.raises(EnergyError):
        measure(found, half, VDD)


def test_supply_that_takes_energy_back_fails():
    found = energy_vectors.plan(16, 16)
    with pytest.raises(EnergyError, match="draw"):
        measure(found, _waves(found, lambda time: np.full_like(time, -10e-6)), VDD)


def test_missing_source_fails():
    found = energy_vectors.plan(16, 16)
    with pytest.raises(SearchError, match="vdd_array"):
        measure(found, _waves(found, lambda time: np.full_like(time, 10e-6)), VDD, sources=["vdd_array"])


def test_short_run_fails():
    found = energy_vectors.plan(16, 16)
    waves = _waves(found, lambda time: np.full_like(time, 10e-6))
    cut = waves["time"] < 30e-9
    with pytest.raises(EnergyError, match="before search"):
        measure(found, {name: values[cut] for name, values in waves.items()}, VDD)


@pytest.mark.parametrize("change", [
    lambda plan: plan.pop("windows"),
    lambda plan: plan.update(keys=["X" * 16] * 17),
    lambda plan: plan["windows"].update(random=[0, 9]),
    lambda plan: plan["windows"].update(complement=[9, 18]),
])
def test_garbled_plan_fails(tmp_path, change):
    found = energy_vectors.plan(16, 16)
    change(found)
    path = tmp_path / "energy.json"
    path.write_text(json.dumps(found))
    with pytest.raises(EnergyError):
        load_plan(path)


def test_missing_or_unreadable_plan_fails(tmp_path):
    with pytest.raises(EnergyError):
        load_plan(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(EnergyError):
        load_plan(tmp_path / "bad.json")
