from didcam.cells.schematic import NMOS, PMOS, Device, sized

# Each gate comes twice: as devices, with every size looked up by name in the cell's size table,
# and as the entries of that table. The size table goes into the sizing report and the devices
# into the netlist, so didcam check-sizes holds one against the other.


def mos(table, name, model, drain, gate, source):
    bulk = "VSS" if model == NMOS else "VDD"
    return Device(name, model, drain, gate, source, bulk, *sized(table, name, model))


# DEVICES
def inverter(table, name, a, y):
    return [mos(table, f"N{name}", NMOS, y, a, "VSS"), mos(table, f"P{name}", PMOS, y, a, "VDD")]


def nand(table, name, inputs, y):
    """NAND of any width: nMOS in series from y down to VSS in input order, pMOS in parallel."""
    devices = []
    drain = y
    for index, a in enumerate(inputs):
        source = "VSS" if index == len(inputs) - 1 else f"{name}S{index + 1}"
        devices.append(mos(table, f"N{name}{index + 1}", NMOS, drain, a, source))
        drain = source
    devices += [mos(table, f"P{name}{index + 1}", PMOS, y, a, "VDD") for index, a in enumerate(inputs)]
    return devices


def nor(table, name, inputs, y):
    """NOR of any width: pMOS in series from VDD down to y in input order, nMOS in parallel."""
    devices = []
    source = "VDD"
    for index, a in enumerate(inputs):
        drain = y if index == len(inputs) - 1 else f"{name}S{index + 1}"
        devices.append(mos(table, f"P{name}{index + 1}", PMOS, drain, a, source))
        source = drain
    devices += [mos(table, f"N{name}{index + 1}", NMOS, y, a, "VSS") for index, a in enumerate(inputs)]
    return devices


def aoi22(table, name, first, second, y):
    """y = not ((first[0] and first[1]) or (second[0] and second[1]))."""
    devices = []
    for group, (top, bottom) in (("A", first), ("B", second)):
        devices += [mos(table, f"N{name}{group}1", NMOS, y, top, f"{name}N{group}"),
                    mos(table, f"N{name}{group}2", NMOS, f"{name}N{group}", bottom, "VSS")]
    devices += [mos(table, f"P{name}A1", PMOS, f"{name}P", first[0], "VDD"),
                mos(table, f"P{name}A2", PMOS, f"{name}P", first[1], "VDD"),
                mos(table, f"P{name}B1", PMOS, y, second[0], f"{name}P"),
                mos(table, f"P{name}B2", PMOS, y, second[1], f"{name}P")]
    return devices


def latch(table, name, d, q, clock, clock_bar):
    """Latch transparent while clock is low, closed while it is high, with q = d.

    The input inverter delays d on its way to the pass gate, so an input that changes just after
    the rising clock edge finds the latch already closed.
    """
    inner, store = f"{name}DN", f"{name}S"
    devices = inverter(table, f"{name}IN", d, inner)
    devices += [mos(table, f"N{name}T", NMOS, store, clock_bar, inner),
                mos(table, f"P{name}T", PMOS, store, clock, inner)]
    devices += inverter(table, f"{name}F", store, q)

    # FEEDBACK, ON WHILE THE CLOCK IS HIGH
    devices += [mos(table, f"P{name}B1", PMOS, f"{name}BP", q, "VDD"),
                mos(table, f"P{name}B2", PMOS, store, clock_bar, f"{name}BP"),
                mos(table, f"N{name}B2", NMOS, store, clock, f"{name}BN"),
                mos(table, f"N{name}B1", NMOS, f"{name}BN", q, "VSS")]
    return devices


def gated_latch(table, name, d, q, opened, closed, clock, enable_bar):
    """Latch with q = d, transparent while opened is high, which must be while clock and enable_bar
    are both low; closed is the complement of opened.

    The pMOS half of the pass gate is two devices in series, gated by clock and enable_bar
    themselves, so the latch closes on the rising clock edge as fast as one clocked by clock alone.
    """
    inner, store, middle = f"{name}DN", f"{name}S", f"{name}M"
    devices = inverter(table, f"{name}IN", d, inner)
    devices += [mos(table, f"N{name}T", NMOS, store, opened, inner),
                mos(table, f"P{name}TC", PMOS, middle, clock, inner),
                mos(table, f"P{name}TE", PMOS, store, enable_bar, middle)]
    devices += inverter(table, f"{name}F", store, q)

    # FEEDBACK, ON WHILE THE LATCH IS CLOSED
    devices += [mos(table, f"P{name}B1", PMOS, f"{name}BP", q, "VDD"),
                mos(table, f"P{name}B2", PMOS, store, opened, f"{name}BP"),
                mos(table, f"N{name}B2", NMOS, store, closed, f"{name}BN"),
                mos(table, f"N{name}B1", NMOS, f"{name}BN", q, "VSS")]
    return devices


# SIZE TABLE ENTRIES: {device: (model, w, l)}
def inverter_sizes(name, n_w, p_w, length, p_length=None):
    return {f"N{name}": (NMOS, n_w, length), f"P{name}": (PMOS, p_w, p_length or length)}


def gate_sizes(name, count, n_w, p_w, length):
    """Entries of a NAND or NOR with count inputs, every nMOS alike and every pMOS alike."""
    found = {}
    for index in range(1, count + 1):
        found[f"N{name}{index}"] = (NMOS, n_w, length)
        found[f"P{name}{index}"] = (PMOS, p_w, length)
    return found


def aoi22_sizes(name, n_w, p_w, length):
    found = {}
    for group in "AB":
        for index in (1, 2):
            found[f"N{name}{group}{index}"] = (NMOS, n_w, length)
            found[f"P{name}{group}{index}"] = (PMOS, p_w, length)
    return found


def latch_sizes(name, sizes):
    """Entries of latch() from the keys latch_in_n_w, latch_in_p_w, pass_n_w, pass_p_w, latch_n_w,
    latch_p_w, feedback_n_w, feedback_p_w and length."""
    length = sizes["length"]
    found = inverter_sizes(f"{name}IN", sizes["latch_in_n_w"], sizes["latch_in_p_w"], length)
    found[f"N{name}T"] = (NMOS, sizes["pass_n_w"], length)
    found[f"P{name}T"] = (PMOS, sizes["pass_p_w"], length)
    found |= inverter_sizes(f"{name}F", sizes["latch_n_w"], sizes["latch_p_w"], length)
    for index in (1, 2):
        found[f"P{name}B{index}"] = (PMOS, sizes["feedback_p_w"], length)
        found[f"N{name}B{index}"] = (NMOS, sizes["feedback_n_w"], length)
    return found


def gated_latch_sizes(name, sizes):
    found = latch_sizes(name, sizes)
    del found[f"P{name}T"]
    return found | {f"P{name}TC": (PMOS, sizes["pass_p_w"], sizes["length"]),
                    f"P{name}TE": (PMOS, sizes["pass_p_w"], sizes["length"])}


# Sizes that every input latch and small gate of the periphery takes
LATCH_SIZES = {
    "latch_in_n_w": 0.15, "latch_in_p_w": 0.15,
    "pass_n_w": 0.15, "pass_p_w": 0.15,
    "latch_n_w": 0.15, "latch_p_w": 0.3,
    "feedback_n_w": 0.15, "feedback_p_w": 0.15,
    "clock_n_w": 0.3, "clock_p_w": 0.6,
    "length": 0.13,
}
