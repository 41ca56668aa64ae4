import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from didcam.cells.tcam_store import schematic
from didcam.measure import snm_check
from didcam.measure.snm import COLUMNS, SnmError, curve, hold_snm

REPO = Path(__file__).resolve().parents[2]
DECK = REPO / "benches" / "butterfly.sp"
POST = REPO / "benches" / "butterfly_post.py"
KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^hold_snm_mv = (\S+)$")


def inverter(corners, start=0.0, end=1.0, points=1001):
    """A piecewise-linear transfer curve through the (input, output) corners, swept from start to end."""
    inputs, outputs = zip(*corners)
    forced = np.union1d(np.linspace(start, end, points), [x for x in inputs if start <= x <= end])
    return curve(forced, np.interp(forced, inputs, outputs))


def step(threshold, high=1.0, low=0.0, width=1e-6, start=0.0, end=1.0, points=1001):
    corners = [(0, high), (threshold - width / 2, high), (threshold + width / 2, low), (1, low)]
    return inverter(corners, start, end, points)


def write_butterfly(path, forward, reverse, vdd):
    assert len(forward.forced) == len(reverse.forced)
    rows = [" ".join(f"{value:.8e}" for value in (x, y, xr, yr, x, vdd))
            for x, y, xr, yr in zip(forward.forced, forward.read, reverse.forced, reverse.read)]
    path.write_text(" ".join(COLUMNS) + "\n" + "\n".join(rows) + "\n")
    return path


def run_post(folder, vdd=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(POST)], cwd=REPO, env=environment, capture_output=True, text=True)


def figure(done):
    lines = done.stdout.strip().split("\n")
    assert done.returncode == 0, done.stderr
    assert len(lines) == 1 and FIGURE.match(lines[0]), done.stdout
    return float(FIGURE.match(lines[0])[1])


def assert_no_figure(done):
    assert done.returncode != 0
    assert "=" not in done.stdout


# GEOMETRIC SEARCH

def test_steps():
    # Ideal inverters switching at 0.4 (forward) and 0.5 (reverse) with VDD = 1. The lobe with O1
    # low is the rectangle 0 < O1 < 0.4, 0.5 < O1B < 1, so its square is min(0.4, 0.5) = 0.4. The
    # other lobe is 0.4 < O1 < 1, 0 < O1B < 0.5, with the square min(0.6, 0.5) = 0.5.
    margin = hold_snm(step(0.4), step(0.5), 1.0)
    assert margin.o1_low == pytest.approx(0.4, abs=1e-5)
    assert margin.o1_high == pytest.approx(0.5, abs=1e-5)
    assert margin.minimum == pytest.approx(0.4, abs=1e-5)


@pytest.mark.parametrize("forward, reverse, lobes", [(0.4, 0.5, (0.4, 0.5)), (0.5, 0.4, (0.5, 0.4))])
def test_unequal_lobes_in_both_orders(forward, reverse, lobes):
    # Swapping the curves mirrors the butterfly about O1 = O1B, so the lobes trade places
    margin = hold_snm(step(forward), step(reverse), 1.0)
    assert (margin.o1_low, margin.o1_high) == pytest.approx(lobes, abs=1e-5)
    assert margin.minimum == pytest.approx(0.4, abs=1e-5)


def test_piecewise_linear():
    # Both inverters give 1 below 0.3 and 0 above 0.7, with the slope -2.5 between (VDD = 1). In the
    # lobe with O1 low, the bottom-left corner lies on the reverse curve and the top-right corner on
    # the forward one. From the knee (0, 0.7), the square reaches the knee (0.3, 1) of the forward
    # curve, so s = 0.3. From a corner (0, y) with y > 0.7, s = 1 - y < 0.3. From a corner on the
    # slope, ((0.7 - y) / 0.4, y) with 0.5 < y < 0.7, the top-right corner meets the slope where
    # y + s = (0.7 - x - s) / 0.4, which gives s = 1.5 y - 0.75 < 0.3. The butterfly is symmetric,
    # so both lobes hold 0.3, the same as VIL - VOL and VOH - VIH.
    gate = inverter([(0, 1), (0.3, 1), (0.7, 0), (1, 0)])
    margin = hold_snm(gate, gate, 1.0)
    assert margin.o1_low == pytest.approx(0.3, abs=1e-6)
    assert margin.o1_high == pytest.approx(0.3, abs=1e-6)


def test_monostable_fails():
    # The reverse inverter never pulls O1 below 0.7, so the curves cross once, at O1B = 0.1
    forward = step(0.5, low=0.1)
    reverse = step(0.5, high=0.8, low=0.7)
    with pytest.raises(SnmError, match="no metastable crossing"):
        hold_snm(forward, reverse, 1.0)
    with pytest.raises(SnmError, match="no metastable crossing"):
        hold_snm(reverse, forward, 1.0)


@pytest.mark.parametrize("height, fails", [(1.5e-4, False), (0.9e-4, True)])
def test_thin_lobe_against_the_dead_band(height, fails):
    # The reverse curve drops from 0.8 at O1B = height, so the lobe with O1 high is that tall
    forward = step(0.5, points=10001)
    reverse = step(height, high=0.8, points=10001)
    if fails:
        with pytest.raises(SnmError, match="no metastable crossing"):
            hold_snm(forward, reverse, 1.0)
    else:
        assert hold_snm(forward, reverse, 1.0).o1_high == pytest.approx(height, abs=2e-6)


@pytest.mark.parametrize("start, end, fails", [
    (0, 1 - 0.5e-4, False),
    (0, 1 - 2e-4, True),
    (0.5e-4, 1, False),
    (2e-4, 1, True),
])
def test_span(start, end, fails):
    forward = step(0.5, start=start, end=end)
    if fails:
        with pytest.raises(SnmError, match="sweep runs from"):
            hold_snm(forward, step(0.5), 1.0)
    else:
        assert hold_snm(forward, step(0.5), 1.0).minimum == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("peak, fails", [(1.099, False), (1.101, True)])
def test_read_voltage_past_the_rails(peak, fails):
    forward = inverter([(0, peak), (0.45, peak), (0.55, 0), (1, 0)])
    if fails:
        with pytest.raises(SnmError, match="leaves the rails"):
            hold_snm(forward, step(0.5), 1.0)
    else:
        assert hold_snm(forward, step(0.5), 1.0).minimum > 0.4


def test_bad_curves():
    with pytest.raises(SnmError, match="not finite"):
        curve([0, 0.5, 1], [1, math.nan, 0])
    with pytest.raises(SnmError, match="does not rise"):
        curve([0, 0.5, 0.5, 1], [1, 1, 0, 0])
    with pytest.raises(SnmError, match="too few"):
        curve([0, 1], [1, 0])


# POST SCRIPT

def test_post_prints_the_smaller_lobe(tmp_path):
    write_butterfly(tmp_path / "butterfly.txt", step(0.5), step(0.4), 1.0)
    assert figure(run_post(tmp_path, 1.0)) == pytest.approx(400, abs=0.02)


def test_post_missing_file(tmp_path):
    assert_no_figure(run_post(tmp_path, 1.0))


def test_post_without_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert_no_figure(subprocess.run([sys.executable, str(POST)], cwd=REPO, env=environment,
                                    capture_output=True, text=True))


def test_post_empty_file(tmp_path):
    (tmp_path / "butterfly.txt").write_text("")
    assert_no_figure(run_post(tmp_path, 1.0))


@pytest.mark.parametrize("text", [
    "garbage\n",
    " ".join(COLUMNS) + "\n",
    " ".join(COLUMNS) + "\n0 1 0 1 0\n0.5 0.5 0.5 0.5 0.5\n1 0 1 0 1\n",
    " ".join(COLUMNS) + "\n0 1 0 1 0 1\n0.5 x 0.5 0.5 0.5 1\n1 0 1 0 1 1\n",
    " ".join(COLUMNS) + "\n0 1 0 1 0 1\n0.5 nan 0.5 0.5 0.5 1\n1 0 1 0 1 1\n",
    " ".join(COLUMNS) + "\n0 1 0 1 0 1\n0.5 0.5 0.5 0.5 0.5 1.1\n1 0 1 0 1 1\n",
    " ".join(COLUMNS[2:4] + COLUMNS[:2] + COLUMNS[4:]) + "\n0 1 0 1 0 1\n0.5 0.5 0.5 0.5 0.5 1\n1 0 1 0 1 1\n",
])
def test_post_garbled_file(tmp_path, text):
    (tmp_path / "butterfly.txt").write_text(text)
    assert_no_figure(run_post(tmp_path, 1.0))


def test_post_monostable(tmp_path):
    write_butterfly(tmp_path / "butterfly.txt", step(0.5, low=0.1), step(0.5, high=0.8, low=0.7), 1.0)
    assert_no_figure(run_post(tmp_path, 1.0))


@pytest.mark.parametrize("corner_vdd, fails", [(1.0009, False), (1.0011, True)])
def test_post_supply_against_corner(tmp_path, corner_vdd, fails):
    write_butterfly(tmp_path / "butterfly.txt", step(0.5), step(0.4), 1.0)
    done = run_post(tmp_path, corner_vdd)
    if fails:
        assert_no_figure(done)
    else:
        assert figure(done) == pytest.approx(400, abs=0.02)


# ROTATED AXES

def rotated(lobe_low, lobe_high, points=2001):
    """v1 - v2 along u with the given squares, a tail past each stable point, and v2 = 0."""
    u = np.linspace(-1, 1, points)
    difference = np.interp(u, [-1, -0.9, -0.5, 0, 0.5, 0.9, 1],
                           [-0.01, 0, lobe_low * math.sqrt(2), 0, -lobe_high * math.sqrt(2), 0, 0.01])
    return difference, np.zeros_like(u)


@pytest.mark.parametrize("low, high", [(0.3, 0.4), (0.4, 0.3)])
def test_rotated_lobes_in_both_orders(low, high):
    assert snm_check.lobes(*rotated(low, high)) == pytest.approx((low, high), abs=1e-9)


@pytest.mark.parametrize("height, fails", [(1.5e-4, False), (0.9e-4, True)])
def test_rotated_thin_lobe_against_the_dead_band(height, fails):
    if fails:
        with pytest.raises(snm_check.CheckError, match="0 metastable"):
            snm_check.lobes(*rotated(0.3, height / math.sqrt(2)))
    else:
        assert snm_check.lobes(*rotated(0.3, height / math.sqrt(2)))[1] == pytest.approx(height / math.sqrt(2))


def test_rotated_monostable_fails():
    u = np.linspace(-1, 1, 2001)
    with pytest.raises(snm_check.CheckError, match="0 metastable"):
        snm_check.lobes(u - 0.3, np.zeros_like(u))


def test_rotated_two_crossings_fail():
    u = np.linspace(-1, 1, 2001)
    with pytest.raises(snm_check.CheckError, match="2 metastable"):
        snm_check.lobes(np.sin(2 * math.pi * u), np.zeros_like(u))


@pytest.mark.parametrize("text", ["", "garbage\n", "0 1 0\n1 0 1\n", "0 1 0 1\n0.5 nan 0.5 1\n1 0 1 0\n"])
def test_rotated_result_garbled(tmp_path, text):
    (tmp_path / "seevinck.txt").write_text(text)
    with pytest.raises(snm_check.CheckError):
        snm_check.read_result(tmp_path / "seevinck.txt")


def test_check_unknown_corner(tmp_path):
    done = subprocess.run([sys.executable, "-m", "didcam.measure.snm_check", "--corner", "xx", "--vdd", "1.08",
                           "--temp", "27", "--folder", str(tmp_path)], cwd=REPO, capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout


def test_check_without_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    done = subprocess.run([sys.executable, "-m", "didcam.measure.snm_check", "--corner", "tt", "--vdd", "1.08",
                           "--temp", "27", "--folder", str(tmp_path / "run")], cwd=REPO, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout


# NGSPICE

def run_butterfly(folder, corner, vdd, temp):
    """benches/butterfly.sp with what signoff supplies: models, temperature, vdd and the cell."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    title, *body = DECK.read_text().split("\n")
    header = [title, f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp}", f".param vdd={vdd}"]
    (folder / "butterfly_run.sp").write_text("\n".join(header + [schematic().subckt()] + body))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "butterfly_run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*(error|fatal)\b", log), log
    assert "Doing analysis at TEMP" in log
    return figure(run_post(folder, vdd))


@pytest.mark.ngspice
def test_two_methods_agree(tmp_path):
    butterfly = run_butterfly(tmp_path / "butterfly", "tt", 1.08, 27)
    done = subprocess.run([sys.executable, "-m", "didcam.measure.snm_check", "--corner", "tt", "--vdd", "1.08",
                           "--temp", "27", "--folder", str(tmp_path / "seevinck")], cwd=REPO,
                          capture_output=True, text=True, timeout=600)
    seevinck = figure(done)
    assert 0 < seevinck < 1080 / 2
    assert butterfly == pytest.approx(seevinck, rel=0.05)


@pytest.mark.ngspice
def test_check_fails_when_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(snm_check, "deck", lambda corner, vdd, temp: "* broken\nxbad 1 2 nosuchcell\n.end\n")
    with pytest.raises(snm_check.CheckError, match="ngspice failed"):
        snm_check.run("tt", 1.08, 27, tmp_path)
