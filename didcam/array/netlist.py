import json
import math
from pathlib import Path

from didcam.array import place, split_supply, wiring
from didcam.cells import tcam_bit, tcam_compare, tcam_store
from didcam.cells.schematic import SizeError
from didcam.size.periphery import CELLS

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rhigh")


class NetlistError(ValueError):
    pass


def load_sizing(path):
    """The report, and its leaf_cells section as {cell: ({device: (model, w, l)}, params)}."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such sizing report")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise NetlistError(f"{path}: not JSON ({error})") from None
    cells = report.get("leaf_cells") if isinstance(report, dict) else None
    if not isinstance(cells, dict):
        raise NetlistError(f"{path}: no leaf_cells section")
    tables = {}
    for name in CELLS:
        entry = cells.get(name)
        if not isinstance(entry, dict) or not isinstance(entry.get("devices"), dict) or not entry["devices"]:
            raise NetlistError(f"{path}: leaf_cells has no devices of {name}")
        if not isinstance(entry.get("params"), dict):
            raise NetlistError(f"{path}: leaf_cells has no params of {name}")
        table = {}
        for device, item in entry["devices"].items():
            try:
                model, w, l = item["model"], item["w_um"], item["l_um"]
            except (KeyError, TypeError):
                raise NetlistError(f"{path}: {name} device {device} lacks model, w_um or l_um") from None
            if model not in MODELS:
                raise NetlistError(f"{path}: {name} device {device} is a {model!r}, not a device of the kit")
            for value in (w, l):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    raise NetlistError(f"{path}: {name} device {device} has a size of {value!r}")
            table[device] = (model, float(w), float(l))
        tables[name] = (table, entry["params"])
    return report, tables


def leaf_subckts(placement, tables):
    """Subcircuit text of every leaf cell, named for this array."""
    names = {name: leaf["subckt"] for name, leaf in placement["leaves"].items()}
    store = names.get(tcam_store.NAME) or place.subckt_name(tcam_store.NAME, placement["spec"]["name"])
    compare = names[tcam_compare.NAME]
    texts = []
    try:
        texts.append(tcam_store.schematic(tables[tcam_store.NAME][0], store).subckt())
        texts.append(tcam_compare.schematic(tables[tcam_compare.NAME][0], compare).subckt())
        texts.append(tcam_bit.schematic(names[tcam_bit.NAME], store, compare).subckt())
        for name, module in CELLS.items():
            if name in (tcam_store.NAME, tcam_compare.NAME):
                continue
            table, params = tables[name]
            texts.append(module.schematic(table, names[name], params).subckt())
    except (SizeError, KeyError, TypeError) as error:
        raise NetlistError(f"sizing report: {type(error).__name__} {error}") from None
    return texts


def composite(cell, placement):
    subckts = {name: leaf["subckt"] for name, leaf in placement["leaves"].items()}
    ports = {name: leaf["ports"] for name, leaf in placement["leaves"].items()}
    for other in placement["cells"]:
        subckts[other["name"]] = other["name"]
        ports[other["name"]] = other["ports"]
    lines = [f".subckt {cell['name']} {' '.join(cell['ports'])}"]
    for item in cell["instances"]:
        nets = " ".join(item["pins"][pin] for pin in ports[item["cell"]])
        lines.append(f"X{item['name']} {nets} {subckts[item['cell']]}")
    lines.append(f".ends {cell['name']}")
    return "\n".join(lines) + "\n"


# WIRED VARIANT
def replica_runs(placement):
    """The replica's runs as placed, measured as the placement's own check measures them."""
    try:
        return place.replica_runs(placement)
    except place.PlacementError as error:
        raise NetlistError(str(error)) from None


def lumped_wiring(placement, rows):
    """Wiring capacitance (fF) of every line of the row cell and of the array, from the record's row of
    the array's bits, with the replica's runs."""
    spec = placement["spec"]
    name, row = wiring.row_for(rows, spec["bits"])
    own = placement["cells"][0]["name"]
    if own != name and rows.get(own, {}).get("bits") == spec["bits"]:
        name, row = own, rows[own]
    if row["bits"] != spec["bits"]:
        raise NetlistError(f"the wiring record has no row of {spec['bits']} bits; run make wiring")
    bit = placement["leaves"][tcam_bit.NAME]
    if list(row["pitch_nm"]) != [bit["width_nm"], bit["height_nm"]]:
        raise NetlistError(f"the wiring record's {name} has the bit pitch {row['pitch_nm']} nm, not the placement's "
                           f"{[bit['width_nm'], bit['height_nm']]}; run make wiring")
    per_bit = {line: row["lines"][line]["total_ff"] for line in wiring.LINES}
    runs = replica_runs(placement)
    ml_per_um = per_bit["ML"] / (row["pitch_nm"][0] / 1000)
    sl_per_um = per_bit[runs["sl_line"]] / (row["pitch_nm"][1] / 1000)

    column = {f"{line}_{index}": spec["words"] * per_bit[line]
              for index in range(spec["bits"]) for line in wiring.COLUMN_LINES}
    column[runs["ml_net"]] = runs["bits"] * per_bit["ML"] + runs["ml_nm"] / 1000 * ml_per_um
    column[runs["sl_net"]] = runs["sl_nm"] / 1000 * sl_per_um
    return {"record_row": name, "runs": runs,
            "row": {"ML": spec["bits"] * per_bit["ML"], "WL": spec["bits"] * per_bit["WL"]}, "array": column}


def with_capacitors(text, values, notes):
    """A composite cell's text with a capacitor to VSS on each net, ahead of its .ends. Each is the kit's
    cparasitic, which scales with the corner's cap_cpara as extracted wiring would."""
    lines = text.rstrip("\n").split("\n")
    added = [f"* {note}" for note in notes] + [f"XCW{net} {net} VSS cparasitic c={value:.6g}f"
                                              for net, value in values.items()]
    return "\n".join(lines[:-1] + added + lines[-1:]) + "\n"


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def wired_netlist(placement, subckts, record, header):
    """The array's netlist with the recorded wiring lumped on each line, at the level where it lives."""
    try:
        rows = wiring.load(record)
    except wiring.WiringError as error:
        raise NetlistError(str(error)) from None
    found = lumped_wiring(placement, rows)
    runs, spec = found["runs"], placement["spec"]
    cells = [composite(cell, placement) for cell in placement["cells"]]
    cells[0] = with_capacitors(cells[0], found["row"], [f"WIRING OF {spec['bits']} BITS"])
    cells[-1] = with_capacitors(cells[-1], found["array"], [
        f"WIRING OF {spec['words']} WORDS ON EACH COLUMN LINE, AND THE REPLICA",
        f"{runs['ml_net']} has {runs['bits']} bits of ML and a run of {runs['ml_nm'] / 1000:g} um from the east end of "
        f"the replica row to the RML pin of tcam_ctrl.",
        f"{runs['sl_net']} has a run of {runs['sl_nm'] / 1000:g} um of {runs['sl_line']} from the RSL pin of tcam_ctrl "
        f"to the replica's {runs['stacks']} conducting stacks."])
    name = placement["cells"][-1]["name"]
    note = (f"* Wiring of {found['record_row']} from {shown(record)}, lumped per line as capacitors to VSS, with\n"
            "* each coupling to another line counted as if that line were at VSS. This variant is a design aid and\n"
            "* is never signed off.\n")
    return header.format(name=f"{name}, wired") + note + "\n".join(subckts + cells)


def split_netlist(placement, tables, name):
    """The array with every block on its own supply pin, for the energy term check alone."""
    subckt_of = {leaf: item["subckt"] for leaf, item in placement["leaves"].items()}
    ports_of = {leaf: item["ports"] for leaf, item in placement["leaves"].items()}
    texts = leaf_subckts(placement, tables)[:3]
    try:
        for leaf, module in CELLS.items():
            if leaf in (tcam_store.NAME, tcam_compare.NAME):
                continue
            table, params = tables[leaf]
            schematic = module.schematic(table, subckt_of[leaf], params)
            if leaf in split_supply.DEVICE_BLOCKS:
                schematic, _ = split_supply.split_cell(schematic, leaf)
                ports_of[leaf] = schematic.ports
            texts.append(schematic.subckt())
    except (SizeError, KeyError, TypeError) as error:
        raise NetlistError(f"sizing report: {type(error).__name__} {error}") from None
    for cell in placement["cells"][:-1]:
        texts.append(composite(cell, placement))
        subckt_of[cell["name"]], ports_of[cell["name"]] = cell["name"], cell["ports"]
    texts.append(split_supply.split_array(placement["cells"][-1], ports_of, subckt_of, name))
    return "\n".join(texts)


def write(placement_path, folder, row_as=None, leaves=False, energy=False, wired=None, record=wiring.RECORD,
          say=lambda text: None):
    """The array's netlist into folder, with row_as the row cell alone under that name, and with
    leaves every sized periphery cell alone under its plain name. With energy, the split-supply
    variant goes beside the placement. With wired, the variant with the record's wiring goes into
    that folder under the array's name. The benches' stimulus is didcam.stimulus.inputs's."""
    placement = place.load(placement_path)
    report, tables = load_sizing(placement["sizing"])
    spec = placement["spec"]
    if report.get("spec", {}).get("name") != spec["name"]:
        raise NetlistError(f"{placement['sizing']} sizes {report.get('spec', {}).get('name')!r}, not {spec['name']}")
    subckts = leaf_subckts(placement, tables)
    row, array = placement["cells"][0], placement["cells"][-1]
    header = (f"* {{name}}: written by didcam netlist from {placement_path} and {placement['sizing']}, "
              "do not edit\n")
    # The record is read before anything is written, so a refused one leaves no fresh schematic behind.
    wired_text = wired_netlist(placement, subckts, record, header) if wired else None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    texts = {array["name"]: header.format(name=array["name"]) + "\n".join(subckts + [composite(cell, placement)
                                                                                    for cell in placement["cells"]])}
    if row_as:
        renamed = dict(row, name=row_as)
        texts[row_as] = header.format(name=row_as) + "\n".join(subckts[:3] + [composite(renamed, placement)])
    if leaves:
        for name, module in CELLS.items():
            if name not in (tcam_store.NAME, tcam_compare.NAME):
                table, params = tables[name]
                texts[name] = header.format(name=name) + module.schematic(table, name, params).subckt()
    written = []
    for name, text in texts.items():
        written.append(folder / f"{name}.spice")
        written[-1].write_text(text)
    if wired:
        Path(wired).mkdir(parents=True, exist_ok=True)
        written.append(Path(wired) / f"{array['name']}.spice")
        written[-1].write_text(wired_text)
    if energy:
        name = f"{array['name']}_split"
        try:
            text = split_netlist(placement, tables, name)
        except split_supply.SplitError as error:
            raise NetlistError(str(error)) from None
        written.append(Path(placement_path).parent / f"{name}.spice")
        written[-1].write_text(header.format(name=name) + text)
    for path in written:
        say(f"wrote {path}")
    return written
