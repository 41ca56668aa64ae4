import argparse
import sys
from pathlib import Path

from didcam.size.spec import SpecError, load


def check_spec(options):
    spec = load(options.spec)
    print(f"{spec.summary()}: ok")
    return 0


def say(text):
    print(text, file=sys.stderr)


def size(options):
    from didcam.size import energy_budget, periphery, report, sizer
    from didcam.size.comparator_model import ComparatorError, ComparatorModel

    spec = load(options.spec)
    try:
        devices = sizer.Devices(options.lut)
        comparator = ComparatorModel.load(options.comparator)
        wiring = sizer.Wiring.from_record(spec.bits, options.wiring)
        say(f"{spec.name}: bit-array wiring from {options.wiring} ({wiring.row}), ML {1e15 * wiring.ml:.3f} fF per bit")
        result = sizer.size(spec, devices, comparator, wiring, say=say)
        sizes, figures = result["schemes"][periphery.SCHEME][:2]
        typical = figures[periphery.typical(spec).name]
        cells, loads = periphery.leaf_cells(spec, devices, sizes, comparator, wiring)
        c_ml_wire = spec.bits * wiring.ml
        c_sl_wire = spec.words * wiring.search_line
        built_energy = energy_budget.built_terms(spec, devices, cells, typical.energy_inputs, periphery.SCHEME,
                                                 c_ml_wire, c_sl_wire)
    except (sizer.SizingError, ComparatorError, periphery.PeripheryError, energy_budget.BudgetError,
            ValueError) as error:
        say(f"{options.spec}: {error}")
        return 1
    sources = {"lookup": str(options.lut), "comparator": str(options.comparator),
               "wiring": f"{options.wiring} ({wiring.row})"}
    folder = Path(options.build) / spec.name
    built = {"scheme": periphery.SCHEME, "leaf_cells": cells, "loads_ff": loads, "energy_fj": built_energy}
    report.write(report.to_json(spec, result, sources, built), folder)
    say(f"{spec.name}: wrote {folder / 'sizing.json'} and {folder / 'sizing.md'}")
    return 0


def place(options):
    from didcam.array import place as placement

    spec = load(options.spec)
    sizing = Path(options.build) / spec.name / "sizing.json"
    try:
        _sized(sizing, spec)
        found = placement.placement(spec, sizing)
    except (placement.PlacementError, ValueError) as error:
        say(f"{options.spec}: {error}")
        return 1
    path = Path(options.build) / spec.name / "placement.json"
    placement.write(found, path)
    say(f"{spec.name}: wrote {path}")
    return 0


def _sized(path, spec):
    """Refuse a sizing report that is missing, garbled or of another spec."""
    import json

    if not path.is_file():
        raise ValueError(f"no sizing report {path}; run didcam size first")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or report.get("spec", {}).get("name") != spec.name or "leaf_cells" not in report:
        raise ValueError(f"{path}: not a sizing report of {spec.name} with leaf_cells")


def netlist(options):
    """The netlister, and then the stimulus writers on the same placement."""
    from didcam.array import netlist as netlister
    from didcam.array.place import PlacementError
    from didcam.stimulus import inputs

    try:
        netlister.write(options.placement, options.out, options.row, options.leaves, options.energy, options.wired,
                        options.wiring, say=say)
        inputs.write(options.placement, options.row, options.energy, say=say)
    except (netlister.NetlistError, inputs.StimulusError, PlacementError) as error:
        say(str(error))
        return 1
    return 0


def tile(options):
    from didcam.array import tile as tiler

    try:
        tiler.tile(options.placement, options.out, options.row, say=say)
    except tiler.TileError as error:
        say(str(error))
        return 1
    return 0


def check_sizes(options):
    from didcam.measure.check_sizes import main as run

    return run([str(options.netlist), str(options.sizing)])


def compile_spec(options):
    from didcam.array import netlist as netlister
    from didcam.array.place import PlacementError
    from didcam.stimulus import inputs

    spec = load(options.spec)
    say(f"{spec.name}: sizing")
    if size(options):
        return 1
    say(f"{spec.name}: placing")
    if place(options):
        return 1
    say(f"{spec.name}: netlisting")
    folder = Path(options.build) / spec.name
    row = f"tcam_row{spec.bits}" if options.row else None
    try:
        netlister.write(folder / "placement.json", Path(options.build) / "schematic", row, options.leaves, say=say)
        say(f"{spec.name}: writing the benches' stimulus")
        inputs.write(folder / "placement.json", row, say=say)
    except (netlister.NetlistError, inputs.StimulusError, PlacementError) as error:
        say(str(error))
        return 1
    return 0


def sizing_options(command):
    command.add_argument("spec", type=Path, help="spec file (TOML)")
    command.add_argument("--lut", type=Path, default=Path("build/lut"), help="folder of the lookup tables")
    command.add_argument("--comparator", type=Path, default=Path(__file__).resolve().parent / "data" / "comparator_fit.json",
                         help="fitted comparator model")
    command.add_argument("--build", type=Path, default=Path("build"), help="build folder, of build/NAME/sizing.*")
    command.add_argument("--wiring", type=Path, default=Path(__file__).resolve().parent / "data" / "wiring.json",
                         help="wiring record of the tiled row cells (make wiring)")


def parser():
    top = argparse.ArgumentParser(prog="didcam", description="Sizing tool and array compiler for NOR-type TCAM on IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # CHECK-SPEC
    command = commands.add_parser("check-spec", help="check a spec file and print its summary, writing nothing")
    command.add_argument("spec", type=Path, help="spec file (TOML)")
    command.set_defaults(run=check_spec)

    # SIZE
    command = commands.add_parser("size", help="size the array of a spec file from the gm/ID lookup")
    sizing_options(command)
    command.set_defaults(run=size)

    # PLACE
    command = commands.add_parser("place", help="place the array of a spec file from its sizing report")
    command.add_argument("spec", type=Path, help="spec file (TOML)")
    command.add_argument("--build", type=Path, default=Path("build"), help="folder of build/NAME/sizing.json")
    command.set_defaults(run=place)

    # NETLIST
    command = commands.add_parser("netlist", help="write the array's SPICE netlist from its placement")
    command.add_argument("placement", type=Path, help="build/NAME/placement.json")
    command.add_argument("--out", type=Path, default=Path("build/schematic"), help="folder of the netlists")
    command.add_argument("--row", metavar="NAME", help="also write the row cell alone, as the subcircuit NAME")
    command.add_argument("--leaves", action="store_true", help="also write every sized periphery cell alone")
    command.add_argument("--energy", action="store_true",
                         help="also write the energy bench's stimulus and the split-supply variant beside the placement")
    command.add_argument("--wired", type=Path, metavar="FOLDER",
                         help="also write the array with the recorded wiring lumped on its lines into FOLDER (a design aid)")
    command.add_argument("--wiring", type=Path, default=Path(__file__).resolve().parent / "data" / "wiring.json",
                         help="wiring record of the tiled row cells (make wiring), read with --wired")
    command.set_defaults(run=netlist)

    # TILE
    command = commands.add_parser("tile", help="write the GDS of every cell of a placement whose leaves are drawn")
    command.add_argument("placement", type=Path, help="build/NAME/placement.json")
    command.add_argument("--out", type=Path, default=Path("build/gds"), help="folder of the GDS files")
    command.add_argument("--row", metavar="NAME", help="name of the row cell, as the netlister's --row")
    command.set_defaults(run=tile)

    # CHECK-SIZES
    command = commands.add_parser("check-sizes", help="hold every device of a netlist to the sizing report, within 1 %%")
    command.add_argument("netlist", type=Path, help="netlist written by didcam netlist")
    command.add_argument("sizing", type=Path, help="build/NAME/sizing.json")
    command.set_defaults(run=check_sizes)

    # COMPILE
    command = commands.add_parser("compile", help="size, place and netlist a spec file")
    sizing_options(command)
    command.add_argument("--row", action="store_true", help="also write the row cell alone as tcam_rowB")
    command.add_argument("--leaves", action="store_true", help="also write every sized periphery cell alone")
    command.set_defaults(run=compile_spec)

    return top


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        return options.run(options)
    except SpecError as error:
        print(error, file=sys.stderr)
        return 1
