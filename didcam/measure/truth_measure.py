import json
from pathlib import Path

import numpy as np

from didcam.measure.search_measure import LOGIC_HIGH, LOGIC_LOW, SAMPLE_BEFORE_EDGE, SearchError, probe
from didcam.stimulus.search_vectors import CODES, matches
from didcam.stimulus.truth_vectors import PHASES

FIELDS = ("phase", "we", "wsel", "din", "key")  # of every cycle


class TruthError(SearchError):
    pass


# PLAN
def load_plan(path):
    path = Path(path)
    if not path.is_file():
        raise TruthError(f"{path}: no truth plan")
    try:
        found = json.loads(path.read_text())
    except ValueError as error:
        raise TruthError(f"{path}: not JSON ({error})") from None
    try:
        words, bits = found["words"], found["bits"]
        initial, cycles = found["initial"], found["cycles"]
        for key in ("period_ns", "first_edge_ns"):
            found[key] + 0
        if not cycles or any(name not in cycle for cycle in cycles for name in FIELDS):
            raise TypeError
    except (KeyError, TypeError):
        raise TruthError(f"{path}: not a truth plan of didcam compile") from None
    if len(initial) != words or any(not _codes(word, bits) for word in initial):
        raise TruthError(f"{path}: starting contents are not {words} codes of {bits} bits")
    for index, cycle in enumerate(cycles):
        _check(cycle, words, bits, f"{path}, cycle {index}")
    for phase in PHASES:
        if not any(cycle["phase"] == phase and not cycle["we"] for cycle in cycles):
            raise TruthError(f"{path}: no search in phase {phase}")
    return found


def _codes(text, bits):
    return isinstance(text, str) and len(text) == bits and not set(text) - set(CODES)


def _check(cycle, words, bits, where):
    if cycle["phase"] not in PHASES:
        raise TruthError(f"{where}: phase {cycle['phase']!r} is not one of {', '.join(PHASES)}")
    if cycle["we"] not in (0, 1) or isinstance(cycle["we"], bool):
        raise TruthError(f"{where}: WE is {cycle['we']!r}, not 0 or 1")
    wsel = cycle["wsel"]
    if not isinstance(wsel, str) or len(wsel) != words or set(wsel) - set("01"):
        raise TruthError(f"{where}: WSEL is not {words} levels of 0 or 1")
    if not _codes(cycle["din"], bits) or not _codes(cycle["key"], bits):
        raise TruthError(f"{where}: DIN or KEY is not {bits} codes")
    selected = wsel.count("1")
    if cycle["we"] and selected != 1:
        raise TruthError(f"{where}: a write with {selected} WSEL high, not exactly one")
    if not cycle["we"] and selected:
        raise TruthError(f"{where}: a search with {selected} WSEL high")


# MEASUREMENT
def measure(plan, waves, vdd):
    """Misses of each phase: every MATCH of every search against the contents the writes left."""
    if not (isinstance(vdd, (int, float)) and 0.5 < vdd < 2.0):
        raise TruthError(f"supply {vdd!r} V is not a plausible VDD")
    time = probe(waves, "time")
    outputs = [probe(waves, f"match{word}") for word in range(plan["words"])]
    cycles = plan["cycles"]
    period = plan["period_ns"] * 1e-9
    first = plan["first_edge_ns"] * 1e-9
    if time[-1] < first + len(cycles) * period - SAMPLE_BEFORE_EDGE:
        raise TruthError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last cycle is read")

    contents = list(plan["initial"])
    misses = dict.fromkeys(PHASES, 0)
    wrong = []
    for index, cycle in enumerate(cycles):
        if cycle["we"]:
            contents[cycle["wsel"].index("1")] = cycle["din"]
            continue

        # MATCH, READ JUST BEFORE THE NEXT EDGE
        sample = first + (index + 1) * period - SAMPLE_BEFORE_EDGE
        for word, output in enumerate(outputs):
            level = float(np.interp(sample, time, output)) / vdd
            found = True if level > LOGIC_HIGH else False if level < LOGIC_LOW else None
            expected = matches(contents[word], cycle["key"])
            if found != expected:
                misses[cycle["phase"]] += 1
                wrong.append({"cycle": index, "phase": cycle["phase"], "word": word, "stored": contents[word],
                              "key": cycle["key"], "expected": expected, "level": level})
    return {"misses": misses["truth"], "pattern_misses": misses["pattern"], "wrong": wrong}
