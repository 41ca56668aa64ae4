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


def note(figures, commit, date, command):
    rows = [("samples", f"{figures['samples']}"), ("mean", f"{figures['mean_mv']:.2f} mV"),
            ("sigma", f"{figures['sigma_mv']:.2f} mV"),
            ("3 sigma about the mean", f"{figures['three_sigma_mv']:.2f} mV (limit {LIMIT_MV:g} mV)"),
            ("largest magnitude", f"{figures['worst_mv']:.2f} mV (sample {figures['worst_sample']})"),
            (f"samples beyond {LIMIT_MV:g} mV", f"{figures['beyond_limit']}")]
    width = max(len(name) for name, _ in rows)
    value_width = max(len(value) for _, value in rows)
    rule = f"{'=' * width}  {'=' * value_width}"
    table = [rule, f"{'figure':<{width}}  value", rule] + [f"{name:<{width}}  {value}" for name, value in rows] + [rule]
    return "\n".join([
        "Sense-amplifier offset, 1000-sample Monte Carlo", "=" * 47, "",
        f"The offset bench (benches/offset.sp) was run on the ml_sense schematic at tt with {figures['samples']} "
        f"fixed-seed mismatch samples by ``{command}``, on {date} at commit {commit}. Each sample is the signed trip "
        "point of ML - VREF from the bench's bisection.", "", *table, "",
        "This file is written by ``python -m didcam.measure.mc_summary`` from the run folders; do not edit it.", ""])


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
                                     description="Summarise the 1000-sample offset run into a note")
    parser.add_argument("runs", type=Path, help="folder of the tt_sample_N runs of the offset bench")
    parser.add_argument("out", type=Path, help="note to write (reStructuredText)")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--command", default="make mc-full")
    options = parser.parse_args(argv)
    try:
        figures = summary(read_offsets(options.runs, options.samples))
        text = note(figures, commit_of(Path.cwd()), datetime.date.today().isoformat(), options.command)
    except SummaryError as error:
        print(f"mc_summary: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    print(f"mc_summary: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
