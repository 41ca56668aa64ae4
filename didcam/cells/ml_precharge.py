from didcam.cells import tcam_bit, tcam_compare
from didcam.cells.gates import inverter, inverter_sizes, mos
from didcam.cells.schematic import PMOS, Schematic

NAME = "ml_precharge"
PORTS = ["ML", "PREB", "VDD", "VSS"]

# SIZES (um)
SIZES = {
    "precharge_w": 0.8,
    "precharge_l": 0.13,
    "keeper_w": 0.15,
    "keeper_l": 1.0,
    "sense_n_w": 0.15,
    "sense_p_w": 0.3,
    "length": 0.13,
}


def device_sizes(sizes=None):
    sizes = {**SIZES, **(sizes or {})}
    found = {"PPRE": (PMOS, sizes["precharge_w"], sizes["precharge_l"]),
             "PKEEP": (PMOS, sizes["keeper_w"], sizes["keeper_l"])}
    return found | inverter_sizes("SENSE", sizes["sense_n_w"], sizes["sense_p_w"], sizes["length"])


def schematic(devices=None, name=NAME, sizes=None):
    """devices gives every W and L."""
    devices = devices or device_sizes(sizes)
    placed = [mos(devices, "PPRE", PMOS, "ML", "PREB", "VDD")]

    # FEEDBACK KEEPER: on while ML stays above the sense inverter's threshold
    placed += inverter(devices, "SENSE", "ML", "MLB")
    placed.append(mos(devices, "PKEEP", PMOS, "ML", "MLB", "VDD"))
    return Schematic(name, PORTS, placed)


# FRAME (nm): one row pitch high, ML enters on the west edge at the bit's ML height
WIDTH = 2880
HEIGHT = tcam_bit.HEIGHT
PINS = {"ML": (0, tcam_compare.ML_Y), "PREB": (WIDTH // 2, 0), "VDD": (0, HEIGHT), "VSS": (0, tcam_bit.STORE_Y)}
