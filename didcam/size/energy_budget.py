import re
from collections import defaultdict
from dataclasses import replace

from didcam.array import place, split_supply
from didcam.cells import tcam_compare
from didcam.cells.schematic import Device
from didcam.size import energy
from didcam.size.periphery import CELLS, typical

# RISING EDGES PER SEARCH of every net that switches, by stream: (pattern on the net, random,
# complement). Nets of the bit array and ML are left to the sizer's C_ML and C_SL. A net that
# matches no pattern does not switch in a search: the storage nodes, WEL and WEB, the write path,
# VREF.
def activities(words):
    miss = (words - 1) / words
    change = energy.CHANGING  # share of key bits that change between searches
    return [
        # control and clocks
        (r"CTRL\.(CLKB|SEB|RSB|SAB)", 1.0, 1.0),
        (r"(PREB|SE|SAE|RSL|RML)", 1.0, 1.0),
        # input latches: the key-latch clocks and the key data; the write latches are clocked in writes alone
        (r"SLD\d+\.(KOPEN|KCLOSE)", 1.0, 1.0),
        (r"SLD\d+\.(K[12]DN|K[12]S|K[12]M|Q1|Q2|Q2B)", change["random"] / 2, change["complement"] / 2),
        # search lines and their drivers: one line of each bit rises in a search
        (r"SLD\d+\.S[12]B", 0.5, 0.5),
        (r"(SL1|SLB2)_\d+", 0.5, 0.5),
        # keeper inverters of the words that miss, and of the replica
        (r"PRE\d+\.MLB", miss, miss),
        (r"RPRE\.MLB", 1.0, 1.0),
        # comparators: the VREF side of the first stage discharges in every decision, the ML side only
        # in the word that matches, since a missing ML lies far below VREF; the tail nodes swing about
        # half the supply, and one side of the latch rises
        (r"SA\d+\.FREF", 1.0, 1.0),
        (r"SA\d+\.FML", 1 / words, 1 / words),
        (r"SA\d+\.(TAIL|STOP\d+)", 0.5, 0.5),
        (r"SA\d+\.(SAEB|LTOP)", 1.0, 1.0),
        (r"SA\d+\.(SET|CLEAR)", 0.5, 0.5),
        # output latches: OML or OREF in every decision, MATCH where a word turns from miss to match
        (r"SA\d+\.(OML|OREF)", 0.5, 0.5),
        (r"(MATCH\d+|SA\d+\.MATCHB)", miss / words, miss / words),
    ]


# Nets whose energy is taken elsewhere: ML by the sizer's C_ML, pins driven from outside the array
SKIPPED = re.compile(r"(ML\d+|CLK|EN|WE|KEY[12]_\d+|DIN[12]_\d+|WSEL\d+|VDD|VSS)")


class BudgetError(ValueError):
    pass


def _capacitance(devices, condition, device, terminal):
    """Capacitance (F) of one terminal of a transistor: its gate, or one diffusion at half the supply."""
    vdd = condition.vdd
    if terminal == "gate":
        return float(devices.cgg(device.model, condition, device.w, device.l, vdd, vdd))
    return float(devices.cdd(device.model, condition, device.w, device.l, 0.0, vdd / 2))


def switched(spec, devices, cells, condition=None):
    """Per block, the capacitance (F) switched in one search of each stream, from the sized periphery
    of the placed array. cells is the sizing report's leaf_cells section."""
    condition = condition or typical(spec)
    row = place.row_cell(spec.name, spec.bits)
    array = place.array_cell(spec.name, spec.words, spec.bits, row)
    schematics = {}
    for name, module in CELLS.items():
        if name not in cells:
            raise BudgetError(f"the report has no sizes of {name}")
        table = {device: (item["model"], item["w_um"], item["l_um"]) for device, item in cells[name]["devices"].items()}
        schematics[name] = module.schematic(table, name, cells[name]["params"])
    schematics[tcam_compare.NAME] = tcam_compare.schematic({device: (item["model"], item["w_um"], item["l_um"])
                                                           for device, item in cells[tcam_compare.NAME]["devices"].items()})

    table = activities(spec.words)

    def rate(net):
        if SKIPPED.fullmatch(net):
            return None
        return next(((random, complement) for pattern, random, complement in table if re.fullmatch(pattern, net)), None)

    loads, owners, rates = defaultdict(float), {}, {}
    for item in array["instances"]:
        if item["cell"] not in schematics:
            continue
        pins = item["pins"]
        split = item["cell"] in split_supply.DEVICE_BLOCKS
        for device in schematics[item["cell"]].devices:
            if not isinstance(device, Device):
                continue
            block = (split_supply.device_block(item["cell"], device.name) if split
                     else split_supply.instance_block(item["name"]))
            for terminal in ("gate", "drain", "source"):
                local = getattr(device, terminal)
                net = pins.get(local, f"{item['name']}.{local}")
                if terminal != "gate":
                    owners.setdefault(net, block)
                found = rate(net)
                if found is None:
                    continue
                rates[net] = found
                loads[net] += _capacitance(devices, condition, device, terminal)

    found = {stream: defaultdict(float) for stream in energy.STREAMS}
    for net, capacitance in loads.items():
        if net not in owners:
            raise BudgetError(f"net {net} switches but no device of the array drives it")
        for stream, share in zip(energy.STREAMS, rates[net]):
            found[stream][owners[net]] += share * capacitance
    return {stream: dict(blocks) for stream, blocks in found.items()}, dict(loads)


def built_inputs(inputs, blocks, c_ml_wire=0.0, c_sl_wire=0.0):
    """The sizer's energy inputs of one scheme with the switched capacitance of the sized periphery
    (blocks, one stream of switched()), so that didcam.size.energy gives the built array's terms; the
    comparator's energy per decision is its switched capacitance times VDD squared. The wire parts
    of C_ML and C_SL are taken off where the netlist has no wiring."""
    bits, words = inputs.bits, inputs.words
    misses = max(words - 1, 1)
    return replace(inputs, c_ml=inputs.c_ml - c_ml_wire, c_sl=inputs.c_sl - c_sl_wire,
                   c_keeper=blocks.get("array", 0.0) / misses, c_sl_driver=blocks.get("search_drivers", 0.0) / bits,
                   e_decision=blocks.get("comparators", 0.0) * inputs.vdd ** 2 / words,
                   c_input_latch=blocks.get("input_latches", 0.0), c_latch=blocks.get("output_latches", 0.0) / words,
                   c_clock=blocks.get("control", 0.0), c_replica=blocks.get("replica", 0.0))


def built_terms(spec, devices, cells, inputs, scheme, c_ml_wire, c_sl_wire):
    """Typical-corner terms (fJ per search) of the built array, {stream: {wiring: terms}}, with
    wiring "wired" for the drawn array and "schematic" for the netlist without wires."""
    blocks, _ = switched(spec, devices, cells)
    found = {}
    for stream in energy.STREAMS:
        found[stream] = {}
        for wiring, ml, sl in (("wired", 0.0, 0.0), ("schematic", c_ml_wire, c_sl_wire)):
            terms = energy.search_energy(scheme, built_inputs(inputs, blocks[stream], ml, sl), stream)
            found[stream][wiring] = {name: value * 1e15 for name, value in terms.items()}
    return found
