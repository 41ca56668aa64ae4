import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from conftest import ngspice_output

from didcam.array import wiring
from didcam.measure import cml_measure
from didcam.measure.cml_measure import CapacitanceError

REPO = Path(__file__).resolve().parents[2]
ROW = "tcam_row16"
CONFIG = "signoff/tcam.toml"
GDS = REPO / "build" / "gds" / f"{ROW}.gds"
EXTRACTED = REPO / "build" / "extracted" / f"{ROW}.spice"
SIZING = REPO / "build" / "tcam_16x16" / "sizing.json"
PRECHARGE = REPO / "build" / "schematic" / "ml_precharge.spice"
SENSE = REPO / "build" / "schematic" / "ml_sense.spice"
CONDITION = "tt_27C_1.20V"
CORNER, TEMP, VDD = "tt", 27, 1.2

# STEP ON ML (s, V)
STEP = 0.1
STEP_START, STEP_STOP = 4.0e-9, 4.02e-9
HOLD = 0.5e-9
END = 6.0e-9

# Stored 0 in every bit and key 0, so SLB2 is at VDD and SL1 at 0
ROW_LEVELS = {"VDD": "vdd", "VSS": "0", "ML": "ml", "WL": "wl", "CFOOT": "0"}
COLUMN_LEVELS = {"SL1": "0", "SLB2": "vdd", "D1": "0", "D1B": "vdd", "D2": "0", "D2B": "vdd"}


# SYNTHETIC RECORDS
def record(charge=3e-15, tau=50e-12, before=0.0, after=0.0, end=END):
    """Time and current of a pulse of the given charge from the step on (t exp(-t / tau), which starts
    at 0), on a DC level that changes linearly across the ramp."""
    time = np.round(np.arange(0.0, end + 1e-15, 5e-12), 15)
    ramp = np.clip((time - STEP_START) / (STEP_STOP - STEP_START), 0.0, 1.0)
    since = np.clip(time - STEP_START, 0.0, None)
    pulse = charge * since / tau ** 2 * np.exp(-since / tau)
    return time, pulse + before + (after - before) * ramp


def measure(time, current, **options):
    return cml_measure.step_capacitance(time, current, STEP_START, STEP_STOP, STEP, HOLD, **options)


def test_pulse_of_known_charge():
    step = measure(*record(charge=3e-15))
    assert step.capacitance == pytest.approx(30e-15, rel=1e-3)


@pytest.mark.parametrize("before, after", [(-1.4e-6, 20e-9), (20e-9, -1.4e-6)])
def test_dc_currents_are_taken_out(before, after):
    step = measure(*record(charge=3e-15, before=before, after=after))
    assert step.capacitance == pytest.approx(30e-15, rel=1e-3)
    assert (step.before, step.after) == pytest.approx((before, after), rel=1e-6)


def test_step_that_never_settles_fails():
    with pytest.raises(CapacitanceError, match="not settled"):
        measure(*record(charge=3e-15, tau=20e-9))


@pytest.mark.parametrize("window", ["before", "after"])
@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_drift_just_past_the_settling_limit(window, share, settled):
    """A full sine period over one DC window moves neither its mean nor the charge, only its spread."""
    charge = 3e-15
    time, current = record(charge=charge)
    amplitude = share * cml_measure.SETTLE_SHARE * charge / (2 * (END - STEP_START))
    first = STEP_START - HOLD if window == "before" else END - HOLD
    inside = (time >= first) & (time <= first + HOLD)
    current[inside] += amplitude * np.sin(2 * math.pi * (time[inside] - first) / HOLD)
    if settled:
        assert measure(time, current).capacitance == pytest.approx(30e-15, rel=1e-3)
    else:
        with pytest.raises(CapacitanceError, match="not settled"):
            measure(time, current)


def test_negative_charge_fails():
    with pytest.raises(CapacitanceError, match="no capacitance"):
        measure(*record(charge=-3e-15))


def test_record_too_short_for_the_windows_fails():
    with pytest.raises(CapacitanceError, match="does not hold"):
        measure(*record(end=STEP_STOP + HOLD / 2))


def test_sparse_dc_window_fails():
    time, current = record()
    coarse = np.round(np.arange(0.0, END + 1e-15, 0.2e-9), 15)
    with pytest.raises(CapacitanceError, match="fewer than 3 samples"):
        measure(coarse, np.interp(coarse, time, current))


def test_read_current_of_a_wrdata_file(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text(" time -i(vml) v(ml)\n 0 1e-6 1.1\n 1e-9 2e-6 1.2\n")
    time, current = cml_measure.read_current(path, "-i(vml)")
    assert list(time) == [0, 1e-9] and list(current) == [1e-6, 2e-6]


@pytest.mark.parametrize("text, name", [
    (None, "-i(vml)"),
    (" time -i(vml)\n 0 1e-6\n 1e-9 garbled\n", "-i(vml)"),
    (" time -i(vml)\n 0 1e-6\n 1e-9\n", "-i(vml)"),
    (" time v(ml)\n 0 1.1\n 1e-9 1.2\n", "-i(vml)"),
    ("", "-i(vml)"),
])
def test_missing_or_garbled_output_fails(tmp_path, text, name):
    path = tmp_path / "step.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CapacitanceError):
        cml_measure.read_current(path, name)


@pytest.mark.parametrize("simulated, predicted, agrees", [
    (1.19, 1.0, True), (1.0, 1.19, True), (1.21, 1.0, False), (1.0, 1.21, False)])
def test_agreement_just_past_the_factor(simulated, predicted, agrees):
    if agrees:
        assert cml_measure.agreement(simulated * 1e-15, predicted * 1e-15) == pytest.approx(1.19)
    else:
        with pytest.raises(CapacitanceError, match="factor of 1.210"):
            cml_measure.agreement(simulated * 1e-15, predicted * 1e-15)


@pytest.mark.parametrize("simulated, predicted", [(0.0, 1e-15), (1e-15, -1e-15), (math.nan, 1e-15), (1e-15, None)])
def test_agreement_refuses_no_capacitance(simulated, predicted):
    with pytest.raises(CapacitanceError, match="not a positive number"):
        cml_measure.agreement(simulated, predicted)


# EXTRACTED ROW
def extracted_row():
    """The extracted row cell, extracted again unless its netlist is newer than its GDS."""
    assert GDS.is_file(), f"{GDS}: no layout of {ROW}; run make"
    if EXTRACTED.is_file() and EXTRACTED.stat().st_mtime > GDS.stat().st_mtime:
        return EXTRACTED
    assert shutil.which("signoff"), "signoff is not on PATH"
    run = subprocess.run(["signoff", "extract", CONFIG, ROW], cwd=REPO, capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, f"signoff extract exited {run.returncode}: {run.stderr.strip() or run.stdout.strip()}"
    assert EXTRACTED.is_file() and EXTRACTED.stat().st_mtime >= GDS.stat().st_mtime, \
        f"signoff extract wrote no {EXTRACTED} newer than {GDS}"
    return EXTRACTED


def subcircuit_ports(path, cell):
    assert path.is_file(), f"{path}: no netlist; run didcam netlist with --leaves"
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    pytest.fail(f"{path}: no .subckt {cell}")


def instance(name, cell, ports, nodes, bits=0):
    """Instance line with each port on its node by name, the bit columns by their line."""
    connected = []
    for port in ports:
        line, _, index = port.rpartition("_")
        if port in nodes:
            connected.append(nodes[port])
        elif line in COLUMN_LEVELS and index.isdigit() and int(index) < bits:
            connected.append(COLUMN_LEVELS[line])
        else:
            pytest.fail(f"{cell}: no level for port {port}")
    return f"{name} {' '.join(connected)} {cell}"


def deck(extracted, bits, k):
    ports, _ = wiring.read_extracted(extracted)
    columns = [port for port in ports if port.rpartition("_")[0] in COLUMN_LEVELS]
    assert len(columns) == len(COLUMN_LEVELS) * bits, f"{extracted}: {len(columns)} column ports, not {bits} bits"
    row = instance("xrow", ROW, ports, ROW_LEVELS, bits)
    precharge = instance("xprecharge", "ml_precharge", subcircuit_ports(PRECHARGE, "ml_precharge"),
                         {"ML": "ml", "PREB": "vdd", "VDD": "vdd", "VSS": "0"})
    sense = instance("xsense", "ml_sense", subcircuit_ports(SENSE, "ml_sense"),
                     {"ML": "ml", "VREF": "vref", "SAE": "0", "MATCH": "match", "VDD": "vdd", "VSS": "0"})
    low = VDD - STEP
    return f"""match-line capacitance of the extracted {ROW} with its precharge and sense cells
.lib cornerMOSlv.lib mos_{CORNER}
.temp {TEMP}
.include {extracted}
.include {PRECHARGE}
.include {SENSE}

* SUPPLY, REFERENCE AND THE WRITE OF STORED 0
vsupply vdd 0 {VDD}
vref vref 0 {k * VDD:.6g}
vwl wl 0 pwl(0 0 0.5n 0 0.55n {VDD} 2n {VDD} 2.05n 0)

* ML STEP
vml ml 0 pwl(0 {low:.6g} {STEP_START:.6g} {low:.6g} {STEP_STOP:.6g} {VDD})

{row}
{precharge}
{sense}

.control
option num_threads=1
* KLU, because Sparse takes four times as long on the rc row, and Gear, because trapezoidal
* steps of 10 ps ring in the source current.
option klu
option method=gear
tran 10p {END:.6g}
set wr_vecnames
set wr_singlescale
wrdata ml_step.txt -i(vml)
.endc
.end
"""


@pytest.mark.ngspice
def test_match_line_capacitance_against_the_extracted_row(tmp_path):
    """The sizer's C_ML at tt, 27 C, 1.2 V within a factor of 1.2 of the charge that a 0.1 V step on
    the ML of the extracted row takes, with the precharge and sense cells on the same node."""
    assert SIZING.is_file(), f"{SIZING}: no sizing report; run didcam size"
    report = json.loads(SIZING.read_text())
    scheme = report["schemes"][report["built_scheme"]]
    typical = scheme["conditions"][CONDITION]
    predicted, i_on = typical["c_ml"], typical["i_on"]

    extracted = extracted_row()
    ngspice_output(tmp_path, deck(extracted, report["spec"]["bits"], scheme["sizes"]["k"]), "ml_step.sp")
    time, current = cml_measure.read_current(tmp_path / "ml_step.txt", "-i(vml)")
    step = cml_measure.step_capacitance(time, current, STEP_START, STEP_STOP, STEP, HOLD)

    figures = (f"simulated C_ML {1e15 * step.capacitance:.2f} fF, sizer {1e15 * predicted:.2f} fF at {CONDITION}, "
               f"simulated/sizer {step.capacitance / predicted:.3f} (sizing report wiring: "
               f"{report['sources'].get('wiring', 'none named')})")
    assert abs(step.after) < 0.01 * i_on, f"{1e9 * step.after:.1f} nA into ML at VDD: a stack conducts; {figures}"
    try:
        cml_measure.agreement(step.capacitance, predicted)
    except CapacitanceError as error:
        pytest.fail(f"{error}; {figures}")
