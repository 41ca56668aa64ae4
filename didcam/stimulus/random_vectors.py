import random

from didcam.array import place
from didcam.measure.search_measure import one_bit
from didcam.stimulus import search_vectors
from didcam.stimulus.search_vectors import CODES, matches

SEED = 16
SEARCHES = 6  # judged, after the warm-up
KEY10_BITS = 3  # key bits of the judged searches drawn as the unused code (1,0)
DRAWS = 1000  # tries for a plan with a match and a one-bit miss for every key


class PlanError(ValueError):
    pass


def plan(words, bits, seed=SEED, draws=DRAWS):
    """Random ternary keys on random ternary contents.

    Searches 1 to 6 have keys drawn from 0, 1 and X, with the unused code (1,0) in three bits of the
    six. Each distinct key has one stored word drawn to agree with it wherever the word stores no
    X, and the other words are drawn from 0, 1 and X. The whole draw is repeated until every key has
    a matching word and a word that misses in one bit alone, and the one-bit misses of the plan
    include both compare stacks.
    """
    if words < SEARCHES + 2 or bits < 4:
        raise PlanError(f"{words} x {bits}: the random plan needs at least {SEARCHES + 2} words and 4 bits")
    draw = random.Random(seed)
    for _ in range(draws):
        keys = [[draw.choice("01X") for _ in range(bits)] for _ in range(SEARCHES)]
        for slot in draw.sample(range(SEARCHES * bits), KEY10_BITS):
            keys[slot // bits][slot % bits] = "K"
        keys = ["".join(key) for key in keys]

        stored = [_agreeing(draw, key) for key in dict.fromkeys(keys)]
        stored += ["".join(draw.choice("01X") for _ in range(bits)) for _ in range(words - len(stored))]
        draw.shuffle(stored)
        if _varied(stored, keys):
            break
    else:
        raise PlanError(f"no plan of {words} x {bits} in {draws} draws has a match and a one-bit miss for "
                        "every key, through both stacks")

    # Search 0 starts from the operating point, with every ML precharged since time zero and the mid
    # nodes at their leakage levels rather than where a search leaves them, so it is a warm-up and
    # is not judged. Key (1,0) in every column takes down every word that stores a 0 or a 1, so the
    # first judged search follows a miss on almost every word, as later ones may.
    return {
        "words": words, "bits": bits, "seed": seed, "stored": stored, "keys": ["K" * bits] + keys, "warm_up": 1,
        "period_ns": search_vectors.PERIOD, "first_edge_ns": search_vectors.FIRST_EDGE,
        "input_delay_ns": search_vectors.INPUT_DELAY, "slew_ns": search_vectors.SLEW,
    }


def _agreeing(draw, key):
    """A random word that matches key: X under a key bit (1,0), the key's bit or X under 0 and 1."""
    word = []
    for bit in key:
        if bit == "K":
            word.append("X")
        elif bit == "X":
            word.append(draw.choice("01X"))
        else:
            word.append(draw.choice((bit, "X")))
    return "".join(word)


def stack(stored, key):
    """Compare stack of a one-bit miss: A (SLB2 over O1) for stored 1, B (SL1 over O2B) for stored 0."""
    bit = one_bit(stored, key)
    if bit is None:
        return None
    return "A" if CODES[stored[bit]][0] else "B"


def _varied(stored, keys):
    stacks = set()
    for key in keys:
        if not any(matches(word, key) for word in stored):
            return False
        found = {stack(word, key) for word in stored} - {None}
        if not found:
            return False
        stacks |= found
    return stacks == {"A", "B"}


def include(found, spec_name):
    """Netlist lines of the random bench: the array, its inputs, the stored contents and the probes."""
    words, bits = found["words"], found["bits"]
    ports = place.array_ports(words, bits)
    lines = [f"* random stimulus of {spec_name}: written by didcam compile, do not edit", "",
             f".param tstop={search_vectors.end(found):.3f}n", ".csparam tstop={tstop}", "", "* ARRAY",
             f"xdut {' '.join('0' if port == 'VSS' else port.lower() for port in ports)} {spec_name}"]

    lines += ["", "* INPUTS"] + search_vectors.inputs(found)

    lines += ["", "* STORED CONTENTS"] + search_vectors.storage(found["stored"])
    lines += search_vectors.outputs_high(words)

    probes = ["clk", "xdut.sae", "xdut.vref"]
    probes += [f"xdut.ml{word}" for word in range(words)] + [f"match{word}" for word in range(words)]
    lines += ["", "* PROBES"] + search_vectors.saves(probes)
    return "\n".join(lines) + "\n"


def write(spec_name, words, bits, folder):
    found = plan(words, bits)
    found["end_ns"] = search_vectors.end(found)
    return list(search_vectors.save(found, spec_name, folder, "random", include(found, spec_name)))
