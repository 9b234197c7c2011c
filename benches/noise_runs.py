import re
from pathlib import Path

import numpy as np

from block_runs import BenchError, figure, simulate


# NOISE: ONE RING STAGE AND THE V-TO-I

STAGE_DEVICES = ("xph1", "xpi1", "xni1", "xnf1", "cw_ring1")


def ring_stage_subckt(netlist):
    """Stage 1 of the ring, cut from the vco as netlisted, with ports vdd vss ni nb in out."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+vco\s+(.*?)^\.ends", text)
    if not match:
        raise BenchError("netlist holds no vco subcircuit")
    lines = {}
    for line in match.group(1).splitlines():
        words = line.split()
        if words and words[0].lower() in STAGE_DEVICES:
            lines[words[0].lower()] = words
    missing = [name for name in STAGE_DEVICES if name not in lines]
    if missing:
        raise BenchError("vco lacks ring stage devices " + ", ".join(missing))
    rename = {"r5": "in", "r1": "out"}
    body = []
    for name in STAGE_DEVICES:
        words = lines[name]
        count = 2 if name.startswith("cw") else 4
        nodes = [rename.get(node.lower(), node) for node in words[1:1 + count]]
        body.append(" ".join([words[0]] + nodes + words[1 + count:]).split(";")[0].split(" $ ")[0])
    return ".subckt ring_stage vdd vss ni nb in out\n" + "\n".join(body) + "\n.ends ring_stage"


def noise_run(env, v96):
    vdd = env["vdd"]
    body = f"""
{ring_stage_subckt(env["netlist"])}
vsupply vdd 0 {vdd}
vctrl vctrl 0 dc {v96} ac 1
xvco vdd 0 vctrl clk vco

* stage under test, biased from the V-to-I's operating point by quiet sources
vni ni 0 0.9
vnb nb 0 0.5
xtrip vdd 0 ni nb trip trip ring_stage
vin in 0 dc 0.9 ac 1
xstage vdd 0 ni nb in out ring_stage
xload vdd 0 ni nb out load ring_stage
"""
    control = """
op
let bias_ni = v(xvco.ni)
let bias_nb = v(xvco.nb)
alter vni dc = $&bias_ni
alter vnb dc = $&bias_nb
op
let trip_v = v(trip)
echo "trip_v = $&trip_v"
alter vin dc = $&trip_v
op
let out_v = v(out)
echo "out_v = $&out_v"

* STAGE OUTPUT NOISE
noise v(out) vin dec 20 1k 100g
let stage_noise_v2 = onoise_total^2
echo "stage_noise_v2 = $&stage_noise_v2"

* V-TO-I NOISE REFERRED TO VCTRL
noise v(xvco.ni) vctrl dec 10 1k 1g
setplot previous
wrdata control_noise.txt inoise_spectrum
"""
    figures = simulate(env, "noise", "noise of one ring stage at its switching point and of the V-to-I",
                       body, control)
    spectrum = np.loadtxt(env["dir"] / "control_noise.txt", ndmin=2)
    if spectrum.shape[0] < 10:
        raise BenchError("noise deck: V-to-I spectrum is short or unreadable")
    return {
        "stage_noise_v2": figure(figures, "stage_noise_v2", "noise"),
        "trip_v": figure(figures, "trip_v", "noise"),
        "control_freq": spectrum[:, 0],
        # inoise_spectrum is V/sqrt(Hz)
        "control_noise_v2": spectrum[:, 1] ** 2,
    }
