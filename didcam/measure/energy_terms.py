import argparse
import datetime
import hashlib
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from didcam.array.split_supply import BLOCKS
from didcam.measure.energy_measure import EnergyError, load_plan, measure
from didcam.measure.search_measure import SearchError, elapsed, read_waveforms
from didcam.size.lut_build import BuildError, MODEL_LIBRARY, kit_folder, ngspice_environment, ngspice_version

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "energy_split.sp"
NETLIST = ROOT / "build" / "tcam_16x16" / "tcam_16x16_split.spice"
PLAN = ROOT / "build" / "tcam_16x16" / "energy_split.json"
WHOLE_BENCH = ROOT / "benches" / "energy.sp"
WHOLE_NETLIST = ROOT / "build" / "schematic" / "tcam_16x16.spice"
WHOLE_PLAN = ROOT / "build" / "tcam_16x16" / "energy.json"
SIZING = ROOT / "build" / "tcam_16x16" / "sizing.json"
RUN = ROOT / "build" / "energy_terms"
RECORD = ROOT / "tests" / "cases" / "energy" / "split_record.json"
FORMAT = "didcam-energy-split 1"
GENERATOR = "make energy-terms (python -m didcam.measure.energy_terms)"

# CONDITIONS OF THE ENERGY ROW
CORNER = "tt"
TEMP = 27.0
VDD = 1.2

# Block of the split-supply run that holds each term of didcam.size.energy; the write drivers carry no
# term, since WE stays low in a search.
TERM_BLOCKS = {
    "match_lines": "array",
    "search_lines": "search_drivers",
    "input_latches": "input_latches",
    "comparators": "comparators",
    "latches": "output_latches",
    "clocks": "control",
    "replica": "replica",
    "vref_divider": "vref",
}
BOUND = 1.5  # a predicted term at this ratio to its block, either way, fails


# Log lines that void a run. A singular-matrix warning is left out: ngspice prints it for the storage
# nodes while it steps gmin to the operating point from the .ic values, and recovers.
FAILED_LINE = re.compile(r"^\s*(error|fatal)\b|\baborted\b|iteration limit|no convergence|timestep too small|"
                         r"is not available|no such vector|can't evaluate|undefined parameter", re.IGNORECASE)


class TermError(ValueError):
    pass


def digest(path):
    path = Path(path)
    if not path.is_file():
        raise TermError(f"{path}: no such file")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def deck(bench, netlist, kit):
    """The bench with the lines that a signoff run would put ahead of it, at the typical corner."""
    title, _, body = bench.read_text().partition("\n")
    models = kit / "models"
    head = [f".lib {models / MODEL_LIBRARY} mos_{CORNER}", f".lib {models / 'cornerRES.lib'} res_typ",
            f".lib {models / 'cornerCAP.lib'} cap_typ", f".temp {TEMP:g}", f".include {netlist}"]
    body = body.replace("$ROOT", str(ROOT)).rstrip()
    if not body.endswith(".end"):
        raise TermError(f"{bench}: the deck does not end with .end")
    return "\n".join([title, *head, body[:-len(".end")].rstrip(), f".param vdd={VDD:g}", ".end"]) + "\n"


def _start(kit, folder, bench, netlist):
    folder.mkdir(parents=True)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck(bench, netlist, kit))
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=ngspice_environment(kit), stdout=log,
                                stderr=subprocess.STDOUT, text=True)


def _finish(process, folder):
    process.wait()
    log = (folder / "run.log").read_text(errors="replace")
    failure = next((line.strip() for line in log.split("\n") if FAILED_LINE.search(line)), None)
    if process.returncode != 0 or failure:
        raise TermError(f"{folder}: ngspice failed (exit {process.returncode}), {failure or 'see run.log'}")


def run(folder=RUN):
    """Energy of every block of the split-supply netlist, and of the one-supply bench beside it, from
    two ngspice runs side by side."""
    try:
        kit = kit_folder()
        version = ngspice_version(kit)
    except BuildError as error:
        raise TermError(str(error)) from None
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    split, whole = folder / "split", folder / "whole"
    runs = [(_start(kit, split, BENCH, NETLIST), split), (_start(kit, whole, WHOLE_BENCH, WHOLE_NETLIST), whole)]
    for process, where in runs:
        _finish(process, where)

    figures = measure(load_plan(PLAN), read_waveforms(split / "energy_split.txt"), VDD,
                      sources=[f"vdd_{block}" for block in BLOCKS])
    bench = measure(load_plan(WHOLE_PLAN), read_waveforms(whole / "energy.txt"), VDD)
    streams = {stream: {"fj_per_search": found["fj_per_search"], "fj_per_bit": found["fj_per_bit"],
                        "blocks_fj_per_search": {block: found["sources_fj_per_search"][f"vdd_{block}"]
                                                 for block in BLOCKS}}
               for stream, found in figures.items()}
    return {
        "format": FORMAT, "generator": GENERATOR, "ngspice": version,
        "date": datetime.date.today().isoformat(), "corner": CORNER, "temp_c": TEMP, "vdd": VDD,
        "netlist": str(NETLIST.relative_to(ROOT)), "netlist_sha256": digest(NETLIST),
        "sizing_sha256": digest(SIZING), "core_s": elapsed(split / "run.log") + elapsed(whole / "run.log"),
        "streams": streams,
        "bench": {stream: {"fj_per_search": found["fj_per_search"], "fj_per_bit": found["fj_per_bit"]}
                  for stream, found in bench.items()},
    }


# RECORD
def load_record(path=RECORD):
    path = Path(path)
    if not path.is_file():
        raise TermError(f"{path}: no record of the split-supply run")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise TermError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict) or record.get("format") != FORMAT:
        raise TermError(f"{path}: not a record of {FORMAT}")
    try:
        blocks = record["streams"]["random"]["blocks_fj_per_search"]
        values = [float(blocks[block]) for block in BLOCKS]
        record["netlist_sha256"] + ""
    except (KeyError, TypeError, ValueError):
        raise TermError(f"{path}: a block's energy is missing or garbled") from None
    if any(not value == value or value < 0 for value in values):
        raise TermError(f"{path}: a block's energy is negative or not a number")
    return record


def model_terms(sizing=SIZING):
    """The typical-corner terms (fJ per search) of the array as built, random stream, without wiring,
    from a sizing report."""
    path = Path(sizing)
    if not path.is_file():
        raise TermError(f"{path}: no sizing report")
    try:
        report = json.loads(path.read_text())
        terms = report["built_energy_fj"]["random"]["schematic"]
        return {name: float(terms[name]) for name in TERM_BLOCKS}
    except (ValueError, KeyError, TypeError) as error:
        raise TermError(f"{path}: no energy terms of the array as built ({error!r})") from None


def compare(terms, record):
    """(term, predicted, simulated, ratio, passed) for every term against its block."""
    blocks = record["streams"]["random"]["blocks_fj_per_search"]
    rows = []
    for term, block in TERM_BLOCKS.items():
        predicted, simulated = terms[term], float(blocks[block])
        if simulated <= 0:
            raise TermError(f"block {block} drew {simulated!r} fJ, so term {term} cannot be held to it")
        ratio = predicted / simulated
        rows.append((term, predicted, simulated, ratio, 1 / BOUND < ratio < BOUND))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m didcam.measure.energy_terms",
                                     description="energy of every block of tcam_16x16 from its split-supply netlist")
    parser.add_argument("--record", type=Path, default=RECORD, help="where the record goes")
    options = parser.parse_args(argv)
    try:
        record = run()
    except (TermError, SearchError, EnergyError) as error:
        print(f"energy_terms: {error}", file=sys.stderr)
        return 1
    options.record.parent.mkdir(parents=True, exist_ok=True)
    options.record.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {options.record}: {record['streams']['random']['fj_per_bit']:.3f} fJ per bit, "
          f"{record['core_s']:.0f} core-seconds")
    try:
        rows = compare(model_terms(), record)
    except TermError as error:
        print(f"energy_terms: {error}", file=sys.stderr)
        return 1
    for term, predicted, simulated, ratio, passed in rows:
        print(f"{term:14s} model {predicted:8.1f} fJ  bench {simulated:8.1f} fJ  ratio {ratio:5.2f}"
              f"{'' if passed else '  outside 1.5 times'}")
    return 0 if all(row[4] for row in rows) else 1

if __name__ == "__main__":
    sys.exit(main())
