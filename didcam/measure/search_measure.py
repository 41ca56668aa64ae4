import json
import math
import os
import re
from pathlib import Path

import numpy as np

from didcam.stimulus.search_vectors import CODES, matches, mismatches

LOGIC_HIGH = 0.8  # of VDD, for a MATCH that reads 1
LOGIC_LOW = 0.2
SAMPLE_BEFORE_EDGE = 0.05e-9  # s: MATCH is read this long before the next rising edge


class SearchError(ValueError):
    pass


# INPUTS
def load_plan(path):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: no search plan")
    try:
        found = json.loads(path.read_text())
    except ValueError as error:
        raise SearchError(f"{path}: not JSON ({error})") from None
    try:
        words, bits = found["words"], found["bits"]
        stored, keys = found["stored"], found["keys"]
        for key in ("period_ns", "first_edge_ns", "key10_word", "key10_search", "match_after_miss"):
            found[key] + 0
    except (KeyError, TypeError):
        raise SearchError(f"{path}: not a search plan of didcam compile") from None
    if len(stored) != words or any(len(word) != bits or set(word) - set(CODES) for word in stored):
        raise SearchError(f"{path}: stored words are not {words} codes of {bits} bits")
    if not keys or any(len(key) != bits or set(key) - set(CODES) for key in keys):
        raise SearchError(f"{path}: keys are not codes of {bits} bits")
    return found


def read_waveforms(path):
    """{name: values} of a wrdata file with vector names and one time column."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: no waveforms")
    lines = path.read_text().split("\n")
    names = [_plain(name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise SearchError(f"{path}: the first column is not time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(value) for value in line.split()]
        except ValueError:
            raise SearchError(f"{path}, line {number}: not a row of numbers") from None
        if len(row) != len(names):
            raise SearchError(f"{path}, line {number}: {len(row)} values under {len(names)} names")
        rows.append(row)
    if len(rows) < 2:
        raise SearchError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SearchError(f"{path}: time does not rise or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def _plain(name):
    """A probe's name as the schematic and the extracted netlist both give it: v(xdut.xsa0.oml) and
    v(xdut.xsa0_oml) are both xdut_xsa0_oml."""
    name = name.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return (match[1] if match else name).replace(".", "_")


# MEASUREMENT
def crossing(time, values, level, start, rising, stop=math.inf):
    """First time after start and before stop that values cross level in the given sense, or None."""
    above = values > level
    for index in range(max(int(np.searchsorted(time, start)), 1), len(time)):
        if time[index - 1] >= stop:
            return None
        if above[index] == rising and above[index - 1] != rising:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            found = time[index - 1] + share * (time[index] - time[index - 1])
            return found if found <= stop else None
    return None


def last_crossing(time, values, level, start, stop):
    """Last time in [start, stop] that values cross level in either sense, or None."""
    above = values > level
    for index in range(min(int(np.searchsorted(time, stop)), len(time) - 1), 0, -1):
        if time[index] <= start:
            return None
        if above[index] != above[index - 1]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            found = time[index - 1] + share * (time[index] - time[index - 1])
            if start <= found <= stop:
                return found
    return None


def least(time, values, start, stop):
    """Least of values over [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return float(min(ends.min(), values[inside].min() if inside.any() else math.inf))


def probe(waves, name):
    key = _plain(name)
    if key not in waves:
        raise SearchError(f"the waveforms have no {name}")
    return waves[key]


def one_bit(word, key):
    """Index of the only mismatching bit, or None where none or several mismatch."""
    found = [bit for bit, (stored, value) in enumerate(zip(word, key)) if mismatches(stored, value)]
    return found[0] if len(found) == 1 else None


def measure(plan, waves, vdd):
    """Misses, delay, slack to the falling CLK edge and sense margins of one run of the search bench."""
    if not (isinstance(vdd, (int, float)) and 0.5 < vdd < 2.0):
        raise SearchError(f"supply {vdd!r} V is not a plausible VDD")
    time = probe(waves, "time")
    half = vdd / 2
    period = plan["period_ns"] * 1e-9
    stored, keys = plan["stored"], plan["keys"]
    clk, sae, vref = probe(waves, "clk"), probe(waves, "xdut.sae"), probe(waves, "xdut.vref")
    key10 = (plan["key10_word"], plan["key10_search"])
    if time[-1] < plan["first_edge_ns"] * 1e-9 + len(keys) * period - SAMPLE_BEFORE_EDGE:
        raise SearchError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last search is read")

    expected, found = {}, {}
    misses, key10_misses = 0, 0
    match_margins, miss_margins, delays, slacks = {}, {}, {}, {}
    key10_margin = None
    for search, key in enumerate(keys):
        edge = (plan["first_edge_ns"] + plan["period_ns"] * search) * 1e-9
        enable = crossing(time, sae, half, edge, True, edge + period)
        if enable is None:
            raise SearchError(f"SAE does not rise in search {search}")
        falling = crossing(time, clk, half, edge, False, edge + period)
        if falling is None:
            raise SearchError(f"CLK does not fall in search {search}")
        settled = {}
        for word, value in enumerate(stored):
            match = probe(waves, f"match{word}")
            ml = probe(waves, f"xdut.ml{word}")
            expected[word, search] = matches(value, key)

            # MATCH, HELD UNTIL THE NEXT EDGE
            level = float(np.interp(edge + period - SAMPLE_BEFORE_EDGE, time, match)) / vdd
            found[word, search] = True if level > LOGIC_HIGH else False if level < LOGIC_LOW else None
            wrong = found[word, search] != expected[word, search]
            if (word, search) == key10:
                key10_misses += wrong
            else:
                misses += wrong

            # MARGIN FROM SAE RISING UNTIL THE COMPARATOR'S OUTPUT CROSSES VDD/2
            outputs = np.minimum(probe(waves, f"xdut.xsa{word}.oml"), probe(waves, f"xdut.xsa{word}.oref"))
            decided = crossing(time, outputs, half, enable, False, edge + period)
            if decided is None:
                raise SearchError(f"the comparator of word {word} does not decide in search {search}")

            # SETTLED AT THE DECISION OR AT THE LAST MATCH CROSSING, WHICHEVER COMES LATER
            toggled = last_crossing(time, match, half, edge, edge + period)
            settled[word] = decided if toggled is None else max(decided, toggled)

            if expected[word, search]:
                margin = least(time, ml - vref, enable, decided)
            else:
                margin = least(time, vref - ml, enable, decided)
            previous = expected.get((word, search - 1))
            if (word, search) == key10:
                key10_margin = margin
            elif search > 0 and expected[word, search] and previous is False:
                match_margins[word, search] = margin
            elif search > 0 and not expected[word, search] and previous and one_bit(value, key) is not None:
                miss_margins[word, search] = margin

            # DELAY OF A ONE-BIT MISMATCH IN BIT 0 AFTER A MATCH (OR THE STARTING STATE, HIGH)
            if one_bit(value, key) == 0 and (search == 0 or previous):
                # Stack A (SLB2 over O1) conducts where O1 is high and key line 2 is low
                line = "xdut.slb2_0" if CODES[value[0]][0] and not CODES[key[0]][1] else "xdut.sl1_0"
                start = crossing(time, probe(waves, line), half, edge, True, edge + period)
                end = crossing(time, match, half, start or edge, False, edge + period)
                if start is None or end is None:
                    raise SearchError(f"no search-line edge or no falling MATCH for word {word} in search {search}")
                delays[word, search] = end - start

        latest = max(settled, key=settled.get)
        slacks[latest, search] = falling - settled[latest]

    for name, items in (("match-after-miss", match_margins), ("one-bit miss after a match", miss_margins),
                        ("one-bit mismatch in bit 0", delays)):
        if not items:
            raise SearchError(f"the plan has no {name} case")
    if key10_margin is None:
        raise SearchError("the plan has no key (1,0) case")
    return {
        "misses": misses,
        "delay_ns": max(delays.values()) * 1e9,
        "slack_ns": min(slacks.values()) * 1e9,
        "match_margin_mv": min(match_margins.values()) * 1e3,
        "miss_margin_mv": min(miss_margins.values()) * 1e3,
        "key10_misses": key10_misses,
        "key10_margin_mv": key10_margin * 1e3,
        "vref_ratio": float(np.interp(plan["first_edge_ns"] * 1e-9, time, vref)) / vdd,
        "slowest": [list(key) for key in (max(delays, key=delays.get), min(match_margins, key=match_margins.get),
                                          min(miss_margins, key=miss_margins.get))],
        "least_slack": list(min(slacks, key=slacks.get)),
    }


def signoff_run():
    """Folder and supply of the signoff run that called a post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SearchError("SIGNOFF_DIR is not set")
    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise SearchError(f"SIGNOFF_VDD is not a number: {vdd!r}") from None
    return Path(folder), vdd


def elapsed(log):
    """Seconds of one ngspice thread, from its rusage lines."""
    path = Path(log)
    if not path.is_file():
        raise SearchError(f"{path}: no ngspice log")
    found = re.findall(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)", path.read_text(errors="replace"))
    if not found:
        raise SearchError(f"{path}: ngspice gave no elapsed time")
    return float(found[-1])
