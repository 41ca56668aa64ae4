import math
import numbers
from dataclasses import dataclass, fields

SCHEMES = ("full_swing", "foot_sharing", "current_race")
STREAMS = ("random", "complement")
TERMS = ("match_lines", "search_lines", "input_latches", "comparators", "latches", "clocks", "replica", "feet",
         "vref_divider", "race")

# Share of the columns whose key bit changes from one search to the next
CHANGING = {"random": 0.5, "complement": 1.0}

POSITIVE = ("vdd", "period", "c_ml", "r_divider")
NON_NEGATIVE = ("c_sl", "c_foot", "c_foot_switch", "e_decision", "c_latch", "c_clock", "c_replica", "i_race",
                "t_eval", "c_sl_driver", "c_input_latch", "c_keeper")


class EnergyError(ValueError):
    pass


@dataclass(frozen=True)
class EnergyInputs:
    words: int
    bits: int
    vdd: float  # V
    period: float  # s, one search cycle
    c_ml: float  # F, one match line with everything on it
    c_sl: float  # F, one search line
    c_foot: float  # F, one row's CFOOT node
    c_foot_switch: float  # F, gate and wire of one row's foot switch
    e_decision: float  # J, one comparator decision
    c_latch: float  # F, switched in one output latch
    c_clock: float  # F, all clock nets
    c_replica: float  # F, replica match line
    r_divider: float  # ohm, VREF divider end to end
    k: float  # VREF / VDD
    i_race: float  # A, race source of one row
    t_eval: float  # s, race source on
    c_sl_driver: float = 0.0  # F, switched in the driver of one bit's search lines
    c_input_latch: float = 0.0  # F, switched in every input latch and its clock
    c_keeper: float = 0.0  # F, keeper inverter of one word that misses

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in ("words", "bits"):
                if not isinstance(value, numbers.Integral) or isinstance(value, bool):
                    _refuse(field.name, value, "an integer of at least 1")
                if value < 1:
                    _refuse(field.name, value, "at least 1")
                continue
            if not isinstance(value, numbers.Real) or isinstance(value, bool):
                _refuse(field.name, value, "a finite number")
            if not math.isfinite(value):
                _refuse(field.name, value, "a finite number")

        for name in POSITIVE:
            if not getattr(self, name) > 0:
                _refuse(name, getattr(self, name), "more than 0")
        for name in NON_NEGATIVE:
            if not getattr(self, name) >= 0:
                _refuse(name, getattr(self, name), "0 or more")
        if not 0 < self.k < 1:
            _refuse("k", self.k, "more than 0 and less than 1")
        if self.t_eval > self.period:
            _refuse("t_eval", self.t_eval, f"at most the period of {self.period:.6g} s")


def _refuse(name, value, allowed):
    if isinstance(value, numbers.Real) and not isinstance(value, bool):
        shown = f"{value:g}"
    else:
        shown = repr(value)
    raise EnergyError(f"{name} = {shown}: allowed {allowed}")


def foot_sharing_level(inputs):
    """Level in V at which a missing match line settles after sharing its charge with CFOOT."""
    _check_inputs(inputs)
    return inputs.vdd * inputs.c_ml / (inputs.c_ml + inputs.c_foot)


def search_energy(scheme, inputs, stream="random"):
    """Supply energy of one search in J, term by term, with the total and the total per bit."""
    if scheme not in SCHEMES:
        raise EnergyError(f"scheme {scheme!r} is unknown, allowed {', '.join(SCHEMES)}")
    if stream not in STREAMS:
        raise EnergyError(f"stream {stream!r} is unknown, allowed {', '.join(STREAMS)}")
    _check_inputs(inputs)

    vdd = inputs.vdd
    square = vdd * vdd
    misses = inputs.words - 1
    race = inputs.i_race * vdd * inputs.t_eval
    terms = dict.fromkeys(TERMS, 0.0)

    # MATCH LINES
    if scheme == "full_swing":
        terms["match_lines"] = misses * (inputs.c_ml + inputs.c_keeper) * square
    elif scheme == "foot_sharing":
        shared = inputs.c_ml * inputs.c_foot / (inputs.c_ml + inputs.c_foot)
        terms["match_lines"] = misses * (shared + inputs.c_keeper) * square
    else:
        # The source stops delivering charge once the line reaches VDD.
        terms["match_lines"] = vdd * min(inputs.i_race * inputs.t_eval, inputs.c_ml * vdd)

    # SEARCH LINES
    if scheme == "current_race":
        terms["search_lines"] = CHANGING[stream] * inputs.bits * (inputs.c_sl + inputs.c_sl_driver) * square
    else:
        terms["search_lines"] = inputs.bits * (inputs.c_sl + inputs.c_sl_driver) * square

    # PERIPHERY
    terms["input_latches"] = inputs.c_input_latch * square
    terms["comparators"] = inputs.words * inputs.e_decision
    terms["latches"] = inputs.words * inputs.c_latch * square
    terms["clocks"] = inputs.c_clock * square
    terms["vref_divider"] = square / inputs.r_divider * inputs.period

    # SCHEME EXTRAS
    if scheme == "current_race":
        terms["replica"] = race
        terms["race"] = misses * race
    else:
        terms["replica"] = inputs.c_replica * square
    if scheme == "foot_sharing":
        terms["feet"] = inputs.words * inputs.c_foot_switch * square

    total = sum(terms.values())
    terms["total"] = total
    terms["per_bit"] = total / (inputs.words * inputs.bits)
    return terms


def _check_inputs(inputs):
    if not isinstance(inputs, EnergyInputs):
        raise EnergyError(f"inputs must be an EnergyInputs record, not {type(inputs).__name__}")
