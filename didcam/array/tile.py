from pathlib import Path

import klayout.db as db

from didcam.array import place
from didcam.cells import tcam_bit, tcam_compare, tcam_store
from didcam.cells.build_cells import leaf_sizes
from didcam.cells.layout import LAYERS, new_layout, write_gds
from didcam.cells.tcam_store import CellSizeError

LABEL_LAYERS = {name: LAYERS[name] for name in LAYERS if name.endswith(("_pin", "_text"))}


class TileError(ValueError):
    pass


def draw_leaves(layout, placement):
    """Every drawn leaf of the placement, at the sizes of its sizing report, named as in the netlist."""
    try:
        sizes = leaf_sizes(placement["sizing"])
    except (CellSizeError, OSError, ValueError) as error:
        raise TileError(f"{placement['sizing']}: {error}") from None
    store = tcam_store.draw(layout, sizes[tcam_store.NAME])
    compare = tcam_compare.draw(layout, sizes[tcam_compare.NAME])
    bit = tcam_bit.draw(layout, store, compare)
    drawn = {tcam_store.NAME: store, tcam_compare.NAME: compare, tcam_bit.NAME: bit}
    names = {name: leaf["subckt"] for name, leaf in placement["leaves"].items()}
    names.setdefault(tcam_store.NAME, place.subckt_name(tcam_store.NAME, placement["spec"]["name"]))
    for name, cell in drawn.items():
        cell.name = names[name]
    return {name: drawn[name] for name, leaf in placement["leaves"].items() if leaf.get("drawn") and name in drawn}


def labels(layout, cell):
    """Port labels on the top level of a cell: {text: [(metal, box)]}, the box the pin shape under the text."""
    found = {}
    for name in LAYERS:
        if not name.endswith("_text"):
            continue
        metal = name.removesuffix("_text")
        pins = db.Region(cell.shapes(layout.layer(*LAYERS[f"{metal}_pin"])))
        for shape in cell.shapes(layout.layer(*LAYERS[name])).each():
            if not shape.is_text():
                continue
            point = shape.text_pos
            under = [polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(point)]
            box = under[0] if under else db.Box(point.x - 100, point.y - 100, point.x + 100, point.y + 100)
            found.setdefault(shape.text_string, []).append((metal, box))
    return found


def transform(item):
    mirror = item["orientation"] == "MX"
    return db.Trans(db.Trans.M0 if mirror else db.Trans.R0, db.Vector(*item["origin"]))


def draw_cell(layout, cell, drawn, ports_of):
    """One composite cell of the placement, its children placed as instances and its ports labelled
    on the metal of the first child pin that carries each of them."""
    missing = sorted({item["cell"] for item in cell["instances"]} - set(drawn))
    if missing:
        raise TileError(f"{cell['name']}: not drawn yet: {', '.join(missing)}")
    top = layout.create_cell(cell["name"])
    child_labels = {name: labels(layout, drawn[name]) for name in {item["cell"] for item in cell["instances"]}}
    placed = {}
    for item in cell["instances"]:
        child = drawn[item["cell"]]
        trans = transform(item)
        top.insert(db.CellInstArray(child.cell_index(), trans))
        for pin in ports_of[item["cell"]]:
            net = item["pins"][pin]
            if net not in cell["ports"] or net in placed or pin not in child_labels[item["cell"]]:
                continue
            metal, box = child_labels[item["cell"]][pin][0]
            placed[net] = (metal, box.transformed(trans))
    unplaced = [port for port in cell["ports"] if port not in placed]
    if unplaced:
        raise TileError(f"{cell['name']}: no child pin to label {', '.join(unplaced)} on")
    for net in cell["ports"]:
        metal, box = placed[net]
        top.shapes(layout.layer(*LAYERS[f"{metal}_pin"])).insert(box)
        top.shapes(layout.layer(*LAYERS[f"{metal}_text"])).insert(db.Text(net, db.Trans(box.center())))
    return top


def strip_labels(layout, keep):
    """Take every pin shape and text off the cells under keep, so that no label inside an instance can
    join the nets of two instances once the layout is flattened."""
    for index in keep.called_cells():
        for layer in LABEL_LAYERS.values():
            layout.cell(index).shapes(layout.layer(*layer)).clear()


def tile(placement_path, folder, row_as=None, say=lambda text: None):
    """The GDS of every cell of a placement whose leaves are drawn. The row cell is named row_as where
    given, as the netlister names it. A cell with an undrawn leaf is reported and left out."""
    try:
        placement = place.load(placement_path)
    except place.PlacementError as error:
        raise TileError(str(error)) from None
    layout = new_layout()
    drawn = draw_leaves(layout, placement)
    ports_of = {name: leaf["ports"] for name, leaf in placement["leaves"].items()}
    tops = []
    for index, cell in enumerate(placement["cells"]):
        name = row_as if (row_as and index == 0) else cell["name"]
        try:
            drawn[cell["name"]] = draw_cell(layout, dict(cell, name=name), drawn, ports_of)
            tops.append(name)
        except TileError as error:
            say(f"not tiled: {error}")
        ports_of[cell["name"]] = cell["ports"]

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in tops:
        copy = layout.dup()
        strip_labels(copy, copy.cell(name))
        path = folder / f"{name}.gds"
        write_gds(copy, name, path)
        written.append(path)
        say(f"wrote {path}")
    return written
