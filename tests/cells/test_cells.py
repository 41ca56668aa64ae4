import json
import math

import klayout.db as db
import pytest

from didcam.cells import build_cells
from didcam.cells import ml_sense, tcam_bit, tcam_compare, tcam_store
from didcam.cells.layout import LAYERS
from didcam.cells.tcam_store import CellSizeError

SIZED = {tcam_store.NAME: {"w_access": 0.15, "w_pulldown": 0.15, "w_pullup": 0.15, "length": 0.13},
         tcam_compare.NAME: {"w_search": 0.15, "w_data": 0.15, "length": 0.13}}
SENSE = dict(ml_sense.SIZES, pair_w=2.0)
MODULES = {tcam_store.NAME: tcam_store, tcam_compare.NAME: tcam_compare, ml_sense.NAME: ml_sense}


def write_report(path, params=SIZED):
    """A sizing report with the leaf_cells section only, its devices following its params; ml_sense at
    the sizer's pair of 2 x 1.0 um unless params give it."""
    cells = {}
    for name, values in {ml_sense.NAME: SENSE, **params}.items():
        table = MODULES[name].device_sizes(values)
        cells[name] = {"params": dict(values), "devices": {device: {"model": model, "w_um": w, "l_um": l}
                                                           for device, (model, w, l) in table.items()}}
    path.write_text(json.dumps({"leaf_cells": cells}))
    return path


def with_params(name, **changes):
    return dict(SIZED, **{name: dict(SIZED[name], **changes)})


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    build_cells.build(root, write_report(root / "sizing.json"))
    return root


def read(built, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    return layout, layout.top_cell()


def gates(layout, cell):
    """Every gate of a cell as (x, y, W, L) in nm, L being the side that the poly width sets."""
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["gatpoly"])))
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["activ"])))
    found = []
    for gate in (poly & diffusion).each():
        box = gate.bbox()
        found.append((box.center().x, box.center().y, max(box.width(), box.height()), min(box.width(), box.height())))
    return found


def drawn_widths(params):
    layout = db.Layout()
    layout.dbu = 0.001
    if set(params) == set(SIZED[tcam_store.NAME]):
        cell = tcam_store.draw(layout, params)
    else:
        cell = tcam_compare.draw(layout, params)
    return cell, gates(layout, cell)


# PORTS
@pytest.mark.parametrize("name", build_cells.CELLS)
def test_top_cell_and_ports(built, name):
    layout, top = read(built, name)
    assert top.name == name
    schematic = build_cells.schematics(SIZED)[name]
    text = (built / "schematic" / f"{name}.spice").read_text()
    assert f".subckt {name} {' '.join(schematic.ports)}" in text

    labels = set()
    for metal in ("metal1", "metal2", "metal3"):
        for shape in top.shapes(layout.layer(*LAYERS[f"{metal}_text"])).each():
            labels.add(shape.text.string)
    assert labels == set(schematic.ports)


def test_frame_and_pins_stay(built):
    layout, top = read(built, tcam_bit.NAME)
    assert (tcam_bit.WIDTH, tcam_bit.HEIGHT) == (5760, 4340)
    places = {}
    for metal in ("metal1", "metal2", "metal3"):
        for shape in top.shapes(layout.layer(*LAYERS[f"{metal}_text"])).each():
            places[shape.text.string] = (shape.text.x, shape.text.y)
    for name in ("WL", "ML", "CFOOT"):
        assert places[name][1] == tcam_bit.PINS[name][1]
    for name in ("SL1", "SLB2", "D1", "D1B", "D2", "D2B"):
        assert places[name][0] == tcam_bit.PINS[name][0]
    assert tcam_compare.PINS["ML"] == (0, 1060) and tcam_compare.PINS["CFOOT"] == (0, 210)
    assert (tcam_compare.SLB2_TRACK, tcam_compare.SL1_TRACK) == (1440, 4320)


# SIZES FROM THE REPORT
def test_schematics_take_the_report_sizes(built):
    for name in build_cells.LEAVES:
        text = (built / "schematic" / f"{name}.spice").read_text()
        assert " w=0.15u l=0.13u" in text and "w=0.30u" not in text
    devices = {device.name: device for device in build_cells.schematics(SIZED)[tcam_compare.NAME].devices}
    assert devices["NSA"].drain == devices["NSB"].drain == "ML"
    assert devices["NDA"].source == devices["NDB"].source == "CFOOT"


@pytest.mark.parametrize("name", build_cells.LEAVES)
def test_gates_are_drawn_at_the_report_sizes(built, name):
    layout, top = read(built, name)
    found = gates(layout, top)
    assert len(found) == len(MODULES[name].device_sizes(SIZED[name]))
    assert {(w, l) for _, _, w, l in found} == {(150, 130)}


@pytest.mark.parametrize("access, pull_down", [(0.15, 0.30), (0.30, 0.15), (0.30, 0.30)])
def test_store_draws_each_latch_width(access, pull_down):
    params = dict(SIZED[tcam_store.NAME], w_access=access, w_pulldown=pull_down)
    _, found = drawn_widths(params)
    columns = {tcam_store.COLUMNS["g0"]: access, tcam_store.COLUMNS["g3"]: access,
               tcam_store.COLUMNS["g1"]: pull_down, tcam_store.COLUMNS["g2"]: pull_down}
    n_mos = [gate for gate in found if gate[1] < tcam_store.STRIP + 710]
    p_mos = [gate for gate in found if gate[1] > tcam_store.STRIP + 710]
    assert len(n_mos) == 8 and len(p_mos) == 4
    for x, _, w, _ in n_mos:
        assert w == round(1000 * columns[(x - tcam_store.LATCH_MARGIN) % tcam_store.LATCH_PITCH])
    assert {w for _, _, w, _ in p_mos} == {150}


@pytest.mark.parametrize("key, value", [("w_access", 0.14), ("w_access", 0.31), ("w_pulldown", 0.14),
                                        ("w_pulldown", 0.31), ("w_pullup", 0.14), ("w_pullup", 0.16),
                                        ("w_pulldown", 0.155),
                                        ("length", 0.14)])
def test_store_refuses_what_the_frame_cannot_hold(key, value):
    with pytest.raises(CellSizeError, match=key):
        drawn_widths(dict(SIZED[tcam_store.NAME], **{key: value}))


@pytest.mark.parametrize("search, data", [(0.15, 0.16), (0.16, 0.15), (0.15, 0.30), (0.30, 0.15)])
def test_compare_refuses_unequal_widths(search, data):
    with pytest.raises(CellSizeError, match="differ"):
        drawn_widths({"w_search": search, "w_data": data, "length": 0.13})


def test_compare_limits():
    _, found = drawn_widths({"w_search": 0.30, "w_data": 0.30, "length": 0.13})
    assert {(w, l) for _, _, w, l in found} == {(300, 130)}
    for params in ({"w_search": 0.31, "w_data": 0.31, "length": 0.13}, {"w_search": 0.14, "w_data": 0.14, "length": 0.13},
                   {"w_search": 0.15, "w_data": 0.15, "length": 0.12}):
        with pytest.raises(CellSizeError):
            drawn_widths(params)


# GARBLED REPORTS
def garbled(path, change):
    report = json.loads(write_report(path).read_text())
    change(report)
    path.write_text(json.dumps(report))
    return path


def set_param(name, key, value):
    return lambda report: report["leaf_cells"][name]["params"].__setitem__(key, value)


def set_device(name, device, key, value):
    return lambda report: report["leaf_cells"][name]["devices"][device].__setitem__(key, value)


@pytest.mark.parametrize("change, says", [
    (lambda report: report.pop("leaf_cells"), "no leaf_cells"),
    (lambda report: report["leaf_cells"].pop(tcam_compare.NAME), "tcam_compare"),
    (lambda report: report["leaf_cells"][tcam_store.NAME].pop("devices"), "tcam_store"),
    (lambda report: report["leaf_cells"][tcam_store.NAME]["params"].pop("w_access"), "w_access"),
    (set_param(tcam_store.NAME, "w_pulldown", True), "w_pulldown"),
    (set_param(tcam_store.NAME, "w_pulldown", -0.15), "w_pulldown"),
    (set_param(tcam_compare.NAME, "w_data", "0.15"), "w_data"),
    (set_param(tcam_compare.NAME, "w_data", math.inf), "w_data"),
    (set_device(tcam_compare.NAME, "NDA", "w_um", 0.30), "NDA"),
    (set_device(tcam_store.NAME, "PU1", "model", "sg13_lv_nmos"), "PU1"),
    (set_device(tcam_store.NAME, "NA2", "l_um", None), "NA2"),
    (lambda report: report["leaf_cells"][tcam_compare.NAME]["devices"].pop("NSB"), "NSB"),
    (lambda report: report["leaf_cells"][tcam_compare.NAME]["devices"].__setitem__(
        "NSC", {"model": "sg13_lv_nmos", "w_um": 0.15, "l_um": 0.13}), "NSC"),
])
def test_garbled_report_fails(tmp_path, change, says):
    with pytest.raises(CellSizeError, match=says):
        build_cells.leaf_sizes(garbled(tmp_path / "sizing.json", change))


def test_missing_or_unreadable_report_fails(tmp_path):
    with pytest.raises(CellSizeError, match="no such sizing report"):
        build_cells.leaf_sizes(tmp_path / "none.json")
    (tmp_path / "broken.json").write_text("{not json")
    with pytest.raises(CellSizeError, match="not JSON"):
        build_cells.leaf_sizes(tmp_path / "broken.json")


# COMMAND LINE
def test_command_needs_the_report(tmp_path):
    with pytest.raises(SystemExit, match="usage"):
        build_cells.main([str(tmp_path)])


def test_command_writes_nothing_from_a_report_it_cannot_draw(tmp_path):
    report = write_report(tmp_path / "sizing.json", with_params(tcam_compare.NAME, w_data=0.30))
    with pytest.raises(SystemExit, match="differ"):
        build_cells.main([str(tmp_path / "out"), str(report)])
    assert not (tmp_path / "out").exists()
