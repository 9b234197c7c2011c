#!/usr/bin/env python3
"""Compare the pll bench at CI's options with its tight run at tt."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = +([\d.]+)")
SHOWN = ["lock_us", "freq_error_pct", "freq_spread_pct", "freq_stderr_pct", "spo_ps", "spo_signed_ps",
         "spo_spread_ps", "spo_stderr_ps", "phase_step_rms_ps", "trim", "idd_ma", "cpu_s"]

# LIMITS
SPO_PS = 5.0
LOCK_US = 0.2
PHASE_STEP_PS = 43.0


def read_run(folder):
    logs = sorted(Path(folder).glob("spec/pll/*/run.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder}: expected one pll run.log, found {len(logs)}")
    # The deck prints to run.log and pll_post.py to post.log
    post = logs[0].with_name("post.log")
    text = logs[0].read_text(errors="replace") + (post.read_text(errors="replace") if post.is_file() else "")
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    seconds = ANALYSIS.findall(text)
    if seconds:
        found["cpu_s"] = max(map(float, seconds))
    missing = [name for name in ("lock_us", "spo_ps", "phase_step_rms_ps") if name not in found]
    if missing:
        raise ValueError(f"{logs[0]}: no {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ci", help="signoff sim folder of the run at CI's options")
    parser.add_argument("tight", help="signoff sim folder of the tight run")
    args = parser.parse_args(argv)
    try:
        ci, tight = read_run(args.ci), read_run(args.tight)
    except (OSError, ValueError) as error:
        print(f"pll_accuracy: error: {error}", file=sys.stderr)
        return 1

    # TABLE
    print(f"{'figure':<20}{'ci':>14}{'tight':>14}{'ci - tight':>14}")
    for name in SHOWN:
        if name in ci or name in tight:
            left, right = ci.get(name, float("nan")), tight.get(name, float("nan"))
            print(f"{name:<20}{left:>14.6g}{right:>14.6g}{left - right:>14.4g}")

    # VERDICT
    failures = []
    if not abs(ci["spo_ps"] - tight["spo_ps"]) <= SPO_PS:
        failures.append(f"spo_ps differs from the tight run by more than {SPO_PS} ps")
    if not abs(ci["lock_us"] - tight["lock_us"]) <= LOCK_US:
        failures.append(f"lock_us differs from the tight run by more than {LOCK_US} us")
    if not ci["phase_step_rms_ps"] <= PHASE_STEP_PS:
        failures.append(f"phase_step_rms_ps at CI's options is above {PHASE_STEP_PS} ps")
    for failure in failures:
        print(f"pll_accuracy: fail: {failure}")
    print("pll_accuracy: " + ("FAIL" if failures else "pass"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
