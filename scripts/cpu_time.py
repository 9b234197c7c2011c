#!/usr/bin/env python3
"""CPU seconds of every ngspice run under a sign-off folder, summed by bench."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = +([\d.]+)")


def main(folder):
    folder = Path(folder)
    if not folder.is_dir():
        print(f"cpu_time: {folder} is not a folder", file=sys.stderr)
        return 1
    seconds, runs, longest = defaultdict(float), defaultdict(int), defaultdict(float)
    unread = []
    logs = sorted(folder.glob("spec/*/*/run.log"))
    if not logs:
        print(f"cpu_time: no run log under {folder}/spec", file=sys.stderr)
        return 1
    for log in logs:
        bench = log.parent.parent.name
        found = ANALYSIS.findall(log.read_text(errors="replace"))
        if not found:
            unread.append(log)
            continue
        value = max(map(float, found))
        seconds[bench] += value
        runs[bench] += 1
        longest[bench] = max(longest[bench], value)
    for bench in sorted(seconds):
        print(f"cpu: bench {bench}: {runs[bench]} runs, {seconds[bench]:.0f} s in all, longest {longest[bench]:.0f} s")
    print(f"cpu: all benches: {sum(seconds.values()):.0f} s")
    for log in unread:
        print(f"cpu_time: {log.parent.relative_to(folder)} has no analysis time in its log", file=sys.stderr)
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sitclk"))
