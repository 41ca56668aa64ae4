from didcam.cells import tcam_compare, tcam_store
from didcam.cells.layout import Drawing
from didcam.cells.schematic import Instance, Schematic

NAME = "tcam_bit"
PORTS = ["WL", "ML", "SL1", "SLB2", "D1", "D1B", "D2", "D2B", "CFOOT", "VDD", "VSS"]

WIDTH = tcam_store.WIDTH
STORE_Y = tcam_compare.HEIGHT
HEIGHT = STORE_Y + tcam_store.HEIGHT

# PIN CENTRES (nm): row lines on the west edge, column lines on the north edge
PINS = {"WL": (0, STORE_Y + tcam_store.WL_Y), "ML": (0, tcam_compare.ML_Y), "CFOOT": (0, tcam_compare.CFOOT_Y),
        "SL1": (tcam_compare.SL1_TRACK, HEIGHT), "SLB2": (tcam_compare.SLB2_TRACK, HEIGHT),
        **{name: (x, HEIGHT) for name, x in tcam_store.D_TRACKS.items()},
        "VDD": (0, HEIGHT), "VSS": (0, STORE_Y)}


def schematic(name=NAME, store=tcam_store.NAME, compare=tcam_compare.NAME):
    return Schematic(name, PORTS, instances=[
        Instance("STORE", store, ("WL", "D1", "D1B", "D2", "D2B", "O1", "O1B", "O2", "O2B", "VDD", "VSS")),
        Instance("COMPARE", compare, ("ML", "SL1", "SLB2", "O1", "O2B", "CFOOT", "VSS")),
    ])


def draw(layout, store, compare):
    drawing = Drawing(layout, NAME)
    drawing.place(compare)
    drawing.place(store, 0, STORE_Y)

    # LINES THROUGH THE OTHER HALF
    for x in tcam_store.D_TRACKS.values():
        drawing.rect("metal2", x - 100, 0, x + 100, STORE_Y)
    for x in (tcam_compare.SLB2_TRACK, tcam_compare.SL1_TRACK):
        drawing.rect("metal2", x - 100, STORE_Y, x + 100, HEIGHT)

    # PINS
    for name, x in tcam_store.D_TRACKS.items():
        drawing.pin("metal2", name, x - 100, HEIGHT - 200, x + 100, HEIGHT)
    drawing.pin("metal2", "SLB2", tcam_compare.SLB2_TRACK - 100, HEIGHT - 200,
                tcam_compare.SLB2_TRACK + 100, HEIGHT)
    drawing.pin("metal2", "SL1", tcam_compare.SL1_TRACK - 100, HEIGHT - 200,
                tcam_compare.SL1_TRACK + 100, HEIGHT)
    wl_y = STORE_Y + tcam_store.WL_Y
    drawing.pin("metal3", "WL", 0, wl_y - 100, 200, wl_y + 100)
    ml_y = tcam_compare.ML_Y
    drawing.pin("metal3", "ML", 0, ml_y - 100, 200, ml_y + 100)
    foot_y = tcam_compare.CFOOT_Y
    drawing.pin("metal1", "CFOOT", 0, foot_y - 120, 240, foot_y + 120)
    drawing.pin("metal1", "VSS", 0, STORE_Y - 120, 240, STORE_Y + 120)
    drawing.pin("metal1", "VDD", 0, HEIGHT - 120, 240, HEIGHT + 120)
    return drawing.cell
