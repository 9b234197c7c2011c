#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_runs import (BenchError, cpu_seconds, environment, logic_sources, pump_dc_run,  # noqa: E402
                        simulate, trim_bits)

LSB = 0.25e-6
VCTRL = (0.6, 0.85, 1.1)
COLD, HOT = -40.0, 85.0


def mismatch_over_temperature(env, trim):
    """Iup - Idn into vctrl at each control voltage, the trim code fixed, over -40 to 85 C."""
    vdd = env["vdd"]
    levels = {"up": 1, "dn": 1, "hold": 0, "pre": 0, "cal": 0, "half": 0, **trim_bits(trim)}
    body = f"""
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
ibias vdd_bias ibias 10u
{logic_sources("", levels, vdd)}
vctrl vctrl 0 0.85
vcap vcap 0 0.85
xcp vdd 0 ibias up dn hold pre cal half t4 t3 t2 t1 t0 vctrl vcap dum dum cp_core
"""
    steps = []
    for index, volts in enumerate(VCTRL):
        steps.append(f"""alter vctrl dc = {volts}
alter vcap dc = {volts}
dc temp {COLD} {HOT} 125
wrdata drift_{index}.txt i(vctrl)""")
    simulate(env, "drift", "cp_core mismatch at a fixed code from -40 to 85 C", body, "\n".join(steps))
    curves = {}
    for index, volts in enumerate(VCTRL):
        table = np.loadtxt(env["dir"] / f"drift_{index}.txt", ndmin=2)
        if table.shape != (2, 2) or not np.allclose(table[:, 0], [COLD, HOT]):
            raise BenchError(f"drift deck: the sweep at {volts} V is not the two temperatures")
        curves[volts] = table[:, 1]
    return curves


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)

    # The code that the search gives at the corner's own temperature
    pumps = pump_dc_run(env, 0.85)
    curves = mismatch_over_temperature(env, pumps["trim"])

    # The instrument's current is Iup - Idn, positive into vctrl
    shift = {volts: values[1] - values[0] for volts, values in curves.items()}
    worst = max(shift, key=lambda volts: abs(shift[volts]))
    printed = {
        "trim": pumps["trim"],
        "icp_ua": pumps["icp"] * 1e6,
        "drift_pct": 100 * abs(shift[worst]) / pumps["icp"],
        "drift_signed_na": shift[worst] * 1e9,
        "drift_lsb": abs(shift[worst]) / LSB,
        "drift_at_v": worst,
        "cpu_s": cpu_seconds(),
    }
    for volts, value in shift.items():
        printed[f"drift_{round(volts * 100)}_na"] = value * 1e9
    for name, value in printed.items():
        if not math.isfinite(value):
            raise BenchError(f"drift bench: {name} is not a finite number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as problem:
        print(f"drift bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
