import json
from pathlib import Path

import numpy as np

from didcam.measure.search_measure import LOGIC_HIGH, LOGIC_LOW, SAMPLE_BEFORE_EDGE, SearchError, probe
from didcam.stimulus.search_vectors import CODES, matches


class RandomError(SearchError):
    pass


# PLAN
def load_plan(path):
    path = Path(path)
    if not path.is_file():
        raise RandomError(f"{path}: no random plan")
    try:
        found = json.loads(path.read_text())
    except ValueError as error:
        raise RandomError(f"{path}: not JSON ({error})") from None
    try:
        words, bits = found["words"], found["bits"]
        stored, keys, warm_up = found["stored"], found["keys"], found["warm_up"]
        for key in ("period_ns", "first_edge_ns"):
            found[key] + 0
    except (KeyError, TypeError):
        raise RandomError(f"{path}: not a random plan of didcam compile") from None
    if len(stored) != words or any(not _codes(word, bits) for word in stored):
        raise RandomError(f"{path}: stored words are not {words} codes of {bits} bits")
    if not keys or any(not _codes(key, bits) for key in keys):
        raise RandomError(f"{path}: keys are not codes of {bits} bits")
    if not isinstance(warm_up, int) or isinstance(warm_up, bool) or not 0 <= warm_up < len(keys):
        raise RandomError(f"{path}: warm-up of {warm_up!r} searches leaves none of the {len(keys)} to judge")
    return found


def _codes(text, bits):
    return isinstance(text, str) and len(text) == bits and not set(text) - set(CODES)


# MEASUREMENT
def measure(plan, waves, vdd):
    """Every MATCH of every search after the warm-up, read SAMPLE_BEFORE_EDGE ahead of the next rising
    edge and held to the equation. An output between LOGIC_LOW and LOGIC_HIGH is undecided and
    counts as wrong."""
    if not (isinstance(vdd, (int, float)) and 0.5 < vdd < 2.0):
        raise RandomError(f"supply {vdd!r} V is not a plausible VDD")
    time = probe(waves, "time")
    outputs = [probe(waves, f"match{word}") for word in range(plan["words"])]
    keys = plan["keys"]
    period = plan["period_ns"] * 1e-9
    first = plan["first_edge_ns"] * 1e-9
    if time[-1] < first + len(keys) * period - SAMPLE_BEFORE_EDGE:
        raise RandomError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last search is read")

    wrong = []
    answers = 0
    for search in range(plan["warm_up"], len(keys)):
        sample = first + (search + 1) * period - SAMPLE_BEFORE_EDGE
        for word, (stored, output) in enumerate(zip(plan["stored"], outputs)):
            level = float(np.interp(sample, time, output)) / vdd
            found = True if level > LOGIC_HIGH else False if level < LOGIC_LOW else None
            expected = matches(stored, keys[search])
            answers += 1
            if found != expected:
                wrong.append({"search": search, "word": word, "stored": stored, "key": keys[search],
                              "expected": expected, "found": found, "level": level})
    return {"misses": len(wrong), "answers": answers, "wrong": wrong}
