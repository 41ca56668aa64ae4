import importlib.util
import json
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from didcam.array import place
from didcam.cells import build_cells, ml_sense, tcam_compare, tcam_store
from didcam.cells.layout import LAYERS, new_layout, write_gds
from didcam.cells.tcam_store import CellSizeError
from didcam.rules import sense_amplifier

REPO = Path(__file__).resolve().parents[2]
PATCH = REPO / "tests" / "faults" / "sense_pair.patch"
SENSE = dict(ml_sense.SIZES, pair_w=2.0)
STORE = {"w_access": 0.15, "w_pulldown": 0.15, "w_pullup": 0.15, "length": 0.13}
COMPARE = {"w_search": 0.15, "w_data": 0.15, "length": 0.13}
CONDUCTORS = ("gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4")
WIRES = ("metal1", "metal2", "metal3", "metal4")

# Pairs of the compiled sizes, the generator's own, and the largest the frame holds
PAIRS = [{"pair_w": 2.0, "pair_l": 0.26}, {"pair_w": 2.6, "pair_l": 0.5}, {"pair_w": 1.0, "pair_l": 0.26},
         {"pair_w": 2.8, "pair_l": 0.5}]


def entry(module, params):
    return {"params": dict(params), "devices": {device: {"model": model, "w_um": w, "l_um": l}
                                                for device, (model, w, l) in module.device_sizes(params).items()}}


def write_report(path, sense=SENSE):
    cells = {tcam_store.NAME: entry(tcam_store, STORE), tcam_compare.NAME: entry(tcam_compare, COMPARE),
             ml_sense.NAME: entry(ml_sense, sense)}
    path.write_text(json.dumps({"leaf_cells": cells}))
    return path


def drawn(sizes=SENSE, module=ml_sense):
    layout = new_layout()
    return layout, module.draw(layout, module.checked(sizes))


def devices_of(sizes=SENSE, module=ml_sense):
    sizes = module.checked(sizes)
    return {device.name: device for device in module.schematic(module.device_sizes(sizes), sizes=sizes).devices}


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def gates(layout, cell):
    """Every gate as (x, y, W, L) in nm; every gate's poly runs north-south."""
    found = []
    for gate in (region(layout, cell, "gatpoly") & region(layout, cell, "activ")).each():
        box = gate.bbox()
        found.append((box.center().x, box.center().y, box.height(), box.width()))
    return sorted(found)


def pair_gates(layout, cell):
    """The pair's gates with their bottom and top, west to east."""
    found = []
    for gate in (region(layout, cell, "gatpoly") & region(layout, cell, "activ")).each():
        box = gate.bbox()
        if box.bottom == ml_sense.PAIR_BOTTOM and box.right < ml_sense.PAIR_EAST:
            found.append((box.center().x, box.bottom, box.top))
    return sorted(found)


def connectivity(layout, cell):
    """The netlist extractor and its layers, diffusion left out so that no channel joins its source and drain."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def probe(l2n, layers):
    def net(name, x, y):
        found = l2n.probe_net(layers[name], db.DPoint(x / 1000, y / 1000))
        return found.cluster_id if found else None
    return net


def pins(layout, cell):
    """{label: (metal, label point, pin box)} of the top cell."""
    found = {}
    for metal in ("metal1", "metal2", "metal3"):
        boxes = region(layout, cell, f"{metal}_pin")
        for shape in cell.shapes(layout.layer(*LAYERS[f"{metal}_text"])).each():
            point = shape.text_pos
            under = [polygon.bbox() for polygon in boxes.each() if polygon.bbox().contains(point)]
            found[shape.text_string] = (metal, (point.x, point.y), under[0] if under else None)
    return found


# FRAME AND PINS
def test_frame_and_pins_are_the_drawn_shapes():
    layout, cell = drawn()
    found = pins(layout, cell)
    assert set(found) == set(ml_sense.PORTS) == set(ml_sense.PINS)
    assert ml_sense.HEIGHT == 4340 and ml_sense.PINS["ML"] == (0, tcam_compare.ML_Y)
    assert cell.bbox().left >= 0 and cell.bbox().right <= ml_sense.WIDTH

    # row lines on the west and east edges, rails along the bottom and top, column lines from the bottom
    edges = {"ML": ("metal3", "left", 0), "MATCH": ("metal3", "right", ml_sense.WIDTH), "VDD": ("metal1", "left", 0),
             "VSS": ("metal1", "left", 0), "VREF": ("metal2", "bottom", 0), "SAE": ("metal2", "bottom", 0)}
    for name, (metal, side, value) in edges.items():
        found_metal, point, box = found[name]
        assert found_metal == metal and box is not None and getattr(box, side) == value, name
        x, y = ml_sense.PINS[name]
        assert (point[1] == y) if side in ("left", "right") else (point[0] == x), name
    for name, y in (("VSS", 0), ("VDD", ml_sense.HEIGHT)):
        rail = db.Region(db.Box(0, y - 80, ml_sense.WIDTH, y + 80))
        assert (rail - region(layout, cell, "metal1")).is_empty(), name
    for name in ("VREF", "SAE"):
        x = ml_sense.PINS[name][0]
        line = db.Region(db.Box(x - 100, 0, x + 100, ml_sense.HEIGHT))
        assert (line - region(layout, cell, "metal2")).is_empty(), name

    frame = place.frame(ml_sense)
    assert (frame["width_nm"], frame["height_nm"]) == (ml_sense.WIDTH, ml_sense.HEIGHT)


@pytest.mark.parametrize("pair", PAIRS)
def test_frame_is_the_same_for_every_pair(pair):
    layout, cell = drawn(dict(SENSE, **pair))
    assert cell.bbox().left >= 0 and cell.bbox().right <= ml_sense.WIDTH
    assert pins(layout, cell)["MATCH"][2].right == ml_sense.WIDTH


def test_pins_are_joined_to_their_nets():
    layout, cell = drawn()
    net = probe(*connectivity(layout, cell))
    found = pins(layout, cell)
    tops = {name: net(metal, *point) for name, (metal, point, _) in found.items()}
    assert None not in tops.values() and len(set(tops.values())) == len(tops)


# INPUT PAIR
@pytest.mark.parametrize("pair", PAIRS)
def test_pair_fingers_in_abba_order_in_one_row_at_one_pitch_with_tied_dummies(pair, tmp_path):
    sizes = dict(SENSE, **pair)
    layout, cell = drawn(sizes)
    net = probe(*connectivity(layout, cell))
    found = pins(layout, cell)
    ml, vref, vss = (net(found[name][0], *found[name][1]) for name in ("ML", "VREF", "VSS"))
    _, pitch, height, drains, gates_x = ml_sense.pair_geometry(devices_of(sizes))

    fingers = pair_gates(layout, cell)
    width = round(sizes["pair_w"] / sizes["pair_fingers"] * 1000)
    assert [x for x, _, _ in fingers] == gates_x
    assert {(bottom, top) for _, bottom, top in fingers} == {(ml_sense.PAIR_BOTTOM, ml_sense.PAIR_BOTTOM + width)}
    assert [x2 - x1 for x1, x2 in zip(gates_x, gates_x[1:])] == [pitch] * 9 and height >= width
    assert drains[-1] == ml_sense.PAIR_EAST
    y = ml_sense.PAIR_BOTTOM + width + 100
    assert [net("gatpoly", x, y) for x in gates_x] == [vss, ml, ml, vref, vref, vref, vref, ml, ml, vss]
    assert [side for _, side in ml_sense.pair_order(ml_sense.checked(sizes))] == ["ML", "ML", "VREF", "VREF",
                                                                                   "VREF", "VREF", "ML", "ML"]

    # the project's own layout rule
    write_gds(layout, ml_sense.NAME, tmp_path / "ml_sense.gds")
    assert sense_amplifier.check(tmp_path / "ml_sense.gds")[2] == 0


def test_dummies_share_the_tail_diffusion_of_the_end_fingers():
    devices = devices_of()
    names = ml_sense.pair_names(devices)
    for dummy, finger in ((names[0], names[1]), (names[-1], names[-2])):
        assert (devices[dummy].drain, devices[dummy].gate, devices[dummy].source) == ("TAIL", "VSS", "VSS")
        assert devices[finger].source == "TAIL"


# BALANCE: each ML-side net drawn alike its VREF-side partner
def wire_lengths(layout, cell, l2n, layers, metal, x, y):
    found = l2n.probe_net(layers[metal], db.DPoint(x / 1000, y / 1000))
    return {name: l2n.shapes_of_net(found, layers[name], True).merged().perimeter() for name in WIRES}


@pytest.mark.parametrize("pair", PAIRS[:2])
def test_ml_and_vref_side_nets_are_drawn_alike(pair):
    layout, cell = drawn(dict(SENSE, **pair))
    l2n, layers = connectivity(layout, cell)
    core, unit, row = ml_sense.CORE, ml_sense.U, ml_sense.ROWS["n"]
    clamps = {net: dict(ml_sense.placed("second n")[1])[clamp] + ml_sense.PAD_DX[clamp]
              for net, clamp in (("FML", "NCLAMPML"), ("FREF", "NCLAMPREF"))}
    points = {"SET": ("metal1", core - 2 * unit, row), "CLEAR": ("metal1", core + 2 * unit, row),
              "FML": ("metal3", clamps["FML"], ml_sense.TRACKS["FML"][1]),
              "FREF": ("metal3", clamps["FREF"], ml_sense.TRACKS["FREF"][1])}
    lengths = {name: wire_lengths(layout, cell, l2n, layers, *point) for name, point in points.items()}
    for first, second in (("SET", "CLEAR"), ("FML", "FREF")):
        for metal in WIRES:
            assert abs(lengths[first][metal] - lengths[second][metal]) <= 100, (first, second, metal)


# SIZES
@pytest.mark.parametrize("changes", [{}, {"pair_w": 2.6, "pair_l": 0.5, "clamp_w": 0.15, "reset_w": 0.21},
                                     {"pair_w": 1.0}])
def test_sizes_drawn_are_the_report_table(changes):
    sizes = dict(SENSE, **changes)
    layout, cell = drawn(sizes)
    table = ml_sense.device_sizes(ml_sense.checked(sizes))
    assert Counter((w, l) for _, _, w, l in gates(layout, cell)) == Counter(
        (round(w * 1000), round(l * 1000)) for _, w, l in table.values())


@pytest.mark.parametrize("changes, says", [
    ({"pair_w": 2.84}, "NDUMA is 0.71 x 0.26 um"),
    ({"pair_w": 2.6, "pair_l": 0.51}, "NDUMA is 0.65 x 0.51 um"),
    ({"pair_w": 1.0, "pair_l": 0.5}, "needs 0.94 um"),
    ({"clamp_w": 0.31}, "NCLAMPML is 0.31 x 0.2 um"),
    ({"clamp_l": 0.25}, "NCLAMPML is 0.2 x 0.25 um"),
    ({"length": 0.25}, "NSET is 0.15 x 0.25 um"),
    ({"latch_p_w": 0.31}, "PLATML is 0.31 x 0.26 um"),
    ({"latch_p_l": 0.33}, "PLATML is 0.3 x 0.33 um"),
    ({"tail_l": 0.29}, "NTAIL1 is 0.15 x 0.29 um"),
    ({"tail_fingers": 2, "tail_w": 0.3}, "no place for NTAIL2"),
    ({"pair_fingers": 8, "pair_w": 4.0}, "4 fingers a side, not 8"),
])
def test_frame_refuses_what_it_cannot_hold(changes, says):
    with pytest.raises(CellSizeError, match=says):
        drawn(dict(SENSE, **changes))


def test_frame_holds_its_limits():
    drawn(dict(SENSE, pair_w=2.8, pair_l=0.5, clamp_w=0.3, clamp_l=0.24, length=0.24, latch_p_w=0.3,
               latch_p_l=0.32, tail_l=0.28))


# RINGS
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_each_ring_is_one_closed_loop_around_its_devices(kind):
    layout, cell = drawn()
    activ, psd, nwell = (region(layout, cell, name) for name in ("activ", "psd", "nwell"))
    tap = (activ & psd) - nwell if kind == "ptap" else (activ & nwell) - psd
    found = [gate for gate in gates(layout, cell) if (gate[1] > ml_sense.WELL_EDGE) == (kind == "ntap")]
    rings = [polygon for polygon in tap.merged().each() if polygon.holes() == 1]
    assert len(rings) == 1 and len(found) == (24 if kind == "ptap" else 12)
    hole = db.Polygon(list(rings[0].each_point_hole(0)))
    assert all(hole.inside(db.Point(x, y)) for x, y, _, _ in found)

    # Metal1 all the way round over its middle, and contacts along every side
    ring = db.Region(rings[0])
    assert (ring.sized(-70) - region(layout, cell, "metal1")).is_empty()
    contacts = region(layout, cell, "cont").inside(ring)
    left, bottom, right, top = rings[0].bbox().left, rings[0].bbox().bottom, rings[0].bbox().right, rings[0].bbox().top
    for side in (db.Box(left, bottom, right, bottom + 300), db.Box(left, top - 300, right, top),
                 db.Box(left, bottom, left + 300, top), db.Box(right - 300, bottom, right, top)):
        assert contacts.inside(db.Region(side)).count() >= max(side.width(), side.height()) // 500


# SIZING REPORTS
def build(tmp_path, report):
    with pytest.raises(SystemExit) as stopped:
        build_cells.main([str(tmp_path / "out"), str(report)])
    assert not (tmp_path / "out").exists()
    return str(stopped.value)


def test_make_cells_draws_it(tmp_path):
    build_cells.build(tmp_path, write_report(tmp_path / "sizing.json"))
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "ml_sense.gds"))
    assert layout.top_cell().name == ml_sense.NAME
    assert not (tmp_path / "schematic" / "ml_sense.spice").exists()  # didcam netlist writes it


@pytest.mark.parametrize("change, says", [
    (lambda cells: cells.pop(ml_sense.NAME), "leaf_cells has no params and devices of ml_sense"),
    (lambda cells: cells[ml_sense.NAME].pop("devices"), "leaf_cells has no params and devices of ml_sense"),
    (lambda cells: cells[ml_sense.NAME]["params"].pop("pair_l"), "ml_sense has pair_l = None"),
    (lambda cells: cells[ml_sense.NAME]["params"].update(pair_fingers="4"), "ml_sense has pair_fingers = '4'"),
    (lambda cells: cells[ml_sense.NAME]["params"].update(tail_fingers=1.0), "ml_sense has tail_fingers = 1.0"),
    (lambda cells: cells[ml_sense.NAME]["params"].update(pair_fingers=6), "not a multiple of 4"),
    (lambda cells: cells[ml_sense.NAME]["devices"]["NINML1"].update(w_um=0.4), "device NINML1"),
    (lambda cells: cells[ml_sense.NAME]["devices"].pop("NDUMB"), "lists devices"),
])
def test_garbled_or_missing_entry_fails_make_cells(tmp_path, change, says):
    report = json.loads(write_report(tmp_path / "sizing.json").read_text())
    change(report["leaf_cells"])
    (tmp_path / "sizing.json").write_text(json.dumps(report))
    assert says in build(tmp_path, tmp_path / "sizing.json")


def test_report_the_frame_cannot_hold_fails_make_cells(tmp_path):
    report = write_report(tmp_path / "sizing.json", dict(SENSE, pair_w=2.84))
    assert "NDUMA is 0.71 x 0.26 um" in build(tmp_path, report)


# PLANTED FAULT
def test_sense_pair_patch_changes_the_drawn_finger_and_the_schematic(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")
    generator = tmp_path / "didcam" / "cells" / "ml_sense.py"
    generator.parent.mkdir(parents=True)
    shutil.copy(REPO / "didcam" / "cells" / "ml_sense.py", generator)
    subprocess.run(["git", "apply", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location("patched_ml_sense", generator)
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)

    for module, finger in ((ml_sense, (500, 260)), (patched, (150, 130))):
        layout, cell = drawn(module=module)
        devices = devices_of(module=module)
        x = module.pair_geometry(devices)[4][module.pair_names(devices).index("NINML1")]
        assert [(w, l) for gate_x, _, w, l in gates(layout, cell) if gate_x == x] == [finger]
        assert (round(devices["NINML1"].w * 1000), round(devices["NINML1"].l * 1000)) == finger
