from didcam.array import place
from didcam.stimulus import search_vectors
from didcam.stimulus.search_vectors import CODES, FIRST_EDGE, INPUT_DELAY, PERIOD, SLEW, matches

PHASES = ("truth", "pattern")  # figures misses and pattern_misses
COMPLEMENT = {"0": "1", "1": "0", "X": "K", "K": "X"}


def plan(words, bits):
    """Cycles of the truth bench, each with the level of every input pin while it is captured."""
    if words < 8 or bits < 4:
        raise ValueError(f"{words} x {bits}: the truth plan needs at least 8 words and 4 bits")

    # NINE CASES: the stored words and keys of the search plan, without its key (1,0)
    nine = search_vectors.plan(words, bits)
    steps = [("truth", nine["stored"], [key for key in nine["keys"] if "K" not in key])]

    # PATTERNS
    # One search follows each uniform pattern, to keep the run short, and two the checkerboard: the
    # keys of words 0 and 1, which find a cell that took its neighbour's data.
    checkerboard = ["".join(str((word + bit) % 2) for bit in range(bits)) for word in range(words)]
    for value in "01X":
        new = [value * bits] * words
        steps.append(("pattern", new, [telling_key(steps[-1][1], new)]))
    steps.append(("pattern", checkerboard, checkerboard[:2]))

    # Writes go to the words in turn. The DIN of each write reaches the data latches as the word line
    # of the one before falls, and the nine cases and the checkerboard make the two data differ.
    cycles = []
    key = steps[0][2][0]
    for phase, stored, keys in steps:
        for word, din in enumerate(stored):
            wsel = "".join("1" if index == word else "0" for index in range(words))
            cycles.append({"phase": phase, "we": 1, "wsel": wsel, "din": din, "key": key})
        for key in keys:
            cycles.append({"phase": phase, "we": 0, "wsel": "0" * words, "din": din, "key": key})

    # STARTING CONTENTS: the complement of each cell's first value, so that every first write flips it
    initial = ["".join(COMPLEMENT[code] for code in word) for word in nine["stored"]]
    return {
        "words": words, "bits": bits, "initial": initial, "cycles": cycles,
        "period_ns": PERIOD, "first_edge_ns": FIRST_EDGE, "input_delay_ns": INPUT_DELAY, "slew_ns": SLEW,
    }


def telling_key(old, new):
    """Key that tells apart the most failed writes, each a whole word or a single cell left at its
    old value, among all 0, all 1 and every single 0 or 1 among X.

    A cell left at X matches every key, so only a word that should miss can show it. That is why
    a single bit among X often wins after contents that are mostly X.
    """
    bits = len(new[0])
    singles = ["X" * bit + code + "X" * (bits - bit - 1) for bit in range(bits) for code in "01"]
    candidates = ["0" * bits, "1" * bits] + singles

    def told(key):
        found = 0
        for before, after in zip(old, new):
            expected = matches(after, key)
            found += matches(before, key) != expected
            found += sum(matches(after[:bit] + before[bit] + after[bit + 1:], key) != expected for bit in range(bits))
        return found

    return max(candidates, key=told)


def edges(found):
    """Rising CLK edge of each cycle (ns)."""
    return search_vectors.edges(_timing(found))


def end(found):
    return search_vectors.end(_timing(found))


def _timing(found):
    return dict(found, keys=found["cycles"])


def include(found, spec_name):
    """Netlist lines of the truth bench: the array, its inputs, the starting contents and the probes."""
    words, bits = found["words"], found["bits"]
    cycles = found["cycles"]
    ports = place.array_ports(words, bits)
    lines = [f"* truth stimulus of {spec_name}: written by didcam compile, do not edit", "",
             f".param tstop={end(found):.3f}n", ".csparam tstop={tstop}", "", "* ARRAY",
             f"xdut {' '.join('0' if port == 'VSS' else port.lower() for port in ports)} {spec_name}", "", "* INPUTS"]

    # Inputs of cycle n are applied after the edge of cycle n - 1, the first ones from the start.
    def source(name, levels):
        lines.append(f"v{name} {name} 0 {search_vectors.pwl(levels + [levels[-1]], _timing(found))}")

    source("we", [cycle["we"] for cycle in cycles])
    for word in range(words):
        source(f"wsel{word}", [int(cycle["wsel"][word]) for cycle in cycles])
    for line in (1, 2):
        for bit in range(bits):
            source(f"key{line}_{bit}", [CODES[cycle["key"][bit]][line - 1] for cycle in cycles])
    for line in (1, 2):
        for bit in range(bits):
            source(f"din{line}_{bit}", [CODES[cycle["din"][bit]][line - 1] for cycle in cycles])

    # STARTING CONTENTS AND OUTPUTS
    lines += ["", "* STARTING CONTENTS",
              "* Every cell starts at the complement of its first value, (1,0) under an X, so that each first write",
              "* has to flip both latches."]
    lines += search_vectors.storage(found["initial"]) + search_vectors.outputs_high(words)

    # PROBES
    probes = [f"match{word}" for word in range(words)]
    lines += ["", "* PROBES"]
    lines += search_vectors.saves(probes)
    return "\n".join(lines) + "\n"


def write(spec_name, words, bits, folder):
    found = plan(words, bits)
    found["end_ns"] = end(found)
    return search_vectors.save(found, spec_name, folder, "truth", include(found, spec_name))
