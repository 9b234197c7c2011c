#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import jitter, loop  # noqa: E402
import measure  # noqa: E402
import noise_runs  # noqa: E402
from block_runs import (DIVIDE, F_REF, STAGES, BenchError, cpu_seconds, environment, figure,  # noqa: E402
                        simulate, vco_run)

SEEDS = (11, 12, 13)
PERIODS = 200  # the rms period jitter to 5 % a copy and seed, 2.9 % over three seeds
HOLD = 50e-12  # each random value is held this long, and no time step is longer
START = 30e-9
COPIES = ("quiet", "ring", "bias", "all")
TABLE_POINTS = 16
GATE, DRAIN, SOURCE = 1, 0, 2


# NOISE SOURCES OF THE TRANSIENT

def seeded_header(env, seed):
    # The kit header carries the bench's own seed line, and ngspice keeps the first seed it
    # reads, so the header is copied without it and the deck sets its own.
    text = Path(env["header"]).read_text()
    path = env["dir"] / f"header_seed{seed}.spice"
    path.write_text(re.sub(r"(?im)^\s*\.options?\s+seed\s*=.*$", "", text) + f"\n.options seed={seed}\n")
    return {**env, "header": str(path)}


def modulation_table(device, voltages):
    """A ring device's noise amplitude against one controlling voltage, v(gate) - v(source)
    where that moves over the cycle, else v(drain) - v(source).

    Returns the controlling pair of terminals, the table, and the white noise (A²/Hz) that
    the table puts in at each point of the cycle."""
    nodes = device["nodes"]
    control = (GATE, SOURCE)
    if np.ptp(voltages[nodes[GATE]] - voltages[nodes[SOURCE]]) < 0.1:
        control = (DRAIN, SOURCE)
    x = voltages[nodes[control[0]]] - voltages[nodes[control[1]]]
    bounds = np.linspace(x.min(), x.max(), TABLE_POINTS + 1)
    centres, levels = [], []
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = (x >= low) & (x <= high)
        if np.any(inside):
            centres.append(x[inside].mean())
            levels.append(device["white"][inside].mean())
    centres, amplitude = np.array(centres), np.sqrt(np.array(levels) / (2 * HOLD))
    # Flat beyond both ends, as ngspice's pwl would otherwise extrapolate
    centres = np.concatenate([[centres[0] - 10], centres, [centres[-1] + 10]])
    amplitude = np.concatenate([amplitude[:1], amplitude, amplitude[-1:]])
    injected = np.interp(x, centres, amplitude) ** 2 * 2 * HOLD
    return {"control": control, "x": centres, "amplitude": amplitude, "injected": injected}


def net(copy, name):
    return {"vdd": "vdd", "vss": "0"}.get(name, f"x{copy}.{name}")


def unit_noise(label):
    return [f"vn_{label} n_{label} 0 dc 0 trrandom(2 {HOLD:.3e} 0 1 0)"]


def ring_sources(copy, tables, devices):
    """Every stage's devices get the table of their stage-1 namesake."""
    lines = []
    for first, table in tables.items():
        kind = re.sub(r"\d+$", "", first)
        for index in range(1, STAGES + 1):
            name = f"{kind}{index}"
            if name not in devices:
                raise BenchError(f"jitter check: vco lacks {name}")
            nodes = devices[name]["nodes"]
            plus, minus = (net(copy, nodes[terminal]) for terminal in table["control"])
            points = ", ".join(f"{x:.6f}, {a:.6e}" for x, a in zip(table["x"], table["amplitude"]))
            lines += unit_noise(f"{copy}_{name}")
            lines.append(f"bn_{copy}_{name} {net(copy, nodes[DRAIN])} {net(copy, nodes[SOURCE])} "
                         f"i = v(n_{copy}_{name})*pwl(v({plus})-v({minus}), {points})")
    return lines


def bias_sources(copy, levels, devices):
    lines = []
    for name, white in levels.items():
        first, second = noise_runs.channel(devices[name])
        sigma = math.sqrt(white / (2 * HOLD))
        lines += unit_noise(f"{copy}_{name}")
        lines.append(f"bn_{copy}_{name} {net(copy, first)} {net(copy, second)} i = v(n_{copy}_{name})*{sigma:.6e}")
    return lines


# TRANSIENT NOISE RUN

def transient_run(env, v96, seed, tables, levels, devices, output, period):
    stop = START + (PERIODS + 2) * period
    # The control input sits on the loop filter, held at V96 through 10 MOhm (1.3 ms). Driven
    # straight from a source, the gate current's steps stalled the solver at the first holds.
    lines = [f"vsupply vdd 0 {env['vdd']}", f"vhold vhold 0 {v96}", "rhold vhold vctrl 10meg",
             "xfilter vctrl rst 0 loop_filter", "vrst rst 0 0",
             f".ic v(vctrl)={v96} v(xfilter.nz)={v96}"]
    for copy in COPIES:
        lines += [f"* {copy.upper()}", f"x{copy} vdd 0 vdd vctrl clk_{copy} vco", noise_runs.clock_load(copy)]
        if copy in ("ring", "all"):
            lines += ring_sources(copy, tables, devices)
        if copy in ("bias", "all"):
            lines += bias_sources(copy, levels, devices)
    lines.append(".ic " + " ".join(f"v(x{copy}.{output})=0" for copy in COPIES))
    control = f"""save {" ".join(f"v(clk_{copy})" for copy in COPIES)}
tran 5p {stop:.6e} 0 {HOLD:.3e}
write tran_noise_{seed}.raw"""
    name = f"tran_noise_{seed}"
    simulate(seeded_header(env, seed), name, f"vco copies with seeded device noise, seed {seed}",
             "\n".join(lines), control)
    waves = measure.read_raw(env["dir"] / f"{name}.raw")
    spreads = {}
    for copy in COPIES:
        edges = measure.rising_edges(waves["time"], measure.trace(waves, f"clk_{copy}"), env["vdd"] / 2)
        periods = np.diff(edges[edges > START])
        if periods.size < PERIODS - 5 or np.any(np.abs(periods / period - 1) > 0.2):
            raise BenchError(f"{name}: copy {copy} gave {periods.size} periods, or one far from 96 MHz")
        spreads[copy] = (float(np.std(periods)), periods.size)
    return spreads


def pooled_jitter(runs, copy):
    """Each seed's rms period jitter of a noisy copy, less the quiet copy's in quadrature, and
    their pool over seeds with its standard error.

    runs: {seed: {copy: (rms of the periods, number of periods)}}."""
    values, count = {}, 0
    for seed, spreads in runs.items():
        if copy not in spreads or "quiet" not in spreads:
            raise BenchError(f"jitter check: seed {seed} lacks the {copy} or the quiet copy")
        (noisy, periods), (quiet, _) = spreads[copy], spreads["quiet"]
        if not noisy ** 2 > 4 * quiet ** 2:
            raise BenchError(f"jitter check: seed {seed}, copy {copy} jitters {noisy * 1e12:.2f} ps, "
                             f"hardly more than the quiet copy's {quiet * 1e12:.2f} ps")
        values[seed] = math.sqrt(noisy ** 2 - quiet ** 2)
        count += periods
    if not values:
        raise BenchError("jitter check: no seeded run")
    pooled = math.sqrt(np.mean(np.square(list(values.values()))))
    return values, pooled, pooled / math.sqrt(2 * count)


# BIAS DEVICES AT THEIR OPERATING POINT

def bias_levels(env, v96, network):
    """White short-circuit noise of each bias-network device at the vco's operating point."""
    # en is a port, so the instance's own net gives its voltage
    ports = {"en": env["vdd"]}
    nodes = sorted({name for device in network.values() for name in device["nodes"]}
                   - set(noise_runs.SUPPLIES) - {"vctrl"} - set(ports))
    body = f"""vsupply vdd 0 {env['vdd']}
vctrl vctrl 0 {v96}
xvco vdd 0 vdd vctrl clk vco"""
    control = "op\n" + "\n".join(f'let v_{name} = v(xvco.{name})\necho "v_{name} = $&v_{name}"' for name in nodes)
    figures = simulate(env, "bias_op", "operating point of the vco's bias network", body, control)
    voltages = {"vdd": np.array([env["vdd"]]), "vss": np.zeros(1), "vctrl": np.array([v96]),
                **{name: np.array([value]) for name, value in ports.items()}}
    for name in nodes:
        voltages[name] = np.array([figure(figures, f"v_{name}", "bias_op")])
    _, noise = noise_runs.device_noise_run(env, network, {"phase": np.zeros(1), "voltages": voltages},
                                           name="bias_device_noise")
    return {name: float(device["white"][0]) for name, device in noise.items()}


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    f_out = DIVIDE * F_REF
    vco = vco_run(env)
    devices = noise_runs.vco_devices(env["netlist"])
    stage = noise_runs.ring_stage(devices)

    # ESTIMATE FOR THE NOISE THE TRANSIENT CARRIES
    ring = noise_runs.ring_transient_run(env, vco["v96"], f_out, stage)
    noise_freq, stage_noise = noise_runs.device_noise_run(env, stage["devices"], ring["points"])
    bias = noise_runs.bias_noise_run(env, vco["v96"], stage, white=True)
    freq = bias["freq"]
    isf = {entry["node"]: entry for copy, entry in ring["isf"].items() if copy.startswith("q_")}
    weighted = noise_runs.device_sensitivities(isf, stage_noise)
    tables, injected, own = {}, {}, {}
    for name, device in weighted.items():
        tables[name] = modulation_table(device, ring["points"]["voltages"])
        quiet = np.zeros_like(device["flicker"])
        injected[name] = {**device, "white": tables[name]["injected"], "flicker": quiet}
        own[name] = {**device, "flicker": quiet}
    ring_s_f = jitter.ring_frequency_noise(noise_freq, injected, STAGES, f_out)[0]
    own_s_f = jitter.ring_frequency_noise(noise_freq, own, STAGES, f_out)[0]
    control_s_f = jitter.bias_frequency_noise(ring["sensitivity"], bias["spectra"], bias["cross"])
    estimate = {
        "ring": jitter.white_period_jitter(ring_s_f, f_out),
        "bias": jitter.period_jitter(freq, control_s_f, f_out),
        "all": jitter.period_jitter(freq, control_s_f + ring_s_f, f_out),
    }
    network = noise_runs.bias_network(devices, stage)
    levels = bias_levels(env, vco["v96"], network)

    # TIGHTER RING TRANSIENT
    # The same copies at half the step limit and a tenth of reltol, for the estimate's own
    # ring part, bias-node gains and Gamma_rms
    tight = noise_runs.ring_transient_run(env, vco["v96"], f_out, stage, name="ring_tight",
                                          max_step=25e-12, reltol=1e-4)
    tight_isf = {entry["node"]: entry for copy, entry in tight["isf"].items() if copy.startswith("q_")}
    tight_own = {name: {**device, "flicker": np.zeros_like(device["flicker"])}
                 for name, device in noise_runs.device_sensitivities(tight_isf, stage_noise).items()}
    tight_s_f = jitter.ring_frequency_noise(noise_freq, tight_own, STAGES, f_out)[0]
    q_max = ring["capacitance"] * ring["swing"]
    output = stage["output"]
    gamma = jitter.isf_figures(isf[output]["phase"], isf[output]["sensitivity"], q_max)[0]
    tight_gamma = jitter.isf_figures(tight_isf[output]["phase"], tight_isf[output]["sensitivity"], q_max)[0]

    # SEEDED TRANSIENT NOISE
    runs = {seed: transient_run(env, vco["v96"], seed, tables, levels, devices, output, 1 / f_out)
            for seed in SEEDS}
    printed = {"v96_v": vco["v96"], "periods_per_copy": PERIODS, "seeds": len(SEEDS),
               "estimate_ring_own_ps": jitter.white_period_jitter(own_s_f, f_out) * 1e12,
               "tight_ring_own_change_pct": (math.sqrt(tight_s_f / own_s_f) - 1) * 100,
               "tight_gamma_rms_change_pct": (tight_gamma / gamma - 1) * 100}
    for node, gain in ring["sensitivity"].items():
        printed[f"tight_k_{node}_change_pct"] = (tight["sensitivity"][node] / gain - 1) * 100
    for copy in ("ring", "bias", "all"):
        values, pooled, stderr = pooled_jitter(runs, copy)
        for seed, value in values.items():
            printed[f"tran_{copy}_seed{seed}_ps"] = value * 1e12
        printed[f"tran_{copy}_ps"] = pooled * 1e12
        printed[f"tran_{copy}_spread_ps"] = float(np.ptp(list(values.values()))) * 1e12
        printed[f"tran_{copy}_stderr_ps"] = stderr * 1e12
        printed[f"estimate_{copy}_ps"] = estimate[copy] * 1e12
        printed[f"error_{copy}_pct"] = (estimate[copy] / pooled - 1) * 100
    printed["tran_quiet_ps"] = max(spreads["quiet"][0] for spreads in runs.values()) * 1e12
    printed["cpu_s"] = cpu_seconds() - started
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.ModelInputError, measure.MeasureError, OSError, ValueError) as problem:
        print(f"jitter check failed: {problem}", file=sys.stderr)
        sys.exit(1)
