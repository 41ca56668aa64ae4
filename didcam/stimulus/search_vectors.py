import json
import random
from pathlib import Path

from didcam.array import place

# TWO-LINE CODE: (line 1, line 2) of a stored value or a key
CODES = {"0": (0, 0), "1": (1, 1), "X": (0, 1), "K": (1, 0)}  # K is the unused code (1,0)

# CYCLE (ns)
PERIOD = 2.0
FIRST_EDGE = 1.0
INPUT_DELAY = 0.1  # after each rising edge, as flip-flops on the same clock give
SLEW = 0.05
FILL_SEED = 8


def mismatches(stored, key):
    """Whether one bit discharges ML: stored and key both non-X and different."""
    o1, o2 = CODES[stored]
    s1, s2 = CODES[key]
    return bool((o1 and not s2) or (not o2 and s1))


def matches(word, key):
    return not any(mismatches(stored, bit) for stored, bit in zip(word, key))


def plan(words, bits):
    """Stored words, keys and the words that the figures are taken from.

    Search 0 has key (1,0) in every column. Searches 1 to 3 have keys X, 0 and 1 in the first and
    last bit, so with words that store 0, 1 and X there and X elsewhere, every (stored, key) pair of
    both bits is searched with no other bit in the way. The middle key bits alternate and flip
    between searches 1 and 2, so the match-after-miss word keeps its mid nodes at 0 V until the
    search that it matches.
    """
    if words < 8 or bits < 4:
        raise ValueError(f"{words} x {bits}: the search plan needs at least 8 words and 4 bits")
    last = bits - 1
    pattern = ["1" if bit % 2 else "0" for bit in range(bits)]
    flipped = ["0" if value == "1" else "1" for value in pattern]

    keys = [["K"] * bits]
    for edge, rest in (("X", flipped), ("0", pattern), ("1", flipped)):
        key = list(rest)
        key[0] = key[last] = edge
        keys.append(key)

    stored = []
    for value in "01X":
        word = ["X"] * bits
        word[0] = value
        stored.append(word)
    for value in "01X":
        word = ["X"] * bits
        word[last] = value
        stored.append(word)
    after_miss = list(pattern)
    after_miss[0] = after_miss[last] = "0"
    stored.append(after_miss)
    stored.append(["X"] * bits)
    fill = random.Random(FILL_SEED)
    while len(stored) < words:
        stored.append([fill.choice("01X") for _ in range(bits)])

    return {
        "words": words, "bits": bits, "stored": ["".join(word) for word in stored],
        "keys": ["".join(key) for key in keys],
        "mids_at_zero": [6, 7],
        "match_after_miss": 6, "key10_word": 7, "key10_search": 0,
        "period_ns": PERIOD, "first_edge_ns": FIRST_EDGE, "input_delay_ns": INPUT_DELAY, "slew_ns": SLEW,
    }


def edges(found):
    """Rising CLK edge of each search (ns)."""
    return [found["first_edge_ns"] + found["period_ns"] * index for index in range(len(found["keys"]))]


def end(found):
    return edges(found)[-1] + found["period_ns"]


def pwl(values, found):
    """Piecewise-linear source text of one input: values[0] from the start, values[n] from 0.1 ns
    after the rising edge of search n - 1."""
    slew = found["slew_ns"]
    points = [(0.0, values[0])]
    for value, edge in zip(values[1:], edges(found)):
        start = edge + found["input_delay_ns"]
        points += [(start, points[-1][1]), (start + slew, value)]
    return "pwl(" + " ".join(f"{time:.3f}n {'{vdd}' if level else 0}" for time, level in points) + ")"


def include(found, spec_name):
    """Netlist lines of the search bench: the array, its inputs and the stored contents."""
    words, bits = found["words"], found["bits"]
    ports = place.array_ports(words, bits)
    lines = [f"* search stimulus of {spec_name}: written by didcam compile, do not edit",
             "", "* ARRAY",
             f"xdut {' '.join('0' if port == 'VSS' else port.lower() for port in ports)} {spec_name}", "", "* INPUTS"]

    lines += inputs(found)

    lines += contents(found)

    # PROBES
    probes = ["clk", "xdut.sae", "xdut.vref", "xdut.sl1_0", "xdut.slb2_0", f"xdut.sl1_{bits - 1}", f"xdut.slb2_{bits - 1}"]
    for word in range(words):
        probes += [f"xdut.ml{word}", f"match{word}", f"xdut.xsa{word}.oml", f"xdut.xsa{word}.oref"]
    lines += ["", "* PROBES"] + saves(probes)
    return "\n".join(lines) + "\n"


def inputs(found):
    """Source lines of the key of every search, with WE, WSEL and DIN held low."""
    words, bits = found["words"], found["bits"]
    lines = []

    # Key of search n is applied after the edge of search n - 1, the first one from the start.
    for line in (1, 2):
        for bit in range(bits):
            levels = [CODES[key[bit]][line - 1] for key in found["keys"]]
            lines.append(f"vkey{line}_{bit} key{line}_{bit} 0 {pwl(levels + [levels[-1]], found)}")
    lines += ["vwe we 0 0"] + [f"vwsel{word} wsel{word} 0 0" for word in range(words)]
    return lines + [f"vdin{line}_{bit} din{line}_{bit} 0 0" for line in (1, 2) for bit in range(bits)]


def contents(found):
    """.ic lines of the stored words, the mid nodes left at 0 V and the outputs."""
    bits = found["bits"]
    lines = ["", "* STORED CONTENTS"] + storage(found["stored"])
    lines += ["", "* MID NODES LEFT AT 0 V BY EARLIER WRITES AND MISSES"]
    for word in found["mids_at_zero"]:
        lines += _ic([f"v(xdut.xrow{word}.xbit{bit}.xcompare.{mid})=0" for bit in range(bits) for mid in ("mida", "midb")])
    return lines + outputs_high(found["words"])


def storage(stored):
    """.ic lines of both latches of every cell."""
    lines = []
    for word, value in enumerate(stored):
        nodes = []
        for bit, code in enumerate(value):
            o1, o2 = CODES[code]
            cell = f"xdut.xrow{word}.xbit{bit}"
            nodes += [f"v({cell}.o1)={_level(o1)}", f"v({cell}.o1b)={_level(1 - o1)}",
                      f"v({cell}.o2)={_level(o2)}", f"v({cell}.o2b)={_level(1 - o2)}"]
        lines += _ic(nodes)
    return lines


def outputs_high(words):
    lines = ["", "* EVERY OUTPUT HIGH, AS AFTER A MATCH"]
    return lines + _ic([f"v(match{word})={_level(1)}" for word in range(words)]
                       + [f"v(xdut.xsa{word}.matchb)=0" for word in range(words)])


def saves(probes, per_line=8):
    return [".save " + " ".join(f"v({probe})" for probe in probes[start:start + per_line])
            for start in range(0, len(probes), per_line)]


def _level(bit):
    return "'vdd'" if bit else "0"


def _ic(nodes, per_line=6):
    return [".ic " + " ".join(nodes[start:start + per_line]) for start in range(0, len(nodes), per_line)]


def save(found, spec_name, folder, stem, text):
    """stem.inc and stem.json of one bench into folder."""
    found["spec"] = spec_name
    found["generator"] = "didcam compile"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.inc").write_text(text)
    (folder / f"{stem}.json").write_text(json.dumps(found, indent=1) + "\n")
    return folder / f"{stem}.inc", folder / f"{stem}.json"


def write(spec_name, words, bits, folder):
    found = plan(words, bits)
    found["end_ns"] = end(found)
    return save(found, spec_name, folder, "search", include(found, spec_name))
