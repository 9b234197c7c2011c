import math

import numpy as np

import measure
from block_runs import EDGE, F_REF, HARMONICS, PERIOD, BenchError, edge_sources, logic_sources, simulate, trim_bits
from model import loop

# The first edges put about 1 fC more than a locked cycle into the filter. The charge on both
# capacitors settles within that cycle, but vctrl alone takes four more while C2 shares it with
# C1, so the charge is read from both plates and the ripple only from the fourth cycle on.
CHARGE_SETTLE = 1
RIPPLE_SETTLE = 3
# The secant of two runs replaces the pair run's advance gain only when the offsets lie apart
# and the two gains agree within a factor of two.
SECANT_SPAN = 0.05e-12
FALL = EDGE + 41.5e-9  # where every falling edge of ref and div starts
SAMPLE = 1e-9  # the filter is sampled this long before each ref edge


# RIPPLE RUN ON TRANSISTORS

def ref_edge(offset):
    # Each copy's later edge lies at EDGE, so the copies reset together and the solver's
    # small steps around that edge serve all of them at once.
    return EDGE - max(offset, 0.0)


def ripple_run(env, v96, offsets, name, stop, reltol, settle, built):
    """pfd, cp_core and loop_filter once for each trim code, div delayed by that code's offset.

    Returns each code's ripple phasors, read after settle cycles, and its net charge a cycle.
    """
    vdd = env["vdd"]
    if whole_cycles(stop) - settle < 3:
        raise BenchError(f"{name}: a run of {stop * 1e6:.2f} us leaves fewer than 3 cycles to read")
    paths = []
    for code, offset in offsets.items():
        suffix = str(code)
        ref_at = ref_edge(offset)
        div_at = ref_at + offset
        levels = {"hold": 0, "pre": 0, "cal": 0, "half": 0, **trim_bits(code)}
        sources = logic_sources(f"c{suffix}_", levels, vdd)
        paths.append(f"""
* TRIM CODE {code}, div {offset * 1e12:.3f} ps after ref
{edge_sources(f"ref{suffix}", ref_at, vdd, FALL - ref_at)}
{edge_sources(f"div{suffix}", div_at, vdd, FALL - div_at)}
xpfd{suffix} vdd 0 rst ref{suffix} div{suffix} up{suffix} dn{suffix} slip{suffix} div_late{suffix} pfd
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
.options reltol={reltol} klu bypass=1
"""
    saves = " ".join(f"v(vctrl{code}) v(xfilter{code}.nz)" for code in offsets)
    control = f"""
save {saves}
tran {env["step"]:.3e} {stop:.4e} 0 {env["step"]:.3e}
write {name}.raw {saves}
"""
    codes = ", ".join(str(code) for code in offsets)
    simulate(env, name, f"ripple of pfd, cp_core and loop_filter at trim codes {codes}", body, control)
    waves = measure.read_raw(env["dir"] / f"{name}.raw")
    time = measure.trace(waves, "time")
    found = {}
    for code, offset in offsets.items():
        vctrl = measure.trace(waves, f"vctrl{code}")
        nz = measure.trace(waves, f"xfilter{code}.nz")
        reference = ref_edge(offset)
        phasors, _ = ripple_phasors(time, vctrl, whole_cycles(stop, reference) - settle, reference)
        charge, spread = net_charge(time, vctrl, nz, built, reference)
        found[code] = {"raw": phasors, "charge": charge, "spread": spread}
    return found


def whole_cycles(stop, reference=EDGE):
    return math.floor((stop - reference) / PERIOD + 1e-9)


def ripple_phasors(time, volts, cycles=6, reference=EDGE):
    """Complex amplitudes at k f_ref over the last whole cycles, and the drift's slope there.

    Phases are taken from the ref edge at reference.
    """
    last = reference + whole_cycles(time[-1], reference) * PERIOD
    first = last - cycles * PERIOD
    if cycles < 3 or first < time[0]:
        raise BenchError("ripple run is shorter than its analysis window")
    # drift from samples one period apart, just before each ref edge
    marks = first + PERIOD * np.arange(cycles + 1) - SAMPLE
    drift = np.polyfit(marks, np.interp(marks, time, volts), 2)
    grid = np.linspace(first, last, cycles * 8000, endpoint=False)
    values = np.interp(grid, time, volts) - np.polyval(drift, grid)
    phasors = []
    for k in HARMONICS:
        rotation = np.exp(-2j * math.pi * k * F_REF * (grid - reference))
        phasors.append(2 * np.mean(values * rotation))
    slope = np.polyval(np.polyder(drift), (first + last) / 2)
    return np.array(phasors), float(slope)


def net_charge(time, vctrl, nz, built, reference=EDGE):
    """Net charge a cycle into the filter, the mean over every cycle after the first, and the
    standard error of that mean.

    The filter's charge C1 v(nz) + C2 v(vctrl) is read just before each ref edge.
    """
    marks = reference - SAMPLE + PERIOD * np.arange(CHARGE_SETTLE, whole_cycles(time[-1] + SAMPLE, reference) + 1)
    if marks.size < 4:
        raise BenchError("ripple run holds fewer than three cycles to read its charge from")
    stored = built["c1"] * np.interp(marks, time, nz) + built["c2"] * np.interp(marks, time, vctrl)
    cycles = np.diff(stored)
    return float(np.mean(cycles)), float(np.std(cycles, ddof=1) / math.sqrt(cycles.size))


def locked_ripple(phasors, charge, landing, built):
    """The ripple less the part that a residual net charge a cycle leaves.

    In lock the net charge is zero, so its own ripple, 2 f_ref q Z(j k w_ref), is taken out
    with the filter as built, landing where the later source turns on.
    """
    k = np.asarray(HARMONICS, dtype=float)
    s = 2j * math.pi * F_REF * k
    left = 2 * F_REF * charge * np.exp(-s * landing) * loop.filter_impedance(s, built["r"], built["c1"], built["c2"])
    return phasors - left


# BALANCED RIPPLE

def landing(offset, pump):
    # the residual lands where the earlier source's pulse ends, behind the later edge
    direction = "up" if offset >= 0 else "down"
    return max(offset, 0.0) + pump[f"advance_end_{direction}"]


def next_offset(runs, pump):
    """The offset that nulls the net charge, from the last run and its advance gain.

    After two runs the secant of their charges is the advance gain as the ripple run itself sees it.
    """
    last = runs[-1]
    gain_up, gain_down = loop.require_positive(pump, ["advance_gain_up", "advance_gain_down"])
    if len(runs) > 1:
        before = runs[-2]
        span = last["offset"] - before["offset"]
        if abs(span) > SECANT_SPAN:
            secant = (last["charge"] - before["charge"]) / span
            measured = gain_up if last["offset"] > 0 else gain_down
            if 0.5 < secant / measured < 2:
                gain_up = gain_down = secant
    return loop.rebalanced_offset(last["offset"], last["charge"], gain_up, gain_down)


def judge_runs(found, offsets, pumps, built, history):
    for code, run in found.items():
        corrected = locked_ripple(run["raw"], run["charge"], landing(offsets[code], pumps[code]), built)
        history[code].append({**run, "offset": offsets[code], "corrected": corrected,
                              "correction_db": loop.correction_db(run["raw"][0], corrected[0])})


def balanced_ripple(env, v96, pumps, built):
    """Each code's ripple at the offset that nulls its own net charge a cycle.

    pumps holds the model's pump of each code, whose balancing offset places the first run.
    The first two runs only find the offset, and are short and at a looser tolerance. Returns
    every run of each code, the last one balanced and read at the ripple's own tolerance.
    """
    history = {code: [] for code in pumps}
    short = {"stop": env["balance_stop"], "reltol": env["balance_reltol"], "settle": CHARGE_SETTLE,
             "built": built}

    # FIRST RUN AT THE MODEL'S OFFSETS
    offsets = {code: loop.balancing_offset(pump) for code, pump in pumps.items()}
    judge_runs(ripple_run(env, v96, offsets, "ripple_drift", **short), offsets, pumps, built, history)

    # SECOND RUN FROM THE ADVANCE GAIN
    offsets = {code: next_offset(history[code], pumps[code]) for code in pumps}
    judge_runs(ripple_run(env, v96, offsets, "ripple_balance", **short), offsets, pumps, built, history)

    # RIPPLE AT THE SECANT'S OFFSET
    offsets = {code: next_offset(history[code], pumps[code]) for code in pumps}
    found = ripple_run(env, v96, offsets, "ripple", env["ripple_stop"], env["reltol"], RIPPLE_SETTLE, built)
    judge_runs(found, offsets, pumps, built, history)
    return history
