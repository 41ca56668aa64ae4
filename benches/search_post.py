import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from didcam.measure.search_measure import SearchError, elapsed, load_plan, measure, read_waveforms, signoff_run  # noqa: E402


def main(argv):
    if len(argv) != 1:
        raise SearchError("usage: search_post.py PLAN (the search.json that didcam compile wrote)")
    folder, vdd = signoff_run()

    figures = measure(load_plan(argv[0]), read_waveforms(folder / "search.txt"), vdd)
    for name in ("misses", "delay_ns", "slack_ns", "match_margin_mv", "miss_margin_mv", "key10_misses",
                 "key10_margin_mv", "vref_ratio"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"core_s = {elapsed(folder / 'run.log'):.1f}")
    word, search = figures["slowest"][0]
    print(f"search_post: slowest one-bit mismatch in bit 0 is word {word} in search {search}", file=sys.stderr)
    word, search = figures["least_slack"]
    print(f"search_post: least slack to the falling CLK edge is word {word} in search {search}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SearchError as error:
        print(f"search_post: {error}", file=sys.stderr)
        sys.exit(1)
