#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plot_run  # noqa: E402

sys.path.insert(0, str(plot_run.ROOT / "benches"))
import measure  # noqa: E402
import pll_post  # noqa: E402


def supply(deck):
    match = re.search(r"(?m)^\.param vdd=([0-9.eE+-]+)", Path(deck).read_text(errors="replace"))
    if not match:
        raise plot_run.RunError(f"{deck}: no .param vdd")
    return float(match.group(1))


def draw(argv=None):
    parser = plot_run.arguments("Lock and calibration transient from a pll run", "lock_tt.png")
    parser.add_argument("--corner", default="tt")
    parser.set_defaults(out=None)
    args = parser.parse_args(argv)
    out = args.out or str(plot_run.ROOT / "doc" / f"lock_{args.corner}.png")
    folder = plot_run.spec_folder(args.run) / "pll" / args.corner
    source = plot_run.cells_source(args.run, ["cp_core", "vco", "comparator"])
    vdd = supply(plot_run.need(folder / "run.sp"))

    try:
        waves = measure.read_raw(plot_run.need(folder / "pll.raw"))
        time = measure.trace(waves, "time")
        ref = measure.rising_edges(time, measure.trace(waves, "xdut.ref_i"), vdd / 2)
        div = measure.rising_edges(time, measure.trace(waves, "xdut.div"), vdd / 2)
        ends, frequency = measure.windowed_frequency(ref, div, pll_post.DIVIDE, pll_post.WINDOW_CYCLES)
        vctrl = measure.trace(waves, "xdut.vctrl")
        hold = measure.trace(waves, "xdut.hold")
        search = measure.rising_edges(time, hold, vdd / 2)
        release = measure.rising_edges(time, vdd - hold, vdd / 2)
        ready = measure.rising_edges(time, measure.trace(waves, "ready"), vdd / 2)
        lock = measure.trace(waves, "lock")
        lock_rise = measure.rising_edges(time, lock, vdd / 2)
        lock_fall = measure.rising_edges(time, vdd - lock, vdd / 2)
    except measure.MeasureError as error:
        raise plot_run.RunError(str(error)) from None

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(time * 1e6, vctrl, linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Lock, trim search and stopped reference, pll bench, {args.corner}, {vdd} V, {source}", fontsize=8)
    top.grid(alpha=0.3)

    # LOCK FLAG, TRIM SEARCH AND READY
    for axis in (top, bottom):
        if search.size and release.size:
            axis.axvspan(search[0] * 1e6, release[0] * 1e6, color="tab:orange", alpha=0.2)
        if ready.size:
            axis.axvline(ready[0] * 1e6, color="0.3", linestyle="--", linewidth=0.8)
        for edge in (*lock_rise[:1], *lock_fall[-1:]):
            axis.axvline(edge * 1e6, color="tab:red", linestyle=":", linewidth=0.8)
    top.text(0.99, 0.05, "shaded: trim search (hold), dashed: ready, dotted: lock rises and falls",
             transform=top.transAxes, ha="right", fontsize=8)

    bottom.plot(ends * 1e6, frequency / 1e6, ".-", markersize=2, linewidth=0.6)
    target_mhz = pll_post.TARGET_HZ / 1e6
    band = target_mhz * pll_post.TOLERANCE
    bottom.axhspan(target_mhz - band, target_mhz + band, color="tab:green", alpha=0.3)
    bottom.set_ylim(target_mhz - 6, target_mhz + 4)
    bottom.set_ylabel("f over 8 ref cycles (MHz)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    bottom.text(0.99, 0.05, "green: 96 MHz within 0.05 %", transform=bottom.transAxes, ha="right", fontsize=8)
    return plot_run.save(figure, out)


if __name__ == "__main__":
    sys.exit(plot_run.run_main(draw))
