from didcam.cells import tcam_bit, tcam_compare, tcam_store
from didcam.cells.layout import Drawing
from didcam.cells.schematic import Instance, Schematic

NAME = "tcam_bit_2x2"
ROWS = 2
COLUMNS = 2
COLUMN_LINES = ["SL1", "SLB2", "D1", "D1B", "D2", "D2B"]
PORTS = ([f"{line}{row}" for row in range(ROWS) for line in ("WL", "ML", "CFOOT")]
         + [f"{line}_{column}" for column in range(COLUMNS) for line in COLUMN_LINES]
         + ["VDD", "VSS"])
TRACKS = dict(tcam_store.D_TRACKS, SLB2=tcam_compare.SLB2_TRACK, SL1=tcam_compare.SL1_TRACK)


def schematic():
    instances = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            nets = [f"WL{row}", f"ML{row}"] + [f"{line}_{column}" for line in
                                                ("SL1", "SLB2", "D1", "D1B", "D2", "D2B")]
            nets += [f"CFOOT{row}", "VDD", "VSS"]
            instances.append(Instance(f"BIT{row}{column}", tcam_bit.NAME, tuple(nets)))
    return Schematic(NAME, PORTS, instances=instances)


def row_y(row, y):
    """Height of a bit-local y in the array: odd rows are mirrored onto the shared VDD rail."""
    return row * tcam_bit.HEIGHT + (y if row % 2 == 0 else tcam_bit.HEIGHT - y)


def draw(layout, bit):
    drawing = Drawing(layout, NAME)
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = column * tcam_bit.WIDTH
            if row % 2:
                drawing.place(bit, x, (row + 1) * tcam_bit.HEIGHT, mirror_x=True)
            else:
                drawing.place(bit, x, row * tcam_bit.HEIGHT)

    # PINS
    top = ROWS * tcam_bit.HEIGHT
    for column in range(COLUMNS):
        for line in COLUMN_LINES:
            x = column * tcam_bit.WIDTH + TRACKS[line]
            drawing.pin("metal2", f"{line}_{column}", x - 100, top - 200, x + 100, top)
    for row in range(ROWS):
        wl_y = row_y(row, tcam_bit.STORE_Y + tcam_store.WL_Y)
        ml_y = row_y(row, tcam_compare.ML_Y)
        foot_y = row_y(row, tcam_compare.CFOOT_Y)
        vss_y = row_y(row, tcam_bit.STORE_Y)
        drawing.pin("metal3", f"WL{row}", 0, wl_y - 100, 200, wl_y + 100)
        drawing.pin("metal3", f"ML{row}", 0, ml_y - 100, 200, ml_y + 100)
        drawing.pin("metal1", f"CFOOT{row}", 0, foot_y - 120, 240, foot_y + 120)
        drawing.pin("metal1", "VSS", 0, vss_y - 120, 240, vss_y + 120)
    drawing.pin("metal1", "VDD", 0, tcam_bit.HEIGHT - 120, 240, tcam_bit.HEIGHT + 120)
    return drawing.cell
