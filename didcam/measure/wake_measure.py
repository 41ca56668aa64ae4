import json
from pathlib import Path

import numpy as np

from didcam.measure.search_measure import (LOGIC_HIGH, LOGIC_LOW, SAMPLE_BEFORE_EDGE, SearchError, crossing, least,
                                   one_bit, probe)
from didcam.stimulus.search_vectors import CODES, matches


def load_plan(path):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: no wake-up plan")
    try:
        found = json.loads(path.read_text())
    except ValueError as error:
        raise SearchError(f"{path}: not JSON ({error})") from None
    try:
        words, bits, stored, keys = found["words"], found["bits"], found["stored"], found["keys"]
        for key in ("period_ns", "first_edge_ns", "en_edge_ns", "wake_up_ns", "k"):
            found[key] + 0
    except (KeyError, TypeError):
        raise SearchError(f"{path}: not a wake-up plan of didcam compile") from None
    if len(stored) != words or any(len(word) != bits or set(word) - set(CODES) for word in stored):
        raise SearchError(f"{path}: stored words are not {words} codes of {bits} bits")
    if len(keys) != 1 or len(keys[0]) != bits or set(keys[0]) - set(CODES):
        raise SearchError(f"{path}: not one key of {bits} bits")
    return found


def measure(plan, waves, vdd):
    """Misses, VREF error and the two sense margins of the one search after wake-up."""
    if not (isinstance(vdd, (int, float)) and 0.5 < vdd < 2.0):
        raise SearchError(f"supply {vdd!r} V is not a plausible VDD")
    time = probe(waves, "time")
    half = vdd / 2
    edge = plan["first_edge_ns"] * 1e-9
    period = plan["period_ns"] * 1e-9
    key = plan["keys"][0]
    if time[-1] < edge + period - SAMPLE_BEFORE_EDGE:
        raise SearchError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the search is read")
    en = probe(waves, "en")
    if crossing(time, en, half, 0.0, True, edge) is None:
        raise SearchError("EN does not rise before the search")
    vref = probe(waves, "xdut.vref")
    enable = crossing(time, probe(waves, "xdut.sae"), half, edge, True, edge + period)
    if enable is None:
        raise SearchError("SAE does not rise in the search")

    misses = 0
    match_margins, miss_margins = {}, {}
    for word, value in enumerate(plan["stored"]):
        expected = matches(value, key)
        level = float(np.interp(edge + period - SAMPLE_BEFORE_EDGE, time, probe(waves, f"match{word}"))) / vdd
        found = True if level > LOGIC_HIGH else False if level < LOGIC_LOW else None
        misses += found != expected

        # MARGIN FROM SAE RISING UNTIL THE COMPARATOR'S OUTPUT CROSSES VDD/2
        outputs = np.minimum(probe(waves, f"xdut.xsa{word}.oml"), probe(waves, f"xdut.xsa{word}.oref"))
        decided = crossing(time, outputs, half, enable, False, edge + period)
        if decided is None:
            raise SearchError(f"the comparator of word {word} does not decide")
        ml = probe(waves, f"xdut.ml{word}")
        if expected:
            match_margins[word] = least(time, ml - vref, enable, decided)
        elif one_bit(value, key) is not None:
            miss_margins[word] = least(time, vref - ml, enable, decided)

    if not match_margins or not miss_margins:
        raise SearchError("the plan has no matching word or no one-bit miss")
    vref_error = float(np.interp(edge, time, vref)) - plan["k"] * vdd
    return {
        "misses": misses,
        "match_margin_mv": min(match_margins.values()) * 1e3,
        "miss_margin_mv": min(miss_margins.values()) * 1e3,
        "vref_error_mv": vref_error * 1e3,
        "vref_high_mv": max(vref_error, 0.0) * 1e3,
        "least": [min(match_margins, key=match_margins.get), min(miss_margins, key=miss_margins.get)],
    }
