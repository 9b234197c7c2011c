import math

import numpy as np

import measure
from block_runs import EDGE, F_REF, HARMONICS, PERIOD, BenchError, edge_sources, logic_sources, simulate, trim_bits
from model import loop


# RIPPLE RUN ON TRANSISTORS

def ripple_run(env, v96, offsets, name="ripple"):
    """pfd, cp_core and loop_filter twice, trim tied at code 0 and at code 31."""
    vdd = env["vdd"]
    paths = []
    for code, offset in offsets.items():
        suffix = str(code)
        levels = {"hold": 0, "pre": 0, "cal": 0, "half": 0, **trim_bits(code)}
        sources = logic_sources(f"c{suffix}_", levels, vdd)
        paths.append(f"""
* TRIM CODE {code}, div {offset * 1e12:.1f} ps after ref
{edge_sources(f"ref{suffix}", EDGE, vdd)}
{edge_sources(f"div{suffix}", EDGE + offset, vdd)}
xpfd{suffix} vdd 0 rst ref{suffix} div{suffix} up{suffix} dn{suffix} pfd
{sources}
xcp{suffix} vdd 0 ibias{suffix} up{suffix} dn{suffix} c{suffix}_hold c{suffix}_pre c{suffix}_cal c{suffix}_half
+ c{suffix}_t4 c{suffix}_t3 c{suffix}_t2 c{suffix}_t1 c{suffix}_t0 vctrl{suffix} vcap{suffix} dum{suffix} dum{suffix} cp_core
ibias{suffix} vdd_bias ibias{suffix} 10u
ccmp_vcap{suffix} vcap{suffix} 0 10f
xfilter{suffix} vctrl{suffix} rst 0 loop_filter
.ic v(vctrl{suffix})={v96} v(xfilter{suffix}.nz)={v96}""")
    body = f"""
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vrst rst 0 0
{"".join(paths)}
.options reltol={env["reltol"]} klu bypass=1
"""
    saves = " ".join(f"v(vctrl{code})" for code in offsets)
    control = f"""
save {saves}
tran {env["step"]:.3e} 1.5u 0 {env["step"]:.3e}
write {name}.raw {saves}
"""
    simulate(env, name, "ripple of pfd, cp_core and loop_filter at the trim's end codes", body, control)
    waves = measure.read_raw(env["dir"] / f"{name}.raw")
    time = measure.trace(waves, "time")
    return {code: ripple_phasors(time, measure.trace(waves, f"vctrl{code}")) for code in offsets}


def ripple_phasors(time, volts, cycles=6):
    """Complex amplitudes at k f_ref over the last whole cycles, and the drift's slope there."""
    last = EDGE + math.floor((time[-1] - EDGE) / PERIOD + 1e-9) * PERIOD
    first = last - cycles * PERIOD
    if first < time[0]:
        raise BenchError("ripple run is shorter than its analysis window")
    # drift from samples one period apart, just before each ref edge
    marks = first + PERIOD * np.arange(cycles + 1) - 1e-9
    drift = np.polyfit(marks, np.interp(marks, time, volts), 2)
    grid = np.linspace(first, last, cycles * 8000, endpoint=False)
    values = np.interp(grid, time, volts) - np.polyval(drift, grid)
    phasors = []
    for k in HARMONICS:
        rotation = np.exp(-2j * math.pi * k * F_REF * (grid - EDGE))
        phasors.append(2 * np.mean(values * rotation))
    slope = np.polyval(np.polyder(drift), (first + last) / 2)
    return np.array(phasors), float(slope)


def locked_ripple(phasors, slope, landing, built):
    """The ripple less the part that a residual net charge per cycle leaves.

    The sources run at the model's phase offset, so a small net charge q remains each cycle
    (it shows as the drift). In lock it is zero, so its own ripple, 2 f_ref q Z(j k w_ref),
    is taken out with the filter as built, landing where the later source turns on.
    """
    residual = slope * PERIOD * (built["c1"] + built["c2"])
    k = np.asarray(HARMONICS, dtype=float)
    s = 2j * math.pi * F_REF * k
    left = 2 * F_REF * residual * np.exp(-s * landing) * loop.filter_impedance(s, built["r"], built["c1"], built["c2"])
    return phasors - left, residual
