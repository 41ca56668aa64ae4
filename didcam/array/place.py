import json
from collections import Counter
from pathlib import Path

from didcam.cells import (dl_driver, ml_precharge, ml_sense, sl_driver, tcam_bit, tcam_compare, tcam_ctrl,
                          wl_driver)
from didcam.size.periphery import REPLICA_STACKS, SCHEME

# Every cell that a placement may instantiate, with the frame it is drawn at
LEAVES = {module.NAME: module for module in (tcam_bit, tcam_compare, ml_precharge, ml_sense, sl_driver, dl_driver,
                                             wl_driver, tcam_ctrl)}
DRAWN = {tcam_bit.NAME, tcam_compare.NAME}
COLUMN_LINES = ("SL1", "SLB2", "D1", "D1B", "D2", "D2B")

# Longest replica runs. The replica ML may reach as far as a word's ML does to its sense amplifier.
# RSL may cross RPRE (half a bit width) and the stacks' bits, with half a bit width to spare for the
# height of its pin.
RSL_BITS = REPLICA_STACKS + 1

ORIENTATIONS = ("R0", "MX")  # MX mirrors about the x axis; the origin is then the cell's top edge


class PlacementError(ValueError):
    pass


def variant(spec_name):
    """The suffix that names this array's sized cells, so that sizes never mix between arrays."""
    return spec_name.removeprefix("tcam_")


def subckt_name(cell, spec_name):
    return f"{cell}_{variant(spec_name)}"


def row_name(bits, spec_name):
    return subckt_name(f"tcam_row{bits}", spec_name)


def frame(module):
    return {"subckt": None, "ports": list(module.PORTS), "width_nm": module.WIDTH, "height_nm": module.HEIGHT,
            "drawn": module.NAME in DRAWN, "pins": {name: list(point) for name, point in module.PINS.items()}}


def instance(name, cell, origin, orientation, pins):
    return {"name": name, "cell": cell, "origin": [int(origin[0]), int(origin[1])], "orientation": orientation,
            "pins": dict(pins)}


# Supplies come first in the long port lists of the row and the array. ngspice-45 takes a subcircuit
# port or an instance node past the 99th for a parameter where it has a parameter's name, and the
# corners define vdd, so a VDD port in the 100th place or later is silently left open.
def row_cell(spec_name, bits):
    ports = ["VDD", "VSS", "ML", "WL", "CFOOT"] + [f"{line}_{bit}" for bit in range(bits) for line in COLUMN_LINES]
    instances = []
    for bit in range(bits):
        pins = {"WL": "WL", "ML": "ML", "CFOOT": "CFOOT", "VDD": "VDD", "VSS": "VSS"}
        pins |= {line: f"{line}_{bit}" for line in COLUMN_LINES}
        instances.append(instance(f"BIT{bit}", tcam_bit.NAME, (bit * tcam_bit.WIDTH, 0), "R0", pins))
    return {"name": row_name(bits, spec_name), "ports": ports, "width_nm": bits * tcam_bit.WIDTH,
            "height_nm": tcam_bit.HEIGHT, "instances": instances}


def array_ports(words, bits):
    return (["VDD", "VSS", "EN", "CLK", "WE"] + [f"WSEL{word}" for word in range(words)]
            + [f"KEY1_{bit}" for bit in range(bits)] + [f"KEY2_{bit}" for bit in range(bits)]
            + [f"DIN1_{bit}" for bit in range(bits)] + [f"DIN2_{bit}" for bit in range(bits)]
            + [f"MATCH{word}" for word in range(words)])


def array_cell(spec_name, words, bits, row):
    west = wl_driver.WIDTH
    east = west + bits * tcam_bit.WIDTH
    data = tcam_compare.HEIGHT
    search = data + dl_driver.HEIGHT
    south = search + sl_driver.HEIGHT
    instances = []

    # WORDS: rows mirrored in pairs so that neighbours share the VDD rail
    for word in range(words):
        mirrored = word % 2
        y = south + (word + mirrored) * tcam_bit.HEIGHT
        orientation = ORIENTATIONS[mirrored]
        pins = {"ML": f"ML{word}", "WL": f"WL{word}", "CFOOT": "VSS", "VDD": "VDD", "VSS": "VSS"}
        pins |= {port: port for port in row["ports"] if "_" in port}
        instances.append(instance(f"ROW{word}", row["name"], (west, y), orientation, pins))
        instances.append(instance(f"WLD{word}", wl_driver.NAME, (0, y), orientation,
                                  {"WSEL": f"WSEL{word}", "WEL": "WEL", "CLK": "CLK", "WOPEN": "WOPEN", "WCLOSE": "WCLOSE",
                                   "WEN": "WEN", "WL": f"WL{word}",
                                   "VDD": "VDD", "VSS": "VSS"}))
        instances.append(instance(f"PRE{word}", ml_precharge.NAME, (east, y), orientation,
                                  {"ML": f"ML{word}", "PREB": "PREB", "VDD": "VDD", "VSS": "VSS"}))
        instances.append(instance(f"SA{word}", ml_sense.NAME, (east + ml_precharge.WIDTH, y), orientation,
                                  {"ML": f"ML{word}", "VREF": "VREF", "SAE": "SAE", "MATCH": f"MATCH{word}",
                                   "VDD": "VDD", "VSS": "VSS"}))

    # COLUMNS
    for bit in range(bits):
        x = west + bit * tcam_bit.WIDTH
        instances.append(instance(f"SLD{bit}", sl_driver.NAME, (x, search), "R0",
                                  {"KEY1": f"KEY1_{bit}", "KEY2": f"KEY2_{bit}", "CLK": "CLK", "SE": "SE",
                                   "SL1": f"SL1_{bit}", "SLB2": f"SLB2_{bit}", "VDD": "VDD", "VSS": "VSS"}))
        instances.append(instance(f"DLD{bit}", dl_driver.NAME, (x, data), "R0",
                                  {"DIN1": f"DIN1_{bit}", "DIN2": f"DIN2_{bit}", "CLK": "CLK", "WOPEN": "WOPEN",
                                   "WCLOSE": "WCLOSE", "WEN": "WEN",
                                   "D1": f"D1_{bit}", "D1B": f"D1B_{bit}", "D2": f"D2_{bit}", "D2B": f"D2B_{bit}",
                                   "VDD": "VDD", "VSS": "VSS"}))

    # CONTROL IN THE SOUTH-EAST CORNER, EAST OF THE REPLICA'S PRECHARGE
    instances.append(instance("CTRL", tcam_ctrl.NAME, (east + ml_precharge.WIDTH, 0), "R0",
                              {"EN": "EN", "CLK": "CLK", "WE": "WE", "RML": "RML", "RSL": "RSL", "PREB": "PREB",
                               "SE": "SE", "SAE": "SAE", "WEL": "WEL", "WOPEN": "WOPEN", "WCLOSE": "WCLOSE", "WEN": "WEN",
                               "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"}))

    # REPLICA ROW ON THE SOUTH EDGE: stack A of the bits nearest tcam_ctrl conducts as soon as RSL
    # rises, whatever the key. The ML's own resistance is small beside a stack's, so the stacks' place
    # along the replica ML hardly moves its timing, while their place on RSL sets its length.
    for bit in range(bits):
        conducting = bit >= bits - REPLICA_STACKS
        pins = {"ML": "RML", "SL1": "VSS", "SLB2": "RSL" if conducting else "VSS", "O1": "VDD" if conducting else "VSS",
                "O2B": "VSS", "CFOOT": "VSS", "VSS": "VSS"}
        instances.append(instance(f"RBIT{bit}", tcam_compare.NAME, (west + bit * tcam_bit.WIDTH, 0), "R0", pins))
    instances.append(instance("RPRE", ml_precharge.NAME, (east, 0), "R0",
                              {"ML": "RML", "PREB": "PREB", "VDD": "VDD", "VSS": "VSS"}))

    width = east + ml_precharge.WIDTH + max(ml_sense.WIDTH, tcam_ctrl.WIDTH)
    height = max(south + words * tcam_bit.HEIGHT, tcam_ctrl.HEIGHT)
    return {"name": spec_name, "ports": array_ports(words, bits), "width_nm": width, "height_nm": height,
            "instances": instances}


def placement(spec, sizing_path):
    leaves = {}
    for name, module in LEAVES.items():
        leaves[name] = frame(module) | {"subckt": subckt_name(name, spec.name)}
    row = row_cell(spec.name, spec.bits)
    found = {
        "generator": "didcam place",
        "spec": {"name": spec.name, "words": spec.words, "bits": spec.bits},
        "sizing": str(sizing_path),
        "scheme": SCHEME,
        "leaves": leaves,
        "cells": [row, array_cell(spec.name, spec.words, spec.bits, row)],
    }
    check(found)
    return found


# CHECKS
def check(found):
    """Raise PlacementError at the first thing that the netlister or the tiler could not take."""
    if not isinstance(found, dict):
        raise PlacementError("not a JSON object")
    for key in ("spec", "sizing", "scheme", "leaves", "cells"):
        if key not in found:
            raise PlacementError(f"no {key}")
    leaves, cells = found["leaves"], found["cells"]
    if not isinstance(leaves, dict) or not isinstance(cells, list) or not cells:
        raise PlacementError("leaves must be an object and cells a list of at least one cell")
    ports, sizes = {}, {}
    for name, leaf in leaves.items():
        if name not in LEAVES:
            raise PlacementError(f"leaf {name} is not a cell of didcam")
        _check_frame(name, leaf)
        if list(leaf["ports"]) != list(LEAVES[name].PORTS):
            raise PlacementError(f"leaf {name} has ports {leaf['ports']}, not its generator's {LEAVES[name].PORTS}")
        ports[name] = list(leaf["ports"])
        sizes[name] = (leaf["width_nm"], leaf["height_nm"])
    for cell in cells:
        if not isinstance(cell, dict) or not isinstance(cell.get("name"), str):
            raise PlacementError("a cell without a name")
        name = cell["name"]
        if name in ports:
            raise PlacementError(f"cell {name} is defined twice")
        for key in ("ports", "instances", "width_nm", "height_nm"):
            if key not in cell:
                raise PlacementError(f"cell {name} has no {key}")
        for key in ("width_nm", "height_nm"):
            if not isinstance(cell[key], int) or isinstance(cell[key], bool) or cell[key] <= 0:
                raise PlacementError(f"cell {name}: {key} = {cell[key]!r}, not a positive whole number of nm")
        if len(set(cell["ports"])) != len(cell["ports"]):
            raise PlacementError(f"cell {name} names a port twice")
        _check_nets(cell, ports)
        _check_frames(cell, sizes)
        ports[name] = list(cell["ports"])
        sizes[name] = (cell["width_nm"], cell["height_nm"])
    _check_replica(found)


def _check_frame(name, leaf):
    for key in ("subckt", "ports", "width_nm", "height_nm", "pins"):
        if key not in leaf:
            raise PlacementError(f"leaf {name} has no {key}")
    for key in ("width_nm", "height_nm"):
        if not isinstance(leaf[key], int) or leaf[key] <= 0:
            raise PlacementError(f"leaf {name}: {key} = {leaf[key]!r}, not a positive whole number of nm")
    if set(leaf["pins"]) != set(leaf["ports"]):
        raise PlacementError(f"leaf {name}: its frame has pins {sorted(leaf['pins'])}, not one for each port")


def _check_nets(cell, ports):
    name = cell["name"]
    touched = Counter()
    seen = set()
    for item in cell["instances"]:
        label = item.get("name") if isinstance(item, dict) else None
        if not isinstance(label, str) or label in seen:
            raise PlacementError(f"cell {name}: an instance without a name of its own ({label!r})")
        seen.add(label)
        child = item.get("cell")
        if child not in ports:
            raise PlacementError(f"cell {name}: instance {label} is of {child!r}, which is not defined before it")
        if item.get("orientation") not in ORIENTATIONS:
            raise PlacementError(f"cell {name}: instance {label} has orientation {item.get('orientation')!r}")
        origin = item.get("origin")
        if not (isinstance(origin, list) and len(origin) == 2 and all(isinstance(value, int) for value in origin)):
            raise PlacementError(f"cell {name}: instance {label} has origin {origin!r}")
        pins = item.get("pins")
        if not isinstance(pins, dict):
            raise PlacementError(f"cell {name}: instance {label} has no pins")
        for pin in ports[child]:
            if not isinstance(pins.get(pin), str) or not pins[pin]:
                raise PlacementError(f"cell {name}: pin {pin} of {label} is left open")
        for pin, net in pins.items():
            if pin not in ports[child]:
                raise PlacementError(f"cell {name}: {label} has no pin {pin}")
            touched[net] += 1
    for net, count in touched.items():
        if count < 2 and net not in cell["ports"]:
            raise PlacementError(f"cell {name}: net {net} reaches one pin only, so it is open")
    for port in cell["ports"]:
        if port not in touched:
            raise PlacementError(f"cell {name}: port {port} reaches no pin")


def extent(item, size):
    """The box (x0, y0, x1, y1) that an instance of a frame of size (width, height) covers."""
    x, y = item["origin"]
    width, height = size
    bottom = y - height if item["orientation"] == "MX" else y
    return x, bottom, x + width, bottom + height


def _check_frames(cell, sizes):
    name = cell["name"]
    boxes = []
    for item in cell["instances"]:
        box = extent(item, sizes[item["cell"]])
        if box[0] < 0 or box[1] < 0 or box[2] > cell["width_nm"] or box[3] > cell["height_nm"]:
            raise PlacementError(f"cell {name}: {item['name']} at {list(box)} nm lies outside the cell's frame "
                                 f"of {cell['width_nm']} x {cell['height_nm']} nm")
        boxes.append((box, item["name"]))

    # Sweep from the west: frames may abut but not overlap
    boxes.sort()
    for index, (box, label) in enumerate(boxes):
        for other, other_label in boxes[index + 1:]:
            if other[0] >= box[2]:
                break
            if other[1] < box[3] and box[1] < other[3]:
                raise PlacementError(f"cell {name}: the frames of {label} {list(box)} and {other_label} {list(other)} "
                                     "overlap")


# REPLICA RUNS
def pin_at(item, leaf, pin):
    """Position (nm) of a leaf's pin as placed."""
    x, y = leaf["pins"][pin]
    return item["origin"][0] + x, item["origin"][1] + (-y if item["orientation"] == "MX" else y)


def manhattan(first, second):
    return abs(first[0] - second[0]) + abs(first[1] - second[1])


def replica_runs(found):
    """Lengths (nm) of the replica's ML from the east end of its row to tcam_ctrl's RML pin, and of its
    search line from tcam_ctrl's RSL pin to the conducting stacks, with the stacks' pin name."""
    leaves, array = found["leaves"], found["cells"][-1]
    controls = [item for item in array["instances"] if item["cell"] == tcam_ctrl.NAME]
    if len(controls) != 1:
        raise PlacementError(f"{array['name']}: {len(controls)} instances of {tcam_ctrl.NAME}, not one")
    control, frame = controls[0], leaves[tcam_ctrl.NAME]
    compare = leaves[tcam_compare.NAME]
    replica = [item for item in array["instances"]
               if item["cell"] == tcam_compare.NAME and item["pins"]["ML"] == control["pins"]["RML"]]
    stacks = [(item, pin) for item in replica for pin in ("SL1", "SLB2") if item["pins"][pin] == control["pins"]["RSL"]]
    if not replica or not stacks:
        raise PlacementError(f"{array['name']}: no replica row on {control['pins']['RML']} with stacks on "
                             f"{control['pins']['RSL']}")

    # ML crosses each compare cell at its pin's height
    east = max(replica, key=lambda item: item["origin"][0])
    end = (east["origin"][0] + compare["width_nm"], pin_at(east, compare, "ML")[1])
    ml_run = manhattan(end, pin_at(control, frame, "RML"))

    # To the nearest stack, then along the stacks
    points = [pin_at(item, compare, pin) for item, pin in stacks]
    source = pin_at(control, frame, "RSL")
    span = max(x for x, _ in points) - min(x for x, _ in points) + max(y for _, y in points) - min(y for _, y in points)
    sl_run = min(manhattan(source, point) for point in points) + span
    names = sorted({pin for _, pin in stacks})
    if len(names) != 1:
        raise PlacementError(f"{array['name']}: the replica's stacks use {' and '.join(names)}, not one search line")
    return {"ml_net": control["pins"]["RML"], "sl_net": control["pins"]["RSL"], "bits": len(replica),
            "stacks": len(stacks), "ml_nm": ml_run, "sl_nm": sl_run, "sl_line": names[0]}


def replica_limits(found):
    """Longest replica ML (its bits and its run) and RSL run, in nm."""
    bits = found["spec"].get("bits") if isinstance(found["spec"], dict) else None
    if not isinstance(bits, int) or isinstance(bits, bool) or bits <= 0:
        raise PlacementError(f"spec bits = {bits!r}, not a positive whole number")
    pitch = found["leaves"][tcam_bit.NAME]["width_nm"]
    return {"ml_nm": bits * pitch + found["leaves"][ml_precharge.NAME]["width_nm"], "sl_nm": RSL_BITS * pitch}


def _check_replica(found):
    for name in (tcam_bit.NAME, tcam_compare.NAME, ml_precharge.NAME, tcam_ctrl.NAME):
        if name not in found["leaves"]:
            raise PlacementError(f"no leaf {name}, so the replica runs cannot be measured")
    runs, limits = replica_runs(found), replica_limits(found)
    length = runs["bits"] * found["leaves"][tcam_compare.NAME]["width_nm"] + runs["ml_nm"]
    if length > limits["ml_nm"]:
        raise PlacementError(f"the replica ML is {length} nm long to the RML pin, more than a word's ML to its sense "
                             f"amplifier ({limits['ml_nm']} nm)")
    if runs["sl_nm"] > limits["sl_nm"]:
        raise PlacementError(f"RSL runs {runs['sl_nm']} nm to the replica's stacks, more than {RSL_BITS} bit widths "
                             f"({limits['sl_nm']} nm)")


def _no_duplicate_keys(pairs):
    found = {}
    for key, value in pairs:
        if key in found:
            raise PlacementError(f"{key} is given twice")
        found[key] = value
    return found


def load(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no such placement file")
    try:
        found = json.loads(path.read_text(), object_pairs_hook=_no_duplicate_keys)
    except ValueError as error:
        if isinstance(error, PlacementError):
            raise PlacementError(f"{path}: {error}") from None
        raise PlacementError(f"{path}: not JSON ({error})") from None
    try:
        check(found)
    except PlacementError as error:
        raise PlacementError(f"{path}: {error}") from None
    return found


def write(found, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=1) + "\n")
