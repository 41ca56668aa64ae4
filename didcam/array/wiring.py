import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROW_LINES = ("ML", "WL", "CFOOT")
COLUMN_LINES = ("SL1", "SLB2", "D1", "D1B", "D2", "D2B")
LINES = ROW_LINES + COLUMN_LINES
SUPPLIES = ("VDD", "VSS", "0")
TOLERANCE = 0.05  # record against a fresh extraction

# Row cells and the placement each is tiled from
ROWS = {"tcam_row16": "build/tcam_16x16/placement.json", "tcam_row8_8x8": "build/tcam_8x8/placement.json",
        "tcam_row8_32x8": "build/tcam_32x8/placement.json"}
CONFIG = "signoff/tcam.toml"
EXTRACTED = "build/extracted/{cell}.spice"
RECORD = Path(__file__).resolve().parents[1] / "data" / "wiring.json"
GENERATOR = "make wiring (python -m didcam.array.wiring record), from signoff extract of the tiled row cells"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SUFFIX = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "": 1.0}


class WiringError(ValueError):
    pass


# EXTRACTED NETLIST
def value(text):
    """A SPICE number with an optional scale letter (1.2e-15, 4.5f)."""
    found = NUMBER.match(text)
    rest = text[found.end():].lower() if found else None
    if not found or rest not in SUFFIX:
        raise WiringError(f"capacitance {text!r} not understood")
    return float(found.group(0)) * SUFFIX[rest]


def net_of(node):
    """The drawn net of a node: Magic's rc extraction splits a net into pieces NET__*."""
    return node.split("__")[0]


def read_extracted(path):
    """Ports of the extracted cell and every capacitor as (net, net, F), joined lines and pieces merged."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no extracted netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, capacitors = None, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if ports is not None:
                raise WiringError(f"{path}: more than one subcircuit")
            ports = words[2:]
        elif words[0][0] in "Cc":
            if len(words) != 4:
                raise WiringError(f"{path}:{number}: capacitor line not understood: {line}")
            capacitors.append((net_of(words[1]), net_of(words[2]), value(words[3])))
    if ports is None:
        raise WiringError(f"{path}: no .subckt line")
    if not capacitors:
        raise WiringError(f"{path}: no wiring capacitance")
    return ports, capacitors


def line_of(net, bits):
    """Line class of a net of the row (ML, SL1 of SL1_5), or None for an inner net."""
    if net in ROW_LINES:
        return net
    name, _, index = net.rpartition("_")
    if name in COLUMN_LINES and index.isdigit() and int(index) < bits:
        return name
    return None


def per_bit(path, bits):
    """Wiring of each line per bit (fF): a row line's total over the bits, a column line's mean over its
    columns, each with its coupling to the other lines and to the supplies."""
    ports, capacitors = read_extracted(path)
    expected = list(ROW_LINES) + [f"{line}_{bit}" for bit in range(bits) for line in COLUMN_LINES]
    absent = [net for net in expected if net not in ports]
    if absent:
        raise WiringError(f"{path}: no port {', '.join(absent[:4])}{' ...' if len(absent) > 4 else ''}")
    totals = {line: 0.0 for line in LINES}
    coupling = {line: {} for line in LINES}
    for first, second, farad in capacitors:
        if first == second:
            continue
        for near, far in ((first, second), (second, first)):
            line = line_of(near, bits)
            if line is None:
                continue
            other = line_of(far, bits) or ("supply" if far in SUPPLIES else "storage")
            totals[line] += farad
            coupling[line][other] = coupling[line].get(other, 0.0) + farad
    share = {line: bits for line in LINES}
    bare = [line for line in LINES if totals[line] <= 0]
    if bare:
        raise WiringError(f"{path}: no wiring on {', '.join(bare)}")
    return {line: {"total_ff": round(1e15 * totals[line] / share[line], 4),
                   "to_ff": {other: round(1e15 * farad / share[line], 4)
                             for other, farad in sorted(coupling[line].items())}}
            for line in LINES}


# RECORD
def extract(cells, config=CONFIG):
    """Run signoff extract on the row cells; a failed run or a missing netlist stops here."""
    run = subprocess.run(["signoff", "extract", config, *cells], capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise WiringError(f"signoff extract exited {run.returncode}: {run.stderr.strip() or run.stdout.strip()}")
    for cell in cells:
        if not Path(EXTRACTED.format(cell=cell)).is_file():
            raise WiringError(f"signoff extract wrote no {EXTRACTED.format(cell=cell)}")


def measure(rows=ROWS):
    """Per-bit wiring of each row cell from its extracted netlist, with the pitch from its placement."""
    found = {}
    for cell, placement_path in rows.items():
        try:
            placement = json.loads(Path(placement_path).read_text())
            bits = placement["spec"]["bits"]
            bit = placement["leaves"]["tcam_bit"]
            pitch = [bit["width_nm"], bit["height_nm"]]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise WiringError(f"{placement_path}: no bits or bit pitch ({error})") from None
        found[cell] = {"bits": bits, "pitch_nm": pitch, "lines": per_bit(EXTRACTED.format(cell=cell), bits)}
    return found


def write_record(rows, path=RECORD):
    record = {"generator": GENERATOR, "unit": "fF per bit of each line, wiring only (devices excluded)",
              "rows": rows}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load(path=RECORD):
    """The record's rows, each {bits, pitch_nm, lines}; a missing or garbled record is refused."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no wiring record; run make wiring")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise WiringError(f"{path}: not JSON ({error})") from None
    rows = record.get("rows") if isinstance(record, dict) else None
    if not isinstance(rows, dict) or not rows:
        raise WiringError(f"{path}: no rows")
    for cell, row in rows.items():
        if not isinstance(row, dict):
            raise WiringError(f"{path}: {cell} is not an object")
        bits, pitch, lines = row.get("bits"), row.get("pitch_nm"), row.get("lines")
        if isinstance(bits, bool) or not isinstance(bits, int) or bits <= 0:
            raise WiringError(f"{path}: {cell} has bits {bits!r}")
        if not (isinstance(pitch, list) and len(pitch) == 2 and all(isinstance(v, int) and v > 0 for v in pitch)):
            raise WiringError(f"{path}: {cell} has pitch_nm {pitch!r}")
        if not isinstance(lines, dict):
            raise WiringError(f"{path}: {cell} has no lines")
        for line in LINES:
            total = lines.get(line, {}).get("total_ff") if isinstance(lines.get(line), dict) else None
            if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
                raise WiringError(f"{path}: {cell} {line} has total_ff {total!r}")
    return rows


def row_for(rows, bits):
    """Name and entry of the recorded row of this many bits, or else of the longest row."""
    same = sorted(name for name, row in rows.items() if row["bits"] == bits)
    name = same[0] if same else max(sorted(rows), key=lambda name: rows[name]["bits"])
    return name, rows[name]


def compare(record, fresh, tolerance=TOLERANCE):
    """Lines where the record and a fresh extraction differ by more than the tolerance, either way."""
    misses = []
    for cell in sorted(set(record) | set(fresh)):
        if cell not in record or cell not in fresh:
            misses.append(f"{cell}: {'not in the record' if cell not in record else 'not extracted'}")
            continue
        for line in LINES:
            old = record[cell]["lines"][line]["total_ff"]
            new = fresh[cell]["lines"][line]["total_ff"]
            if abs(new - old) > tolerance * old:
                misses.append(f"{cell} {line}: recorded {old:.4g} fF, extracted {new:.4g} fF "
                              f"({(new - old) / old:+.1%}, at most {tolerance:.0%})")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m didcam.array.wiring",
                                     description="Wiring per bit of the tiled row cells, from signoff extract")
    parser.add_argument("action", choices=("record", "check"),
                        help="record: extract and write the record; check: extract and compare with it")
    parser.add_argument("--record", type=Path, default=RECORD)
    options = parser.parse_args(argv)
    try:
        extract(list(ROWS))
        fresh = measure()
        if options.action == "record":
            write_record(fresh, options.record)
            print(f"wrote {options.record}")
            return 0
        misses = compare(load(options.record), fresh)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    for line in misses:
        print(line)
    print(f"wiring: {'FAIL' if misses else 'pass'}, record against a fresh extraction within {TOLERANCE:.0%}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
