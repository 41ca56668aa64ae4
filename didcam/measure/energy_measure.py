import json
import math
from pathlib import Path

import numpy as np

from didcam.measure.search_measure import LOGIC_HIGH, LOGIC_LOW, SAMPLE_BEFORE_EDGE, SearchError, probe
from didcam.stimulus.search_vectors import CODES, matches

STREAMS = ("random", "complement")


class EnergyError(SearchError):
    pass


# INPUTS
def load_plan(path):
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: no energy plan")
    try:
        found = json.loads(path.read_text())
    except ValueError as error:
        raise EnergyError(f"{path}: not JSON ({error})") from None
    try:
        words, bits = found["words"], found["bits"]
        stored, keys, windows = found["stored"], found["keys"], found["windows"]
        for key in ("period_ns", "first_edge_ns"):
            found[key] + 0
        spans = [windows[stream] for stream in STREAMS]
    except (KeyError, TypeError):
        raise EnergyError(f"{path}: not an energy plan of didcam compile") from None
    if len(stored) != words or any(len(word) != bits or set(word) - set(CODES) for word in stored):
        raise EnergyError(f"{path}: stored words are not {words} codes of {bits} bits")
    if not keys or any(len(key) != bits or set(key) - set("01") for key in keys):
        raise EnergyError(f"{path}: keys are not binary codes of {bits} bits")
    for first, stop in spans:
        if not (isinstance(first, int) and isinstance(stop, int) and 1 <= first < stop <= len(keys)):
            raise EnergyError(f"{path}: search window {first!r} to {stop!r} is not within the {len(keys)} searches")
    return found


# MEASUREMENT
def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], with both ends interpolated."""
    if not (time[0] <= start < stop <= time[-1]):
        raise EnergyError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run "
                          f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate((np.interp([start], time, values), values[inside], np.interp([stop], time, values)))
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2))


def window(plan, stream):
    """Start and end (s) of a stream's searches, each from the clock's fall ahead of its precharge to
    the fall that ends its evaluation."""
    first, stop = plan["windows"][stream]
    period, edge = plan["period_ns"] * 1e-9, plan["first_edge_ns"] * 1e-9
    return edge + period * first - period / 2, edge + period * stop - period / 2


def check_searches(plan, waves, vdd):
    """Every MATCH read before the next rising edge, held to the plan. A wrong or undecided output
    fails the run, because its energy would not be that of the stated searches."""
    time = probe(waves, "time")
    period = plan["period_ns"] * 1e-9
    for search, key in enumerate(plan["keys"]):
        edge = plan["first_edge_ns"] * 1e-9 + period * search
        read = edge + period - SAMPLE_BEFORE_EDGE
        if read > time[-1]:
            raise EnergyError(f"the run ends at {time[-1] * 1e9:.3f} ns, before search {search} is read")
        for word, value in enumerate(plan["stored"]):
            level = float(np.interp(read, time, probe(waves, f"match{word}"))) / vdd
            found = True if level > LOGIC_HIGH else False if level < LOGIC_LOW else None
            if found != matches(value, key):
                raise EnergyError(f"search {search}: word {word} reads {found}, the plan gives {matches(value, key)}")


def measure(plan, waves, vdd, sources=("vsupply",)):
    """Supply energy (fJ) per search and bit of each stream, in total and from each source."""
    if not (isinstance(vdd, (int, float)) and 0.5 < vdd < 2.0):
        raise EnergyError(f"supply {vdd!r} V is not a plausible VDD")
    check_searches(plan, waves, vdd)
    time = probe(waves, "time")
    cells = plan["words"] * plan["bits"]
    figures = {}
    for stream in STREAMS:
        start, stop = window(plan, stream)
        first, last = plan["windows"][stream]
        searches = last - first
        parts = {}
        for source in sources:
            # A supply source carries its delivered current from its negative to its positive node.
            parts[source] = -vdd * integral(time, probe(waves, f"{source}#branch"), start, stop) / searches * 1e15
        total = sum(parts.values())
        if not math.isfinite(total) or total <= 0:
            raise EnergyError(f"the {stream} searches draw {total!r} fJ from the supply")
        figures[stream] = {"fj_per_search": total, "fj_per_bit": total / cells, "searches": searches,
                           "sources_fj_per_search": parts}
    return figures
