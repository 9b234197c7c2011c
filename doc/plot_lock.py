#!/usr/bin/env python3
"""Draw doc/lock_tt.png, the lock and calibration transient, from a pll run's raw file."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import pll_post  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="pll.raw of one run")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="pll bench, tt, cp_core extracted")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "lock_tt.png"))
    args = parser.parse_args(argv)

    waves = measure.read_raw(args.raw)
    time = measure.trace(waves, "time")
    ref = measure.rising_edges(time, measure.trace(waves, "xdut.ref_i"), args.vdd / 2)
    div = measure.rising_edges(time, measure.trace(waves, "xdut.div"), args.vdd / 2)
    ends, frequency = measure.windowed_frequency(ref, div, pll_post.DIVIDE, pll_post.WINDOW_CYCLES)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(time * 1e6, measure.trace(waves, "xdut.vctrl"), linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(args.title)
    top.grid(alpha=0.3)
    bottom.plot(ends * 1e6, frequency / 1e6, ".-", markersize=2, linewidth=0.6)
    bottom.axhspan(96 * (1 - 5e-4), 96 * (1 + 5e-4), color="tab:green", alpha=0.3)
    bottom.set_ylim(90, 100)
    bottom.set_ylabel("f over 8 ref cycles (MHz)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
