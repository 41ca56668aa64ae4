import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from didcam.size.lut import AXES, FORMAT, QUANTITIES, LutError, Table

KIT = "ihp-sg13g2"
MODEL_LIBRARY = "cornerMOSlv.lib"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
MAX_JOBS = 6
GENERATOR = "python -m didcam.size.lut_build"

# Opvars read from the inner PSP device of each instance
OPVARS = ("gm", "gds", "cgg", "cgd", "cdd", "vth", "cgsol", "cgdol", "cjd")

# Log lines that fail a run even when ngspice exits with 0
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\baborted\b|iteration limit|singular matrix|no convergence",
                        re.IGNORECASE)

# Sweep values read back from the raw file must match the grid within this (V)
SWEEP_MATCH = 1e-9

# CAPACITANCE CHECK
CHECK_FREQUENCY = 1e6  # Hz
CHECK_BIASES = ((1.2, 0.1), (1.2, 1.2))  # (VGS, VDS) in triode and in saturation
GATE_MATCH = 0.005  # cgg and cgd against the AC currents
DRAIN_MATCH = 0.10  # cdd against the AC drain current, which also carries a channel term


class BuildError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    corners: tuple
    temps: tuple  # C
    lengths: tuple  # m
    widths: tuple  # m
    vsb: tuple  # V
    sweep_step: float  # V, VGS and VDS
    sweep_points: int

    @property
    def sweep(self):
        return np.round(np.arange(self.sweep_points) * self.sweep_step, 12)

    @property
    def sweep_stop(self):
        return self.sweep[-1]

    def axes(self):
        return {"temp": np.array(self.temps, float), "l": np.array(self.lengths, float),
                "w": np.array(self.widths, float), "vsb": np.array(self.vsb, float),
                "vgs": self.sweep, "vds": self.sweep}

    def shape(self):
        return (len(self.corners), len(self.temps), len(self.lengths), len(self.widths), len(self.vsb),
                self.sweep_points, self.sweep_points)


FULL = Grid(corners=("tt", "ss", "ff", "sf", "fs"), temps=(-40.0, 27.0, 125.0),
            lengths=(0.13e-6, 0.18e-6, 0.26e-6, 0.5e-6, 1.0e-6), widths=(0.15e-6, 0.3e-6, 1.0e-6),
            vsb=(0.0, 0.3), sweep_step=0.02, sweep_points=67)


# KIT AND TOOL
def kit_folder():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    folder = root / KIT / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file() or not (folder / "models" / MODEL_LIBRARY).is_file():
        raise BuildError(f"no {KIT} ngspice setup (.spiceinit and models/{MODEL_LIBRARY}) under PDK_ROOT={root}")
    return folder


def check_corners(kit, corners):
    text = (kit / "models" / MODEL_LIBRARY).read_text(errors="replace")
    sections = {section.lower() for section in re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", text)}
    missing = [corner for corner in corners if f"mos_{corner}".lower() not in sections]
    if missing:
        raise BuildError(f"{MODEL_LIBRARY} has no section {', '.join('mos_' + corner for corner in missing)}")


def ngspice_environment(kit):
    return dict(os.environ, PDK=KIT, PDK_ROOT=str(kit.parents[2]), OMP_NUM_THREADS="1")


def ngspice_version(kit):
    if shutil.which("ngspice") is None:
        raise BuildError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, env=ngspice_environment(kit))
    found = re.search(r"ngspice-\S+", done.stdout)
    if done.returncode != 0 or not found:
        raise BuildError(f"ngspice --version gave no version (exit {done.returncode})")
    return found.group(0)


# RAW FILES
def read_raw(path):
    """Vectors of a binary raw file written by ngspice, by name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BuildError(f"{path}: {error}") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise BuildError(f"{path}: not a binary raw file")
    lines = head.decode("ascii", errors="replace").split("\n")
    fields = {}
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [(entry.split("\t") + ["", "", ""])[2] for entry in lines[number + 1:] if entry]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BuildError(f"{path}: the header gives no variable or point count") from None
    if len(names) != count or "" in names:
        raise BuildError(f"{path}: the header lists {len(names)} variables, not {count}")
    kind = {"real": np.dtype("<f8"), "complex": np.dtype("<c16")}.get(fields.get("Flags"))
    if kind is None:
        raise BuildError(f"{path}: flags {fields.get('Flags')!r} are neither real nor complex")
    if len(body) != count * points * kind.itemsize:
        raise BuildError(f"{path}: {len(body)} bytes of data, not {count} variables at {points} points")
    table = np.frombuffer(body, dtype=kind).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise BuildError(f"{path}: holds a value that is not finite")

    # ngspice wraps an opvar measured in volts in v(), as in v(@n.xm1.nsg13_lv_nmos[vth])
    names = [re.sub(r"^v\((@.*)\)$", r"\1", name) for name in names]
    return {name: table[:, column] for column, name in enumerate(names)}


# DECKS
def polarity(device):
    if device not in DEVICES:
        raise BuildError(f"unknown device {device}")
    return 1 if device == "sg13_lv_nmos" else -1


def source(name, node, value, sign, extra=""):
    """A source that sets node to sign * value against ground, so a pMOS sees the same magnitudes."""
    plus, minus = (node, "0") if sign > 0 else ("0", node)
    return f"{name} {plus} {minus} {value:.9g}{extra}"


def instance_name(device, number):
    return f"n.xm{number}.n{device}"


def instance(device, number, drain, gate, width, length, vsb):
    """Lines of one device with an ammeter reading its drain current and its own bulk source."""
    sign = polarity(device)
    meter = f"vm{number} d{number} {drain} 0" if sign < 0 else f"vm{number} {drain} d{number} 0"
    return [meter,
            f"xm{number} d{number} {gate} 0 b{number} {device} w={width * 1e6:.6g}u l={length * 1e6:.6g}u",
            source(f"vb{number}", f"b{number}", vsb, -sign)]


def instance_vectors(device, number):
    return [f"i(vm{number})"] + [f"@{instance_name(device, number)}[{name}]" for name in OPVARS]


def deck_head(title, corner, temp):
    return [f"* {title}", f".lib {MODEL_LIBRARY} mos_{corner}", f".temp {temp:g}", ""]


def sweep_deck(device, corner, temp, length, grid):
    sign = polarity(device)
    lines = deck_head(f"{device} {corner} {temp:g} C L = {length * 1e6:g} um, VGS and VDS swept", corner, temp)
    lines += ["* SWEPT DRAIN AND GATE", source("vd", "d", 0, sign), source("vg", "g", 0, sign), "", "* DEVICES"]
    vectors = []
    for number, (width, vsb) in enumerate(sweep_instances(grid), 1):
        lines += instance(device, number, "d", "g", width, length, vsb)
        vectors += instance_vectors(device, number)
    step = f"0 {grid.sweep_stop:.9g} {grid.sweep_step:.9g}"
    lines += ["", ".control", "option num_threads=1", "save d g " + " ".join(vectors),
              f"dc vd {step} vg {step}", "set filetype=binary", "write sweep.raw v(d) v(g) " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_instances(grid):
    return [(width, vsb) for width in grid.widths for vsb in grid.vsb]


def point_deck(device, corner, temp, length, width, vsb, vgs, vds):
    sign = polarity(device)
    lines = deck_head(f"{device} {corner} {temp:g} C operating point", corner, temp)
    lines += [source("vd", "d", vds, sign), source("vg", "g", vgs, sign), *instance(device, 1, "d", "g", width, length, vsb)]
    vectors = instance_vectors(device, 1)
    lines += ["", ".control", "option num_threads=1", "save " + " ".join(vectors), "op",
              "set filetype=binary", "write point.raw " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(device):
    """Per bias, one copy driven on the gate and one on the drain, both at tt, 27 C, W = 1 um, L = 0.13 um."""
    sign = polarity(device)
    lines = deck_head(f"{device} capacitances from AC currents", "tt", 27)
    vectors = []
    currents = []
    for bias, (vgs, vds) in enumerate(CHECK_BIASES, 1):
        for driven in ("g", "d"):
            number = 2 * bias - (driven == "g")
            gate_ac = " ac 1" if driven == "g" else " ac 0"
            drain_ac = " ac 1" if driven == "d" else " ac 0"
            lines += [f"* {'GATE' if driven == 'g' else 'DRAIN'} DRIVEN AT VGS = {vgs:g} V, VDS = {vds:g} V",
                      source(f"vg{number}", f"g{number}", vgs, sign, gate_ac),
                      source(f"vd{number}", f"n{number}", vds, sign, drain_ac),
                      *instance(device, number, f"n{number}", f"g{number}", 1e-6, 0.13e-6, 0.0), ""]
            vectors += instance_vectors(device, number)
            currents += [f"i(vg{number})", f"i(vd{number})"]
    lines += [".control", "option num_threads=1", "save " + " ".join(vectors + currents), "op",
              "set filetype=binary", "write op.raw " + " ".join(vectors),
              f"ac lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}", "write ac.raw " + " ".join(currents),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS
def run_ngspice(kit, folder, deck, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=ngspice_environment(kit),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    failure = next((line.strip() for line in log.split("\n") if ERROR_LINE.search(line)), None)
    if done.returncode != 0 or failure is not None:
        raise BuildError(f"{folder}: ngspice failed (exit {done.returncode}), {failure or 'see ngspice.log'}")
    if not log.strip():
        raise BuildError(f"{folder}: ngspice printed nothing")
    return [read_raw(folder / output) for output in outputs]


def assemble(device, vectors, number, folder):
    """Stored quantities of instance number from its ammeter and opvars."""
    def vector(key):
        if key not in vectors:
            raise BuildError(f"{folder}: no vector {key}")
        return vectors[key]

    def opvar(name):
        return vector(f"@{instance_name(device, number)}[{name}]")

    return {
        "id": vector(f"i(vm{number})"),
        "gm": opvar("gm"),
        "gds": opvar("gds"),
        "cgg": opvar("cgg") + opvar("cgsol") + opvar("cgdol"),
        "cgd": np.abs(opvar("cgd")) + opvar("cgdol"),
        "cdd": opvar("cdd") + opvar("cjd") + opvar("cgdol"),
        "vth": opvar("vth"),
    }


def check_sweep(vectors, name, expected, folder):
    if name not in vectors:
        raise BuildError(f"{folder}: no vector {name}")
    if vectors[name].shape != expected.shape:
        raise BuildError(f"{folder}: {vectors[name].size} points, not {expected.size}")
    if np.max(np.abs(vectors[name] - expected)) > SWEEP_MATCH:
        raise BuildError(f"{folder}: {name} does not follow the grid")


def run_sweep(kit, folder, device, corner, temp, length, grid):
    """Arrays [W, VSB, VGS, VDS] of every quantity for one device, corner, temperature and L."""
    (vectors,) = run_ngspice(kit, folder, sweep_deck(device, corner, temp, length, grid), ["sweep.raw"])
    sign = polarity(device)
    points = grid.sweep_points
    gate, drain = np.meshgrid(grid.sweep, grid.sweep, indexing="ij")
    check_sweep(vectors, "v(d)", sign * drain.ravel(), folder)
    check_sweep(vectors, "v(g)", sign * gate.ravel(), folder)

    shape = (len(grid.widths), len(grid.vsb), points, points)
    arrays = {name: np.empty(shape) for name in QUANTITIES}
    for number, _ in enumerate(sweep_instances(grid), 1):
        place = np.unravel_index(number - 1, shape[:2])
        for name, values in assemble(device, vectors, number, folder).items():
            arrays[name][place] = values.reshape(points, points)
    (folder / "sweep.raw").unlink()
    return arrays


def operating_point(device, corner, temp, length, width, vsb, vgs, vds, folder):
    """Stored quantities from one direct ngspice operating point, for comparison with the table."""
    kit = kit_folder()
    check_corners(kit, [corner])
    (vectors,) = run_ngspice(kit, Path(folder), point_deck(device, corner, temp, length, width, vsb, vgs, vds),
                             ["point.raw"])
    return {name: float(values[0]) for name, values in assemble(device, vectors, 1, folder).items()}


def compare_capacitance(name, stored, measured, limit):
    if not measured > 0 or abs(stored / measured - 1) > limit:
        raise BuildError(f"{name} of {stored:.4e} F against {measured:.4e} F from the AC current, "
                         f"outside {limit:.1%}")
    return stored / measured - 1


def check_capacitance(kit, device, folder):
    """Stored cgg, cgd and cdd against AC gate and drain currents, which also settles the sign of cgd."""
    operating, small_signal = run_ngspice(kit, folder, capacitance_deck(device), ["op.raw", "ac.raw"])
    omega = 2 * math.pi * CHECK_FREQUENCY
    deviations = {}
    for bias, (vgs, vds) in enumerate(CHECK_BIASES, 1):
        gate_driven, drain_driven = 2 * bias - 1, 2 * bias
        stored = {name: assemble(device, operating, number, folder)[name][0]
                  for name, number in (("cgg", gate_driven), ("cgd", drain_driven), ("cdd", drain_driven))}
        try:
            measured = {"cgg": -small_signal[f"i(vg{gate_driven})"][0].imag / omega,
                        "cgd": small_signal[f"i(vg{drain_driven})"][0].imag / omega,
                        "cdd": -small_signal[f"i(vd{drain_driven})"][0].imag / omega}
        except KeyError as error:
            raise BuildError(f"{folder}: no vector {error}") from None
        label = f"VGS = {vgs:g} V, VDS = {vds:g} V"
        for name in ("cgg", "cgd", "cdd"):
            limit = DRAIN_MATCH if name == "cdd" else GATE_MATCH
            deviations[f"{name} at {label}"] = compare_capacitance(f"{device} {name} at {label}", stored[name],
                                                                   measured[name], limit)
    return deviations


# BUILD
def default_jobs():
    return max(1, min(MAX_JOBS, len(os.sched_getaffinity(0))))


def check_jobs(jobs):
    jobs = default_jobs() if jobs is None else jobs
    if jobs < 1:
        raise BuildError(f"{jobs} workers asked for, at least 1 is needed")
    return jobs


def metadata(device, extra):
    quantities = {
        "id": "drain terminal current (A) read by an ammeter in series with the drain, positive from drain to "
              "source in the nMOS and from source to drain in the pMOS",
        "gm": "PSP gm (S)",
        "gds": "PSP gds (S)",
        "cgg": "total gate capacitance (F), PSP cgg + cgsol + cgdol",
        "cgd": "gate-drain capacitance (F), |PSP cgd| + cgdol",
        "cdd": "total drain capacitance (F), PSP cdd + cjd + cgdol",
        "vth": "PSP vth (V), positive for both devices",
    }
    axes = {"corner": f"mos_<corner> section of {MODEL_LIBRARY}", "temp": "C", "l": "m", "w": "m",
            "vsb": "V (VBS for the pMOS)", "vgs": "V (VSG for the pMOS)", "vds": "V (VSD for the pMOS)"}
    return {"format": FORMAT, "device": device, "generator": GENERATOR, "kit": KIT, "quantities": quantities,
            "axes": axes, "index": ["corner", *AXES], **extra}


def write_partial(path, corners, axes, arrays, meta, compressed=False):
    """The table written beside path and loaded back, ready to be moved in place."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    save = np.savez_compressed if compressed else np.savez
    try:
        with open(partial, "wb") as handle:
            save(handle, meta=np.array(json.dumps(meta)), corner=np.array(corners),
                 **{name: axes[name] for name in AXES}, **arrays)
        Table.load(partial)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    return partial


def build(folder, grid=FULL, jobs=None, log=sys.stderr):
    folder = Path(folder)
    jobs = check_jobs(jobs)
    kit = kit_folder()
    check_corners(kit, grid.corners)
    version = ngspice_version(kit)

    # Old tables go first, so a failed build leaves none behind.
    folder.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        (folder / f"{device}.npz").unlink(missing_ok=True)
    runs = folder / "runs"
    shutil.rmtree(runs, ignore_errors=True)

    tasks = [(device, c, t, k) for device in DEVICES for c in range(len(grid.corners))
             for t in range(len(grid.temps)) for k in range(len(grid.lengths))]
    tables = {device: {name: np.full(grid.shape(), np.nan) for name in QUANTITIES} for device in DEVICES}
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def task(device, c, t, k):
        corner, temp, length = grid.corners[c], grid.temps[t], grid.lengths[k]
        place = runs / device / f"{corner}_{temp:g}C_L{length * 1e6:g}u"
        return device, c, t, k, run_sweep(kit, place, device, corner, temp, length, grid)

    print(f"lut: {len(tasks)} ngspice runs on {jobs} workers", file=log, flush=True)
    done = 0
    shown = -1
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(task, *item) for item in tasks}
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                device, c, t, k, arrays = future.result()
                for name in QUANTITIES:
                    tables[device][name][c, t, k] = arrays[name]
                done += 1

            # PROGRESS
            step = 20 * done // len(tasks)
            if step != shown:
                shown = step
                print(f"lut: {done}/{len(tasks)} runs, {time.monotonic() - start:.1f} s", file=log, flush=True)

    deviations = {device: check_capacitance(kit, device, runs / device / "capacitance") for device in DEVICES}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    core_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    for device in DEVICES:
        for name, array in tables[device].items():
            if not np.all(np.isfinite(array)):
                raise BuildError(f"{device} {name} is missing {np.count_nonzero(~np.isfinite(array))} points")
    timing = {"wall_seconds": round(wall, 1), "ngspice_core_seconds": round(core_seconds, 1),
              "cores": len(os.sched_getaffinity(0)), "jobs": jobs, "ngspice_runs": len(tasks) + len(DEVICES)}

    # Both tables are moved in place only once both are written.
    partials = []
    try:
        for device in DEVICES:
            check = {"stored_over_ac_minus_one": {key: float(value) for key, value in deviations[device].items()},
                     "frequency_hz": CHECK_FREQUENCY, "corner": "tt", "temp": 27, "w": 1e-6, "l": 0.13e-6,
                     "vsb": 0.0}
            extra = {"ngspice": version, "pdk_root": str(kit.parents[2]), "build": timing, "capacitance_check": check}
            partials.append(write_partial(folder / f"{device}.npz", grid.corners, grid.axes(), tables[device],
                                          metadata(device, extra)))
    except BaseException:
        for partial in partials:
            partial.unlink(missing_ok=True)
        raise
    for partial in partials:
        os.replace(partial, partial.with_suffix(""))
    print(f"lut: wrote {' and '.join(device + '.npz' for device in DEVICES)} in {folder}, {wall:.1f} s wall, "
          f"{core_seconds:.1f} ngspice core-seconds, {jobs} workers on {timing['cores']} cores", file=log)
    return timing


# SLICE FOR UNIT TESTS
SLICE = {"corner": ("tt", "ss"), "temp": (27.0, 125.0), "l": (0.13e-6, 0.18e-6), "w": (0.3e-6, 1.0e-6),
         "vsb": (0.0, 0.3)}
SLICE_SWEEP_STRIDE = 6  # every sixth VGS and VDS point, 0 to 1.32 V by 0.12 V


def write_slice(source, target):
    table = Table.load(source)
    picks = []
    for name, values in SLICE.items():
        axis = table.corners if name == "corner" else table.axes[name]
        found = [index for value in values for index, known in enumerate(axis)
                 if (known == value if name == "corner" else math.isclose(known, value, rel_tol=1e-9))]
        if len(found) != len(values):
            raise BuildError(f"{source}: axis {name} lacks a point of {values}")
        picks.append(found)
    for name in ("vgs", "vds"):
        picks.append(list(range(0, len(table.axes[name]), SLICE_SWEEP_STRIDE)))

    meta = dict(table.meta)
    meta["generator"] = f"{GENERATOR} slice {source} {target}"
    meta["sliced_from"] = {"generator": table.meta.get("generator"), "build": table.meta.get("build")}
    arrays = {name: table.arrays[name][np.ix_(*picks)] for name in QUANTITIES}
    axes = {name: table.axes[name][pick] for name, pick in zip(AXES, picks[1:])}
    partial = write_partial(target, [table.corners[index] for index in picks[0]], axes, arrays, meta, compressed=True)
    os.replace(partial, target)


# TABLE AGAINST DIRECT OPERATING POINTS
REGIONS = (("subthreshold", -math.inf, -0.1), ("moderate", -0.1, 0.1), ("strong", 0.1, math.inf))  # VGS - vth (V)
COMPARED = ("id", "gm", "gds", "cgg", "cgd", "cdd")


def region(overdrive):
    for name, low, high in REGIONS:
        if low <= overdrive < high:
            return name
    raise BuildError(f"overdrive {overdrive} falls in no region")


def sample_points(table, count, seed):
    """Points drawn evenly in every axis, L and W on a log scale, VDS from its second grid point on."""
    random = np.random.default_rng(seed)
    axes = table.axes
    points = []
    for _ in range(count):
        points.append({
            "corner": table.corners[random.integers(len(table.corners))],
            "temp": random.uniform(axes["temp"][0], axes["temp"][-1]),
            "l": math.exp(random.uniform(math.log(axes["l"][0]), math.log(axes["l"][-1]))),
            "w": math.exp(random.uniform(math.log(axes["w"][0]), math.log(axes["w"][-1]))),
            "vsb": random.uniform(axes["vsb"][0], axes["vsb"][-1]),
            "vgs": random.uniform(axes["vgs"][0], axes["vgs"][-1]),
            "vds": random.uniform(axes["vds"][1], axes["vds"][-1]),
        })
    return points


def summarize(rows):
    """Count, median of the magnitude and the error of largest magnitude, by device, region and quantity."""
    groups = {}
    for row in rows:
        groups.setdefault((row["device"], row["region"], row["quantity"]), []).append(row["error"])
    summary = {}
    for key, errors in groups.items():
        errors = np.array(errors)
        summary[key] = (len(errors), float(np.median(np.abs(errors))), float(errors[np.argmax(np.abs(errors))]))
    return summary


def compare(folder, count, seed, jobs=None, log=sys.stderr):
    folder = Path(folder)
    jobs = check_jobs(jobs)
    runs = folder / "compare"
    shutil.rmtree(runs, ignore_errors=True)
    tasks = []
    for device in DEVICES:
        table = Table.load(folder / f"{device}.npz")
        tasks += [(device, table, number, point) for number, point in enumerate(sample_points(table, count, seed))]

    def task(device, table, number, point):
        direct = operating_point(device, point["corner"], point["temp"], point["l"], point["w"], point["vsb"],
                                 point["vgs"], point["vds"], runs / f"{device}_{number}")
        looked_up = table.evaluate(COMPARED, **point)
        where = region(point["vgs"] - direct["vth"])
        return [{"device": device, "region": where, "quantity": name,
                 "error": looked_up[name] / direct[name] - 1} for name in COMPARED]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = [row for result in pool.map(lambda item: task(*item), tasks) for row in result]
    summary = summarize(rows)
    print(f"lut: {count} points per device, seed {seed}, table against direct ngspice operating points", file=log)
    for (device, where, name), (number, median, worst) in sorted(summary.items()):
        print(f"{device} {where:12} {name:3} {number:4} points, median |error| {median:.2%}, worst {worst:+.2%}",
              file=log)
    return summary


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command = argv[0] if argv[:1] in (["slice"], ["compare"]) else "build"
    parser = argparse.ArgumentParser(prog=GENERATOR if command == "build" else f"{GENERATOR} {command}")
    if command == "slice":
        parser.description = "Write a small slice of a built table"
        parser.add_argument("source", type=Path, help="table file, for example build/lut/sg13_lv_nmos.npz")
        parser.add_argument("target", type=Path)
    else:
        parser.description = ("gm/ID table of sg13_lv_nmos and sg13_lv_pmos" if command == "build"
                              else "Built table against direct ngspice operating points")
        parser.add_argument("folder", type=Path, help="table folder, for example build/lut")
        parser.add_argument("--jobs", type=int, default=None,
                            help=f"ngspice runs at once (default: cores, at most {MAX_JOBS})")
    if command == "compare":
        parser.add_argument("--points", type=int, default=100, help="points per device")
        parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(argv if command == "build" else argv[1:])

    try:
        if command == "slice":
            write_slice(options.source, options.target)
        elif command == "compare":
            compare(options.folder, options.points, options.seed, options.jobs)
        else:
            build(options.folder, jobs=options.jobs)
    except (BuildError, LutError, OSError) as error:
        print(f"lut_build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
