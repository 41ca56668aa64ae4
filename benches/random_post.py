import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from didcam.measure.random_measure import load_plan, measure  # noqa: E402
from didcam.measure.search_measure import SearchError, elapsed, read_waveforms, signoff_run  # noqa: E402

READS = {True: "a match", False: "a miss", None: "undecided"}


def main(argv):
    if len(argv) != 1:
        raise SearchError("usage: random_post.py PLAN (the random.json that didcam compile wrote)")
    folder, vdd = signoff_run()

    figures = measure(load_plan(argv[0]), read_waveforms(folder / "random.txt"), vdd)
    print(f"misses = {figures['misses']}")
    print(f"answers = {figures['answers']}")
    print(f"core_s = {elapsed(folder / 'run.log'):.1f}")
    for item in figures["wrong"]:
        print(f"random_post: search {item['search']}, word {item['word']} ({item['stored']} on key {item['key']}) "
              f"reads {READS[item['found']]} at {item['level']:.2f} VDD, the equation gives {READS[item['expected']]}",
              file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SearchError as error:
        print(f"random_post: {error}", file=sys.stderr)
        sys.exit(1)
