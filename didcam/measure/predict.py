import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

FACTOR = Decimal("1.5")  # predicted over simulated, either way
WORST_SPREAD = Decimal("0.05")  # relative to the simulated worst
PREFIX = "didcam:predict:"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic")  # first is preferred
SCALE = {"delay": Decimal("1e9"), "ratio": Decimal(1)}  # sizing report units to the row units
WHERE = re.compile(r"(\w+)(?: vdd=(\S+))?")

SIZING = ["build/tcam_8x8/sizing.json", "build/tcam_16x16/sizing.json", "build/tcam_32x8/sizing.json"]
VALUES = "build/signoff/tcam/spec/values.csv"
LIMITS = "signoff/tcam.limits.toml"
PENDING = "signoff/pending"


class PredictError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    size: str
    figure: str
    name: str
    unit: str
    sense: str


ROWS = (
    Row("tcam_16x16", "delay", "search_delay", "ns", "max"),
    Row("tcam_8x8", "delay", "search_delay_8x8", "ns", "max"),
    Row("tcam_32x8", "delay", "search_delay_32x8", "ns", "max"),
    Row("tcam_16x16", "ratio", "current_ratio", "", "min"),
    Row("tcam_8x8", "ratio", "current_ratio_8x8", "", "min"),
    Row("tcam_32x8", "ratio", "current_ratio_32x8", "", "min"),
)


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float


@dataclass
class Point:
    where: str
    value: Decimal
    netlist: str


@dataclass
class Comparison:
    row: Row
    where: str
    key: str
    predicted: Decimal
    simulated: Decimal
    netlist: str

    @property
    def factor(self):
        return self.predicted / self.simulated

    @property
    def missed(self):
        return self.predicted / self.simulated >= FACTOR or self.simulated / self.predicted >= FACTOR


def positive(value):
    if isinstance(value, bool) or not isinstance(value, (int, Decimal)):
        return None
    value = Decimal(value)
    return value if value.is_finite() and value > 0 else None


def number_like(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def shown(value, unit):
    return f"{float(value):.4g} {unit}".rstrip()


# INPUTS
def read_limits(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PredictError(f"{path}: cannot read the limits ({error})") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise PredictError(f"{path}: no [[corner]] tables")

    corners = {}
    for number, entry in enumerate(entries, 1):
        entry = entry if isinstance(entry, dict) else {}
        name, process, temp, vdd = (entry.get(key) for key in ("name", "process", "temp", "vdd"))
        named = isinstance(name, str) and isinstance(process, str)
        if not named or not number_like(temp) or not number_like(vdd) or vdd <= 0:
            raise PredictError(f"{path}: corner {number} needs a name, a process, a temp and a positive vdd")
        if name in corners:
            raise PredictError(f"{path}: corner {name} defined twice")
        corners[name] = Corner(process, float(temp), float(vdd))
    return corners


def read_report(path):
    try:
        report = json.loads(Path(path).read_text(), parse_float=Decimal)
    except (OSError, ValueError) as error:
        raise PredictError(f"{path}: cannot read the sizing report ({error})") from None
    try:
        size = report["spec"]["name"]
        scheme = report["built_scheme"]
        conditions = report["schemes"][scheme]["conditions"]
    except (KeyError, TypeError):
        raise PredictError(f"{path}: no spec.name, built_scheme or conditions of the built scheme") from None
    if not isinstance(size, str) or not isinstance(conditions, dict):
        raise PredictError(f"{path}: spec.name or the conditions of {scheme} garbled")
    return size, scheme, conditions


def read_reports(paths, rows):
    reports = {}
    for path in paths:
        size, scheme, conditions = read_report(path)
        if size in reports:
            raise PredictError(f"{path}: a second sizing report of {size} (first {reports[size][0]})")
        reports[size] = (path, scheme, conditions)
    absent = sorted({row.size for row in rows} - set(reports))
    if absent:
        raise PredictError(f"no sizing report of {', '.join(absent)} among {', '.join(map(str, paths))}")
    return reports


def read_values(path, rows):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PredictError(f"{path}: cannot read the values ({error})") from None
    if not lines or lines[0] != HEADER:
        raise PredictError(f"{path}: the first line is not {','.join(HEADER)}")

    wanted = {row.name: row for row in rows}
    found = {name: {} for name in wanted}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise PredictError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = fields
        row = wanted.get(name)
        if row is None:
            continue
        if netlist not in NETLISTS:
            raise PredictError(f"{path}:{number}: {name} at {where} has the netlist {netlist!r}, "
                               f"neither {' nor '.join(NETLISTS)}")
        if unit != row.unit:
            raise PredictError(f"{path}:{number}: {name} at {where} is in {unit!r}, not {row.unit!r}")
        try:
            value = positive(Decimal(text))
        except InvalidOperation:
            value = None
        if value is None:
            raise PredictError(f"{path}:{number}: {name} at {where} is {text!r}, not a positive number")
        if (where, netlist) in found[name]:
            raise PredictError(f"{path}:{number}: {name} at {where} given twice for the {netlist}")
        found[name][where, netlist] = Point(where, value, netlist)

    absent = [name for name, points in found.items() if not points]
    if absent:
        raise PredictError(f"{path}: no rows {', '.join(absent)}")

    # Layout over schematic where a row has both at one place
    chosen = {}
    for name, points in found.items():
        places = list(dict.fromkeys(where for where, _ in points))
        if len(places) < 2:
            raise PredictError(f"{path}: {name} has {len(places)} point, two at least are needed")
        chosen[name] = [next(points[where, netlist] for netlist in NETLISTS if (where, netlist) in points)
                        for where in places]
    return chosen


def read_pending(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PredictError(f"{path}: cannot read the list of pending items ({error})") from None
    listed = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(maxsplit=1)
        if not words or words[0].startswith("#") or not words[0].startswith(PREFIX):
            continue
        if len(words) < 2:
            raise PredictError(f"{path}:{number}: {words[0]} has no reason")
        if words[0] in listed:
            raise PredictError(f"{path}:{number}: {words[0]} listed twice")
        listed[words[0]] = words[1].strip()
    return listed


def place(where, corners, path):
    """Condition name of the sizing report and key spelling of one place in values.csv."""
    found = WHERE.fullmatch(where)
    if not found:
        raise PredictError(f"{path}: place {where!r} not understood (CORNER or CORNER vdd=V)")
    name, supply = found.groups()
    corner = corners.get(name)
    if corner is None:
        raise PredictError(f"{path}: unknown corner {name} (the limits define {', '.join(corners)})")
    if supply is None:
        return f"{corner.process}_{corner.temp:g}C_{corner.vdd:.2f}V", name
    try:
        vdd = float(supply)
    except ValueError:
        vdd = 0.0
    if not 0 < vdd < float("inf"):
        raise PredictError(f"{path}: place {where!r} has no positive supply")
    return f"{corner.process}_{corner.temp:g}C_{vdd:.2f}V", f"{name}@{vdd:g}"


# CHECK
def compare(row, points, reports, corners, values_path):
    report_path, scheme, conditions = reports[row.size]
    comparisons = []
    for point in points:
        condition, where_key = place(point.where, corners, values_path)
        figures = conditions.get(condition)
        if not isinstance(figures, dict):
            raise PredictError(f"{report_path}: {scheme} has no condition {condition} (for {point.where})")
        predicted = positive(figures.get(row.figure))
        if predicted is None:
            raise PredictError(f"{report_path}: {scheme} {condition} {row.figure} is not a positive number")
        key = f"{PREFIX}{row.size}:{row.figure}:{where_key}"
        if any(comparison.key == key for comparison in comparisons):
            raise PredictError(f"{values_path}: {row.name} has two places under the key {key}")
        comparisons.append(Comparison(row, point.where, key, predicted * SCALE[row.figure], point.value,
                                      point.netlist))
    return comparisons


def worst(comparisons, sense):
    """The sizer's worst place, the simulated worst, and how far apart the simulated figures of the two lie."""
    pick = max if sense == "max" else min
    called = pick(comparisons, key=lambda comparison: comparison.predicted)
    simulated = pick(comparisons, key=lambda comparison: comparison.simulated)
    spread = abs(called.simulated - simulated.simulated) / simulated.simulated
    return called, simulated, spread


def check(sizing_paths, values_path, limits_path, pending_path, rows=ROWS):
    """Lines to print, and the number of failures."""
    corners = read_limits(limits_path)
    reports = read_reports(sizing_paths, rows)
    listed = read_pending(pending_path)
    values = read_values(values_path, rows)

    lines, failed, tolerated, judged = [], [], set(), 0

    def judge(key, passed, text):
        nonlocal judged
        judged += 1
        if passed:
            lines.append(f"{text}, pass")
        elif key in listed:
            tolerated.add(key)
            lines.append(f"{text}, listed miss ({key})")
        else:
            failed.append(key)
            lines.append(f"{text}, MISS ({key})")

    for row in rows:
        comparisons = compare(row, values[row.name], reports, corners, values_path)
        for comparison in comparisons:
            judge(comparison.key, not comparison.missed,
                  f"{row.size} {row.figure} {comparison.where}: predicted {shown(comparison.predicted, row.unit)}, "
                  f"simulated {shown(comparison.simulated, row.unit)} ({comparison.netlist} {row.name}), "
                  f"predicted/simulated {comparison.factor:.3f}")

        called, simulated, spread = worst(comparisons, row.sense)
        judge(f"{PREFIX}{row.size}:{row.figure}:worst", spread <= WORST_SPREAD,
              f"{row.size} {row.figure} worst ({row.sense}): the sizer calls {called.where} worst, simulated "
              f"{shown(called.simulated, row.unit)} there and {shown(simulated.simulated, row.unit)} at "
              f"{simulated.where}, {spread:.1%} apart (at most {WORST_SPREAD:.0%})")

    stale = [key for key in listed if key not in tolerated]
    for key in stale:
        lines.append(f"{key}: listed in {pending_path}, but nothing fails under it; remove the row")
    count = len(failed) + len(stale)
    lines.append(f"predict: {judged} judgements on {len(rows)} rows, {len(failed)} missed, {len(tolerated)} listed, "
                 f"{len(stale)} listed without a miss: {'FAIL' if count else 'pass'}")
    return lines, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m didcam.measure.predict",
                                     description="Hold the sizer's predicted delay and current ratio to the "
                                                 "simulated ones")
    parser.add_argument("--sizing", nargs="+", type=Path, default=[Path(path) for path in SIZING],
                        help="sizing reports, one of each compiled size")
    parser.add_argument("--values", type=Path, default=Path(VALUES), help="values.csv written by signoff run")
    parser.add_argument("--limits", type=Path, default=Path(LIMITS), help="limits file with the [[corner]] tables")
    parser.add_argument("--pending", type=Path, default=Path(PENDING), help="list of unmet items")
    options = parser.parse_args(argv)
    try:
        lines, count = check(options.sizing, options.values, options.limits, options.pending)
    except PredictError as error:
        print(f"predict: cannot run: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
