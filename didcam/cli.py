import argparse
import sys
from pathlib import Path

from didcam.spec import SpecError, load


def check_spec(options):
    spec = load(options.spec)
    print(f"{spec.summary()}: ok")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="didcam", description="Sizing tool and array compiler for NOR-type TCAM on IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # CHECK-SPEC
    command = commands.add_parser("check-spec", help="check a spec file and print its summary, writing nothing")
    command.add_argument("spec", type=Path, help="spec file (TOML)")
    command.set_defaults(run=check_spec)

    return top


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        return options.run(options)
    except SpecError as error:
        print(error, file=sys.stderr)
        return 1
