import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from didcam.measure.peer import CELL, PeerError, bit_area, kit_gds, signed_off_area

REPO = Path(__file__).resolve().parents[2]
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"


def run_peer(pdk_root):
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run([sys.executable, "-m", "didcam.measure.peer"], cwd=REPO, env=env,
                          capture_output=True, text=True)


def place(cell, child, code, centre, box):
    """Place child with orientation code so that its bbox centre lands on centre."""
    t = db.DTrans(code)
    t = db.DTrans(centre - (t * box).center()) * t
    cell.insert(db.DCellInstArray(child.cell_index(), t))


def write_grid(path, px, py, w, h, ncols=6, npairs=4, gap=0.7, name=CELL):
    """Dummy bit (origin at its corner, w x h um, larger than the pitch) on a
    mirrored grid: rows pair up mirrored in y inside a 2x1 cell, odd columns are
    mirrored in x, and the right half of the columns sits a gap further out."""
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(1, 0)
    bit = layout.create_cell(name)
    bit.shapes(layer).insert(db.DBox(0, 0, w, h))
    box = bit.dbbox()
    pair = layout.create_cell("PAIR")
    place(pair, bit, db.DTrans.R0, db.DPoint(0, 0), box)
    place(pair, bit, db.DTrans.M0, db.DPoint(0, py), box)
    top = layout.create_cell("TOP")
    pbox = pair.dbbox()
    for i in range(ncols):
        x = i * px + (gap if i >= ncols // 2 else 0)
        code = db.DTrans.M90 if i % 2 else db.DTrans.R0
        if i == 0:  # one column as a regular array instance
            t = db.DTrans(db.DPoint(x, py / 2) - pbox.center())
            top.insert(db.DCellInstArray(pair.cell_index(), t, db.DVector(0, 2 * py),
                                         db.DVector(), npairs, 1))
            continue
        for k in range(npairs):
            place(top, pair, code, db.DPoint(x, 2 * k * py + py / 2), pbox)
    layout.write(str(path))
    return path


def test_real_kit():
    r = bit_area(kit_gds(PDK_ROOT))
    assert r["placements"] == 256 * 8
    assert r["width_um"] == pytest.approx(2.81, abs=1e-9)
    assert r["height_um"] == pytest.approx(1.07, abs=1e-9)
    assert 1 < r["area_um2"] < 10
    assert r["area_um2"] == pytest.approx(r["width_um"] * r["height_um"])
    assert (r["bbox_width_um"], r["bbox_height_um"]) == pytest.approx((3.11, 1.99), abs=1e-9)

    out = run_peer(PDK_ROOT)
    assert out.returncode == 0, out.stderr
    values = dict(line.split(" = ") for line in out.stdout.splitlines())
    assert list(values) == ["sram_bit_width_um", "sram_bit_height_um", "sram_bit_area_um2",
                            "sram_bit_bbox_width_um", "sram_bit_bbox_height_um"]
    assert float(values["sram_bit_width_um"]) == 2.81
    assert float(values["sram_bit_height_um"]) == 1.07
    assert 1 < float(values["sram_bit_area_um2"]) < 10


@pytest.mark.parametrize("px, py, w, h", [(2.5, 1.2, 2.9, 1.5), (1.3, 2.7, 1.6, 3.1)])
def test_made_up_grid(tmp_path, px, py, w, h):
    r = bit_area(write_grid(tmp_path / "grid.gds", px, py, w, h))
    assert r["placements"] == 6 * 4 * 2
    assert r["width_um"] == pytest.approx(px, abs=1e-9)
    assert r["height_um"] == pytest.approx(py, abs=1e-9)
    assert r["area_um2"] == pytest.approx(px * py, abs=1e-9)
    assert (r["bbox_width_um"], r["bbox_height_um"]) == pytest.approx((w, h), abs=1e-9)


def test_missing_file(tmp_path):
    with pytest.raises(PeerError, match="not found"):
        bit_area(tmp_path / "nothing.gds")


def test_cell_not_in_gds(tmp_path):
    gds = write_grid(tmp_path / "other.gds", 2.5, 1.2, 2.9, 1.5, name="SOME_OTHER_CELL")
    with pytest.raises(PeerError, match=f"cell {CELL} not found"):
        bit_area(gds)


def test_garbled_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a GDS stream\n" * 20)
    with pytest.raises(PeerError, match="cannot read GDS"):
        bit_area(gds)


def test_single_column_has_no_x_pitch(tmp_path):
    gds = write_grid(tmp_path / "column.gds", 2.5, 1.2, 2.9, 1.5, ncols=1)
    with pytest.raises(PeerError, match="no regular x pitch"):
        bit_area(gds)


def test_irregular_spacing(tmp_path):
    layout = db.Layout()
    bit = layout.create_cell(CELL)
    bit.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 500, 500))
    top = layout.create_cell("TOP")
    for x in (0, 1000, 2500, 3500, 5000):  # spacings 1000, 1500, 1000, 1500
        for y in (0, 700, 1400):
            top.insert(db.CellInstArray(bit.cell_index(), db.Trans(x, y)))
    layout.write(str(tmp_path / "irregular.gds"))
    with pytest.raises(PeerError, match="no regular x pitch"):
        bit_area(tmp_path / "irregular.gds")


def test_pdk_root_without_kit(tmp_path):
    out = run_peer(tmp_path)
    assert out.returncode != 0
    assert "no IHP SG13G2 kit" in out.stderr
    assert out.stdout == ""


def test_kit_without_macro(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    out = run_peer(tmp_path)
    assert out.returncode != 0
    assert "SRAM macro GDS not found" in out.stderr


def test_signed_off_area(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"tcam_bit.area_um2": 25.5, "tcam_store.area_um2": 15.1}}')
    assert signed_off_area(report) == 25.5
    assert signed_off_area(report, "tcam_store") == 15.1


@pytest.mark.parametrize("text", ["", "{not json", '{"checks": {}}', '{"figures": {"tcam_store.area_um2": 15.1}}',
                                  '{"figures": {"tcam_bit.area_um2": "big"}}', '{"figures": {"tcam_bit.area_um2": 0}}'])
def test_signed_off_area_refuses_bad_reports(tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(PeerError):
        signed_off_area(report)


def test_signed_off_area_missing_report(tmp_path):
    with pytest.raises(PeerError):
        signed_off_area(tmp_path / "report.json")
