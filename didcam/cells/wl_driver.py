from didcam.cells import tcam_bit, tcam_store
from didcam.cells.gates import LATCH_SIZES, gate_sizes, inverter, inverter_sizes, latch, latch_sizes, nand
from didcam.schematic import Schematic

NAME = "wl_driver"
PORTS = ["WSEL", "WE", "CLK", "WL", "VDD", "VSS"]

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
    found = inverter_sizes("CLK", sizes["clock_n_w"], sizes["clock_p_w"], length)
    found |= latch_sizes("LS", sizes) | latch_sizes("LE", sizes)
    found |= gate_sizes("WLN", 3, sizes["nand_n_w"], sizes["nand_p_w"], length)
    return found | inverter_sizes("WLD", sizes["driver_n_w"], sizes["driver_p_w"], length)


def schematic(devices=None, name=NAME, sizes=None):
    """devices gives every W and L."""
    devices = devices or device_sizes(sizes)
    placed = inverter(devices, "CLK", "CLK", "CLKB")

    # WSEL AND WE LATCHES, TRANSPARENT WHILE CLK IS LOW
    placed += latch(devices, "LS", "WSEL", "QS", "CLK", "CLKB")
    placed += latch(devices, "LE", "WE", "QE", "CLK", "CLKB")

    # WL = CLK and WE and WSEL
    # CLK is taken straight from the pin, so the word line falls before the data latches open and
    # the data lines change after CLK falls.
    placed += nand(devices, "WLN", ["CLK", "QE", "QS"], "WLB")
    placed += inverter(devices, "WLD", "WLB", "WL")
    return Schematic(name, PORTS, placed)


# FRAME (nm): one row pitch high, WL leaves the east edge at the bit's word-line height
WIDTH = 8000
HEIGHT = tcam_bit.HEIGHT
PINS = {"WL": (WIDTH, tcam_bit.STORE_Y + tcam_store.WL_Y), "WSEL": (0, 1500), "WE": (2000, 0), "CLK": (4000, 0),
        "VDD": (0, HEIGHT), "VSS": (0, tcam_bit.STORE_Y)}
