import itertools
import math
from dataclasses import dataclass, replace

import numpy as np

from didcam.cells import tcam_compare, tcam_store
from didcam.measure.snm import SnmError, curve, hold_snm
from didcam.size import energy
from didcam.size.lut import LutError, load_device
from didcam.size.spec import DELAY_TARGET_NS

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
UM = 1e-6

# SPECIFICATION LIMITS: figure, sense and limit
# The three sense margins take 75 mV, the 45 mV offset limit plus 30 mV, as the project rows do.
LIMITS = {
    "search_delay": ("delay", "max", 1.0e-9),
    "current_ratio": ("ratio", "min", 100.0),
    "sense_offset": ("offset_3sigma", "max", 45e-3),  # 3 sigma plus the mean
    "mismatch_margin": ("mismatch_margin", "min", 75e-3),
    "match_margin": ("match_margin", "min", 75e-3),
    "match_margin_key10": ("match_margin_key10", "min", 75e-3),
}

# DESIGN MARGINS OF THE SIZER
DELAY_TARGET = DELAY_TARGET_NS * 1e-9
RATIO_TARGET = 200
OFFSET_TARGET = 33e-3  # 3 sigma
SENSE_EXTRA = 30e-3  # beyond the offset, on both sense margins
HOLD_SNM_TARGET = 0.30  # V at the lowest supply, 1.5 times the 200 mV row
WRITE_LEVEL = 0.25  # storage node after a write, share of VDD
CHANNEL_SHARE = 0.5  # of a search device's channel charge drawn through its ML side
SHORTFALL_TARGET = 10e-3  # V, the precharge's shortfall from VDD when PREB rises
SLACK_TARGET = 50e-12  # s, MATCH settled before CLK falls, one clock slew
KEEPER_DROOP = 0.02  # V of ML droop at which the keeper must supply the all-match leakage

# FIXED BY THE CELL (um)
W_SEARCH = tcam_compare.W_SEARCH
L_STACK = tcam_compare.LENGTH
L_LATCH = tcam_store.LENGTH
W_PULLUP = tcam_store.W_PULLUP
W_KEEPER = 0.15
L_PRECHARGE = 0.13

# CANDIDATES (um)
# The compare cell is drawn with its two devices equally wide, from 0.15 to 0.30 um.
W_STACK = (0.15, 0.2, 0.25, 0.3)
K_VALUES = tuple(round(0.70 + 0.01 * step, 2) for step in range(21))
W_PRECHARGE = (0.3, 0.5, 0.8, 1.0, 1.5, 2.0, 3.0)
L_KEEPER = (0.13, 0.18, 0.26, 0.5, 1.0)
LATCH_WIDTHS = (0.15, 0.3)

# WIRE, F per um of a minimum line: area and fringe to substrate from the kit's Magic extraction
# rules (nominal style), for the periphery's lines that are not drawn yet. The bit array's lines
# take their wiring from the record of the tiled rows (Wiring).
C_METAL1 = (35.015 * 0.16 + 2 * 39.585) * 1e-18
C_METAL2 = (18.180 * 0.20 + 2 * 34.798) * 1e-18
C_METAL3 = (11.994 * 0.20 + 2 * 31.352) * 1e-18


@dataclass(frozen=True)
class Wiring:
    """Wiring of the bit array per bit, F, from the extraction of a tiled row cell."""
    ml: float
    search_line: float  # per bit cell that the line crosses
    foot: float
    word_line: float
    data_line: float  # per bit cell that the line crosses
    search_to_ml: float  # one search line's coupling to ML within a bit
    row: str  # the row cell it was extracted from

    @classmethod
    def from_record(cls, bits, path=None):
        from didcam.array import wiring
        try:
            rows = wiring.load(path) if path else wiring.load()
        except wiring.WiringError as error:
            raise SizingError(str(error)) from None
        name, row = wiring.row_for(rows, bits)
        lines = row["lines"]

        def total(line):
            return lines[line]["total_ff"] * 1e-15

        coupling = [lines[line]["to_ff"].get("ML") for line in ("SL1", "SLB2")]
        if any(not isinstance(value, (int, float)) or value < 0 for value in coupling):
            raise SizingError(f"wiring record: {name} has no search-line coupling to ML")
        return cls(ml=total("ML"), search_line=max(total("SL1"), total("SLB2")), foot=total("CFOOT"),
                   word_line=total("WL"), data_line=max(total(line) for line in ("D1", "D1B", "D2", "D2B")),
                   search_to_ml=min(coupling) * 1e-15, row=name)


# PERIPHERY NOT DRAWN YET: first-cut figures of the plan, reported as assumed. The search path's gate
# delays come from the periphery's own widths (didcam/size/timing.py).
C_LATCH = 2.8e-15  # per row and search
C_CLOCK = 80e-15  # per search
C_INPUT_LATCH = 100e-15  # per search, every KEY, DIN, WSEL and WE latch with its clock
R_DIVIDER = 100e3
C_FOOT_SWITCH = 0.5e-15
# The comparator fit at 1 pF gave a -26 mV mean from the other comparators' kickback on VREF,
# and one run at 10 pF gave -2.6 mV, so the divider is taken with 10 pF.
C_DECOUPLING = 10e-12
ASSUMED = {
    "c_latch_f": C_LATCH,
    "c_clock_f": C_CLOCK, "c_input_latch_f": C_INPUT_LATCH, "r_divider_ohm": R_DIVIDER, "c_foot_switch_f": C_FOOT_SWITCH,
    "c_vref_decoupling_f": C_DECOUPLING,
}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}C_{self.vdd:.2f}V"


# The periphery's gate delays above and the comparator's fitted delay hold at this condition, and
# are scaled to the others with Devices.gate_scale.
GATE_REFERENCE = Condition("tt", 27.0, 1.2)


def conditions(spec):
    """Typical at nominal, and every other process at both temperature ends and both supplies."""
    found = [Condition("tt", 27.0, spec.vdd.nom)]
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for temp in (spec.temp.min, spec.temp.max):
            for vdd in (spec.vdd.min, spec.vdd.max):
                found.append(Condition(process, float(temp), float(vdd)))
    return found


@dataclass(frozen=True)
class Sizes:
    w_search: float = W_SEARCH
    w_data: float = tcam_compare.W_DATA
    w_pulldown: float = tcam_store.W_PULLDOWN
    w_access: float = tcam_store.W_ACCESS
    w_pullup: float = W_PULLUP
    w_precharge: float = 0.5
    w_keeper: float = W_KEEPER
    l_keeper: float = 0.5
    w_pair: float = 1.0
    l_pair: float = 0.26
    k: float = 0.8


# WORST PICKS
def worst(values, sense):
    """Name of the worst entry of a {name: value} dict: 'max' picks the largest, 'min' the smallest."""
    if not values:
        raise SizingError("no values to pick a worst from")
    pick = max if sense == "max" else min if sense == "min" else None
    if pick is None:
        raise SizingError(f"unknown sense {sense!r}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise SizingError(f"{name} is not a finite number")
    return pick(values, key=values.get)


def crossing(difference, values):
    """Per column, values interpolated where difference first falls to zero or below (down rows)."""
    found = []
    for column in range(difference.shape[1]):
        index = int(np.argmax(difference[:, column] <= 0))
        if index == 0:
            found.append(float(values[0, column]))
            continue
        low, high = difference[index - 1, column], difference[index, column]
        found.append(float(values[index - 1, column] + low / (low - high) * (values[index, column] - values[index - 1, column])))
    return np.array(found)


class Devices:
    """Device figures from the lookup, in SI units, widths and lengths in um."""

    def __init__(self, folder):
        try:
            self.tables = {NMOS: load_device(folder, NMOS), PMOS: load_device(folder, PMOS)}
        except (LutError, OSError) as error:
            raise SizingError(f"lookup in {folder}: {error}") from error
        self.max_vsb = float(self.tables[NMOS].axes["vsb"][-1])
        self.max_w = float(self.tables[NMOS].axes["w"][-1]) / UM
        self.memo = {}

    def get(self, quantities, device, condition, w, l, vgs, vds, vsb=0.0):
        scalar = all(np.ndim(value) == 0 for value in (w, l, vgs, vds, vsb))
        key = (quantities, device, condition, w, l, vgs, vds, vsb) if scalar else None
        if key in self.memo:
            return self.memo[key]
        # A device wider than the lookup is drawn as fingers of the widest lookup width.
        fingers = np.maximum(np.asarray(w, dtype=float) / self.max_w, 1.0)
        found = self.tables[device].evaluate(quantities, condition.process, condition.temp, l * UM,
                                             np.asarray(w, dtype=float) / fingers * UM, vsb, vgs, vds)
        found = {name: value if name == "vth" else value * (fingers if np.ndim(value) else float(fingers))
                 for name, value in found.items()}
        if scalar:
            self.memo[key] = found
        return found

    def current(self, device, condition, w, l, vgs, vds, vsb=0.0):
        return self.get(("id",), device, condition, w, l, vgs, vds, vsb)["id"]

    def stack_on(self, condition, w_top, w_bottom, v_ml):
        """Current of a conducting stack with both gates at VDD and ML at v_ml; w_bottom may be an array."""
        key = ("stack_on", condition, w_top, w_bottom, v_ml) if np.ndim(w_bottom) == 0 else None
        if key in self.memo:
            return self.memo[key]
        found = self._stack_on(condition, w_top, w_bottom, v_ml)
        if key is not None:
            self.memo[key] = found
        return found

    def _stack_on(self, condition, w_top, w_bottom, v_ml):
        vdd = condition.vdd
        mid = np.linspace(0.0, self.max_vsb, 301)[:, None]
        w_bottom = np.atleast_1d(np.asarray(w_bottom, dtype=float))[None, :]
        top = self.current(NMOS, condition, w_top, L_STACK, vdd - mid, v_ml - mid, mid)
        bottom = self.current(NMOS, condition, w_bottom, L_STACK, vdd, mid, 0.0)
        difference = top - bottom
        if np.any(difference[-1] > 0):
            raise SizingError(f"stack mid node above {self.max_vsb} V at {condition.name}, outside the lookup")
        return crossing(difference, bottom)

    def gate_scale(self, condition):
        """Delay of a logic gate at condition over its delay at tt, 27 C and 1.2 V: VDD over the summed
        on currents of a unit nMOS and pMOS."""
        def unit_delay(at):
            return at.vdd / (self.current(NMOS, at, 1.0, L_STACK, at.vdd, at.vdd)
                             + self.current(PMOS, at, 1.0, L_STACK, at.vdd, at.vdd))
        return unit_delay(condition) / unit_delay(GATE_REFERENCE)

    def stack_curve(self, condition, w_top, w_bottom):
        """Current of one conducting stack against its ML voltage, from 50 mV to VDD."""
        key = ("stack_curve", condition, w_top, w_bottom)
        if key not in self.memo:
            vdd = condition.vdd
            levels = np.linspace(0.05, vdd, 28)[None, :]
            mid = np.linspace(0.0, self.max_vsb, 301)[:, None]
            mid_limited = np.minimum(mid, levels)
            top = self.current(NMOS, condition, w_top, L_STACK, vdd - mid_limited, levels - mid_limited, mid_limited)
            bottom = self.current(NMOS, condition, w_bottom, L_STACK, vdd, mid_limited, 0.0)
            self.memo[key] = (levels[0], crossing(top - bottom, bottom))
        return self.memo[key]

    def stack_level(self, condition, w_top, w_bottom, current):
        """ML voltage at which one conducting stack sinks the given current (VDD if it cannot)."""
        levels, sunk = self.stack_curve(condition, w_top, w_bottom)
        if sunk[-1] < current:
            return condition.vdd
        index = int(np.argmax(sunk >= current))
        if index == 0:
            return float(levels[0])
        share = (current - sunk[index - 1]) / (sunk[index] - sunk[index - 1])
        return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))

    def stack_leak(self, condition, w_top, w_bottom, top_on, bottom_on, v_ml):
        """Upper bound of the current of a stack with at least one device off.

        The off device is taken with the full ML voltage across it and its source at 0 V. The real
        mid node rises and relieves it, so the bound is pessimistic for the ratio.
        """
        if top_on and bottom_on:
            raise SizingError("stack_leak needs a device that is off")
        vdd = condition.vdd
        top = self.current(NMOS, condition, w_top, L_STACK, vdd if top_on else 0.0, v_ml)
        bottom = self.current(NMOS, condition, w_bottom, L_STACK, vdd if bottom_on else 0.0, v_ml)
        if top_on:
            return bottom
        if bottom_on:
            return top
        return min(top, bottom)

    def mean_pull_up(self, condition, w, l):
        """Mean current of a pMOS with its gate at 0 V charging a node from 0 to 0.95 VDD."""
        key = ("pull_up", condition, w, l)
        if key not in self.memo:
            vdd = condition.vdd
            current = self.current(PMOS, condition, w, l, vdd, vdd - np.linspace(0.0, 0.95 * vdd, 20))
            self.memo[key] = float(np.mean(current))
        return self.memo[key]

    def cdd(self, device, condition, w, l, vgs, vds):
        return self.get(("cdd",), device, condition, w, l, vgs, vds)["cdd"]

    def cgg(self, device, condition, w, l, vgs, vds):
        return self.get(("cgg",), device, condition, w, l, vgs, vds)["cgg"]

    def cgd(self, device, condition, w, l, vgs, vds):
        return self.get(("cgd",), device, condition, w, l, vgs, vds)["cgd"]


# MATCHED STATES: (stored line 1, line 2), (key line 1, line 2) that do not discharge ML
CODES = {"0": (0, 0), "1": (1, 1), "X": (0, 1)}


def matched_states():
    states = []
    for stored, key in itertools.product(CODES, CODES):
        o1, o2 = CODES[stored]
        s1, s2 = CODES[key]
        if not ((o1 and not s2) or (not o2 and s1)):
            states.append((stored, key))
    return states


def cell_leakage(devices, condition, sizes):
    """Leakiest matched cell (both stacks) with ML at VDD, and the state that gives it."""
    vdd = condition.vdd
    found = {}
    for stored, key in matched_states():
        o1, o2 = CODES[stored]
        s1, s2 = CODES[key]
        stacks = ((not s2, o1), (s1, not o2))  # A: SLB2 over O1, B: SL1 over O2B
        total = 0.0
        for search_on, data_on in stacks:
            total += devices.stack_leak(condition, sizes.w_search, sizes.w_data, bool(search_on), bool(data_on), vdd)
        found[f"stored {stored}, key {key}"] = float(total)
    state = worst(found, "max")
    return found[state], state


def latch_levels(devices, condition, sizes, points=61):
    """Transfer curve of one latch inverter from the lookup, as (input, output) arrays."""
    vdd = condition.vdd
    vin = np.linspace(0.0, vdd, points)[:, None]
    vout = np.linspace(0.0, vdd, 4 * points + 1)[None, :]
    pull_down = devices.current(NMOS, condition, sizes.w_pulldown, L_LATCH, vin, vout)
    pull_up = devices.current(PMOS, condition, sizes.w_pullup, L_LATCH, vdd - vin, vdd - vout)
    outputs = np.broadcast_to(vout, pull_up.shape)
    return vin[:, 0], crossing((pull_up - pull_down).T, outputs.T)


def latch_hold_snm(devices, condition, sizes):
    forced, read = latch_levels(devices, condition, sizes)
    transfer = curve(forced, read)
    try:
        return hold_snm(transfer, transfer, condition.vdd).minimum
    except SnmError as error:
        raise SizingError(f"hold SNM at {condition.name}: {error}") from error


def write_level(devices, condition, sizes):
    """Storage node held low by the access device against the pull-up, as a share of VDD."""
    vdd = condition.vdd
    node = np.linspace(0.0, vdd, 601)
    access = devices.current(NMOS, condition, sizes.w_access, L_LATCH, vdd, node)
    pull_up = devices.current(PMOS, condition, sizes.w_pullup, L_LATCH, vdd, vdd - node)
    index = int(np.argmax(access >= pull_up))
    if access[index] < pull_up[index]:
        return 1.0
    return float(node[index] / vdd)


@dataclass
class Figures:
    c_ml: float
    c_mid: float
    c_sl: float
    c_foot: float
    i_on: float
    i_keeper: float
    i_discharge: float
    i_leak: float
    leak_state: str
    ratio: float
    delay: float
    slack: float
    line_edge: float
    sense_enable: float
    shortfall: float
    precharge_time: float
    offset_3sigma: float
    margins: dict  # scheme -> {"mismatch", "match", "match_key10"} in V
    energy_inputs: object
    energy_per_bit: dict = None

    def with_energy(self):
        self.energy_per_bit = {scheme: energy.search_energy(scheme, self.energy_inputs)["per_bit"]
                               for scheme in energy.SCHEMES}
        return self


def evaluate(devices, comparator, spec, condition, sizes, wiring):
    vdd = condition.vdd
    bits, words = spec.bits, spec.words

    # CAPACITANCE OF ONE MATCH LINE
    c_drain_search = devices.cdd(NMOS, condition, sizes.w_search, L_STACK, 0.0, vdd)
    c_mid = (devices.cdd(NMOS, condition, sizes.w_data, L_STACK, 0.0, 0.0)
             + devices.cdd(NMOS, condition, sizes.w_search, L_STACK, vdd, 0.0))
    c_wire = wiring.ml
    c_precharge = devices.cdd(PMOS, condition, sizes.w_precharge, L_PRECHARGE, 0.0, 0.0)
    c_keeper = devices.cdd(PMOS, condition, sizes.w_keeper, sizes.l_keeper, vdd, 0.0)
    c_input = comparator.input_capacitance(sizes.w_pair, sizes.l_pair)
    c_ml = bits * (2 * c_drain_search + c_mid + c_wire) + c_precharge + c_keeper + c_input

    # CURRENTS
    i_on = float(devices.stack_on(condition, sizes.w_search, sizes.w_data, vdd)[0])
    swing = (1 - sizes.k) * vdd
    i_keeper = devices.current(PMOS, condition, sizes.w_keeper, sizes.l_keeper, vdd, swing)
    i_discharge = i_on - i_keeper
    if i_discharge <= 0:
        raise SizingError(f"keeper stronger than the stack at {condition.name}")
    i_leak, leak_state = cell_leakage(devices, condition, sizes)
    ratio = (i_on + (bits - 1) * i_leak) / (bits * i_leak)

    # TIMING FROM THE RISING CLK EDGE
    # timing reads the periphery's widths, and the periphery reads this module, so it is imported here.
    from didcam.size import timing
    half_period = spec.search_period_ns * 1e-9 / 2
    t_sense = comparator.delay(sizes.w_pair, sizes.l_pair) * devices.gate_scale(condition)
    try:
        path = timing.search_timing(spec, devices, condition, sizes, comparator, wiring, c_ml, t_sense)
    except timing.TimingError as error:
        raise SizingError(str(error)) from None
    delay = path["settled"] - path["line_edge"]
    slack = half_period - path["settled"]
    # The precharge runs from PREB falling, after CLK falls or after SAE where that comes later, until
    # PREB rises in the next cycle.
    shortfall = timing.precharge_shortfall(devices, condition, sizes.w_precharge, c_ml,
                                           path["precharge_end"] - path["precharge_start"])
    precharge_time = c_ml * 0.95 * vdd / devices.mean_pull_up(condition, sizes.w_precharge, L_PRECHARGE)

    # SENSE MARGINS
    # The comparator's kickback as SAE rises lifts both MLs, a one-bit-mismatch ML towards VREF.
    offset = comparator.offset_3sigma(sizes.w_pair, sizes.l_pair, words, C_DECOUPLING)
    kick = comparator.kickback(sizes.w_pair, sizes.l_pair) / c_ml
    mismatch_margin = sizes.k * vdd - path["mismatch_level"] - kick
    vth = devices.get(("vth",), NMOS, condition, sizes.w_search, L_STACK, vdd, 0.0)["vth"]
    share = c_mid * max(vdd - vth, 0.0)
    # The rising search line couples onto ML through the search device's overlap and the wiring, and
    # the device's channel, as it forms, draws charge from ML and the mid node, half from each side.
    coupling = (devices.cgd(NMOS, condition, sizes.w_search, L_STACK, 0.0, vdd) + wiring.search_to_ml) * vdd
    channel = (devices.cgg(NMOS, condition, sizes.w_search, L_STACK, vdd, 0.0)
               - devices.cgg(NMOS, condition, sizes.w_search, L_STACK, 0.0, 0.0))
    coupling += CHANNEL_SHARE * float(channel) * max(vdd - vth, 0.0)
    leak_droop = bits * i_leak * delay / c_ml
    match_margin = swing - bits * (share - coupling) / c_ml - kick - leak_droop - shortfall
    match_margin_key10 = swing - 2 * bits * (share - coupling) / c_ml - kick - leak_droop - shortfall

    # SEARCH LINE AND FOOT
    c_sl = words * (devices.cgg(NMOS, condition, sizes.w_search, L_STACK, vdd, vdd) + wiring.search_line)
    c_foot = bits * (2 * devices.cdd(NMOS, condition, sizes.w_data, L_STACK, 0.0, 0.0) + wiring.foot)

    # ENERGY PER SCHEME
    race_time = max(DELAY_TARGET - (path["sense_enable"] - path["line_edge"]) - t_sense, 1e-12)
    inputs = energy.EnergyInputs(
        words=words, bits=bits, vdd=vdd, period=spec.search_period_ns * 1e-9, c_ml=c_ml, c_sl=c_sl,
        c_foot=c_foot, c_foot_switch=C_FOOT_SWITCH, e_decision=comparator.energy(sizes.w_pair, sizes.l_pair, vdd),
        c_latch=C_LATCH, c_clock=C_CLOCK, c_replica=c_ml, r_divider=R_DIVIDER, k=sizes.k,
        i_race=min(sizes.k * vdd + offset + SENSE_EXTRA, vdd) * c_ml / race_time, t_eval=race_time,
        c_input_latch=C_INPUT_LATCH)
    # SCHEME MARGINS
    # foot_sharing: a missing ML stops at the shared level. current_race: the matching ML must climb
    # past VREF by SAE, and a one-bit mismatch must hold ML below VREF against the race source.
    foot_level = energy.foot_sharing_level(inputs)
    race_rise = min(inputs.i_race * race_time / c_ml, vdd)
    race_hold = devices.stack_level(condition, sizes.w_search, sizes.w_data, inputs.i_race)
    margins = {
        "full_swing": {"mismatch": mismatch_margin, "match": match_margin, "match_key10": match_margin_key10},
        "foot_sharing": {"mismatch": min(mismatch_margin, sizes.k * vdd - foot_level), "match": match_margin,
                         "match_key10": match_margin_key10},
        "current_race": {"mismatch": sizes.k * vdd - race_hold, "match": race_rise - sizes.k * vdd - kick,
                         "match_key10": race_rise - sizes.k * vdd - kick},
    }
    return Figures(c_ml, c_mid, c_sl, c_foot, i_on, i_keeper, i_discharge, i_leak, leak_state, ratio, delay, slack,
                   path["line_edge"], path["sense_enable"], shortfall, precharge_time, offset, margins, inputs)


VIOLATION_NAMES = ("delay", "slack", "ratio", "offset", "mismatch_margin", "match_margin", "match_margin_key10",
                   "precharge")


def violations(figures, spec, scheme):
    """How far each design margin is missed at one condition (empty when all are met)."""
    need = figures.offset_3sigma + SENSE_EXTRA
    margins = figures.margins[scheme]
    half_period = spec.search_period_ns * 1e-9 / 2
    checks = {
        "delay": (figures.delay - DELAY_TARGET) / DELAY_TARGET,
        "slack": (SLACK_TARGET - figures.slack) / half_period,
        "ratio": (RATIO_TARGET - figures.ratio) / RATIO_TARGET,
        "offset": (figures.offset_3sigma - OFFSET_TARGET) / OFFSET_TARGET,
        "mismatch_margin": (need - margins["mismatch"]) / need,
        "match_margin": (need - margins["match"]) / need,
        "match_margin_key10": (need - margins["match_key10"]) / need,
        "precharge": (figures.shortfall - SHORTFALL_TARGET) / SHORTFALL_TARGET,
    }
    return {name: value for name, value in checks.items() if value > 0}


def limit_misses(figures, scheme):
    """How far each specification limit is missed at one condition, as a fraction (empty when all are met)."""
    missed = {}
    for name, (quantity, sense, limit) in LIMITS.items():
        value = figure(figures, quantity, scheme)
        if not math.isfinite(value):
            raise SizingError(f"{quantity} is not a finite number")
        miss = (value - limit) / limit if sense == "max" else (limit - value) / limit
        if miss > 0:
            missed[name] = miss
    return missed


def rank(limits, margins, energy_per_bit, reachable=VIOLATION_NAMES):
    """Sort key of a candidate: summed limit misses, then summed margin misses, then typical energy.

    Only the margins named in reachable are summed. The key is compared as a tuple, so no margin
    miss, however large, can outweigh a limit miss.
    """
    for name, value in [*limits.items(), *margins.items(), ("energy_per_bit", energy_per_bit)]:
        if not math.isfinite(value):
            raise SizingError(f"{name} is not a finite number")
    return (sum(limits.values()), sum(value for name, value in margins.items() if name in reachable), energy_per_bit)


def misses(results, spec, scheme):
    """Largest miss of each specification limit and of each sizer margin over the conditions."""
    limits, margins = {}, {}
    for figures in results.values():
        for name, value in limit_misses(figures, scheme).items():
            limits[name] = max(limits.get(name, 0.0), value)
        for name, value in violations(figures, spec, scheme).items():
            margins[name] = max(margins.get(name, 0.0), value)
    return limits, margins


def appraise(spec, devices, comparator, wiring, sizes, scheme):
    """Figures at every condition, with energy, and the misses of one given design."""
    results = {c.name: evaluate(devices, comparator, spec, c, sizes, wiring).with_energy() for c in conditions(spec)}
    limits, margins = misses(results, spec, scheme)
    return results, limits, margins


# RULES FOR THE PARTS THAT DO NOT TRADE ENERGY
def choose_latch(devices, spec, say):
    low = [c for c in conditions(spec) if c.vdd == spec.vdd.min]
    options = []
    for pulldown, access in itertools.product(LATCH_WIDTHS, LATCH_WIDTHS):
        sizes = Sizes(w_pulldown=pulldown, w_access=access)
        snm = {c.name: latch_hold_snm(devices, c, sizes) for c in low}
        write = {c.name: write_level(devices, c, sizes) for c in conditions(spec)}
        met = min(snm.values()) >= HOLD_SNM_TARGET and max(write.values()) <= WRITE_LEVEL
        options.append((met, pulldown + access, pulldown, access, snm, write))
        say(f"latch pull-down {pulldown} um, access {access} um: hold SNM at least "
            f"{1e3 * min(snm.values()):.0f} mV, write level at most {max(write.values()):.2f} VDD")
    feasible = [option for option in options if option[0]]
    if not feasible:
        raise SizingError("no latch candidate meets the hold SNM and write targets")
    _, _, pulldown, access, snm, write = min(feasible, key=lambda option: option[1])
    return pulldown, access, snm, write


def choose_keeper(devices, spec, sizes):
    """Longest keeper that still supplies the all-match leakage at a small droop."""
    for length in reversed(L_KEEPER):
        trial = replace(sizes, l_keeper=length)
        held = True
        for condition in conditions(spec):
            leak, _ = cell_leakage(devices, condition, trial)
            supply = devices.current(PMOS, condition, W_KEEPER, length, condition.vdd, KEEPER_DROOP)
            if supply < spec.bits * leak:
                held = False
                break
        if held:
            return length
    raise SizingError("no keeper length supplies the all-match leakage")


def size(spec, devices, comparator, wiring, say=print):
    """Sizes and figures at every condition, with the energy optimised for each sensing scheme."""
    every = conditions(spec)
    say(f"{spec.name}: {len(every)} conditions")

    pulldown, access, snm, write = choose_latch(devices, spec, say)
    base = Sizes(w_pulldown=pulldown, w_access=access)
    base = replace(base, l_keeper=choose_keeper(devices, spec, base))
    say(f"keeper {W_KEEPER}/{base.l_keeper} um")

    # The input pair is taken from the sizes that meet the offset target, where any does: a pair past
    # it would be drawn at an offset that a 40-sample estimate reads above the limit too often.
    pairs = comparator.pair_sizes()
    within = [pair for pair in pairs if comparator.offset_3sigma(*pair, spec.words, C_DECOUPLING) <= OFFSET_TARGET]
    pairs = within or pairs
    grid = (len(W_STACK), len(pairs), len(K_VALUES))
    typical = every[0].name

    def design(index, w_precharge):
        return replace(base, w_search=W_STACK[index[0]], w_data=W_STACK[index[0]], w_pair=pairs[index[1]][0],
                       l_pair=pairs[index[1]][1],
                       k=K_VALUES[index[2]], w_precharge=w_precharge)

    evaluated = {}

    def assess(sizes, scheme):
        if sizes not in evaluated:
            evaluated[sizes] = {c.name: evaluate(devices, comparator, spec, c, sizes, wiring) for c in every}
        results = evaluated[sizes]
        return (results, *misses(results, spec, scheme))

    def search(scheme, w_precharge):
        """Best design of the grid by rank. A margin that no design on the grid meets is left out of
        the margin sum, so it cannot pull the search away from the margins that can be met."""
        points = itertools.product(*(range(count) for count in grid))
        assessed = {index: assess(design(index, w_precharge), scheme) for index in points}
        reachable = {name for _, _, margins in assessed.values() for name in VIOLATION_NAMES if name not in margins}

        def key(index):
            results, limits, margins = assessed[index]
            per_bit = energy.search_energy(scheme, results[typical].energy_inputs)["per_bit"]
            return rank(limits, margins, per_bit, reachable)

        return min(assessed, key=key)

    def precharge_for(index, scheme):
        """Narrowest precharge device that meets its share of the low phase for this design."""
        for w_precharge in W_PRECHARGE:
            _, _, margins = assess(design(index, w_precharge), scheme)
            if "precharge" not in margins:
                return w_precharge
        return W_PRECHARGE[-1]

    # The energy row is held at the typical corner, so the search minimises it there.
    chosen = {}
    for scheme in energy.SCHEMES:
        say(f"{scheme}: searching {np.prod(grid)} designs")
        index = search(scheme, W_PRECHARGE[1])
        w_precharge = precharge_for(index, scheme)
        index = search(scheme, w_precharge)
        sizes = design(index, precharge_for(index, scheme))
        results, limits, margins = assess(sizes, scheme)
        for figures in results.values():
            if figures.energy_per_bit is None:
                figures.with_energy()
        chosen[scheme] = (sizes, results, limits, margins)
        say(f"{scheme}: {1e15 * results[typical].energy_per_bit[scheme]:.2f} fJ/bit at {typical}, "
            f"limits {'met' if not limits else 'missed: ' + ', '.join(sorted(limits))}, "
            f"margins {'met' if not margins else 'missed: ' + ', '.join(sorted(margins))}")
    return {"latch_snm": snm, "latch_write": write, "schemes": chosen}


SENSES = {"c_ml": "max", "i_on": "min", "i_discharge": "min", "i_leak": "max", "ratio": "min",
          "delay": "max", "slack": "min", "shortfall": "max", "precharge_time": "max", "offset_3sigma": "max", "mismatch_margin": "min",
          "match_margin": "min", "match_margin_key10": "min", "energy_per_bit": "max"}


MARGIN_NAMES = {"mismatch_margin": "mismatch", "match_margin": "match", "match_margin_key10": "match_key10"}


def figure(figures, name, scheme):
    if name in MARGIN_NAMES:
        return figures.margins[scheme][MARGIN_NAMES[name]]
    if name == "energy_per_bit":
        return figures.energy_per_bit[scheme]
    return getattr(figures, name)


def summarise(figures_by_condition, scheme):
    """Worst value of each figure over the conditions, each in its own sense, with the condition."""
    summary = {}
    for name, sense in SENSES.items():
        values = {condition: figure(figures, name, scheme) for condition, figures in figures_by_condition.items()}
        where = worst(values, sense)
        summary[name] = {"value": values[where], "condition": where, "sense": sense}
    return summary
