import json
from pathlib import Path

import klayout.db as db
import pytest

from didcam import cli
from didcam.array import place, tile
from didcam.cells import tcam_bit
from didcam.cells.layout import LAYERS

REPO = Path(__file__).resolve().parents[2]
ROWS = {"tcam_row16": "tcam_16x16", "tcam_row8_8x8": "tcam_8x8", "tcam_row8_32x8": "tcam_32x8"}


def built_placement(size):
    path = REPO / "build" / size / "placement.json"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make netlists")
    return path


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    assert layout.has_cell(name), f"{path} has no cell {name}"
    return layout, layout.cell(name)


def texts(layout, cell, metal=None):
    found = []
    for name, (layer, datatype) in LAYERS.items():
        if not name.endswith("_text") or (metal and not name.startswith(metal)):
            continue
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        found += [(name.removesuffix("_text"), shape.text_string, shape.text_pos)
                  for shape in cell.shapes(index).each() if shape.is_text()]
    return found


@pytest.fixture(scope="module")
def tiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for row, size in ROWS.items():
        tile.tile(built_placement(size), folder, row_as=row)
    return folder


# ROW CELLS
@pytest.mark.parametrize("row, size", ROWS.items())
def test_bits_sit_at_the_placement_origins(tiled, row, size):
    placement = json.loads(built_placement(size).read_text())
    placed = placement["cells"][0]["instances"]
    layout, top = read(tiled / f"{row}.gds", row)
    found = sorted((instance.trans.disp.x, instance.trans.disp.y, instance.trans.is_mirror(),
                    layout.cell(instance.cell_index).name) for instance in top.each_inst())
    expected = sorted((item["origin"][0], item["origin"][1], item["orientation"] == "MX",
                       placement["leaves"][item["cell"]]["subckt"]) for item in placed)
    assert found == expected
    assert len(found) == placement["spec"]["bits"]
    assert top.bbox().width() == placement["spec"]["bits"] * tcam_bit.WIDTH


@pytest.mark.parametrize("row, size", ROWS.items())
def test_every_port_is_labelled_once_on_metal_in_the_top_cell(tiled, row, size):
    placement = json.loads(built_placement(size).read_text())
    layout, top = read(tiled / f"{row}.gds", row)
    labels = texts(layout, top)
    assert sorted(text for _, text, _ in labels) == sorted(placement["cells"][0]["ports"])
    for metal, text, point in labels:
        pin = layout.find_layer(*LAYERS[f"{metal}_pin"])
        drawn = layout.find_layer(*LAYERS[metal])
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (db.Region(top.begin_shapes_rec(drawn)) & probe).is_empty(), f"{text} is not on {metal}"
        assert not (db.Region(top.shapes(pin)) & probe).is_empty(), f"{text} has no pin shape"


def test_the_column_and_row_lines_are_labelled_where_the_bits_have_them(tiled):
    layout, top = read(tiled / "tcam_row16.gds", "tcam_row16")
    found = {text: (metal, point) for metal, text, point in texts(layout, top)}
    assert found["SL1_5"] == ("metal2", db.Point(5 * tcam_bit.WIDTH + tcam_bit.PINS["SL1"][0], tcam_bit.HEIGHT - 100))
    assert found["ML"][0] == "metal3" and found["WL"][0] == "metal3"
    assert found["VDD"][0] == found["VSS"][0] == found["CFOOT"][0] == "metal1"


@pytest.mark.parametrize("row", ROWS)
def test_no_label_is_left_inside_an_instance(tiled, row):
    layout, top = read(tiled / f"{row}.gds", row)
    for index in top.called_cells():
        cell = layout.cell(index)
        assert texts(layout, cell) == [], f"{cell.name} keeps labels"
        for name, (layer, datatype) in LAYERS.items():
            found = layout.find_layer(layer, datatype)
            if name.endswith("_pin") and found is not None:
                assert cell.shapes(found).is_empty(), f"{cell.name} keeps {name} shapes"


# ANY PLACEMENT
def test_a_mirrored_row_is_placed_about_its_top_edge(tmp_path):
    placement = json.loads(built_placement("tcam_8x8").read_text())
    row = placement["cells"][0]
    for item in row["instances"]:
        item["orientation"], item["origin"] = "MX", [item["origin"][0], tcam_bit.HEIGHT]
    path = tmp_path / "placement.json"
    path.write_text(json.dumps(placement))
    tile.tile(path, tmp_path, row_as="mirrored")
    layout, top = read(tmp_path / "mirrored.gds", "mirrored")
    vss = next(point for metal, text, point in texts(layout, top) if text == "VSS")
    assert vss.y == tcam_bit.HEIGHT - tcam_bit.PINS["VSS"][1]


def test_a_cell_with_an_undrawn_leaf_is_reported_and_not_written(tmp_path):
    said = []
    written = tile.tile(built_placement("tcam_8x8"), tmp_path, row_as="row", say=said.append)
    assert [path.name for path in written] == ["row.gds"]
    assert any("tcam_8x8: not drawn yet" in line and "ml_sense" in line for line in said)
    assert not (tmp_path / "tcam_8x8.gds").exists()


def test_a_port_that_no_child_pin_carries_fails(tmp_path):
    placement = json.loads(built_placement("tcam_8x8").read_text())
    row = placement["cells"][0]
    layout = tile.new_layout()
    drawn = tile.draw_leaves(layout, placement)
    ports = {name: leaf["ports"] for name, leaf in placement["leaves"].items()}
    row["ports"].append("NOWHERE")
    with pytest.raises(tile.TileError, match="NOWHERE"):
        tile.draw_cell(layout, row, drawn, ports)


@pytest.mark.parametrize("text", ["", "{", "[]", '{"spec": {}}'])
def test_a_garbled_placement_fails(tmp_path, text):
    path = tmp_path / "placement.json"
    path.write_text(text)
    with pytest.raises(tile.TileError):
        tile.tile(path, tmp_path)


def test_a_missing_placement_or_sizing_fails(tmp_path):
    with pytest.raises(tile.TileError, match="no such placement"):
        tile.tile(tmp_path / "none.json", tmp_path)
    placement = json.loads(built_placement("tcam_8x8").read_text())
    placement["sizing"] = str(tmp_path / "none.json")
    path = tmp_path / "placement.json"
    path.write_text(json.dumps(placement))
    with pytest.raises(tile.TileError, match="no such sizing report"):
        tile.tile(path, tmp_path)


def test_the_command_exits_1_on_a_missing_placement(tmp_path):
    assert cli.main(["tile", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1


def test_leaf_names_follow_the_netlist(tiled):
    layout, top = read(tiled / "tcam_row8_32x8.gds", "tcam_row8_32x8")
    names = {layout.cell(index).name for index in top.called_cells()}
    assert names == {place.subckt_name(cell, "tcam_32x8") for cell in ("tcam_bit", "tcam_store", "tcam_compare")}
