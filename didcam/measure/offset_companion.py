import argparse
import json
import math
import re
import sys
from pathlib import Path

from didcam.cells import ml_sense
from didcam.measure.mc_summary import SummaryError, read_offsets
from didcam.measure.search_measure import SearchError, elapsed
from didcam.stimulus.offset_vectors import NAME

RECORD = Path(__file__).resolve().parents[2] / "tests" / "cases" / "offset" / "companion_record.json"
FORMAT = "didcam-offset-companion 1"
SAMPLES = 10
TOLERANCE_MV = 2.0
FIFTEEN_DECK = "benches/offset.sp of commit 938fa7f, 15 ml_sense companions"
INSTANCE = re.compile(r"(?im)^x\S+\s+matched\s+vref\s+sae\s+\S+\s+vdd\s+0\s+(\S+)\s*$")


class RecordError(ValueError):
    pass


def companions(run):
    """Cells of the companion lines in a sample's run.sp."""
    deck = Path(run) / "run.sp"
    if not deck.is_file():
        raise RecordError(f"{deck}: no deck")
    return INSTANCE.findall(deck.read_text(errors="replace"))


def measured(runs, samples, cells):
    """Signed offset (mV) and ngspice seconds of every sample run under runs/spec/offset, which must hold
    the companions given."""
    folder = Path(runs) / "spec" / "offset"
    try:
        offsets = read_offsets(folder, samples)
        seconds = {number: elapsed(folder / f"tt_sample_{number}" / "run.log") for number in offsets}
    except (SummaryError, SearchError) as error:
        raise RecordError(str(error)) from None
    for number in offsets:
        found = companions(folder / f"tt_sample_{number}")
        if found != cells:
            raise RecordError(f"{folder}/tt_sample_{number}: companions {found}, not {cells}")
    return offsets, seconds


def record(fifteen, wide, out, samples=SAMPLES):
    separate = measured(fifteen, samples, [ml_sense.NAME] * 15)
    single = measured(wide, samples, [NAME])
    command = f"signoff sim signoff/tcam.toml offset --schematic --samples {samples} -j 4 --out"
    return {
        "format": FORMAT,
        "commands": [f"{command} {fifteen}  ({FIFTEEN_DECK})", f"{command} {wide}",
                     f"python -m didcam.measure.offset_companion {fifteen} {wide} {out}"],
        "samples": [{"sample": number, "fifteen_mv": separate[0][number], "wide_mv": single[0][number],
                     "fifteen_core_s": separate[1][number], "wide_core_s": single[1][number]}
                    for number in sorted(separate[0])],
    }


def number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{where}: {key} = {value!r}, not a number")
    return float(value)


def read_record(path=RECORD):
    """Samples of the record as {sample: (fifteen_mv, wide_mv, fifteen_core_s, wide_core_s)}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record of the comparison")
    try:
        found = json.loads(path.read_text())
    except ValueError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    if not isinstance(found, dict) or found.get("format") != FORMAT:
        raise RecordError(f"{path}: not a record of format {FORMAT!r}")
    commands = found.get("commands")
    if not isinstance(commands, list) or not commands or not all(isinstance(item, str) and item for item in commands):
        raise RecordError(f"{path}: no commands")
    entries = found.get("samples")
    if not isinstance(entries, list):
        raise RecordError(f"{path}: no samples")
    pairs = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise RecordError(f"{path}: a sample is {entry!r}")
        sample = entry.get("sample")
        where = f"{path}, sample {sample!r}"
        if isinstance(sample, bool) or not isinstance(sample, int) or sample in pairs:
            raise RecordError(f"{where}: not a new sample number")
        pairs[sample] = tuple(number(entry, key, where)
                              for key in ("fifteen_mv", "wide_mv", "fifteen_core_s", "wide_core_s"))
        if min(pairs[sample][2:]) <= 0:
            raise RecordError(f"{where}: a run took no time")
    if sorted(pairs) != list(range(1, SAMPLES + 1)):
        raise RecordError(f"{path}: samples {sorted(pairs)}, not 1 to {SAMPLES}")
    return pairs


def largest_difference(pairs):
    """Sample whose wide offset lies furthest from its fifteen, and that distance (mV)."""
    sample = max(pairs, key=lambda number: abs(pairs[number][1] - pairs[number][0]))
    return sample, abs(pairs[sample][1] - pairs[sample][0])


def check(pairs):
    beyond = [number for number, pair in sorted(pairs.items()) if abs(pair[1] - pair[0]) > TOLERANCE_MV]
    if beyond:
        shown = ", ".join(f"sample {number} {pairs[number][0]:+.3f} / {pairs[number][1]:+.3f} mV" for number in beyond)
        raise RecordError(f"{len(beyond)} pairs differ by more than {TOLERANCE_MV:g} mV: {shown}")
    return largest_difference(pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m didcam.measure.offset_companion",
                                     description="Record the offset bench with 15 companions and with one wide one")
    parser.add_argument("fifteen", type=Path, help="signoff sim --out folder of the deck with 15 companions")
    parser.add_argument("wide", type=Path, help="signoff sim --out folder of the deck with ml_sense_companion")
    parser.add_argument("out", type=Path, nargs="?", default=Path("tests/cases/offset/companion_record.json"),
                        help="record to write")
    options = parser.parse_args(argv)
    try:
        found = record(options.fifteen, options.wide, options.out)
    except RecordError as error:
        print(f"offset_companion: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(json.dumps(found, indent=1) + "\n")
    print(f"offset_companion: wrote {options.out}")
    try:
        sample, difference = check(read_record(options.out))
    except RecordError as error:
        print(f"offset_companion: {error}", file=sys.stderr)
        return 1
    print(f"offset_companion: every pair within {TOLERANCE_MV:g} mV, the largest {difference:.3f} mV (sample {sample})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
