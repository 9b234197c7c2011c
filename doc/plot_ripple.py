#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402
import numpy as np  # noqa: E402

import plot_run  # noqa: E402

CODES = {"code0": ("code 0", "tab:blue"), "code31": ("code 31", "tab:orange"),
         "trim": ("searched code", "tab:green")}
HEADER = ("harmonic", "freq_hz", *(f"{kind}_{label}_uv" for label in CODES for kind in ("model", "tran")))


def positive(values):
    values = np.asarray(values, float)
    return np.where(values > 0, values, np.nan)


def draw(argv=None):
    parser = plot_run.arguments("Control ripple spectrum, model against the transistor run", "ripple.png")
    args = parser.parse_args(argv)
    tables = plot_run.model_tables(args.run, "ripple.csv", HEADER)
    source = plot_run.cell_source(args.run, "cp_core")

    figure, axes = plt.subplots(len(tables), 1, sharex=True, figsize=(6.4, 1.6 + 1.8 * len(tables)), dpi=100)
    for axis, (corner, table) in zip(np.atleast_1d(axes), tables.items()):
        mhz = np.array(table["freq_hz"]) / 1e6
        for label, (name, colour) in CODES.items():
            axis.plot(mhz, positive(table[f"model_{label}_uv"]), "o-", color=colour,
                      markerfacecolor="none", markersize=5, linewidth=0.8, label=f"model, {name}")
            axis.plot(mhz, positive(table[f"tran_{label}_uv"]), "s", color=colour, markersize=3,
                      label=f"transistors, {name}")
        axis.set_yscale("log")
        axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
        axis.set_ylabel("ripple (uV)")
        axis.text(0.99, 0.92, corner, transform=axis.transAxes, ha="right", va="top", fontsize=9)
        axis.grid(alpha=0.3, which="both")
    first = np.atleast_1d(axes)[0]
    first.legend(fontsize=7, ncol=3, loc="lower left")
    first.set_title("Control ripple at the harmonics of 12 MHz, trim at codes 0 and 31 and the searched code\n"
                    f"model against balanced transistor runs of pfd, {source} and loop_filter", fontsize=9)
    np.atleast_1d(axes)[-1].set_xlabel("frequency (MHz)")
    return plot_run.save(figure, args.out)


if __name__ == "__main__":
    sys.exit(plot_run.run_main(draw))
