import random

from didcam.array import place
from didcam.stimulus import search_vectors
from didcam.stimulus.search_vectors import CODES

EN_EDGE = 1.0  # ns
PACE = 0.02  # ns, longest time step from just before the search to the end
SAMPLE_WORDS = 10  # words that carry the plan's cases one to a word; the rest are filled
FEWEST_WORDS = 8  # with the all-X word given once
FILL_SEED = 9


def plan(words, bits, wake_up_ns, k):
    """One search at the wake-up time after EN rises from settled standby.

    The key holds 0 in bit 0, 1 in the last bit and X in the middle bit, so words that store 0, 1 and
    X in one of those bits (X elsewhere) give every (stored, key) pair in a single search. The other
    key bits alternate, and one word matches them with its mid nodes at 0 V. The all-X word carries
    the X case of all three bits, so an array of fewer than SAMPLE_WORDS words holds it once.
    """
    if words < FEWEST_WORDS or bits < 4:
        raise ValueError(f"{words} x {bits}: the wake-up plan needs at least {FEWEST_WORDS} words and 4 bits")
    if not wake_up_ns > 0 or not 0 < k < 1:
        raise ValueError(f"wake-up time {wake_up_ns!r} ns or VREF ratio {k!r} out of range")
    last, middle = bits - 1, bits // 2
    key = ["1" if bit % 2 else "0" for bit in range(bits)]
    key[0], key[last], key[middle] = "0", "1", "X"

    stored = []
    for bit in (0, last, middle):
        for value in "01X":
            word = ["X"] * bits
            word[bit] = value
            stored.append(word)
    if words < SAMPLE_WORDS:
        stored = [list(word) for word in dict.fromkeys("".join(word) for word in stored)]
    matching = len(stored)
    stored.append(list(key))
    fill = random.Random(FILL_SEED)
    while len(stored) < words:
        stored.append([fill.choice("01X") for _ in range(bits)])

    edge = EN_EDGE + wake_up_ns
    return {
        "words": words, "bits": bits, "stored": ["".join(word) for word in stored], "keys": ["".join(key)],
        "mids_at_zero": [matching], "match_after_miss": matching, "k": k, "wake_up_ns": wake_up_ns,
        "en_edge_ns": EN_EDGE, "first_edge_ns": edge, "period_ns": search_vectors.PERIOD,
        "slew_ns": search_vectors.SLEW, "end_ns": edge + search_vectors.PERIOD,
    }


def include(found, spec_name):
    """Netlist lines of the wake-up bench: the array, EN and CLK, the key, the stored contents."""
    words, bits = found["words"], found["bits"]
    ports = place.array_ports(words, bits)
    slew, edge = found["slew_ns"], found["first_edge_ns"]
    high = edge + found["period_ns"] / 2
    lines = [f"* wake-up stimulus of {spec_name}: written by didcam compile, do not edit", "",
             f".param tstop={found['end_ns']:.3f}n", ".csparam tstop={tstop}", "", "* ARRAY",
             f"xdut {' '.join('0' if port == 'VSS' else port.lower() for port in ports)} {spec_name}", "",
             "* EN RISES FROM STANDBY, CLK STAYS LOW UNTIL THE WAKE-UP TIME",
             f"ven en 0 pwl(0 0 {found['en_edge_ns']:.3f}n 0 {found['en_edge_ns'] + slew:.3f}n {{vdd}})",
             f"vclk clk 0 pwl(0 0 {edge - slew / 2:.3f}n 0 {edge + slew / 2:.3f}n {{vdd}} "
             f"{high - slew / 2:.3f}n {{vdd}} {high + slew / 2:.3f}n 0)"]
    # The deck lets the step grow to 2 ns while VREF settles. Every corner of this source is a
    # breakpoint, so the search is stepped as finely as the search bench.
    start = edge - 2 * slew
    corners = [start + PACE * index for index in range(int(round((found["end_ns"] - start) / PACE)) + 1)]
    lines += ["", "* TIME STEP DURING THE SEARCH",
              "vpace pace 0 pwl(0 0 " + " ".join(f"{time:.3f}n {index % 2}m" for index, time in enumerate(corners)) + ")"]

    lines += ["", "* INPUTS, STEADY FROM THE START"]
    key = found["keys"][0]
    for line in (1, 2):
        lines += [f"vkey{line}_{bit} key{line}_{bit} 0 {'{vdd}' if CODES[key[bit]][line - 1] else 0}"
                  for bit in range(bits)]
    lines += ["vwe we 0 0"] + [f"vwsel{word} wsel{word} 0 0" for word in range(words)]
    lines += [f"vdin{line}_{bit} din{line}_{bit} 0 0" for line in (1, 2) for bit in range(bits)]
    lines += search_vectors.contents(found)
    probes = ["clk", "en", "xdut.sae", "xdut.vref"]
    for word in range(words):
        probes += [f"xdut.ml{word}", f"match{word}", f"xdut.xsa{word}.oml", f"xdut.xsa{word}.oref"]
    lines += ["", "* PROBES"] + search_vectors.saves(probes)
    return "\n".join(lines) + "\n"


def write(spec_name, words, bits, folder, wake_up_ns, k):
    found = plan(words, bits, wake_up_ns, k)
    return list(search_vectors.save(found, spec_name, folder, "wake", include(found, spec_name)))
