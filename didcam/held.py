import argparse
import json
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

from didcam import sizer
from didcam.periphery import CELLS

HELD = Path(__file__).resolve().parent / "data" / "held_design.json"
GENERATOR = "python -m didcam.held write, from the sizing reports of the design that CI proved on the schematics"


class HeldError(ValueError):
    pass


@dataclass(frozen=True)
class Held:
    """A compiled size whose built design is held: the sizer's choice and every cell's parameters."""
    sizes: sizer.Sizes
    params: dict  # cell -> params, as leaf_cells of a sizing report gives them
    commit: str
    reason: str


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0


def from_report(path):
    """The built scheme's sizes and every cell's params of one sizing report."""
    try:
        report = json.loads(Path(path).read_text())
        name = report["spec"]["name"]
        sizes = report["schemes"][report["built_scheme"]]["sizes"]
        params = {cell: item["params"] for cell, item in report["leaf_cells"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise HeldError(f"{path}: not a sizing report with the built scheme's sizes and leaf_cells ({error})") from None
    return name, {"sizes": sizes, "params": params}


def write(reports, commit, reason, path=HELD):
    designs = dict(from_report(report) for report in reports)
    Path(path).write_text(json.dumps({"generator": GENERATOR, "commit": commit, "reason": reason,
                                      "designs": designs}, indent=1) + "\n")


def load(name, path=HELD):
    """The held design of one compiled size, or None where it is not held. A garbled file is refused."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise HeldError(f"{path}: not JSON ({error})") from None
    designs = data.get("designs") if isinstance(data, dict) else None
    if not isinstance(designs, dict) or not all(isinstance(data.get(key), str) and data[key]
                                                for key in ("commit", "reason")):
        raise HeldError(f"{path}: needs designs, commit and reason")
    design = designs.get(name)
    if design is None:
        return None
    sizes, params = (design.get(key) if isinstance(design, dict) else None for key in ("sizes", "params"))
    names = {field.name for field in fields(sizer.Sizes)}
    if not isinstance(sizes, dict) or set(sizes) != names or not all(_number(value) for value in sizes.values()):
        raise HeldError(f"{path}: {name} needs every field of the sizer's sizes ({', '.join(sorted(names))})")
    if not isinstance(params, dict) or set(params) != set(CELLS):
        raise HeldError(f"{path}: {name} needs the params of every cell ({', '.join(CELLS)})")
    for cell, values in params.items():
        if not isinstance(values, dict) or not all(_number(value) for value in values.values()):
            raise HeldError(f"{path}: {name} {cell} has params that are not numbers")
    return Held(sizer.Sizes(**sizes), params, data["commit"], data["reason"])


def leaf_cells(held):
    """The report's leaf_cells section of a held design, each cell's devices from its own generator."""
    cells = {}
    for name, module in CELLS.items():
        table = module.device_sizes(held.params[name])
        cells[name] = {"params": held.params[name],
                       "devices": {device: {"model": model, "w_um": w, "l_um": l}
                                   for device, (model, w, l) in table.items()}}
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m didcam.held",
                                     description="Write the held design from sizing reports")
    parser.add_argument("action", choices=("write",))
    parser.add_argument("reports", nargs="+", type=Path, help="build/NAME/sizing.json of each size to hold")
    parser.add_argument("--commit", required=True, help="the commit whose design the reports give")
    parser.add_argument("--reason", required=True)
    parser.add_argument("--out", type=Path, default=HELD)
    options = parser.parse_args(argv)
    try:
        write(options.reports, options.commit, options.reason, options.out)
    except HeldError as error:
        print(f"held: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

