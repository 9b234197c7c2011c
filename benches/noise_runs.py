import math
import re
from pathlib import Path

import numpy as np

import measure
from block_runs import STAGES, BenchError, cpu_seconds, simulate
from model import jitter, loop


# VCO AS NETLISTED

STAGE = ("xph1", "xpi1", "xni1", "xnf1")  # stage 1 stands for all five
RING_DEVICE = re.compile(r"^x(ph|pi|ni|nf)\d+$")
RING_NODE = re.compile(r"^r(\d+)$")
SUPPLIES = ("vdd", "vss")


def vco_devices(netlist):
    """The vco's MOSFETs and resistors: {name: {"kind", "nodes", "model", "parameters"}}, with
    the nodes of a MOSFET as d g s b and those of a resistor as its two ends and its body."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+vco\s+(.*?)^\.ends", text)
    if not match:
        raise BenchError("netlist holds no vco subcircuit")
    lines = []
    for line in match.group(1).splitlines()[1:]:
        line = line.split(";")[0].split(" $ ")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    devices = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        for kind, count in (("fet", 4), ("res", 3)):
            if len(words) > count + 1 and kind in words[count + 1].lower():
                devices[words[0].lower()] = {"kind": kind, "nodes": [word.lower() for word in words[1:1 + count]],
                                             "model": words[count + 1], "parameters": " ".join(words[count + 2:]),
                                             "instance": words[0].lower()}
    return ring_names(devices)


def ring_names(devices):
    """The ring's MOSFETs under their schematic names, found by their nets.

    An extraction numbers its devices and may list a drain as the source, so each stage is found
    from its ring node: the input pair has a ring node on its gate and the stage's output on its
    channel, and the header and footer share the pair's other channel node. Every renamed device
    lists that shared node or the output first. Other devices keep their names.
    """
    def ring_index(node):
        match = RING_NODE.match(node)
        return match and int(match.group(1))

    named = {}
    for name, device in devices.items():
        nodes = device["nodes"]
        if device["kind"] != "fet" or not ring_index(nodes[1]):
            continue
        for first, last in ((0, 2), (2, 0)):
            stage = ring_index(nodes[first])
            if stage and stage != ring_index(nodes[1]):
                polarity = "pi" if "pfet" in device["model"].lower() else "ni"
                named[f"x{polarity}{stage}"] = {**device, "nodes": [nodes[first], nodes[1], nodes[last], nodes[3]]}
    for input_name, rail_name in (("pi", "ph"), ("ni", "nf")):
        for stage in range(1, STAGES + 1):
            pair = named.get(f"x{input_name}{stage}")
            if not pair:
                continue
            inner = pair["nodes"][2]
            for name, device in devices.items():
                nodes = device["nodes"]
                if device["kind"] != "fet" or device["instance"] == pair["instance"] or inner not in (nodes[0], nodes[2]):
                    continue
                first, last = (0, 2) if nodes[0] == inner else (2, 0)
                named[f"x{rail_name}{stage}"] = {**device, "nodes": [nodes[first], nodes[1], nodes[last], nodes[3]]}
    taken = {device["instance"] for device in named.values()}
    others = {name: device for name, device in devices.items() if device["instance"] not in taken}
    clashes = sorted(name for name in others if RING_DEVICE.match(name))
    if clashes:
        raise BenchError("vco devices " + ", ".join(clashes) + " carry ring names but sit off the ring")
    return {**others, **named}


def channel(device):
    """The two nodes a device's noise current flows between, drain or first end first."""
    nodes = device["nodes"]
    return (nodes[0], nodes[2]) if device["kind"] == "fet" else (nodes[0], nodes[1])


def bias_network(devices, stage):
    """Devices whose channels reach a bias node, directly or through other such devices."""
    reached, network = set(stage["bias"]), {}
    grown = True
    while grown:
        grown = False
        for name, device in devices.items():
            if name in network or RING_DEVICE.match(name):
                continue
            if reached & set(channel(device)):
                network[name] = device
                reached |= set(channel(device)) - set(SUPPLIES)
                grown = True
    return network


def ring_stage(devices):
    """Stage 1's devices, the nodes its channels touch, its output and the bias nodes it uses."""
    missing = [name for name in STAGE if name not in devices]
    if missing:
        raise BenchError("vco lacks ring stage devices " + ", ".join(missing))
    ring = [device for name, device in devices.items() if RING_DEVICE.match(name)]
    outputs = {device["nodes"][0] for device in ring} & {device["nodes"][1] for device in ring}
    if len(outputs) != STAGES:
        raise BenchError(f"vco ring has {len(outputs)} stage outputs, expected {STAGES}")
    stage = {name: devices[name] for name in STAGE}
    output = stage["xpi1"]["nodes"][0]
    if output not in outputs:
        raise BenchError(f"xpi1 drives {output}, which is no ring output")
    channel = {node for device in stage.values() for node in (device["nodes"][0], device["nodes"][2])}
    channel -= set(SUPPLIES)
    gates = {device["nodes"][1] for device in stage.values()}
    bias = sorted(gates - outputs - set(SUPPLIES))
    if not bias:
        raise BenchError("ring stage has no bias node")
    return {"devices": stage, "output": output, "nodes": [output] + sorted(channel - {output}),
            "ring": sorted(outputs), "bias": bias,
            "instances": sorted(device["instance"] for device in ring)}


# RING TRANSIENT: ISF AND BIAS-NODE SENSITIVITIES

CHARGE = 0.5e-15  # about 1 % of q_max; twice this moves Gamma_rms by about 1 %
PULSE = (5e-12, 10e-12, 5e-12)  # rise, top, fall of each impulse
START = 30e-9  # ring settled from its .ic
POINTS = 32  # points of the cycle a node
STRIDE = 21  # each impulse lands 21/32 of a period after the one before
SETTLE = 3.5e-9  # the swing of p1 recovers within three or four ring transitions
BIAS_CURRENT = 0.5e-6
CONTROL_STEP = 5e-3
BIAS_SETTLE = 4e-9
OPERATING_POINTS = 64


def clock_load(copy):
    # The vco bench's cells on clk, less the divider's flip-flop pin (about 2 fF, three
    # buffer stages away from the ring); the divider costs four times the vco to simulate.
    return (f"xload1_{copy} clk_{copy} 0 0 vdd vdd out1_{copy} sky130_fd_sc_hd__buf_2\n"
            f"xload2_{copy} clk_{copy} 0 0 vdd vdd out2_{copy} sky130_fd_sc_hd__buf_2\n"
            f"cout_{copy} out1_{copy} 0 50f")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def steps(levels, start, width, base=0.0, edge=0.2e-9):
    """A PWL source at base, then each level for one window of the given width."""
    points = [(0.0, base), (start, base)]
    for index, level in enumerate(levels):
        begin = start + index * width
        points += [(begin + edge, base + level), (begin + width, base + level)]
    points.append((start + len(levels) * width + edge, base))
    return pwl(points)


def crossings(time, volts, level, period):
    """Crossings of level, each direction apart: (rising, falling).

    An impulse that lands on a node near mid-supply can take it back across the level for a
    few picoseconds. Such a pair of opposite crossings, closer than an eighth of a period, is
    dropped, so the edges of a copy still pair with the reference's one for one.
    """
    rising = measure.rising_edges(time, volts, level)
    falling = measure.rising_edges(time, -volts, -level)
    edges = sorted([(at, True) for at in rising] + [(at, False) for at in falling])
    kept = []
    for at, up in edges:
        if kept and kept[-1][1] != up and at - kept[-1][0] < period / 8:
            kept.pop()
        else:
            kept.append((at, up))
    return (np.array([at for at, up in kept if up]), np.array([at for at, up in kept if not up]))


def timing_shift(waves, copy, ring, level, period):
    """Crossing times of the reference copy and (copy - reference), over every ring node and edge."""
    times, shifts = [], []
    for node in ring:
        reference = crossings(waves["time"], measure.trace(waves, f"xref.{node}"), level, period)
        moved = crossings(waves["time"], measure.trace(waves, f"x{copy}.{node}"), level, period)
        for a, b in zip(reference, moved):
            count = min(a.size, b.size)
            if count < 4:
                raise BenchError(f"ring deck: node {node} of copy {copy} hardly crosses mid-supply")
            difference = b[:count] - a[:count]
            if np.max(np.abs(difference)) > period / 4:
                raise BenchError(f"ring deck: copy {copy} slipped against the reference at {node}")
            times.append(a[:count])
            shifts.append(difference)
    times, shifts = np.concatenate(times), np.concatenate(shifts)
    order = np.argsort(times)
    return times[order], shifts[order]


def isf_of_copy(waves, copy, node_output, ring, level, period, starts, stop, charge):
    """h = Gamma/q_max at each impulse, from the settled shift against the reference.

    Each impulse's shift is read from the edges between SETTLE after it and the start of the
    next one, and placed at the impulse's centroid on the copy's own cycle."""
    times, shifts = timing_shift(waves, copy, ring, level, period)
    own = crossings(waves["time"], measure.trace(waves, f"x{copy}.{node_output}"), level, period)[0]
    before = shifts[(times > starts[0] - period) & (times < starts[0])]
    if before.size == 0 or np.max(np.abs(before)) > 1e-15:
        raise BenchError(f"ring deck: copy {copy} differs from the reference before its first impulse")
    ends = list(starts[1:]) + [stop]
    settled, spread, phase = [], [], []
    for begin, end in zip(starts, ends):
        window = shifts[(times + shifts > begin + SETTLE) & (times + shifts < end)]
        if window.size < 2:
            raise BenchError(f"ring deck: copy {copy} has fewer than two settled edges after {begin:.3e} s")
        settled.append(window.mean())
        spread.append(np.ptp(window))
        at = begin + PULSE[0] + PULSE[1] / 2
        last = own[own < at]
        if last.size == 0:
            raise BenchError(f"ring deck: copy {copy} has no edge before its impulse at {at:.3e} s")
        phase.append(((at - last[-1]) / period) % 1.0)
    step = np.diff(np.concatenate([[0.0], settled]))
    # a later edge is a phase lag
    sensitivity = -2 * math.pi * step / (period * charge)
    order = np.argsort(phase)
    return np.array(phase)[order], sensitivity[order], max(spread)


def ring_plan(f_out, stage, max_step=50e-12, reltol=1e-3):
    """Copies and timing of the ring transient: a reference, one copy with impulses into each
    node of stage 1's channels, one with twice the charge into its output, and one whose bias
    nodes and control are stepped in turn."""
    period = 1 / f_out
    spacing = period * STRIDE / POINTS
    stop = START + POINTS * spacing
    output = stage["output"]
    impulses = {f"q_{node}": (node, CHARGE) for node in stage["nodes"]}
    impulses[f"q2_{output}"] = (output, 2 * CHARGE)
    if len(stage["bias"]) > 2:
        raise BenchError("ring deck steps at most two bias nodes, the vco has " + ", ".join(stage["bias"]))
    return {"period": period, "spacing": spacing, "stop": stop, "window": (stop - START) / 6,
            "impulses": impulses, "copies": ["ref", *impulses, "bias"], "max_step": max_step,
            "reltol": reltol}


def ring_deck(vdd, v96, stage, plan):
    window = plan["window"]
    rise, top, fall = PULSE
    area = top + (rise + fall) / 2
    lines = [f"vsupply vdd 0 {vdd}", f"vctrl vctrl 0 {v96}",
             f"vctrl_bias vctrl_bias 0 {steps([0, 0, 0, 0, CONTROL_STEP, -CONTROL_STEP], START, window, v96)}"]
    for copy in plan["copies"]:
        control = "vctrl_bias" if copy == "bias" else "vctrl"
        lines += [f"* {copy.upper()}", f"x{copy} vdd 0 vdd {control} clk_{copy} vco", clock_load(copy)]
    for copy, (node, charge) in plan["impulses"].items():
        lines.append(f"i{copy} 0 x{copy}.{node} pulse(0 {charge / area:.6e} {START:.6e} {rise:.1e} "
                     f"{fall:.1e} {top:.1e} {plan['spacing']:.6e})")
    current = BIAS_CURRENT
    levels = {stage["bias"][0]: [current, -current, 0, 0, 0, 0]}
    if len(stage["bias"]) == 2:
        levels[stage["bias"][1]] = [0, 0, current, -current, 0, 0]
    for node, values in levels.items():
        lines.append(f"ibias_{node} 0 xbias.{node} {steps(values, START, window)}")
    lines.append(".ic " + " ".join(f"v(x{copy}.{stage['output']})=0" for copy in plan["copies"]))
    lines.append(f".options reltol={plan['reltol']:.1e}")

    saves = [f"v(x{copy}.{node})" for copy in plan["copies"] for node in stage["ring"]]
    saves += [f"v(xref.{node})" for node in stage["nodes"] + stage["bias"] if node not in stage["ring"]]
    saves += [f"v(xbias.{node})" for node in stage["bias"]]
    control = f"""save {" ".join(saves)}
tran 5p {plan["stop"]:.6e} 0 {plan["max_step"]:.3e}
write ring.raw"""
    return "\n".join(lines), control


def ring_transient_run(env, v96, f_out, stage, name="ring", **options):
    plan = ring_plan(f_out, stage, **options)
    body, control = ring_deck(env["vdd"], v96, stage, plan)
    control = control.replace("write ring.raw", f"write {name}.raw")
    simulate(env, name, "vco copies: impulses into stage 1 and steps of its bias nodes", body, control)
    return ring_analysis(measure.read_raw(env["dir"] / f"{name}.raw"), env["vdd"], f_out, stage, plan)


def ring_analysis(waves, vdd, f_out, stage, plan):
    period, spacing, stop, window = plan["period"], plan["spacing"], plan["stop"], plan["window"]
    impulses = plan["impulses"]
    rise, top, fall = PULSE
    output = stage["output"]
    time = waves["time"]
    level = vdd / 2

    # PERIOD OF THE REFERENCE
    edges = measure.rising_edges(time, measure.trace(waves, f"xref.{output}"), level)
    edges = edges[edges > START - 2 * period]
    if edges.size < 10:
        raise BenchError("ring deck: the reference ring made fewer than ten periods")
    measured_period = float(np.mean(np.diff(edges)))
    if abs(measured_period * f_out - 1) > 0.02:
        raise BenchError(f"ring deck: the ring runs at {1e-6 / measured_period:.2f} MHz, "
                         f"not near {f_out / 1e6:.0f} MHz")

    # ISF OF EACH NODE
    starts = START + spacing * np.arange(POINTS)
    isf, settle = {}, 0.0
    for copy, (node, charge) in impulses.items():
        phase, sensitivity, spread = isf_of_copy(waves, copy, output, stage["ring"], level,
                                                 measured_period, starts, stop, charge)
        isf[copy] = {"node": node, "phase": phase, "sensitivity": sensitivity}
        settle = max(settle, spread)

    # NODE CAPACITANCE AT THE RAILS
    # Right after an impulse the node has moved by q/C, before its drivers answer. Impulses
    # that land on a flat rail give C; the drivers' answer within the 20 ps is neglected.
    reference = measure.trace(waves, f"xref.{output}")
    moved = measure.trace(waves, f"xq_{output}.{output}")
    pulse_start = START + spacing * np.arange(POINTS)
    before = np.interp(pulse_start - 2e-12, time, moved - reference)
    after = np.interp(pulse_start + rise + top + fall + 2e-12, time, moved - reference)
    at_start = np.interp(pulse_start - 2e-12, time, reference)
    settled = edges[(edges > START) & (edges < stop - period)]
    cycle = (time >= settled[0]) & (time <= settled[0] + measured_period)
    low, high = reference[cycle].min(), reference[cycle].max()
    flat = (np.abs(at_start - low) < 0.05) | (np.abs(at_start - high) < 0.05)
    if np.count_nonzero(flat) < 4:
        raise BenchError("ring deck: fewer than four impulses landed on a rail")
    capacitance = float(np.mean(CHARGE / (after - before)[flat]))

    # BIAS-NODE SENSITIVITIES
    # The bias nodes settle with time constants of several nanoseconds, so each window's
    # frequency is the mean over whole periods of the reference, counted on the output's rising
    # edges, and each node's step is its mean over the same span.
    ours = crossings(time, measure.trace(waves, f"xbias.{output}"), level, measured_period)[0]
    theirs = crossings(time, measure.trace(waves, f"xref.{output}"), level, measured_period)[0]
    count = min(ours.size, theirs.size)
    responses = []
    for index in range(6):
        begin = START + index * window
        whole = np.nonzero((theirs[:count] > begin + BIAS_SETTLE) & (theirs[:count] < begin + window))[0]
        if whole.size < 3:
            raise BenchError(f"ring deck: bias window {index} holds fewer than two whole periods")
        first, last = whole[0], whole[-1]
        cycles = last - first
        frequency = cycles / (ours[last] - ours[first]) - cycles / (theirs[last] - theirs[first])
        span = (time >= theirs[first]) & (time <= theirs[last])
        moves = {}
        for node in stage["bias"]:
            difference = measure.trace(waves, f"xbias.{node}") - measure.trace(waves, f"xref.{node}")
            moves[node] = np.trapezoid(difference[span], time[span]) / np.ptp(time[span])
        responses.append((frequency, moves))
    pairs = [(responses[0], responses[1]), (responses[2], responses[3]), (responses[4], responses[5])]
    changes = [(plus[0] - minus[0], {node: plus[1][node] - minus[1][node] for node in stage["bias"]})
               for plus, minus in pairs]
    nodes = stage["bias"]
    matrix = np.array([[changes[row][1][node] for node in nodes] for row in range(len(nodes))])
    if abs(np.linalg.det(matrix)) < 1e-12 * np.max(np.abs(matrix)) ** 2:
        raise BenchError("ring deck: the bias steps did not move the bias nodes apart")
    gains = np.linalg.solve(matrix, [changes[row][0] for row in range(len(nodes))])
    sensitivity = dict(zip(nodes, gains))
    control_df, control_moves = changes[2]
    predicted = sum(sensitivity[node] * control_moves[node] for node in nodes)

    # OPERATING POINTS OVER ONE CYCLE
    first = settled[len(settled) // 2]
    at = first + measured_period * np.arange(OPERATING_POINTS) / OPERATING_POINTS
    voltages = {"vdd": np.full(OPERATING_POINTS, vdd), "vss": np.zeros(OPERATING_POINTS)}
    for node in set(stage["nodes"] + stage["bias"]) | {d["nodes"][1] for d in stage["devices"].values()}:
        if node not in voltages:
            voltages[node] = np.interp(at, time, measure.trace(waves, f"xref.{node}"))

    return {
        "period": measured_period,
        "isf": isf,
        "settle": settle,
        "capacitance": capacitance,
        "swing": high - low,
        "sensitivity": sensitivity,
        "kvco_step": control_df / (2 * CONTROL_STEP),
        "kvco_closure": predicted / control_df - 1,
        "points": {"phase": np.arange(OPERATING_POINTS) / OPERATING_POINTS, "voltages": voltages},
    }


# DEVICE NOISE THROUGH THE CYCLE

NOISE_SWEEP = "dec 2 1e3 1e10"  # up to the 24th harmonic of 96 MHz, for flicker there


def device_noise_run(env, devices, points, name="device_noise"):
    """Short-circuit noise current of each device at each operating point.

    Every copy has its terminals held by sources at the voltages of that point, so the source
    on its drain (a resistor's first end) carries exactly the device's noise current.
    """
    voltages = points["voltages"]
    count = len(points["phase"])
    lines = ["rsum sum 0 1"]
    for index in range(count):
        for device_name, device in devices.items():
            label = f"{index}_{device_name}"
            terminals = [f"t{number}_{label}" for number in range(len(device["nodes"]))]
            lines.append(f"xn{label} {' '.join(terminals)} {device['model']} {device['parameters']}")
            for terminal, node in zip(terminals, device["nodes"]):
                if node not in voltages:
                    raise BenchError(f"{name} deck: no voltage of {node} at the operating points")
                lines.append(f"v{terminal} {terminal} 0 dc {voltages[node][index]:.6f}")
            lines.append(f"f{label} 0 sum vt0_{label} 1")
    lines.append("vin in 0 dc 0 ac 1")
    lines.append("rin in 0 1")
    control = f"""noise v(sum) vin {NOISE_SWEEP} 1
setplot previous
write {name}.raw"""
    simulate(env, name, "devices held at their operating points", "\n".join(lines), control)
    return device_noise_analysis(measure.read_raw(env["dir"] / f"{name}.raw"), devices, points)


# A device's total noise, and its flicker part, among the per-device vectors of .noise
NOISE_PARTS = (re.compile(r"^onoise\.m\.(.+)\.m[^.]*(\.1overf)?$"), re.compile(r"^onoise_r\.(.+)\.r[a-z]+(_1overf)?$"))


def noise_part(key):
    """(instance path, is flicker) of a device's total or flicker vector, else None."""
    for pattern in NOISE_PARTS:
        match = pattern.match(key)
        if match:
            return match.group(1), bool(match.group(2))
    return None


def device_noise_analysis(waves, devices, points):
    """White and flicker parts of each device's noise current at each point, A²/Hz."""
    count = len(points["phase"])
    freq = measure.trace(waves, "frequency")
    totals, flickers = {}, {}
    for key, values in waves.items():
        part = noise_part(key)
        # The kit's fixed-width resistors wrap the resistor one level down (xn0_x54.x0)
        match = re.match(r"^xn(\d+)_(\w+)(\.\w+)?$", part[0]) if part else None
        if match:
            target = flickers if part[1] else totals
            index = (int(match.group(1)), match.group(2))
            target[index] = target.get(index, 0.0) + values ** 2
    result = {}
    for name, device in devices.items():
        missing = [index for index in range(count) if (index, name) not in totals]
        if missing:
            raise BenchError(f"device noise deck: no noise of {name} at point {missing[0]}")
        total = np.array([totals[(index, name)] for index in range(count)])
        flicker = np.array([flickers.get((index, name), np.zeros(freq.shape)) for index in range(count)])
        # Total less flicker is flat to four digits from 1 MHz to 1 GHz
        white = np.mean((total - flicker)[:, freq >= 1e6], axis=1)
        result[name] = {"phase": points["phase"], "white": np.maximum(white, 0.0), "flicker": flicker,
                        "kind": device["kind"], "nodes": device["nodes"]}
    return freq, result


# BIAS NODES: NOISE OF THE BIAS NETWORK

BIAS_SWEEP = "dec 10 1e3 1e10"


def bias_noise_run(env, v96, stage, white=False):
    """Noise of each bias node, and of each pair's difference, from every vco device outside
    the ring stages, without the devices' flicker parts where white is set. The ring devices'
    own noise is the ring's part and is left out here."""
    vdd = env["vdd"]
    nodes = stage["bias"]
    outputs = [(node, f"v(xvco.{node})") for node in nodes]
    outputs += [(f"{a}-{b}", f"v(xvco.{a},xvco.{b})") for i, a in enumerate(nodes) for b in nodes[i + 1:]]
    body = f"""vsupply vdd 0 {vdd}
vctrl vctrl 0 dc {v96} ac 1
xvco vdd 0 vdd vctrl clk vco
xload1 clk 0 0 vdd vdd out1 sky130_fd_sc_hd__buf_2
xload2 clk 0 0 vdd vdd out2 sky130_fd_sc_hd__buf_2
cout out1 0 50f"""
    control = []
    for index, (label, output) in enumerate(outputs):
        control += [f"noise {output} vctrl {BIAS_SWEEP} 1", "setplot previous", f"write bias_noise_{index}.raw"]
    simulate(env, "bias_noise", "noise of the vco's bias nodes from the bias network", body, "\n".join(control))
    return bias_noise_analysis(env["dir"], nodes, outputs, stage["instances"], white)


def bias_noise_analysis(folder, nodes, outputs, ring_instances, white=False):
    spectra, ring_share = {}, 0.0
    for index, (label, output) in enumerate(outputs):
        waves = measure.read_raw(folder / f"bias_noise_{index}.raw")
        freq = measure.trace(waves, "frequency")
        total = measure.trace(waves, "onoise_spectrum") ** 2
        bias, ring, flicker = np.zeros(freq.shape), np.zeros(freq.shape), np.zeros(freq.shape)
        for key, values in waves.items():
            part = noise_part(key)
            if not part:
                continue
            if part[0].split(".")[1] in ring_instances:
                if not part[1]:
                    ring += values ** 2
            elif part[1]:
                flicker += values ** 2
            else:
                bias += values ** 2
        if np.any(np.abs((bias + ring) / total - 1) > 0.02):
            raise BenchError(f"bias noise deck: the devices' parts of {output} do not add up to its total")
        spectra[label] = bias - flicker if white else bias
        ring_share = max(ring_share, float(np.max(ring / total)))
    cross = {}
    for i, a in enumerate(nodes):
        for b in nodes[i + 1:]:
            cross[(a, b)] = jitter.cross_spectrum(spectra[a], spectra[b], spectra[f"{a}-{b}"])
    return {"freq": freq, "spectra": {node: spectra[node] for node in nodes}, "cross": cross,
            "ring_share": ring_share}


# JITTER AND PHASE NOISE FROM EVERY NOISE SOURCE

OFFSETS_HZ = np.logspace(4, 8, 81)


def device_sensitivities(isf, devices):
    """h of each device's drain-to-source current: h(drain) - h(source), zero on a supply.

    Counted: the four MOSFETs of stage 1 (header, input pair, footer) at 64 points spread over
    the whole cycle, conducting or not, each with every noise generator of its model as
    short-circuit drain current, white and flicker apart. Stage 1 stands for all five, so the
    extra load of the buffer on r5 is left out. Flicker enters through Gamma's mean (close in)
    and through Gamma's first 24 harmonics, where it is flat. Also left out: the
    buffer's and the divider's own noise, the supply, and the noise of the ring devices that
    reaches the bias nodes through their gate capacitance, which the impulses already see.
    The bias network's noise is the control part.
    """
    ring = {}
    for name, device in devices.items():
        drain, source = channel(device)
        total = np.zeros(len(device["phase"]))
        for node, sign in ((drain, 1), (source, -1)):
            if node in SUPPLIES:
                continue
            if node not in isf:
                raise BenchError(f"no ISF of node {node}, which {name} drives")
            total += sign * jitter.on_cycle(isf[node]["phase"], isf[node]["sensitivity"], device["phase"])
        ring[name] = {**device, "sensitivity": total}
    return ring


def jitter_figures(env, vco, loop_parameters):
    """Period jitter and phase noise of the locked output, an estimate from .noise and the ISF."""
    started = cpu_seconds()
    n, f_ref, kvco = loop.require_positive(loop_parameters, ["n", "f_ref", "kvco"])
    (v96,) = loop.require_positive(vco, ["v96"])
    f_out = n * f_ref
    stage = ring_stage(vco_devices(env["netlist"]))
    ring = ring_transient_run(env, v96, f_out, stage)
    noise_freq, devices = device_noise_run(env, stage["devices"], ring["points"])
    bias = bias_noise_run(env, v96, stage)
    freq = bias["freq"]

    # RING PART
    output = stage["output"]
    isf = {entry["node"]: entry for copy, entry in ring["isf"].items() if copy.startswith("q_")}
    ring_devices = device_sensitivities(isf, devices)
    ring_noise = jitter.ring_frequency_noise(noise_freq, ring_devices, STAGES, f_out)
    white_only = {name: {**device, "flicker": np.zeros_like(device["flicker"])}
                  for name, device in ring_devices.items()}
    ring_white = jitter.ring_frequency_noise(noise_freq, white_only, STAGES, f_out)[0]
    ring_s_f = jitter.spectrum_at(noise_freq, ring_noise, freq)

    q_max = ring["capacitance"] * ring["swing"]
    gamma_rms, gamma_dc = jitter.isf_figures(isf[output]["phase"], isf[output]["sensitivity"], q_max)
    double = ring["isf"][f"q2_{output}"]
    gamma_rms_double, _ = jitter.isf_figures(double["phase"], double["sensitivity"], q_max)

    # CONTROL PART
    control_s_f = jitter.bias_frequency_noise(ring["sensitivity"], bias["spectra"], bias["cross"])
    node_s_f = {node: jitter.bias_frequency_noise({node: gain}, bias["spectra"])
                for node, gain in ring["sensitivity"].items()}

    # PERIOD JITTER THROUGH THE LOOP
    def period(s_f):
        return jitter.period_jitter(freq, s_f, f_out, loop_parameters)

    total_s_f = ring_s_f + control_s_f
    figures = {
        "jitter_ps": period(total_s_f) * 1e12,
        "jitter_ring_ps": period(ring_s_f) * 1e12,
        "jitter_ring_white_ps": jitter.white_period_jitter(ring_white, f_out) * 1e12,
        "jitter_control_ps": period(control_s_f) * 1e12,
    }
    for node, s_f in node_s_f.items():
        figures[f"jitter_{node}_ps"] = period(s_f) * 1e12

    # FIGURES OF THE ISF AND THE BIAS NODES
    at_1mhz = int(np.argmin(np.abs(np.log(freq / 1e6))))
    figures.update({
        "gamma_rms": gamma_rms,
        "gamma_dc": gamma_dc,
        "isf_linearity_pct": abs(gamma_rms_double / gamma_rms - 1) * 100,
        "isf_settle_ps": ring["settle"] * 1e12,
        "q_max_fc": q_max * 1e15,
        "node_cap_ff": ring["capacitance"] * 1e15,
        "ring_swing_v": ring["swing"],
        "kvco_step_mhz_per_v": ring["kvco_step"] / 1e6,
        "kvco_closure_pct": ring["kvco_closure"] * 100,
        "control_noise_nv": math.sqrt(control_s_f[at_1mhz]) / kvco * 1e9,
        "ring_share_of_bias_noise_pct": bias["ring_share"] * 100,
    })
    for node, gain in ring["sensitivity"].items():
        figures[f"k_{node}_mhz_per_v"] = gain / 1e6
        figures[f"{node}_noise_nv"] = math.sqrt(node_s_f[node][at_1mhz]) / kvco * 1e9
    for (a, b), cross in bias["cross"].items():
        figures[f"correlation_{a}_{b}"] = float(cross[at_1mhz] / math.sqrt(
            bias["spectra"][a][at_1mhz] * bias["spectra"][b][at_1mhz]))

    offsets = OFFSETS_HZ
    s_phi = jitter.output_phase_noise(offsets, jitter.spectrum_at(freq, total_s_f, offsets), loop_parameters)
    figures["phase_noise_1mhz_dbc"] = float(jitter.dbc_per_hz(
        jitter.output_phase_noise([1e6], jitter.spectrum_at(freq, total_s_f, [1e6]), loop_parameters))[0])
    figures["jitter_cpu_s"] = cpu_seconds() - started
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"jitter: {name} is not a finite number")
    return {"figures": figures, "offset_hz": offsets, "dbc_per_hz": jitter.dbc_per_hz(s_phi)}
