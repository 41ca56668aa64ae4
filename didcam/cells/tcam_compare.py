from didcam.cells import tcam_store
from didcam.cells.tcam_store import draw_rails
from didcam.layout import Drawing
from didcam.schematic import NMOS, Device, Schematic, sized

NAME = "tcam_compare"
PORTS = ["ML", "SL1", "SLB2", "O1", "O2B", "CFOOT", "VSS"]

# SIZES (um) as drawn
W_SEARCH = 0.15
W_DATA = 0.30
LENGTH = 0.13
DRAWN = {"w_search": W_SEARCH, "w_data": W_DATA, "length": LENGTH}


def device_sizes(sizes):
    search = (NMOS, sizes["w_search"], sizes["length"])
    data = (NMOS, sizes["w_data"], sizes["length"])
    return {"NSA": search, "NDA": data, "NSB": search, "NDB": data}


def schematic(devices=None, name=NAME, sizes=None):
    devices = devices or device_sizes(DRAWN)

    def stack(search, data, search_gate, data_gate, mid):
        return [Device(search, NMOS, "ML", search_gate, mid, "VSS", *sized(devices, search, NMOS)),
                Device(data, NMOS, mid, data_gate, "CFOOT", "VSS", *sized(devices, data, NMOS))]

    return Schematic(name, PORTS, stack("NSA", "NDA", "SLB2", "O1", "MIDA") + stack("NSB", "NDB", "SL1", "O2B", "MIDB"))


# FRAME (nm): VSS rail centre on the top edge, shared with tcam_store
WIDTH = tcam_store.WIDTH
HEIGHT = 1690
STRIP = HEIGHT - 780  # bottom of the compare diffusion
ML_Y = STRIP + 150
CFOOT_Y = HEIGHT - 1480
GATE_PAD_Y = STRIP - 255
ML_VIA_X = 2030
SLB2_TRACK = 1440
SL1_TRACK = 4320
ML_CONTACT_X = 1480
PINS = {"ML": (0, ML_Y), "SL1": (SL1_TRACK, 0), "SLB2": (SLB2_TRACK, 0), "O1": (tcam_store.O1_TRACK, HEIGHT),
        "O2B": (tcam_store.O2B_TRACK, HEIGHT), "CFOOT": (0, CFOOT_Y), "VSS": (0, HEIGHT)}


def draw_stack(drawing, mirror):
    """One series pair: foot contact, data gate, uncontacted mid node, search gate, ML contact.

    mirror=False is stack A (foot to the west), mirror=True is stack B (foot to the east).
    """
    def x(value):
        return WIDTH - value if mirror else value

    def box(layer, x1, y1, x2, y2):
        left, right = sorted((x(x1), x(x2)))
        drawing.rect(layer, left, y1, right, y2)

    low, high = STRIP, STRIP + 300
    data_gate = 765
    step = data_gate + 65 + 230  # Act.c: a width step sits 0.23 um from the data gate
    search_gate = step + 70 + 65
    foot, ml = 315, search_gate + 65 + 140 + 80
    jumper = 680
    search_track = SLB2_TRACK

    # DIFFUSION: full width under the data gate, narrow under the search gate
    box("activ", foot - 150, low, step, high)
    box("activ", step, low, ml - 150, low + 150)
    box("activ", ml - 150, low, ml + 150, high)

    # GATES
    for gate in (data_gate, search_gate):
        box("gatpoly", gate - 65, GATE_PAD_Y - 150, gate + 65, high + 180)

    # CONTACTS ON DIFFUSION
    drawing.contact(x(foot), ML_Y)
    drawing.contact(x(ml), ML_Y)
    box("metal1", foot - 80, CFOOT_Y, foot + 80, ML_Y + 130)

    # DATA GATE TO ITS STORAGE NODE
    box("gatpoly", jumper - 150, GATE_PAD_Y - 150, data_gate + 65, GATE_PAD_Y + 150)
    drawing.contact(x(jumper), GATE_PAD_Y)
    box("metal1", jumper - 105, GATE_PAD_Y - 145, jumper + 210, GATE_PAD_Y + 145)
    drawing.via(1, x(jumper), GATE_PAD_Y)
    box("metal2", jumper - 100, GATE_PAD_Y - 145, tcam_store.O1_TRACK + 100, HEIGHT)

    # SEARCH GATE TO ITS SEARCH LINE
    box("gatpoly", search_gate - 65, GATE_PAD_Y - 150, search_gate + 255, GATE_PAD_Y + 150)
    drawing.contact(x(search_gate + 105), GATE_PAD_Y)
    box("metal1", search_gate - 25, GATE_PAD_Y - 145, search_track + 145, GATE_PAD_Y + 145)
    drawing.via(1, x(search_track), GATE_PAD_Y)


def draw(layout):
    drawing = Drawing(layout, NAME)
    draw_rails(drawing, WIDTH, HEIGHT)
    draw_stack(drawing, mirror=False)
    draw_stack(drawing, mirror=True)

    # MATCH LINE
    drawing.rect("metal1", ML_CONTACT_X - 130, ML_Y - 80, WIDTH - ML_CONTACT_X + 130, ML_Y + 80)
    drawing.rect("metal1", ML_VIA_X - 105, ML_Y - 145, ML_VIA_X + 105, ML_Y + 145)
    drawing.via(1, ML_VIA_X, ML_Y)
    drawing.rect("metal2", ML_VIA_X - 145, ML_Y - 250, ML_VIA_X + 145, ML_Y + 250)
    drawing.via(2, ML_VIA_X, ML_Y)
    drawing.rect("metal3", 0, ML_Y - 100, WIDTH, ML_Y + 100)

    # FOOT RAIL AND SEARCH LINES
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
