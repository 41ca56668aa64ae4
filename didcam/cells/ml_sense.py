from didcam.schematic import NMOS, PMOS, Device, Schematic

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


class SizeError(ValueError):
    pass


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


def input_pair(sizes):
    """Fingers in row order, ML and VREF interleaved ABBA, with a shorted dummy at each end."""
    width, length = finger_width(sizes, "pair_w", "pair_fingers"), sizes["pair_l"]
    order = []
    for _ in range(sizes["pair_fingers"] // 2):
        order += ["ML", "VREF", "VREF", "ML"]
    counts = {"ML": 0, "VREF": 0}
    devices = [Device("NDUMA", NMOS, "VSS", "VSS", "VSS", "VSS", width, length)]
    for side in order:
        counts[side] += 1
        drain = "FML" if side == "ML" else "FREF"
        devices.append(Device(f"NIN{side}{counts[side]}", NMOS, drain, side, "TAIL", "VSS", width, length))
    devices.append(Device("NDUMB", NMOS, "VSS", "VSS", "VSS", "VSS", width, length))
    return devices


def nor(output, first, second, sizes):
    length = sizes["length"]
    middle = f"{output}MID"
    return [
        Device(f"P{output}A", PMOS, middle, first, "VDD", "VDD", sizes["nor_p_w"], length),
        Device(f"P{output}B", PMOS, output, second, middle, "VDD", sizes["nor_p_w"], length),
        Device(f"N{output}A", NMOS, output, first, "VSS", "VSS", sizes["nor_n_w"], length),
        Device(f"N{output}B", NMOS, output, second, "VSS", "VSS", sizes["nor_n_w"], length),
    ]


def schematic(sizes=None):
    sizes = checked(sizes)
    length = sizes["length"]
    tail = finger_width(sizes, "tail_w", "tail_fingers")
    devices = input_pair(sizes)
    devices += [Device(f"NTAIL{index + 1}", NMOS, "TAIL", "SAE", "VSS", "VSS", tail, sizes["tail_l"])
                for index in range(sizes["tail_fingers"])]

    # LATCH: OML falls when ML is above VREF
    devices += [
        Device("NLATML", NMOS, "OML", "OREF", "FML", "VSS", sizes["latch_n_w"], sizes["latch_n_l"]),
        Device("NLATREF", NMOS, "OREF", "OML", "FREF", "VSS", sizes["latch_n_w"], sizes["latch_n_l"]),
        Device("PLATML", PMOS, "OML", "OREF", "VDD", "VDD", sizes["latch_p_w"], length),
        Device("PLATREF", PMOS, "OREF", "OML", "VDD", "VDD", sizes["latch_p_w"], length),
    ]

    # RESET WHILE SAE IS LOW
    devices += [Device(f"PRST{node}", PMOS, node, "SAE", "VDD", "VDD", sizes["reset_w"], length)
                for node in ("FML", "FREF", "OML", "OREF")]

    # OUTPUT INVERTERS
    # The SR latch loads its inputs differently in its two states, which on OML and OREF would give
    # the comparator a memory of its last decision. Equal inverters keep that load off the latch nodes.
    for node, output in (("OML", "SET"), ("OREF", "CLEAR")):
        devices += [Device(f"P{output}", PMOS, output, node, "VDD", "VDD", sizes["inverter_p_w"], length),
                    Device(f"N{output}", NMOS, output, node, "VSS", "VSS", sizes["inverter_n_w"], length)]

    # SR LATCH: SET and CLEAR both low hold MATCH
    devices += nor("MATCH", "CLEAR", "MATCHB", sizes)
    devices += nor("MATCHB", "SET", "MATCH", sizes)
    return Schematic(NAME, PORTS, devices)


def subckt(sizes=None):
    return schematic(sizes).subckt()
