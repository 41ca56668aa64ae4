from pathlib import Path

from didcam.cells import ml_sense
from didcam.cells.schematic import SizeError

NAME = "ml_sense_companion"
GRID = 0.01  # um, as the netlist writes widths


class CompanionError(ValueError):
    pass


def companion(tables, words):
    """ml_sense of the sizing report with every width times words - 1, for the other words on VREF."""
    if ml_sense.NAME not in tables:
        raise CompanionError(f"the sizing report has no {ml_sense.NAME}")
    if isinstance(words, bool) or not isinstance(words, int) or words < 2:
        raise CompanionError(f"{words!r} words leave no other word on VREF")
    table, params = tables[ml_sense.NAME]
    wide = {}
    for device, (model, w, l) in table.items():
        width = round(w * (words - 1), 6)
        if abs(width / GRID - round(width / GRID)) > 1e-6:
            raise CompanionError(f"{ml_sense.NAME} device {device}: {w!r} um times {words - 1} is off the "
                                 f"{GRID} um grid")
        wide[device] = (model, width, l)
    try:
        return ml_sense.schematic(wide, NAME, params)
    except SizeError as error:
        raise CompanionError(f"{ml_sense.NAME}: {error}") from None


def include(spec_name, words, tables):
    lines = [f"* offset stimulus of {spec_name}: written by didcam netlist, do not edit", "",
             f"* THE OTHER {words - 1} WORDS ON VREF: {ml_sense.NAME} with every width times {words - 1}"]
    return "\n".join(lines) + "\n" + companion(tables, words).subckt()


def write(spec_name, words, tables, folder):
    path = Path(folder) / "offset.inc"
    text = include(spec_name, words, tables)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return [path]
