#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

REF_HZ = 12e6
DIVIDE = 8
TARGET_HZ = REF_HZ * DIVIDE
TOLERANCE = 0.0005
WINDOW_CYCLES = 8


def figures(waves, vdd, released):
    time = measure.trace(waves, "time")
    ref = measure.rising_edges(time, measure.trace(waves, "xdut.ref_i"), vdd / 2)
    div = measure.rising_edges(time, measure.trace(waves, "xdut.div"), vdd / 2)
    ready = measure.rising_edges(time, measure.trace(waves, "ready"), vdd / 2)
    if ready.size == 0:
        raise measure.MeasureError("ready never rose")
    hold = measure.trace(waves, "xdut.hold")
    search = measure.rising_edges(time, hold, vdd / 2)
    release = measure.rising_edges(time, vdd - hold, vdd / 2)
    if search.size == 0 or release.size == 0 or not search[0] < release[0] < ready[0]:
        raise measure.MeasureError("hold does not rise and fall once before ready")
    ends, frequency = measure.windowed_frequency(ref, div, DIVIDE, WINDOW_CYCLES)
    starts = ends - WINDOW_CYCLES / REF_HZ
    after = starts >= ready[0]
    settling = (starts >= release[0]) & (ends <= ready[0])
    if not after.any() or not settling.any():
        raise measure.MeasureError("no whole frequency window after ready, or between release and ready")
    bits = [measure.trace(waves, f"xdut.t{bit}") for bit in range(5)]

    # Spread after ready
    phase = measure.phase_errors(ref, div, ready[0])
    phase_spread, phase_stderr = measure.spread(phase)
    error = (frequency[after] / TARGET_HZ - 1) * 100
    # The windows overlap, so only every WINDOW_CYCLES-th one counts for the standard error
    error_spread, error_stderr = measure.spread(error, stride=WINDOW_CYCLES)

    return {
        "trim_start": measure.code_at(time, bits, vdd, released + 1e-6),
        "trim": measure.code_at(time, bits, vdd, time[-1]),
        # The search opens the loop on purpose, so lock is judged up to its start.
        "lock_us": measure.lock_time(ends, frequency, TARGET_HZ, TOLERANCE, released, until=search[0]) * 1e6,
        "search_us": search[0] * 1e6,
        "settling_error_pct": float(np.max(np.abs(frequency[settling] / TARGET_HZ - 1)) * 100),
        "freq_error_pct": float(np.max(np.abs(frequency[after] / TARGET_HZ - 1)) * 100),
        "freq_spread_pct": error_spread,
        "freq_stderr_pct": error_stderr,
        "spo_ps": abs(float(np.mean(phase))) * 1e12,
        "spo_signed_ps": float(np.mean(phase)) * 1e12,
        "spo_spread_ps": phase_spread * 1e12,
        "spo_stderr_ps": phase_stderr * 1e12,
        "phase_step_rms_ps": measure.step_rms(phase) * 1e12,
        "spo_cycles": phase.size,
        "ready_us": ready[0] * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the pll bench from its raw file")
    parser.add_argument("raw", nargs="?", default=None, help="raw file (default: $SIGNOFF_DIR/pll.raw)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--release", type=float, default=0.1e-6, help="time at which rstn rises, s")
    args = parser.parse_args(argv)
    raw = args.raw or Path(os.environ.get("SIGNOFF_DIR", "."), "pll.raw")
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        found = figures(measure.read_raw(raw), vdd, args.release)
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"pll_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
