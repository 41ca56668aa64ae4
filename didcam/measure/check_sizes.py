import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

TOLERANCE = Decimal("0.01")  # relative, on W and on L alike
KIT_DEVICES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rhigh": 3}  # model: node count
TOP = "(top level)"

# Scale factors of the ngspice User's Manual (section "Some naming conventions"), in um. Note that m is milli.
SCALE = {"t": Decimal("1e18"), "g": Decimal("1e15"), "meg": Decimal("1e12"), "k": Decimal("1e9"),
         "mil": Decimal("25.4"), "m": Decimal("1e3"), "u": Decimal(1), "n": Decimal("1e-3"),
         "p": Decimal("1e-6"), "f": Decimal("1e-9")}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")


class SizeCheckError(Exception):
    def __init__(self, problems):
        super().__init__("\n".join(problems))
        self.problems = list(problems)


@dataclass
class Element:
    name: str
    target: str  # kit model or subcircuit, lower case
    nodes: list
    line: int
    w: Decimal = None  # um
    l: Decimal = None  # um


@dataclass
class Subcircuit:
    name: str
    line: int
    elements: list = field(default_factory=list)


@dataclass
class Size:
    name: str
    model: str
    w: Decimal  # um
    l: Decimal  # um


def micrometres(text):
    """An ngspice number in um, or None if it is not one.

    Letters after a scale factor are ignored as ngspice does (0.15um), but a suffix that starts with
    anything else is refused, because ngspice would read it as metres.
    """
    found = NUMBER.fullmatch(text)
    if not found:
        return None
    suffix = found[2].lower()
    if not suffix:
        factor = Decimal("1e6")
    elif suffix[:3] in ("meg", "mil"):
        factor = SCALE[suffix[:3]]
    elif suffix[0] in SCALE:
        factor = SCALE[suffix[0]]
    else:
        return None
    try:
        return Decimal(found[1]) * factor
    except ArithmeticError:
        return None


# NETLIST
def cards(text, path, problems):
    """Lines of the netlist with the + continuations joined, as [line number, text]."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if joined:
                joined[-1][1] += " " + line[1:]
            else:
                problems.append(f"{path}:{number}: continuation with no line above it")
            continue
        joined.append([number, line])
    return joined


def read_element(words, where, number, problems):
    name = words[0]
    positional, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                problems.append(f"{where}: {name} has the garbled parameter {word}")
            elif key.lower() in parameters:
                problems.append(f"{where}: {name} sets {key} twice")
            else:
                parameters[key.lower()] = value
        elif parameters:
            problems.append(f"{where}: {name} has {word} after its parameters")
        else:
            positional.append(word)
    if len(name) < 2 or len(positional) < 2:
        problems.append(f"{where}: {name} needs a name, nodes and a model or subcircuit")
        return None
    element = Element(name, positional[-1].lower(), positional[:-1], number)
    if element.target not in KIT_DEVICES:
        return element

    # Kit device
    expected = KIT_DEVICES[element.target]
    if len(element.nodes) != expected:
        problems.append(f"{where}: {name} has {len(element.nodes)} nodes, a {element.target} takes {expected}")
    for key in ("w", "l"):
        if key not in parameters:
            problems.append(f"{where}: {name} has no {key}=")
            continue
        text = parameters.pop(key)
        value = micrometres(text)
        if value is None:
            problems.append(f"{where}: {name} has a size that is not a number ({key}={text})")
        setattr(element, key, value)

    # Any other parameter (m=, ng=) changes the device beyond W and L, so the report cannot vouch for it.
    for key, value in parameters.items():
        problems.append(f"{where}: {name} has {key}={value}, which the sizing report does not cover")
    return element


def read_netlist(path, problems):
    try:
        text = Path(path).read_text()
    except (OSError, ValueError) as error:
        problems.append(f"{path}: cannot read the netlist ({error})")
        return None

    subcircuits = {}
    top = Subcircuit(TOP, 0)
    current = None
    for number, card in cards(text, path, problems):
        where = f"{path}:{number}"
        words = re.sub(r"\s*=\s*", "=", card).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                problems.append(f"{where}: .subckt inside {current.name}, which is still open")
            elif len(words) < 2:
                problems.append(f"{where}: .subckt without a name")
            else:
                current = Subcircuit(words[1], number)
                if words[1].lower() in subcircuits:
                    first = subcircuits[words[1].lower()].line
                    problems.append(f"{where}: subcircuit {words[1]} defined again (first on line {first})")
                else:
                    subcircuits[words[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                problems.append(f"{where}: .ends with no open .subckt")
            elif len(words) > 2 or (len(words) == 2 and words[1].lower() != current.name.lower()):
                problems.append(f"{where}: '{card}' does not close {current.name}")
            current = None
        elif keyword.startswith("x"):
            element = read_element(words, where, number, problems)
            if element is not None:
                (current or top).elements.append(element)
        else:
            problems.append(f"{where}: line not understood: {card[:60]}")
    if current is not None:
        problems.append(f"{path}:{current.line}: subcircuit {current.name} is never closed")
    return subcircuits, top


# SIZING REPORT
def unique_keys(pairs):
    # json.loads keeps the last of two equal keys, which would hide a device sized twice
    keys = [key for key, _ in pairs]
    for key in keys:
        if keys.count(key) > 1:
            raise ValueError(f"key {key} given twice in one object")
    return dict(pairs)


def positive(value):
    # parse_float hands over Decimal, so a float here can only be NaN or Infinity
    if isinstance(value, bool) or not isinstance(value, (int, Decimal)):
        return None
    value = Decimal(value)
    return value if value.is_finite() and value > 0 else None


def read_report(path, problems):
    try:
        text = Path(path).read_text()
    except (OSError, ValueError) as error:
        problems.append(f"{path}: cannot read the sizing report ({error})")
        return None
    try:
        report = json.loads(text, parse_float=Decimal, object_pairs_hook=unique_keys)
    except ValueError as error:
        problems.append(f"{path}: not JSON ({error})")
        return None
    if not isinstance(report, dict):
        problems.append(f"{path}: not a sizing report (no JSON object)")
        return None

    spec = report.get("spec")
    name = spec.get("name") if isinstance(spec, dict) else None
    if not isinstance(name, str) or not name:
        problems.append(f"{path}: no spec.name")
    leaf_cells = report.get("leaf_cells")
    if not isinstance(leaf_cells, dict) or not leaf_cells:
        problems.append(f"{path}: no leaf_cells")
        return None

    cells = {}
    for cell, entry in leaf_cells.items():
        devices = entry.get("devices") if isinstance(entry, dict) else None
        if not isinstance(devices, dict) or not devices:
            problems.append(f"{path}: leaf_cells.{cell} has no devices")
            continue
        table = {}
        for device, sizes in devices.items():
            where = f"{path}: leaf_cells.{cell}.devices.{device}"
            if not isinstance(sizes, dict):
                problems.append(f"{where} is not an object")
                continue
            absent = [key for key in ("model", "w_um", "l_um") if key not in sizes]
            if absent:
                problems.append(f"{where} has no {' or '.join(absent)}")
                continue
            model = sizes["model"]
            if model not in KIT_DEVICES:
                problems.append(f"{where}: model {model} is none of {', '.join(sorted(KIT_DEVICES))}")
            w, l = positive(sizes["w_um"]), positive(sizes["l_um"])
            for key, value in (("w_um", w), ("l_um", l)):
                if value is None:
                    problems.append(f"{where}: {key} {sizes[key]!r} is not a positive number")
            if device.upper() in table:
                problems.append(f"{where} is listed twice")
            table[device.upper()] = Size(device, model, w, l)
        cells[cell] = table
    return name, cells


# CHECK
def compare(path, subcircuit, cell, table):
    problems = []
    seen = {}
    for element in subcircuit.elements:
        if element.target not in KIT_DEVICES:
            continue
        where = f"{path}:{element.line}: {subcircuit.name} {element.name}"
        device = element.name[1:].upper()
        if device in seen:
            problems.append(f"{where} given twice in the subcircuit (first on line {seen[device].line})")
            continue
        seen[device] = element
        size = table.get(device)
        if size is None:
            problems.append(f"{where} is not a device of {cell} in the report")
            continue
        if element.target != size.model:
            problems.append(f"{where} is a {element.target}, the report has a {size.model}")
        for label, drawn, sized in (("W", element.w, size.w), ("L", element.l, size.l)):
            error = (drawn - sized) / sized
            if abs(error) > TOLERANCE:
                problems.append(f"{where} {label} {drawn.normalize():f} um against {sized.normalize():f} um "
                                f"in the report ({error:+.2%})")
    for device, size in table.items():
        if device not in seen:
            problems.append(f"{path}:{subcircuit.line}: {subcircuit.name} lacks {size.name} of {cell} in the report")
    return problems


def check(netlist_path, sizing_path):
    problems = []
    report = read_report(sizing_path, problems)
    netlist = read_netlist(netlist_path, problems)
    if problems:
        raise SizeCheckError(problems)
    name, cells = report
    subcircuits, top = netlist

    # A cell is netlisted as CELL alone or as CELL_TAG inside an array
    tag = name.removeprefix("tcam_")
    owners = {}
    for cell in cells:
        owners[cell.lower()] = cell
        owners[f"{cell}_{tag}".lower()] = cell

    checked, devices = [], 0
    for subcircuit in [*subcircuits.values(), top]:
        sized = 0
        for element in subcircuit.elements:
            if element.target in KIT_DEVICES:
                sized += 1
            elif element.target not in subcircuits:
                problems.append(f"{netlist_path}:{element.line}: {element.name} is an instance of "
                                f"{element.target}, which the netlist does not define")
        cell = owners.get(subcircuit.name.lower()) if subcircuit is not top else None
        if cell is not None:
            problems += compare(netlist_path, subcircuit, cell, cells[cell])
            checked.append(subcircuit.name)
            devices += sized
        elif subcircuit is top and sized:
            problems.append(f"{netlist_path}: {sized} kit devices outside any subcircuit")
        elif sized:
            problems.append(f"{netlist_path}:{subcircuit.line}: subcircuit {subcircuit.name} holds {sized} kit "
                            f"devices, but the report has no cell of that name (CELL or CELL_{tag})")

    if not checked:
        problems.append(f"{netlist_path}: holds no cell of the report ({', '.join(cells)})")
    if problems:
        raise SizeCheckError(problems)
    return (f"{netlist_path}: {devices} devices in {len(checked)} cells ({', '.join(checked)}) "
            f"within {TOLERANCE:%} of {sizing_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m didcam.measure.check_sizes",
                                     description="Hold every device of a netlist to the sizes of its sizing report")
    parser.add_argument("netlist", type=Path, help="SPICE netlist (build/schematic/NAME.spice)")
    parser.add_argument("sizing", type=Path, help="sizing report (build/NAME/sizing.json)")
    options = parser.parse_args(argv)
    try:
        summary = check(options.netlist, options.sizing)
    except SizeCheckError as error:
        for problem in error.problems:
            print(problem)
        print(f"{options.netlist}: {len(error.problems)} problems against {options.sizing}")
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
