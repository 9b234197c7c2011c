#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

STEPS = 6
AGREEMENT_NA = 20.0
TRIM = re.compile(r"(?m)^trim = (\S+)$")
RUN = re.compile(r"^tt_(?:[\w.]+_)?vcal_(?P<vcal>[0-9.]+)_sample_(?P<sample>\d+)$")


def readings(text, name="net_after_na"):
    """The vector that ngspice's print wrote as a table of index, time and value."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words[:3] == ["Index", "time", name]:
            break
    else:
        raise ValueError(f"no {name} table")
    values = []
    for line in lines[number + 2:number + 2 + STEPS]:
        words = line.split()
        try:
            if len(words) != 3 or words[0] != str(len(values)):
                raise ValueError
            values.append(float(words[2]))
        except ValueError:
            raise ValueError(f"{name} table row {len(values)} is garbled: {line!r}") from None
    if len(values) != STEPS:
        raise ValueError(f"{name} table has {len(values)} rows, not {STEPS}")
    return values


def read_runs(folder):
    runs = {}
    for log in sorted(Path(folder).glob("spec/cal/*/run.log")):
        match = RUN.match(log.parent.name)
        if not match:
            continue
        text = log.read_text(errors="replace")
        trims = TRIM.findall(text)
        if len(trims) != 1:
            raise ValueError(f"{log}: no single trim figure")
        key = (int(match["sample"]), float(match["vcal"]))
        runs[key] = {"trim": round(float(trims[0])), "readings": readings(text)}
    if not runs:
        raise ValueError(f"{folder}: no cal runs at tt")
    return runs


def compare(runs, low=0.6, high=1.1):
    """Samples whose search ended on one code at both vcal, with their readings' worst difference."""
    pairs = []
    for sample in sorted({key[0] for key in runs}):
        if (sample, low) not in runs or (sample, high) not in runs:
            raise ValueError(f"sample {sample} lacks a run at vcal {low} or {high}")
        first, second = runs[(sample, low)], runs[(sample, high)]
        if first["trim"] != second["trim"]:
            continue
        worst = max(abs(a - b) for a, b in zip(first["readings"], second["readings"]))
        pairs.append((sample, first["trim"], first["readings"], second["readings"], worst))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch readings of one code at vcal 0.6 and 1.1 V")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        pairs = compare(read_runs(args.folder))
    except (OSError, ValueError) as problem:
        print(f"cal_windows: {problem}", file=sys.stderr)
        return 1
    if not pairs:
        print("cal_windows: no sample ended on the same code at both vcal", file=sys.stderr)
        return 1
    for sample, trim, low, high, worst in pairs:
        print(f"sample {sample}, code {trim}")
        print("  vctrl (V)      " + " ".join(f"{0.6 + 0.1 * k:7.1f}" for k in range(STEPS)))
        print("  vcal 0.6 (nA)  " + " ".join(f"{value:7.1f}" for value in low))
        print("  vcal 1.1 (nA)  " + " ".join(f"{value:7.1f}" for value in high))
        verdict = "within" if worst <= AGREEMENT_NA else "outside"
        print(f"  worst difference {worst:.1f} nA, {verdict} {AGREEMENT_NA:.0f} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
