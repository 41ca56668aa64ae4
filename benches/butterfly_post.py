import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from didcam.measure.snm import SnmError, hold_snm, read_butterfly  # noqa: E402

# Allowed difference between the supply in the file and the corner's VDD (V)
SUPPLY_TOLERANCE = 1e-3


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SnmError("SIGNOFF_DIR is not set")
    forward, reverse, vdd = read_butterfly(Path(folder) / "butterfly.txt")

    corner_vdd = os.environ.get("SIGNOFF_VDD")
    if corner_vdd is not None:
        try:
            expected = float(corner_vdd)
        except ValueError:
            raise SnmError(f"SIGNOFF_VDD is not a number: {corner_vdd!r}") from None
        if abs(vdd - expected) > SUPPLY_TOLERANCE:
            raise SnmError(f"the butterfly ran at {vdd:.6g} V, not at SIGNOFF_VDD = {expected:.6g} V")

    margin = hold_snm(forward, reverse, vdd)
    print(f"hold_snm_mv = {margin.minimum * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except SnmError as error:
        print(f"butterfly_post: {error}", file=sys.stderr)
        sys.exit(1)
