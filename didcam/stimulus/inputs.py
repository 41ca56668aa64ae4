from pathlib import Path

from didcam.array import place
from didcam.array.netlist import NetlistError, load_sizing
from didcam.cells import tcam_ctrl
from didcam.stimulus import (energy_vectors, offset_vectors, random_vectors, ratio_vectors, search_vectors,
                             standby_vectors, truth_vectors, wake_vectors)


class StimulusError(ValueError):
    pass


def write(placement_path, row_as=None, energy=False, say=lambda text: None):
    """The benches' stimulus of the placed array, beside the placement: the ratio bench's under the
    row cell's name row_as (the placement's own by default), and with energy the energy bench's
    stimulus and that of the split-supply variant as well."""
    placement = place.load(placement_path)
    try:
        report, tables = load_sizing(placement["sizing"])
    except NetlistError as error:
        raise StimulusError(str(error)) from None
    spec = placement["spec"]
    row, array = placement["cells"][0], placement["cells"][-1]
    written = []
    beside = Path(placement_path).parent
    written += search_vectors.write(spec["name"], spec["words"], spec["bits"], beside)
    written += ratio_vectors.write(spec["name"], spec["words"], spec["bits"], beside, row_as or row["name"])
    written += standby_vectors.write(spec["name"], spec["words"], spec["bits"], beside)
    written += truth_vectors.write(spec["name"], spec["words"], spec["bits"], beside)
    try:
        written += random_vectors.write(spec["name"], spec["words"], spec["bits"], beside)
    except random_vectors.PlanError as error:
        raise StimulusError(str(error)) from None
    try:
        written += offset_vectors.write(spec["name"], spec["words"], tables, beside)
    except offset_vectors.CompanionError as error:
        raise StimulusError(f"{placement['sizing']}: {error}") from None
    if energy:
        name = f"{array['name']}_split"
        try:
            written += energy_vectors.write(spec["name"], spec["words"], spec["bits"], beside)
            written += energy_vectors.write_split(spec["name"], spec["words"], spec["bits"], beside, name)
        except energy_vectors.PlanError as error:
            raise StimulusError(str(error)) from None
    if spec["words"] >= wake_vectors.FEWEST_WORDS:
        try:
            k = report["schemes"][report["built_scheme"]]["sizes"]["k"]
            wake_up = tables[tcam_ctrl.NAME][1]["wake_up_ns"]
            written += wake_vectors.write(spec["name"], spec["words"], spec["bits"], beside, wake_up, k)
        except (KeyError, TypeError, ValueError) as error:
            raise StimulusError(f"{placement['sizing']}: no wake-up plan from its VREF ratio and wake-up time "
                                f"({type(error).__name__} {error})") from None
    for path in written:
        say(f"wrote {path}")
    return written
