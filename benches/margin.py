#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402
import measure  # noqa: E402
from block_runs import (ANALYSIS_SECONDS, BenchError, cpu_seconds, environment, loop_runs,  # noqa: E402
                        margin_figures, print_figures)


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)

    # only the trim code's pair: the advance gains are all that the margin needs from it
    vco, pumps, pairs, built = loop_runs(env, ends=())
    margin = margin_figures(vco, pumps, pairs, built)

    printed = {**margin["printed"],
               **{f"{name}_run_s": seconds for name, seconds in ANALYSIS_SECONDS.items()},
               "ngspice_s": sum(ANALYSIS_SECONDS.values()),
               "cpu_s": cpu_seconds()}
    print_figures(printed, "margin")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.ModelInputError, measure.MeasureError, OSError, ValueError) as problem:
        print(f"margin bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
