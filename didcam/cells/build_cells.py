import sys
from pathlib import Path

from didcam.cells.layout import new_layout, write_gds
from didcam.cells.schematic import netlist
from didcam.cells.tcam_store import CellSizeError

LEAVES = ["tcam_store", "tcam_compare"]
CELLS = LEAVES + ["tcam_bit", "tcam_bit_2x2"]
PERIPHERY = ["ml_sense"]  # drawn here; didcam netlist writes their schematics from the placement
USAGE = "usage: python -m didcam.cells.build_cells ROOT SIZING (for example build build/tcam_16x16/sizing.json)"


def leaf_sizes(sizing):
    """params of both leaf cells, read from a sizing report."""
    from didcam.cells import tcam_compare, tcam_store
    return {tcam_store.NAME: tcam_store.report_sizes(sizing), tcam_compare.NAME: tcam_compare.report_sizes(sizing)}


def periphery_sizes(sizing):
    """params of the drawn periphery cells, read from a sizing report."""
    from didcam.cells import ml_sense
    return {ml_sense.NAME: ml_sense.report_sizes(sizing)}


def schematics(sizes):
    from didcam.cells import tcam_bit, tcam_bit_2x2, tcam_compare, tcam_store
    library = {module.NAME: module.schematic(module.device_sizes(sizes[module.NAME]))
               for module in (tcam_store, tcam_compare)}
    library |= {module.NAME: module.schematic() for module in (tcam_bit, tcam_bit_2x2)}
    return library


def layout(sizes, periphery):
    from didcam.cells import ml_sense, tcam_bit, tcam_bit_2x2, tcam_compare, tcam_store
    drawn = new_layout()
    store = tcam_store.draw(drawn, sizes[tcam_store.NAME])
    compare = tcam_compare.draw(drawn, sizes[tcam_compare.NAME])
    bit = tcam_bit.draw(drawn, store, compare)
    tcam_bit_2x2.draw(drawn, bit)
    ml_sense.draw(drawn, periphery[ml_sense.NAME])
    return drawn


def build(root, sizing):
    sizes = leaf_sizes(sizing)
    library = schematics(sizes)
    drawn = layout(sizes, periphery_sizes(sizing))
    root = Path(root)
    (root / "gds").mkdir(parents=True, exist_ok=True)
    (root / "schematic").mkdir(parents=True, exist_ok=True)
    for name in CELLS + PERIPHERY:
        write_gds(drawn, name, root / "gds" / f"{name}.gds")
    for name in CELLS:
        (root / "schematic" / f"{name}.spice").write_text(netlist(library[name], library))


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        sys.exit(USAGE)
    try:
        build(*arguments)
    except CellSizeError as error:
        sys.exit(f"build_cells: {error}")


if __name__ == "__main__":
    main()
