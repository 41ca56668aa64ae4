import argparse
import sys
from pathlib import Path

from didcam.spec import SpecError, load


def check_spec(options):
    spec = load(options.spec)
    print(f"{spec.summary()}: ok")
    return 0


def size(options):
    from didcam import report, sizer
    from didcam.comparator_model import ComparatorError, ComparatorModel

    spec = load(options.spec)
    try:
        devices = sizer.Devices(options.lut)
        comparator = ComparatorModel.load(options.comparator)
        result = sizer.size(spec, devices, comparator, say=lambda text: print(text, file=sys.stderr))
    except (sizer.SizingError, ComparatorError) as error:
        print(f"{options.spec}: {error}", file=sys.stderr)
        return 1
    sources = {"lookup": str(options.lut), "comparator": str(options.comparator)}
    folder = Path(options.build) / spec.name
    report.write(report.to_json(spec, result, sources), folder)
    print(f"{spec.name}: wrote {folder / 'sizing.json'} and {folder / 'sizing.md'}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="didcam", description="Sizing tool and array compiler for NOR-type TCAM on IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # CHECK-SPEC
    command = commands.add_parser("check-spec", help="check a spec file and print its summary, writing nothing")
    command.add_argument("spec", type=Path, help="spec file (TOML)")
    command.set_defaults(run=check_spec)

    # SIZE
    command = commands.add_parser("size", help="size the array of a spec file from the gm/ID lookup")
    command.add_argument("spec", type=Path, help="spec file (TOML)")
    command.add_argument("--lut", type=Path, default=Path("build/lut"), help="folder of the lookup tables")
    command.add_argument("--comparator", type=Path, default=Path(__file__).resolve().parent / "data" / "comparator_fit.json",
                         help="fitted comparator model")
    command.add_argument("--build", type=Path, default=Path("build"), help="folder for build/NAME/sizing.*")
    command.set_defaults(run=size)

    return top


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        return options.run(options)
    except SpecError as error:
        print(error, file=sys.stderr)
        return 1
