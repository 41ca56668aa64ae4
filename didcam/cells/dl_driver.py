from didcam.cells import tcam_store
from didcam.cells.gates import LATCH_SIZES, gated_latch, gated_latch_sizes, inverter, inverter_sizes
from didcam.cells.schematic import Schematic

NAME = "dl_driver"
PORTS = ["DIN1", "DIN2", "CLK", "WOPEN", "WCLOSE", "WEN", "D1", "D1B", "D2", "D2B", "VDD", "VSS"]

# SIZES (um): the output inverters are sized for the data-line load
SIZES = {
    **LATCH_SIZES,
    "driver_n_w": 0.6,
    "driver_p_w": 1.2,
}


def device_sizes(sizes=None):
    sizes = {**SIZES, **(sizes or {})}
    length = sizes["length"]
    found = {}
    for index in (1, 2):
        found |= gated_latch_sizes(f"L{index}", sizes)
        found |= inverter_sizes(f"Q{index}", sizes["latch_n_w"], sizes["latch_p_w"], length)
        for line in (f"D{index}", f"D{index}B"):
            found |= inverter_sizes(line, sizes["driver_n_w"], sizes["driver_p_w"], length)
    return found


def schematic(devices=None, name=NAME, sizes=None):
    """devices gives every W and L."""
    devices = devices or device_sizes(sizes)
    placed = []

    # DATA LATCHES, TRANSPARENT WHILE CLK IS LOW IN A WRITE CYCLE (WOPEN FROM tcam_ctrl), AND LINE DRIVERS
    for index in (1, 2):
        q, qb = f"Q{index}", f"Q{index}B"
        placed += gated_latch(devices, f"L{index}", f"DIN{index}", q, "WOPEN", "WCLOSE", "CLK", "WEN")
        placed += inverter(devices, q, q, qb)
        placed += inverter(devices, f"D{index}", qb, f"D{index}")
        placed += inverter(devices, f"D{index}B", q, f"D{index}B")
    return Schematic(name, PORTS, placed)


# FRAME (nm): one bit pitch wide, the data lines leave the north edge on the bit's tracks
WIDTH = tcam_store.WIDTH
HEIGHT = 8000
PINS = {**{line: (x, HEIGHT) for line, x in tcam_store.D_TRACKS.items()},
        "DIN1": (1000, 0), "DIN2": (3000, 0), "CLK": (0, 1500),
        "WOPEN": (0, 2500), "WCLOSE": (0, 3500), "WEN": (0, 4500), "VDD": (0, HEIGHT - 120), "VSS": (0, 120)}
