from dataclasses import dataclass, field

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RHIGH = "rhigh"


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} "
                f"{self.model} w={self.w:.2f}u l={self.l:.2f}u")


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    bulk: str
    w: float
    l: float

    def line(self):
        return f"X{self.name} {self.plus} {self.minus} {self.bulk} {self.model} w={self.w:.2f}u l={self.l:.2f}u"


def sized(table, name, model):
    """W and L of one device from a cell's size table {name: (model, w, l)}."""
    if name not in table:
        raise SizeError(f"no size for device {name}")
    found, w, l = table[name]
    if found != model:
        raise SizeError(f"device {name} is a {model}, sized as a {found}")
    return w, l


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple

    def line(self):
        return f"X{self.name} {' '.join(self.nets)} {self.cell}"


@dataclass
class Schematic:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def netlist(top, library):
    """Subcircuits of top and of every cell it instantiates, leaves first."""
    order = []

    def visit(schematic):
        for instance in schematic.instances:
            visit(library[instance.cell])
        if schematic.name not in order:
            order.append(schematic.name)

    visit(top)
    header = f"* {top.name}: written by didcam.cells.build_cells from the cell generators, do not edit\n"
    return header + "\n".join(library[name].subckt() for name in order)
