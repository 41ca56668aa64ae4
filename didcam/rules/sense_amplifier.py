import argparse
import sys
from pathlib import Path

import klayout.db as db

from didcam.cells.layout import LAYERS

CELL = "ml_sense"
INPUTS = ("ML", "VREF")
LABELS = ("VSS", "VDD", *INPUTS)
METALS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3"}
CONDUCTORS = ("ptap", "ntap", "gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3")
JOINS = (("ptap", "cont"), ("ntap", "cont"), ("gatpoly", "cont"), ("cont", "metal1"), ("metal1", "via1"),
         ("via1", "metal2"), ("metal2", "via2"), ("via2", "metal3"))

# RINGS: tap, its shapes in words, the devices it must enclose, the supply it must be joined to
RINGS = (("ptap", "Activ with pSD outside NWell", "nMOS", "VSS"),
         ("ntap", "Activ inside NWell without pSD", "pMOS", "VDD"))

# GDS begins with a HEADER record, 6 bytes long and of type 0x0002
GDS_HEADER = b"\x00\x06\x00\x02"


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


class Sense:
    """Flat shapes, nets and labels of one ml_sense cell, in database units."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.problems = []

        def shapes(name, kind=db.Region):
            index = layout.find_layer(*LAYERS[name])
            return kind() if index is None else kind(cell.begin_shapes_rec(index))

        # DEVICES AND TAPS
        self.regions = {name: shapes(name) for name in CONDUCTORS if name not in ("ptap", "ntap")}
        activ, nwell, psd = shapes("activ"), shapes("nwell"), shapes("psd")
        self.regions["ptap"] = (activ & psd) - nwell
        self.regions["ntap"] = (activ & nwell) - psd
        self.gates = self.regions["gatpoly"] & activ
        self.devices = {"nMOS": self.gates - nwell, "pMOS": self.gates & nwell}

        # CONNECTIVITY
        self.extractor = db.LayoutToNetlist(CELL, self.dbu)
        for name in CONDUCTORS:
            self.extractor.register(self.regions[name], name)
            self.extractor.connect(self.regions[name])
        for first, second in JOINS:
            self.extractor.connect(self.regions[first], self.regions[second])
        self.extractor.extract_netlist()
        circuit = self.extractor.netlist().circuit_by_name(CELL)
        self.nets = list(circuit.each_net()) if circuit else []
        self.pieces = {}  # layer: its shapes on each net

        # LABELS
        self.names = {}  # cluster id: label names on that net
        self.labelled = {name: set() for name in LABELS}
        for metal, title in METALS.items():
            for layer in (metal, f"{metal}_text", f"{metal}_pin"):
                for text in shapes(layer, db.Texts).each():
                    if text.string in LABELS:
                        self.label(text, metal, title)
        for names in self.names.values():
            if len(names) > 1:
                self.problems.append(f"labels {' and '.join(sorted(names))} are on one net")
        for name in LABELS:
            if not self.labelled[name]:
                self.problems.append(f"no label {name} on the metal text or pin layers")

    def label(self, text, metal, title):
        net = self.extractor.probe_net(self.regions[metal], db.Point(text.x, text.y))
        if net is None:
            self.problems.append(f"label {text.string} at {self.place(text.x, text.y)} lies on no {title}")
            return
        self.names.setdefault(net.cluster_id, set()).add(text.string)
        self.labelled[text.string].add(net.cluster_id)

    def um(self, value):
        return repr(round(value * self.dbu, 6))

    def place(self, x, y):
        return f"({self.um(x)}, {self.um(y)}) um"

    def net_of(self, layer, polygon):
        if layer not in self.pieces:
            self.pieces[layer] = [(net, self.extractor.shapes_of_net(net, self.regions[layer], True))
                                  for net in self.nets]
        piece = db.Region(polygon)
        for net, shapes in self.pieces[layer]:
            if not shapes.interacting(piece).is_empty():
                return net
        return None

    def describe(self, net):
        names = self.names.get(net.cluster_id) if net else None
        return f"the net labelled {' and '.join(sorted(names))}" if names else "an unlabelled net"

    def on(self, net, name):
        return net is not None and net.cluster_id in self.labelled[name]

    # RINGS
    def ring(self, tap, words, device, supply):
        loops = [polygon for polygon in self.regions[tap].merged().each() if polygon.holes()]
        gates = self.devices[device]
        if not loops:
            return [f"{tap} ring open or missing: the {tap} ({words}) forms no closed loop"]

        def outside(loop):
            holes = db.Region([db.Polygon(list(loop.each_point_hole(index))) for index in range(loop.holes())])
            return sorted(gates.not_inside(holes).each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom))

        best = min(loops, key=lambda loop: len(outside(loop)))
        missed = outside(best)
        if missed:
            first = missed[0].bbox().center()
            return [f"{tap} ring open or missing: no closed loop of {tap} ({words}) encloses every {device} gate, "
                    f"{len(missed)} of {gates.count()} lie outside the best one, "
                    f"the first at {self.place(first.x, first.y)}"]
        if not self.labelled[supply]:
            return []
        net = self.net_of(tap, best)
        if not self.on(net, supply):
            return [f"{tap} ring not joined to {supply}: it is on {self.describe(net)}"]
        return []

    # INPUT PAIR AND DUMMIES
    def pair(self):
        if not all(self.labelled[name] for name in (*INPUTS, "VSS")):
            return []
        gates = [(gate.bbox(), self.net_of("gatpoly", gate)) for gate in self.gates.each()]
        fingers = [(box, net) for box, net in gates if any(self.on(net, name) for name in INPUTS)]
        absent = [name for name in INPUTS if not any(self.on(net, name) for _, net in fingers)]
        if absent:
            return [f"no input pair found: no gate on {' or '.join(absent)}"]

        rows = {(box.bottom, box.top) for box, _ in fingers}
        if len(rows) > 1:
            return [f"input fingers lie in {len(rows)} diffusion rows, not one"]
        row = rows.pop()

        # Centres are kept doubled so that odd gate lengths stay on whole database units.
        centres = sorted(box.left + box.right for box, _ in fingers)
        steps = {after - before for before, after in zip(centres, centres[1:])}
        if len(steps) != 1 or 0 in steps:
            listed = ", ".join(self.um(centre / 2) for centre in centres)
            return [f"input fingers are not at one pitch (centres at x = {listed} um)"]
        pitch = steps.pop()

        neighbours = [(box.left + box.right, net) for box, net in gates if (box.bottom, box.top) == row]
        problems = []
        for side, end, sign in (("west", centres[0], -1), ("east", centres[-1], 1)):
            dummy = [net for centre, net in neighbours if centre == end + sign * pitch]
            if dummy:
                if not self.on(dummy[0], "VSS"):
                    problems.append(f"{side} dummy at x = {self.um((end + sign * pitch) / 2)} um not tied to VSS: "
                                    f"its gate is on {self.describe(dummy[0])}")
                continue
            beyond = [abs(centre - end) for centre, _ in neighbours if (centre - end) * sign > 0]
            nearest = (f"the nearest gate on that side is {self.um(min(beyond) / 2)} um from it" if beyond
                       else "the row holds no gate on that side")
            problems.append(f"no dummy gate at the {side} end of the input pair: none at the fingers' pitch of "
                            f"{self.um(pitch / 2)} um from the end finger at x = {self.um(end / 2)} um, {nearest}")
        return problems

    def findings(self):
        found = list(self.problems)
        for ring in RINGS:
            found += self.ring(*ring)
        return found + self.pair()


# INSTANCES
def orientation(trans):
    words = []
    if trans.is_mirror():
        words.append("mirrored about x")
    if trans.angle:
        words.append(f"rotated {trans.angle:g} deg")
    if trans.mag != 1:
        words.append(f"magnified {trans.mag:g}")
    return f" ({', '.join(words)})" if words else ""


def instances(layout, cell):
    named = [f"{CELL} as the top cell"] if cell.is_top() else []
    for parent in cell.each_parent_inst():
        owner = layout.cell(parent.parent_cell_index()).name
        for trans in parent.child_inst().cell_inst.each_cplx_trans():
            where = f"({round(trans.disp.x * layout.dbu, 6)!r}, {round(trans.disp.y * layout.dbu, 6)!r}) um"
            named.append(f"{CELL} at {where} in {owner}{orientation(trans)}")
    return named


def check(path):
    """Instances, lines to print and findings of one GDS."""
    path = Path(path)
    if not path.is_file():
        return 0, [f"{path}: no such GDS"], 1
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            return 0, [f"{path}: not a GDS file (it does not begin with a GDS header record)"], 1
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return 0, [f"{path}: unreadable GDS ({str(error).splitlines()[0]})"], 1
    cell = layout.cell(CELL)
    if cell is None:
        return 0, [f"{path}: holds no cell named {CELL}"], 1

    named = instances(layout, cell)
    findings = Sense(layout, cell).findings()
    if not findings:
        return len(named), [f"{path}: {name}: rings and dummies in place" for name in named], 0
    lines = [f"{path}: {name}: {finding}" for name in named for finding in findings]
    return len(named), lines, len(lines)


def run(paths):
    """Every line to print and the count of findings."""
    lines, count, total = [], 0, 0
    for path in paths:
        named, printed, found = check(path)
        total += named
        lines += printed
        count += found
    lines.append(f"{plural(count, 'finding')} in {plural(total, 'instance')} of {CELL} in {len(paths)} GDS")
    return lines, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m didcam.rules.sense_amplifier",
                                     description=f"Check the tap rings and the input pair's dummies of every {CELL}")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS holding the cell or instances of it")
    options = parser.parse_args(argv)
    lines, count = run(options.gds)
    print("\n".join(lines))
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
