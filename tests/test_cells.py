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


def test_compare_sizes():
    from didcam.cells import tcam_compare
    devices = {device.name: device for device in tcam_compare.schematic().devices}
    assert devices["NSA"].w == devices["NSB"].w == 0.15
    assert devices["NDA"].w == devices["NDB"].w > 0.15
    assert devices["NSA"].drain == devices["NSB"].drain == "ML"
    assert devices["NDA"].source == devices["NDB"].source == "CFOOT"
