import json
import os
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

CELL = "RM_IHPSG13_1P_BITKIT_CELL"
MACRO = "RM_IHPSG13_1P_256x8_c3_bm_bist.gds"
GDS_DIR = Path("ihp-sg13g2", "libs.ref", "sg13g2_sram", "gds")


class PeerError(Exception):
    pass


def kit_gds(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    if not (root / "ihp-sg13g2").is_dir():
        raise PeerError(f"no IHP SG13G2 kit under PDK_ROOT={root} (missing {root / 'ihp-sg13g2'})")
    gds = root / GDS_DIR / MACRO
    if not gds.is_file():
        raise PeerError(f"SRAM macro GDS not found: {gds}")
    return gds


def _placements(layout, cell_index, cache):
    if cell_index not in cache:
        cell = layout.cell(cell_index)
        if cell.is_top():
            cache[cell_index] = [db.ICplxTrans()]
        else:
            placements = []
            for parent in cell.each_parent_inst():
                above = _placements(layout, parent.parent_cell_index(), cache)
                for transform in parent.child_inst().cell_inst.each_cplx_trans():
                    placements += [outer * transform for outer in above]
            cache[cell_index] = placements
    return cache[cell_index]


def _pitch(lines, axis):
    """Smallest spacing of neighbours in dbu. The array is split into blocks, so
    the pitch must also be the most common spacing, or the grid is refused."""
    steps = Counter()
    for coordinates in lines.values():
        coordinates = sorted(set(coordinates))
        steps.update(second - first for first, second in zip(coordinates, coordinates[1:]))
    if not steps:
        raise PeerError(f"no regular {axis} pitch: fewer than two placements in {axis} in any row/column")
    pitch = min(steps)
    if any(count >= steps[pitch] for step, count in steps.items() if step != pitch):
        raise PeerError(f"no regular {axis} pitch: spacings {dict(steps)} (dbu)")
    return pitch


def bit_area(gds_path, cell_name=CELL):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise PeerError(f"GDS file not found: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as err:
        raise PeerError(f"cannot read GDS {gds_path}: {err}") from err
    cell = layout.cell(cell_name)
    if cell is None:
        raise PeerError(f"cell {cell_name} not found in {gds_path}")
    box = cell.bbox()
    if box.empty():
        raise PeerError(f"cell {cell_name} in {gds_path} is empty")
    # centres, because a mirrored placement moves the origin
    placed = [transform * box for transform in _placements(layout, cell.cell_index(), {})]
    centres = {(placed_box.center().x, placed_box.center().y) for placed_box in placed}
    rows, columns = {}, {}
    for x, y in centres:
        rows.setdefault(y, []).append(x)
        columns.setdefault(x, []).append(y)
    dbu = layout.dbu
    width = _pitch(rows, "x") * dbu
    height = _pitch(columns, "y") * dbu
    return {
        "gds": str(gds_path),
        "cell": cell_name,
        "placements": len(centres),
        "width_um": width,
        "height_um": height,
        "area_um2": width * height,
        "bbox_width_um": box.width() * dbu,
        "bbox_height_um": box.height() * dbu,
    }


def signed_off_area(report_path, cell="tcam_bit"):
    """The cell's area figure from a signoff report."""
    report_path = Path(report_path)
    if not report_path.is_file():
        raise PeerError(f"signoff report not found: {report_path}")
    try:
        figures = json.loads(report_path.read_text())["figures"]
    except (ValueError, KeyError, TypeError) as err:
        raise PeerError(f"cannot read the figures of {report_path}: {err}") from err
    value = figures.get(f"{cell}.area_um2") if isinstance(figures, dict) else None
    if not isinstance(value, (int, float)) or value <= 0:
        raise PeerError(f"{report_path} has no figure {cell}.area_um2")
    return float(value)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        result = bit_area(kit_gds())
        area = signed_off_area(arguments[0]) if arguments else None
    except PeerError as err:
        print(f"didcam.measure.peer: error: {err}", file=sys.stderr)
        return 1
    print(f"sram_bit_width_um = {result['width_um']:.3f}")
    print(f"sram_bit_height_um = {result['height_um']:.3f}")
    print(f"sram_bit_area_um2 = {result['area_um2']:.3f}")
    print(f"sram_bit_bbox_width_um = {result['bbox_width_um']:.3f}")
    print(f"sram_bit_bbox_height_um = {result['bbox_height_um']:.3f}")
    if area is not None:
        print(f"tcam_bit_area_um2 = {area:.3f}")
        print(f"tcam_bit_over_sram_bit = {area / result['area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
