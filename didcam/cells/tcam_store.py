import json
import math
from pathlib import Path

from didcam.cells.layout import Drawing
from didcam.cells.schematic import NMOS, PMOS, Device, Schematic, sized

NAME = "tcam_store"
PORTS = ["WL", "D1", "D1B", "D2", "D2B", "O1", "O1B", "O2", "O2B", "VDD", "VSS"]

# FIRST-CUT SIZES (um): the sizer's defaults and the schematic's when no sizes are given
W_PULLDOWN = 0.30
W_ACCESS = 0.30
W_PULLUP = 0.15
LENGTH = 0.13
DRAWN = {"w_access": W_ACCESS, "w_pulldown": W_PULLDOWN, "w_pullup": W_PULLUP, "length": LENGTH}


class CellSizeError(ValueError):
    pass


# SIZES FROM A SIZING REPORT
def report_params(path, cell, keys, table):
    """params of one cell in the leaf_cells section of a sizing report, held against its devices."""
    path = Path(path)
    if not path.is_file():
        raise CellSizeError(f"{path}: no such sizing report")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise CellSizeError(f"{path}: not JSON ({error})") from None
    cells = report.get("leaf_cells") if isinstance(report, dict) else None
    if not isinstance(cells, dict):
        raise CellSizeError(f"{path}: no leaf_cells section")
    entry = cells.get(cell)
    if not isinstance(entry, dict) or not isinstance(entry.get("params"), dict) or not isinstance(entry.get("devices"), dict):
        raise CellSizeError(f"{path}: leaf_cells has no params and devices of {cell}")

    params = {}
    for key in keys:
        value = entry["params"].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CellSizeError(f"{path}: {cell} has {key} = {value!r}")
        params[key] = float(value)

    # The netlister reads the devices and the drawing reads the params, so both must agree.
    expected = table(params)
    listed = entry["devices"]
    if set(listed) != set(expected):
        raise CellSizeError(f"{path}: {cell} lists devices {sorted(listed)}, its params give {sorted(expected)}")
    for device, (model, w, l) in expected.items():
        item = listed[device]
        found = (item.get("model"), item.get("w_um"), item.get("l_um")) if isinstance(item, dict) else (None, None, None)
        numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in found[1:])
        if found[0] != model or not numbers or abs(found[1] - w) > 1e-9 or abs(found[2] - l) > 1e-9:
            raise CellSizeError(f"{path}: {cell} device {device} is {found}, its params give {(model, w, l)}")
    return params


def report_sizes(path):
    return report_params(path, NAME, DRAWN, device_sizes)


def drawn_nm(sizes, key, low, high, cell=NAME):
    """A size in nm on the 10 nm grid, within what the frame can hold."""
    value = sizes[key] * 1000
    drawn = int(round(value / 10)) * 10
    if abs(value - drawn) > 1e-6:
        raise CellSizeError(f"{cell}: {key} = {sizes[key]} um is off the 10 nm grid")
    if not low <= drawn <= high:
        held = f"{low / 1000:g} um only" if low == high else f"{low / 1000:g} to {high / 1000:g} um"
        raise CellSizeError(f"{cell}: {key} = {sizes[key]} um, the frame holds {held}")
    return drawn


def device_sizes(sizes):
    length = sizes["length"]
    found = {}
    for index in (1, 2):
        for name in (f"NA{index}", f"NAB{index}"):
            found[name] = (NMOS, sizes["w_access"], length)
        for name in (f"ND{index}", f"NDB{index}"):
            found[name] = (NMOS, sizes["w_pulldown"], length)
        for name in (f"PU{index}", f"PUB{index}"):
            found[name] = (PMOS, sizes["w_pullup"], length)
    return found


def latch_devices(index, devices=None):
    devices = devices or device_sizes(DRAWN)
    q, qb = f"O{index}", f"O{index}B"
    d, db = f"D{index}", f"D{index}B"

    def mos(name, model, drain, gate, source, bulk):
        return Device(name, model, drain, gate, source, bulk, *sized(devices, name, model))

    return [
        mos(f"NA{index}", NMOS, d, "WL", q, "VSS"),
        mos(f"ND{index}", NMOS, q, qb, "VSS", "VSS"),
        mos(f"NDB{index}", NMOS, qb, q, "VSS", "VSS"),
        mos(f"NAB{index}", NMOS, db, "WL", qb, "VSS"),
        mos(f"PU{index}", PMOS, q, qb, "VDD", "VDD"),
        mos(f"PUB{index}", PMOS, qb, q, "VDD", "VDD"),
    ]


def schematic(devices=None, name=NAME, sizes=None):
    return Schematic(name, PORTS, latch_devices(1, devices) + latch_devices(2, devices))


# FRAME (nm): origin at the VSS rail centre, VDD rail centre on the top edge
WIDTH = 5760
HEIGHT = 2650
LATCH_PITCH = 2880
LATCH_MARGIN = 105
STRIP = 870  # bottom of the nMOS diffusion

# column centres within one latch, from its diffusion's west edge. The nMOS storage-node contacts
# (n1, n3) sit 60 nm inside their straps (c1, c3), so that a 0.15 um access device keeps its gate
# 0.07 um off the widened contact diffusion on both sides (Gat.d).
COLUMNS = {"c0": 150, "g0": 435, "c1": 660, "n1": 720, "g1": 1050, "c2": 1335,
           "g2": 1620, "n3": 1950, "c3": 2010, "g3": 2235, "c4": 2520}
LATCH_LENGTH = 2670

# track centres used by the bit cell above this one
O1_TRACK = LATCH_MARGIN + COLUMNS["c1"]
O2B_TRACK = LATCH_MARGIN + LATCH_PITCH + COLUMNS["c3"]
D_TRACKS = {
    "D1": LATCH_MARGIN + COLUMNS["c0"],
    "D1B": LATCH_MARGIN + COLUMNS["c4"],
    "D2": LATCH_MARGIN + LATCH_PITCH + COLUMNS["c0"],
    "D2B": LATCH_MARGIN + LATCH_PITCH + COLUMNS["c4"],
}
WL_Y = STRIP - 425


def draw_rails(drawing, width, vss_y, vdd_y=None):
    """VSS rail over a substrate tie, and optionally VDD over an n-well tie."""
    drawing.rect("activ", LATCH_MARGIN, vss_y - 150, width - LATCH_MARGIN, vss_y + 150)
    drawing.rect("psd", 0, vss_y - 180, width, vss_y + 180)
    drawing.contact_row(LATCH_MARGIN + 70, width - LATCH_MARGIN - 70, vss_y)
    drawing.rect("metal1", 0, vss_y - 120, width, vss_y + 120)
    if vdd_y is None:
        return
    drawing.rect("activ", 240, vdd_y - 150, width - 240, vdd_y + 150)
    drawing.contact_row(310, width - 310, vdd_y)
    drawing.rect("metal1", 0, vdd_y - 120, width, vdd_y + 120)


def draw_latch(drawing, x0, jumper, wl_contact, widths):
    """One 6T latch. jumper names the storage column tied up to metal2 (c1 or c3); widths are the
    access, pull-down and pull-up widths in nm."""
    col = {key: x0 + value for key, value in COLUMNS.items()}
    access, pull_down, pull_up = widths
    n0 = STRIP
    p0 = STRIP + 1120

    # DIFFUSION: a band at each device's width, widened to 0.30 um at every contact
    drawing.rect("activ", x0, n0, col["n1"], n0 + access)
    drawing.rect("activ", col["n1"], n0, col["n3"], n0 + pull_down)
    drawing.rect("activ", col["n3"], n0, x0 + LATCH_LENGTH, n0 + access)
    for key in ("c0", "n1", "c2", "n3", "c4"):
        drawing.rect("activ", col[key] - 150, n0, col[key] + 150, n0 + 300)
    drawing.rect("activ", col["c1"] - 150, p0, col["c3"] + 150, p0 + pull_up)
    for key in ("c1", "c2", "c3"):
        drawing.rect("activ", col[key] - 150, p0, col[key] + 150, p0 + 300)
    drawing.rect("psd", col["c1"] - 330, STRIP + 710, col["c3"] + 330, STRIP + 1600)

    # GATES
    for key in ("g1", "g2"):
        drawing.rect("gatpoly", col[key] - 65, n0 - 180, col[key] + 65, p0 + 150 + 180)
    for key in ("g0", "g3"):
        drawing.rect("gatpoly", col[key] - 65, n0 - 490, col[key] + 65, n0 + 480)
    drawing.rect("gatpoly", col["g0"] - 65, n0 - 490, col["g3"] + 65, n0 - 360)

    # CONTACTS ON DIFFUSION
    for key in ("c0", "n1", "c2", "n3", "c4"):
        drawing.contact(col[key], n0 + 150)
    for key in ("c1", "c2", "c3"):
        drawing.contact(col[key], p0 + 150)

    # STORAGE NODES AND CROSS-COUPLING
    for key in ("c1", "c3"):
        drawing.rect("metal1", col[key] - 80, n0 + 20, col[key] + 80, p0 + 280)
    for strap, contact in (("c1", "n1"), ("c3", "n3")):
        left, right = sorted((col[strap], col[contact]))
        drawing.rect("metal1", left - 80, n0 + 20, right + 80, n0 + 280)
    drawing.rect("metal1", col["c1"] - 80, n0 + 470 + 330, col["g2"] + 130, n0 + 470 + 490)
    drawing.rect("metal1", col["g1"] - 130, n0 + 460, col["c3"] + 80, n0 + 620)
    drawing.contact(col["g2"], n0 + 880)
    drawing.rect("gatpoly", col["g2"] - 150, n0 + 730, col["g2"] + 150, n0 + 1030)
    drawing.contact(col["g1"], n0 + 540)
    drawing.rect("gatpoly", col["g1"] - 150, n0 + 390, col["g1"] + 150, n0 + 690)

    # SUPPLY STRAPS
    drawing.rect("metal1", col["c2"] - 80, 0, col["c2"] + 80, n0 + 280)
    drawing.rect("metal1", col["c2"] - 80, p0 + 20, col["c2"] + 80, HEIGHT)

    # DATA LINE CONTACTS
    for key in ("c0", "c4"):
        drawing.rect("metal1", col[key] - 105, n0 - 135, col[key] + 105, n0 + 295)
        drawing.via(1, col[key], n0 + 150)

    # STORAGE NODE UP TO METAL2
    drawing.rect("metal1", col[jumper] - 105, n0 - 45, col[jumper] + 105, n0 + 280)
    drawing.via(1, col[jumper], n0 + 100)
    drawing.rect("metal2", col[jumper] - 100, 0, col[jumper] + 100, n0 + 345)

    # WORD LINE CONTACT, POLY PAD MERGED INTO THE NEAREST ACCESS GATE
    x = x0 + wl_contact
    drawing.contact(x, WL_Y)
    if x > col["g2"]:
        drawing.rect("gatpoly", x - 150, WL_Y - 150, col["g3"] + 65, WL_Y + 150)
    else:
        drawing.rect("gatpoly", col["g0"] - 65, WL_Y - 150, x + 150, WL_Y + 150)
    drawing.rect("metal1", x - 160, WL_Y - 145, x + 160, WL_Y + 145)
    drawing.via(1, x, WL_Y)
    drawing.rect("metal2", x - 145, WL_Y - 250, x + 145, WL_Y + 250)
    drawing.via(2, x, WL_Y)
    return col


def draw(layout, sizes):
    """The cell at the params of a sizing report (report_sizes)."""
    widths = (drawn_nm(sizes, "w_access", 150, 300), drawn_nm(sizes, "w_pulldown", 150, 300),
              drawn_nm(sizes, "w_pullup", 150, 150))
    drawn_nm(sizes, "length", 130, 130)
    drawing = Drawing(layout, NAME)
    draw_rails(drawing, WIDTH, 0, HEIGHT)
    drawing.rect("nwell", 0, STRIP + 710, WIDTH, HEIGHT + 390)

    first = draw_latch(drawing, LATCH_MARGIN, "c1", 2000, widths)
    second = draw_latch(drawing, LATCH_MARGIN + LATCH_PITCH, "c3", 665, widths)
    drawing.rect("metal3", 0, WL_Y - 100, WIDTH, WL_Y + 100)

    # DATA LINES
    for name, x in D_TRACKS.items():
        drawing.rect("metal2", x - 100, 0, x + 100, HEIGHT)
        drawing.pin("metal2", name, x - 100, HEIGHT - 200, x + 100, HEIGHT)

    # PINS
    drawing.pin("metal3", "WL", 0, WL_Y - 100, 200, WL_Y + 100)
    drawing.pin("metal1", "VSS", 0, -120, 240, 120)
    drawing.pin("metal1", "VDD", 0, HEIGHT - 120, 240, HEIGHT + 120)
    drawing.pin("metal2", "O1", O1_TRACK - 100, 0, O1_TRACK + 100, 200)
    drawing.pin("metal2", "O2B", O2B_TRACK - 100, 0, O2B_TRACK + 100, 200)
    drawing.pin("metal1", "O1B", first["c3"] - 80, STRIP + 700, first["c3"] + 80, STRIP + 860)
    drawing.pin("metal1", "O2", second["c1"] - 80, STRIP + 700, second["c1"] + 80, STRIP + 860)
    return drawing.cell
