import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from didcam.measure.energy_measure import load_plan, measure  # noqa: E402
from didcam.measure.search_measure import SearchError, elapsed, read_waveforms, signoff_run  # noqa: E402


def main(argv):
    if len(argv) != 1:
        raise SearchError("usage: energy_post.py PLAN (the energy.json that didcam compile wrote)")
    folder, vdd = signoff_run()

    figures = measure(load_plan(argv[0]), read_waveforms(folder / "energy.txt"), vdd)
    print(f"fj_per_bit = {figures['random']['fj_per_bit']:.6g}")
    print(f"worst_fj_per_bit = {figures['complement']['fj_per_bit']:.6g}")
    print(f"fj_per_search = {figures['random']['fj_per_search']:.6g}")
    print(f"core_s = {elapsed(folder / 'run.log'):.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SearchError as error:
        print(f"energy_post: {error}", file=sys.stderr)
        sys.exit(1)
