from collections import Counter

import klayout.db as db
import pytest

from didcam import build_cells
from didcam.layout import LAYERS


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    build_cells.build(root)
    return root


def read(built, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    return layout, layout.top_cell()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def flat_devices(schematics, name):
    schematic = schematics[name]
    devices = Counter((device.model, round(device.w, 3), round(device.l, 3)) for device in schematic.devices)
    for instance in schematic.instances:
        devices += flat_devices(schematics, instance.cell)
    return devices


def drawn_gates(layout, cell):
    """Gates as (model, W, L) in um; every gate here has vertical poly."""
    gates = region(layout, cell, "activ") & region(layout, cell, "gatpoly")
    pmos_area = region(layout, cell, "psd") & region(layout, cell, "nwell")
    found = Counter()
    for gate in gates.each():
        box = gate.bbox()
        assert gate.is_box(), f"gate at {box} is not a rectangle"
        model = "sg13_lv_pmos" if pmos_area.interacting(db.Region(box)).count() else "sg13_lv_nmos"
        found[(model, round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))] += 1
    return found


@pytest.mark.parametrize("name", build_cells.CELLS)
def test_top_cell_and_ports(built, name):
    layout, top = read(built, name)
    assert top.name == name
    schematic = build_cells.schematics()[name]
    text = (built / "schematic" / f"{name}.spice").read_text()
    assert f".subckt {name} {' '.join(schematic.ports)}" in text

    labels = set()
    for metal in ("metal1", "metal2", "metal3"):
        for shape in top.shapes(layout.layer(*LAYERS[f"{metal}_text"])).each():
            labels.add(shape.text.string)
    assert labels == set(schematic.ports)


@pytest.mark.parametrize("name", build_cells.CELLS)
def test_drawn_gates_match_schematic(built, name):
    layout, top = read(built, name)
    assert drawn_gates(layout, top) == flat_devices(build_cells.schematics(), name)


def test_compare_sizes():
    from didcam.cells import tcam_compare
    devices = {device.name: device for device in tcam_compare.schematic().devices}
    assert devices["NSA"].w == devices["NSB"].w == 0.15
    assert devices["NDA"].w == devices["NDB"].w > 0.15
    assert devices["NSA"].drain == devices["NSB"].drain == "ML"
    assert devices["NDA"].source == devices["NDB"].source == "CFOOT"
