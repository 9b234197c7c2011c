#!/usr/bin/env python3
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plot_run  # noqa: E402

HEADER = ("freq_hz", "mag_db", "phase_deg")


def draw(argv=None):
    parser = plot_run.arguments("Open-loop gain from the model runs", "loop_gain.png")
    args = parser.parse_args(argv)
    tables = plot_run.model_tables(args.run, "loop_gain.csv", HEADER)

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    for corner, table in tables.items():
        colour = plot_run.COLOURS[corner]
        magnitude.semilogx(table["freq_hz"], table["mag_db"], color=colour, linewidth=1.2, label=corner)
        # Unwrapped, because a phase kept in (-180, 180] jumps by 360 degrees near the margin
        phase.semilogx(table["freq_hz"], np.degrees(np.unwrap(np.radians(table["phase_deg"]))),
                       color=colour, linewidth=1.2)
    magnitude.axhline(0, color="0.3", linestyle="--", linewidth=0.8)
    phase.axhline(-180, color="0.3", linestyle="--", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Open-loop gain of the sampled loop, model from measured Kvco and the pump gain\n"
                        "(DC Icp or a advance gain at the searched code) that gives the lower margin", fontsize=10)
    magnitude.legend(fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    return plot_run.save(figure, args.out)


if __name__ == "__main__":
    sys.exit(plot_run.run_main(draw))
