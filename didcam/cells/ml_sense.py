from didcam.cells import tcam_bit, tcam_compare
from didcam.cells.schematic import NMOS, PMOS, Device, Schematic, SizeError, sized

NAME = "ml_sense"
PORTS = ["ML", "VREF", "SAE", "MATCH", "VDD", "VSS"]

# SIZES (um): pair_w is the width of one side of the input pair, split into pair_fingers fingers
SIZES = {
    "pair_w": 1.0,
    "pair_l": 0.26,
    "pair_fingers": 2,
    "tail_w": 0.15,
    "tail_fingers": 1,
    "tail_l": 0.26,
    "stop_w": 0.15,
    "reset_w": 0.15,
    "saeb_n_w": 0.15,
    "saeb_p_w": 0.15,
    "latch_tail_w": 0.3,
    "latch_n_w": 0.15,
    "latch_p_w": 0.3,
    "latch_p_l": 0.26,
    "clamp_w": 0.2,
    "clamp_l": 0.2,
    "inverter_n_w": 0.15,
    "inverter_p_w": 0.15,
    "nand_n_w": 0.15,
    "nand_p_w": 0.15,
    "length": 0.13,  # every device without a length of its own
}

# Widths are written with two decimals, so a finger must fall on the 10 nm grid
GRID = 0.01
W_MIN = 0.15
L_MIN = 0.13
LENGTHS = ("pair_l", "tail_l", "latch_p_l", "clamp_l", "length")
WIDTHS = (("pair_w", "pair_fingers"), ("tail_w", "tail_fingers"), ("stop_w", None), ("reset_w", None),
          ("saeb_n_w", None), ("saeb_p_w", None), ("latch_tail_w", None), ("latch_n_w", None), ("latch_p_w", None),
          ("clamp_w", None), ("inverter_n_w", None), ("inverter_p_w", None), ("nand_n_w", None), ("nand_p_w", None))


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
    for key in LENGTHS:
        if not merged[key] >= L_MIN:
            raise SizeError(f"{key} = {merged[key]!r} um, below {L_MIN} um")
        if abs(merged[key] / GRID - round(merged[key] / GRID)) > 1e-6:
            raise SizeError(f"{key} = {merged[key]!r} um, off the {GRID} um grid")
    for key, fingers in WIDTHS:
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
        found[f"NSTOP{side}"] = (NMOS, sizes["stop_w"], length)
        found[f"PRSTF{side}"] = (PMOS, sizes["reset_w"], length)
    found["PSAEB"] = (PMOS, sizes["saeb_p_w"], length)
    found["NSAEB"] = (NMOS, sizes["saeb_n_w"], length)
    found["PLATTAIL"] = (PMOS, sizes["latch_tail_w"], length)
    for side in ("ML", "REF"):
        found[f"PLAT{side}"] = (PMOS, sizes["latch_p_w"], sizes["latch_p_l"])
        found[f"NLAT{side}"] = (NMOS, sizes["latch_n_w"], length)
        found[f"NCLAMP{side}"] = (NMOS, sizes["clamp_w"], sizes["clamp_l"])
    for output in ("SET", "CLEAR"):
        found[f"P{output}"] = (PMOS, sizes["inverter_p_w"], length)
        found[f"N{output}"] = (NMOS, sizes["inverter_n_w"], length)
    for output in ("MATCH", "MATCHB"):
        for branch in ("A", "B"):
            found[f"P{output}{branch}"] = (PMOS, sizes["nand_p_w"], length)
            found[f"N{output}{branch}"] = (NMOS, sizes["nand_n_w"], length)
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
    placed += [mos(f"NTAIL{index + 1}", NMOS, "TAIL", "SAE", "STOP1") for index in range(sizes["tail_fingers"])]

    # FIRST STAGE STOP: the tail opens once OML or OREF has fallen
    # FML and FREF then stay where they were instead of falling to ground, which saves their swing
    # and leaves the pair's channel at a small overdrive, so the pair draws less charge from ML.
    placed += [mos("NSTOPML", NMOS, "STOP1", "OML", "STOP2"), mos("NSTOPREF", NMOS, "STOP2", "OREF", "VSS")]

    # RESET OF FML AND FREF WHILE SAE IS LOW
    placed += [mos(f"PRST{node}", PMOS, node, "SAE", "VDD") for node in ("FML", "FREF")]

    # SAEB FOR THE LATCH TAIL
    placed += [mos("PSAEB", PMOS, "SAEB", "SAE", "VDD"), mos("NSAEB", NMOS, "SAEB", "SAE", "VSS")]

    # SECOND STAGE: SET and CLEAR are clamped low while FML and FREF are high, and SET rises first when FML falls first
    sides = (("ML", "SET", "CLEAR", "FML"), ("REF", "CLEAR", "SET", "FREF"))
    placed.append(mos("PLATTAIL", PMOS, "LTOP", "SAEB", "VDD"))
    placed += [mos(f"PLAT{side}", PMOS, node, other, "LTOP") for side, node, other, _ in sides]
    placed += [mos(f"NLAT{side}", NMOS, node, other, "VSS") for side, node, other, _ in sides]
    placed += [mos(f"NCLAMP{side}", NMOS, node, first, "VSS") for side, node, _, first in sides]

    # OUTPUT INVERTERS: OML and OREF are high in reset, and OML falls when ML is above VREF
    for node, output in (("SET", "OML"), ("CLEAR", "OREF")):
        placed += [mos(f"P{node}", PMOS, output, node, "VDD"), mos(f"N{node}", NMOS, output, node, "VSS")]

    # SR LATCH: OML and OREF both high hold MATCH
    for output, first, second in (("MATCH", "OML", "MATCHB"), ("MATCHB", "OREF", "MATCH")):
        middle = f"{output}MID"
        placed += [
            mos(f"P{output}A", PMOS, output, first, "VDD"),
            mos(f"P{output}B", PMOS, output, second, "VDD"),
            mos(f"N{output}A", NMOS, output, first, middle),
            mos(f"N{output}B", NMOS, middle, second, "VSS"),
        ]
    return Schematic(name, PORTS, placed)


def subckt(sizes=None):
    return schematic(device_sizes(sizes), sizes=sizes).subckt()


# FRAME (nm): one row pitch high, ML enters on the west edge at the bit's ML height
WIDTH = 12000
HEIGHT = tcam_bit.HEIGHT
PINS = {"ML": (0, tcam_compare.ML_Y), "VREF": (2000, 0), "SAE": (4000, 0), "MATCH": (WIDTH, 2000), "VDD": (0, HEIGHT),
        "VSS": (0, tcam_bit.STORE_Y)}
