import re
from dataclasses import replace

from didcam.cells.schematic import Device, Resistor

# Blocks of the split-supply variant, each on its own supply pin
BLOCKS = ("array", "search_drivers", "input_latches", "comparators", "output_latches", "control", "replica",
          "vref", "write_drivers")

# BLOCK OF EACH DEVICE, BY CELL: (pattern on the device name, block), first match wins. A cell that
# lies in one block alone takes the block of its instance instead (INSTANCE_BLOCKS).
DEVICE_BLOCKS = {
    "ml_sense": [(r"[NP](SET|CLEAR|MATCH)", "output_latches"), (r".", "comparators")],
    "sl_driver": [(r"[NP](KON|KCL|K[12]|Q2)", "input_latches"), (r"[NP]S[12](N|D)", "search_drivers")],
    "dl_driver": [(r"[NP]L[12]", "input_latches"), (r"[NP](Q[12]|D[12])", "write_drivers")],
    "wl_driver": [(r"[NP]LS", "input_latches"), (r"[NP]WL", "write_drivers")],
    "tcam_ctrl": [(r"[NP](CLK|LW|WEN|WOP|WCL)", "input_latches"), (r"[NP]RS", "replica"), (r"(RTOP|RBOT|NEN|NDEC)", "vref"),
                  (r"[NP](ENB|ENW|PRD|SEN|SED|DET|SAB)", "control")],
}
INSTANCE_BLOCKS = [(r"ROW\d+", "array"), (r"PRE\d+", "array"), (r"RPRE", "replica"), (r"RBIT\d+", "replica")]


class SplitError(ValueError):
    pass


def supply(block):
    return f"VDD_{block.upper()}"


def device_block(cell, name):
    for pattern, block in DEVICE_BLOCKS[cell]:
        if re.match(pattern, name):
            return block
    raise SplitError(f"{cell}: device {name} is in no block of the split-supply netlist")


def instance_block(name):
    for pattern, block in INSTANCE_BLOCKS:
        if re.fullmatch(pattern, name):
            return block
    raise SplitError(f"instance {name} is in no block of the split-supply netlist")


def split_cell(schematic, cell):
    """The cell with VDD replaced by one supply port per block that its devices use."""
    used, devices = [], []
    for device in schematic.devices:
        block = device_block(cell, device.name)
        net = supply(block)
        if isinstance(device, Device):
            pins = {pin: net if getattr(device, pin) == "VDD" else getattr(device, pin)
                    for pin in ("drain", "gate", "source", "bulk")}
        elif isinstance(device, Resistor):
            pins = {pin: net if getattr(device, pin) == "VDD" else getattr(device, pin) for pin in ("plus", "minus", "bulk")}
        else:
            raise SplitError(f"{cell}: {device.name} is neither a transistor nor a resistor")
        if net in pins.values() and net not in used:
            used.append(net)
        devices.append(replace(device, **pins))
    ordered = [supply(block) for block in BLOCKS if supply(block) in used]
    index = schematic.ports.index("VDD")
    ports = schematic.ports[:index] + ordered + schematic.ports[index + 1:]
    return replace(schematic, ports=ports, devices=devices), ordered


def split_array(cell, ports_of, subckt_of, name):
    """Array subcircuit text with each instance's supply on its block's net. ports_of gives each cell's
    ports, split where the cell was split, and subckt_of its subcircuit's name."""
    nets = [supply(block) for block in BLOCKS]
    index = cell["ports"].index("VDD")
    ports = cell["ports"][:index] + nets + cell["ports"][index + 1:]
    lines = [f".subckt {name} {' '.join(ports)}"]
    for item in cell["instances"]:
        cell_ports = ports_of[item["cell"]]
        split = any(port.startswith("VDD_") for port in cell_ports)
        pins = {}
        for pin, value in item["pins"].items():
            if split and pin == "VDD":
                continue
            pins[pin] = supply(instance_block(item["name"])) if value == "VDD" else value
        pins |= {port: port for port in cell_ports if port.startswith("VDD_")}
        lines.append(f"X{item['name']} {' '.join(pins[port] for port in cell_ports)} {subckt_of[item['cell']]}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
