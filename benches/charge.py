#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from block_runs import (EDGE, PAIR_WINDOW, PERIOD, BenchError, cpu_seconds, edge_sources,  # noqa: E402
                        environment, figure, logic_sources, pump_dc_run, simulate, trim_bits,
                        vco_run)

# The window must hold the whole pair, so the charge may move only a little when it ends early
SHIFT = 5e-9
SHIFT_LIMIT = 0.1e-15
# The first pair starts from the operating point, where the floating nodes inside the drivers'
# series stacks sit at leakage levels. In lock each pair finds them where the last one left them,
# which moved the charge by 0.3 to 1.2 fC, so the bench reads the second pair.
READ = EDGE + PERIOD


def charge_between(time, current, start, stop):
    """Charge of a sampled current from start to stop, the ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise BenchError("pair deck: time and current are not two equal traces")
    if not np.all(np.diff(time) > 0) or not np.all(np.isfinite(current)):
        raise BenchError("pair deck: time does not rise or current is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"pair deck: window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))


def pair_charge(env, v96, trim):
    """Net charge into vctrl of the second of two coincident ref and div edge pairs, at the trim
    code; the first pair sets the drivers' inner nodes as a locked cycle leaves them."""
    vdd = env["vdd"]
    levels = {"hold": 0, "pre": 0, "cal": 0, "half": 0, **trim_bits(trim)}
    body = f"""
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.15n 0)
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
{edge_sources("ref", EDGE, vdd)}
{edge_sources("div", EDGE, vdd)}
xpfd vdd 0 rst ref div up dn slip div_late pfd
{logic_sources("", levels, vdd)}
ibias vdd_bias ibias 10u
vctrl vctrl 0 {v96}
xcp vdd 0 ibias up dn hold pre cal half t4 t3 t2 t1 t0 vctrl vcap dum dum cp_core
ccmp_vcap vcap 0 10f
.options reltol=1e-5 chgtol=1e-15 klu
"""
    # rounded, so that the run ends exactly where the printed stop time says
    start, stop = READ - 2e-9, round(READ + PAIR_WINDOW, 12)
    half = vdd / 2
    control = f"""
save i(vctrl) v(up) v(dn)
tran 0.5n {stop:.6e} 0 2n
meas tran q integ i(vctrl) from={start:.6e} to={stop:.6e}
meas tran up_on when v(up)={half} rise=2
meas tran up_off when v(up)={half} fall=2
meas tran dn_on when v(dn)={half} rise=2
let q_fc = 1e15*q
let reset_ps = 1e12*(up_off - up_on)
let skew_ps = 1e12*(up_on - dn_on)
echo "q_fc = $&q_fc"
echo "reset_ps = $&reset_ps"
echo "skew_ps = $&skew_ps"
write pair.raw i(vctrl) v(up) v(dn)
"""
    figures = simulate(env, "pair", "pfd driving cp_core, two coincident edge pairs", body, control)
    charge = figure(figures, "q_fc", "pair") * 1e-15
    waves = measure.read_raw(env["dir"] / "pair.raw")
    time, current = measure.trace(waves, "time"), measure.trace(waves, "i(vctrl)")
    shift = charge_between(time, current, start, stop - SHIFT) - charge_between(time, current, start, stop)
    if abs(shift) > SHIFT_LIMIT:
        raise BenchError(f"pair deck: the charge moves by {shift * 1e15:.3f} fC when the window "
                         f"ends {SHIFT * 1e9:.0f} ns early")
    return {"q": charge,
            "shift": shift,
            "reset": figure(figures, "reset_ps", "pair") * 1e-12,
            "skew": figure(figures, "skew_ps", "pair") * 1e-12}


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)

    vco = vco_run(env)
    pumps = pump_dc_run(env, vco["v96"])
    pair = pair_charge(env, vco["v96"], pumps["trim"])

    printed = {
        "qswitch_fc": abs(pair["q"]) * 1e15,
        "qswitch_signed_fc": pair["q"] * 1e15,
        "window_shift_fc": pair["shift"] * 1e15,
        "overlap_fc": pumps["mismatch"][pumps["trim"]] * pair["reset"] * 1e15,
        "reset_ps": pair["reset"] * 1e12,
        "skew_ps": pair["skew"] * 1e12,
        "skew_abs_ps": abs(pair["skew"]) * 1e12,
        "v96_v": vco["v96"],
        "trim": pumps["trim"],
        "icp_ua": pumps["icp"] * 1e6,
        "cpu_s": cpu_seconds(),
    }
    for name, value in printed.items():
        if not math.isfinite(value):
            raise BenchError(f"charge bench: {name} is not a finite number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, ValueError) as problem:
        print(f"charge bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
