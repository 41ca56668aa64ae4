from didcam.cells import tcam_bit, tcam_compare
from didcam.schematic import NMOS, PMOS, Device, Schematic, SizeError, sized

NAME = "ml_sense"
PORTS = ["ML", "VREF", "SAE", "MATCH", "VDD", "VSS"]

# SIZES (um): pair_w is the width of one side of the input pair, split into pair_fingers fingers
SIZES = {
    "pair_w": 2.0,
    "pair_l": 0.26,
    "pair_fingers": 2,
    "tail_w": 0.5,
    "tail_fingers": 1,
    "tail_l": 0.26,
    "latch_n_w": 1.0,
    "latch_n_l": 0.26,
    "latch_p_w": 0.5,
    "reset_w": 0.3,
    "inverter_n_w": 0.2,
    "inverter_p_w": 0.4,
    "nor_n_w": 0.3,
    "nor_p_w": 0.6,
    "length": 0.13,  # every device without a length of its own
}

# Widths are written with two decimals, so a finger must fall on the 10 nm grid
GRID = 0.01
W_MIN = 0.15
L_MIN = 0.13


def checked(sizes=None):
    sizes = dict(sizes or {})
    unknown = sorted(set(sizes) - set(SIZES))
    if unknown:
        raise SizeError(f"unknown sizes: {', '.join(unknown)}")
    merged = {**SIZES, **sizes}
    for key in ("pair_fingers", "tail_fingers"):
        if not (isinstance(merged[key], int) and merged[key] >= 1):
            raise SizeError(f"{key} = {merged[key]!r}, not a whole number of at least 1")
    if merged["pair_fingers"] % 2:
        raise SizeError(f"pair_fingers = {merged['pair_fingers']}, not even, so the pair cannot be interleaved ABBA")
    for key in ("pair_l", "tail_l", "latch_n_l", "length"):
        if not merged[key] >= L_MIN:
            raise SizeError(f"{key} = {merged[key]!r} um, below {L_MIN} um")
        if abs(merged[key] / GRID - round(merged[key] / GRID)) > 1e-6:
            raise SizeError(f"{key} = {merged[key]!r} um, off the {GRID} um grid")
    for key, fingers in (("pair_w", "pair_fingers"), ("tail_w", "tail_fingers"), ("latch_n_w", None),
                         ("latch_p_w", None), ("reset_w", None), ("inverter_n_w", None), ("inverter_p_w", None),
                         ("nor_n_w", None), ("nor_p_w", None)):
        width = merged[key] / (merged[fingers] if fingers else 1)
        if not width >= W_MIN:
            raise SizeError(f"{key} gives {width!r} um per finger, below {W_MIN} um")
        if abs(width / GRID - round(width / GRID)) > 1e-6:
            raise SizeError(f"{key} gives {width!r} um per finger, off the {GRID} um grid")
    return merged


def finger_width(sizes, key, fingers):
    return round(sizes[key] / sizes[fingers], 2)


def pair_order(sizes):
    """Input fingers in row order, ML and VREF interleaved ABBA."""
    order = []
    for _ in range(sizes["pair_fingers"] // 2):
        order += ["ML", "VREF", "VREF", "ML"]
    counts = {"ML": 0, "VREF": 0}
    named = []
    for side in order:
        counts[side] += 1
        named.append((f"NIN{side}{counts[side]}", side))
    return named


def device_sizes(sizes=None):
    sizes = checked(sizes)
    length = sizes["length"]
    pair = (NMOS, finger_width(sizes, "pair_w", "pair_fingers"), sizes["pair_l"])
    found = {"NDUMA": pair}
    found |= {name: pair for name, _ in pair_order(sizes)}
    found["NDUMB"] = pair
    tail = (NMOS, finger_width(sizes, "tail_w", "tail_fingers"), sizes["tail_l"])
    found |= {f"NTAIL{index + 1}": tail for index in range(sizes["tail_fingers"])}
    for side in ("ML", "REF"):
        found[f"NLAT{side}"] = (NMOS, sizes["latch_n_w"], sizes["latch_n_l"])
        found[f"PLAT{side}"] = (PMOS, sizes["latch_p_w"], length)
    for node in ("FML", "FREF", "OML", "OREF"):
        found[f"PRST{node}"] = (PMOS, sizes["reset_w"], length)
    for output in ("SET", "CLEAR"):
        found[f"P{output}"] = (PMOS, sizes["inverter_p_w"], length)
        found[f"N{output}"] = (NMOS, sizes["inverter_n_w"], length)
    for output in ("MATCH", "MATCHB"):
        for branch in ("A", "B"):
            found[f"P{output}{branch}"] = (PMOS, sizes["nor_p_w"], length)
            found[f"N{output}{branch}"] = (NMOS, sizes["nor_n_w"], length)
    return found


def schematic(devices=None, name=NAME, sizes=None):
    """devices gives every W and L, sizes the finger counts."""
    sizes = checked(sizes)
    devices = devices or device_sizes(sizes)

    def mos(device, model, drain, gate, source):
        bulk = "VSS" if model == NMOS else "VDD"
        return Device(device, model, drain, gate, source, bulk, *sized(devices, device, model))

    # INPUT PAIR WITH A SHORTED DUMMY AT EACH END
    placed = [mos("NDUMA", NMOS, "VSS", "VSS", "VSS")]
    placed += [mos(finger, NMOS, "FML" if side == "ML" else "FREF", side, "TAIL") for finger, side in pair_order(sizes)]
    placed.append(mos("NDUMB", NMOS, "VSS", "VSS", "VSS"))
    placed += [mos(f"NTAIL{index + 1}", NMOS, "TAIL", "SAE", "VSS") for index in range(sizes["tail_fingers"])]

    # LATCH: OML falls when ML is above VREF
    placed += [
        mos("NLATML", NMOS, "OML", "OREF", "FML"),
        mos("NLATREF", NMOS, "OREF", "OML", "FREF"),
        mos("PLATML", PMOS, "OML", "OREF", "VDD"),
        mos("PLATREF", PMOS, "OREF", "OML", "VDD"),
    ]

    # RESET WHILE SAE IS LOW
    placed += [mos(f"PRST{node}", PMOS, node, "SAE", "VDD") for node in ("FML", "FREF", "OML", "OREF")]

    # OUTPUT INVERTERS
    # The SR latch loads its inputs differently in its two states, which on OML and OREF would give
    # the comparator a memory of its last decision. Equal inverters keep that load off the latch nodes.
    for node, output in (("OML", "SET"), ("OREF", "CLEAR")):
        placed += [mos(f"P{output}", PMOS, output, node, "VDD"), mos(f"N{output}", NMOS, output, node, "VSS")]

    # SR LATCH: SET and CLEAR both low hold MATCH
    for output, first, second in (("MATCH", "CLEAR", "MATCHB"), ("MATCHB", "SET", "MATCH")):
        middle = f"{output}MID"
        placed += [
            mos(f"P{output}A", PMOS, middle, first, "VDD"),
            mos(f"P{output}B", PMOS, output, second, middle),
            mos(f"N{output}A", NMOS, output, first, "VSS"),
            mos(f"N{output}B", NMOS, output, second, "VSS"),
        ]
    return Schematic(name, PORTS, placed)


def subckt(sizes=None):
    return schematic(device_sizes(sizes), sizes=sizes).subckt()


# FRAME (nm): one row pitch high, ML enters on the west edge at the bit's ML height
WIDTH = 12000
HEIGHT = tcam_bit.HEIGHT
PINS = {"ML": (0, tcam_compare.ML_Y), "VREF": (2000, 0), "SAE": (4000, 0), "MATCH": (WIDTH, 2000), "VDD": (0, HEIGHT),
        "VSS": (0, tcam_bit.STORE_Y)}
