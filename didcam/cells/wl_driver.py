from didcam.cells import tcam_bit, tcam_store
from didcam.cells.gates import (LATCH_SIZES, gate_sizes, gated_latch, gated_latch_sizes, inverter, inverter_sizes,
                                nand)
from didcam.cells.schematic import Schematic

NAME = "wl_driver"
PORTS = ["WSEL", "WEL", "CLK", "WOPEN", "WCLOSE", "WEN", "WL", "VDD", "VSS"]

# SIZES (um): the output inverter is sized for the word-line load
SIZES = {
    **LATCH_SIZES,
    "nand_n_w": 0.6,
    "nand_p_w": 0.45,
    "driver_n_w": 0.5,
    "driver_p_w": 1.0,
}


def device_sizes(sizes=None):
    sizes = {**SIZES, **(sizes or {})}
    length = sizes["length"]
    found = gated_latch_sizes("LS", sizes)
    found |= gate_sizes("WLN", 3, sizes["nand_n_w"], sizes["nand_p_w"], length)
    return found | inverter_sizes("WLD", sizes["driver_n_w"], sizes["driver_p_w"], length)


def schematic(devices=None, name=NAME, sizes=None):
    """devices gives every W and L."""
    devices = devices or device_sizes(sizes)
    # WSEL LATCH, TRANSPARENT WHILE CLK IS LOW IN A WRITE CYCLE (WOPEN FROM tcam_ctrl)
    placed = gated_latch(devices, "LS", "WSEL", "QS", "WOPEN", "WCLOSE", "CLK", "WEN")

    # WL = CLK and WE and WSEL, with WE from the latch in tcam_ctrl (WEL)
    # CLK is taken straight from the pin, so the word line falls before the data latches open and
    # the data lines change after CLK falls.
    placed += nand(devices, "WLN", ["CLK", "WEL", "QS"], "WLB")
    placed += inverter(devices, "WLD", "WLB", "WL")
    return Schematic(name, PORTS, placed)


# FRAME (nm): one row pitch high, WL leaves the east edge at the bit's word-line height
WIDTH = 8000
HEIGHT = tcam_bit.HEIGHT
PINS = {"WL": (WIDTH, tcam_bit.STORE_Y + tcam_store.WL_Y), "WSEL": (0, 1500), "WEL": (2000, 0), "CLK": (4000, 0),
        "WOPEN": (5000, 0), "WCLOSE": (6000, 0), "WEN": (7000, 0),
        "VDD": (0, HEIGHT), "VSS": (0, tcam_bit.STORE_Y)}
