import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from didcam.measure.search_measure import SearchError, elapsed, read_waveforms, signoff_run  # noqa: E402
from didcam.measure.wake_measure import load_plan, measure  # noqa: E402


def main(argv):
    if len(argv) != 1:
        raise SearchError("usage: wake_post.py PLAN (the wake.json that didcam compile wrote)")
    folder, vdd = signoff_run()

    figures = measure(load_plan(argv[0]), read_waveforms(folder / "wake.txt"), vdd)
    for name in ("misses", "match_margin_mv", "miss_margin_mv", "vref_error_mv", "vref_high_mv"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"core_s = {elapsed(folder / 'run.log'):.1f}")
    match_word, miss_word = figures["least"]
    print(f"wake_post: least match margin in word {match_word}, least miss margin in word {miss_word}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SearchError as error:
        print(f"wake_post: {error}", file=sys.stderr)
        sys.exit(1)
