import argparse
import json
import math
import os
import re
import resource
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from didcam.cells import ml_sense
from didcam.size.lut_build import BuildError, MODEL_LIBRARY, check_corners, kit_folder, ngspice_environment, \
    ngspice_version, read_raw
from didcam.stimulus import offset_vectors

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "offset.sp"
FIT = Path(__file__).resolve().parents[1] / "data" / "comparator_fit.json"
RUNS = ROOT / "build" / "comparator"
FORMAT = "didcam-comparator-fit 1"
GENERATOR = "python -m didcam.size.comparator"

# CONDITIONS
CORNER = "tt"
TEMP = 27.0  # C
VDD = 1.2  # V
REFERENCE_SHARE = 0.8  # VREF = k VDD
DIVIDER_OHMS = 16e3
DECOUPLING = 10e-12  # F, the divider decoupling the sizer assumes
COMPANIONS = 15  # other comparators on VREF in a 16-word array

# MONTE CARLO
SAMPLES = 40
FIRST_SEED = 1
SWEEP = ((1.0, 0.13), (1.0, 0.26), (2.0, 0.26), (2.6, 0.5))  # input pair W x L (um), one side
FINGER_MAX = 1.0  # um
MAX_JOBS = 4

# MATCH / VDD above HIGH reads as a match and below LOW as a miss, as in benches/offset.sp
HIGH = 0.8
LOW = 0.2

# DYNAMIC RUN: ML - VREF (mV) for each SAE cycle; the first only sets the latch
CYCLE_STEPS_MV = (-30, 30, -30, 10, -10)
PERIOD = 2e-9
SAE_FIRST = 0.5e-9
SAE_HIGH = 1.0e-9
EDGE = 30e-12
ML_MOVE = 0.5e-9  # ML moves this long before the next SAE edge
ML_RAMP = 50e-12
TIME_STEP = 2e-12
GUARD = 20e-12  # charge windows open this long before their SAE edge
FALL_WINDOW = 0.4e-9
ENERGY_LEAD = 0.1e-9
CAPACITANCE_FREQUENCY = 1e6  # Hz

# Log lines that void a run
FAILED_LINE = re.compile(r"^\s*(error|fatal)\b|\baborted\b|iteration limit|singular matrix|no convergence|"
                         r"timestep too small|^warning from checkvalid|is not available|no such vector|"
                         r"can't evaluate|undefined parameter|rhs .* invalid", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*(offset_mv|offset_abs_mv)\s*=\s*(\S+)\s*$", re.MULTILINE)
DECISION_LINE = re.compile(r"^decision\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class ComparatorError(ValueError):
    pass


# BISECTION
def bisect(decide, low, high, steps):
    """Trip point of decide (True above it) between low and high, as the midpoint of the last interval.

    Both ends are decided first, so a trip point outside the range fails instead of returning an end.
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ComparatorError(f"search range {low!r} to {high!r} is empty or not finite")
    if not (isinstance(steps, int) and steps >= 1):
        raise ComparatorError(f"{steps!r} bisection steps, at least 1 is needed")
    if decide(low):
        raise ComparatorError(f"already a match at the low end {low:+.6g}, so the trip point lies below the range")
    if not decide(high):
        raise ComparatorError(f"still a miss at the high end {high:+.6g}, so the trip point lies above the range")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def read_level(level, where):
    if not math.isfinite(level):
        raise ComparatorError(f"{where}: MATCH level {level!r} is not finite")
    if level > HIGH:
        return True
    if level < LOW:
        return False
    raise ComparatorError(f"{where}: MATCH at {level:.3g} VDD is neither high nor low")


def bench_settings(text):
    """Search range (V) and step count of the offset bench."""
    found = {}
    for name in ("range_mv", "steps"):
        match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\d+)\s*$", text)
        if not match:
            raise ComparatorError(f"the offset bench sets no .param {name}")
        found[name] = int(match[1])
    return found["range_mv"] / 1000, found["steps"]


def replay(log, search_range, steps, where="offset run"):
    """Trip point (V) from the decisions that the deck echoed, bisected again here."""
    decisions = {}
    for value, level in DECISION_LINE.findall(log):
        try:
            step, level = float(value), float(level)
        except ValueError:
            raise ComparatorError(f"{where}: unreadable decision line 'decision {value} {level}'") from None
        if step in decisions:
            raise ComparatorError(f"{where}: two decisions at ML - VREF = {1000 * step:+.4f} mV")
        decisions[step] = level

    def decide(step):
        for value, level in decisions.items():
            if math.isclose(value, step, rel_tol=0, abs_tol=1e-9):
                return read_level(level, f"{where} at ML - VREF = {1000 * step:+.4f} mV")
        raise ComparatorError(f"{where}: the deck made no decision at ML - VREF = {1000 * step:+.4f} mV")

    return bisect(decide, -search_range, search_range, steps)


def read_figures(log, where="offset run"):
    """offset_mv and offset_abs_mv, each printed exactly once."""
    found = {}
    for name, value in FIGURE_LINE.findall(log):
        if name in found:
            raise ComparatorError(f"{where}: {name} printed more than once")
        try:
            found[name] = float(value)
        except ValueError:
            raise ComparatorError(f"{where}: {name} = {value} is not a number") from None
    for name in ("offset_mv", "offset_abs_mv"):
        if name not in found:
            raise ComparatorError(f"{where}: no line '{name} = number'")
        if not math.isfinite(found[name]):
            raise ComparatorError(f"{where}: {name} is not finite")
    if not math.isclose(found["offset_abs_mv"], abs(found["offset_mv"]), abs_tol=1e-6):
        raise ComparatorError(f"{where}: offset_abs_mv {found['offset_abs_mv']} is not |offset_mv| {found['offset_mv']}")
    return found["offset_mv"]


# STATISTICS
@dataclass(frozen=True)
class OffsetStatistics:
    count: int
    mean: float
    sigma: float  # sample standard deviation, as signoff takes it
    worst: float  # signed sample of largest magnitude
    worst_index: int

    @property
    def three_sigma(self):
        return 3 * self.sigma

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def offset_statistics(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ComparatorError(f"{values.size} offset samples, at least 2 are needed")
    if not np.all(np.isfinite(values)):
        raise ComparatorError("an offset sample is not finite")
    worst = int(np.argmax(np.abs(values)))
    return OffsetStatistics(len(values), float(np.mean(values)), float(np.std(values, ddof=1)),
                            float(values[worst]), worst)


def worse(first, second):
    """The larger of two figures, which both must be finite."""
    if not (math.isfinite(first) and math.isfinite(second)):
        raise ComparatorError(f"{first!r} or {second!r} is not finite")
    return max(first, second)


# FITS
@dataclass(frozen=True)
class PelgromFit:
    a_off: float  # mV um
    residuals: tuple  # mV, measured minus fitted, in the order given


def checked_sizes(sizes, sigmas):
    """W L of each size, after checking sizes and sigmas."""
    if len(sizes) != len(sigmas):
        raise ComparatorError(f"{len(sizes)} sizes against {len(sigmas)} sigmas")
    if len(sizes) < 2:
        raise ComparatorError(f"{len(sizes)} sizes, the fit needs at least 2")
    areas = []
    for (width, length), sigma in zip(sizes, sigmas):
        if not (width > 0 and length > 0 and math.isfinite(width * length)):
            raise ComparatorError(f"size {width!r} x {length!r} um is not positive")
        if not (sigma > 0 and math.isfinite(sigma)):
            raise ComparatorError(f"sigma {sigma!r} mV at {width} x {length} um is not positive")
        areas.append(width * length)
    if len(set(areas)) < 2:
        raise ComparatorError("every size has the same W L, so the fit has no lever")
    return np.array(areas)


def pelgrom_fit(sizes, sigmas):
    """A_off of sigma = A_off / sqrt(W L) by least squares, W and L in um and sigma in mV."""
    x = 1 / np.sqrt(checked_sizes(sizes, sigmas))
    y = np.array(sigmas, dtype=float)
    a_off = float(np.dot(x, y) / np.dot(x, x))
    return PelgromFit(a_off, tuple(float(value) for value in y - a_off * x))


@dataclass(frozen=True)
class FloorFit:
    a_off: float  # mV um
    floor: float  # mV
    residuals: tuple  # mV of sigma


def floor_fit(sizes, sigmas):
    """sigma^2 = A_off^2 / (W L) + floor^2 by least squares on sigma^2, with neither term negative."""
    areas = checked_sizes(sizes, sigmas)
    y = np.array(sigmas, dtype=float)
    (slope, offset), _ = optimize.nnls(np.column_stack([1 / areas, np.ones_like(areas)]), y ** 2)
    if not slope > 0:
        raise ComparatorError("the sigmas do not fall with W L, so there is no Pelgrom term")
    model = np.sqrt(slope / areas + offset)
    return FloorFit(float(math.sqrt(slope)), float(math.sqrt(offset)), tuple(float(value) for value in y - model))


@dataclass(frozen=True)
class LinearFit:
    a: float
    b: float
    residuals: tuple

    def at(self, x):
        return self.a + self.b * x


def linear_fit(x, values):
    """a + b x by least squares, x being W L or W."""
    x = np.asarray(x, dtype=float)
    values = np.asarray(values, dtype=float)
    if x.shape != values.shape or x.ndim != 1:
        raise ComparatorError("x and values differ in shape")
    if len(set(x.tolist())) < 2:
        raise ComparatorError(f"{len(set(x.tolist()))} distinct x, the fit needs at least 2")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(values))):
        raise ComparatorError("a fit point is not finite")
    matrix = np.column_stack([np.ones_like(x), x])
    (a, b), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return LinearFit(float(a), float(b), tuple(float(value) for value in values - (a + b * x)))


# SIZES
def pair_fingers(width):
    """Fewest fingers a side, in fours (ml_sense interleaves two-finger units ABBA), of at most FINGER_MAX each."""
    count = 4
    while width / count > FINGER_MAX + 1e-9:
        count += 4
    return count


def cell_sizes(width, length, fingers=None):
    sizes = {"pair_w": width, "pair_l": length, "pair_fingers": fingers or pair_fingers(width)}
    try:
        ml_sense.checked(sizes)
    except ml_sense.SizeError as error:
        raise ComparatorError(str(error)) from None
    return sizes


def size_label(sizes):
    return f"w{sizes['pair_w']:g}_l{sizes['pair_l']:g}_f{sizes['pair_fingers']}"


# DECKS
# Device groups whose mismatch a study can keep alone; the kit's mm_ok=0 turns it off in the rest.
# The latch group is the whole second stage, its clamps and its tail included.
LATCH_DEVICES = ("NLAT", "PLAT", "NCLAMP")
MISMATCH_GROUPS = {
    "all": lambda name: True,
    "pair": lambda name: name.startswith("NIN"),
    "latch": lambda name: name.startswith(LATCH_DEVICES),
    "other": lambda name: not name.startswith(("NIN", *LATCH_DEVICES)),
}


def cell_netlist(sizes, mismatch_in="all"):
    if mismatch_in not in MISMATCH_GROUPS:
        raise ComparatorError(f"no device group {mismatch_in!r}, only {', '.join(MISMATCH_GROUPS)}")
    keep = MISMATCH_GROUPS[mismatch_in]
    lines = [device.line() + ("" if keep(device.name) else " mm_ok=0")
             for device in ml_sense.schematic(ml_sense.device_sizes(sizes), sizes=sizes).devices]
    return "\n".join([f".subckt {ml_sense.NAME} {' '.join(ml_sense.PORTS)}", *lines, f".ends {ml_sense.NAME}"])


def offset_deck(bench, sizes, seed, mismatch=True, companions=True, mismatch_in="all"):
    """benches/offset.sp with the lines that signoff would put ahead of it. The bench includes the
    companion of tcam_16x16; here it is built from the sizes under test, or dropped with its instance."""
    title, _, body = bench.partition("\n")
    lines = body.split("\n")
    include = [line for line in lines if re.match(r"(?i)\.include\s+\S*offset\.inc\s*$", line)]
    instance = [line for line in lines if re.match(rf"(?i)xcompanion\s.*\s{offset_vectors.NAME}\s*$", line)]
    if len(include) != 1 or len(instance) != 1:
        raise ComparatorError(f"the offset bench has {len(include)} companion includes and {len(instance)} "
                              f"{offset_vectors.NAME} instances, not one of each")
    if companions:
        wide = offset_vectors.companion({ml_sense.NAME: (ml_sense.device_sizes(sizes), sizes)}, COMPANIONS + 1)
        lines = [wide.subckt().rstrip("\n") if line == include[0] else line for line in lines]
    else:
        lines = [line for line in lines if line not in (include[0], instance[0])]
    body = "\n".join(lines)
    section = f"mos_{CORNER}_mismatch" if mismatch else f"mos_{CORNER}"
    head = [f".lib {MODEL_LIBRARY} {section}", f".option seed={seed}", f".temp {TEMP:g}",
            cell_netlist(sizes, mismatch_in), f".param vdd={VDD:g}"]
    return "\n".join([title, *head, body])


def cycle_times():
    rises = [SAE_FIRST + index * PERIOD for index in range(len(CYCLE_STEPS_MV))]
    return rises, [rise + SAE_HIGH for rise in rises]


def step_source(rises):
    points = [(0.0, CYCLE_STEPS_MV[0])]
    for rise, step in zip(rises[1:], CYCLE_STEPS_MV[1:]):
        points += [(rise - ML_MOVE, points[-1][1]), (rise - ML_MOVE + ML_RAMP, step)]
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {step / 1000:g}" for t, step in points) + ")"


def deck_head(title, sizes):
    return [title, f".lib {MODEL_LIBRARY} mos_{CORNER}", f".temp {TEMP:g}", ml_sense.subckt(sizes).rstrip("\n"),
            f".param vdd={VDD:g}", "", "vsupply vdd 0 {vdd}"]


def dynamic_deck(sizes):
    rises, _ = cycle_times()
    stop = rises[-1] + PERIOD
    lines = deck_head("ml_sense delay, energy and kickback at each SAE cycle", sizes) + [
        f"vsae sae 0 pulse(0 {{vdd}} {SAE_FIRST * 1e9:g}n {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
        f"{(SAE_HIGH - EDGE) * 1e12:g}p {PERIOD * 1e9:g}n)",
        f"vdivider divider 0 {{{REFERENCE_SHARE:g} * vdd}}",
        f"rdivider divider vref {DIVIDER_OHMS:g}",
        f"cdecouple vref 0 {DECOUPLING:g}",
        "vkick vref vref_pin 0",
        f"vstep ml divider {step_source(rises)}",
        "xdut ml vref_pin sae match vdd 0 ml_sense",
        "",
        ".control",
        "option num_threads=1",
        "save v(sae) v(match) i(vsupply) i(vstep) i(vkick) i(vsae)",
        f"tran {TIME_STEP * 1e12:g}p {stop * 1e9:g}n",
        "set filetype=binary",
        "write dynamic.raw v(sae) v(match) i(vsupply) i(vstep) i(vkick) i(vsae)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitance_deck(sizes):
    """One copy with ML at VREF and one at VDD, both in reset, each driven by its own AC source."""
    lines = deck_head("ml_sense input capacitance at ML in reset", sizes) + [
        "vsae sae 0 0",
        f"vreference vref 0 {{{REFERENCE_SHARE:g} * vdd}}",
        f"vatref ml_ref 0 {{{REFERENCE_SHARE:g} * vdd}} ac 1",
        "xatref ml_ref vref sae match_ref vdd 0 ml_sense",
        "vathigh ml_high 0 {vdd} ac 1",
        "xathigh ml_high vref sae match_high vdd 0 ml_sense",
        "",
        ".control",
        "option num_threads=1",
        f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
        "set filetype=binary",
        "write capacitance.raw i(vatref) i(vathigh)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS
def run_deck(kit, folder, deck):
    """Log of one ngspice run in its own folder. Any error line, a bad exit or an empty log fails it."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=ngspice_environment(kit),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    failure = next((line.strip() for line in log.split("\n") if FAILED_LINE.search(line)), None)
    if done.returncode != 0 or failure:
        raise ComparatorError(f"{folder}: ngspice failed (exit {done.returncode}), {failure or 'see ngspice.log'}")
    if not log.strip():
        raise ComparatorError(f"{folder}: ngspice printed nothing")
    return log


def trip_point(log, bench, where="offset run"):
    """Signed trip point (mV) as the deck printed it, which must agree with its decisions bisected here."""
    printed = read_figures(log, where)
    search_range, steps = bench_settings(bench)
    replayed = 1000 * replay(log, search_range, steps, where)
    if not math.isclose(printed, replayed, abs_tol=1e-6):
        raise ComparatorError(f"{where}: the deck printed {printed} mV, its decisions give {replayed} mV")
    return printed


def offset_run(kit, folder, bench, sizes, seed, mismatch=True, companions=True, mismatch_in="all"):
    log = run_deck(kit, folder, offset_deck(bench, sizes, seed, mismatch, companions, mismatch_in))
    return trip_point(log, bench, str(folder))


def crossings(time_points, values, level, rising):
    above = values > level
    turn = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    share = (level - values[turn]) / (values[turn + 1] - values[turn])
    return time_points[turn] + share * (time_points[turn + 1] - time_points[turn])


def integral(time_points, values, start, stop):
    if not (time_points[0] <= start < stop <= time_points[-1]):
        raise ComparatorError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time_points > start) & (time_points < stop)
    t = np.concatenate([[start], time_points[inside], [stop]])
    y = np.interp(t, time_points, values)
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def dynamic_figures(vectors, where="dynamic run"):
    """Delay, energy and kickback of each measured cycle from the raw vectors."""
    try:
        t = vectors["time"]
        sae, match = vectors["v(sae)"], vectors["v(match)"]
        supply, ml_current, kick = vectors["i(vsupply)"], vectors["i(vstep)"], vectors["i(vkick)"]
        clock = vectors["i(vsae)"]
    except KeyError as error:
        raise ComparatorError(f"{where}: no vector {error}") from None
    rises, falls = cycle_times()
    sae_rises = crossings(t, sae, VDD / 2, True)
    sae_falls = crossings(t, sae, VDD / 2, False)
    if len(sae_rises) != len(rises) or len(sae_falls) != len(falls):
        raise ComparatorError(f"{where}: {len(sae_rises)} SAE rises and {len(sae_falls)} falls, not {len(rises)}")

    cycles = []
    for index in range(1, len(CYCLE_STEPS_MV)):
        step = CYCLE_STEPS_MV[index]
        rise, fall = sae_rises[index], sae_falls[index]
        expected = step > 0
        before = match[np.searchsorted(t, rise) - 1] / VDD
        if read_level(before, f"{where}, MATCH before cycle {index}") == expected:
            raise ComparatorError(f"{where}: MATCH already reads the result of cycle {index} before SAE")
        edges = crossings(t, match, VDD / 2, expected)
        edges = edges[(edges > rise) & (edges < fall)]
        if len(edges) != 1:
            raise ComparatorError(f"{where}: MATCH crosses VDD/2 {len(edges)} times in cycle {index}, not once")
        after = match[np.searchsorted(t, fall) - 1] / VDD
        if read_level(after, f"{where}, MATCH at the end of cycle {index}") != expected:
            raise ComparatorError(f"{where}: MATCH does not hold the result of cycle {index}")
        energy = VDD * integral(t, -supply, rise - ENERGY_LEAD, rise + PERIOD - ENERGY_LEAD)
        cycles.append({
            "step_mv": step,
            "delay": float(edges[0] - rise),
            "energy": energy,
            "kick_ml_rise": integral(t, -ml_current, rise - GUARD, fall - GUARD),
            "kick_ml_fall": integral(t, -ml_current, fall - GUARD, fall + FALL_WINDOW),
            "kick_vref_rise": integral(t, kick, rise - GUARD, fall - GUARD),
            "sae_charge": integral(t, -clock, rise - GUARD, fall - GUARD),
        })
    return cycles


def capacitance_figures(vectors, where="capacitance run"):
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    try:
        at_ref, at_high = vectors["i(vatref)"][0], vectors["i(vathigh)"][0]
    except KeyError as error:
        raise ComparatorError(f"{where}: no vector {error}") from None
    found = {"at_vref": -at_ref.imag / omega, "at_vdd": -at_high.imag / omega}
    for name, value in found.items():
        if not value > 0:
            raise ComparatorError(f"{where}: input capacitance {name} of {value:.4g} F is not positive")
    return found


def raw_run(kit, folder, deck, name):
    run_deck(kit, folder, deck)
    return read_raw(folder / name)


# CHARACTERISATION
def size_tasks(kit, bench, sizes, samples, first_seed, root, mismatch_in="all"):
    """(key, function) of every run for one input-pair size."""
    place = root / size_label(sizes)
    tasks = [((size_label(sizes), "sample", seed),
              lambda seed=seed: offset_run(kit, place / f"sample_{seed}", bench, sizes, seed, mismatch_in=mismatch_in))
             for seed in range(first_seed, first_seed + samples)]
    tasks += [((size_label(sizes), "nominal", "companions"),
               lambda: offset_run(kit, place / "nominal_companions", bench, sizes, 1, mismatch=False)),
              ((size_label(sizes), "nominal", "alone"),
               lambda: offset_run(kit, place / "nominal_alone", bench, sizes, 1, mismatch=False, companions=False)),
              ((size_label(sizes), "dynamic", None),
               lambda: dynamic_figures(raw_run(kit, place / "dynamic", dynamic_deck(sizes), "dynamic.raw"),
                                       str(place / "dynamic"))),
              ((size_label(sizes), "capacitance", None),
               lambda: capacitance_figures(raw_run(kit, place / "capacitance", capacitance_deck(sizes),
                                                   "capacitance.raw"), str(place / "capacitance")))]
    return tasks


def run_all(tasks, jobs, log):
    results = {}
    done = 0
    shown = -1
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(function): key for key, function in tasks}
        waiting = set(pending)
        while waiting:
            finished, waiting = wait(waiting, return_when=FIRST_COMPLETED)
            for future in finished:
                if future.exception() is not None:
                    for other in waiting:
                        other.cancel()
                    raise future.exception()
                results[pending[future]] = future.result()
                done += 1

            # PROGRESS
            step = 10 * done // len(tasks)
            if step != shown:
                shown = step
                print(f"comparator: {done}/{len(tasks)} runs, {time.monotonic() - start:.1f} s", file=log, flush=True)
    return results


def summarize(sizes, results, samples, first_seed):
    label = size_label(sizes)
    offsets = [results[(label, "sample", seed)] for seed in range(first_seed, first_seed + samples)]
    stats = offset_statistics(offsets)
    cycles = results[(label, "dynamic", None)]
    by_step = {cycle["step_mv"]: cycle for cycle in cycles}
    if set(by_step) != set(CYCLE_STEPS_MV[1:]):
        raise ComparatorError(f"{label}: the dynamic run measured {sorted(by_step)} mV, not {CYCLE_STEPS_MV[1:]}")
    capacitance = results[(label, "capacitance", None)]
    return {
        "w": sizes["pair_w"], "l": sizes["pair_l"], "fingers": sizes["pair_fingers"],
        "offset_mv": {"mean": stats.mean, "sigma": stats.sigma, "three_sigma": stats.three_sigma,
                      "mean_minus_three_sigma": stats.low, "mean_plus_three_sigma": stats.high,
                      "worst": stats.worst, "worst_seed": first_seed + stats.worst_index, "samples": offsets},
        "nominal_trip_mv": {"with_companions": results[(label, "nominal", "companions")],
                            "alone": results[(label, "nominal", "alone")]},
        "input_capacitance_f": {**capacitance, "worse": worse(capacitance["at_vref"], capacitance["at_vdd"])},
        "delay_s": {"ml_above_30mv": by_step[30]["delay"], "ml_below_30mv": by_step[-30]["delay"],
                    "ml_above_10mv": by_step[10]["delay"], "ml_below_10mv": by_step[-10]["delay"],
                    "worse_30mv": worse(by_step[30]["delay"], by_step[-30]["delay"])},
        "energy_j": {"ml_above_30mv": by_step[30]["energy"], "ml_below_30mv": by_step[-30]["energy"],
                     "mean": (by_step[30]["energy"] + by_step[-30]["energy"]) / 2},
        "kickback_c": {"ml_rise_above": by_step[30]["kick_ml_rise"], "ml_rise_below": by_step[-30]["kick_ml_rise"],
                       "ml_fall_above": by_step[30]["kick_ml_fall"], "ml_fall_below": by_step[-30]["kick_ml_fall"],
                       "vref_rise_above": by_step[30]["kick_vref_rise"],
                       "vref_rise_below": by_step[-30]["kick_vref_rise"],
                       "worse_ml_rise": worse(by_step[30]["kick_ml_rise"], by_step[-30]["kick_ml_rise"])},
        "sae_capacitance_f": (by_step[30]["sae_charge"] + by_step[-30]["sae_charge"]) / 2 / VDD,
    }


def characterise(size_list, samples, first_seed, jobs, root, mismatch_in="all", log=sys.stderr):
    if samples < 2:
        raise ComparatorError(f"{samples} samples, at least 2 are needed")
    if not 1 <= jobs <= MAX_JOBS:
        raise ComparatorError(f"{jobs} workers asked for, 1 to {MAX_JOBS} allowed")
    kit = kit_folder()
    check_corners(kit, [CORNER, f"{CORNER}_mismatch"])
    version = ngspice_version(kit)
    bench = BENCH.read_text()
    bench_settings(bench)
    root = Path(root) if mismatch_in == "all" else Path(root) / f"mismatch_in_{mismatch_in}"
    tasks = []
    for sizes in size_list:
        shutil.rmtree(root / size_label(sizes), ignore_errors=True)
        tasks += size_tasks(kit, bench, sizes, samples, first_seed, root, mismatch_in)

    print(f"comparator: {len(tasks)} ngspice runs on {jobs} workers", file=log, flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    results = run_all(tasks, jobs, log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    timing = {"ngspice_runs": len(tasks), "jobs": jobs, "cores": len(os.sched_getaffinity(0)),
              "wall_seconds": round(time.monotonic() - start, 1),
              "ngspice_core_seconds": round(after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, 1)}
    summaries = [summarize(sizes, results, samples, first_seed) for sizes in size_list]
    return summaries, timing, version


# MODEL FILE
# Figures fitted as a + b W L, each with the W fit beside it for comparison: (name, unit, key, pick, about)
LINEAR_MODELS = (
    ("input_capacitance", "F", "input_capacitance_f", "worse",
     "the larger of ML at VREF and at VDD, SAE low"),
    ("energy", "J", "energy_j", "mean", "supply energy of one SAE cycle, mean of ML 30 mV above and below VREF"),
    ("delay", "s", "delay_s", "worse_30mv", "SAE rising to MATCH at VDD/2, the slower of ML 30 mV above and below VREF"),
    ("kickback", "C", "kickback_c", "worse_ml_rise",
     "charge drawn from ML while SAE is high, the larger of ML 30 mV above and below VREF"),
    ("sae_capacitance", "F", "sae_capacitance_f", None, "charge drawn from SAE on its rising edge over VDD"),
)


def linear_model(summaries, key, pick, about):
    values = [entry[key] if pick is None else entry[key][pick] for entry in summaries]
    by_area = linear_fit([entry["w"] * entry["l"] for entry in summaries], values)
    by_width = linear_fit([entry["w"] for entry in summaries], values)
    return {"a": by_area.a, "b": by_area.b, "basis": "W L", "residuals": list(by_area.residuals),
            "a_w": by_width.a, "b_w": by_width.b, "residuals_w": list(by_width.residuals),
            "form": f"a + b W L (a_w + b_w W beside it), {about}"}


def offset_model(summaries):
    sizes = [(entry["w"], entry["l"]) for entry in summaries]
    sigmas = [entry["offset_mv"]["sigma"] for entry in summaries]
    means = [entry["offset_mv"]["mean"] for entry in summaries]
    pelgrom = pelgrom_fit(sizes, sigmas)
    floor = floor_fit(sizes, sigmas)
    mean = linear_fit([w for w, _ in sizes], means)
    return {
        "a_off": pelgrom.a_off / 1000, "sigma_residuals_mv": list(pelgrom.residuals),
        "form": "sigma = a_off / sqrt(W L)",
        "mean": max(means, key=abs) / 1000,
        "mean_about": "sample mean of the largest magnitude over the sizes swept",
        "mean_a": mean.a / 1000, "mean_b": mean.b / 1000, "mean_basis": "W",
        "mean_residuals_mv": list(mean.residuals), "mean_form": "mean = mean_a + mean_b W",
        "floor_a_off": floor.a_off / 1000, "floor": floor.floor / 1000,
        "floor_residuals_mv": list(floor.residuals), "floor_form": "sigma^2 = floor_a_off^2 / (W L) + floor^2",
    }


def model_document(summaries, timing, version, samples, first_seed, command):
    fixed = {key: value for key, value in ml_sense.SIZES.items() if not key.startswith("pair_")}
    search_range, steps = bench_settings(BENCH.read_text())
    document = {
        "format": FORMAT,
        "generator": f"{GENERATOR} fit",
        "command": command,
        "about": "ml_sense (double-tail comparator and SR latch, schematic) against the input pair's W x L, "
                 "fitted from ngspice runs of this generator; W and L are one side of the pair in um",
        "run": {
            "corner": CORNER, "temp_c": TEMP, "vdd": VDD,
            "models": f".lib {MODEL_LIBRARY} mos_{CORNER}_mismatch for the samples, mos_{CORNER} for the rest",
            "samples": samples, "seeds": f".option seed={first_seed} to {first_seed + samples - 1}, "
                                         "the same seeds at every size",
            "sizes_swept": [[entry["w"], entry["l"], entry["fingers"]] for entry in summaries],
            "other_sizes_um": fixed,
            "offset_bench": "benches/offset.sp", "reference_share": REFERENCE_SHARE,
            "divider_ohms": DIVIDER_OHMS, "decoupling_f": DECOUPLING, "companions": COMPANIONS,
            "bisection": {"range_mv": round(1000 * search_range), "steps": steps},
            "dynamic_steps_mv": list(CYCLE_STEPS_MV), "capacitance_frequency_hz": CAPACITANCE_FREQUENCY,
            "ngspice": version, **timing,
        },
        "units": {"a_off": "V um", "mean": "V", "floor": "V", "input_capacitance": "F", "energy": "J",
                  "delay": "s", "kickback": "C", "sae_capacitance": "F", "b": "per um2 of W L",
                  "b_w": "per um of W"},
        "offset": offset_model(summaries),
    }
    for name, _, key, pick, about in LINEAR_MODELS:
        document[name] = linear_model(summaries, key, pick, about)
    document["energy"]["vdd"] = VDD
    document["pair_sizes"] = [[entry["w"], entry["l"]] for entry in summaries]
    document["sizes"] = summaries
    return document


def number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ComparatorError(f"{where}: {key} is missing or not a finite number")
    return float(value)


def load_fit(path=FIT):
    """The model file, checked for every figure that the sizer reads."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ComparatorError(f"{path}: no comparator fit; run {GENERATOR} fit") from None
    except (OSError, ValueError) as error:
        raise ComparatorError(f"{path}: not a JSON file ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise ComparatorError(f"{path}: does not declare the format {FORMAT}")
    if not isinstance(data.get("command"), str) or not data["command"].startswith(GENERATOR):
        raise ComparatorError(f"{path}: names no command of {GENERATOR}")
    if number(data.get("offset"), "a_off", f"{path}, offset") <= 0:
        raise ComparatorError(f"{path}: offset a_off is not positive")
    for key in ("mean", "mean_a", "mean_b", "floor_a_off", "floor"):
        number(data.get("offset"), key, f"{path}, offset")
    for name, *_ in LINEAR_MODELS:
        for key in ("a", "b", "a_w", "b_w"):
            number(data.get(name), key, f"{path}, {name}")
    number(data.get("energy"), "vdd", f"{path}, energy")
    sizes = data.get("pair_sizes")
    if not isinstance(sizes, list) or len(sizes) < 2 or not all(
            isinstance(pair, list) and len(pair) == 2 and all(isinstance(value, (int, float)) and value > 0
                                                              for value in pair) for pair in sizes):
        raise ComparatorError(f"{path}: pair_sizes is not a list of at least two positive W, L pairs")
    return data


def write_fit(document, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(document, indent=1) + "\n")
    try:
        load_fit(partial)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    os.replace(partial, path)


# REPORT
def print_size(entry, out=sys.stdout):
    offset = entry["offset_mv"]
    print(f"W {entry['w']:g} um x L {entry['l']:g} um ({entry['fingers']} fingers a side), "
          f"{len(offset['samples'])} samples", file=out)
    print(f"  offset: mean {offset['mean']:+.2f} mV, sigma {offset['sigma']:.2f} mV, 3 sigma {offset['three_sigma']:.1f} mV, "
          f"worst {offset['worst']:+.2f} mV (seed {offset['worst_seed']})", file=out)
    print(f"  nominal trip point: {entry['nominal_trip_mv']['with_companions']:+.3f} mV with {COMPANIONS} companions, "
          f"{entry['nominal_trip_mv']['alone']:+.3f} mV alone", file=out)
    capacitance = entry["input_capacitance_f"]
    print(f"  input capacitance: {1e15 * capacitance['at_vref']:.3f} fF at VREF, {1e15 * capacitance['at_vdd']:.3f} fF at VDD",
          file=out)
    delay = entry["delay_s"]
    print(f"  delay: {1e12 * delay['ml_above_30mv']:.1f} / {1e12 * delay['ml_below_30mv']:.1f} ps at +-30 mV, "
          f"{1e12 * delay['ml_above_10mv']:.1f} / {1e12 * delay['ml_below_10mv']:.1f} ps at +-10 mV", file=out)
    energy = entry["energy_j"]
    print(f"  energy: {1e15 * energy['ml_above_30mv']:.2f} / {1e15 * energy['ml_below_30mv']:.2f} fJ per cycle", file=out)
    kick = entry["kickback_c"]
    print(f"  kickback: ML {1e15 * kick['ml_rise_above']:.3f} / {1e15 * kick['ml_rise_below']:.3f} fC at SAE rising, "
          f"{1e15 * kick['ml_fall_above']:.3f} / {1e15 * kick['ml_fall_below']:.3f} fC falling, "
          f"VREF {1e15 * kick['vref_rise_above']:.3f} / {1e15 * kick['vref_rise_below']:.3f} fC rising", file=out)
    print(f"  SAE load: {1e15 * entry['sae_capacitance_f']:.3f} fF", file=out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=GENERATOR, description="ml_sense characterisation in ngspice")
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit", help=f"sweep the input pair over {len(SWEEP)} sizes and write the model file")
    fit.add_argument("--out", type=Path, default=FIT)
    one = commands.add_parser("run", help="characterise one input-pair size and print it")
    one.add_argument("--w", type=float, required=True, help="input pair width, one side (um)")
    one.add_argument("--l", type=float, required=True, help="input pair length (um)")
    one.add_argument("--fingers", type=int, default=None, help="fingers a side (default: fingers of at most 1 um)")
    one.add_argument("--mismatch-in", choices=list(MISMATCH_GROUPS), default="all",
                     help="device group that keeps its mismatch in the samples (default: all)")
    for command in (fit, one):
        command.add_argument("--samples", type=int, default=SAMPLES)
        command.add_argument("--first-seed", type=int, default=FIRST_SEED)
        command.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
        command.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders")
    options = parser.parse_args(argv)

    try:
        if options.command == "run":
            size_list = [cell_sizes(options.w, options.l, options.fingers)]
        else:
            size_list = [cell_sizes(w, l) for w, l in SWEEP]
        summaries, timing, version = characterise(size_list, options.samples, options.first_seed, options.jobs,
                                                  options.runs, getattr(options, "mismatch_in", "all"))
        for entry in summaries:
            print_size(entry)
        print(f"{timing['ngspice_runs']} ngspice runs, {timing['wall_seconds']} s wall, "
              f"{timing['ngspice_core_seconds']} ngspice core-seconds on {timing['jobs']} workers")
        if options.command == "fit":
            command = " ".join([GENERATOR, shlex.join(argv)]).strip()
            document = model_document(summaries, timing, version, options.samples, options.first_seed, command)
            write_fit(document, options.out)
            offset = document["offset"]
            print(f"A_off {1000 * offset['a_off']:.2f} mV um, mean {1000 * offset['mean_a']:+.2f} "
                  f"{1000 * offset['mean_b']:+.2f} W mV; wrote {options.out}")
    except (ComparatorError, BuildError, OSError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
