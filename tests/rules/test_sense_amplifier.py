import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from didcam.cells.layout import LAYERS, Drawing, new_layout, write_gds
from didcam.rules.sense_amplifier import CELL, check, main

REPO = Path(__file__).resolve().parents[2]
PITCH = 500  # nm
ALL_LABELS = ("ML", "VREF", "VSS", "VDD")


def ring(drawing, outer, width, gap, layers):
    """A tap ring of four sides, its west side cut at mid-height when gap is set."""
    x1, y1, x2, y2 = outer
    middle = (y1 + y2) // 2
    west = [(x1, y1 + width, x1 + width, middle - 100), (x1, middle + 100, x1 + width, y2 - width)] if gap else \
        [(x1, y1 + width, x1 + width, y2 - width)]
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x2 - width, y1 + width, x2, y2 - width), *west]
    for side in sides:
        for layer, margin in layers:
            drawing.rect(layer, side[0] - margin, side[1] - margin, side[2] + margin, side[3] + margin)


def draw_sense(layout, name=CELL, pitch=PITCH, west=(PITCH,), east=(PITCH,), dummy_tied=True, ptap_gap=False,
               ntap_gap=False, ptap_contacts=True, ntap_contacts=True, finger_contacts=True, labels=ALL_LABELS,
               finger_shift=0, stray_nmos=False, spare_loop=None):
    """Four input fingers (ML, VREF, VREF, ML) in one row with a dummy west and east of them, a ptap ring around
    them, a pMOS in an ntap ring above. west and east list the distances of the dummies from their end finger, all
    lengths in nm. spare_loop draws an empty ptap loop to the south-west or north-east."""
    drawing = Drawing(layout, name)

    # INPUT ROW
    fingers = [1500 + index * pitch for index in range(4)]
    fingers[-1] += finger_shift
    drawing.rect("activ", 400, 1000, 4600, 1500)
    for index, x in enumerate(fingers):
        top = 2500 if index in (0, 3) else 2000
        drawing.rect("gatpoly", x - 65, 800, x + 65, top)
        if finger_contacts:
            drawing.contact(x, top - 100)
    drawing.rect("metal1", fingers[0] - 150, 2250, fingers[3] + 150, 2550)
    drawing.rect("metal1", fingers[1] - 150, 1750, fingers[2] + 150, 2050)

    # DUMMIES, their poly reaching the VSS strap
    for distances, end, sign in ((west, fingers[0], -1), (east, fingers[3], 1)):
        for distance in distances:
            x = end + sign * distance
            drawing.rect("gatpoly", x - 65, 500, x + 65, 1700)
            if dummy_tied:
                drawing.contact(x, 650)
    if stray_nmos:
        drawing.rect("activ", 5500, 1000, 6000, 1500)
        drawing.rect("gatpoly", 5685, 800, 5815, 1700)

    # PTAP RING AND VSS
    ring(drawing, (0, 0, 5000, 3000), 300, ptap_gap, [("activ", 0), ("psd", 50)])
    drawing.rect("metal1", 0, 0, 5000, 800)
    if spare_loop:
        x, y = {"south-west": (-1500, -2000), "north-east": (5500, 7000)}[spare_loop]
        ring(drawing, (x, y, x + 1000, y + 1000), 300, False, [("activ", 0), ("psd", 50)])
    if ptap_contacts:
        for x in (1000, 2500, 4000):
            drawing.contact(x, 150)

    # PMOS IN AN NTAP RING AND VDD
    drawing.rect("nwell", 0, 3300, 5000, 6300)
    drawing.rect("activ", 1500, 4500, 3000, 5000)
    drawing.rect("psd", 1400, 4400, 3100, 5100)
    drawing.rect("gatpoly", 2185, 4300, 2315, 5200)
    ring(drawing, (300, 3600, 4700, 6000), 300, ntap_gap, [("activ", 0)])
    drawing.rect("metal1", 0, 5600, 5000, 6300)
    if ntap_contacts:
        for x in (1000, 2500, 4000):
            drawing.contact(x, 5850)

    # LABELS
    spots = {"ML": (fingers[0], 2400), "VREF": (fingers[1] + pitch // 2, 1850), "VSS": (2500, 400),
             "VDD": (2500, 6150)}
    for label in labels:
        x, y = spots[label]
        drawing.pin("metal1", label, x - 50, y - 50, x + 50, y + 50)
    return drawing.cell


def write(tmp_path, **options):
    layout = new_layout()
    draw_sense(layout, **options)
    path = tmp_path / "ml_sense.gds"
    write_gds(layout, CELL, path)
    return path


def write_with_label(tmp_path, text, x, y):
    """The good cell with one more Metal1 label."""
    layout = new_layout()
    sense = draw_sense(layout)
    sense.shapes(layout.layer(*LAYERS["metal1_text"])).insert(db.Text(text, db.Trans(db.Vector(x, y))))
    path = tmp_path / "ml_sense.gds"
    write_gds(layout, CELL, path)
    return path


def findings(path):
    named, lines, count = check(path)
    assert count == len(lines)
    return lines


def only_finding(path):
    lines = findings(path)
    assert len(lines) == 1, lines
    return lines[0]


# PASSING CELLS
def test_good_cell_passes(tmp_path):
    path = write(tmp_path)
    assert check(path) == (1, [f"{path}: ml_sense as the top cell: rings and dummies in place"], 0)


@pytest.mark.parametrize("pitch", [PITCH, PITCH + 5])
def test_dummies_at_the_fingers_pitch_pass(tmp_path, pitch):
    assert check(write(tmp_path, pitch=pitch, west=(pitch,), east=(pitch,)))[2] == 0


@pytest.mark.parametrize("side", ["south-west", "north-east"])
def test_empty_ptap_loop_beside_the_ring_passes(tmp_path, side):
    assert check(write(tmp_path, spare_loop=side))[2] == 0


def test_two_instances_are_named_and_pass(tmp_path):
    layout = new_layout()
    sense = draw_sense(layout)
    parent = Drawing(layout, "sense_row")
    parent.place(sense, 0, 0)
    parent.place(sense, 12000, 4340, mirror_x=True)
    path = tmp_path / "sense_row.gds"
    write_gds(layout, "sense_row", path)
    assert check(path) == (2, [f"{path}: ml_sense at (0.0, 0.0) um in sense_row: rings and dummies in place",
                               f"{path}: ml_sense at (12.0, 4.34) um in sense_row (mirrored about x): "
                               "rings and dummies in place"], 0)


# RINGS
def test_gap_in_ptap_ring_fails(tmp_path):
    path = write(tmp_path, ptap_gap=True)
    assert only_finding(path) == (f"{path}: ml_sense as the top cell: ptap ring open or missing: the ptap "
                                  "(Activ with pSD outside NWell) forms no closed loop")


def test_gap_in_ntap_ring_fails(tmp_path):
    path = write(tmp_path, ntap_gap=True)
    assert only_finding(path).endswith("ntap ring open or missing: the ntap (Activ inside NWell without pSD) "
                                       "forms no closed loop")


def test_nmos_outside_the_ptap_ring_fails(tmp_path):
    path = write(tmp_path, stray_nmos=True)
    assert only_finding(path).endswith("no closed loop of ptap (Activ with pSD outside NWell) encloses every nMOS "
                                       "gate, 1 of 7 lie outside the best one, the first at (5.75, 1.25) um")


@pytest.mark.parametrize("side", ["south-west", "north-east"])
def test_nmos_outside_the_ptap_ring_fails_beside_an_empty_loop(tmp_path, side):
    assert only_finding(write(tmp_path, stray_nmos=True, spare_loop=side)).endswith("1 of 7 lie outside the best one, "
                                                                                    "the first at (5.75, 1.25) um")


@pytest.mark.parametrize("option, message", [
    ("ptap_contacts", "ptap ring not joined to VSS: it is on an unlabelled net"),
    ("ntap_contacts", "ntap ring not joined to VDD: it is on an unlabelled net"),
])
def test_ring_not_joined_to_its_supply_fails(tmp_path, option, message):
    assert only_finding(write(tmp_path, **{option: False})).endswith(message)


# DUMMIES
@pytest.mark.parametrize("side, message", [
    ("west", "no dummy gate at the west end of the input pair: none at the fingers' pitch of 0.5 um from the end "
             "finger at x = 1.5 um, the row holds no gate on that side"),
    ("east", "no dummy gate at the east end of the input pair: none at the fingers' pitch of 0.5 um from the end "
             "finger at x = 3.0 um, the row holds no gate on that side"),
])
def test_missing_dummy_fails(tmp_path, side, message):
    assert only_finding(write(tmp_path, **{side: ()})).endswith(message)


@pytest.mark.parametrize("side", ["west", "east"])
@pytest.mark.parametrize("distance", [PITCH + 5, PITCH - 5])
def test_dummy_one_grid_step_off_the_pitch_fails(tmp_path, side, distance):
    finding = only_finding(write(tmp_path, **{side: (distance,)}))
    assert f"no dummy gate at the {side} end of the input pair" in finding
    assert finding.endswith(f"the nearest gate on that side is {distance / 1000!r} um from it")


@pytest.mark.parametrize("side", ["west", "east"])
def test_nearest_gate_past_a_missing_dummy_is_named(tmp_path, side):
    finding = only_finding(write(tmp_path, **{side: (PITCH + 5, PITCH + 305)}))
    assert finding.endswith("the nearest gate on that side is 0.505 um from it")


def test_dummy_not_tied_off_fails(tmp_path):
    lines = findings(write(tmp_path, dummy_tied=False))
    assert [line.split(": ", 2)[2] for line in lines] == [
        f"{side} dummy at x = {x} um not tied to VSS: its gate is on an unlabelled net"
        for side, x in (("west", 1.0), ("east", 3.5))]


# WHAT THE RULE CANNOT DECIDE
def test_fingers_off_one_pitch_fail(tmp_path):
    assert only_finding(write(tmp_path, finger_shift=5)).endswith(
        "input fingers are not at one pitch (centres at x = 1.5, 2.0, 2.5, 3.005 um)")


@pytest.mark.parametrize("label", ALL_LABELS)
def test_missing_label_fails(tmp_path, label):
    lines = findings(write(tmp_path, labels=[name for name in ALL_LABELS if name != label]))
    assert lines[0].endswith(f"no label {label} on the metal text or pin layers")


def test_label_on_no_metal_fails(tmp_path):
    path = write_with_label(tmp_path, "VSS", 2500, 1200)
    assert only_finding(path).endswith("label VSS at (2.5, 1.2) um lies on no Metal1")


def test_two_labels_on_one_net_fail(tmp_path):
    path = write_with_label(tmp_path, "VDD", 4000, 400)
    assert only_finding(path).endswith("labels VDD and VSS are on one net")


def test_no_input_pair_fails(tmp_path):
    assert only_finding(write(tmp_path, finger_contacts=False)).endswith("no input pair found: no gate on ML or VREF")


def test_bad_instance_in_a_parent_is_named(tmp_path):
    layout = new_layout()
    sense = draw_sense(layout, east=())
    parent = Drawing(layout, "sense_row")
    parent.place(sense, 12000, 4340)
    path = tmp_path / "sense_row.gds"
    write_gds(layout, "sense_row", path)
    assert only_finding(path).startswith(f"{path}: ml_sense at (12.0, 4.34) um in sense_row: no dummy gate at the "
                                         "east end")


# FILES
def test_gds_without_the_cell_fails(tmp_path):
    layout = new_layout()
    draw_sense(layout, name="ml_precharge")
    path = tmp_path / "ml_precharge.gds"
    write_gds(layout, "ml_precharge", path)
    assert check(path) == (0, [f"{path}: holds no cell named ml_sense"], 1)


def test_missing_gds_fails(tmp_path):
    path = tmp_path / "absent.gds"
    assert check(path) == (0, [f"{path}: no such GDS"], 1)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "ml_sense.gds"
    path.write_text("ml_sense is drawn here\n")
    assert check(path) == (0, [f"{path}: not a GDS file (it does not begin with a GDS header record)"], 1)


def test_truncated_gds_fails(tmp_path):
    path = write(tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    named, lines, count = check(path)
    assert (named, count) == (0, 1) and lines[0].startswith(f"{path}: unreadable GDS (")


# COMMAND LINE
def run(*paths):
    return subprocess.run([sys.executable, "-m", "didcam.rules.sense_amplifier", *map(str, paths)], cwd=REPO,
                          capture_output=True, text=True, timeout=60)


def test_command_line_passes_good_cell(tmp_path):
    done = run(write(tmp_path))
    assert done.returncode == 0 and done.stderr == ""
    assert done.stdout.splitlines()[-1] == "0 findings in 1 instance of ml_sense in 1 GDS"


def test_command_line_fails_on_any_bad_gds(tmp_path):
    good = write(tmp_path)
    done = run(good, tmp_path / "absent.gds")
    assert done.returncode == 1
    assert done.stdout.splitlines() == [f"{good}: ml_sense as the top cell: rings and dummies in place",
                                        f"{tmp_path / 'absent.gds'}: no such GDS",
                                        "1 finding in 1 instance of ml_sense in 2 GDS"]


def test_command_line_counts_every_finding(tmp_path, capsys):
    assert main([str(write(tmp_path, west=(), east=()))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and lines[-1] == "2 findings in 1 instance of ml_sense in 1 GDS"


def test_command_line_needs_a_gds():
    assert run().returncode == 2
