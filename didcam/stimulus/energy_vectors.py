import random

from didcam.array import place
from didcam.array.split_supply import BLOCKS
from didcam.stimulus import search_vectors
from didcam.stimulus.search_vectors import matches

SEED = 10
RANDOM_SEARCHES = 8
COMPLEMENT_SEARCHES = 8
DRAWS = 1000  # tries for a plan in which every key matches exactly one word


class PlanError(ValueError):
    pass


def plan(words, bits, seed=SEED):
    """Stored words and keys of the energy bench.

    Search 0 is the warm-up. Searches 1 to 8 have pseudo-random binary keys, and each of searches 9
    to 16 has the complement of the key before it, so the last random search is the warm-up of the
    complementary ones. Every key matches exactly one word, drawn as a random word that agrees with
    the key wherever it stores no X. The other words are random.
    """
    if words < RANDOM_SEARCHES + 3 or bits < 4:
        raise PlanError(f"{words} x {bits}: the energy plan needs at least {RANDOM_SEARCHES + 3} words and 4 bits")
    draw = random.Random(seed)
    for _ in range(DRAWS):
        keys = ["".join(draw.choice("01") for _ in range(bits)) for _ in range(RANDOM_SEARCHES + 1)]
        last, flipped = keys[-1], "".join("1" if bit == "0" else "0" for bit in keys[-1])
        keys += [flipped if index % 2 == 0 else last for index in range(COMPLEMENT_SEARCHES)]

        # One matching word per distinct key, the rest random, in a shuffled order
        targets = list(dict.fromkeys(keys))
        stored = ["".join(draw.choice((bit, "X")) for bit in key) for key in targets]
        stored += ["".join(draw.choice("01X") for _ in range(bits)) for _ in range(words - len(stored))]
        draw.shuffle(stored)
        if all(sum(matches(word, key) for word in stored) == 1 for key in keys):
            break
    else:
        raise PlanError(f"no plan of {words} x {bits} in {DRAWS} draws has exactly one match per key")

    first = 1 + RANDOM_SEARCHES
    return {
        "words": words, "bits": bits, "seed": seed, "stored": stored, "keys": keys,
        "windows": {"random": [1, first], "complement": [first, first + COMPLEMENT_SEARCHES]},
        "period_ns": search_vectors.PERIOD, "first_edge_ns": search_vectors.FIRST_EDGE,
        "input_delay_ns": search_vectors.INPUT_DELAY, "slew_ns": search_vectors.SLEW,
    }


def window_ns(found, stream):
    """Start and end (ns) of a stream's searches, each from the falling clock edge ahead of its
    precharge to the falling edge that ends its evaluation."""
    first, stop = found["windows"][stream]
    half = found["period_ns"] / 2
    return (found["first_edge_ns"] + found["period_ns"] * first - half,
            found["first_edge_ns"] + found["period_ns"] * stop - half)


def include(found, spec_name, cell=None, supplies=None):
    """Netlist lines of the energy bench. With supplies, the array is the split-supply variant cell
    and the include drives each block's supply pin from its own source."""
    words, bits = found["words"], found["bits"]
    ports = place.array_ports(words, bits)
    nets = []
    for port in ports:
        if port == "VSS":
            nets.append("0")
        elif port == "VDD" and supplies:
            nets += [f"vdd_{block}" for block in supplies]
        else:
            nets.append(port.lower())
    lines = [f"* energy stimulus of {spec_name}: written by didcam compile, do not edit", "",
             f".param tstop={search_vectors.end(found):.3f}n", ".csparam tstop={tstop}", "", "* ARRAY",
             f"xdut {' '.join(nets)} {cell or spec_name}"]
    if supplies:
        lines += ["", "* ONE SUPPLY PER BLOCK"] + [f"vdd_{block} vdd_{block} 0 {{vdd}}" for block in supplies]

    lines += ["", "* INPUTS"] + search_vectors.inputs(found)

    lines += ["", "* STORED CONTENTS"] + search_vectors.storage(found["stored"])
    lines += search_vectors.outputs_high(words)

    currents = [f"vdd_{block}" for block in supplies] if supplies else ["vsupply"]
    lines += ["", "* PROBES", ".save " + " ".join(f"i({source})" for source in currents + ["vclk"])]
    lines += search_vectors.saves(["clk", "xdut.sae"] + [f"match{word}" for word in range(words)])
    return "\n".join(lines) + "\n"


def write(spec_name, words, bits, folder):
    found = plan(words, bits)
    found["end_ns"] = search_vectors.end(found)
    return list(search_vectors.save(found, spec_name, folder, "energy", include(found, spec_name)))


def write_split(spec_name, words, bits, folder, cell):
    found = plan(words, bits)
    found["end_ns"] = search_vectors.end(found)
    found["blocks"] = list(BLOCKS)
    return list(search_vectors.save(found, spec_name, folder, "energy_split",
                                    include(found, spec_name, cell, BLOCKS)))
