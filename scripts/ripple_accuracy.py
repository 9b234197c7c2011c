#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop  # noqa: E402

LIMIT_DB = 0.5
CODES = (0, 31)


def read_ripple(folder):
    tables = sorted(Path(folder).glob("spec/model/*/ripple.csv"))
    if len(tables) != 1:
        raise ValueError(f"{folder}: expected one model ripple.csv, found {len(tables)}")
    with open(tables[0], newline="") as handle:
        rows = list(csv.DictReader(handle))
    first = [row for row in rows if row.get("harmonic") == "1"]
    if not first:
        raise ValueError(f"{tables[0]}: no row for harmonic 1")
    ripple = {}
    for code in CODES:
        try:
            ripple[code] = float(first[0][f"tran_code{code}_uv"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{tables[0]}: tran_code{code}_uv is missing or not a number") from None
        if not ripple[code] > 0:
            raise ValueError(f"{tables[0]}: tran_code{code}_uv is not positive")
    return ripple


def differences_db(normal, halved):
    return {code: abs(20 * math.log10(halved[code] / normal[code])) for code in CODES}


def main():
    parser = argparse.ArgumentParser(description="The ripple run against one with halved tolerances")
    parser.add_argument("normal")
    parser.add_argument("halved")
    args = parser.parse_args()
    try:
        normal = read_ripple(args.normal)
        halved = read_ripple(args.halved)
    except (OSError, ValueError) as problem:
        print(f"ripple accuracy: {problem}", file=sys.stderr)
        return 1
    moved = differences_db(normal, halved)
    for code in CODES:
        print(f"code {code}: {normal[code]:.3f} uV at reltol 1e-6, {halved[code]:.3f} uV halved, "
              f"difference {moved[code]:.3f} dB")
    code, worst = loop.worst(moved)
    verdict = "within" if worst < LIMIT_DB else "NOT within"
    print(f"ripple_accuracy_db = {worst:.4f} at code {code} ({verdict} {LIMIT_DB} dB)")
    return 0 if worst < LIMIT_DB else 1


if __name__ == "__main__":
    sys.exit(main())
