import math
from pathlib import Path

import pytest
from conftest import ngspice_output

from didcam.cells import sl_driver, tcam_bit, tcam_ctrl
from didcam.cells.schematic import NMOS
from didcam.size import periphery, sizer
from didcam.size.spec import load

REPO = Path(__file__).resolve().parents[2]
CG_N = 1.2e-15  # F per um of gate, made-up round figures for the hand calculations
CG_P = 1.5e-15
CD_N = 0.4e-15


class FlatDevices:
    """Capacitances proportional to W alone, so the rules can be worked by hand."""

    def cgg(self, model, condition, w, l, vgs, vds):
        return (CG_N if model == NMOS else CG_P) * w * max(l / 0.13, 1.0)

    def cdd(self, model, condition, w, l, vgs, vds):
        return CD_N * w


# Per-bit wiring of the bit array, round figures for the hand calculations
WIRING = sizer.Wiring(ml=1.2e-15, search_line=1.0e-15, foot=0.7e-15, word_line=2.0e-15, data_line=1.3e-15,
                      search_to_ml=0.12e-15, row="made-up")


@pytest.fixture
def spec():
    return load(REPO / "specs" / "tcam_16x16.toml")


def test_driver_is_sized_for_a_fanout_of_four(spec):
    condition = periphery.typical(spec)
    load_f = 60e-15
    per_um = CG_N + 2 * CG_P  # 4.2 fF for 1 um of nMOS and 2 um of pMOS
    n_w, p_w = periphery.driver(FlatDevices(), condition, load_f)
    assert n_w == 3.6  # 60 / (4 x 4.2) = 3.571, rounded up to the 0.05 um grid
    assert p_w == 7.2
    assert n_w >= load_f / (4 * per_um) > n_w - 0.05
    assert periphery.driver(FlatDevices(), condition, 1e-16) == (0.15, 0.3)  # the minimum width


def test_predriver_of_a_nand_doubles_its_nmos(spec):
    condition = periphery.typical(spec)
    # It drives 1.0 / 2.0 um, 1.2 + 3.0 = 4.2 fF. One um of the NAND's unit input is 2 x 1.2 + 2 x 1.5 =
    # 5.4 fF, so the unit is 4.2 / (4 x 5.4) = 0.19 um, 0.2 on the grid, and the NAND has 0.4 um of each.
    assert periphery.predriver(FlatDevices(), condition, 1.0, 2.0, series=2) == (0.4, 0.4)
    # As an inverter: 4.2 / (4 x 4.2) = 0.25 um of nMOS and twice that of pMOS
    assert periphery.predriver(FlatDevices(), condition, 1.0, 2.0) == (0.25, 0.5)


def test_gate_of_two_in_series_takes_the_inverters_input(spec):
    # A gate is sized to the same input capacitance as the inverter for the same load, with the
    # devices of each series stack twice as wide as a single one of the inverter's unit.
    condition = periphery.typical(spec)
    n_w, p_w = periphery.driver(FlatDevices(), condition, 60e-15)
    assert (n_w, p_w) == (3.6, 7.2)
    n_gate, p_gate = periphery.gate(FlatDevices(), condition, 60e-15, n_series=2, p_series=2)
    assert p_gate == pytest.approx(2 * n_gate, abs=periphery.GRID)
    inverter = periphery.input_capacitance(FlatDevices(), condition, n_w, p_w)
    assert periphery.input_capacitance(FlatDevices(), condition, n_gate, p_gate) == pytest.approx(inverter, rel=0.03)
    n_single, _ = periphery.gate(FlatDevices(), condition, 60e-15, n_series=2, p_series=1)
    assert n_single > n_gate


def test_gate_load_of_the_search_enable_by_hand(spec):
    """SE reaches the key-latch NOR (NKON2 and PKON2), the enable pMOS of both key latches (PK1TE and
    PK2TE) and one input of each search-line NAND (NS1N1, PS1N1, NS2N1 and PS2N1): 0.15 + 2 x 0.45 um of
    nMOS and 0.3 + 2 x 0.15 + 2 x 0.45 um of pMOS, so 1.2 x 1.05 + 1.5 x 1.5 = 3.51 fF."""
    condition = periphery.typical(spec)
    params = dict(sl_driver.SIZES)
    assert periphery.gate_load(FlatDevices(), condition, sl_driver, params, "SE") == pytest.approx(3.51e-15, rel=1e-9)
    # 0.45 um more of each NAND nMOS adds 2 x 1.2 x 0.45 = 1.08 fF
    params["nand_n_w"] = 0.9
    assert periphery.gate_load(FlatDevices(), condition, sl_driver, params, "SE") == pytest.approx(4.59e-15, rel=1e-9)


def test_loads_by_hand(spec):
    sizes = sizer.Sizes(w_search=0.15, w_access=0.15, w_precharge=0.8, w_pair=1.0, l_pair=0.13)

    class Comparator:
        def sae_capacitance(self, w, l):
            return 3.64e-15

    found = periphery.loads(spec, FlatDevices(), sizes, Comparator(), WIRING)
    bit_height = tcam_bit.HEIGHT / 1000
    # 16 x (1.2 x 0.15 + 1.0) = 18.9 fF, and the same per stack on the replica's own line
    assert found["search_line"] == pytest.approx(18.88e-15, rel=1e-9, abs=0)
    assert found["replica_search_line"] == pytest.approx(periphery.REPLICA_STACKS * 1.18e-15, rel=1e-9, abs=0)
    # 16 x (4 x 1.2 x 0.15 + 2.0) = 43.5 fF and 16 x (0.4 x 0.15 + 1.3) = 21.8 fF
    assert found["word_line"] == pytest.approx(43.52e-15, rel=1e-9, abs=0)
    assert found["data_line"] == pytest.approx(21.76e-15, rel=1e-9, abs=0)
    assert found["precharge"] == pytest.approx(17 * (CG_P * 0.8 + sizer.C_METAL2 * bit_height))
    assert found["sense_enable"] == pytest.approx(16 * (3.64e-15 + sizer.C_METAL2 * bit_height), rel=1e-6, abs=0)


@pytest.mark.parametrize("k, top, bottom", [(0.72, 8.75, 22.33), (0.70, 9.36, 21.72), (0.80, 6.28, 24.81)])
def test_divider_lengths_by_hand(k, top, bottom):
    # R = 3238 ohm/um x L - 320 ohm, so L = (R + 320) / 3238 for each leg of 100 kOhm in all
    assert periphery.divider_lengths(k, 100e3) == (top, bottom)
    assert round(((1 - k) * 100e3 + 320) / 3238, 2) == top


@pytest.mark.ngspice
@pytest.mark.parametrize("k", [0.70, 0.72, 0.80])
def test_divider_ratio_against_ngspice(tmp_path, k):
    top, bottom = periphery.divider_lengths(k, 100e3)
    output = ngspice_output(tmp_path, f"""rhigh divider
.lib cornerRES.lib res_typ
vsupply vdd 0 1.2
xtop vdd vref 0 rhigh w=0.5u l={top}u
xbottom vref 0 0 rhigh w=0.5u l={bottom}u
.control
op
print v(vref)
.endc
.end
""")
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("v(vref)")]
    assert len(values) == 1, output
    assert values[0] / 1.2 == pytest.approx(k, rel=0.005)


def test_decoupling_count_by_hand(spec, monkeypatch):
    sizes = sizer.Sizes(k=0.72)

    class Comparator:
        def sae_capacitance(self, w, l):
            return 3.64e-15

    # FlatDevices gives 1.2 fF x 1 um x (1.0 / 0.13) for the 1 x 1 um device, 923 fF for 10 x 10 um
    params, _ = periphery.cell_sizes(spec, FlatDevices(), sizes, Comparator(), WIRING)
    unit = CG_N * (1.0 / 0.13) * 100
    assert params[tcam_ctrl.NAME]["decap_count"] == math.ceil(sizer.C_DECOUPLING / unit)
    assert params[tcam_ctrl.NAME]["decap_count"] == 11
