from pathlib import Path

from didcam.array import place

# Both rows store 0 in every bit. Key 0 there leaves one device off in each stack (the search
# device of stack B over an on data device, the data device of stack A under an on search device),
# which is the leakiest matched state. Key 1 in bit 0 of the first row turns stack B on.
STORED = (0, 0)  # (O1, O2)
KEY_MATCH = (0, 0)  # (KEY1, KEY2)
KEY_MISS = (1, 1)


def search_lines(key):
    """(SL1, SLB2) while evaluating: SL1 = KEY1, SLB2 = not KEY2."""
    return key[0], 1 - key[1]


def include(spec_name, bits, row_cell):
    ports = place.row_cell(spec_name, bits)["ports"]
    lines = [f"* current-ratio stimulus of {spec_name}: written by didcam compile, do not edit", "",
             f".param bits={bits}", ".csparam bits={bits}", "", "* ROWS: xon has a one-bit mismatch in bit 0, xleak matches"]
    for row in ("on", "leak"):
        nets = []
        for port in ports:
            if port == "VSS":
                nets.append("0")
            elif port == "VDD":
                nets.append("vdd")
            elif port == "ML":
                nets.append(f"ml_{row}")
            elif port in ("WL", "CFOOT"):
                nets.append("0")
            elif port.startswith(("SL1_", "SLB2_")):
                line, bit = port.split("_")
                key = KEY_MISS if row == "on" and bit == "0" else KEY_MATCH
                level = search_lines(key)[0 if line == "SL1" else 1]
                nets.append("vdd" if level else "0")
            else:
                nets.append("0")  # data lines, low while the word line is off
        lines.append(f"x{row} {' '.join(nets)} {row_cell}")
    lines += ["", "* ML HELD AT VDD", "vml_on ml_on 0 {vdd}", "vml_leak ml_leak 0 {vdd}", "", "* STORED CONTENTS"]
    for row in ("on", "leak"):
        nodes = []
        for bit in range(bits):
            cell = f"x{row}.xbit{bit}"
            o1, o2 = STORED
            nodes += [f"v({cell}.o1)={_level(o1)}", f"v({cell}.o1b)={_level(1 - o1)}",
                      f"v({cell}.o2)={_level(o2)}", f"v({cell}.o2b)={_level(1 - o2)}"]
        lines += [".nodeset " + " ".join(nodes[start:start + 6]) for start in range(0, len(nodes), 6)]
    return "\n".join(lines) + "\n"


def _level(bit):
    return "'vdd'" if bit else "0"


def write(spec_name, words, bits, folder, row_cell):
    path = Path(folder) / "ratio.inc"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(include(spec_name, bits, row_cell))
    return [path]
