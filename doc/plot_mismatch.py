#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import plot_run  # noqa: E402

CONTROL_V = np.array([0.6, 0.7, 0.8, 0.9, 1.0, 1.1])  # the cal bench's steps, in order
LIMIT_PCT = 2.0
STRETCH_PCT = 1.0


def read_sample(folder):
    log = plot_run.need(folder / "run.log")
    values = plot_run.figures(log)
    for name in ("icp_ua", "mismatch_pct"):
        if name not in values:
            raise plot_run.RunError(f"{log}: no {name}")
    icp_na = 1e3 * values["icp_ua"]

    curves = {}
    for phase, worst_name in (("after", "mismatch_pct"), ("before", "mismatch_before_pct")):
        net_na = plot_run.printed_vector(log, f"net_{phase}_na")
        if net_na is None:
            continue
        if len(net_na) != CONTROL_V.size:
            raise plot_run.RunError(f"{log}: net_{phase}_na has {len(net_na)} points, "
                                    f"expected {CONTROL_V.size}")
        net_na = np.array(net_na)

        # The bench divides each phase by its own Icp, and prints only the Icp after the
        # trim, so the one before is taken back from the printed worst value.
        scale = icp_na
        worst = values.get(worst_name)
        if phase == "before" and worst:
            scale = 100 * np.max(np.abs(net_na)) / worst
        percent = 100 * net_na / scale
        if worst is not None and abs(np.max(np.abs(percent)) - worst) > 0.02 * worst + 1e-3:
            raise plot_run.RunError(f"{log}: net_{phase}_na gives {np.max(np.abs(percent)):.3f} %, "
                                    f"the log says {worst_name} = {worst:.3f} %")
        curves[phase] = percent

    if "after" not in curves:
        raise plot_run.RunError(f"{log}: no net_after_na table")
    return curves


def draw(argv=None):
    parser = plot_run.arguments("Pump mismatch against control voltage from the cal runs",
                                "mismatch.png")
    parser.add_argument("--vcal", default="0.85", help="held control voltage of the trim (default 0.85)")
    args = parser.parse_args(argv)
    folder = plot_run.spec_folder(args.run) / "cal"
    source = plot_run.cells_source(args.run, ["cp_core", "comparator"])

    # READ EVERY SEED
    runs = {}
    for corner in plot_run.CORNERS:
        first = folder / f"{corner}_vcal_{args.vcal}_sample_1"
        if not first.is_dir():
            raise plot_run.RunError(f"{first} is missing")
        seeds = sorted(folder.glob(f"{corner}_vcal_{args.vcal}_sample_*"),
                       key=lambda path: int(path.name.rsplit("_", 1)[1]))
        runs[corner] = [read_sample(seed) for seed in seeds]

    printed_before = [("before" in run) for seeds in runs.values() for run in seeds]
    phases = ["before", "after"] if any(printed_before) else ["after"]
    seed_count = min(len(seeds) for seeds in runs.values())

    # DRAW
    figure, axes = plt.subplots(len(phases), 1, sharex=True, sharey=True,
                                figsize=(6.4, 2.4 + 2.1 * len(phases)), dpi=100, squeeze=False)
    for axis, phase in zip(axes[:, 0], phases):
        for corner, seeds in runs.items():
            curves = np.array([run[phase] for run in seeds if phase in run])
            if curves.size == 0:
                continue
            colour = plot_run.COLOURS[corner]
            if len(curves) > 1:
                axis.fill_between(CONTROL_V, curves.min(axis=0), curves.max(axis=0), color=colour, alpha=0.15)
            axis.plot(CONTROL_V, curves[0], "o-", color=colour, markersize=3, linewidth=1, label=corner)
        if phase == "after":
            for level, style in ((LIMIT_PCT, "--"), (STRETCH_PCT, ":")):
                for sign in (1, -1):
                    axis.axhline(sign * level, color="0.4", linestyle=style, linewidth=0.8)
        axis.axhline(0, color="0.7", linewidth=0.5)
        heading = "before the trim, code 16" if phase == "before" else "after the trim"
        if phase == "before" and not all(printed_before):
            heading += " (missing in some runs)"
        axis.set_title(heading, fontsize=9)
        axis.set_ylabel("Iup - Idn (% of Icp)")
        axis.grid(alpha=0.3)
    if phases == ["after"]:
        axes[0, 0].set_title("after the trim (this run printed no points before it)", fontsize=9)
    axes[0, 0].legend(fontsize=8, loc="upper left")
    axes[-1, 0].set_xlabel("control voltage (V)")
    figure.suptitle(f"Pump mismatch, cal bench, {source}, trim at vcal {args.vcal} V\n"
                    f"line: seed 1, band: {seed_count} seeds, dashed: 2 % limit, dotted: 1 % stretch",
                    fontsize=9)
    return plot_run.save(figure, args.out)


if __name__ == "__main__":
    sys.exit(plot_run.run_main(draw))
