import argparse
import datetime
import re
import statistics
import subprocess
import sys
from pathlib import Path

LIMIT_MV = 45.0  # sense_offset and sense_offset_worst
FIGURE = re.compile(r"^offset_mv = (\S+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"tt_sample_(\d+)")


class SummaryError(ValueError):
    pass


def read_offsets(folder, expected):
    """Signed trip point (mV) of every sample run of the offset bench under folder."""
    folder = Path(folder)
    runs = {}
    for path in folder.glob("tt_sample_*"):
        found = SAMPLE.fullmatch(path.name)
        if found:
            runs[int(found[1])] = path
    missing = sorted(set(range(1, expected + 1)) - set(runs))
    if missing:
        raise SummaryError(f"{folder}: {len(missing)} of {expected} samples have no run folder (first {missing[0]})")
    offsets = {}
    for number in range(1, expected + 1):
        log = runs[number] / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        values = FIGURE.findall(text)
        if len(values) != 1:
            raise SummaryError(f"{log}: {len(values)} offset_mv lines, not one")
        try:
            offsets[number] = float(values[0])
        except ValueError:
            raise SummaryError(f"{log}: offset_mv = {values[0]!r} is not a number") from None
    return offsets


def summary(offsets):
    values = list(offsets.values())
    if len(values) < 2:
        raise SummaryError("fewer than two samples")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    worst = max(offsets, key=lambda number: abs(offsets[number]))
    return {"samples": len(values), "mean_mv": mean, "sigma_mv": sigma,
            "three_sigma_mv": max(abs(mean + 3 * sigma), abs(mean - 3 * sigma)),
            "worst_sample": worst, "worst_mv": offsets[worst],
            "beyond_limit": sum(abs(value) > LIMIT_MV for value in values)}


TITLE = "Sense-amplifier offset, 1000-sample Monte Carlo"
FOOTER = "This file is written by ``python -m didcam.measure.mc_summary`` from the run folders; do not edit it."
# Section of the note for each netlist, in the order they stand
NETLISTS = {"extracted": "Drawn cell, extracted netlist", "schematic": "Schematic"}
WHERE = {"extracted": "the extracted netlist of the drawn ml_sense", "schematic": "the ml_sense schematic"}


def section(figures, netlist, commit, date, command):
    rows = [("samples", f"{figures['samples']}"), ("mean", f"{figures['mean_mv']:.2f} mV"),
            ("sigma", f"{figures['sigma_mv']:.2f} mV"),
            ("3 sigma about the mean", f"{figures['three_sigma_mv']:.2f} mV (limit {LIMIT_MV:g} mV)"),
            ("largest magnitude", f"{figures['worst_mv']:.2f} mV (sample {figures['worst_sample']})"),
            (f"samples beyond {LIMIT_MV:g} mV", f"{figures['beyond_limit']}")]
    width = max(len(name) for name, _ in rows)
    value_width = max(len(value) for _, value in rows)
    rule = f"{'=' * width}  {'=' * value_width}"
    table = [rule, f"{'figure':<{width}}  value", rule] + [f"{name:<{width}}  {value}" for name, value in rows] + [rule]
    heading = NETLISTS[netlist]
    return "\n".join([
        heading, "-" * len(heading), "",
        f"The offset bench (benches/offset.sp) was run on {WHERE[netlist]} at tt with {figures['samples']} "
        f"fixed-seed mismatch samples by ``{command}``, on {date} at commit {commit}. Each sample is the signed trip "
        "point of ML - VREF from the bench's bisection.", "", *table])


def read_sections(path):
    """The sections of an existing note by netlist; none where there is no note yet."""
    path = Path(path)
    if not path.exists():
        return {}
    lines = path.read_text().split("\n")
    if lines[:1] != [TITLE] or FOOTER not in lines:
        raise SummaryError(f"{path}: not a note of this summary; move it away or delete it")
    headings = {heading: netlist for netlist, heading in NETLISTS.items()}
    found, current = {}, None
    for index, line in enumerate(lines[2:lines.index(FOOTER)], start=2):
        if line in headings and lines[index + 1:index + 2] == ["-" * len(line)]:
            current = headings[line]
            found[current] = []
        if current:
            found[current].append(line)
    if not found:
        raise SummaryError(f"{path}: no section of {' or '.join(NETLISTS.values())}")
    return {netlist: "\n".join(text).rstrip("\n") for netlist, text in found.items()}


def note(sections):
    """The whole note from its sections, by netlist."""
    parts = [TITLE, "=" * len(TITLE), ""]
    for netlist in NETLISTS:
        if netlist in sections:
            parts += [sections[netlist], ""]
    return "\n".join(parts + [FOOTER, ""])


def commit_of(root):
    try:
        found = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SummaryError(f"no commit of {root}: {error}") from None
    dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return found + (" with local changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m didcam.measure.mc_summary",
                                     description="Summarise a 1000-sample offset run into its section of a note")
    parser.add_argument("runs", type=Path, help="folder of the tt_sample_N runs of the offset bench")
    parser.add_argument("out", type=Path, help="note to write (reStructuredText); its other section is kept")
    parser.add_argument("--netlist", choices=list(NETLISTS), required=True, help="netlist that the runs simulated")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--command", default="make mc-full")
    parser.add_argument("--commit", help="commit of the runs (default: the working tree's)")
    parser.add_argument("--date", help="date of the runs (default: today)")
    options = parser.parse_args(argv)
    try:
        figures = summary(read_offsets(options.runs, options.samples))
        sections = read_sections(options.out)
        sections[options.netlist] = section(figures, options.netlist, options.commit or commit_of(Path.cwd()),
                                            options.date or datetime.date.today().isoformat(), options.command)
    except SummaryError as error:
        print(f"mc_summary: {error}", file=sys.stderr)
        return 1
    options.out.write_text(note(sections))
    print(f"mc_summary: wrote the {options.netlist} section of {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
