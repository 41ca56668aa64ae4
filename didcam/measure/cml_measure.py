import math
from dataclasses import dataclass

import numpy as np

from didcam.measure.energy_measure import integral
from didcam.measure.search_measure import SearchError, probe, read_waveforms

SETTLE_SHARE = 0.01  # unsettled charge at most this share of the step's charge
LEAST_SAMPLES = 3  # inside each DC window
FACTOR = 1.2  # simulated over predicted C_ML, either way


class CapacitanceError(SearchError):
    pass


@dataclass(frozen=True)
class Step:
    capacitance: float  # F
    charge: float  # C, DC currents taken out
    before: float  # A, DC current ahead of the step
    after: float  # A, DC current at the end of the record


def read_current(path, name):
    """Time and one current column of a wrdata file."""
    try:
        waves = read_waveforms(path)
        return probe(waves, "time"), probe(waves, name)
    except SearchError as error:
        raise CapacitanceError(str(error)) from None


def _level(time, current, start, stop):
    """Mean and spread of the current over [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < LEAST_SAMPLES:
        raise CapacitanceError(f"fewer than {LEAST_SAMPLES} samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    values = np.concatenate((np.interp([start, stop], time, current), current[inside]))
    return integral(time, current, start, stop) / (stop - start), float(values.max() - values.min())


def step_capacitance(time, current, start, stop, step, hold, tolerance=SETTLE_SHARE):
    """Capacitance of a node from the charge its source delivers while it steps by step volts.

    The source ramps from start to stop. The DC current is read over hold ahead of start and over the
    last hold of the record, and taken out with a linear change across the ramp, as a resistive load
    such as a keeper draws. The record is refused when either DC window drifts by so much that,
    over the time from start to the end, it could carry more than tolerance of the step's charge.
    """
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise CapacitanceError("time and current are not two equal rows of samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and np.all(np.diff(time) > 0)):
        raise CapacitanceError("time does not rise or a value is not finite")
    if not (math.isfinite(step) and step != 0 and hold > 0 and start < stop):
        raise CapacitanceError(f"step of {step!r} V from {start!r} to {stop!r} s with hold {hold!r} s is not a step")
    end = float(time[-1])
    if start - hold < time[0] or stop > end - hold:
        raise CapacitanceError(f"the record ({time[0] * 1e9:.3f} to {end * 1e9:.3f} ns) does not hold {hold * 1e9:.3f} ns "
                               f"of DC on both sides of the step ({start * 1e9:.3f} to {stop * 1e9:.3f} ns)")

    # DC BEFORE AND AFTER
    before, drift_before = _level(time, current, start - hold, start)
    after, drift_after = _level(time, current, end - hold, end)

    # CHARGE
    delivered = integral(time, current, start, end)
    charge = delivered - (before + after) / 2 * (stop - start) - after * (end - stop)

    # SETTLING
    unsettled = max(drift_before, drift_after) * (end - start)
    if unsettled > tolerance * abs(charge):
        raise CapacitanceError(f"the current has not settled: it drifts by {max(drift_before, drift_after):.4g} A "
                               f"in a DC window, up to {unsettled:.4g} C against {abs(charge):.4g} C of the step "
                               f"(at most {tolerance:.0%})")
    capacitance = charge / step
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise CapacitanceError(f"{charge:.4g} C for a step of {step:g} V is no capacitance")
    return Step(capacitance, charge, before, after)


def agreement(simulated, predicted, factor=FACTOR):
    """Larger of simulated over predicted and its inverse; above factor fails."""
    for name, value in (("simulated", simulated), ("predicted", predicted)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CapacitanceError(f"{name} C_ML {value!r} is not a positive number")
    found = max(simulated / predicted, predicted / simulated)
    if found > factor:
        raise CapacitanceError(f"simulated {1e15 * simulated:.2f} fF and predicted {1e15 * predicted:.2f} fF differ by "
                               f"a factor of {found:.3f}, more than {factor}")
    return found
