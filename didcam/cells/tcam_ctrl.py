from didcam.cells import dl_driver, sl_driver, tcam_compare
from didcam.cells.gates import (LATCH_SIZES, aoi22, aoi22_sizes, gate_sizes, inverter,
                                inverter_sizes, latch, latch_sizes, mos, nand, nor)
from didcam.cells.schematic import NMOS, RHIGH, Resistor, Schematic, sized

NAME = "tcam_ctrl"
PORTS = ["EN", "CLK", "WE", "RML", "RSL", "PREB", "SE", "SAE", "WEL", "WOPEN", "WCLOSE", "WEN", "VREF", "VDD", "VSS"]

# SIZES (um)
SIZES = {
    **LATCH_SIZES,
    "nor_n_w": 0.15,  # ENW
    "nor_p_w": 0.6,
    "precharge_n_w": 1.0,  # PREB driver
    "precharge_p_w": 2.0,
    "search_n_w": 0.6,  # SE driver
    "search_p_w": 1.2,
    "replica_nand_n_w": sl_driver.SIZES["nand_n_w"],
    "replica_nand_p_w": sl_driver.SIZES["nand_p_w"],
    "replica_n_w": sl_driver.SIZES["driver_n_w"],
    "replica_p_w": sl_driver.SIZES["driver_p_w"],
    "aoi_n_w": 0.6,
    "aoi_p_w": 1.2,
    "detector_n_w": 0.6,  # SAE driver
    "detector_p_w": 2.4,
    "write_en_n_w": 0.3,  # WEN, WOPEN and WCLOSE drivers
    "write_en_p_w": 0.6,
    "write_open_n_w": 0.6,
    "write_open_p_w": 2.4,
    "write_close_n_w": 0.3,
    "write_close_p_w": 0.6,
    "divider_w": 0.5,
    "divider_top_l": 8.75,
    "divider_bottom_l": 22.33,
    "switch_w": 2.0,
    "decap_w": 10.0,
    "decap_l": 10.0,
    "decap_count": 8,
}


def device_sizes(sizes=None):
    sizes = {**SIZES, **(sizes or {})}
    length = sizes["length"]
    found = inverter_sizes("CLK", sizes["clock_n_w"], sizes["clock_p_w"], length)
    found |= latch_sizes("LW", sizes)
    found |= inverter_sizes("WEN", sizes["write_en_n_w"], sizes["write_en_p_w"], length)
    found |= gate_sizes("WOP", 2, sizes["write_open_n_w"], sizes["write_open_p_w"], length)
    found |= inverter_sizes("WCL", sizes["write_close_n_w"], sizes["write_close_p_w"], length)
    found |= inverter_sizes("ENB", sizes["latch_n_w"], sizes["latch_p_w"], length)
    found |= gate_sizes("ENW", 2, sizes["nor_n_w"], sizes["nor_p_w"], length)
    found |= inverter_sizes("PRD", sizes["precharge_n_w"], sizes["precharge_p_w"], length)
    found |= aoi22_sizes("SEN", sizes["aoi_n_w"], sizes["aoi_p_w"], length)
    found |= inverter_sizes("SED", sizes["search_n_w"], sizes["search_p_w"], length)
    found |= gate_sizes("RSN", 2, sizes["replica_nand_n_w"], sizes["replica_nand_p_w"], length)
    found |= inverter_sizes("RSD", sizes["replica_n_w"], sizes["replica_p_w"], length)
    found |= inverter_sizes("DET", sizes["detector_n_w"], sizes["detector_p_w"], length)
    found |= inverter_sizes("SAB", sizes["latch_n_w"], sizes["latch_p_w"], length)
    found["RTOP"] = (RHIGH, sizes["divider_w"], sizes["divider_top_l"])
    found["RBOT"] = (RHIGH, sizes["divider_w"], sizes["divider_bottom_l"])
    found["NEN"] = (NMOS, sizes["switch_w"], length)
    for index in range(1, sizes["decap_count"] + 1):
        found[f"NDEC{index}"] = (NMOS, sizes["decap_w"], sizes["decap_l"])
    return found


def schematic(devices=None, name=NAME, sizes=None):
    """devices gives every W and L, sizes the number of decoupling devices."""
    sizes = {**SIZES, **(sizes or {})}
    devices = devices or device_sizes(sizes)
    placed = inverter(devices, "CLK", "CLK", "CLKB")

    # WE LATCH, TRANSPARENT WHILE CLK IS LOW; EVERY WORD-LINE DRIVER TAKES ITS OUTPUT (WEL)
    placed += latch(devices, "LW", "WE", "WEL", "CLK", "CLKB")

    # WRITE-LATCH CLOCK: WOPEN is high while CLK is low in a write cycle, so the data and word-select
    # latches are clocked in writes alone. WEN is taken from the pin, as WE is set up ahead of the
    # rising edge that latches it.
    placed += inverter(devices, "WEN", "WE", "WEN")
    placed += nor(devices, "WOP", ["CLK", "WEN"], "WOPEN")
    placed += inverter(devices, "WCL", "WOPEN", "WCLOSE")

    # SEARCHES ALLOWED: EN high and no write latched. Both settle while CLK is low, so CLK alone
    # times the search, one gate from the pin.
    placed += inverter(devices, "ENB", "EN", "ENB")
    placed += nor(devices, "ENW", ["ENB", "WEL"], "ENW")

    # SEARCH ENABLE: from CLK rising in a search cycle until CLK falls, or until SAE rises where that
    # comes later, so the lines are not taken down and precharged before the comparators fire.
    placed += aoi22(devices, "SEN", ("CLK", "ENW"), ("SE", "SAB"), "SEB")
    placed += inverter(devices, "SED", "SEB", "SE")

    # PRECHARGE: on while SE is low, so it starts a gate after SEB rises and lasts until the next
    # search, however late the last one ended. It overlaps the search lines' fall by about two gates.
    # PREB rises two gates ahead of the search lines, and with EN low it stays on.
    placed += inverter(devices, "PRD", "SEB", "PREB")

    # REPLICA SEARCH LINE, DRIVEN AS AN SL1 OF sl_driver
    placed += nand(devices, "RSN", ["SE", "VDD"], "RSB")
    placed += inverter(devices, "RSD", "RSB", "RSL")

    # REPLICA DETECTOR: one inverter, its pMOS twice its nMOS, trips near VDD/2 on the falling replica
    # ML and drives SAE itself. SAE falls once the precharge has taken the replica back up. SAB only
    # holds SE until SAE has risen.
    placed += inverter(devices, "DET", "RML", "SAE")
    placed += inverter(devices, "SAB", "SAE", "SAB")

    # VREF DIVIDER, SWITCHED OFF WHILE EN IS LOW, WITH ITS DECOUPLING
    placed += [Resistor("RTOP", RHIGH, "VDD", "VREF", "VSS", *sized(devices, "RTOP", RHIGH)),
               Resistor("RBOT", RHIGH, "VREF", "VX", "VSS", *sized(devices, "RBOT", RHIGH)),
               mos(devices, "NEN", NMOS, "VX", "EN", "VSS")]
    placed += [mos(devices, f"NDEC{index}", NMOS, "VSS", "VREF", "VSS") for index in range(1, sizes["decap_count"] + 1)]
    return Schematic(name, PORTS, placed)


# FRAME (nm): the south-east corner, as tall as the replica row and the column drivers so that it stays
# under the words' sense amplifiers, and long enough for about 1440 um2, most of it the VREF decoupling.
# RML and RSL face the east end of the replica row, at its ML and on its south edge where the stacks'
# SLB2 pins are.
WIDTH = 92000
HEIGHT = tcam_compare.HEIGHT + dl_driver.HEIGHT + sl_driver.HEIGHT
PINS = {"EN": (20000, 0), "CLK": (22000, 0), "WE": (24000, 0),
        "RML": (0, tcam_compare.PINS["ML"][1]), "RSL": (0, tcam_compare.PINS["SLB2"][1]),
        "PREB": (0, HEIGHT - 500), "SE": (0, HEIGHT - 3000), "WEL": (0, 5000), "WOPEN": (0, 6000), "WCLOSE": (0, 7000),
        "WEN": (0, 8000), "SAE": (1000, HEIGHT), "VREF": (2000, HEIGHT),
        "VDD": (0, HEIGHT - 120), "VSS": (0, 120)}
