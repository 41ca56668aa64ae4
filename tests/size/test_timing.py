import json
import math
from pathlib import Path

import numpy as np
import pytest

from didcam.cells.schematic import NMOS, PMOS
from didcam.size import periphery, sizer, timing
from didcam.size.spec import load

REPO = Path(__file__).resolve().parents[2]
TYPICAL = sizer.Condition("tt", 27.0, 1.2)
VDD = TYPICAL.vdd


class ConstantDevices:
    """Every device carries current_per_um times its width, whatever its voltages."""

    def __init__(self, current_per_um):
        self.current_per_um = current_per_um
        self.memo = {}

    def current(self, model, condition, w, l, vgs, vds, vsb=0.0):
        return np.full(np.broadcast(vgs, vds).shape, self.current_per_um * w)


class LinearDevices:
    """Current proportional to width and gate drive, the same for nMOS and pMOS."""

    def __init__(self):
        self.memo = {}

    def current(self, model, condition, w, l, vgs, vds, vsb=0.0):
        return 1e-4 * w * np.maximum(np.asarray(vgs, dtype=float), 0.0) + 0.0 * np.asarray(vds)


class MatchLineDevices:
    """One conducting stack sinks `stack(level)` from ML and the keeper supplies `keeper` at every level."""

    def __init__(self, stack, keeper=0.0):
        self.stack = stack
        self.keeper = keeper
        self.memo = {}

    def stack_curve(self, condition, w_top, w_bottom):
        levels = np.linspace(0.05, condition.vdd, 28)
        return levels, self.stack(levels)

    def current(self, model, condition, w, l, vgs, vds, vsb=0.0):
        assert model == PMOS
        return np.full(np.shape(vds), self.keeper)


class ResistorDevices:
    """A pMOS that is a linear resistor of `ohms` between VDD and its drain."""

    def __init__(self, ohms):
        self.ohms = ohms
        self.memo = {}

    def current(self, model, condition, w, l, vgs, vds, vsb=0.0):
        assert model == PMOS
        return np.asarray(vds, dtype=float) / self.ohms


def constant(current):
    return lambda levels: np.full(np.shape(levels), current)


def resistive(ohms):
    return lambda levels: np.asarray(levels) / ohms


# ONE GATE
def test_stage_of_a_constant_current_by_hand():
    # 0.6 um at 100 uA/um is 60 uA, so the step response is 10 fF x 0.6 V / 60 uA = 100 ps
    devices = ConstantDevices(100e-6)
    step = 100e-12
    assert timing.stage(devices, TYPICAL, NMOS, 0.6, 1, 10e-15) == pytest.approx(timing.SLOPE * step, rel=1e-9)
    assert timing.stage(devices, TYPICAL, NMOS, 0.6, 1, 20e-15) == pytest.approx(2 * timing.SLOPE * step, rel=1e-9)
    # two in series are each taken at 0.3 um, so the pull-down carries 30 uA
    assert timing.stage(devices, TYPICAL, NMOS, 0.6, 2, 10e-15) == pytest.approx(2 * timing.SLOPE * step, rel=1e-9)


@pytest.mark.parametrize("width", [0.0, -0.15])
def test_stage_refuses_a_width_that_is_not_positive(width):
    with pytest.raises(timing.TimingError):
        timing.stage(ConstantDevices(100e-6), TYPICAL, NMOS, width, 1, 10e-15)


def test_stage_refuses_a_negative_load():
    with pytest.raises(timing.TimingError):
        timing.stage(ConstantDevices(100e-6), TYPICAL, NMOS, 0.6, 1, -1e-15)


@pytest.mark.parametrize("n_w, p_w, expected", [
    (0.6, 0.6, VDD / 2),
    (0.6, 1.2, 2 * VDD / 3),  # the pMOS twice as strong: 0.6 V_in = 1.2 (VDD - V_in)
    (1.2, 0.6, VDD / 3),
])
def test_switching_level_by_hand(n_w, p_w, expected):
    assert timing.switching_level(LinearDevices(), TYPICAL, n_w, p_w) == pytest.approx(expected, rel=1e-6)


def test_switching_level_fails_without_a_pull_up():
    with pytest.raises(timing.TimingError):
        timing.switching_level(LinearDevices(), TYPICAL, 0.6, 0.0)


# MATCH LINES
SIZES = sizer.Sizes()
C_ML = 30e-15


def test_ml_fall_time_of_a_constant_stack_by_hand():
    # 30 fF x 0.6 V / 20 uA = 900 ps for one stack, half of it for two
    devices = MatchLineDevices(constant(20e-6))
    one = timing.ml_fall_time(devices, TYPICAL, SIZES, C_ML, 1, 0.6)
    two = timing.ml_fall_time(devices, TYPICAL, SIZES, C_ML, 2, 0.6)
    assert one == pytest.approx(900e-12, rel=0.01)
    assert two == pytest.approx(one / 2, rel=1e-9)


def test_ml_fall_time_against_a_keeper_by_hand():
    # 30 fF x 0.6 V / (20 - 5 uA) = 1.2 ns
    devices = MatchLineDevices(constant(20e-6), keeper=5e-6)
    assert timing.ml_fall_time(devices, TYPICAL, SIZES, C_ML, 1, 0.6) == pytest.approx(1.2e-9, rel=0.01)


def test_a_keeper_stronger_than_the_stacks_fails():
    devices = MatchLineDevices(constant(20e-6), keeper=25e-6)
    with pytest.raises(timing.TimingError, match="keeper"):
        timing.ml_fall_time(devices, TYPICAL, SIZES, C_ML, 1, 0.6)
    # two stacks win: 30 fF x 0.6 V / (40 - 25 uA) = 1.2 ns
    assert timing.ml_fall_time(devices, TYPICAL, SIZES, C_ML, 2, 0.6) == pytest.approx(C_ML * 0.6 / 15e-6, rel=0.01)


def test_ml_fall_of_a_resistive_stack_by_hand():
    # 10 kOhm on 30 fF is 300 ps, so after 150 ps one stack leaves 1.2 V x exp(-0.5) = 0.728 V
    devices = MatchLineDevices(resistive(10e3))
    assert timing.ml_fall(devices, TYPICAL, SIZES, C_ML, 1, 150e-12) == pytest.approx(VDD * math.exp(-0.5), rel=0.01)
    assert timing.ml_fall(devices, TYPICAL, SIZES, C_ML, 2, 150e-12) == pytest.approx(VDD * math.exp(-1.0), rel=0.01)


@pytest.mark.parametrize("stack", [constant(20e-6), resistive(10e3)], ids=["constant", "resistive"])
@pytest.mark.parametrize("stacks", [1, 2])
@pytest.mark.parametrize("level", [0.9, 0.6, 0.3])
def test_ml_fall_is_the_inverse_of_ml_fall_time(stack, stacks, level):
    devices = MatchLineDevices(stack)
    duration = timing.ml_fall_time(devices, TYPICAL, SIZES, C_ML, stacks, level)
    assert timing.ml_fall(devices, TYPICAL, SIZES, C_ML, stacks, duration) == pytest.approx(level, rel=0.01)
    fallen = timing.ml_fall(devices, TYPICAL, SIZES, C_ML, stacks, 200e-12)
    assert timing.ml_fall_time(devices, TYPICAL, SIZES, C_ML, stacks, fallen) == pytest.approx(200e-12, rel=0.01)


# PRECHARGE
@pytest.mark.parametrize("duration", [150e-12, 300e-12])
def test_precharge_shortfall_of_a_resistor_by_hand(duration):
    # R C = 10 kOhm x 30 fF = 300 ps; after 300 ps 1.2 V x exp(-1) = 0.441 V is still missing
    shortfall = timing.precharge_shortfall(ResistorDevices(10e3), TYPICAL, 0.5, C_ML, duration)
    assert shortfall == pytest.approx(VDD * math.exp(-duration / (10e3 * C_ML)), rel=0.01)


def test_a_longer_precharge_leaves_less():
    devices = ResistorDevices(10e3)
    short = timing.precharge_shortfall(devices, TYPICAL, 0.5, C_ML, 150e-12)
    long = timing.precharge_shortfall(devices, TYPICAL, 0.5, C_ML, 300e-12)
    assert 0 < long < short < VDD


@pytest.mark.parametrize("duration", [0.0, -100e-12])
def test_no_precharge_time_leaves_all_of_vdd(duration):
    assert timing.precharge_shortfall(ResistorDevices(10e3), TYPICAL, 0.5, C_ML, duration) == VDD


# THE SEARCH PATH
class SquareLawDevices(sizer.Devices):
    """The lookup replaced by a square-law model with a small leakage and capacitances proportional to
    the gate area, so the whole sizer runs without a table."""

    VTH = 0.35
    GAIN = {NMOS: 200e-6, PMOS: 80e-6}  # A/V2 per um at L = 0.13 um
    LEAK = 0.1e-9  # A/um
    CG = 1.5e-15  # F/um at L = 0.13 um
    CD = 0.5e-15
    CGD = 0.3e-15

    def __init__(self):
        self.tables = {}
        self.max_vsb = 0.6
        self.max_w = 1.0
        self.memo = {}

    def get(self, quantities, device, condition, w, l, vgs, vds, vsb=0.0):
        w, l = np.asarray(w, dtype=float), np.asarray(l, dtype=float)
        vgs, vds = np.asarray(vgs, dtype=float), np.maximum(np.asarray(vds, dtype=float), 0.0)
        overdrive = np.maximum(vgs - self.VTH, 0.0)
        triode = np.minimum(vds, overdrive)
        on = self.GAIN[device] * w * 0.13 / l * (overdrive - triode / 2) * triode
        found = {
            "id": on + self.LEAK * w * (1 - np.exp(-vds / 0.05)),
            "cgg": self.CG * w * l / 0.13 + 0.0 * vgs,
            "cdd": self.CD * w + 0.0 * vds,
            "cgd": self.CGD * w + 0.0 * vds,
            "vth": self.VTH,
        }
        return {name: found[name] for name in quantities}


class FlatComparator:
    def input_capacitance(self, w, l):
        return 1.0e-15

    def sae_capacitance(self, w, l):
        return 3.0e-15

    def delay(self, w, l):
        return 200e-12

    def offset_3sigma(self, w, l, words, decoupling):
        return 20e-3

    def kickback(self, w, l):
        return 0.1e-15

    def energy(self, w, l, vdd):
        return 10e-15


WIRING = sizer.Wiring(ml=1.2e-15, search_line=1.0e-15, foot=0.7e-15, word_line=2.0e-15, data_line=1.3e-15,
                      search_to_ml=0.12e-15, row="made-up")

# timing keeps its paths by the id of the devices and comparator, so both live as long as the module
DEVICES = SquareLawDevices()
COMPARATOR = FlatComparator()


@pytest.fixture(scope="module")
def spec():
    return load(REPO / "specs" / "tcam_16x16.toml")


@pytest.mark.parametrize("condition", [sizer.Condition("tt", 27.0, 1.2), sizer.Condition("ss", 125.0, 1.08),
                                       sizer.Condition("ff", -40.0, 1.32)], ids=lambda condition: condition.name)
def test_search_timing_is_in_order_and_gives_the_slack(spec, condition):
    sizes = sizer.Sizes(w_search=0.2, w_data=0.2, k=0.8)
    figures = sizer.evaluate(DEVICES, COMPARATOR, spec, condition, sizes, WIRING)
    t_sense = COMPARATOR.delay(sizes.w_pair, sizes.l_pair) * DEVICES.gate_scale(condition)
    found = timing.search_timing(spec, DEVICES, condition, sizes, COMPARATOR, WIRING, figures.c_ml, t_sense)

    assert 0 < found["line_edge"] < found["sense_enable"] < found["settled"]
    assert found["settled"] == pytest.approx(found["sense_enable"] + t_sense, rel=1e-12)
    assert 0 < found["mismatch_level"] < condition.vdd

    half_period = spec.search_period_ns * 1e-9 / 2
    assert figures.slack == pytest.approx(half_period - found["settled"], rel=1e-12)
    assert figures.delay == pytest.approx(found["settled"] - found["line_edge"], rel=1e-12)
    assert figures.line_edge == found["line_edge"]
    assert figures.sense_enable == found["sense_enable"]
    kick = COMPARATOR.kickback(sizes.w_pair, sizes.l_pair) / figures.c_ml
    assert figures.margins["full_swing"]["mismatch"] == pytest.approx(
        sizes.k * condition.vdd - found["mismatch_level"] - kick, rel=1e-12)


# THE GATE MODEL AGAINST AN FO4 CHAIN IN NGSPICE
FO4_RECORD = Path(__file__).resolve().parents[1] / "cases" / "timing" / "fo4_record.json"


@pytest.mark.lut
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_hot", "ss_cold"])
def test_inverter_delay_within_a_quarter_of_the_fo4_chain(corner):
    """The FO4 inverter's delay from stage() against tests/cases/timing/fo4.sp in ngspice. A quarter
    catches a factor of two, or SLOPE left out."""
    lookup = Path(__file__).resolve().parents[2] / "build" / "lut"
    if not (lookup / "sg13_lv_nmos.npz").is_file():
        pytest.fail(f"no lookup in {lookup}; make lut builds it")
    record = json.loads(FO4_RECORD.read_text())["corners"][corner]
    devices = sizer.Devices(lookup)
    condition = sizer.Condition(record["process"], record["temp"], record["vdd"])
    load = 4 * periphery.input_capacitance(devices, condition, 0.5, 1.0) + timing.drain_capacitance(
        devices, condition, 0.5, 1.0)
    modelled = (timing.stage(devices, condition, "sg13_lv_nmos", 0.5, 1, load)
                + timing.stage(devices, condition, "sg13_lv_pmos", 1.0, 1, load)) / 2
    simulated = (record["rising_input_ps"] + record["falling_input_ps"]) / 2 * 1e-12
    assert modelled == pytest.approx(simulated, rel=0.25)
