import json
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from conftest import ngspice_output

from didcam.size import periphery, report, sizer, timing
from didcam.size.comparator_model import ComparatorError, ComparatorModel
from didcam.size.spec import load

REPO = Path(__file__).resolve().parents[2]
LUT = REPO / "build" / "lut"
MODEL = REPO / "tests" / "cases" / "comparator_fit.json"
SPEC = REPO / "specs" / "tcam_16x16.toml"


def figures(**changes):
    """Figures that meet every margin of the sizer by a wide step, with some changed."""
    margins = {"mismatch": 0.2, "match": 0.2, "match_key10": 0.2}
    base = sizer.Figures(
        c_ml=20e-15, c_mid=0.3e-15, c_sl=10e-15, c_foot=10e-15, i_on=30e-6, i_keeper=1e-6, i_discharge=29e-6,
        i_leak=1e-9, leak_state="stored 0, key 0", ratio=1000.0, delay=0.5e-9, slack=0.3e-9, line_edge=0.1e-9,
        sense_enable=0.4e-9, shortfall=2e-3, precharge_time=0.2e-9, offset_3sigma=0.02,
        margins={scheme: dict(margins) for scheme in sizer.energy.SCHEMES},
        energy_inputs=None, energy_per_bit={scheme: 3e-15 for scheme in sizer.energy.SCHEMES})
    return replace(base, **changes)


def spec():
    return load(SPEC)


# Wiring per bit of tcam_row16 as its extraction gave it (didcam/data/wiring.json), fixed here so that
# the hand calculations below do not move with the record
WIRING = sizer.Wiring(ml=1.1674e-15, search_line=1.0121e-15, foot=0.7286e-15, word_line=2.0792e-15,
                      data_line=1.2731e-15, search_to_ml=0.121e-15, row="tcam_row16")


# WORST PICKS
@pytest.mark.parametrize("values, sense, expected", [
    ({"a": 1.0, "b": 2.0}, "max", "b"),
    ({"a": 2.0, "b": 1.0}, "max", "a"),
    ({"a": 1.0, "b": 2.0}, "min", "a"),
    ({"a": 2.0, "b": 1.0}, "min", "b"),
])
def test_worst_picks_in_its_own_sense(values, sense, expected):
    assert sizer.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [({}, "max"), ({"a": float("nan")}, "min"), ({"a": 1.0}, "largest")])
def test_worst_refuses_bad_input(values, sense):
    with pytest.raises(sizer.SizingError):
        sizer.worst(values, sense)


@pytest.mark.parametrize("swap", [False, True])
def test_summary_names_the_worst_condition_of_each_figure(swap):
    slow = figures(delay=0.7e-9, slack=0.1e-9, shortfall=1e-3, ratio=900.0, i_leak=1e-9, c_ml=21e-15)
    fast = figures(delay=0.4e-9, slack=0.4e-9, shortfall=4e-3, ratio=300.0, i_leak=5e-9, c_ml=19e-15)
    fast.margins["full_swing"]["match"] = 0.1
    conditions = {"ss": slow, "ff": fast} if not swap else {"ff": fast, "ss": slow}
    summary = sizer.summarise(conditions, "full_swing")
    assert summary["delay"]["condition"] == "ss"
    assert summary["slack"]["condition"] == "ss"
    assert summary["shortfall"]["condition"] == "ff"
    assert summary["c_ml"]["condition"] == "ss"
    assert summary["ratio"]["condition"] == "ff"
    assert summary["i_leak"]["condition"] == "ff"
    assert summary["match_margin"]["condition"] == "ff"
    assert summary["mismatch_margin"]["value"] == pytest.approx(0.2)


# MARGINS OF THE SIZER, JUST PAST AND JUST INSIDE
NEED = 0.02 + sizer.SENSE_EXTRA
CASES = [
    ("delay", dict(delay=sizer.DELAY_TARGET * 1.001), dict(delay=sizer.DELAY_TARGET * 0.999)),
    ("ratio", dict(ratio=sizer.RATIO_TARGET * 0.999), dict(ratio=sizer.RATIO_TARGET * 1.001)),
    ("offset", dict(offset_3sigma=sizer.OFFSET_TARGET * 1.001), dict(offset_3sigma=sizer.OFFSET_TARGET * 0.999)),
    ("slack", dict(slack=sizer.SLACK_TARGET * 0.999), dict(slack=sizer.SLACK_TARGET * 1.001)),
    ("precharge", dict(shortfall=sizer.SHORTFALL_TARGET * 1.001), dict(shortfall=sizer.SHORTFALL_TARGET * 0.999)),
]


@pytest.mark.parametrize("name, past, inside", CASES)
def test_each_limit_just_past_and_inside(name, past, inside):
    assert name in sizer.violations(figures(**past), spec(), "full_swing")
    assert name not in sizer.violations(figures(**inside), spec(), "full_swing")


def test_slack_miss_is_a_share_of_the_half_period():
    """MATCH settling 100 ps after CLK falls misses the 50 ps slack by 150 ps of the 1 ns high phase."""
    assert sizer.violations(figures(slack=-100e-12), spec(), "full_swing") == {"slack": pytest.approx(0.15, rel=1e-9)}


@pytest.mark.parametrize("margin, name", [("mismatch", "mismatch_margin"), ("match", "match_margin"),
                                          ("match_key10", "match_margin_key10")])
@pytest.mark.parametrize("scheme", sizer.energy.SCHEMES)
def test_sense_margins_just_past_and_inside(margin, name, scheme):
    short = figures()
    short.margins[scheme][margin] = NEED * 0.999
    assert name in sizer.violations(short, spec(), scheme)
    enough = figures()
    enough.margins[scheme][margin] = NEED * 1.001
    assert name not in sizer.violations(enough, spec(), scheme)


def test_margins_of_another_scheme_do_not_count():
    short = figures()
    short.margins["current_race"]["mismatch"] = -0.1
    assert sizer.violations(short, spec(), "full_swing") == {}


# SPECIFICATION LIMITS, JUST PAST AND JUST INSIDE
LIMIT_CASES = [
    ("search_delay", dict(delay=1.01e-9), dict(delay=0.99e-9)),
    ("current_ratio", dict(ratio=99.9), dict(ratio=100.1)),
    ("sense_offset", dict(offset_3sigma=45.1e-3), dict(offset_3sigma=44.9e-3)),
]


@pytest.mark.parametrize("name, past, inside", LIMIT_CASES)
def test_each_specification_limit_just_past_and_inside(name, past, inside):
    assert name in sizer.limit_misses(figures(**past), "full_swing")
    assert name not in sizer.limit_misses(figures(**inside), "full_swing")


@pytest.mark.parametrize("margin, name", [("mismatch", "mismatch_margin"), ("match", "match_margin"),
                                          ("match_key10", "match_margin_key10")])
@pytest.mark.parametrize("scheme", sizer.energy.SCHEMES)
def test_sense_margin_limits_just_past_and_inside(margin, name, scheme):
    short = figures()
    short.margins[scheme][margin] = 74.9e-3
    assert sizer.limit_misses(short, scheme) == {name: pytest.approx(0.1 / 75)}
    enough = figures()
    enough.margins[scheme][margin] = 75.1e-3
    assert sizer.limit_misses(enough, scheme) == {}


def test_limits_are_looser_than_the_margins():
    """45.5 mV misses both the 45 mV limit and the 33 mV margin, 0.95 ns only the 0.8 ns margin."""
    offset = figures(offset_3sigma=45.5e-3)
    assert set(sizer.limit_misses(offset, "full_swing")) == {"sense_offset"}
    assert set(sizer.violations(offset, spec(), "full_swing")) == {"offset"}
    slow = figures(delay=0.95e-9)
    assert sizer.limit_misses(slow, "full_swing") == {}
    assert set(sizer.violations(slow, spec(), "full_swing")) == {"delay"}


def test_garbled_figure_fails_the_limits():
    with pytest.raises(sizer.SizingError):
        sizer.limit_misses(figures(delay=float("nan")), "full_swing")


# RANK OF CANDIDATES
def candidate(figure_set, energy_per_bit):
    return (sizer.limit_misses(figure_set, "full_swing"), sizer.violations(figure_set, spec(), "full_swing"),
            energy_per_bit)


@pytest.mark.parametrize("swap", [False, True])
def test_a_margin_miss_ranks_above_a_limit_miss(swap):
    """A match margin of 74 mV misses the 75 mV limit by 1.3 % and meets the 50 mV margin. A 0.95 ns
    delay meets the 1.0 ns limit and misses the 0.8 ns margin by 19 %, at twice the energy."""
    short = figures()
    short.margins["full_swing"]["match"] = 74e-3
    limit_only = candidate(short, 2e-15)
    margin_only = candidate(figures(delay=0.95e-9), 4e-15)
    assert limit_only[0] and not limit_only[1]
    assert margin_only[1] and not margin_only[0]
    order = [margin_only, limit_only] if not swap else [limit_only, margin_only]
    assert min(order, key=lambda item: sizer.rank(*item)) is margin_only


@pytest.mark.parametrize("swap", [False, True])
def test_an_offset_of_45_5_mv_ranks_below_a_delay_of_0_95_ns(swap):
    offset = candidate(figures(offset_3sigma=45.5e-3), 2e-15)
    slow = candidate(figures(delay=0.95e-9), 4e-15)
    order = [slow, offset] if not swap else [offset, slow]
    assert min(order, key=lambda item: sizer.rank(*item)) is slow


@pytest.mark.parametrize("swap", [False, True])
def test_a_small_offset_limit_miss_ranks_below_a_large_delay_margin_miss(swap):
    limit_only = ({"sense_offset": 0.5e-3 / 45e-3}, {}, 1e-15)
    margin_only = ({}, {"delay": 1e6}, 9e-15)
    order = [margin_only, limit_only] if not swap else [limit_only, margin_only]
    assert min(order, key=lambda item: sizer.rank(*item)) is margin_only


@pytest.mark.parametrize("swap", [False, True])
def test_rank_then_takes_margins_then_energy(swap):
    pairs = [(({}, {"delay": 0.1}, 1e-15), ({}, {"delay": 0.2}, 1e-15)),
             (({}, {}, 1e-15), ({}, {}, 2e-15)),
             (({"search_delay": 0.1}, {}, 9e-15), ({"search_delay": 0.2}, {}, 1e-15))]
    for better, worse in pairs:
        order = [better, worse] if not swap else [worse, better]
        assert min(order, key=lambda item: sizer.rank(*item)) is better


def test_rank_leaves_out_margins_that_no_design_meets():
    assert sizer.rank({}, {"delay": 0.5, "ratio": 0.1}, 1e-15, reachable={"ratio"}) == (0, 0.1, 1e-15)


@pytest.mark.parametrize("limits, margins, energy_per_bit", [
    ({"sense_offset": float("nan")}, {}, 1e-15),
    ({}, {"delay": float("inf")}, 1e-15),
    ({}, {}, float("nan")),
])
def test_rank_refuses_values_that_are_not_finite(limits, margins, energy_per_bit):
    with pytest.raises(sizer.SizingError):
        sizer.rank(limits, margins, energy_per_bit)


# CANDIDATES
def test_k_spans_0_70_to_0_90():
    assert sizer.K_VALUES[0] == 0.70 and sizer.K_VALUES[-1] == 0.90
    assert np.allclose(np.diff(sizer.K_VALUES), 0.01)


def test_every_design_of_the_grid_has_equal_stack_widths(monkeypatch):
    seen = set()

    def evaluate(devices, comparator, spec, condition, sizes, wiring):
        seen.add(sizes)
        return figures()

    class Comparator:
        def pair_sizes(self):
            return [(1.0, 0.26), (2.0, 0.13)]

        def offset_3sigma(self, w, l, words, decoupling):
            return 0.02

    monkeypatch.setattr(sizer, "evaluate", evaluate)
    monkeypatch.setattr(sizer, "choose_latch", lambda devices, spec, say: (0.3, 0.3, {}, {}))
    monkeypatch.setattr(sizer, "choose_keeper", lambda devices, spec, sizes: 0.5)
    monkeypatch.setattr(sizer.energy, "search_energy", lambda scheme, inputs: {"per_bit": 3e-15})
    sizer.size(spec(), None, Comparator(), WIRING, say=lambda line: None)
    assert all(sizes.w_search == sizes.w_data for sizes in seen)
    assert {sizes.w_search for sizes in seen} == set(sizer.W_STACK)
    assert {sizes.k for sizes in seen} == set(sizer.K_VALUES)


# MATCHED STATES
def test_matched_states_follow_the_discharge_equation():
    states = sizer.matched_states()
    assert ("X", "0") in states and ("0", "X") in states and ("1", "1") in states
    assert ("0", "1") not in states and ("1", "0") not in states
    assert len(states) == 7  # every pair with an X on either side, and the two equal non-X pairs


# PREFERRED SCHEME
@pytest.mark.parametrize("order", [("full_swing", "foot_sharing"), ("foot_sharing", "full_swing")])
def test_preferred_is_the_least_energy_that_meets_every_margin(order):
    low, high = figures(), figures()
    low.energy_per_bit = {scheme: 2e-15 for scheme in sizer.energy.SCHEMES}
    high.energy_per_bit = {scheme: 4e-15 for scheme in sizer.energy.SCHEMES}
    schemes = {order[0]: (None, {"tt": low}, {}, {}), order[1]: (None, {"tt": high}, {}, {})}
    assert report.preferred({"schemes": schemes}) == order[0]
    schemes[order[0]] = (None, {"tt": low}, {}, {"offset": 0.1})
    assert report.preferred({"schemes": schemes}) == order[0]
    schemes[order[0]] = (None, {"tt": low}, {"mismatch_margin": 0.1}, {})
    assert report.preferred({"schemes": schemes}) == order[1]
    schemes[order[1]] = (None, {"tt": high}, {"match_margin_key10": 0.1}, {})
    assert report.preferred({"schemes": schemes}) is None


@pytest.mark.parametrize("order", [("full_swing", "foot_sharing"), ("foot_sharing", "full_swing")])
def test_preferred_drops_a_limit_miss_and_keeps_a_margin_miss(order):
    low, high = figures(), figures()
    low.energy_per_bit = {scheme: 2e-15 for scheme in sizer.energy.SCHEMES}
    high.energy_per_bit = {scheme: 4e-15 for scheme in sizer.energy.SCHEMES}
    schemes = {order[0]: (None, {"tt": low}, {"sense_offset": 0.01}, {}),
               order[1]: (None, {"tt": high}, {}, {"delay": 5.0, "match_margin": 2.0})}
    assert report.preferred({"schemes": schemes}) == order[1]


# HAND CALCULATIONS
def test_ratio_and_delay_against_the_calculation():
    """Ratio (I_ON + (n - 1) I_L) / (n I_L) and delay t_SL + C_ML (1 - k) VDD / I + t_margin + t_SA."""
    i_on, i_leak, n = 25e-6, 4e-9, 16
    assert (i_on + (n - 1) * i_leak) / (n * i_leak) == pytest.approx(391.56, rel=1e-4)
    c_ml, k, vdd, current, t_sense = 24e-15, 0.7, 1.08, 23e-6, 0.2e-9
    ml_fall = c_ml * (1 - k) * vdd / current  # 24 fF x 0.324 V / 23 uA = 338 ps
    assert ml_fall == pytest.approx(338.1e-12, rel=1e-3, abs=0)
    assert 50e-12 + ml_fall + 150e-12 + t_sense == pytest.approx(0.7381e-9, rel=1e-3)


def test_comparator_model_lines():
    model = ComparatorModel.load(MODEL)
    # sigma = 4.5 mV um / sqrt(1 um x 0.26 um) = 8.83 mV, so 3 sigma plus the 1 mV mean is 27.5 mV
    assert model.offset_3sigma(1.0, 0.26, 16, 1e-12) == pytest.approx(0.02748, rel=1e-3)
    assert model.input_capacitance(1.0, 0.26) == pytest.approx(0.92e-15, rel=1e-6, abs=0)
    assert model.energy(1.0, 0.26, 1.08) == pytest.approx(10.6e-15 * 0.81, rel=1e-6, abs=0)


def test_sae_capacitance_of_the_model(tmp_path):
    model = ComparatorModel.load(MODEL)
    assert model.sae_capacitance(1.0, 0.26) == pytest.approx(3.6e-15 + 0.02e-15 * 0.26, rel=1e-6, abs=0)
    # The committed fit, 1.512 fF less 0.113 fF per um2 of the pair
    assert ComparatorModel.load().sae_capacitance(1.0, 0.13) == pytest.approx(1.498e-15, rel=1e-3, abs=0)
    data = json.loads(MODEL.read_text())
    del data["sae_capacitance"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ComparatorError, match="no sae_capacitance"):
        ComparatorModel.load(path).sae_capacitance(1.0, 0.13)
    data["sae_capacitance"] = {"a": "3.6e-15", "b": 0.0}
    path.write_text(json.dumps(data))
    with pytest.raises(ComparatorError):
        ComparatorModel.load(path)


def test_fitted_mean_scales_with_words_and_decoupling():
    """The committed fit: mean = 0.792 - 0.203 W mV with 15 companions on 10 pF."""
    model = ComparatorModel.load()
    assert model.offset_mean(2.0, 16, 10e-12) == pytest.approx(0.3869e-3, rel=2e-3, abs=0)
    assert model.offset_mean(2.0, 16, 1e-12) == pytest.approx(3.869e-3, rel=2e-3, abs=0)
    assert model.offset_mean(2.0, 8, 10e-12) == pytest.approx(0.3869e-3 * 7 / 15, rel=2e-3, abs=0)
    # with the latch floor, sigma at 2.0 x 0.26 is sqrt(5.23^2 / 0.52 + 6.25^2) = 9.575 mV
    assert model.sigma(2.0, 0.26) == pytest.approx(9.575e-3, rel=2e-3, abs=0)


@pytest.mark.parametrize("content", ["", "{not json", '{"offset": {}}', '{"offset": {"a_off": -1, "mean": 0}}'])
def test_garbled_comparator_model_fails(tmp_path, content):
    path = tmp_path / "model.json"
    path.write_text(content)
    with pytest.raises(ComparatorError):
        ComparatorModel.load(path)


def test_missing_comparator_model_fails(tmp_path):
    with pytest.raises(ComparatorError):
        ComparatorModel.load(tmp_path / "model.json")


# LOOKUP
def test_missing_lookup_fails(tmp_path):
    with pytest.raises(sizer.SizingError):
        sizer.Devices(tmp_path)


def test_garbled_lookup_fails(tmp_path):
    for device in (sizer.NMOS, sizer.PMOS):
        (tmp_path / f"{device}.npz").write_bytes(b"not a table")
    with pytest.raises(sizer.SizingError):
        sizer.Devices(tmp_path)


@pytest.fixture(scope="module")
def devices():
    if not (LUT / f"{sizer.NMOS}.npz").exists():
        pytest.fail(f"{LUT} has no lookup, build it with make lut")
    return sizer.Devices(LUT)


@pytest.mark.lut
def test_match_line_capacitance_against_the_calculation(devices):
    """C_ML = B (2 C_d,search + C_mid + C_wire) + C_precharge + C_keeper + C_SA at tt, 1.2 V.

    Per bit, read once from the lookup and rounded: C_d of a 0.15 um search device with ML at VDD
    0.137 fF, a mid node between two 0.15 um devices 0.387 fF, and the ML wiring of the extracted row,
    1.167 fF. The ends: a 0.5 um precharge drain 0.442 fF, a 0.15/0.5 um keeper drain 0.422 fF, the test
    model's comparator input 0.92 fF. 16 (2 x 0.137 + 0.387 + 1.167) + 0.442 + 0.422 + 0.92 = 31.0 fF.
    """
    condition = sizer.Condition("tt", 27.0, 1.2)
    sizes = sizer.Sizes(w_data=0.15, w_precharge=0.5, l_keeper=0.5)
    result = sizer.evaluate(devices, ComparatorModel.load(MODEL), spec(), condition, sizes, WIRING)
    assert result.c_ml == pytest.approx(31.0e-15, rel=0.02, abs=0)


@pytest.mark.lut
def test_ratio_and_delay_of_the_sizer_follow_the_calculation(devices):
    """At ss, 125 C, 1.08 V the ratio comes from the sizer's own currents as above. The delay runs from the
    search lines' edge to MATCH settled and the slack from MATCH settled to CLK falling, 1 ns after it
    rose. The replica's conducting stacks take its ML from VDD down to the detector's switching level no
    faster than at their current with ML at VDD, and no slower than at their current at that level less
    the keeper's there."""
    model = ComparatorModel.load(MODEL)
    condition = sizer.Condition("ss", 125.0, 1.08)
    sizes = sizer.Sizes(w_search=0.3, w_data=0.3, k=0.8)
    result = sizer.evaluate(devices, model, spec(), condition, sizes, WIRING)
    assert result.ratio == pytest.approx((result.i_on + 15 * result.i_leak) / (16 * result.i_leak), rel=1e-9)

    t_sense = model.delay(1.0, 0.26) * devices.gate_scale(condition)
    path = timing.search_timing(spec(), devices, condition, sizes, model, WIRING, result.c_ml, t_sense)
    assert result.delay == pytest.approx(path["settled"] - path["line_edge"], rel=1e-9)
    assert result.slack == pytest.approx(1e-9 - path["settled"], rel=1e-9)

    c_replica = result.c_ml - model.input_capacitance(1.0, 0.26) + path["detector_input"]
    swing = 1.08 - path["trip_level"]
    levels, sunk = devices.stack_curve(condition, 0.3, 0.3)
    keeper = devices.current(sizer.PMOS, condition, sizes.w_keeper, sizes.l_keeper, 1.08, swing)
    stacks = periphery.REPLICA_STACKS
    slowest = stacks * float(np.interp(path["trip_level"], levels, sunk)) - keeper
    assert c_replica * swing / (stacks * result.i_on) < path["replica_trip"] < c_replica * swing / slowest


@pytest.mark.lut
@pytest.mark.parametrize("condition", [sizer.Condition("ss", 125.0, 1.08), sizer.Condition("ff", -40.0, 1.32)],
                         ids=lambda condition: condition.name)
def test_match_margin_falls_by_the_shortfall(devices, monkeypatch, condition):
    """Only the precharge's shortfall changes, from 0 to 12 mV: both match margins of the precharged
    schemes fall by exactly 12 mV, and nothing else moves."""
    model = ComparatorModel.load(MODEL)
    sizes = sizer.Sizes(w_search=0.2, w_data=0.2, k=0.8)
    found = {}
    for shortfall in (0.0, 12e-3):
        monkeypatch.setattr(timing, "precharge_shortfall", lambda *arguments, value=shortfall: value)
        found[shortfall] = sizer.evaluate(devices, model, spec(), condition, sizes, WIRING)
    full, short = found[0.0], found[12e-3]
    assert short.shortfall == 12e-3
    for scheme in ("full_swing", "foot_sharing"):
        for margin in ("match", "match_key10"):
            assert full.margins[scheme][margin] - short.margins[scheme][margin] == pytest.approx(12e-3, abs=1e-12)
        assert short.margins[scheme]["mismatch"] == full.margins[scheme]["mismatch"]
    assert short.margins["current_race"] == full.margins["current_race"]
    assert (short.delay, short.slack) == (full.delay, full.slack)


@pytest.mark.lut
@pytest.mark.parametrize("process, temp, vdd, expected", [("ss", 125.0, 1.08, 1.629), ("ff", 125.0, 1.32, 0.761),
                                                          ("tt", 27.0, 1.2, 1.0)])
def test_gate_scale_against_the_device_currents(devices, process, temp, vdd, expected):
    """VDD / (I_n + I_p) over its value at tt, 27 C, 1.2 V, from the on currents per um at L = 0.13 um
    quoted for the kit: nMOS 400, 217 and 552 uA, pMOS 121 and 332 uA at tt, ss 1.08 V 125 C and
    ff 1.32 V 125 C, and the pMOS at tt, 211 uA, read once from the lookup. At ss 125 C
    (1.08 / 338) / (1.2 / 611) = 1.627; at ff 125 C (1.32 / 884) / (1.2 / 611) = 0.760."""
    assert devices.gate_scale(sizer.Condition(process, temp, vdd)) == pytest.approx(expected, rel=0.01)


@pytest.mark.lut
def test_stack_current_against_series_resistors(devices):
    """Two equal devices in series carry between half and all of one device's current at VDS = VDD."""
    condition = sizer.Condition("tt", 27.0, 1.2)
    single = devices.current(sizer.NMOS, condition, 0.15, 0.13, 1.2, 1.2)
    stack = float(devices.stack_on(condition, 0.15, 0.15, 1.2)[0])
    assert 0.5 * single < stack < single


def run_ngspice(tmp_path, corner, temp, vdd, w_data):
    output = ngspice_output(tmp_path, f"""stack currents
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
vml ml 0 {vdd}
vleak leak 0 {vdd}
vg g 0 {vdd}
xtop ml g mid 0 sg13_lv_nmos w=0.15u l=0.13u
xbottom mid g 0 0 sg13_lv_nmos w={w_data}u l=0.13u
xa1 leak g mida 0 sg13_lv_nmos w=0.15u l=0.13u
xa2 mida 0 0 0 sg13_lv_nmos w={w_data}u l=0.13u
xb1 leak 0 midb 0 sg13_lv_nmos w=0.15u l=0.13u
xb2 midb g 0 0 sg13_lv_nmos w={w_data}u l=0.13u
.control
option num_threads=1
op
print -i(vml)
print -i(vleak)
.endc
.end
""", "stack.sp")
    values = {}
    for line in output.splitlines():
        if line.startswith("-i(vml)") or line.startswith("-i(vleak)"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    assert set(values) == {"-i(vml)", "-i(vleak)"}, output
    return values["-i(vml)"], values["-i(vleak)"]


@pytest.mark.lut
@pytest.mark.ngspice
@pytest.mark.parametrize("corner, temp, vdd", [("ss", 125, 1.08), ("ff", 125, 1.32)])
def test_stack_currents_against_ngspice(devices, tmp_path, corner, temp, vdd):
    """I_ON within 2 %; the leakage bound of a matched cell (stored 0, key 0) at most 10 % above."""
    condition = sizer.Condition(corner, float(temp), vdd)
    sizes = sizer.Sizes(w_data=0.3)
    on, leak = run_ngspice(tmp_path, corner, temp, vdd, 0.3)
    assert float(devices.stack_on(condition, 0.15, 0.3, vdd)[0]) == pytest.approx(on, rel=0.02)
    bound, state = sizer.cell_leakage(devices, condition, sizes)
    assert leak <= bound <= 1.10 * leak, state


@pytest.mark.lut
def test_latch_hold_snm_against_the_butterfly_bench(devices):
    """The butterfly bench printed 389.87 mV at ff, 125 C, 1.08 V for the drawn 0.30/0.15 um latch."""
    condition = sizer.Condition("ff", 125.0, 1.08)
    sizes = sizer.Sizes(w_pulldown=0.3, w_pullup=0.15)
    assert sizer.latch_hold_snm(devices, condition, sizes) == pytest.approx(0.38987, rel=0.03)


@pytest.mark.lut
def test_size_command_writes_the_report(tmp_path):
    run = subprocess.run([sys.executable, "-m", "didcam", "size", str(REPO / "specs" / "tcam_8x8.toml"), "--lut", str(LUT),
                          "--comparator", str(MODEL), "--build", str(tmp_path)], capture_output=True, text=True,
                         cwd=REPO, timeout=600)
    assert run.returncode == 0, run.stderr
    data = json.loads((tmp_path / "tcam_8x8" / "sizing.json").read_text())
    assert set(data["schemes"]) == set(sizer.energy.SCHEMES)
    for scheme in data["schemes"].values():
        assert len(scheme["conditions"]) == len(sizer.conditions(load(REPO / "specs" / "tcam_8x8.toml")))
        assert np.isfinite(scheme["worst"]["delay"]["value"])
        assert set(scheme["missed_limits"]) <= set(sizer.LIMITS)
        assert set(scheme["missed_margins"]) <= set(sizer.VIOLATION_NAMES)
    assert "## Drawn cells" in (tmp_path / "tcam_8x8" / "sizing.md").read_text()
    typical = sizer.conditions(load(REPO / "specs" / "tcam_8x8.toml"))[0].name
    met = {name: scheme["conditions"][typical]["energy_per_bit"] for name, scheme in data["schemes"].items()
           if not scheme["missed_limits"]}
    assert data["preferred"] == (min(met, key=met.get) if met else None)


def test_size_command_fails_without_a_wiring_record(tmp_path):
    run = subprocess.run([sys.executable, "-m", "didcam", "size", str(SPEC), "--lut", str(LUT),
                          "--comparator", str(MODEL), "--wiring", str(tmp_path / "none.json"), "--build", str(tmp_path)],
                         capture_output=True, text=True, cwd=REPO, timeout=120)
    assert run.returncode != 0
    assert "no wiring record" in run.stderr
    assert not (tmp_path / "tcam_16x16").exists()


def test_size_command_fails_without_a_lookup(tmp_path):
    run = subprocess.run([sys.executable, "-m", "didcam", "size", str(SPEC), "--lut", str(tmp_path / "none"),
                          "--comparator", str(MODEL), "--build", str(tmp_path)], capture_output=True, text=True,
                         cwd=REPO, timeout=120)
    assert run.returncode != 0
    assert "lookup" in run.stderr
    assert not (tmp_path / "tcam_16x16").exists()
