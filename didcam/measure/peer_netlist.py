import os
import sys
from pathlib import Path

from didcam.measure.check_sizes import cards, micrometres
from didcam.measure.peer import PeerError

GENERATOR = "python -m didcam.measure.peer_netlist"
CELL = "RM_IHPSG13_256x8_c3_1P_BITKIT_CELL"
CDL = Path("ihp-sg13g2", "libs.ref", "sg13g2_sram", "cdl", "RM_IHPSG13_1P_256x8_c3_bm_bist.cdl")
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Instance parameters of sg13_lv_nmos and sg13_lv_pmos in sg13g2_moslv_mod.lib that a CDL netlist can carry
KIT_PARAMETERS = ("w", "l", "ng", "m", "as", "ad", "pd", "ps")
LAYOUT_PARAMETERS = ("nrd", "nrs")  # not taken by the kit's subcircuits

# lvsres is a zero-ohm LVS net separator with no ngspice model. Each one is written as a 1 mOhm
# resistor, so the cell keeps its ten ports, and unlike a 0 V source it makes no loop of sources
# when a testbench ties both ends of a bit line or word line to one node.
LVSRES = "lvsres"
LVSRES_OHMS = "1m"


def kit_cdl(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise PeerError("PDK_ROOT is not set")
    root = Path(root)
    if not (root / "ihp-sg13g2").is_dir():
        raise PeerError(f"no IHP SG13G2 kit under PDK_ROOT={root} (missing {root / 'ihp-sg13g2'})")
    path = root / CDL
    if not path.is_file():
        raise PeerError(f"SRAM macro netlist not found: {path}")
    return path


def cell_cards(path, cell=CELL):
    """The ports and the device lines of one subcircuit, continuations joined."""
    try:
        text = Path(path).read_text()
    except (OSError, ValueError) as error:
        raise PeerError(f"cannot read {path}: {error}") from None
    problems = []
    lines = cards(text, path, problems)
    if problems:
        raise PeerError(problems[0])

    found, body, inside = None, [], False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if found is not None:
                raise PeerError(f"{path}:{number}: subcircuit {cell} defined again")
            found, inside = (number, words[2:]), True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword == ".subckt":
            raise PeerError(f"{path}:{found[0]}: subcircuit {cell} has no .ENDS before line {number}")
        elif inside:
            body.append((number, line))
    if found is None:
        raise PeerError(f"subcircuit {cell} not found in {path}")
    if inside:
        raise PeerError(f"{path}:{found[0]}: subcircuit {cell} has no .ENDS")
    if not found[1]:
        raise PeerError(f"{path}:{found[0]}: subcircuit {cell} has no ports")
    return found[1], body


def split_parameters(words, where):
    positional, parameters = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value or key.lower() in parameters:
                raise PeerError(f"{where}: parameter {word} not understood")
            parameters[key.lower()] = value
        elif parameters:
            raise PeerError(f"{where}: {word} after the parameters")
        else:
            positional.append(word)
    return positional, parameters


def transistor(words, where):
    positional, parameters = split_parameters(words[1:], where)
    if len(positional) != 5 or positional[4].lower() not in TRANSISTORS:
        raise PeerError(f"{where}: {words[0]} is not four nodes and one of {', '.join(TRANSISTORS)}")
    nodes, model = positional[:4], positional[4].lower()

    kept = []
    for key, value in parameters.items():
        if key in LAYOUT_PARAMETERS:
            continue
        if key not in KIT_PARAMETERS:
            raise PeerError(f"{where}: {words[0]} has {key}={value}, which {model} does not take")
        if key in ("w", "l"):
            size = micrometres(value)
            if size is None or size <= 0:
                raise PeerError(f"{where}: {words[0]} has a size that is not a number ({key}={value})")
            value = f"{size.normalize():f}u"
        elif key == "m" and value == "1":
            continue
        kept.append(f"{key}={value}")
    if not {"w", "l"} <= parameters.keys():
        raise PeerError(f"{where}: {words[0]} has no w= or no l=")
    return " ".join([f"x{words[0]}", *nodes, model, *kept]).lower()


def marker(words, where):
    positional, _ = split_parameters(words[1:], where)
    if len(positional) != 3 or positional[2].lower() != LVSRES:
        raise PeerError(f"{where}: resistor {words[0]} is not two nodes and {LVSRES}")
    return f"{words[0]} {positional[0]} {positional[1]} {LVSRES_OHMS}".lower()


def convert(path, cell=CELL):
    ports, body = cell_cards(path, cell)
    lines = [f"* {cell}: written by {GENERATOR} from {path}, do not edit",
             f".subckt {cell} {' '.join(ports).lower()}"]
    for number, line in body:
        words = line.split()
        where = f"{path}:{number}"
        kind = words[0][0].lower()
        if kind == "m":
            lines.append(transistor(words, where))
        elif kind == "r":
            lines.append(marker(words, where))
        else:
            raise PeerError(f"{where}: device line not understood: {line[:60]}")
    if len(lines) == 2:
        raise PeerError(f"{path}: subcircuit {cell} holds no device")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print(f"usage: {GENERATOR} OUT", file=sys.stderr)
        return 2
    try:
        text = convert(kit_cdl())
    except PeerError as error:
        print(f"didcam.measure.peer_netlist: error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
