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
    lock = measure.trace(waves, "lock")
    lock_rise = measure.rising_edges(time, lock, vdd / 2)
    lock_fall = measure.rising_edges(time, vdd - lock, vdd / 2)
    if lock_rise.size == 0:
        raise measure.MeasureError("lock never rose")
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
    # The tail holds only five independent 8-cycle windows, so the spread and the standard
    # error of the frequency error come from the one-cycle errors, the phase steps.
    cycle_error = -np.diff(phase) * REF_HZ * 100
    error_spread, error_stderr = measure.spread(cycle_error)

    # The search opens the loop on purpose, so lock is judged up to its start.
    lock_at = released + measure.lock_time(ends, frequency, TARGET_HZ, TOLERANCE, released, until=search[0])

    # Stopped reference
    # The bench stops the reference after the tail, so lock must be high at the last ref edge
    # and fall after it.
    last_ref = ref[-1]
    if time[-1] - last_ref < 2 / REF_HZ:
        raise measure.MeasureError("the run ends before the reference has been stopped for two periods")
    if np.interp(last_ref, time, lock) < vdd / 2:
        raise measure.MeasureError("lock is already low at the last reference edge")
    falls = lock_fall[lock_fall > last_ref]
    if falls.size == 0:
        raise measure.MeasureError("lock did not fall after the reference stopped")
    drops = np.count_nonzero((lock_fall > ready[0]) & (lock_fall < last_ref))

    return {
        "trim_start": measure.code_at(time, bits, vdd, released + 1e-6),
        "trim": measure.code_at(time, bits, vdd, last_ref),
        "lock_us": (lock_at - released) * 1e6,
        "lock_flag_us": (lock_rise[0] - released) * 1e6,
        "lock_delay_us": (lock_rise[0] - lock_at) * 1e6,
        "search_after_flag_ns": (search[0] - lock_rise[0]) * 1e9,
        "search_us": (search[0] - released) * 1e6,
        "ready_us": (ready[0] - released) * 1e6,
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
        "lock_drops_after_ready": drops,
        "lock_fall_periods": (falls[0] - last_ref) * REF_HZ,
        "sim_us": time[-1] * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the pll bench from its raw file")
    parser.add_argument("raw", nargs="?", default=None, help="raw file (default: $SIGNOFF_DIR/pll.raw)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--release", type=float, default=0.1e-6, help="time at which en rises, s")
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
