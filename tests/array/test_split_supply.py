from pathlib import Path

import pytest

from didcam.array import split_supply
from didcam.cells import ml_sense, sl_driver, tcam_ctrl
from didcam.stimulus import energy_vectors

ROOT = Path(__file__).resolve().parents[2]


# SPLIT-SUPPLY NETLIST
def test_every_device_of_a_split_cell_is_in_a_block():
    for module in (ml_sense, sl_driver, tcam_ctrl):
        for device in module.device_sizes():
            assert split_supply.device_block(module.NAME, device) in energy_vectors.BLOCKS


def test_split_cell_takes_one_supply_per_block():
    schematic, supplies = split_supply.split_cell(sl_driver.schematic(), sl_driver.NAME)
    assert supplies == ["VDD_SEARCH_DRIVERS", "VDD_INPUT_LATCHES"]
    assert "VDD" not in schematic.ports
    for device in schematic.devices:
        assert "VDD" not in (device.drain, device.gate, device.source, device.bulk)
        block = split_supply.device_block(sl_driver.NAME, device.name)
        if device.model == "sg13_lv_pmos":
            assert device.bulk == split_supply.supply(block)


def test_unknown_device_or_instance_fails():
    with pytest.raises(split_supply.SplitError):
        split_supply.device_block(sl_driver.NAME, "NEXTRA")
    with pytest.raises(split_supply.SplitError):
        split_supply.instance_block("SA3")


def test_split_netlist_has_the_unsplit_devices(tmp_path):
    """Same devices as the array, with each supply on its block: held on the built netlists."""
    split = ROOT / "build" / "tcam_16x16" / "tcam_16x16_split.spice"
    whole = ROOT / "build" / "schematic" / "tcam_16x16.spice"
    if not split.is_file() or not whole.is_file():
        pytest.fail("make netlists has not been run")

    def devices(path):
        return sorted(line.split()[-3:] for line in path.read_text().split("\n") if line.startswith("X")
                      and ("sg13_lv" in line or "rhigh" in line))

    assert devices(split) == devices(whole)
    top = next(line for line in split.read_text().split("\n") if line.startswith(".subckt tcam_16x16_split"))
    assert all(f"VDD_{block.upper()}" in top.split() for block in energy_vectors.BLOCKS)
