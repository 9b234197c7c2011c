#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402
import measure  # noqa: E402
import ripple_runs  # noqa: E402
from block_runs import BenchError  # noqa: E402

LIMIT_DB = 0.5
LABELS = {"code0": "code 0", "code31": "code 31", "trim": "searched code"}
# ends of the window in us, read as the bench reads its runs
ENDS = (0.35, 0.6, 0.75, 1.0, 1.25, 1.5)


def model_folder(folder):
    folders = sorted(Path(folder).glob("spec/model/*/"))
    if len(folders) != 1:
        raise ValueError(f"{folder}: expected one model run, found {len(folders)}")
    return folders[0]


def read_ripple(folder):
    table = model_folder(folder) / "ripple.csv"
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    first = [row for row in rows if row.get("harmonic") == "1"]
    if not first:
        raise ValueError(f"{table}: no row for harmonic 1")
    ripple = {}
    for label in LABELS:
        try:
            ripple[label] = float(first[0][f"tran_{label}_uv"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{table}: tran_{label}_uv is missing or not a number") from None
        if not ripple[label] > 0:
            raise ValueError(f"{table}: tran_{label}_uv is not positive")
    return ripple


def differences_db(normal, halved):
    return {label: abs(20 * math.log10(halved[label] / normal[label])) for label in LABELS}


def compare(normal_folder, halved_folder):
    normal = read_ripple(normal_folder)
    halved = read_ripple(halved_folder)
    moved = differences_db(normal, halved)
    for label, name in LABELS.items():
        print(f"{name}: {normal[label]:.3f} uV at reltol 1e-6, {halved[label]:.3f} uV halved, "
              f"difference {moved[label]:.3f} dB")
    label, worst = loop.worst(moved)
    verdict = "within" if worst < LIMIT_DB else "NOT within"
    print(f"ripple_accuracy_db = {worst:.4f} at {LABELS[label]} ({verdict} {LIMIT_DB} dB)")
    return 0 if worst < LIMIT_DB else 1


# WINDOWS OF ONE RUN

def filter_capacitance(log):
    text = Path(log).read_text(errors="replace")
    values = {}
    for name in ("filter_c1_pf", "filter_c2_pf"):
        match = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)$", text)
        if not match:
            raise ValueError(f"{log}: no {name}")
        values[name] = float(match.group(1)) * 1e-12
    return values["filter_c1_pf"], values["filter_c2_pf"]


def windows(folder):
    """Each ripple run's net charge and 12 MHz ripple read over windows that end earlier.

    Windows start at ref's nominal edge, within 0.2 ns of each copy's own, which moves no magnitude.
    """
    run = model_folder(folder)
    c1, c2 = filter_capacitance(run / "command.log")
    built = {"c1": c1, "c2": c2}
    raws = sorted(run.glob("ripple*.raw"))
    if not raws:
        raise ValueError(f"{run}: no ripple run")
    for raw in raws:
        waves = measure.read_raw(raw)
        time = measure.trace(waves, "time")
        for name in sorted(name for name in waves if name.startswith("vctrl")):
            nz = measure.trace(waves, "xfilter" + name[len("vctrl"):] + ".nz")
            for end in ENDS:
                if time[-1] < end * 1e-6 - 1e-12:
                    continue
                inside = time <= end * 1e-6 + 1e-12
                charge, spread = ripple_runs.net_charge(time[inside], waves[name][inside], nz[inside], built)
                line = f"{raw.stem} {name}: to {end:.2f} us, charge {charge * 1e15:+.4f} fC (standard error {spread * 1e15:.4f})"
                cycles = ripple_runs.whole_cycles(end * 1e-6) - ripple_runs.RIPPLE_SETTLE
                if cycles >= 3:
                    phasors, _ = ripple_runs.ripple_phasors(time[inside], waves[name][inside], cycles)
                    line += f", ripple over {cycles} cycles {abs(phasors[0]) * 1e6:.4f} uV"
                print(line)
    return 0


def main():
    parser = argparse.ArgumentParser(description="The ripple runs against ones with halved tolerances, "
                                                 "or one run read over shorter windows")
    parser.add_argument("normal")
    parser.add_argument("halved", nargs="?")
    parser.add_argument("--windows", action="store_true", help="read the runs of NORMAL over shorter windows")
    args = parser.parse_args()
    try:
        if args.windows:
            return windows(args.normal)
        if not args.halved:
            parser.error("the halved run's folder is missing")
        return compare(args.normal, args.halved)
    except (BenchError, measure.MeasureError, OSError, ValueError) as problem:
        print(f"ripple accuracy: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
