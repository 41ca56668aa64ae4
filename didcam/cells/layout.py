import klayout.db as db

# GDS LAYERS (SG13G2 layout rules, layer table)
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_text": (8, 25),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "metal2_text": (10, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_text": (30, 25),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
}

# RULES (nm)
CONT = 160
CONT_SPACE = 180
ACTIV_ENCLOSURE = 70
POLY_ENCLOSURE = 70
M1_ENDCAP = 50
VIA = 190
VIA_ENDCAP = 50


class Drawing:
    """A cell under construction, all coordinates in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def rect(self, name, x1, y1, x2, y2):
        assert x2 > x1 and y2 > y1, (name, x1, y1, x2, y2)
        self.cell.shapes(self.layer(name)).insert(db.Box(x1, y1, x2, y2))

    def polygon(self, name, points):
        self.cell.shapes(self.layer(name)).insert(db.Polygon([db.Point(x, y) for x, y in points]))

    def contact(self, x, y):
        half = CONT // 2
        self.rect("cont", x - half, y - half, x + half, y + half)

    def contact_row(self, x1, x2, y):
        """Contacts at minimum pitch centred in [x1, x2]."""
        pitch = CONT + CONT_SPACE
        count = (x2 - x1 - CONT) // pitch + 1
        start = x1 + (x2 - x1 - (count - 1) * pitch) // 2
        for index in range(count):
            self.contact(start + index * pitch, y)

    def via(self, level, x, y):
        half = VIA // 2
        self.rect(f"via{level}", x - half, y - half, x + half, y + half)

    def pin(self, metal, name, x1, y1, x2, y2):
        self.rect(f"{metal}_pin", x1, y1, x2, y2)
        text = db.Text(name, db.Trans(db.Point((x1 + x2) // 2, (y1 + y2) // 2)))
        self.cell.shapes(self.layer(f"{metal}_text")).insert(text)

    def place(self, child, x=0, y=0, mirror_x=False):
        transform = db.Trans(db.Trans.M0 if mirror_x else db.Trans.R0, db.Vector(x, y))
        self.cell.insert(db.CellInstArray(child.cell_index(), transform))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write_gds(layout, top_name, path):
    top = layout.cell(top_name)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_all_cells = False
    options.add_cell(top.cell_index())
    layout.write(str(path), options)
