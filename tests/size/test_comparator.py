import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from didcam.cells import ml_sense
from didcam.size import comparator
from didcam.size.comparator import ComparatorError

CASES = comparator.ROOT / "tests" / "cases" / "comparator"


# PELGROM FIT
def test_pelgrom_fit_recovers_a_known_coefficient():
    sizes = [(1.0, 0.13), (4.0, 0.13), (2.0, 0.26), (2.6, 0.5)]
    sigmas = [5.5 / math.sqrt(w * l) for w, l in sizes]
    fit = comparator.pelgrom_fit(sizes, sigmas)
    assert fit.a_off == pytest.approx(5.5, rel=1e-12)
    assert max(map(abs, fit.residuals)) < 1e-9


def test_pelgrom_fit_residuals_follow_the_given_order():
    sizes = [(1.0, 0.13), (2.6, 0.5)]
    sigmas = [5.0 / math.sqrt(0.13) + 1.0, 5.0 / math.sqrt(1.3)]
    fit = comparator.pelgrom_fit(sizes, sigmas)
    assert fit.residuals[0] > 0 > fit.residuals[1]
    reversed_fit = comparator.pelgrom_fit(sizes[::-1], sigmas[::-1])
    assert reversed_fit.a_off == pytest.approx(fit.a_off)
    assert reversed_fit.residuals == pytest.approx(fit.residuals[::-1])


@pytest.mark.parametrize("sizes, sigmas", [
    ([], []),
    ([(1.0, 0.13)], [15.0]),
    ([(1.0, 0.13), (2.0, 0.26)], [15.0, 0.0]),
    ([(1.0, 0.13), (2.0, 0.26)], [-15.0, 7.0]),
    ([(1.0, 0.13), (2.0, 0.26)], [15.0, math.nan]),
    ([(1.0, 0.13), (0.0, 0.26)], [15.0, 7.0]),
    ([(1.0, 0.26), (2.0, 0.13)], [15.0, 7.0]),
    ([(1.0, 0.13), (2.0, 0.26)], [15.0]),
])
def test_pelgrom_fit_refuses(sizes, sigmas):
    with pytest.raises(ComparatorError):
        comparator.pelgrom_fit(sizes, sigmas)


def test_floor_fit_recovers_known_terms():
    sizes = [(1.0, 0.13), (4.0, 0.13), (2.0, 0.26), (2.6, 0.5)]
    sigmas = [math.sqrt(5.0 ** 2 / (w * l) + 6.0 ** 2) for w, l in sizes]
    fit = comparator.floor_fit(sizes, sigmas)
    assert (fit.a_off, fit.floor) == pytest.approx((5.0, 6.0), rel=1e-9)


def test_floor_fit_gives_no_floor_to_a_pure_pelgrom_set():
    sizes = [(1.0, 0.13), (2.6, 0.5)]
    fit = comparator.floor_fit(sizes, [5.0 / math.sqrt(w * l) for w, l in sizes])
    assert (fit.a_off, fit.floor) == pytest.approx((5.0, 0.0), abs=1e-6)


@pytest.mark.parametrize("sigmas", [[8.0, 9.0], [8.0, 8.0]])
def test_floor_fit_refuses_sigmas_that_do_not_fall(sigmas):
    with pytest.raises(ComparatorError):
        comparator.floor_fit([(1.0, 0.13), (2.6, 0.5)], sigmas)


@pytest.mark.parametrize("sizes, sigmas", [([(1.0, 0.13)], [15.0]), ([(1.0, 0.13), (2.0, 0.26)], [15.0, 0.0])])
def test_floor_fit_refuses(sizes, sigmas):
    with pytest.raises(ComparatorError):
        comparator.floor_fit(sizes, sigmas)


def test_linear_fit_recovers_a_known_line():
    areas = [0.13, 0.52, 1.3]
    fit = comparator.linear_fit(areas, [2e-15 + 3e-15 * area for area in areas])
    assert fit.a == pytest.approx(2e-15, rel=1e-9)
    assert fit.b == pytest.approx(3e-15, rel=1e-9)


@pytest.mark.parametrize("areas, values", [([0.52], [1.0]), ([0.52, 0.52], [1.0, 2.0]), ([0.13, 0.52], [1.0, math.inf])])
def test_linear_fit_refuses(areas, values):
    with pytest.raises(ComparatorError):
        comparator.linear_fit(areas, values)


# BISECTION
@pytest.mark.parametrize("trip", [0.0373, -0.0512, 0.0, 0.1279, -0.1279])
def test_bisection_finds_a_known_trip_point(trip):
    calls = []

    def decide(step):
        calls.append(step)
        return step > trip

    found = comparator.bisect(decide, -0.128, 0.128, 10)
    assert abs(found - trip) <= 0.256 / 2 ** 10 / 2
    assert len(calls) == 12


@pytest.mark.parametrize("trip", [0.12801, -0.12801, 0.2, -0.2])
def test_bisection_past_the_range_fails(trip):
    with pytest.raises(ComparatorError, match="outside|lies (above|below) the range"):
        comparator.bisect(lambda step: step > trip, -0.128, 0.128, 10)


@pytest.mark.parametrize("low, high, steps", [(0.1, -0.1, 10), (0.1, 0.1, 10), (-0.1, 0.1, 0), (-math.inf, 0.1, 10)])
def test_bisection_refuses_a_bad_search(low, high, steps):
    with pytest.raises(ComparatorError):
        comparator.bisect(lambda step: step > 0, low, high, steps)


@pytest.mark.parametrize("level, match", [(0.95, True), (0.05, False)])
def test_level_reads_high_and_low(level, match):
    assert comparator.read_level(level, "test") is match


@pytest.mark.parametrize("level", [0.5, 0.79, 0.21, math.nan])
def test_undecided_level_fails(level):
    with pytest.raises(ComparatorError):
        comparator.read_level(level, "test")


# DECK LOGS
def test_replayed_decisions_give_the_printed_trip_point():
    log = (CASES / "offset_good.out").read_text()
    assert comparator.trip_point(log, comparator.BENCH.read_text()) == pytest.approx(-19.375)


@pytest.mark.parametrize("name, reason", [("offset_missing_decision", "no decision at ML - VREF = -16"),
                                          ("offset_printed_twice", "printed more than once"),
                                          ("offset_garbled", "not a number"),
                                          ("offset_decided_twice", "two decisions at ML - VREF = -16"),
                                          ("offset_disagrees", "its decisions give -19.375")])
def test_broken_log_fails(name, reason):
    log = (CASES / f"{name}.out").read_text()
    with pytest.raises(ComparatorError, match=reason):
        comparator.trip_point(log, comparator.BENCH.read_text())


def test_log_without_figures_fails():
    with pytest.raises(ComparatorError, match="no line"):
        comparator.read_figures("decision -0.128 0.0001\ndecision 0.128 0.9999\n")


def test_bench_settings():
    bench = comparator.BENCH.read_text()
    assert comparator.bench_settings(bench) == (0.128, 10)
    with pytest.raises(ComparatorError):
        comparator.bench_settings(re.sub(r"(?m)^\.param steps.*$", "", bench))


def test_bench_holds_the_divider_and_companions_of_the_characterisation():
    bench = comparator.BENCH.read_text()
    assert re.search(r"(?m)^rdivider divider vref 16k$", bench)
    assert re.search(r"(?m)^cdecouple vref 0 10p$", bench)
    assert re.search(r"(?m)^vdivider divider 0 \{0\.8 \* vdd\}$", bench)
    assert len(re.findall(r"(?m)^xcompanion matched vref sae companion vdd 0 ml_sense_companion$", bench)) == 1
    assert len(re.findall(r"(?m)^\.include \$ROOT/build/tcam_16x16/offset\.inc$", bench)) == 1
    assert (comparator.DIVIDER_OHMS, comparator.DECOUPLING, comparator.REFERENCE_SHARE) == (16e3, 10e-12, 0.8)
    assert not re.search(r"(?im)^\s*(setseed|mc_source|\.lib|\.option\s+seed)", bench)


def test_deck_without_companions_drops_the_companion_and_its_include():
    bench = comparator.BENCH.read_text()
    deck = comparator.offset_deck(bench, ml_sense.SIZES, 3, companions=False)
    assert not re.search(r"(?im)^(xcompanion|\.include|\.subckt ml_sense_companion)", deck)
    assert ".option seed=3" in deck and "mos_tt_mismatch" in deck
    with pytest.raises(ComparatorError):
        comparator.offset_deck(bench.replace("xcompanion ", "* xcompanion "), ml_sense.SIZES, 3, companions=False)


def test_deck_with_companions_holds_the_companion_of_the_sizes_under_test():
    bench = comparator.BENCH.read_text()
    sizes = dict(ml_sense.SIZES, pair_w=2.0)
    deck = comparator.offset_deck(bench, sizes, 3)
    assert not re.search(r"(?im)^\.include", deck)
    companion = deck[deck.index(".subckt ml_sense_companion"):deck.index(".ends ml_sense_companion")]
    plain = comparator.cell_netlist(sizes)
    widths = [float(width) for width in re.findall(r" w=(\S+)u ", plain)]
    assert [float(width) for width in re.findall(r" w=(\S+)u ", companion)] == pytest.approx(
        [15 * width for width in widths], rel=1e-9, abs=0)


@pytest.mark.parametrize("group, kept", [("all", 36), ("pair", 8), ("latch", 7), ("other", 21)])
def test_mismatch_kept_in_one_group(group, kept):
    lines = comparator.cell_netlist(ml_sense.SIZES, group).split("\n")[1:-1]
    assert len(lines) == 36
    assert sum(not line.endswith(" mm_ok=0") for line in lines) == kept


def test_cell_netlist_with_all_mismatch_is_the_schematic():
    assert comparator.cell_netlist(ml_sense.SIZES) + "\n" == ml_sense.subckt()


def test_unknown_mismatch_group_fails():
    with pytest.raises(ComparatorError):
        comparator.cell_netlist(ml_sense.SIZES, "latches")


# STATISTICS
@pytest.mark.parametrize("values", [[-30.0, 10.0, 20.0], [20.0, 10.0, -30.0], [10.0, -30.0, 20.0]])
def test_statistics_in_any_order(values):
    stats = comparator.offset_statistics(values)
    assert stats.mean == pytest.approx(0.0)
    assert stats.sigma == pytest.approx(math.sqrt((900 + 100 + 400) / 2))
    assert stats.three_sigma == pytest.approx(3 * stats.sigma)
    assert (stats.low, stats.high) == pytest.approx((-3 * stats.sigma, 3 * stats.sigma))
    assert stats.worst == -30.0
    assert values[stats.worst_index] == -30.0


@pytest.mark.parametrize("values, worst", [([5.0, -4.0], 5.0), ([-4.0, 5.0], 5.0), ([-5.0, 4.0], -5.0), ([4.0, -5.0], -5.0)])
def test_worst_sample_is_the_largest_magnitude(values, worst):
    assert comparator.offset_statistics(values).worst == worst


@pytest.mark.parametrize("values", [[], [3.0], [3.0, math.nan], [3.0, math.inf]])
def test_statistics_refuse(values):
    with pytest.raises(ComparatorError):
        comparator.offset_statistics(values)


@pytest.mark.parametrize("first, second", [(210e-12, 260e-12), (260e-12, 210e-12)])
def test_worse_of_two(first, second):
    assert comparator.worse(first, second) == 260e-12


def test_worse_refuses_nan():
    with pytest.raises(ComparatorError):
        comparator.worse(1.0, math.nan)


# DYNAMIC RUN FROM MADE-UP WAVEFORMS
def made_up_waves(delays, hold=None):
    """SAE, MATCH and currents of the dynamic deck, MATCH following each cycle after its delay."""
    rises, falls = comparator.cycle_times()
    t = np.arange(0, rises[-1] + comparator.PERIOD, 1e-12)
    vdd = comparator.VDD
    edge = comparator.EDGE
    sae = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        sae = np.maximum(sae, np.interp(t, [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2],
                                        [0, vdd, vdd, 0], left=0, right=0))
    corners_t, corners_v = [0.0], [0.0]
    level = 0.0
    for index, rise in enumerate(rises):
        target = vdd if comparator.CYCLE_STEPS_MV[index] > 0 else 0.0
        if index == hold:
            target = level
        cross = rise + delays[index]
        corners_t += [cross - 5e-12, cross + 5e-12]
        corners_v += [level, target]
        level = target
    match = np.interp(t, corners_t, corners_v)
    return {"time": t, "v(sae)": sae, "v(match)": match, "i(vsupply)": np.full_like(t, -1e-6),
            "i(vstep)": np.full_like(t, -2e-6), "i(vkick)": np.full_like(t, 3e-6), "i(vsae)": np.full_like(t, -4e-6)}


def test_dynamic_figures_from_made_up_waves():
    delays = [100e-12, 210e-12, 260e-12, 300e-12, 280e-12]
    cycles = comparator.dynamic_figures(made_up_waves(delays))
    assert [cycle["step_mv"] for cycle in cycles] == list(comparator.CYCLE_STEPS_MV[1:])
    for cycle, delay in zip(cycles, delays[1:]):
        assert cycle["delay"] == pytest.approx(delay, abs=0.5e-12)
        assert cycle["energy"] == pytest.approx(comparator.VDD * 1e-6 * comparator.PERIOD, rel=1e-6)
        assert cycle["kick_ml_rise"] == pytest.approx(2e-6 * comparator.SAE_HIGH, rel=1e-3)
        assert cycle["kick_vref_rise"] == pytest.approx(3e-6 * comparator.SAE_HIGH, rel=1e-3)
        assert cycle["sae_charge"] == pytest.approx(4e-6 * comparator.SAE_HIGH, rel=1e-3)


@pytest.mark.parametrize("hold", [2, 3])
def test_dynamic_figures_fail_when_match_holds(hold):
    with pytest.raises(ComparatorError):
        comparator.dynamic_figures(made_up_waves([100e-12] * 5, hold=hold))


def test_dynamic_figures_fail_when_match_is_late():
    with pytest.raises(ComparatorError):
        comparator.dynamic_figures(made_up_waves([100e-12, 100e-12, 1.2e-9, 100e-12, 100e-12]))


def test_dynamic_figures_fail_without_a_vector():
    waves = made_up_waves([100e-12] * 5)
    del waves["i(vkick)"]
    with pytest.raises(ComparatorError, match="no vector"):
        comparator.dynamic_figures(waves)


def test_capacitance_must_be_positive():
    omega = 2 * math.pi * comparator.CAPACITANCE_FREQUENCY
    good = {"i(vatref)": np.array([-2e-15j * omega]), "i(vathigh)": np.array([-3e-15j * omega])}
    assert comparator.capacitance_figures(good) == pytest.approx({"at_vref": 2e-15, "at_vdd": 3e-15})
    with pytest.raises(ComparatorError):
        comparator.capacitance_figures({"i(vatref)": np.array([2e-15j * omega]), "i(vathigh)": good["i(vathigh)"]})


# MODEL FILE
def test_committed_fit_loads_and_names_its_run():
    data = comparator.load_fit()
    assert data["command"].startswith("python -m didcam.size.comparator fit")
    assert data["run"]["samples"] >= 40
    assert len(data["pair_sizes"]) >= 3
    areas = [w * l for w, l in data["pair_sizes"]]
    assert max(areas) / min(areas) >= 9
    assert data["run"]["corner"] == "tt" and data["run"]["temp_c"] == 27 and data["run"]["vdd"] == 1.2


def test_made_up_fit_loads():
    assert comparator.load_fit(CASES / "fit_made_up.json")["offset"]["a_off"] == 0.006


@pytest.mark.parametrize("name", ["fit_garbled", "fit_other_format", "fit_no_offset", "fit_a_off_zero",
                                  "fit_delay_string", "fit_one_size", "fit_absent"])
def test_broken_fit_fails(name):
    with pytest.raises(ComparatorError):
        comparator.load_fit(CASES / f"{name}.json")


# SCHEMATIC
def test_schematic_ports_and_dummies():
    schematic = ml_sense.schematic()
    assert schematic.ports == ["ML", "VREF", "SAE", "MATCH", "VDD", "VSS"]
    pair = [device for device in schematic.devices if device.name.startswith(("NIN", "NDUM"))]
    assert pair[0].name == "NDUMA" and pair[-1].name == "NDUMB"
    for dummy in (pair[0], pair[-1]):
        assert (dummy.drain, dummy.gate, dummy.source, dummy.bulk) == ("TAIL", "VSS", "VSS", "VSS")
        assert (dummy.w, dummy.l) == (pair[1].w, pair[1].l)
    assert [device.gate for device in pair[1:-1]] == ["ML", "ML", "VREF", "VREF", "VREF", "VREF", "ML", "ML"]
    assert [device.drain for device in pair[1:-1]] == ["FML", "FML", "FREF", "FREF", "FREF", "FREF", "FML", "FML"]
    assert {device.source for device in pair[1:-1]} == {"TAIL"}
    assert "m=" not in schematic.subckt()


def test_schematic_accepts_sizes_at_the_limits():
    sizes = {"clamp_w": 0.15, "clamp_l": 0.13, "latch_p_l": 0.13, "stop_w": 0.15}
    devices = ml_sense.device_sizes(sizes)
    assert devices["NCLAMPML"][1:] == (0.15, 0.13) and devices["NSTOPREF"][1:] == (0.15, 0.13)


def test_first_stage_stops_once_either_output_falls():
    devices = {device.name: device for device in ml_sense.schematic().devices}
    tail, first, second = devices["NTAIL1"], devices["NSTOPML"], devices["NSTOPREF"]
    assert (tail.drain, tail.gate, tail.source) == ("TAIL", "SAE", first.drain)
    assert (first.gate, first.source) == ("OML", second.drain)
    assert (second.gate, second.source) == ("OREF", "VSS")


def test_second_stage_sides():
    devices = {device.name: device for device in ml_sense.schematic().devices}
    for side, node, other, first, output in (("ML", "SET", "CLEAR", "FML", "OML"), ("REF", "CLEAR", "SET", "FREF", "OREF")):
        assert (devices[f"NCLAMP{side}"].drain, devices[f"NCLAMP{side}"].gate) == (node, first)
        assert (devices[f"PLAT{side}"].drain, devices[f"PLAT{side}"].gate, devices[f"PLAT{side}"].source) == (node, other, "LTOP")
        assert (devices[f"NLAT{side}"].drain, devices[f"NLAT{side}"].gate) == (node, other)
        assert (devices[f"P{node}"].drain, devices[f"P{node}"].gate) == (output, node)
    assert (devices["PLATTAIL"].gate, devices["PSAEB"].drain, devices["PSAEB"].gate) == ("SAEB", "SAEB", "SAE")


def test_schematic_repeats_fingers():
    sizes = {"pair_w": 4.0, "pair_l": 0.13, "pair_fingers": 8}
    schematic = ml_sense.schematic(ml_sense.device_sizes(sizes), sizes=sizes)
    fingers = [device for device in schematic.devices if device.name.startswith("NIN")]
    assert [device.gate for device in fingers] == ["ML", "ML", "VREF", "VREF", "VREF", "VREF", "ML", "ML"] * 2
    assert all(device.w == 0.5 and device.l == 0.13 for device in fingers)


@pytest.mark.parametrize("sizes", [{"pair_fingers": 3}, {"pair_fingers": 2}, {"pair_fingers": 6},
                                   {"pair_w": 0.59, "pair_fingers": 4}, {"pair_w": 2.005}, {"pair_l": 0.12}, {"pair_l": 0.255}, {"reset_w": 0.14}, {"pair_fingers": 2.0}, {"pair_width": 2.0},
                                   {"clamp_l": 0.12}, {"latch_p_l": 0.255}, {"stop_w": 0.14}, {"latch_tail_w": 0.305}])
def test_schematic_refuses_sizes(sizes):
    with pytest.raises(ml_sense.SizeError):
        ml_sense.device_sizes(sizes)


@pytest.mark.parametrize("width, fingers", [(1.0, 4), (2.0, 4), (2.6, 4), (4.0, 4), (4.02, 8), (8.0, 8), (8.02, 12)])
def test_fingers_of_at_most_one_micron(width, fingers):
    assert comparator.pair_fingers(width) == fingers


# COMMAND LIMITS
@pytest.mark.parametrize("samples, jobs", [(1, 4), (40, 0), (40, 5)])
def test_characterise_refuses_before_any_run(tmp_path, samples, jobs):
    with pytest.raises(ComparatorError):
        comparator.characterise([comparator.cell_sizes(2.0, 0.26)], samples, 1, jobs, tmp_path)
    assert not any(tmp_path.iterdir())


def test_characterise_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(comparator.BuildError, match="ngspice is not on PATH"):
        comparator.characterise([comparator.cell_sizes(2.0, 0.26)], 2, 1, 1, tmp_path)


def test_run_command_fails_on_a_bad_size(capsys):
    assert comparator.main(["run", "--w", "2.0", "--l", "0.255"]) == 1
    assert "off the 0.01 um grid" in capsys.readouterr().err


# NGSPICE
@pytest.mark.ngspice
def test_short_monte_carlo(tmp_path):
    kit = comparator.kit_folder()
    bench = comparator.BENCH.read_text()
    sizes = comparator.cell_sizes(2.0, 0.26)
    runs = [(seed, tmp_path / f"sample_{seed}") for seed in (1, 2, 3, 4)] + [(1, tmp_path / "repeat_1")]
    with ThreadPoolExecutor(max_workers=comparator.MAX_JOBS) as pool:
        offsets = list(pool.map(lambda run: comparator.offset_run(kit, run[1], bench, sizes, run[0]), runs))
    assert offsets[4] == offsets[0]
    assert all(math.isfinite(offset) and abs(offset) < 100 for offset in offsets)

    # Two seeds may trip in the same bisection step, so the devices are told apart by the decisions' levels.
    decisions = [tuple(line for line in (folder / "ngspice.log").read_text().split("\n") if line.startswith("decision"))
                 for _, folder in runs]
    assert decisions[4] == decisions[0]
    assert len(set(decisions[:4])) == 4


@pytest.mark.ngspice
def test_trip_point_past_the_deck_range_fails(tmp_path):
    # Without mismatch the trip point lies within 1 mV of zero at this size, so a 5 mV source moves ML
    # down and the trip point to about +4.4 mV, which +-1 mV cannot hold.
    kit = comparator.kit_folder()
    bench = comparator.BENCH.read_text().replace(".param range_mv = 128", ".param range_mv = 1")
    assert bench.count("vstep ml divider 0\n") == 1
    bench = bench.replace("vstep ml divider 0\n", "vshift shifted divider -5m\nvstep ml shifted 0\n")
    with pytest.raises(ComparatorError, match="ngspice failed"):
        comparator.offset_run(kit, tmp_path, bench, comparator.cell_sizes(2.0, 0.26), 1, mismatch=False)
    assert "trip point lies above the range" in (tmp_path / "ngspice.log").read_text()
