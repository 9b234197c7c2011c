import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402
import measure  # noqa: E402

F_REF = 12e6
PERIOD = 1 / F_REF
DIVIDE = 8
STAGES = 5
EDGE = 10e-9  # first ref edge of every transient
HARMONICS = (1, 2, 3, 4, 5)


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("model bench: environment lacks " + ", ".join(missing))
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "reltol": float(os.environ.get("SIGNOFF_RIPPLE_RELTOL", "1e-6")),
        "balance_reltol": float(os.environ.get("SIGNOFF_BALANCE_RELTOL", "3e-6")),
        "step": float(os.environ.get("SIGNOFF_RIPPLE_STEP", "1e-9")),
        "balance_stop": float(os.environ.get("SIGNOFF_BALANCE_STOP", "0.35e-6")),
        "ripple_stop": float(os.environ.get("SIGNOFF_RIPPLE_STOP", "0.6e-6")),
    }


# NGSPICE

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set num_threads=1
"""

ANALYSIS_SECONDS = {}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FAILURE = re.compile(r"(?i)(^error|fatal|aborted|timestep too small|singular matrix|"
                     r"no such vector|failed!|could not find|unknown subckt)")


def simulate(env, name, title, body, control):
    folder = env["dir"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {env['header']}\n.include {env['netlist']}\n"
                    f"{body}\n.control\nset num_threads=1\n{control}\nrusage time\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines() if FAILURE.search(line.strip())]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit code {result.returncode}"
        raise BenchError(f"{name} deck failed: {detail} (see {name}.log)")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    seconds = sum(float(value) for value in
                  re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log))
    print(f"# {name}: ngspice analysis time {seconds:.1f} s")
    ANALYSIS_SECONDS[name] = seconds
    return figures


def figure(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck} deck printed no {name}")
    return figures[name]


def logic_sources(prefix, levels, vdd):
    """Static logic inputs, each from a DC source through an hd buffer."""
    lines = []
    for net, level in levels.items():
        lines.append(f"v{prefix}{net} {prefix}{net}_in 0 dc {vdd if level else 0}")
        lines.append(f"xb{prefix}{net} {prefix}{net}_in 0 0 vdd vdd {prefix}{net} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def trim_bits(code):
    return {f"t{bit}": (code >> bit) & 1 for bit in range(5)}


# VCO: V96, KVCO AND RING SLEW

def vco_run(env):
    vdd = env["vdd"]
    body = f"""
.param va=0.75 vb=0.95
vsupply vdd 0 {vdd}
vctrl vctrl 0 pwl(0 {{va}} 90n {{va}} 91n {{vb}} 180n {{vb}})
vrstn rstn_src 0 pwl(0 0 5n 0 5.15n {vdd})
xrstn rstn_src 0 0 vdd vdd rstn sky130_fd_sc_hd__buf_2
xvco vdd 0 vdd vctrl clk vco
xdiv vdd 0 clk rstn div divider
xclk_load1 clk 0 0 vdd vdd clk_out1 sky130_fd_sc_hd__buf_2
xclk_load2 clk 0 0 vdd vdd clk_out2 sky130_fd_sc_hd__buf_2
cclk_out clk_out1 0 50f
vref_low ref_low 0 0
xpfd_load vdd 0 rst_load ref_low div up_load dn_load slip_load div_late_load pfd
vrst_load rst_load 0 0
.ic v(xvco.r1)=0
.save v(clk) v(xvco.r1)
"""
    half = vdd / 2
    control = f"""
* COARSE PAIR
tran 5p 180n 0 50p
meas tran a0 when v(clk)={half} rise=1 td=40n
meas tran a1 when v(clk)={half} rise=3 td=40n
meas tran b0 when v(clk)={half} rise=1 td=130n
meas tran b1 when v(clk)={half} rise=3 td=130n
let fa = 2/(a1 - a0)
let fb = 2/(b1 - b0)
let vguess = 0.75 + (96e6 - fa)*0.2/(fb - fa)
let va = vguess - 0.025
let vb = vguess + 0.025
set va = $&va
set vb = $&vb

* FINE PAIR AROUND 96 MHZ
alterparam va = $va
alterparam vb = $vb
reset
tran 5p 180n 0 25p
meas tran c0 when v(clk)={half} rise=1 td=40n
meas tran c1 when v(clk)={half} rise=5 td=40n
meas tran d0 when v(clk)={half} rise=1 td=130n
meas tran d1 when v(clk)={half} rise=5 td=130n
let fc = 4/(c1 - c0)
let fd = 4/(d1 - d0)
let kvco = (fd - fc)/($vb - $va)
let v96_v = $va + (96e6 - fc)/kvco
let kvco_mhz_per_v = kvco/1e6

* RING STAGE SLEW AT MID-SUPPLY
let slope = deriv(v(xvco.r1))
meas tran rise_slew find slope when v(xvco.r1)={half} rise=3 td=130n
meas tran fall_slew find slope when v(xvco.r1)={half} fall=3 td=130n
let slew = (abs(rise_slew) + abs(fall_slew))/2
echo "v96_v = $&v96_v"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "slew = $&slew"
echo "f_low = $&fc"
echo "f_high = $&fd"
"""
    figures = simulate(env, "vco", "vco with divider load: V96, Kvco and stage slew", body, control)
    v96 = figure(figures, "v96_v", "vco")
    if not 0.45 <= v96 <= 1.25:
        raise BenchError(f"vco deck: V96 {v96:.3f} V lies outside the pump's range")
    return {"v96": v96, "kvco": figure(figures, "kvco_mhz_per_v", "vco") * 1e6,
            "slew": figure(figures, "slew", "vco")}


# PUMP AT DC: ICP, TRIM SEARCH, MISMATCH

def pump_dc_run(env, v96):
    vdd = env["vdd"]
    levels = {"up": 0, "dn": 0, "hold": 0, "pre": 0, "cal": 0, "half": 0, **trim_bits(16)}
    body = f"""
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
ibias vdd_bias ibias 10u
{logic_sources("", levels, vdd)}
* instruments: both hold their node and read the pump's current into it
vctrl vctrl 0 {v96}
vcap vcap 0 {v96}
xcp vdd 0 ibias up dn hold pre cal half t4 t3 t2 t1 t0 vctrl vcap dum dum cp_core
"""
    steps = []
    for bit in range(4, -1, -1):
        steps.append(f"""alter vt{bit} dc = {vdd}
op
let icap = i(vcap)
if icap gt 0
  alter vt{bit} dc = 0
else
  let total = $code + {1 << bit}
  set code = "$&total"
end""")
    search = "\n".join(steps)
    control = f"""
* ICP AT V96
alter vup dc = {vdd}
op
let iup = i(vctrl)
set iup = "$&iup"
alter vup dc = 0
alter vdn dc = {vdd}
op
let icp_ua = 1e6*($iup - i(vctrl))/2
echo "icp_ua = $&icp_ua"

* TRIM SEARCH IN CAL MODE
* Both sources and the half-LSB unit steer into vcap, held at V96. A positive current
* into vcap means too much up current, so the bit is cleared. The comparator's offset
* is neglected here.
alter vdn dc = 0
alter vhold dc = {vdd}
alter vcal dc = {vdd}
alter vhalf dc = {vdd}
alter vt4 dc = 0
set code = 0
{search}
echo "trim = $code"

* MISMATCH AT THE CODE, BOTH SOURCES INTO VCTRL
alter vhold dc = 0
alter vcal dc = 0
alter vhalf dc = 0
alter vup dc = {vdd}
alter vdn dc = {vdd}
dc vctrl 0.6 1.1 0.025
wrdata mismatch_curve.txt i(vctrl)
op
let mismatch = 1e9*i(vctrl)
echo "mismatch_cal_na = $&mismatch"

* MISMATCH AT V96 AT BOTH END CODES
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let mismatch = 1e9*i(vctrl)
echo "mismatch_code0_na = $&mismatch"
alter vt4 dc = {vdd}
alter vt3 dc = {vdd}
alter vt2 dc = {vdd}
alter vt1 dc = {vdd}
alter vt0 dc = {vdd}
op
let mismatch = 1e9*i(vctrl)
echo "mismatch_code31_na = $&mismatch"
"""
    figures = simulate(env, "pump_dc", "cp_core at dc: Icp, trim search and mismatch", body, control)
    trim = int(round(figure(figures, "trim", "pump_dc")))
    curve = np.loadtxt(env["dir"] / "mismatch_curve.txt", ndmin=2)
    if curve.shape[0] < 10 or curve.shape[1] < 2:
        raise BenchError("pump_dc deck: mismatch curve is short or unreadable")
    return {
        "icp": figure(figures, "icp_ua", "pump_dc") * 1e-6,
        "trim": trim,
        "curve_v": curve[:, 0],
        "curve_a": curve[:, 1],
        "mismatch": {trim: figure(figures, "mismatch_cal_na", "pump_dc") * 1e-9,
                     0: figure(figures, "mismatch_code0_na", "pump_dc") * 1e-9,
                     31: figure(figures, "mismatch_code31_na", "pump_dc") * 1e-9},
    }


# SOURCES OF REF AND DIV

def edge_sources(name, delay, vdd, width=41.5e-9):
    """A 12 MHz clock with 150 ps edges through 200 Ohm into an hd buffer."""
    return (f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.6e} 150p 150p {width:.6e} {PERIOD:.6e})\n"
            f"r{name} {name}_src {name}_r 200\n"
            f"xb{name} {name}_r 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")


# PULSE PAIR: SWITCHING CHARGE

ADVANCE = 100e-12  # phase advance of ref (or div) in the pair runs that place each source's advance pulse
# Less than 0.01 fC flows later than 30 ns after the edge, so the pair runs stop there and
# skip the second falling edges of ref and div.
PAIR_WINDOW = 30e-9
# The first pair starts from the operating point, where the floating nodes inside the drivers'
# series stacks sit at leakage levels. In lock each pair finds them where the last one left them,
# which moved the charge by 0.3 to 1.2 fC, so the pair runs read the second pair.
PAIR_READ = EDGE + PERIOD


def pulse_pair_run(env, v96, trim, ends=(0, 31)):
    """pfd driving cp_core with two edge pairs a reference period apart, the second one read:
    coincident at each code, and at the trim code also with ref, then div, early by ADVANCE."""
    vdd = env["vdd"]
    copies = {f"c{code}": (code, EDGE, EDGE) for code in sorted({trim, *ends})}
    copies["up_advance"] = (trim, EDGE - ADVANCE, EDGE)
    copies["dn_advance"] = (trim, EDGE, EDGE - ADVANCE)
    netlist = []
    for label, (code, ref_at, div_at) in copies.items():
        levels = {"hold": 0, "pre": 0, "cal": 0, "half": 0, **trim_bits(code)}
        c = f"{label}_"
        netlist.append(f"""
* {label.upper()}, TRIM CODE {code}
{edge_sources(f"ref_{label}", ref_at, vdd)}
{edge_sources(f"div_{label}", div_at, vdd)}
xpfd_{label} vdd 0 rst ref_{label} div_{label} up_{label} dn_{label} slip_{label} div_late_{label} pfd
{logic_sources(c, levels, vdd)}
ibias_{label} vdd_bias ibias_{label} 10u
vctrl_{label} vctrl_{label} 0 {v96}
xcp_{label} vdd 0 ibias_{label} up_{label} dn_{label} {c}hold {c}pre {c}cal {c}half
+ {c}t4 {c}t3 {c}t2 {c}t1 {c}t0 vctrl_{label} vcap_{label} dum_{label} dum_{label} cp_core
ccmp_vcap_{label} vcap_{label} 0 10f""")
    body = f"""
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.15n 0)
xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
{"".join(netlist)}
.options reltol=1e-5 chgtol=1e-15 klu
"""
    half = vdd / 2
    first = f"c{trim}"
    measures = []
    for label in copies:
        measures.append(f"meas tran q_{label} integ i(vctrl_{label}) from={PAIR_READ - 2e-9:.6e} "
                        f"to={PAIR_READ + PAIR_WINDOW:.6e}\n"
                        f"let q_{label}_fc = 1e15*q_{label}\n"
                        f'echo "q_{label}_fc = $&q_{label}_fc"')
    currents = " ".join(f"i(vctrl_{label})" for label in copies)
    control = f"""
save {currents} v(up_{first}) v(dn_{first})
tran 0.5n {PAIR_READ + PAIR_WINDOW:.6e} 0 2n
{chr(10).join(measures)}
meas tran up_on when v(up_{first})={half} rise=2
meas tran up_off when v(up_{first})={half} fall=2
let delay_ps = 1e12*(up_on - {PAIR_READ:.6e})
let reset_ps = 1e12*(up_off - up_on)
echo "delay_ps = $&delay_ps"
echo "reset_ps = $&reset_ps"
write pair.raw {currents}
"""
    figures = simulate(env, "pair", "pfd driving cp_core, two edge pairs", body, control)
    waves = measure.read_raw(env["dir"] / "pair.raw")
    time = measure.trace(waves, "time")
    window = (time >= PAIR_READ - 2e-9) & (time <= PAIR_READ + PAIR_WINDOW)
    runs = {}
    for label in copies:
        runs[label] = {"q": figure(figures, f"q_{label}_fc", "pair") * 1e-15,
                       "current": measure.trace(waves, f"i(vctrl_{label})")[window]}
    time = time[window] - PAIR_READ

    advances = {label: advance_pulse(time, runs[label]["current"] - runs[first]["current"], sign, label)
             for label, sign in (("up_advance", 1), ("dn_advance", -1))}

    delay = figure(figures, "delay_ps", "pair") * 1e-12
    reset = figure(figures, "reset_ps", "pair") * 1e-12
    pairs = {}
    for label, (code, ref_at, div_at) in copies.items():
        if ref_at == div_at:
            pairs[code] = {"q_pair": runs[label]["q"], "delay": delay, "reset": reset, "time": time,
                           "current": runs[label]["current"], "advances": advances}
    return pairs



def advance_pulse(time, extra, sign, label):
    """Charge a second of advance and where the advance pulse ends, from the current an advance adds.

    The pulse lands where its centroid is, which the earlier source's turn-on delays past the
    PFD's output edge. An early ref (sign +1) must add charge and an early div (sign -1) take
    it away, or the offsets that balance the ripple runs would step the wrong way.
    """
    time = np.asarray(time, dtype=float)
    extra = np.asarray(extra, dtype=float)
    if time.ndim != 1 or time.shape != extra.shape or time.size < 2 or not np.all(np.isfinite(extra)):
        raise BenchError(f"pair deck: the {label} current is not a finite trace beside time")
    charge = float(np.trapezoid(extra, time))
    least = 0.2 * ADVANCE * 20e-6
    if sign * charge < least:
        raise BenchError(f"pair deck: the {label} run adds {charge * 1e15:+.2f} fC, "
                         f"not {sign * least * 1e15:+.1f} fC or more")
    centroid = float(np.trapezoid(extra * time, time)) / charge
    return {"gain": abs(charge) / ADVANCE, "end": centroid + ADVANCE / 2}


# FILTER AS BUILT

def filter_run(env):
    body = """
xfilter vctrl rst 0 loop_filter
vrst rst 0 0
iin 0 vctrl dc 0 ac 1
"""
    control = """
ac dec 10 1k 1g
wrdata filter_z.txt v(vctrl)
"""
    simulate(env, "filter", "loop filter impedance as built", body, control)
    data = np.loadtxt(env["dir"] / "filter_z.txt", ndmin=2)
    if data.shape[0] < 20 or data.shape[1] < 3:
        raise BenchError("filter deck: impedance table is short or unreadable")
    freq, impedance = data[:, 0], data[:, 1] + 1j * data[:, 2]

    def residual(logs):
        r, c1, c2 = np.exp(logs)
        fitted = loop.filter_impedance(2j * math.pi * freq, r, c1, c2)
        ratio = np.log(fitted / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    start = np.log([5.3e3, 120e-12, 8e-12])
    fit = optimize.least_squares(residual, start)
    worst_db = 20 / math.log(10) * float(np.max(np.abs(fit.fun)))
    if worst_db > 0.5:
        raise BenchError(f"filter deck: R, C1, C2 fit the impedance only within {worst_db:.2f} dB")
    r, c1, c2 = np.exp(fit.x)
    return {"r": r, "c1": c1, "c2": c2}



# MODEL

def pump_for(code, pumps, pairs, mismatch=None):
    pair = pairs[code]
    overlap = pumps["mismatch"][code]
    time, switching = loop.switching_waveform(pair["time"], pair["current"], overlap, pair["reset"],
                                              pair["delay"])
    q_switch = float(np.trapezoid(switching, time))
    # Advance gains are measured at the trim code. The DAC sits in the up source alone, so the
    # change of mismatch at this code moves the up gain only.
    shift = overlap - pumps["mismatch"][pumps["trim"]]
    advances = pair["advances"]
    return {"icp": pumps["icp"], "mismatch": overlap if mismatch is None else mismatch,
            "reset": pair["reset"], "delay": pair["delay"], "q_switch": q_switch,
            "switching_time": time, "switching_current": switching,
            "advance_gain_up": advances["up_advance"]["gain"] + shift,
            "advance_gain_down": advances["dn_advance"]["gain"],
            "advance_end_up": advances["up_advance"]["end"], "advance_end_down": advances["dn_advance"]["end"]}


# LOOP MARGIN

def loop_runs(env, ends=(0, 31)):
    """The block runs that the loop's margin rests on, with pair copies at the end codes."""
    vco = vco_run(env)
    pumps = pump_dc_run(env, vco["v96"])
    pairs = pulse_pair_run(env, vco["v96"], pumps["trim"], ends)
    built = filter_run(env)
    return vco, pumps, pairs, built


def loop_for(vco, pumps, built):
    return {"icp": pumps["icp"], "kvco": vco["kvco"], "n": DIVIDE, "f_ref": F_REF,
            "r": built["r"], "c1": built["c1"], "c2": built["c2"]}


def margin_figures(vco, pumps, pairs, built):
    """The sampled loop's margin with the DC Icp and with each advance gain at the trim code.

    The lower of them is judged, and its loop is returned for the loop-gain table.
    """
    base = loop_for(vco, pumps, built)
    advances = pairs[pumps["trim"]]["advances"]
    gains = {"icp": pumps["icp"], "advance_up": advances["up_advance"]["gain"], "advance_down": advances["dn_advance"]["gain"]}
    found = loop.margins(base, gains)
    _, _, pm_advance = loop.lower_margin({name: found[name] for name in ("advance_up", "advance_down")})
    name, crossover_hz, pm_deg = loop.lower_margin(found)
    return {
        "loop": {**base, "icp": gains[name]},
        "printed": {
            "pm_deg": pm_deg,
            "pm_advance_deg": pm_advance,
            "pm_icp_deg": found["icp"][1],
            "pm_advance_up_deg": found["advance_up"][1],
            "pm_advance_down_deg": found["advance_down"][1],
            "crossover_khz": crossover_hz / 1e3,
            "crossover_icp_khz": found["icp"][0] / 1e3,
            "icp_ua": pumps["icp"] * 1e6,
            "advance_gain_up_ua": gains["advance_up"] * 1e6,
            "advance_gain_down_ua": gains["advance_down"] * 1e6,
            "kvco_mhz_per_v": vco["kvco"] / 1e6,
            "v96_v": vco["v96"],
            "trim": pumps["trim"],
            "filter_r_kohm": built["r"] / 1e3,
            "filter_c1_pf": built["c1"] * 1e12,
            "filter_c2_pf": built["c2"] * 1e12,
        },
    }


def print_figures(printed, bench):
    for name, value in printed.items():
        if not math.isfinite(value):
            raise BenchError(f"{bench} bench: {name} is not a finite number")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


def cpu_seconds():
    # This process and every simulation it ran, for the CI's time table
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
