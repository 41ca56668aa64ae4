import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from didcam.cells import tcam_store

KIT = "ihp-sg13g2"
MODEL_LIBRARY = "cornerMOSlv.lib"
STEP = 1e-3  # u sweep step (V)
TIMEOUT = 600  # s
DEAD_BAND = 1e-4  # V
RESULT = "seevinck.txt"


class CheckError(Exception):
    pass


def kit_folder():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    folder = root / KIT / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise CheckError(f"no {KIT} ngspice setup under PDK_ROOT={root}")
    return folder


def check_corner(corner):
    library = kit_folder() / "models" / MODEL_LIBRARY
    sections = re.findall(r"(?im)^\.lib\s+(\S+)", library.read_text(errors="replace"))
    if f"mos_{corner}".lower() not in {section.lower() for section in sections}:
        raise CheckError(f"{MODEL_LIBRARY} has no section mos_{corner}")


def opened_latch():
    """Latch 1 of tcam_store with its loop cut at both gates.

    The left inverter takes O1 on its gates and drives O1B, the right one takes O1B and drives O1.
    Each keeps the access device on its output, off in hold.
    """
    gates = {"O1": "left_in", "O1B": "right_in"}
    outputs = {"O1": "right_out", "O1B": "left_out"}
    fixed = {"WL": "wl", "D1": "bit", "D1B": "bit", "VDD": "vdd", "VSS": "0"}

    def rename(net, loop):
        if net in loop:
            return loop[net]
        if net in fixed:
            return fixed[net]
        raise CheckError(f"latch 1 of {tcam_store.NAME} has the net {net}, unknown to this check")

    lines = []
    for device in tcam_store.latch_devices(1):
        opened = replace(device, drain=rename(device.drain, outputs), gate=rename(device.gate, gates),
                         source=rename(device.source, outputs), bulk=rename(device.bulk, outputs))
        lines.append(opened.line())
    return lines


# Rotated axes after E. Seevinck, F. List and J. Lohstroh, "Static-noise margin analysis of MOS
# SRAM cells", IEEE Journal of Solid-State Circuits, 1987
def deck(corner, vdd, temp):
    half = vdd / math.sqrt(2)
    lines = [
        "* tcam_store latch 1 hold SNM, rotated axes",
        f".lib {MODEL_LIBRARY} mos_{corner}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        ".option num_threads=1",
        "",
        "* SUPPLY AND HOLD BIAS",
        "vsupply vdd 0 {vdd}",
        "vwl wl 0 0",
        "vbit bit 0 {vdd}",
        "",
        "* NOISE SOURCES IN THE ROTATED FRAME",
        "* O1 = (u + v)/sqrt(2) and O1B = (v - u)/sqrt(2), with v1 on the left inverter and v2 on the right one",
        "vu u 0 0",
        "bv1 v1 0 v = v(u) + sqrt(2) * v(left_out)",
        "bv2 v2 0 v = sqrt(2) * v(right_out) - v(u)",
        "bleft left_in 0 v = (v(u) + v(v1)) / sqrt(2)",
        "bright right_in 0 v = (v(v2) - v(u)) / sqrt(2)",
        "",
        "* OPENED LATCH",
        *opened_latch(),
        "",
        ".control",
        f"dc vu {-half:.9g} {half:.9g} {STEP:g}",
        f"wrdata {RESULT} v(v1) v(v2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lobes(v1, v2):
    """Largest square of each lobe, (O1 low, O1 high) in V, from Seevinck's diagonal."""
    difference = v1 - v2
    side = np.where(np.abs(difference) > DEAD_BAND, np.sign(difference), 0)
    decided = np.flatnonzero(side)
    turns = [k for k in range(len(decided) - 1) if side[decided[k]] > 0 and side[decided[k + 1]] < 0]
    if len(turns) != 1:
        raise CheckError(f"{len(turns)} metastable crossings along u, so the lobes are undecided")

    # Before the crossing u < 0 (O1 below O1B) and v1 - v2 is positive in the lobe
    split = decided[turns[0]] + 1
    low = np.max(difference[:split]) / math.sqrt(2)
    high = np.max(-difference[split:]) / math.sqrt(2)
    if low <= 0 or high <= 0:
        raise CheckError("a lobe holds no square")
    return low, high


def read_result(path):
    try:
        text = path.read_text()
        if not text.strip():
            raise CheckError(f"{path}: empty")
        table = np.loadtxt(text.split("\n"), ndmin=2)
    except (OSError, ValueError) as error:
        raise CheckError(f"{path}: {error}") from None
    if table.shape[0] < 3 or table.shape[1] != 4:
        raise CheckError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, not a sweep of v1 and v2")
    if not np.all(np.isfinite(table)):
        raise CheckError(f"{path}: holds a value that is not finite")
    if np.any(table[:, 0] != table[:, 2]):
        raise CheckError(f"{path}: v1 and v2 are on different sweeps")
    return table[:, 1], table[:, 3]


def run(corner, vdd, temp, folder):
    check_corner(corner)
    setup = kit_folder()
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RESULT).unlink(missing_ok=True)
    shutil.copy(setup / ".spiceinit", folder / ".spiceinit")
    (folder / "seevinck.sp").write_text(deck(corner, vdd, temp))

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(setup.parents[2]), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", "seevinck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice ran over {TIMEOUT} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = done.stdout + done.stderr
    (folder / "seevinck.log").write_text(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise CheckError(f"ngspice failed (exit {done.returncode}): {'; '.join(errors[:2]) or 'see seevinck.log'}")
    low, high = lobes(*read_result(folder / RESULT))
    return low, high, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m didcam.measure.snm_check",
                                     description="Hold SNM of tcam_store latch 1 by Seevinck's rotated axes")
    parser.add_argument("--corner", required=True, help="mos_CORNER section of the kit's model library")
    parser.add_argument("--vdd", type=float, required=True, help="supply (V)")
    parser.add_argument("--temp", type=float, required=True, help="temperature (C)")
    parser.add_argument("--folder", type=Path, help="run folder (default build/snm_check/CORNER_VDD_TEMP)")
    options = parser.parse_args(argv)

    folder = options.folder or Path("build", "snm_check", f"{options.corner}_{options.vdd:g}_{options.temp:g}")
    try:
        low, high, seconds = run(options.corner, options.vdd, options.temp, folder)
    except CheckError as error:
        print(f"snm_check: {error}", file=sys.stderr)
        return 1
    print(f"lobes {low * 1e3:.2f} mV (O1 low) and {high * 1e3:.2f} mV (O1 high), "
          f"ngspice {seconds:.2f} core-seconds in {folder}", file=sys.stderr)
    print(f"hold_snm_mv = {min(low, high) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
