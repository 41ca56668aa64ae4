import argparse
import json
import math
import re
import sys
from pathlib import Path

NETLISTS = ("schematic", "wired")
FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"(?i)^\s*error\b|\berror:")
LAST_FIGURE = "core_s"  # every post script prints it last
SEARCH_BENCH = re.compile(r"search(_\w+)?")
SLACK = "slack_ns"


def read_run(folder):
    """Status, figures and message of one run folder of signoff sim (OUT/spec/BENCH/CORNER)."""
    folder = Path(folder)
    found = {"status": "ok", "message": "", "figures": {}, "notes": []}
    if not folder.is_dir():
        return found | {"status": "missing", "message": f"no run folder {folder}"}
    post = folder / "post.log"
    if not post.is_file():
        return found | {"status": "failed", "message": ngspice_message(folder / "run.log")}

    garbled = []
    for line in post.read_text(errors="replace").splitlines():
        line = line.strip()
        figure = FIGURE.match(line)
        if not figure:
            found["notes"] += [line] if line else []
            continue
        name, text = figure.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            garbled.append(f"{name} = {text!r} is not a number")
        elif name in found["figures"]:
            garbled.append(f"{name} is printed twice")
        else:
            found["figures"][name] = value

    if garbled:
        return found | {"status": "garbled", "message": "; ".join(garbled)}
    if not found["figures"]:
        return found | {"status": "failed", "message": found["notes"][-1] if found["notes"] else "the post script printed nothing"}
    if LAST_FIGURE not in found["figures"]:
        told = f": {found['notes'][-1]}" if found["notes"] else ""
        return found | {"status": "failed", "message": f"the post script stopped before {LAST_FIGURE}{told}"}
    return found


def ngspice_message(log):
    """The first error of an ngspice log, where the run stopped before its post script."""
    log = Path(log)
    if not log.is_file():
        return "no ngspice log, so the run did not start"
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR.search(line)]
    return f"ngspice: {errors[0]}" if errors else f"the run stopped before its post script; see {log}"


def gather(runs, benches, corners):
    """Every expected run, as {netlist, bench, corner, status, message, figures, notes}, in table order."""
    found = []
    for bench in benches:
        for netlist in NETLISTS:
            for corner in corners.get(netlist, []):
                run = read_run(Path(runs) / netlist / "spec" / bench / corner)
                if SEARCH_BENCH.fullmatch(bench) and run["status"] == "ok" and SLACK not in run["figures"]:
                    run |= {"status": "failed", "message": f"the post script printed no {SLACK}"}
                found.append({"netlist": netlist, "bench": bench, "corner": corner} | run)
    return found


def figure_order(runs):
    """Figure names in the order the post scripts print them, with the slack beside the delay."""
    names = list(dict.fromkeys(name for run in runs for name in run["figures"]))
    if SLACK in names and "delay_ns" in names:
        names.remove(SLACK)
        names.insert(names.index("delay_ns") + 1, SLACK)
    return names


def problems(found):
    return [f"{run['bench']} on the {run['netlist']} netlist at {run['corner']}, {run['status']}: {run['message']}"
            for run in found if run["status"] != "ok"]


# TABLE
def shown(value):
    return f"{value:.4g}"


def table(found, benches, corners):
    order = dict.fromkeys(corner for netlist in reversed(NETLISTS) for corner in corners.get(netlist, []))
    columns = [(corner, netlist) for corner in order for netlist in NETLISTS if corner in corners.get(netlist, [])]
    lines = ["Wired arrays beside their schematics", "=" * 36, "",
             "Each bench was run by ``make wired`` on the arrays with their recorded wiring (wired) and on the "
             "plain schematics. A run that is missing, failed or printed garbled figures is named in place of "
             "its figures and listed at the end. On the search benches slack_ns is the least time from MATCH "
             "settling to CLK falling through VDD/2, negative where a search decides after CLK falls.", ""]
    for bench in benches:
        runs = {(run["corner"], run["netlist"]): run for run in found if run["bench"] == bench}
        names = figure_order(runs.values())
        lines += [bench, "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - figure"] + [f"     - {corner}, {netlist}" for corner, netlist in columns]
        lines += ["   * - run"] + [f"     - {runs[column]['status']}" for column in columns]
        for name in names:
            lines.append(f"   * - {name}")
            for column in columns:
                run = runs[column]
                value = run["figures"].get(name)
                lines.append(f"     - {run['status'] if run['status'] != 'ok' else 'none' if value is None else shown(value)}")
        lines.append("")
    listed = problems(found)
    if listed:
        lines += ["Failed and missing runs", "-" * 23, ""] + [f"- {problem}" for problem in listed] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m didcam.measure.wired_summary",
                                     description="Figures of the wired and schematic runs of make wired, side by side")
    parser.add_argument("runs", type=Path, help="folder of the signoff sim folders wired/ and schematic/")
    parser.add_argument("out", type=Path, help="folder for summary.json and summary.rst")
    parser.add_argument("--benches", required=True, help="bench names, with spaces between them")
    parser.add_argument("--wired", default="", help="corners of the wired runs, with commas between them")
    parser.add_argument("--schematic", default="", help="corners of the schematic runs, with commas between them")
    options = parser.parse_args(argv)
    benches = options.benches.split()
    corners = {netlist: [corner for corner in getattr(options, netlist).split(",") if corner] for netlist in NETLISTS}
    if not benches or not any(corners.values()):
        parser.error("no bench or no corner to gather")

    found = gather(options.runs, benches, corners)
    options.out.mkdir(parents=True, exist_ok=True)
    listed = problems(found)
    record = {"generator": "python -m didcam.measure.wired_summary", "runs": found, "problems": listed}
    (options.out / "summary.json").write_text(json.dumps(record, indent=1) + "\n")
    (options.out / "summary.rst").write_text(table(found, benches, corners))
    for problem in listed:
        print(f"wired_summary: {problem}", file=sys.stderr)
    print(f"wired_summary: wrote {options.out / 'summary.json'} and {options.out / 'summary.rst'}, "
          f"{len(found) - len(listed)} of {len(found)} runs with figures")
    return 1 if listed else 0


if __name__ == "__main__":
    sys.exit(main())
