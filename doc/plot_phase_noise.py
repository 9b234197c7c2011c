#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plot_run  # noqa: E402

HEADER = ("offset_hz", "dbc_per_hz")


def draw(argv=None):
    parser = plot_run.arguments("Estimated phase noise from the model runs", "phase_noise.png")
    args = parser.parse_args(argv)
    tables = plot_run.model_tables(args.run, "phase_noise.csv", HEADER)

    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner, table in tables.items():
        axis.semilogx(table["offset_hz"], table["dbc_per_hz"], color=plot_run.COLOURS[corner],
                      linewidth=1.2, label=corner)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title("Estimated output phase noise, model from .noise of the blocks\n"
                   "an estimate, not a transient noise run", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    return plot_run.save(figure, args.out)


if __name__ == "__main__":
    sys.exit(plot_run.run_main(draw))
