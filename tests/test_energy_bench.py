import json
from pathlib import Path

import numpy as np
import pytest

from didcam import energy_terms, energy_vectors, split_supply
from didcam.cells import ml_sense, sl_driver, tcam_ctrl
from didcam.energy_measure import EnergyError, integral, load_plan, measure, window
from didcam.search_measure import SearchError
from didcam.search_vectors import matches

VDD = 1.2
ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "energy"


# PLAN AND STIMULUS
def test_every_key_matches_exactly_one_word():
    found = energy_vectors.plan(16, 16)
    assert len(found["keys"]) == 17
    for key in found["keys"]:
        assert set(key) <= set("01")
        assert sum(matches(word, key) for word in found["stored"]) == 1


def test_complement_stream_flips_every_bit():
    found = energy_vectors.plan(16, 16)
    first, stop = found["windows"]["complement"]
    for before, after in zip(found["keys"][first - 1:stop - 1], found["keys"][first:stop]):
        assert all(a != b for a, b in zip(before, after))
    first, stop = found["windows"]["random"]
    changed = [sum(a != b for a, b in zip(before, after))
               for before, after in zip(found["keys"][first - 1:stop - 1], found["keys"][first:stop])]
    assert 0 < np.mean(changed) < 16


def test_plan_is_fixed_by_its_seed():
    assert energy_vectors.plan(16, 16) == energy_vectors.plan(16, 16)
    assert energy_vectors.plan(16, 16)["keys"] != energy_vectors.plan(16, 16, seed=11)["keys"]


@pytest.mark.parametrize("words, bits", [(10, 16), (16, 3)])
def test_plan_refuses_small_arrays(words, bits):
    with pytest.raises(energy_vectors.PlanError):
        energy_vectors.plan(words, bits)


def test_windows_run_from_fall_to_fall():
    found = energy_vectors.plan(16, 16)
    assert window(found, "random") == pytest.approx((2e-9, 18e-9), rel=1e-9, abs=0)
    assert window(found, "complement") == pytest.approx((18e-9, 34e-9), rel=1e-9, abs=0)
    assert energy_vectors.window_ns(found, "random") == pytest.approx((2.0, 18.0))


def test_split_stimulus_drives_every_block(tmp_path):
    inc, _ = energy_vectors.write_split("tcam_16x16", 16, 16, tmp_path, "tcam_16x16_split")
    text = inc.read_text()
    for block in energy_vectors.BLOCKS:
        assert f"vdd_{block} vdd_{block} 0 {{vdd}}" in text
    assert "vsupply" not in text and " tcam_16x16_split" in text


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


# SPLIT-SUPPLY NETLIST
def test_every_device_of_a_split_cell_is_in_a_block():
    for module in (ml_sense, sl_driver, tcam_ctrl):
        for device in module.device_sizes():
            assert split_supply.device_block(module.NAME, device) in energy_vectors.BLOCKS


def test_split_cell_takes_one_supply_per_block():
    schematic, supplies = split_supply.split_cell(sl_driver.schematic(), sl_driver.NAME)
    assert supplies == ["VDD_SEARCH_DRIVERS", "VDD_INPUT_LATCHES"]
    assert "VDD" not in schematic.ports
    for device in schematic.devices:
        assert "VDD" not in (device.drain, device.gate, device.source, device.bulk)
        block = split_supply.device_block(sl_driver.NAME, device.name)
        if device.model == "sg13_lv_pmos":
            assert device.bulk == split_supply.supply(block)


def test_unknown_device_or_instance_fails():
    with pytest.raises(split_supply.SplitError):
        split_supply.device_block(sl_driver.NAME, "NEXTRA")
    with pytest.raises(split_supply.SplitError):
        split_supply.instance_block("SA3")


def test_split_netlist_has_the_unsplit_devices(tmp_path):
    """Same devices as the array, with each supply on its block: held on the built netlists."""
    split = ROOT / "build" / "tcam_16x16" / "tcam_16x16_split.spice"
    whole = ROOT / "build" / "schematic" / "tcam_16x16.spice"
    if not split.is_file() or not whole.is_file():
        pytest.fail("make netlists has not been run")

    def devices(path):
        return sorted(line.split()[-3:] for line in path.read_text().split("\n") if line.startswith("X")
                      and ("sg13_lv" in line or "rhigh" in line))

    assert devices(split) == devices(whole)
    top = next(line for line in split.read_text().split("\n") if line.startswith(".subckt tcam_16x16_split"))
    assert all(f"VDD_{block.upper()}" in top.split() for block in energy_vectors.BLOCKS)


# TERM CHECK
def _record(tmp_path, blocks):
    record = {"format": energy_terms.FORMAT, "netlist_sha256": "0" * 64,
              "streams": {"random": {"blocks_fj_per_search": {block: 100.0 for block in energy_vectors.BLOCKS} | blocks}}}
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("predicted, passed", [(149.9, True), (150.1, False), (66.7, True), (66.6, False)])
def test_term_is_held_within_one_and_a_half_either_way(tmp_path, predicted, passed):
    record = energy_terms.load_record(_record(tmp_path, {}))
    terms = {term: 100.0 for term in energy_terms.TERM_BLOCKS} | {"comparators": predicted}
    rows = {row[0]: row for row in energy_terms.compare(terms, record)}
    assert rows["comparators"][4] is passed
    assert all(row[4] for name, row in rows.items() if name != "comparators")


def test_block_that_draws_nothing_fails(tmp_path):
    record = energy_terms.load_record(_record(tmp_path, {"replica": 0.0}))
    with pytest.raises(energy_terms.TermError):
        energy_terms.compare({term: 100.0 for term in energy_terms.TERM_BLOCKS}, record)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(energy_terms.TermError):
        energy_terms.load_record(tmp_path / "none.json")
    path = _record(tmp_path, {})
    record = json.loads(path.read_text())
    del record["streams"]["random"]["blocks_fj_per_search"]["vref"]
    path.write_text(json.dumps(record))
    with pytest.raises(energy_terms.TermError):
        energy_terms.load_record(path)
    path.write_text(json.dumps({"format": "something else"}))
    with pytest.raises(energy_terms.TermError):
        energy_terms.load_record(path)


def test_report_without_built_terms_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"built_scheme": "full_swing"}))
    with pytest.raises(energy_terms.TermError):
        energy_terms.model_terms(path)


def test_record_is_of_the_built_netlist():
    record = energy_terms.load_record()
    assert record["netlist_sha256"] == energy_terms.digest(energy_terms.NETLIST), \
        "the split-supply record is of another netlist: run make energy-terms"


def test_every_term_of_the_model_against_the_split_record():
    """Each term of didcam.energy for the array as built, without wiring as the netlist has none,
    within 1.5 times of its block in the recorded split-supply run."""
    record = energy_terms.load_record()
    rows = energy_terms.compare(energy_terms.model_terms(), record)
    outside = [f"{term}: {predicted:.1f} against {simulated:.1f} fJ" for term, predicted, simulated, _, passed in rows
               if not passed]
    assert not outside, "; ".join(outside)


def test_split_record_adds_up_to_the_bench():
    """The blocks of the split run sum to the energy of the one-supply bench, taken from the same
    record's run of benches/energy.sp at tt (a second simulation of the bench figure)."""
    record = energy_terms.load_record()
    for stream, found in record["streams"].items():
        total = sum(found["blocks_fj_per_search"].values())
        assert total == pytest.approx(found["fj_per_search"], rel=1e-9)
        assert total == pytest.approx(record["bench"][stream]["fj_per_search"], rel=0.01)


def test_write_drivers_draw_leakage_alone():
    record = energy_terms.load_record()
    blocks = record["streams"]["random"]["blocks_fj_per_search"]
    assert blocks["write_drivers"] < 0.01 * sum(blocks.values())


def test_budget_without_a_cell_of_the_report_fails():
    from types import SimpleNamespace

    from didcam import energy_budget
    spec = SimpleNamespace(name="tcam_16x16", words=16, bits=16, vdd=SimpleNamespace(nom=1.2))
    with pytest.raises(energy_budget.BudgetError, match="no sizes"):
        energy_budget.switched(spec, None, {})
