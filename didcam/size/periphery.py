import math

from didcam.cells import (dl_driver, ml_precharge, ml_sense, sl_driver, tcam_bit, tcam_compare, tcam_ctrl,
                          tcam_store, wl_driver)
from didcam.cells.schematic import NMOS, PMOS
from didcam.size import sizer
from didcam.size.comparator import pair_fingers

# Every cell whose devices the sizing report lists, in netlist order
CELLS = {module.NAME: module for module in (tcam_store, tcam_compare, ml_precharge, ml_sense, sl_driver, dl_driver,
                                            wl_driver, tcam_ctrl)}

# The first cut of the architecture: precharge high, full swing, stack feet on VSS. The energy study
# chooses the scheme that is finally built.
SCHEME = "full_swing"

FANOUT = 4  # load over input capacitance of each driver stage
GRID = 0.05  # um, driver widths
W_MIN = 0.15
PMOS_RATIO = 2
# The replica ML has three conducting stacks, so it passes the detector's threshold, near VDD/2, when a
# one-bit-mismatch ML is about VDD/6 down, and the detector's own delay on that slow ramp brings SAE
# to about VDD/4. The detector drives SAE itself, at a fanout that keeps its input a small part of the
# replica ML.
REPLICA_STACKS = 3
DETECTOR_SKEW = 2
DETECTOR_FANOUT = 6

# rhigh 0.5 um wide at res_typ, 27 C: R = 3238 ohm/um x L - 320 ohm, a line through ngspice operating
# points of L = 5, 10 and 30 um. The divider's ratio depends on the lengths alone.
RHIGH_W = 0.5
RHIGH_OHM_PER_UM = 3238.0
RHIGH_HEAD_OHM = -320.0

DECAP_W = 10.0
DECAP_L = 10.0

# WAKE-UP: after EN rises, VREF falls from VDD to k VDD through the divider onto its decoupling. The
# stated time lets it settle within WAKE_SETTLE of k VDD at the highest supply, with the divider at the
# kit's res_wcs sheet resistance of rhigh (1700 against 1360 ohm/sq typical).
WAKE_SETTLE = 5e-3  # V
RHIGH_WORST = 1700.0 / 1360.0
WAKE_GRID = 10.0  # ns


class PeripheryError(ValueError):
    pass


def up(width, grid=GRID):
    return round(max(W_MIN, math.ceil(width / grid - 1e-9) * grid), 2)


def typical(spec):
    return sizer.Condition("tt", 27.0, spec.vdd.nom)


def gate_capacitance(devices, condition, model, width, length=0.13):
    vdd = condition.vdd
    return float(devices.cgg(model, condition, width, length, vdd, vdd))


def driver(devices, condition, load):
    """nMOS and pMOS widths of an inverter that drives load at FANOUT."""
    per_um = gate_capacitance(devices, condition, NMOS, 1.0) + PMOS_RATIO * gate_capacitance(devices, condition, PMOS, 1.0)
    n_w = up(load / (FANOUT * per_um))
    return n_w, round(PMOS_RATIO * n_w, 2)


def input_capacitance(devices, condition, n_w, p_w):
    return gate_capacitance(devices, condition, NMOS, n_w) + gate_capacitance(devices, condition, PMOS, p_w)


def predriver(devices, condition, n_w, p_w, series=1):
    """nMOS and pMOS widths of a gate that drives an inverter of n_w and p_w at FANOUT: an inverter,
    or with series = 2 a NAND2 whose nMOS are twice as wide."""
    load = input_capacitance(devices, condition, n_w, p_w)
    per_um = series * gate_capacitance(devices, condition, NMOS, 1.0) + PMOS_RATIO * gate_capacitance(devices, condition, PMOS, 1.0)
    width = max(0.15, up(load / (FANOUT * per_um)))
    return round(series * width, 2), round(PMOS_RATIO * width, 2)


def gate(devices, condition, load, n_series=1, p_series=1):
    """nMOS and pMOS widths of a gate whose input takes load / FANOUT, with n_series devices in series in
    its pull-down and p_series in its pull-up, each stack's devices widened by its count."""
    per_um = (n_series * gate_capacitance(devices, condition, NMOS, 1.0)
              + PMOS_RATIO * p_series * gate_capacitance(devices, condition, PMOS, 1.0))
    width = up(load / (FANOUT * per_um))
    return round(n_series * width, 2), round(PMOS_RATIO * p_series * width, 2)


GATES = {}


def gate_load(devices, condition, module, params, net):
    """Gate capacitance (F) that one instance of a cell puts on one of its nets."""
    key = (module.NAME, tuple(sorted(params.items())), net)
    if key not in GATES:
        GATES[key] = [(device.model, device.w, device.l)
                      for device in module.schematic(module.device_sizes(params), sizes=params).devices
                      if getattr(device, "gate", None) == net]
    return sum(float(devices.cgg(model, condition, w, l, condition.vdd, condition.vdd)) for model, w, l in GATES[key])


def divider_lengths(k, total):
    """rhigh lengths (um) of the top and bottom legs for VREF = k VDD from total ohms end to end."""
    top, bottom = (1 - k) * total, k * total
    return tuple(round((ohms - RHIGH_HEAD_OHM) / RHIGH_OHM_PER_UM, 2) for ohms in (top, bottom))


def divider_resistance(top_l, bottom_l):
    """Source resistance of VREF (ohm), the two legs in parallel at res_typ."""
    top, bottom = (RHIGH_OHM_PER_UM * length + RHIGH_HEAD_OHM for length in (top_l, bottom_l))
    return top * bottom / (top + bottom)


def wake_up_ns(spec, k, top_l, bottom_l, decoupling):
    """Time from EN rising until the first search may start (ns)."""
    tau = RHIGH_WORST * divider_resistance(top_l, bottom_l) * decoupling
    steps = math.log((1 - k) * spec.vdd.max / WAKE_SETTLE)
    return math.ceil(tau * steps * 1e9 / WAKE_GRID - 1e-9) * WAKE_GRID


def loads(spec, devices, sizes, comparator, wiring):
    """Capacitance (F) on each line that a periphery cell drives, at the typical corner."""
    condition = typical(spec)
    words, bits = spec.words, spec.bits
    bit_width, bit_height = tcam_bit.WIDTH / 1000, tcam_bit.HEIGHT / 1000
    access = gate_capacitance(devices, condition, NMOS, sizes.w_access, sizer.L_LATCH)
    vdd = condition.vdd
    return {
        "search_line": words * (gate_capacitance(devices, condition, NMOS, sizes.w_search, sizer.L_STACK)
                                + wiring.search_line),
        "word_line": bits * (4 * access + wiring.word_line),
        "data_line": words * (float(devices.cdd(NMOS, condition, sizes.w_access, sizer.L_LATCH, 0.0, vdd))
                              + wiring.data_line),
        "precharge": (words + 1) * (gate_capacitance(devices, condition, PMOS, sizes.w_precharge, sizer.L_PRECHARGE)
                                    + sizer.C_METAL2 * bit_height),
        "sense_enable": words * (comparator.sae_capacitance(sizes.w_pair, sizes.l_pair) + sizer.C_METAL2 * bit_height),
        # the replica's conducting stacks sit at the east end of its row, beside tcam_ctrl
        "replica_search_line": REPLICA_STACKS * (gate_capacitance(devices, condition, NMOS, sizes.w_search, sizer.L_STACK)
                                                 + wiring.search_line),
    }


def cell_sizes(spec, devices, sizes, comparator, wiring):
    """Sizing parameters of every cell, from the sizer's choice and the loads of this array."""
    condition = typical(spec)
    found = loads(spec, devices, sizes, comparator, wiring)
    params = {
        tcam_store.NAME: {"w_access": sizes.w_access, "w_pulldown": sizes.w_pulldown, "w_pullup": sizes.w_pullup,
                          "length": sizer.L_LATCH},
        tcam_compare.NAME: {"w_search": sizes.w_search, "w_data": sizes.w_data, "length": sizer.L_STACK},
        ml_precharge.NAME: {**ml_precharge.SIZES, "precharge_w": sizes.w_precharge, "precharge_l": sizer.L_PRECHARGE,
                            "keeper_w": sizes.w_keeper, "keeper_l": sizes.l_keeper},
        ml_sense.NAME: {**ml_sense.SIZES, "pair_w": sizes.w_pair, "pair_l": sizes.l_pair,
                        "pair_fingers": pair_fingers(sizes.w_pair)},
    }

    # SEARCH-LINE, DATA-LINE AND WORD-LINE DRIVERS
    n_w, p_w = driver(devices, condition, found["search_line"])
    nand_n_w, nand_p_w = predriver(devices, condition, n_w, p_w, series=2)
    params[sl_driver.NAME] = {**sl_driver.SIZES, "driver_n_w": n_w, "driver_p_w": p_w, "nand_n_w": nand_n_w,
                              "nand_p_w": nand_p_w}
    n_w, p_w = driver(devices, condition, found["data_line"])
    params[dl_driver.NAME] = {**dl_driver.SIZES, "driver_n_w": n_w, "driver_p_w": p_w}
    n_w, p_w = driver(devices, condition, found["word_line"])
    params[wl_driver.NAME] = {**wl_driver.SIZES, "driver_n_w": n_w, "driver_p_w": p_w}

    # CONTROL
    # SE reaches every column's key latches and search-line gates and the replica's own gate. Each
    # stage of the SE, PREB and SAE paths is sized at FANOUT for the stage after it.
    search = params[sl_driver.NAME]
    bits = spec.bits
    control = {**tcam_ctrl.SIZES}
    replica_load = found["replica_search_line"] + gate_load(devices, condition, tcam_ctrl, control, "RSL")
    control["replica_n_w"], control["replica_p_w"] = driver(devices, condition, replica_load)
    control["replica_nand_n_w"], control["replica_nand_p_w"] = predriver(
        devices, condition, control["replica_n_w"], control["replica_p_w"], series=2)
    enable_load = bits * gate_load(devices, condition, sl_driver, search, "SE")
    enable_load += sizer.C_METAL1 * bits * tcam_bit.WIDTH / 1000
    control["precharge_n_w"], control["precharge_p_w"] = driver(devices, condition, found["precharge"])
    for _ in range(3):
        # SED's own load holds the AOI's SE input, so a few passes settle the widths
        control["search_n_w"], control["search_p_w"] = driver(
            devices, condition, enable_load + gate_load(devices, condition, tcam_ctrl, control, "SE"))
        control["aoi_n_w"], control["aoi_p_w"] = gate(devices, condition, gate_load(devices, condition, tcam_ctrl,
                                                                                       control, "SEB"), 2, 2)
    sae_load = found["sense_enable"] + gate_load(devices, condition, tcam_ctrl, control, "SAE")
    per_um = gate_capacitance(devices, condition, NMOS, 1.0) + DETECTOR_SKEW * gate_capacitance(devices, condition, PMOS, 1.0)
    control["detector_n_w"] = up(sae_load / (DETECTOR_FANOUT * per_um))
    control["detector_p_w"] = round(DETECTOR_SKEW * control["detector_n_w"], 2)

    # WRITE-LATCH CLOCK: two data latches of every column and the word-select latch of every row
    write_latches = 2 * bits + spec.words
    wire = sizer.C_METAL1 * (bits * tcam_bit.WIDTH + spec.words * tcam_bit.HEIGHT) / 1000
    opened = write_latches * (gate_capacitance(devices, condition, NMOS, control["pass_n_w"])
                              + gate_capacitance(devices, condition, PMOS, control["feedback_p_w"])) + wire
    closed = write_latches * gate_capacitance(devices, condition, NMOS, control["feedback_n_w"]) + wire
    enable = write_latches * gate_capacitance(devices, condition, PMOS, control["pass_p_w"]) + wire
    n_w, p_w = driver(devices, condition, opened)
    control["write_open_n_w"], control["write_open_p_w"] = n_w, p_w
    control["write_close_n_w"], control["write_close_p_w"] = driver(devices, condition, closed)
    control["write_en_n_w"], control["write_en_p_w"] = driver(devices, condition, enable)
    control["divider_w"] = RHIGH_W
    control["divider_top_l"], control["divider_bottom_l"] = divider_lengths(sizes.k, sizer.R_DIVIDER)

    # One decoupling device of DECAP_W x DECAP_L, in inversion at VREF, scaled from the lookup's
    # widest and longest device.
    unit = float(devices.cgg(NMOS, condition, 1.0, 1.0, sizes.k * condition.vdd, 0.0)) * DECAP_W * DECAP_L
    control["decap_w"], control["decap_l"] = DECAP_W, DECAP_L
    control["decap_count"] = math.ceil(sizer.C_DECOUPLING / unit - 1e-9)
    control["wake_up_ns"] = wake_up_ns(spec, sizes.k, control["divider_top_l"], control["divider_bottom_l"],
                                       control["decap_count"] * unit)
    params[tcam_ctrl.NAME] = control
    return params, found


def leaf_cells(spec, devices, sizes, comparator, wiring):
    """The report's section of every sized cell: its parameters and the W and L of each device."""
    params, found = cell_sizes(spec, devices, sizes, comparator, wiring)
    cells = {}
    for name, module in CELLS.items():
        table = module.device_sizes(params[name])
        cells[name] = {"params": params[name],
                       "devices": {device: {"model": model, "w_um": w, "l_um": l}
                                   for device, (model, w, l) in table.items()}}
    return cells, {name: value * 1e15 for name, value in found.items()}


def device_table(cell):
    """{device: (model, w, l)} of one cell of the report's leaf_cells section."""
    return {name: (item["model"], item["w_um"], item["l_um"]) for name, item in cell["devices"].items()}
