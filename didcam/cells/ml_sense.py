import json
from pathlib import Path

from didcam.cells import tcam_bit, tcam_compare
from didcam.cells.layout import Drawing
from didcam.cells.schematic import NMOS, PMOS, Device, Schematic, SizeError, sized
from didcam.cells.tcam_store import CellSizeError, report_params

NAME = "ml_sense"
PORTS = ["ML", "VREF", "SAE", "MATCH", "VDD", "VSS"]

# SIZES (um): pair_w is the width of one side of the input pair, split into pair_fingers fingers
SIZES = {
    "pair_w": 1.0,
    "pair_l": 0.26,
    "pair_fingers": 4,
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
    if merged["pair_fingers"] % 4:
        raise SizeError(f"pair_fingers = {merged['pair_fingers']}, not a multiple of 4, so the pair cannot be "
                        "interleaved ABBA in units of two fingers")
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
    """Input fingers in row order, interleaved ABBA in units of two fingers that share a drain, so that
    FML and FREF each have the same number of drain diffusions and both ends of the row are on TAIL."""
    order = []
    for _ in range(sizes["pair_fingers"] // 4):
        order += ["ML", "ML", "VREF", "VREF", "VREF", "VREF", "ML", "ML"]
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

    # INPUT PAIR WITH A DUMMY AT EACH END
    # Each dummy shares the TAIL diffusion of the end finger beside it, and its outer side is on VSS.
    fingers = [mos(finger, NMOS, "FML" if side == "ML" else "FREF", side, "TAIL") for finger, side in pair_order(sizes)]
    placed = [mos("NDUMA", NMOS, "TAIL", "VSS", "VSS"), *fingers, mos("NDUMB", NMOS, "TAIL", "VSS", "VSS")]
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


# LAYOUT (nm)
# The nMOS lie inside a substrate ring on VSS and the pMOS inside an n-well ring on VDD. The ring sides on the
# frame's bottom and top edges are the VSS and VDD rails, centred on the edges as the bits' rails are, so that
# mirrored rows share them. West to east: the input pair, the second stage between its output inverters (nMOS
# below, pMOS above, point-symmetric about its centre), the tail with the stop devices and the SAEB inverter, and
# the SR latch. Every net crosses the rings on Metal2, and the long ones run on Metal3 and Metal4 tracks.
HEIGHT = tcam_bit.HEIGHT
TAP = 300  # diffusion width of a ring side
VSS_RAIL = 100  # half width of the VSS rail
VDD_RAIL = 80  # half width of the VDD rail
RING_M1 = 80  # half width of the Metal1 over the other ring sides
SUBSTRATE_TOP = 1940  # centre of the substrate ring's top side
WELL_BOTTOM = 2720  # centre of the n-well ring's bottom side
WELL_EDGE = SUBSTRATE_TOP + TAP // 2 + 240  # NW.f from the substrate ring
SUBSTRATE_X = 255  # ring sides from the west and east edges
WELL_X = 390

# ROWS: the small devices' contacted diffusions are 0.3 um high and centred on their row, with a row of gate pads
# below and above. A cross-coupled net runs on Metal1 along one pad row and its partner along the other.
ROWS = {"n": 970, "p": 3520}
PAD = 390  # row to pad row
U = 340  # contact to gate; a stub passing a pad one U away keeps M1.b
W_MAX = 300
# A via on a pad row's Metal1 sits 25 nm off the row, on the side away from the contacts' Metal1
VIA_OFF = {("n", "below"): -25, ("n", "above"): 25, ("p", "below"): 25, ("p", "above"): -25}

# INPUT PAIR: fingers and dummies at one pitch, bands aligned at the bottom, VREF gates joined on a poly bar below,
# ML gates in pairs on bars above and the dummies' pads above. The pair ends at PAIR_EAST whatever its pitch.
PAIR_BOTTOM = 610
PAIR_H_MIN = 300  # of the contacted diffusions, the least that holds a contact
PAIR_H_MAX = 700
PAIR_L_MAX = 500
PAIR_PITCH_MAX = 880
PAIR_PADS_MIN = 1350  # the ML pads no lower, so that the ML riser clears the TAIL vias below it
PAIR_EAST = 9900  # centre of the east outer diffusion
PAIR_FINGERS = 8
VREF_X = 690  # the VREF line
VREF_Y = 370  # the VREF gates' bar

# TRACKS: (metal, height) of the long nets' horizontal runs. FML and FREF lie about as far above and below the
# nMOS row as their clamps' pads, with TAIL midway between them over the pair and on Metal4 east of it.
TRACKS = {"TAIL": (3, 920), "TAIL_EAST": (4, 920), "FML": (3, 1505), "FREF": (3, 335), "ML": (3, 3100),
          "MATCH": (3, 2300), "OML": (4, 2800), "OREF": (3, 1555), "LTOP": (4, 3700), "SAE": (4, 4150)}

CORE = PAIR_EAST + 510 + 6 * U  # centre of the second stage
STOP = CORE + 6 * U + 510  # the tail device's drain
NAND = STOP + 2950  # the SR latch's west end
WIDTH = NAND + 8 * U + 900
SAE_X = STOP + 2080  # the SAE line, through the SAEB inverter's pads


def row_of(*items, start=0, step=U):
    return [(item, start + index * step) for index, item in enumerate(items)]


# STRIPS: (row, [(diffusion net or device, x from CORE)]), west to east
STRIPS = {
    "second n": ("n", row_of("OML", "NSET", "VSS", "NCLAMPML", "SET", "NLATML", "VSS", "NLATREF", "CLEAR",
                             "NCLAMPREF", "VSS", "NCLEAR", "OREF", start=-6 * U)),
    "inverter p": ("p", row_of("OML", "PSET", "VDD", start=-6 * U)),
    "latch p": ("p", row_of("SET", "PLATML", "LTOP", "PLATREF", "CLEAR", start=-700, step=350)),
    "inverter p ref": ("p", row_of("VDD", "PCLEAR", "OREF", start=4 * U)),
    "stop": ("n", [("TAIL", 2550), ("NTAIL1", 2910), ("STOP1", 3150), ("NSTOPML", 3390), ("STOP2", 3630),
                   ("NSTOPREF", 3870), ("VSS", 4210), ("NSAEB", 4550), ("SAEB", 4890)]),
    "tail p": ("p", row_of("LTOP", "PLATTAIL", "VDD", "PSAEB", "SAEB", start=3530)),
    "nand n": ("n", row_of("MATCH", "NMATCHA", "MATCHMID", "NMATCHB", "VSS", "NMATCHBB", "MATCHBMID", "NMATCHBA",
                           "MATCHB", start=NAND - CORE)),
    "nand p": ("p", row_of("VDD", "PMATCHA", "MATCH", "PMATCHB", "VDD", "PMATCHBB", "MATCHB", "PMATCHBA", "VDD",
                           start=NAND - CORE)),
    "reset p": ("p", row_of("FML", "PRSTFML", "VDD", "PRSTFREF", "FREF", start=-2 * U)),  # centred over the pair
}
INTERNAL = ("STOP1", "STOP2", "MATCHMID", "MATCHBMID")  # left uncontacted
PADS = {"NSET": "below", "NCLAMPML": "above", "NLATML": "above", "NLATREF": "below", "NCLAMPREF": "below",
        "NCLEAR": "above", "PSET": "below", "PLATML": "above", "PLATREF": "below", "PCLEAR": "above",
        "NTAIL1": "above", "NSTOPML": "below", "NSTOPREF": "above", "NSAEB": "above", "PLATTAIL": "below",
        "PSAEB": "above", "NMATCHA": "above", "NMATCHB": "above", "NMATCHBB": "below", "NMATCHBA": "below",
        "PMATCHA": "below", "PMATCHB": "above", "PMATCHBB": "below", "PMATCHBA": "below", "PRSTFML": "above",
        "PRSTFREF": "above"}
PAD_DX = {"NCLAMPML": 50, "NCLAMPREF": -50, "PSAEB": 50, "PMATCHA": -50}  # contact off the gate, clear of a stub


def pair_pitch(lengths, narrow_lengths):
    """Contact to gate at Cnt.f on both sides of every finger, and Gat.d from the contacted diffusions beside a
    finger narrower than they are."""
    return max(640, *(380 + length for length in lengths), *(440 + length for length in narrow_lengths))


def placed(strip, origin=CORE):
    row, items = STRIPS[strip]
    return row, [(item, origin + x) for item, x in items]


PINS = {"ML": (0, tcam_compare.ML_Y), "VREF": (VREF_X, 0), "SAE": (SAE_X, 0), "MATCH": (WIDTH, TRACKS["MATCH"][1]),
        "VDD": (0, HEIGHT), "VSS": (0, 0)}


# SIZES FROM A SIZING REPORT
def report_sizes(path):
    """params of ml_sense in the leaf_cells section of a sizing report, held against its devices."""
    try:
        raw = json.loads(Path(path).read_text())["leaf_cells"][NAME]["params"]
    except (OSError, ValueError, KeyError, TypeError):
        raw = {}
    counts = {key: raw.get(key) if isinstance(raw, dict) else None for key in ("pair_fingers", "tail_fingers")}

    # report_params reads every other param as a size, so the finger counts are held here
    def table(found):
        for key, value in counts.items():
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise CellSizeError(f"{path}: {NAME} has {key} = {value!r}")
        try:
            return device_sizes({**found, **counts})
        except SizeError as error:
            raise CellSizeError(f"{path}: {NAME}: {error}") from None

    keys = [key for key in SIZES if key not in counts]
    return {**report_params(path, NAME, keys, table), **counts}


def nm(value):
    return int(round(value * 1000))


def pair_names(devices):
    """The pair's fingers with the dummies, west to east."""
    fingers = [name for name in devices if name.startswith("NIN")]
    if len(fingers) != PAIR_FINGERS:
        raise CellSizeError(f"{NAME}: the frame holds {PAIR_FINGERS // 2} fingers a side, not {len(fingers) // 2}")
    return ["NDUMA", *fingers, "NDUMB"]


def pair_geometry(devices):
    """Pitch, height of the contacted diffusions, and x of every diffusion and gate of the pair."""
    names = pair_names(devices)
    height = max(PAIR_H_MIN, *(nm(devices[name].w) for name in names))
    pitch = pair_pitch([nm(devices[name].l) for name in names],
                       [nm(devices[name].l) for name in names if nm(devices[name].w) < height])
    west = PAIR_EAST - 10 * pitch
    drains = [west + pitch * index for index in range(11)]
    gates = [x + pitch // 2 for x in drains[:-1]]
    return names, pitch, height, drains, gates


def gate_limit(items, index, devices):
    """Longest gate the strip holds at items[index], from its neighbours: Cnt.f to a contact where the band is as
    high as the contacted diffusion, Gat.d to it where the band is narrower, Gat.b to a gate across an uncontacted
    diffusion."""
    name, x = items[index]
    spacing = 110 if nm(devices[name].w) >= W_MAX else 140
    limit = None
    for side in (-1, 1):
        net, neighbour = items[index + side]
        if net in INTERNAL:
            other, across = items[index + 2 * side]
            room = 2 * (abs(across - x) - 180) - nm(devices[other].l)
        else:
            room = 2 * (abs(neighbour - x) - 80 - spacing)
        limit = room if limit is None else min(limit, room)
    return limit


def held(devices):
    """Raise CellSizeError for a device that the frame cannot hold."""
    drawn = {items[index][0] for _, items in STRIPS.values() for index in range(1, len(items), 2)}
    drawn |= set(pair_names(devices))
    if set(devices) != drawn:
        raise CellSizeError(f"{NAME}: the frame has no place for {', '.join(sorted(set(devices) - drawn))}")
    for strip in STRIPS:
        _, items = STRIPS[strip]
        for index in range(1, len(items), 2):
            name = items[index][0]
            w, l, limit = nm(devices[name].w), nm(devices[name].l), gate_limit(items, index, devices)
            if not 150 <= w <= W_MAX or l > limit:
                raise CellSizeError(f"{NAME}: {name} is {w / 1000:g} x {l / 1000:g} um, the frame holds W 0.15 to "
                                    f"{W_MAX / 1000:g} um and L up to {limit / 1000:g} um there")
    names, pitch, _, _, _ = pair_geometry(devices)
    for name in names:
        w, l = nm(devices[name].w), nm(devices[name].l)
        if not 150 <= w <= PAIR_H_MAX or l > PAIR_L_MAX or pitch > PAIR_PITCH_MAX:
            raise CellSizeError(f"{NAME}: {name} is {w / 1000:g} x {l / 1000:g} um, the frame holds fingers up to "
                                f"{PAIR_H_MAX / 1000:g} um wide and {PAIR_L_MAX / 1000:g} um long at a pitch of up "
                                f"to {PAIR_PITCH_MAX / 1000:g} um, and needs {pitch / 1000:g} um")


def drawn_devices(devices):
    """Raise CellSizeError where a strip or the pair would draw a device between nets other than its drain and
    source."""
    for _, items in STRIPS.values():
        for index in range(1, len(items), 2):
            device = devices[items[index][0]]
            ends = {items[index - 1][0], items[index + 1][0]}
            if ends != {device.drain, device.source}:
                raise CellSizeError(f"{NAME}: {device.name} is drawn between {' and '.join(sorted(ends))}, its "
                                    f"drain and source are {device.drain} and {device.source}")
    names = pair_names(devices)
    nets = ["VSS"] + ["TAIL", "FML", "TAIL", "FREF", "TAIL", "FREF", "TAIL", "FML", "TAIL"] + ["VSS"]
    gates = ["VSS", "ML", "ML", "VREF", "VREF", "VREF", "VREF", "ML", "ML", "VSS"]
    for index, name in enumerate(names):
        device = devices[name]
        if {nets[index], nets[index + 1]} != {device.drain, device.source} or device.gate != gates[index]:
            raise CellSizeError(f"{NAME}: {name} is drawn between {nets[index]} and {nets[index + 1]} with its gate "
                                f"on {gates[index]}, its drain, gate and source are {device.drain}, {device.gate} "
                                f"and {device.source}")


# DRAWING
def box(drawing, layer, x1, y1, x2, y2):
    drawing.rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def tap_side(drawing, kind, x1, y1, x2, y2, half):
    """One side of a tap ring: its diffusion (x1, y1)-(x2, y2), a row of contacts along it and Metal1 of half
    width half over them, and pSD for a substrate tie. The contacts keep clear of the corners, where the sides
    overlap."""
    box(drawing, "activ", x1, y1, x2, y2)
    if kind == "ptap":
        box(drawing, "psd", x1 - 30, y1 - 30, x2 + 30, y2 + 30)
    pitch = 340
    if x2 - x1 > y2 - y1:
        y = (y1 + y2) // 2
        count = (x2 - x1 - 300) // pitch + 1
        start = (x1 + x2 - (count - 1) * pitch) // 20 * 10
        for index in range(count):
            drawing.contact(start + index * pitch, y)
        box(drawing, "metal1", x1, y - half, x2, y + half)
    else:
        x = (x1 + x2) // 2
        count = (y2 - y1 - 2 * TAP - 520) // pitch + 1
        start = (y1 + y2 - (count - 1) * pitch) // 20 * 10
        for index in range(count):
            drawing.contact(x, start + index * pitch)
        box(drawing, "metal1", x - half, y1, x + half, y2)


def tap_ring(drawing, kind, left, bottom, right, top):
    """A closed ring of tap diffusion whose sides are centred on the rectangle (left, bottom)-(right, top). The
    side on the frame's edge carries the rail's Metal1."""
    half = TAP // 2
    rail = (VSS_RAIL, RING_M1) if kind == "ptap" else (RING_M1, VDD_RAIL)
    for (x1, y1, x2, y2), width in (((left, bottom, right, bottom), rail[0]), ((left, top, right, top), rail[1]),
                                    ((left, bottom, left, top), RING_M1), ((right, bottom, right, top), RING_M1)):
        tap_side(drawing, kind, x1 - half, y1 - half, x2 + half, y2 + half, width)


def gate_pad(drawing, x, y, width=300):
    box(drawing, "gatpoly", x - width // 2, y - 150, x + width // 2, y + 150)
    drawing.contact(x, y)


def vertical(drawing, metal, x, y1, y2, down=False):
    """Metal2 from a via at (x, y1) to one at (x, y2), 0.05 um past each, and of the minimum area, made up
    above or, with down, below."""
    low, high = min(y1, y2) - 145, max(y1, y2) + 145
    if high - low < 720:
        low, high = (high - 720, high) if down else (low, low + 720)
    box(drawing, metal, x - 100, low, x + 100, high)


def track(drawing, net, x1, x2):
    """A net's track from a via at x1 to one at x2."""
    level, y = TRACKS[net]
    box(drawing, f"metal{level}", min(x1, x2) - 145, y - 100, max(x1, x2) + 145, y + 100)


def track_via(drawing, net, x):
    """Vias at x from Metal2 up to a net's track."""
    level, y = TRACKS[net]
    drawing.via(2, x, y)
    if level == 4:
        box(drawing, "metal3", x - 190, y - 190, x + 190, y + 190)
        drawing.via(3, x, y)


def riser(drawing, net, x, y, down=False):
    """Metal2 from a via1 at (x, y) to the net's track, and the vias up to it."""
    vertical(drawing, "metal2", x, y, TRACKS[net][1], down)
    track_via(drawing, net, x)


def landing(drawing, x, y, via_x=None, via_y=None, west=130, east=130, low=80, high=80):
    """Metal1 over a contact at (x, y), reaching west, east, low and high of it, and over a via1 at (via_x, via_y)
    when there is one, with end caps beside the via (V1.c1)."""
    box(drawing, "metal1", x - west, y - low, x + east, y + high)
    if via_x is not None:
        box(drawing, "metal1", via_x - 145, via_y - 105, via_x + 145, via_y + 105)
        drawing.via(1, via_x, via_y)


def draw_strip(drawing, strip, devices, origin=CORE):
    """Diffusion, gates, pads and contacts of a strip. The contacted diffusions are 0.3 um high; a narrower band
    joins them under each gate."""
    row, items = placed(strip, origin)
    y = ROWS[row]
    for index, (item, x) in enumerate(items):
        if index % 2 == 0:
            if item not in INTERNAL:
                box(drawing, "activ", x - 150, y - 150, x + 150, y + 150)
                drawing.contact(x, y)
            continue
        w, l = nm(devices[item].w), nm(devices[item].l)
        west, east = items[index - 1][1], items[index + 1][1]
        box(drawing, "activ", west, y - w // 2, east, y + w // 2)
        pad = y + PAD if PADS[item] == "above" else y - PAD
        box(drawing, "gatpoly", x - l // 2, min(y - w // 2 - 180, pad), x + l // 2, max(y + w // 2 + 180, pad))
        gate_pad(drawing, x + PAD_DX.get(item, 0), pad, max(300, l))


def draw_pair(drawing, devices):
    """The input pair and its dummies in one diffusion, west to east at one pitch. The contacted diffusions are
    as high as the widest finger, so that a narrower finger leaves its neighbours as they are."""
    names, _, height, drains, gates = pair_geometry(devices)
    top = PAIR_BOTTOM + height
    pads = max(top + 240, PAIR_PADS_MIN)

    # DIFFUSION AND GATES
    count = max(1, (height - 300) // 340 + 1)
    first = PAIR_BOTTOM + (height - (count - 1) * 340) // 20 * 10
    contacts = [first + 340 * index for index in range(count)]
    for x in drains:
        box(drawing, "activ", x - 150, PAIR_BOTTOM, x + 150, top)
        for y in contacts:
            drawing.contact(x, y)
    for index, name in enumerate(names):
        w, l = nm(devices[name].w), nm(devices[name].l)
        x = gates[index]
        box(drawing, "activ", drains[index], PAIR_BOTTOM, drains[index + 1], PAIR_BOTTOM + w)
        if devices[name].gate == "VREF":
            box(drawing, "gatpoly", x - l // 2, VREF_Y, x + l // 2, PAIR_BOTTOM + w + 180)
        else:
            box(drawing, "gatpoly", x - l // 2, PAIR_BOTTOM - 180, x + l // 2, pads)
    length = max(nm(devices[name].l) for name in names)
    for first_gate, last_gate, y, x in ((1, 2, pads, drains[2]), (7, 8, pads, drains[8]),
                                        (3, 6, VREF_Y, drains[5])):
        box(drawing, "gatpoly", gates[first_gate] - max(150, length // 2), y - 150,
            gates[last_gate] + max(150, length // 2), y + 150)
        drawing.contact(x, y)
    for x in (gates[0], gates[9]):
        gate_pad(drawing, x, pads, max(300, length))
    return drains, gates, contacts, pads


def pad_row(row, side):
    return ROWS[row] + (PAD if side == "above" else -PAD)


def path(drawing, row, side, x1, x2, west=130, east=130):
    """Metal1 along a pad row over the contacts from x1 to x2."""
    y = pad_row(row, side)
    box(drawing, "metal1", x1 - west, y - 80, x2 + east, y + 80)


def path_via(drawing, row, side, x):
    """A via1 on a pad row's Metal1 at x; returns the via's height."""
    y = pad_row(row, side)
    y_via = y + VIA_OFF[row, side]
    box(drawing, "metal1", x - 145, min(y - 80, y_via - 105), x + 145, max(y + 80, y_via + 105))
    drawing.via(1, x, y_via)
    return y_via


def stub(drawing, x, y1, y2):
    """Metal1 from a contact at (x, y1) to y2, with end caps beside the contact (M1.c1)."""
    box(drawing, "metal1", x - 80, min(y1, y2), x + 80, max(y1, y2))
    box(drawing, "metal1", x - 130, y1 - 80, x + 130, y1 + 80)


def route(drawing, pair):
    """Supplies, the nets between the devices, and the pins."""
    drains, gates, contacts, pads = pair
    n, p = ROWS["n"], ROWS["p"]

    def x_of(strip, item, origin=CORE):
        return next(x for name, x in placed(strip, origin)[1] if name == item)

    # INPUT PAIR: every diffusion's contacts under a stub; the outer ones on VSS up to the substrate ring
    low = contacts[0] - 130
    stub_top = max(contacts[-1] + 130, low + 360)
    stub_half = max(125, 10 * -(-4500 // (stub_top - low)))  # M1.d
    assert stub_top <= pads - 260, (stub_top, pads)
    via_y = (low + stub_top) // 20 * 10
    for x in drains[1:-1]:
        box(drawing, "metal1", x - stub_half, low, x + stub_half, stub_top)
        drawing.via(1, x, via_y)
    for x in (drains[0], drains[-1]):
        stub(drawing, x, contacts[0], SUBSTRATE_TOP)

    # DUMMY GATES: their pads joined to the outer diffusions
    box(drawing, "metal1", drains[0] - 80, pads - 80, gates[0] + 130, pads + 80)
    box(drawing, "metal1", gates[9] - 130, pads - 80, drains[-1] + 80, pads + 80)

    # VREF: the VREF gates' bar west on Metal1 to the VREF line
    box(drawing, "metal1", VREF_X - 145, VREF_Y - 80, drains[5] + 130, VREF_Y + 80)
    box(drawing, "metal1", VREF_X - 145, VREF_Y - 80, VREF_X + 145, VREF_Y + 130)
    drawing.via(1, VREF_X, VREF_Y + 25)
    box(drawing, "metal2", VREF_X - 100, 0, VREF_X + 100, HEIGHT)

    # ML: both pairs of ML gates on one Metal1 bar, up at the pair's middle to the ML track and west to the pin
    box(drawing, "metal1", drains[2] - 130, pads - 80, drains[8] + 130, pads + 80)
    box(drawing, "metal1", drains[5] - 145, pads - 80, drains[5] + 145, pads + 130)
    drawing.via(1, drains[5], pads + 25)
    riser(drawing, "ML", drains[5], pads + 25)
    level, ml_track = TRACKS["ML"]
    ml_y = tcam_compare.ML_Y
    box(drawing, f"metal{level}", 0, ml_track - 100, drains[5] + 145, ml_track + 100)
    box(drawing, f"metal{level}", 0, min(ml_y, ml_track) - 100, 200, max(ml_y, ml_track) + 100)

    # TAIL: the five sources up or down to the TAIL track and east to the tail device
    tail_track = TRACKS["TAIL"][1]
    for x in drains[1:-1:2]:
        high = max(via_y, tail_track) + 100
        box(drawing, "metal2", x - 280, min(via_y, tail_track, high - 360) - 100, x + 280, high)
        assert high <= pads + 25 - 145 - 210, "TAIL meets the ML riser"
        track_via(drawing, "TAIL", x)
    tail = x_of("stop", "TAIL") - 50
    track(drawing, "TAIL", drains[1], PAIR_EAST)
    drawing.via(3, PAIR_EAST, TRACKS["TAIL"][1])
    track(drawing, "TAIL_EAST", PAIR_EAST, tail)
    riser(drawing, "TAIL_EAST", tail, n)
    landing(drawing, tail + 50, n, tail, n, east=250, low=105, high=105)

    # FML AND FREF: the outer drains up to the reset devices over the pair, the inner ones to their tracks, and
    # both tracks from the same west end east to the far clamp. Each net's Metal2 is as long as the other's.
    clamp_ml = x_of("second n", "NCLAMPML") + 80
    clamp_ref = x_of("second n", "NCLAMPREF") - 80
    clamp_y = {"FML": pad_row("n", PADS["NCLAMPML"]) + VIA_OFF["n", PADS["NCLAMPML"]],
               "FREF": pad_row("n", PADS["NCLAMPREF"]) + VIA_OFF["n", PADS["NCLAMPREF"]]}
    ends = {net: (TRACKS[net][1], via_y) for net in clamp_y}
    metal2 = {net: p - min(ends[net]) + abs(TRACKS[net][1] - via_y) for net in clamp_y}
    for net, riser_x, inner, clamp in (("FML", drains[2], drains[8], clamp_ml),
                                        ("FREF", drains[4], drains[6], clamp_ref)):
        y = TRACKS[net][1]
        vertical(drawing, "metal2", riser_x, min(y, via_y), p)
        track_via(drawing, net, riser_x)
        extra = max(metal2.values()) - metal2[net]
        vertical(drawing, "metal2", inner, via_y, y + (extra if y > via_y else -extra))
        track_via(drawing, net, inner)
        vertical(drawing, "metal2", clamp, y, clamp_y[net], down=y > clamp_y[net])
        track_via(drawing, net, clamp)
    track(drawing, "FREF", drains[4], clamp_ref)
    track(drawing, "FML", drains[2], clamp_ml + (clamp_ref - drains[4]) - (clamp_ml - drains[2]))
    clamp = x_of("second n", "NCLAMPML") + PAD_DX["NCLAMPML"]
    landing(drawing, clamp, pad_row("n", "above"), clamp_ml, clamp_y["FML"], east=320, high=130)
    clamp = x_of("second n", "NCLAMPREF") + PAD_DX["NCLAMPREF"]
    landing(drawing, clamp, pad_row("n", "below"), clamp_ref, clamp_y["FREF"], west=320, low=130)

    # RESET DEVICES over the pair: SAE on one Metal1 bar above, VDD down to the n-well ring
    reset = drains[3]
    _, items = placed("reset p", reset)
    fml, fref = items[0][1], items[4][1]
    landing(drawing, fml, p, drains[2], p, west=400 + max(0, fml - drains[2]), low=105, high=105)
    landing(drawing, fref, p, drains[4], p, east=400 + max(0, drains[4] - fref), low=105, high=105)
    stub(drawing, reset, p, WELL_BOTTOM)
    path(drawing, "p", "above", items[1][1], items[3][1])
    riser(drawing, "SAE", reset, path_via(drawing, "p", "above", reset))

    # SECOND STAGE: SET on the pad rows below both strips, CLEAR on those above, each row's two nets crossing at
    # its middle, and SET and CLEAR each up on Metal2 half a step off the middle
    for row, strip, latch in (("n", "second n", "second n"), ("p", "inverter p", "latch p")):
        inverter = "NSET" if row == "n" else "PSET"
        inverter_ref = "NCLEAR" if row == "n" else "PCLEAR"
        cross, cross_ref = ("NLATREF", "NLATML") if row == "n" else ("PLATREF", "PLATML")
        strip_ref = "second n" if row == "n" else "inverter p ref"
        path(drawing, row, "below", x_of(strip, inverter), x_of(latch, cross))
        path(drawing, row, "above", x_of(latch, cross_ref), x_of(strip_ref, inverter_ref))
        stub(drawing, x_of(latch, "SET"), ROWS[row], pad_row(row, "below"))
        stub(drawing, x_of(latch, "CLEAR"), ROWS[row], pad_row(row, "above"))
    # Both span the same heights, so that each passes its own side's clamp pad alike.
    ends = [(path_via(drawing, "n", side, x), path_via(drawing, "p", side, x))
            for x, side in ((CORE - 3 * U // 2, "below"), (CORE + 3 * U // 2, "above"))]
    low, high = min(min(pair) for pair in ends), max(max(pair) for pair in ends)
    for x in (CORE - 3 * U // 2, CORE + 3 * U // 2):
        vertical(drawing, "metal2", x, low, high)

    # VSS AND VDD of the second stage: the outer sources to the rings, the middle one down on Metal2
    stub(drawing, CORE - 4 * U, n, SUBSTRATE_TOP)
    stub(drawing, CORE + 4 * U, n, 0)
    stub(drawing, CORE - 4 * U, p, HEIGHT)
    stub(drawing, CORE + 4 * U, p, WELL_BOTTOM)
    rail_via(drawing, CORE, n)

    # OML AND OREF: each inverter's drains joined on Metal2, which meets the net's track
    for net, x, side in (("OML", CORE - 6 * U, 1), ("OREF", CORE + 6 * U, -1)):
        via_x = x + 15 * side
        for row in ("n", "p"):
            landing(drawing, x, ROWS[row], via_x, ROWS[row], west=130 if side > 0 else 370,
                    east=370 if side > 0 else 130, low=105, high=105)
        vertical(drawing, "metal2", via_x, n, p)
        track_via(drawing, net, via_x)

    # LTOP: from the latch's sources on its track to the latch tail
    landing(drawing, CORE, p, CORE, p, west=215, east=215, low=105, high=105)
    riser(drawing, "LTOP", CORE, p)
    ltop = x_of("tail p", "LTOP")
    landing(drawing, ltop, p, ltop + 170, p, east=315, low=105, high=105)
    riser(drawing, "LTOP", ltop + 170, p)
    track(drawing, "LTOP", CORE, ltop + 170)

    # TAIL AND STOP DEVICES: SAE, OML and OREF from their tracks to the pads
    for name, net in (("NTAIL1", "SAE"), ("NSTOPML", "OML"), ("NSTOPREF", "OREF")):
        x, side = x_of("stop", name), PADS[name]
        y = pad_row("n", side)
        y_via = y + VIA_OFF["n", side]
        landing(drawing, x, y, x, y_via, west=215, east=215, low=80 if side == "above" else 130,
                high=130 if side == "above" else 80)
        riser(drawing, net, x, y_via)
    stub(drawing, x_of("stop", "VSS"), n, 0)

    # SAE AND SAEB: the SAE line through both inverter pads; SAEB on Metal2 from the nMOS drain to the latch
    # tail's pad, along the pad row below the pMOS
    box(drawing, "metal2", SAE_X - 100, 0, SAE_X + 100, HEIGHT)
    for name, row in (("NSAEB", "n"), ("PSAEB", "p")):
        x, side = x_of("stop" if row == "n" else "tail p", name), PADS[name]
        y = pad_row(row, side)
        y_via = y + VIA_OFF[row, side]
        x += PAD_DX.get(name, 0)
        landing(drawing, x, y, SAE_X, y_via, east=300, low=80 if y_via > y else 130, high=130 if y_via > y else 80)
    track_via(drawing, "SAE", SAE_X)
    track(drawing, "SAE", reset, SAE_X)
    saeb = x_of("stop", "SAEB")
    saeb_via = saeb + 150
    landing(drawing, saeb, n, saeb_via, n, west=200, low=105, high=105)
    stub(drawing, saeb, p, pad_row("p", "below"))
    path(drawing, "p", "below", x_of("tail p", "PLATTAIL"), saeb_via, east=145)
    vertical(drawing, "metal2", saeb_via, n, path_via(drawing, "p", "below", saeb_via))
    stub(drawing, x_of("tail p", "VDD"), p, HEIGHT)

    # SR LATCH: MATCH on the pad rows below both strips, MATCHB on those above
    def nand(index):
        return NAND + index * U

    path(drawing, "n", "below", nand(0), nand(5))
    path(drawing, "n", "above", nand(3), nand(8))
    path(drawing, "p", "below", nand(2), nand(5), west=80)
    path(drawing, "p", "above", nand(3), nand(6))
    stub(drawing, nand(0), n, pad_row("n", "below"))
    stub(drawing, nand(8), n, pad_row("n", "above"))
    stub(drawing, nand(2), p, pad_row("p", "below"))
    stub(drawing, nand(6), p, pad_row("p", "above"))
    for x, side in ((nand(2) + U // 2, "below"), (nand(5) + U // 2, "above")):
        vertical(drawing, "metal2", x, path_via(drawing, "n", side, x), path_via(drawing, "p", side, x))
    track_via(drawing, "MATCH", nand(2) + U // 2)
    level, match_track = TRACKS["MATCH"]
    box(drawing, f"metal{level}", nand(2) + U // 2 - 145, match_track - 100, WIDTH, match_track + 100)
    rail_via(drawing, nand(4), n)
    landing(drawing, nand(4), p, nand(4), p, west=215, east=215, low=105, high=105)
    vertical(drawing, "metal2", nand(4), WELL_BOTTOM - 70, p)
    box(drawing, "metal1", nand(4) - 145, WELL_BOTTOM - 175, nand(4) + 145, WELL_BOTTOM + 80)
    drawing.via(1, nand(4), WELL_BOTTOM - 70)
    stub(drawing, nand(0), p, HEIGHT)
    stub(drawing, nand(8), p, HEIGHT)

    # OML AND OREF to the SR latch's gates
    oml, oref = nand(1) - 70, nand(7)
    for x, contact, side in ((oml, nand(1), "above"), (oref, nand(7), "below")):
        y = pad_row("n", side)
        y_via = y + VIA_OFF["n", side]
        landing(drawing, contact, y, x, y_via, west=215, east=215, low=80 if side == "above" else 130,
                high=130 if side == "above" else 80)
    y_p = pad_row("p", "below") + VIA_OFF["p", "below"]
    landing(drawing, nand(1) + PAD_DX["PMATCHA"], pad_row("p", "below"), oml, y_p, west=300, high=130)
    landing(drawing, nand(7), pad_row("p", "below"), oref, y_p, west=215, east=215, high=130)
    for net, x, y_n in (("OML", oml, pad_row("n", "above") + 25), ("OREF", oref, pad_row("n", "below") - 25)):
        vertical(drawing, "metal2", x, y_n, y_p)
        riser(drawing, net, x, y_p)
    track(drawing, "OML", CORE - 6 * U + 15, oml)
    track(drawing, "OREF", CORE + 6 * U - 15, oref)

    # PINS
    ml_y = tcam_compare.ML_Y
    drawing.pin("metal3", "ML", 0, ml_y - 100, 200, ml_y + 100)
    drawing.pin("metal2", "VREF", VREF_X - 100, 0, VREF_X + 100, 200)
    drawing.pin("metal2", "SAE", SAE_X - 100, 0, SAE_X + 100, 200)
    drawing.pin("metal3", "MATCH", WIDTH - 200, match_track - 100, WIDTH, match_track + 100)
    drawing.pin("metal1", "VDD", 0, HEIGHT - VDD_RAIL, 240, HEIGHT + VDD_RAIL)
    drawing.pin("metal1", "VSS", 0, -VSS_RAIL, 240, VSS_RAIL)


def rail_via(drawing, x, y):
    """A source at (x, y) trapped between the cross-coupled nets' Metal1, down on Metal2 to the VSS rail."""
    landing(drawing, x, y, x, y, west=215, east=215, low=105, high=105)
    vertical(drawing, "metal2", x, 150, y)
    box(drawing, "metal1", x - 145, -VSS_RAIL, x + 145, 255)
    drawing.via(1, x, 150)


def draw(layout, sizes):
    """The cell at the params of a sizing report (report_sizes), each device as schematic() gives it."""
    sizes = checked(sizes)
    devices = {device.name: device for device in schematic(device_sizes(sizes), sizes=sizes).devices}
    held(devices)
    drawn_devices(devices)
    drawing = Drawing(layout, NAME)

    # RINGS AND WELL
    tap_ring(drawing, "ptap", SUBSTRATE_X, 0, WIDTH - SUBSTRATE_X, SUBSTRATE_TOP)
    tap_ring(drawing, "ntap", WELL_X, WELL_BOTTOM, WIDTH - WELL_X, HEIGHT)
    box(drawing, "nwell", 0, WELL_EDGE, WIDTH, HEIGHT + 390)
    box(drawing, "psd", WELL_X + 180, WELL_BOTTOM + 180, WIDTH - WELL_X - 180, HEIGHT - 180)
    box(drawing, "metal1", 0, -VSS_RAIL, WIDTH, VSS_RAIL)
    box(drawing, "metal1", 0, HEIGHT - VDD_RAIL, WIDTH, HEIGHT + VDD_RAIL)

    # DEVICES
    pair = draw_pair(drawing, devices)
    for strip in STRIPS:
        draw_strip(drawing, strip, devices, pair[0][3] if strip == "reset p" else CORE)
    route(drawing, pair)
    return drawing.cell
