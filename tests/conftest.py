import json
import os
import shutil
import subprocess
from pathlib import Path

from didcam.array import place
from didcam.size.periphery import CELLS, SCHEME
from didcam.size.spec import load

SPECS = Path(__file__).resolve().parents[1] / "specs"


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice with the IHP SG13G2 models")
    config.addinivalue_line("markers", "lut: needs the full table built by python -m didcam.size.lut_build build/lut")


def ngspice_output(folder, text, name="deck.sp"):
    """Standard output of one ngspice run of a deck in folder, with the kit's .spiceinit beside it."""
    deck = Path(folder) / name
    deck.write_text(text)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout


def report_with_defaults(spec_name, path):
    """A sizing report with only what the netlister and the stimulus writers read, every cell at its
    generator's own sizes."""
    cells = {}
    for name, module in CELLS.items():
        params = module.DRAWN if name in ("tcam_store", "tcam_compare") else None
        cells[name] = {"params": {"wake_up_ns": 1110.0} if name == "tcam_ctrl" else {},
                       "devices": {device: {"model": model, "w_um": w, "l_um": l}
                                   for device, (model, w, l) in module.device_sizes(params).items()}}
    path.write_text(json.dumps({"spec": {"name": spec_name}, "leaf_cells": cells, "built_scheme": SCHEME,
                                "schemes": {SCHEME: {"sizes": {"k": 0.72}}}}))
    return path


def placed_with_defaults(spec_name, folder):
    """The spec, placement and placement file of a committed spec, placed from report_with_defaults in folder."""
    spec = load(SPECS / f"{spec_name}.toml")
    found = place.placement(spec, report_with_defaults(spec.name, Path(folder) / "sizing.json"))
    path = Path(folder) / "placement.json"
    place.write(found, path)
    return spec, found, path
