from didcam.cells import tcam_compare
from didcam.cells.gates import (LATCH_SIZES, gate_sizes, gated_latch, gated_latch_sizes, inverter, inverter_sizes, nand,
                                nor)
from didcam.cells.schematic import Schematic

NAME = "sl_driver"
PORTS = ["KEY1", "KEY2", "CLK", "SE", "SL1", "SLB2", "VDD", "VSS"]

# SIZES (um): the output inverters are sized for the search-line load
SIZES = {
    **LATCH_SIZES,
    "nand_n_w": 0.45,
    "nand_p_w": 0.45,
    "driver_n_w": 0.6,
    "driver_p_w": 1.2,
    "open_n_w": 0.15,
    "open_p_w": 0.3,
    "close_n_w": 0.15,
    "close_p_w": 0.15,
}


def device_sizes(sizes=None):
    sizes = {**SIZES, **(sizes or {})}
    length = sizes["length"]
    found = gate_sizes("KON", 2, sizes["open_n_w"], sizes["open_p_w"], length)
    found |= inverter_sizes("KCL", sizes["close_n_w"], sizes["close_p_w"], length)
    found |= gated_latch_sizes("K1", sizes) | gated_latch_sizes("K2", sizes)
    found |= inverter_sizes("Q2", sizes["latch_n_w"], sizes["latch_p_w"], length)
    for line in ("S1", "S2"):
        found |= gate_sizes(f"{line}N", 2, sizes["nand_n_w"], sizes["nand_p_w"], length)
        found |= inverter_sizes(f"{line}D", sizes["driver_n_w"], sizes["driver_p_w"], length)
    return found


def schematic(devices=None, name=NAME, sizes=None):
    """devices gives every W and L."""
    devices = devices or device_sizes(sizes)

    # KEY LATCHES, TRANSPARENT WHILE CLK AND SE ARE BOTH LOW
    # SE falls a few gates after CLK. A latch that opened with CLK would pass the next key onto the
    # search lines while SE is still high, and pulse a search line of every changed bit.
    placed = nor(devices, "KON", ["CLK", "SE"], "KOPEN")
    placed += inverter(devices, "KCL", "KOPEN", "KCLOSE")
    placed += gated_latch(devices, "K1", "KEY1", "Q1", "KOPEN", "KCLOSE", "CLK", "SE")
    placed += gated_latch(devices, "K2", "KEY2", "Q2", "KOPEN", "KCLOSE", "CLK", "SE")
    placed += inverter(devices, "Q2", "Q2", "Q2B")

    # SL1 = SE and KEY1, SLB2 = SE and not KEY2
    placed += nand(devices, "S1N", ["SE", "Q1"], "S1B") + inverter(devices, "S1D", "S1B", "SL1")
    placed += nand(devices, "S2N", ["SE", "Q2B"], "S2B") + inverter(devices, "S2D", "S2B", "SLB2")
    return Schematic(name, PORTS, placed)


# FRAME (nm): one bit pitch wide, SL1 and SLB2 leave the north edge on the bit's tracks
WIDTH = tcam_compare.WIDTH
HEIGHT = 6000
PINS = {"SL1": (tcam_compare.SL1_TRACK, HEIGHT), "SLB2": (tcam_compare.SLB2_TRACK, HEIGHT),
        "KEY1": (1000, 0), "KEY2": (2000, 0), "CLK": (0, 1500), "SE": (0, 3000),
        "VDD": (0, HEIGHT - 120), "VSS": (0, 120)}
