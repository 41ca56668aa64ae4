from pathlib import Path

from didcam.array import place
from didcam.stimulus import search_vectors
from didcam.stimulus.search_vectors import CODES


def include(spec_name, words, bits):
    """Netlist lines of the leakage bench: the array in standby with the search plan's words stored."""
    ports = place.array_ports(words, bits)
    nodes = ["0" if port == "VSS" else port.lower() for port in ports]
    lines = [f"* standby stimulus of {spec_name}: written by didcam compile, do not edit", "",
             "* ARRAY IN STANDBY: EN, CLK and every other input low, so the VREF divider and the clocks are off",
             f"xdut {' '.join(nodes)} {spec_name}"]
    lines += [f"v{node} {node} 0 0" for node in nodes[2:] if not node.startswith("match")]

    # Only O1 and O2 are set, because every .ic node adds to each iteration of the operating point, and
    # O1B and O2B follow at DC.
    lines += ["", "* STORED CONTENTS: the words of the search plan"]
    for word, value in enumerate(search_vectors.plan(words, bits)["stored"]):
        for bit, code in enumerate(value):
            o1, o2 = CODES[code]
            cell = f"xdut.xrow{word}.xbit{bit}"
            lines.append(f".ic v({cell}.o1)={_level(o1)} v({cell}.o2)={_level(o2)}")
    lines += ["", "* DATA AND WORD-SELECT LATCHES, CLOSED OUTSIDE WRITES, AS AFTER A WRITE OF 0 TO WORD 0"]
    nodes = [f"v(xdut.xdld{bit}.q{line})=0" for bit in range(bits) for line in (1, 2)]
    nodes += [f"v(xdut.xwld{word}.qs)=0" for word in range(words)]
    lines += [".ic " + " ".join(nodes[start:start + 6]) for start in range(0, len(nodes), 6)]
    lines += ["", "* MATCH LATCHES, WHICH HOLD WITH SET AND CLEAR BOTH LOW"]
    lines += [".ic " + " ".join(f"v(match{word})=0" for word in range(start, min(start + 4, words)))
              for start in range(0, words, 4)]
    return "\n".join(lines) + "\n"


def _level(bit):
    return "{vdd}" if bit else "0"


def write(spec_name, words, bits, folder):
    path = Path(folder) / "standby.inc"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(include(spec_name, words, bits))
    return [path]
