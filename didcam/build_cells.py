import sys
from pathlib import Path

from didcam.layout import new_layout, write_gds
from didcam.schematic import netlist

LEAVES = ["tcam_store", "tcam_compare"]
CELLS = LEAVES + ["tcam_bit", "tcam_bit_2x2"]


def schematics():
    from didcam.cells import tcam_bit, tcam_bit_2x2, tcam_compare, tcam_store
    modules = (tcam_store, tcam_compare, tcam_bit, tcam_bit_2x2)
    return {module.NAME: module.schematic() for module in modules}


def layout():
    from didcam.cells import tcam_bit, tcam_bit_2x2, tcam_compare, tcam_store
    drawn = new_layout()
    store = tcam_store.draw(drawn)
    compare = tcam_compare.draw(drawn)
    bit = tcam_bit.draw(drawn, store, compare)
    tcam_bit_2x2.draw(drawn, bit)
    return drawn


def build(root):
    root = Path(root)
    (root / "gds").mkdir(parents=True, exist_ok=True)
    (root / "schematic").mkdir(parents=True, exist_ok=True)
    library = schematics()
    drawn = layout()
    for name in CELLS:
        write_gds(drawn, name, root / "gds" / f"{name}.gds")
    for name in CELLS:
        (root / "schematic" / f"{name}.spice").write_text(netlist(library[name], library))


def main():
    build(sys.argv[1] if len(sys.argv) > 1 else "build")


if __name__ == "__main__":
    main()
