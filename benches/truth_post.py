import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from didcam.measure.search_measure import SearchError, elapsed, read_waveforms, signoff_run  # noqa: E402
from didcam.measure.truth_measure import load_plan, measure  # noqa: E402


def main(argv):
    if len(argv) != 1:
        raise SearchError("usage: truth_post.py PLAN (the truth.json that didcam compile wrote)")
    folder, vdd = signoff_run()

    figures = measure(load_plan(argv[0]), read_waveforms(folder / "truth.txt"), vdd)
    print(f"misses = {figures['misses']}")
    print(f"pattern_misses = {figures['pattern_misses']}")
    print(f"core_s = {elapsed(folder / 'run.log'):.1f}")
    for wrong in figures["wrong"][:8]:
        print(f"truth_post: cycle {wrong['cycle']} ({wrong['phase']}), word {wrong['word']} holding {wrong['stored']}, "
              f"key {wrong['key']}: MATCH at {wrong['level']:.2f} VDD", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SearchError as error:
        print(f"truth_post: {error}", file=sys.stderr)
        sys.exit(1)
