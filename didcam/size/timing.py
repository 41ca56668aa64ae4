from dataclasses import replace

import numpy as np

from didcam.cells import sl_driver, tcam_ctrl
from didcam.cells.schematic import NMOS, PMOS
from didcam.size import periphery, sizer

L_GATE = 0.13
STEPS = 200  # of an ML's fall or rise

# A gate's delay is its step response, from the lookup's on current into its load, times SLOPE. SLOPE
# takes in the input's own ramp and the Miller charge that the gate capacitance at fixed bias leaves
# out: an FO4 inverter chain in ngspice gives 80, 127 and 60 ps at tt, ss_hot and ff_hot, 2.3 to 2.5
# times the step response, and the search path of the wired tcam_16x16 at tt 1.7 to 1.9 times, where
# its stages drive more wire than gate.
SLOPE = 2.0
# The detector switches on a slow ramp: its output passes VDD/2 once the replica ML is this share of VDD
# below the detector's switching level.
DETECTOR_OVERDRIVE = 0.2


class TimingError(ValueError):
    pass


# ONE GATE
def drive_current(devices, condition, model, width, series):
    """Mean current of a pull-down (NMOS) or pull-up (PMOS) of series devices, each width wide, with its
    gates on and its output moving from the far rail to VDD/2."""
    key = ("drive", model, condition, width, series)
    if key not in devices.memo:
        vdd = condition.vdd
        swing = np.linspace(vdd / 2, vdd, 9)
        devices.memo[key] = float(np.mean(devices.current(model, condition, width / series, L_GATE, vdd, swing)))
    return devices.memo[key]


def drain_capacitance(devices, condition, n_w, p_w):
    vdd = condition.vdd
    return float(devices.cdd(NMOS, condition, n_w, L_GATE, 0.0, vdd / 2)
                 + devices.cdd(PMOS, condition, p_w, L_GATE, 0.0, vdd / 2))


def stage(devices, condition, model, width, series, load):
    """Delay (s) of one gate from its input at VDD/2 to its output at VDD/2."""
    if width <= 0 or load < 0:
        raise TimingError(f"a stage of {width} um into {load} F")
    return SLOPE * load * condition.vdd / 2 / drive_current(devices, condition, model, width, series)


def switching_level(devices, condition, n_w, p_w):
    """Input level at which an inverter's output sits at VDD/2."""
    key = ("switching", condition, n_w, p_w)
    if key in devices.memo:
        return devices.memo[key]
    vdd = condition.vdd
    level = np.linspace(0.0, vdd, 241)
    pull_down = devices.current(NMOS, condition, n_w, L_GATE, level, vdd / 2)
    pull_up = devices.current(PMOS, condition, p_w, L_GATE, vdd - level, vdd / 2)
    index = int(np.argmax(pull_down >= pull_up))
    if index == 0:
        raise TimingError(f"the detector does not switch at {condition.name}")
    low, high = pull_down[index - 1] - pull_up[index - 1], pull_down[index] - pull_up[index]
    devices.memo[key] = float(level[index - 1] - low / (high - low) * (level[index] - level[index - 1]))
    return devices.memo[key]


# MATCH LINES
def _net_current(devices, condition, sizes, stacks):
    """Levels and the net current that `stacks` conducting stacks sink from ML against the keeper."""
    key = ("net_current", condition, sizes.w_search, sizes.w_data, sizes.w_keeper, sizes.l_keeper, stacks)
    if key not in devices.memo:
        vdd = condition.vdd
        levels, sunk = devices.stack_curve(condition, sizes.w_search, sizes.w_data)
        keeper = devices.current(PMOS, condition, sizes.w_keeper, sizes.l_keeper, vdd, vdd - levels)
        devices.memo[key] = (levels, stacks * sunk - keeper)
    return devices.memo[key]


def ml_fall(devices, condition, sizes, c_ml, stacks, duration):
    """ML level after `duration` of `stacks` conducting stacks against the keeper, from VDD."""
    levels, current = _net_current(devices, condition, sizes, stacks)
    step = duration / STEPS
    level = condition.vdd
    for _ in range(STEPS):
        level = max(level - step * max(float(np.interp(level, levels, current)), 0.0) / c_ml, 0.0)
    return level


def ml_fall_time(devices, condition, sizes, c_ml, stacks, level):
    """Time for `stacks` conducting stacks to take ML from VDD down to level."""
    levels, current = _net_current(devices, condition, sizes, stacks)
    grid = np.linspace(level, condition.vdd, STEPS + 1)
    sunk = np.interp(grid, levels, current)
    if np.any(sunk <= 0):
        raise TimingError(f"the keeper holds an ML of {stacks} stacks above {level:.3f} V at {condition.name}")
    return float(np.trapezoid(c_ml / sunk, grid))


def precharge_shortfall(devices, condition, width, c_ml, duration):
    """How far below VDD the precharge pMOS leaves an ML that starts at 0 V, after duration."""
    vdd = condition.vdd
    key = ("precharge_curve", condition, width)
    if key not in devices.memo:
        levels = np.linspace(0.0, vdd, 121)
        devices.memo[key] = (levels, devices.current(PMOS, condition, width, sizer.L_PRECHARGE, vdd, vdd - levels))
    levels, current = devices.memo[key]
    step = max(duration, 0.0) / STEPS
    level = 0.0
    for _ in range(STEPS):
        level = min(level + step * float(np.interp(level, levels, current)) / c_ml, vdd)
    return vdd - level


# THE SEARCH PATH
def sized_cells(spec, devices, sizes, comparator, wiring):
    """The periphery's widths of a design, kept in the lookup's memo with the comparator model itself in
    the key, so that no other model can take them; VREF does not move a width."""
    key = ("cells", spec.name, spec.words, spec.bits, comparator, replace(sizes, k=0.0), wiring)
    if key not in devices.memo:
        devices.memo[key] = periphery.cell_sizes(spec, devices, sizes, comparator, wiring)
    return devices.memo[key]


class Path:
    """Gate delays of the search and precharge paths of one design at one condition, from the
    periphery's own widths and loads."""

    def __init__(self, spec, devices, condition, sizes, comparator, wiring):
        self.condition = condition
        params, found = sized_cells(spec, devices, sizes, comparator, wiring)
        control, search = params[tcam_ctrl.NAME], params[sl_driver.NAME]
        vdd = condition.vdd
        words, bits = spec.words, spec.bits

        def cin(n_w, p_w):
            return periphery.input_capacitance(devices, condition, n_w, p_w)

        def own(n_w, p_w, count=1):
            return count * drain_capacitance(devices, condition, n_w, p_w)

        def rise(p_w, series, load):
            return stage(devices, condition, PMOS, p_w, series, load)

        def fall(n_w, series, load):
            return stage(devices, condition, NMOS, n_w, series, load)

        enable_load = (bits * periphery.gate_load(devices, condition, sl_driver, search, "SE")
                       + periphery.gate_load(devices, condition, tcam_ctrl, control, "SE")
                       + sizer.C_METAL1 * bits * periphery.tcam_bit.WIDTH / 1000)
        search_line = words * (float(devices.cgg(NMOS, condition, sizes.w_search, sizer.L_STACK, vdd, vdd))
                               + wiring.search_line)
        replica_line = (periphery.REPLICA_STACKS * (float(devices.cgg(NMOS, condition, sizes.w_search, sizer.L_STACK,
                                                                        vdd, vdd)) + wiring.search_line)
                        + periphery.gate_load(devices, condition, tcam_ctrl, control, "RSL"))
        sense_enable = words * (comparator.sae_capacitance(sizes.w_pair, sizes.l_pair)
                                + sizer.C_METAL2 * periphery.tcam_bit.HEIGHT / 1000)
        precharge = found["precharge"]

        aoi_out = (periphery.gate_load(devices, condition, tcam_ctrl, control, "SEB")
                   + own(control["aoi_n_w"], control["aoi_p_w"], 2))
        se_out = enable_load + own(control["search_n_w"], control["search_p_w"])
        nand_out = cin(search["driver_n_w"], search["driver_p_w"]) + own(search["nand_n_w"], search["nand_p_w"], 2)
        line_out = search_line + own(search["driver_n_w"], search["driver_p_w"])
        replica_nand_out = (cin(control["replica_n_w"], control["replica_p_w"])
                            + own(control["replica_nand_n_w"], control["replica_nand_p_w"], 2))
        replica_out = replica_line + own(control["replica_n_w"], control["replica_p_w"])
        preb_out = precharge + own(control["precharge_n_w"], control["precharge_p_w"])
        sae_out = (sense_enable + periphery.gate_load(devices, condition, tcam_ctrl, control, "SAE")
                   + own(control["detector_n_w"], control["detector_p_w"]))

        # RISING CLK: SEB falls, SE rises, then each column's NAND and driver, or the replica's
        self.clock_to_se = fall(control["aoi_n_w"], 2, aoi_out) + rise(control["search_p_w"], 1, se_out)
        self.se_to_line = fall(search["nand_n_w"], 2, nand_out) + rise(search["driver_p_w"], 1, line_out)
        self.se_to_replica = (fall(control["replica_nand_n_w"], 2, replica_nand_out)
                              + rise(control["replica_p_w"], 1, replica_out))
        self.detector_to_sae = rise(control["detector_p_w"], 1, sae_out)
        self.trip_level = switching_level(devices, condition, control["detector_n_w"], control["detector_p_w"])
        self.detector_input = cin(control["detector_n_w"], control["detector_p_w"])

        # RISING CLK: PREB rises a gate after SEB falls, which ends the precharge of the cycle before
        self.clock_to_release = fall(control["aoi_n_w"], 2, aoi_out) + rise(control["precharge_p_w"], 1, preb_out)

        # SAE RELEASES THE HOLD OF SE through SAB, where SAE comes after CLK has fallen
        sab_load = periphery.gate_load(devices, condition, tcam_ctrl, control, "SAB") + own(
            control["latch_n_w"], control["latch_p_w"])
        self.sense_to_release = fall(control["latch_n_w"], 1, sab_load)

        # FALLING CLK: SEB rises and PREB falls
        self.clock_to_precharge = rise(control["aoi_p_w"], 2, aoi_out) + fall(control["precharge_n_w"], 1, preb_out)


def path_of(spec, devices, condition, sizes, comparator, wiring):
    """Path of a design, kept in the lookup's memo for the sizer's search; VREF does not move a delay."""
    key = ("path", spec.name, spec.words, spec.bits, comparator, condition, replace(sizes, k=0.0), wiring)
    if key not in devices.memo:
        devices.memo[key] = Path(spec, devices, condition, sizes, comparator, wiring)
    return devices.memo[key]


def search_timing(spec, devices, condition, sizes, comparator, wiring, c_ml, t_sense):
    """Times from the rising CLK edge (s) and the one-bit-mismatch ML level at SAE. The replica ML is a
    word's ML with the detector in place of the comparator."""
    path = path_of(spec, devices, condition, sizes, comparator, wiring)
    c_replica = c_ml - comparator.input_capacitance(sizes.w_pair, sizes.l_pair) + path.detector_input
    line_edge = path.clock_to_se + path.se_to_line
    replica_edge = path.clock_to_se + path.se_to_replica
    trip = ml_fall_time(devices, condition, sizes, c_replica, periphery.REPLICA_STACKS, path.trip_level)
    ramp = ml_fall_time(devices, condition, sizes, c_replica, periphery.REPLICA_STACKS,
                        max(path.trip_level - DETECTOR_OVERDRIVE * condition.vdd, 0.05)) - trip
    enable = replica_edge + trip + ramp + path.detector_to_sae
    settled = enable + t_sense
    half_period = spec.search_period_ns * 1e-9 / 2
    precharge = max(half_period, enable + path.sense_to_release) + path.clock_to_precharge
    return {
        "line_edge": line_edge,
        "replica_trip": trip,
        "sense_enable": enable,
        "settled": settled,
        "mismatch_level": ml_fall(devices, condition, sizes, c_ml, 1, max(enable - line_edge, 0.0)),
        "precharge_start": precharge,
        "precharge_end": 2 * half_period + path.clock_to_release,
        "trip_level": path.trip_level,
        "detector_input": path.detector_input,
    }
