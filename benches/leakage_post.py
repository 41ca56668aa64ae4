import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from didcam.measure.search_measure import SearchError, elapsed, signoff_run  # noqa: E402


def main():
    folder, _ = signoff_run()
    print(f"core_s = {elapsed(folder / 'run.log'):.1f}")


if __name__ == "__main__":
    try:
        main()
    except SearchError as error:
        print(f"leakage_post: {error}", file=sys.stderr)
        sys.exit(1)
