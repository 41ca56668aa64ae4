from didcam.cells import tcam_store
from didcam.cells.layout import Drawing
from didcam.cells.schematic import NMOS, Device, Schematic, sized
from didcam.cells.tcam_store import CellSizeError, draw_rails, drawn_nm, report_params

NAME = "tcam_compare"
PORTS = ["ML", "SL1", "SLB2", "O1", "O2B", "CFOOT", "VSS"]

# FIRST-CUT SIZES (um): the sizer's defaults and the schematic's when no sizes are given
W_SEARCH = 0.15
W_DATA = 0.30
LENGTH = 0.13
DRAWN = {"w_search": W_SEARCH, "w_data": W_DATA, "length": LENGTH}


def device_sizes(sizes):
    search = (NMOS, sizes["w_search"], sizes["length"])
    data = (NMOS, sizes["w_data"], sizes["length"])
    return {"NSA": search, "NDA": data, "NSB": search, "NDB": data}


def report_sizes(path):
    return report_params(path, NAME, DRAWN, device_sizes)


def schematic(devices=None, name=NAME, sizes=None):
    devices = devices or device_sizes(DRAWN)

    def stack(search, data, search_gate, data_gate, mid):
        return [Device(search, NMOS, "ML", search_gate, mid, "VSS", *sized(devices, search, NMOS)),
                Device(data, NMOS, mid, data_gate, "CFOOT", "VSS", *sized(devices, data, NMOS))]

    return Schematic(name, PORTS, stack("NSA", "NDA", "SLB2", "O1", "MIDA") + stack("NSB", "NDB", "SL1", "O2B", "MIDB"))


# FRAME (nm): VSS rail centre on the top edge, shared with tcam_store
WIDTH = tcam_store.WIDTH
HEIGHT = 1690
ML_Y = HEIGHT - 630
CFOOT_Y = HEIGHT - 1480
SLB2_TRACK = 1440
SL1_TRACK = 4320
PINS = {"ML": (0, ML_Y), "SL1": (SL1_TRACK, 0), "SLB2": (SLB2_TRACK, 0), "O1": (tcam_store.O1_TRACK, HEIGHT),
        "O2B": (tcam_store.O2B_TRACK, HEIGHT), "CFOOT": (0, CFOOT_Y), "VSS": (0, HEIGHT)}

# STACKS: each runs north from its foot contact on the CFOOT rail to its own ML contact, which sits
# under the ML via stack, so ML has no Metal1 beyond the via stack. Stack B mirrors stack A. The via
# stack's Metal2 pad is centred between SLB2 and the bit's D1B track, where ML couples least to both.
ML_CONTACT_X = 2030  # stack A
FOOT_Y = 260  # the foot diffusion keeps 0.105 um, half the Activ space, off the mirrored row below
TIE_Y = HEIGHT - 150  # south edge of the VSS tie's diffusion
CUT_PAD = (210, 430)  # Metal1 under one via at its minimum area (M1.d)
ML_PAD = (250, 580)  # Metal2 of the via stack at its minimum area (M2.d)
O1_PAD_Y = HEIGHT - 120 - 180 - CUT_PAD[1] // 2  # as high as the VSS rail allows (M1.b)
O1_STRAP = 720  # Metal2 down from the storage cell, at least its minimum area


def gate_to_contact(width):
    """Gate centre to contact centre. A band narrower than the 0.30 um contact diffusion also needs
    the gate's end cap 0.07 um off the wider diffusion (Gat.d)."""
    return 65 + (140 if width < 300 else 110) + 80


def stack_rows(search, data):
    """Heights of the foot contact, data gate, search gate and ML contact."""
    if search != data:
        raise CellSizeError(f"{NAME}: w_search {search / 1000:g} um and w_data {data / 1000:g} um differ; the width "
                            "step in the mid node must sit 0.23 um from the wider gate (Act.c), and the stack then "
                            "no longer fits under the VSS tie")
    data_gate = FOOT_Y + gate_to_contact(data)
    search_gate = data_gate + 130 + 180
    ml = search_gate + gate_to_contact(search)
    if ml + max(search, 300) // 2 + 210 > TIE_Y:
        raise CellSizeError(f"{NAME}: the stack reaches {ml + max(search, 300) // 2} nm, within 0.21 um of the VSS tie")
    return FOOT_Y, data_gate, search_gate, ml


def draw_stack(drawing, mirror, search, data):
    """One series pair, north from the foot: foot contact, data gate, uncontacted mid node, search gate
    and ML contact. mirror=False is stack A (O1, SLB2), mirror=True is stack B (O2B, SL1)."""
    def box(layer, x1, y1, x2, y2):
        if mirror:
            x1, x2 = WIDTH - x2, WIDTH - x1
        drawing.rect(layer, x1, y1, x2, y2)

    def at(x):
        return WIDTH - x if mirror else x

    foot, data_gate, search_gate, ml = stack_rows(search, data)
    x = ML_CONTACT_X
    o1 = tcam_store.O1_TRACK

    # DIFFUSION
    box("activ", x - search // 2, foot, x + search // 2, ml)
    for y, width in ((foot, data), (ml, search)):
        half = max(width, 300) // 2
        box("activ", x - half, y - 150, x + half, y + 150)
    drawing.contact(at(x), foot)
    drawing.contact(at(x), ml)
    box("metal1", x - 80, CFOOT_Y, x + 80, foot + 130)

    # GATES: each runs west in poly to a contact under its own track. O1 is contacted high, so that
    # its Metal2 strap from the storage cell runs beside SLB2 for as short a length as it can. The
    # search pad keeps clear of the data gate's poly (Gat.b).
    search_pad = max(search_gate, data_gate + 65 + 180 + 150)
    east = x + max(search, data) // 2 + 180
    box("gatpoly", o1 - 65, data_gate - 65, east, data_gate + 65)
    box("gatpoly", o1 - 65, data_gate - 65, o1 + 65, O1_PAD_Y)
    box("gatpoly", SLB2_TRACK - 150, search_gate - 65, east, search_gate + 65)
    for track, y in ((o1, O1_PAD_Y), (SLB2_TRACK, search_pad)):
        box("gatpoly", track - 150, y - 150, track + 150, y + 150)
        drawing.contact(at(track), y)
        box("metal1", track - CUT_PAD[0] // 2, y - CUT_PAD[1] // 2, track + CUT_PAD[0] // 2, y + CUT_PAD[1] // 2)
        drawing.via(1, at(track), y)
    box("metal2", o1 - 100, min(O1_PAD_Y - 145, HEIGHT - O1_STRAP), o1 + 100, HEIGHT)

    # ML VIA STACK
    bottom, top = min(ML_Y - 145, ml - 130), max(ML_Y + 145, ml + 130)
    box("metal1", x - 125, bottom, x + 125, max(top, bottom + 360))
    drawing.via(1, at(x), ML_Y)
    box("metal2", x - ML_PAD[0] // 2, ML_Y - ML_PAD[1] // 2, x + ML_PAD[0] // 2, ML_Y + ML_PAD[1] // 2)
    drawing.via(2, at(x), ML_Y)


def draw(layout, sizes):
    """The cell at the params of a sizing report (report_sizes)."""
    search = drawn_nm(sizes, "w_search", 150, 300, NAME)
    data = drawn_nm(sizes, "w_data", 150, 300, NAME)
    drawn_nm(sizes, "length", 130, 130, NAME)
    stack_rows(search, data)
    drawing = Drawing(layout, NAME)
    draw_rails(drawing, WIDTH, HEIGHT)
    draw_stack(drawing, False, search, data)
    draw_stack(drawing, True, search, data)

    # ROW LINES AND SEARCH LINES
    drawing.rect("metal3", 0, ML_Y - 100, WIDTH, ML_Y + 100)
    drawing.rect("metal1", 0, CFOOT_Y - 120, WIDTH, CFOOT_Y + 120)
    for track in (SLB2_TRACK, SL1_TRACK):
        drawing.rect("metal2", track - 100, 0, track + 100, HEIGHT)

    # PINS
    drawing.pin("metal3", "ML", 0, ML_Y - 100, 200, ML_Y + 100)
    drawing.pin("metal2", "SLB2", SLB2_TRACK - 100, 0, SLB2_TRACK + 100, 200)
    drawing.pin("metal2", "SL1", SL1_TRACK - 100, 0, SL1_TRACK + 100, 200)
    drawing.pin("metal2", "O1", tcam_store.O1_TRACK - 100, HEIGHT - 200, tcam_store.O1_TRACK + 100, HEIGHT)
    drawing.pin("metal2", "O2B", tcam_store.O2B_TRACK - 100, HEIGHT - 200, tcam_store.O2B_TRACK + 100, HEIGHT)
    drawing.pin("metal1", "CFOOT", 0, CFOOT_Y - 120, 240, CFOOT_Y + 120)
    drawing.pin("metal1", "VSS", 0, HEIGHT - 120, 240, HEIGHT + 120)
    return drawing.cell
