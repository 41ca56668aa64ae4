import math
import os
import re
import struct
import sys

# Opvar values, so that cgg = 1.6 fF, cgd = 0.4 fF and cdd = 0.9 fF once assembled
OPVARS = {"gm": 1e-5, "gds": 1e-6, "cgg": 1e-15, "cgd": 1e-16, "cdd": 2e-16, "vth": 0.4,
          "cgsol": 3e-16, "cgdol": 3e-16, "cjd": 4e-16}
CGG, CGD, CDD = 1.6e-15, 4e-16, 9e-16


def sweep(start, stop, step):
    count = int(round((float(stop) - float(start)) / float(step))) + 1
    return [float(start) + index * float(step) for index in range(count)]


def write_raw(path, names, rows, complex_data, mode):
    if mode == "short":
        rows = rows[:-1]
    if mode == "nan":
        rows[0] = [math.nan] + rows[0][1:]
    head = ["Title: fake", "Plotname: fake", f"Flags: {'complex' if complex_data else 'real'}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    body = b""
    for row in rows:
        for value in row:
            body += struct.pack("<dd", value.real, value.imag) if complex_data else struct.pack("<d", value)
    with open(path, "wb") as handle:
        handle.write(("\n".join(head) + "\nBinary:\n").encode("ascii") + body)


def real_value(name, sign, gate, drain):
    if name == "v(d)":
        return sign * drain
    if name == "v(g)":
        return sign * gate
    if name.startswith("i(vm"):
        return 1e-6 * (1 + gate + drain)
    found = re.match(r"@.*\[(\w+)\]$", name)
    return OPVARS[found.group(1)]


def ac_value(name, deck, omega):
    found = re.match(r"i\(v([gd])(\d+)\)$", name)
    terminal, number = found.groups()
    gate_driven = re.search(rf"(?m)^vg{number} .* ac 1$", deck) is not None
    if terminal == "g":
        return complex(0, -omega * CGG) if gate_driven else complex(0, omega * CGD)
    return complex(0, 0) if gate_driven else complex(0, -omega * CDD)


def main():
    if sys.argv[1:] == ["--version"]:
        print("** ngspice-45 : fake")
        return 0
    deck = open(sys.argv[-1]).read()

    # Fault to plant (ok, exit, silent, error, nan or short), only in decks holding FAKE_NGSPICE_MATCH
    mode = os.environ.get("FAKE_NGSPICE_MODE", "ok")
    if os.environ.get("FAKE_NGSPICE_MATCH", "") not in deck:
        mode = "ok"
    if mode == "exit":
        print("fake ngspice stops")
        return 1
    if mode == "silent":
        return 0

    sign = -1 if re.search(r"(?m)^vd 0 d ", deck) else 1
    points = [(0.0, 0.0)]
    complex_data = False
    omega = 0.0
    for line in deck.split("\n"):
        words = line.split()
        if words[:1] == ["dc"]:
            drains = sweep(*words[2:5])
            gates = sweep(*words[6:9])
            points = [(gate, drain) for gate in gates for drain in drains]
            complex_data = False
        elif words[:1] == ["op"]:
            points = [(0.5, 0.5)]
            complex_data = False
        elif words[:2] == ["ac", "lin"]:
            omega = 2 * math.pi * float(words[3])
            complex_data = True
        elif words[:1] == ["write"]:
            names = words[2:]
            if complex_data:
                rows = [[ac_value(name, deck, omega) for name in names]]
            else:
                rows = [[real_value(name, sign, gate, drain) for name in names] for gate, drain in points]
            write_raw(words[1], names, rows, complex_data, mode)
    if mode == "error":
        print("Error: fake fault in the deck")
    print("No. of Data Rows : fake")
    return 0


if __name__ == "__main__":
    sys.exit(main())
