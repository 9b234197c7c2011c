#!/usr/bin/env python3
"""CPU seconds of every bench run under a sign-off folder, summed by bench.

A deck's run is read from ngspice's analysis time in run.log, a command bench's from the
cpu_s figure that the command prints into command.log."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = +([\d.]+)")
COMMAND = re.compile(r"^cpu_s = +([\d.]+)$", re.M)
SIMULATED = re.compile(r"^sim_us = +([\d.eE+-]+)$", re.M)

# CPU seconds a run, from the plan's CI budget; the short benches share the rest
PER_RUN = {"pll": 2100, "cal": 40, "model": 400}
SHARED = {("margin", "charge", "drift"): 1000}
TOTAL = 210 * 60


def main(folder):
    folder = Path(folder)
    if not folder.is_dir():
        print(f"cpu_time: {folder} is not a folder", file=sys.stderr)
        return 1
    seconds, runs, longest = defaultdict(float), defaultdict(int), defaultdict(float)
    unread = []
    logs = sorted(folder.glob("spec/*/*/run.log")) + sorted(folder.glob("spec/*/*/command.log"))
    if not logs:
        print(f"cpu_time: no run log under {folder}/spec", file=sys.stderr)
        return 1
    simulated = []
    for log in logs:
        bench = log.parent.parent.name
        text = log.read_text(errors="replace")
        if log.name == "run.log":
            found = ANALYSIS.findall(text)
        else:
            found = COMMAND.findall(text)[-1:]
        if not found:
            unread.append(log)
            continue
        value = max(map(float, found))
        seconds[bench] += value
        runs[bench] += 1
        longest[bench] = max(longest[bench], value)
        span = SIMULATED.findall(text)
        if span:
            simulated.append((bench, log.parent.name, value, float(span[-1])))
    for bench in sorted(seconds):
        budget = f", budget {PER_RUN[bench]} s a run" if bench in PER_RUN else ""
        print(f"cpu: bench {bench}: {runs[bench]} runs, {seconds[bench]:.0f} s in all, "
              f"longest {longest[bench]:.0f} s{budget}")
    for bench, run, value, span in simulated:
        print(f"cpu: bench {bench}, {run}: {value:.0f} s for {span:.2f} us simulated")
    for group, budget in SHARED.items():
        ran = [bench for bench in group if bench in seconds]
        if ran:
            used = sum(seconds[bench] for bench in ran)
            print(f"cpu: {', '.join(group)}: {used:.0f} s in all, budget {budget} s")
    total = sum(seconds.values())
    print(f"cpu: all benches: {total:.0f} s ({total / 60:.0f} CPU-minutes, budget {TOTAL // 60})")
    for log in unread:
        print(f"cpu_time: {log.relative_to(folder)} has no CPU time in it", file=sys.stderr)
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sitclk"))
