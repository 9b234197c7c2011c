#!/usr/bin/env python3
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plot_run  # noqa: E402

TARGET_MHZ = 96
WINDOW_V = (0.6, 1.1)
SUPPLY_ENDS = (1.62, 1.98)


def tuning(log):
    text = log.read_text(errors="replace")
    points = [(float(volts), float(mhz)) for volts, mhz in
              re.findall(r"coarse: vctrl ([-+0-9.eE]+) V, ([-+0-9.eE]+) MHz", text)]
    if len(points) < 3:
        raise plot_run.RunError(f"{log}: {len(points)} 'coarse:' lines, expected the whole sweep")
    values = plot_run.figures(log)
    for name in ("v96_v", "kvco_mhz_per_v"):
        if name not in values:
            raise plot_run.RunError(f"{log}: no {name}")
    volts, mhz = zip(*sorted(points))
    return volts, mhz, values["v96_v"], values["kvco_mhz_per_v"]


def draw(argv=None):
    parser = plot_run.arguments("VCO tuning curves from the vco runs", "vco_tuning.png")
    args = parser.parse_args(argv)
    folder = plot_run.spec_folder(args.run) / "vco"
    source = plot_run.cell_source(args.run, "vco")

    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    axis.axvspan(*WINDOW_V, color="tab:green", alpha=0.12, label="0.6 to 1.1 V")
    axis.axhline(TARGET_MHZ, color="0.3", linestyle="--", linewidth=0.8)

    # SUPPLY ENDS, WHERE THE RUN HAS THEM
    ends_drawn = False
    for corner in plot_run.CORNERS:
        for vdd in SUPPLY_ENDS:
            log = folder / f"{corner}_vdd_{vdd}" / "run.log"
            if not log.is_file():
                continue
            volts, mhz, _, _ = tuning(plot_run.need(log))
            axis.plot(volts, mhz, color=plot_run.COLOURS[corner], linewidth=0.6, alpha=0.5)
            ends_drawn = True

    # NOMINAL SUPPLY
    for corner in plot_run.CORNERS:
        volts, mhz, v96, kvco = tuning(plot_run.need(folder / corner / "run.log"))
        colour = plot_run.COLOURS[corner]
        axis.plot(volts, mhz, "o-", color=colour, markersize=3, linewidth=1.2,
                  label=f"{corner}: V96 {v96:.3f} V, Kvco {kvco:.0f} MHz/V")
        axis.plot([v96], [TARGET_MHZ], "x", color=colour, markersize=8)

    axis.set_xlim(left=0)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("control voltage (V)")
    axis.set_ylabel("VCO frequency (MHz)")
    note = ", thin: vdd 1.62 and 1.98 V" if ends_drawn else ""
    axis.set_title(f"VCO tuning, vco bench, {source}, loaded by the divider\n"
                   f"dashed: 96 MHz, x: V96 from the fine pass{note}", fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    return plot_run.save(figure, args.out)


if __name__ == "__main__":
    sys.exit(plot_run.run_main(draw))
