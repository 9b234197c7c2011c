import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import jitter  # noqa: E402
from model.loop import ModelInputError  # noqa: E402
import block_runs  # noqa: E402
import jitter_check  # noqa: E402
import noise_runs  # noqa: E402

F0 = 96e6
PHASE = np.arange(64) / 64
FREQ = np.logspace(3, 9, 13)
LOOP = {"icp": 50e-6, "kvco": 200e6, "n": 8, "f_ref": 12e6, "r": 5.3e3, "c1": 120e-12, "c2": 8e-12}


def device(sensitivity, white, flicker=None, phase=PHASE):
    sensitivity = np.broadcast_to(np.asarray(sensitivity, float), phase.shape).copy()
    white = np.broadcast_to(np.asarray(white, float), phase.shape).copy()
    if flicker is None:
        flicker = np.zeros((phase.size, FREQ.size))
    return {"phase": phase, "sensitivity": sensitivity, "white": white, "flicker": flicker}


def hand_jitter(gamma_rms, s_i, q_max, f0, stages=1):
    # sigma_T² = Gamma_rms² S_i T0 / (2 q_max² omega0²), one-sided S_i, per stage
    return math.sqrt(stages * gamma_rms ** 2 * s_i / f0 / (2 * q_max ** 2 * (2 * math.pi * f0) ** 2))


# ISF TO PERIOD JITTER: KNOWN ANSWERS

def test_sinusoidal_isf_with_white_noise_gives_the_closed_form():
    q_max, s_i = 50e-15, 4e-24
    h = np.cos(2 * math.pi * PHASE) / q_max
    s_f = jitter.ring_frequency_noise(FREQ, {"m": device(h, s_i)}, 1, F0)
    sigma = jitter.period_jitter(FREQ, s_f, F0)
    assert sigma == pytest.approx(hand_jitter(1 / math.sqrt(2), s_i, q_max, F0), rel=0.01)
    assert sigma == pytest.approx(3.383e-12, rel=0.01)


def test_stages_and_noise_scale_the_variance():
    q_max, s_i = 50e-15, 4e-24
    h = np.cos(2 * math.pi * PHASE) / q_max
    one = jitter.ring_frequency_noise(FREQ, {"m": device(h, s_i)}, 1, F0)[0]
    assert jitter.ring_frequency_noise(FREQ, {"m": device(h, s_i)}, 5, F0)[0] == pytest.approx(5 * one)
    assert jitter.ring_frequency_noise(FREQ, {"m": device(h, 2 * s_i)}, 1, F0)[0] == pytest.approx(2 * one)
    two = {"a": device(h, s_i), "b": device(h, s_i)}
    assert jitter.ring_frequency_noise(FREQ, two, 1, F0)[0] == pytest.approx(2 * one)


def test_sign_of_the_isf_leaves_white_noise_alone():
    h = np.sin(2 * math.pi * PHASE) / 40e-15 + 1e12
    plus = jitter.ring_frequency_noise(FREQ, {"m": device(h, 1e-24)}, 1, F0)
    minus = jitter.ring_frequency_noise(FREQ, {"m": device(-h, 1e-24)}, 1, F0)
    assert np.allclose(plus, minus)


def test_noise_only_where_the_isf_is_zero_adds_nothing():
    h = np.where(PHASE < 0.5, 1e13, 0.0)
    white = np.where(PHASE < 0.5, 0.0, 1e-22)
    assert jitter.ring_frequency_noise(FREQ, {"m": device(h, white)}, 5, F0)[0] == 0.0


def test_flicker_enters_through_the_isf_mean_only():
    flicker = np.tile(1e-18 / FREQ, (PHASE.size, 1))
    cosine = device(np.cos(2 * math.pi * PHASE) * 1e13, 0.0, flicker)
    symmetric = jitter.ring_frequency_noise(FREQ, {"m": cosine}, 1, F0)
    # no close-in rise: only the first harmonic's flat part is left
    assert symmetric == pytest.approx(np.full(FREQ.shape, symmetric[-1]), rel=1e-9)
    level = 2e12
    offset = jitter.ring_frequency_noise(FREQ, {"m": device(level, 0.0, flicker)}, 3, F0)
    assert offset == pytest.approx(3 * level ** 2 * 1e-18 / FREQ / (4 * math.pi ** 2))


def test_flicker_at_the_first_harmonic_acts_as_white_noise():
    # h = c cos(2 pi x) has G_1 = c/2, so flicker B/f adds 2 (c/2)² B/f0 to mean(h² S_w)
    c, b = 2e13, 1e-15
    flicker = np.tile(b / FREQ, (PHASE.size, 1))
    s_f = jitter.ring_frequency_noise(FREQ, {"m": device(c * np.cos(2 * math.pi * PHASE), 0.0, flicker)}, 1, F0)
    assert s_f[-1] == pytest.approx(2 * (c / 2) ** 2 * b / F0 / (4 * math.pi ** 2), rel=0.01)
    doubled = jitter.ring_frequency_noise(FREQ, {"m": device(c * np.cos(4 * math.pi * PHASE), 0.0, flicker)}, 1, F0)
    assert doubled[-1] == pytest.approx(s_f[-1] / 2, rel=0.01)


def test_unequal_phase_spacing_gives_the_same_mean():
    rng = np.random.default_rng(3)
    phase = np.sort(np.concatenate([[0.0], rng.uniform(0, 1, 400)]))
    values = 1 + np.cos(2 * math.pi * phase) ** 2
    assert jitter.cycle_mean(phase, values) == pytest.approx(1.5, rel=1e-3)
    shuffled = rng.permutation(phase.size)
    assert jitter.cycle_mean(phase[shuffled], values[shuffled]) == pytest.approx(1.5, rel=1e-3)


def test_isf_figures_of_a_shifted_sinusoid():
    q_max = 30e-15
    gamma = 0.25 + 0.8 * np.cos(2 * math.pi * PHASE)
    rms, dc = jitter.isf_figures(PHASE, gamma / q_max, q_max)
    assert rms == pytest.approx(math.sqrt(0.25 ** 2 + 0.8 ** 2 / 2), rel=1e-6)
    assert dc == pytest.approx(0.25, rel=1e-6)


def test_periodic_interpolation_crosses_the_wrap():
    phase = np.array([0.0, 0.25, 0.5, 0.75])
    values = np.array([0.0, 1.0, 2.0, 4.0])
    assert jitter.on_cycle(phase, values, [0.875, 1.125])[0] == pytest.approx(2.0)
    assert jitter.on_cycle(phase, values, [0.875, 1.125])[1] == pytest.approx(0.5)


# FREQUENCY NOISE TO PERIOD JITTER AND PHASE NOISE

def test_white_frequency_noise_against_its_closed_form():
    s_f = np.full(FREQ.shape, 1e3)
    assert jitter.period_jitter(FREQ, s_f, F0) == pytest.approx(jitter.white_period_jitter(1e3, F0), rel=0.005)
    assert jitter.white_period_jitter(1e3, F0) == pytest.approx(math.sqrt(1e3 / (2 * F0 ** 3)))


def test_the_loop_barely_moves_white_jitter():
    # By Bode's sensitivity integral the peaking near crossover gives back at least what the
    # loop removes below it
    s_f = np.full(FREQ.shape, 1e3)
    open_loop = jitter.period_jitter(FREQ, s_f, F0)
    closed = jitter.period_jitter(FREQ, s_f, F0, LOOP)
    assert open_loop <= closed < 1.03 * open_loop


def test_the_loop_removes_most_of_slow_frequency_noise():
    s_f = 1e10 / FREQ ** 2
    assert jitter.period_jitter(FREQ, s_f, F0, LOOP) < 0.2 * jitter.period_jitter(FREQ, s_f, F0)


def test_phase_noise_of_five_picoseconds_of_white_jitter():
    sigma = 5e-12
    s_f = np.full(FREQ.shape, 2 * F0 ** 3 * sigma ** 2)
    s_phi = jitter.output_phase_noise([1e6], jitter.spectrum_at(FREQ, s_f, [1e6]))
    # L(f) = f0³ sigma² / f²
    assert jitter.dbc_per_hz(s_phi)[0] == pytest.approx(-106.56, abs=0.02)


# CORRELATED BIAS NODES

def test_two_sources_add_by_their_correlation():
    s_a = np.full(FREQ.shape, 4e-16)
    s_b = np.full(FREQ.shape, 1e-16)
    gains = {"a": 100e6, "b": 300e6}
    alone_a = jitter.period_jitter(FREQ, jitter.bias_frequency_noise({"a": gains["a"]}, {"a": s_a}), F0)
    alone_b = jitter.period_jitter(FREQ, jitter.bias_frequency_noise({"b": gains["b"]}, {"b": s_b}), F0)
    for rho, expected in ((1.0, alone_a + alone_b), (0.0, math.hypot(alone_a, alone_b)),
                          (-1.0, abs(alone_a - alone_b))):
        cross = {("a", "b"): rho * np.sqrt(s_a * s_b)}
        s_f = jitter.bias_frequency_noise(gains, {"a": s_a, "b": s_b}, cross)
        assert jitter.period_jitter(FREQ, s_f, F0) == pytest.approx(expected, rel=1e-6, abs=1e-18)


def test_opposite_gains_on_opposite_nodes_add():
    # ni falls as nb rises; with K_ni < 0 < K_nb both raise the frequency together
    s = np.full(FREQ.shape, 1e-16)
    cross = {("ni", "nb"): -s}
    together = jitter.bias_frequency_noise({"ni": -2e8, "nb": 4e8}, {"ni": s, "nb": s}, cross)
    apart = jitter.bias_frequency_noise({"ni": 2e8, "nb": 4e8}, {"ni": s, "nb": s}, cross)
    assert together == pytest.approx(np.full(FREQ.shape, (6e8) ** 2 * 1e-16))
    assert apart == pytest.approx(np.full(FREQ.shape, (2e8) ** 2 * 1e-16))


def test_cross_spectrum_from_the_difference():
    s = np.full(4, 2e-16)
    assert jitter.cross_spectrum(s, s, np.zeros(4)) == pytest.approx(s)
    assert jitter.cross_spectrum(s, s, 4 * s) == pytest.approx(-s)
    assert jitter.cross_spectrum(s, s, 2 * s) == pytest.approx(np.zeros(4), abs=1e-30)


# MISSING OR GARBLED INPUT

def test_garbled_spectra_fail():
    s = np.full(4, 2e-16)
    with pytest.raises(ModelInputError, match="consistent"):
        jitter.cross_spectrum(s, s, 9 * s)
    with pytest.raises(ModelInputError, match="finite"):
        jitter.period_jitter(FREQ, np.full(FREQ.shape, np.nan), F0)
    with pytest.raises(ModelInputError, match="rise"):
        jitter.period_jitter(FREQ[::-1], np.ones(FREQ.shape), F0)
    with pytest.raises(ModelInputError, match="positive"):
        jitter.period_jitter(FREQ, -np.ones(FREQ.shape), F0)
    with pytest.raises(ModelInputError, match="equal columns"):
        jitter.period_jitter(FREQ, np.ones(3), F0)


def test_missing_pieces_are_named():
    with pytest.raises(ModelInputError, match="white"):
        jitter.ring_frequency_noise(FREQ, {"m": {"phase": PHASE, "sensitivity": PHASE, "flicker": None}}, 5, F0)
    with pytest.raises(ModelInputError, match="no noisy devices"):
        jitter.ring_frequency_noise(FREQ, {}, 5, F0)
    with pytest.raises(ModelInputError, match="no noise spectrum for bias node nb"):
        jitter.bias_frequency_noise({"ni": 1e8, "nb": 1e8}, {"ni": np.ones(3)})
    with pytest.raises(ModelInputError, match="sensitivity of ni"):
        jitter.bias_frequency_noise({"ni": float("nan")}, {"ni": np.ones(3)})
    with pytest.raises(ModelInputError, match="q_max"):
        jitter.isf_figures(PHASE, PHASE, 0.0)


def test_bad_phases_fail():
    with pytest.raises(ModelInputError, match=r"\[0, 1\)"):
        jitter.cycle_mean(PHASE + 0.5, PHASE)
    with pytest.raises(ModelInputError, match="repeats"):
        jitter.cycle_mean(np.array([0.0, 0.1, 0.1, 0.5]), np.ones(4))
    with pytest.raises(ModelInputError, match="unequal shape"):
        jitter.ring_frequency_noise(FREQ, {"m": device(1e12, 1e-24, np.zeros((64, 3)))}, 1, F0)


# BENCH: VCO NETLIST

VCO = """.subckt vco vdd vss vctrl clk
xmi ni vctrl nsrc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ; input
xrdeg nsrc vss vss sky130_fd_pr__res_high_po w=0.69 l=17
xmpd ni ni vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xmpn nb ni vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
{stages}
xpb1 o1 r5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
cw_ring1 r1 vss 2f
.ends vco
"""


def stage_lines(index, previous):
    return "\n".join([
        f"xph{index} p{index} ni vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5",
        f"xpi{index} r{index} r{previous} p{index} vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15",
        f"xni{index} r{index} r{previous} s{index} vss sky130_fd_pr__nfet_01v8 w=4 l=0.15",
        f"xnf{index} s{index} nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5"])


def vco_netlist(tmp_path, change=None):
    stages = "\n".join(stage_lines(index, (index - 2) % 5 + 1) for index in range(1, 6))
    text = VCO.format(stages=stages)
    if change:
        text = change(text)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_stage_nodes_and_bias_nodes_come_from_the_netlist(tmp_path):
    devices = noise_runs.vco_devices(vco_netlist(tmp_path))
    stage = noise_runs.ring_stage(devices)
    assert stage["output"] == "r1"
    assert stage["nodes"] == ["r1", "p1", "s1"]
    assert stage["bias"] == ["nb", "ni"]
    assert stage["ring"] == ["r1", "r2", "r3", "r4", "r5"]
    assert devices["xrdeg"]["kind"] == "res"
    assert sorted(noise_runs.bias_network(devices, stage)) == ["xmi", "xmnd", "xmpd", "xmpn", "xrdeg"]


def test_a_missing_stage_device_fails(tmp_path):
    def drop_footer(text):
        return "\n".join(line for line in text.splitlines() if not line.startswith("xnf1 "))
    devices = noise_runs.vco_devices(vco_netlist(tmp_path, drop_footer))
    with pytest.raises(block_runs.BenchError, match="xnf1"):
        noise_runs.ring_stage(devices)


def test_an_extraction_numbers_its_devices_and_swaps_drains(tmp_path):
    # Magic's netlist: devices numbered in its own order, some listed source first
    schematic = noise_runs.ring_stage(noise_runs.vco_devices(vco_netlist(tmp_path)))
    text = vco_netlist(tmp_path).read_text()
    lines, numbered = text.splitlines(), []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].startswith("x") and words[0] != "xrdeg":
            if words[0] in ("xpi1", "xph3", "xnf2"):
                words[1], words[3] = words[3], words[1]
            words[0] = f"X{100 - index}"
            line = " ".join(words)
        numbered.append(line)
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(numbered))
    devices = noise_runs.vco_devices(path)
    stage = noise_runs.ring_stage(devices)
    assert stage["output"] == schematic["output"] == "r1"
    assert stage["nodes"] == schematic["nodes"]
    assert stage["bias"] == schematic["bias"]
    assert devices["xpi1"]["nodes"] == ["r1", "r5", "p1", "vdd"]
    assert devices["xph3"]["nodes"] == ["p3", "ni", "vdd", "vdd"]
    assert devices["xnf2"]["nodes"] == ["s2", "nb", "vss", "vss"]
    assert len(stage["instances"]) == 20 and all(name.startswith("x") and name[1:].isdigit() for name in stage["instances"])
    assert not any(noise_runs.RING_DEVICE.match(name) for name in noise_runs.bias_network(devices, stage))


def test_a_device_named_for_the_ring_but_off_it_fails(tmp_path):
    devices_text = vco_netlist(tmp_path).read_text().replace("xpb1 o1 r5", "xpi9 o1 r5")
    path = tmp_path / "cells.spice"
    path.write_text(devices_text)
    with pytest.raises(block_runs.BenchError, match="xpi9"):
        noise_runs.vco_devices(path)


def test_a_netlist_without_the_vco_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt pfd a b\n.ends pfd\n")
    with pytest.raises(block_runs.BenchError, match="no vco"):
        noise_runs.vco_devices(path)


def test_device_isf_is_drain_less_source():
    isf = {"r1": {"phase": PHASE, "sensitivity": np.full(64, 3.0)},
           "p1": {"phase": PHASE, "sensitivity": np.full(64, 1.0)}}
    devices = {"xpi1": {"kind": "fet", "nodes": ["r1", "r5", "p1", "vdd"], "phase": PHASE},
               "xph1": {"kind": "fet", "nodes": ["p1", "ni", "vdd", "vdd"], "phase": PHASE}}
    ring = noise_runs.device_sensitivities(isf, devices)
    assert ring["xpi1"]["sensitivity"] == pytest.approx(np.full(64, 2.0))
    assert ring["xph1"]["sensitivity"] == pytest.approx(np.full(64, 1.0))
    devices["xni1"] = {"kind": "fet", "nodes": ["r1", "r5", "s1", "vss"], "phase": PHASE}
    with pytest.raises(block_runs.BenchError, match="s1"):
        noise_runs.device_sensitivities(isf, devices)


# BENCH: EDGES AND THE ISF OF A COPY

PERIOD = 1 / F0
RING = ["r1", "r2", "r3", "r4", "r5"]


def ring_waves(time, shift, vdd=1.8):
    """Five ring nodes, each a steep periodic swing, node k lagging by 3k/5 of a period."""
    waves = {}
    for index, name in enumerate(RING):
        phase = (time - shift) / PERIOD - 0.6 * index
        waves[name] = vdd / 2 * (1 + np.tanh(4 * np.sin(2 * math.pi * phase)))
    return waves


def copy_waves(steps, starts, stop):
    time = np.arange(0, stop, 5e-12)
    shift = np.zeros(time.shape)
    for start, step in zip(starts, steps):
        shift += step * (time > start + 100e-12)
    waves = {"time": time}
    for name, values in ring_waves(time, 0.0).items():
        waves[f"xref.{name}"] = values
    for name, values in ring_waves(time, shift).items():
        waves[f"xq_r1.{name}"] = values
    return waves


def test_isf_of_a_copy_from_known_shifts_both_signs():
    spacing = PERIOD * noise_runs.STRIDE / noise_runs.POINTS
    starts = 30e-9 + spacing * np.arange(8)
    stop = starts[-1] + spacing
    steps = 1e-12 * np.array([2.0, -3.0, 0.5, 4.0, -1.0, 0.0, 6.0, -2.5])
    waves = copy_waves(steps, starts, stop)
    phase, sensitivity, spread = noise_runs.isf_of_copy(waves, "q_r1", "r1", RING, 0.9, PERIOD, starts,
                                                         stop, 0.5e-15)
    expected = -2 * math.pi * steps / (PERIOD * 0.5e-15)
    order = np.argsort([((start + 10e-12) / PERIOD) % 1 for start in starts])
    assert sensitivity == pytest.approx(expected[order], rel=0.02, abs=2e10)
    assert spread < 0.05e-12


def test_a_copy_that_differs_before_its_impulses_fails():
    starts = 30e-9 + PERIOD * np.arange(3)
    waves = copy_waves([1e-12, 0, 0], starts - 20e-9, starts[-1] + PERIOD)
    with pytest.raises(block_runs.BenchError, match="before its first impulse"):
        noise_runs.isf_of_copy(waves, "q_r1", "r1", RING, 0.9, PERIOD, starts, starts[-1] + PERIOD, 0.5e-15)


def test_a_glitch_across_mid_supply_is_dropped():
    time = np.arange(0, 40e-9, 5e-12)
    volts = ring_waves(time, 0.0)["r1"]
    clean = noise_runs.crossings(time, volts, 0.9, PERIOD)
    bumped = volts.copy()
    falling = clean[1][1]
    bumped[(time > falling + 5e-12) & (time < falling + 30e-12)] = 1.0
    rising, falling_edges = noise_runs.crossings(time, bumped, 0.9, PERIOD)
    assert rising.size == clean[0].size
    assert falling_edges.size == clean[1].size


# BENCH: DEVICE NOISE TABLES

def test_device_noise_is_split_into_white_and_flicker():
    freq = np.logspace(3, 9, 13)
    points = {"phase": np.array([0.0, 0.5])}
    flicker = 1e-18 / freq
    waves = {"frequency": freq,
             "onoise.m.xn0_xph1.msky130_fd_pr__pfet_01v8_lvt": np.sqrt(4e-24 + flicker),
             "onoise.m.xn0_xph1.msky130_fd_pr__pfet_01v8_lvt.1overf": np.sqrt(flicker),
             "onoise.m.xn0_xph1.msky130_fd_pr__pfet_01v8_lvt.id": np.sqrt(4e-24 * np.ones(13)),
             "onoise.m.xn1_xph1.msky130_fd_pr__pfet_01v8_lvt": np.sqrt(1e-24 * np.ones(13)),
             "onoise.m.xn1_xph1.msky130_fd_pr__pfet_01v8_lvt.1overf": np.zeros(13),
             "onoise_r.xn0_xrdeg.rbody": np.sqrt(2e-24 * np.ones(13)),
             "onoise_r.xn0_xrdeg.rbody_thermal": np.sqrt(2e-24 * np.ones(13)),
             "onoise_r.xn0_xrdeg.rhead": np.sqrt(1e-24 * np.ones(13)),
             "onoise_r.xn1_xrdeg.rbody": np.sqrt(5e-24 * np.ones(13))}
    devices = {"xph1": {"kind": "fet", "nodes": ["p1", "ni", "vdd", "vdd"]},
               "xrdeg": {"kind": "res", "nodes": ["nsrc", "vss", "vss"]}}
    _, noise = noise_runs.device_noise_analysis(waves, devices, points)
    assert noise["xph1"]["white"] == pytest.approx([4e-24, 1e-24], rel=1e-9)
    assert noise["xph1"]["flicker"][0] == pytest.approx(flicker)
    assert noise["xrdeg"]["white"] == pytest.approx([3e-24, 5e-24], rel=1e-9)
    del waves["onoise.m.xn1_xph1.msky130_fd_pr__pfet_01v8_lvt"]
    with pytest.raises(block_runs.BenchError, match="xph1 at point 1"):
        noise_runs.device_noise_analysis(waves, devices, points)


def test_a_fixed_width_resistor_is_read_one_level_down():
    # The kit's res_high_po_0p35 wraps the resistor in an instance x0
    freq = np.logspace(3, 9, 13)
    points = {"phase": np.array([0.0])}
    waves = {"frequency": freq,
             "onoise_r.xn0_x54.x0.rbody": np.sqrt(2e-24 * np.ones(13)),
             "onoise_r.xn0_x54.x0.rbody_thermal": np.sqrt(2e-24 * np.ones(13)),
             "onoise_r.xn0_x54.x0.rhead": np.sqrt(1e-24 * np.ones(13))}
    devices = {"x54": {"kind": "res", "nodes": ["ni", "nbleed", "vss"]}}
    _, noise = noise_runs.device_noise_analysis(waves, devices, points)
    assert noise["x54"]["white"] == pytest.approx([3e-24], rel=1e-9)


# TRANSIENT-NOISE CHECK


def test_pooled_jitter_takes_the_quiet_copy_out():
    runs = {11: {"quiet": (5e-12, 200), "all": (13e-12, 200)},
            12: {"quiet": (0.0, 200), "all": (6e-12, 200)}}
    values, pooled, stderr = jitter_check.pooled_jitter(runs, "all")
    assert values == {11: pytest.approx(12e-12), 12: pytest.approx(6e-12)}
    assert pooled == pytest.approx(math.sqrt(90) * 1e-12)
    assert stderr == pytest.approx(math.sqrt(90) * 1e-12 / math.sqrt(800))


def test_pooled_jitter_fails_where_the_noise_hides_in_the_quiet_copy():
    for noisy, quiet in ((1e-12, 3e-12), (3e-12, 1e-12 * 1.6)):
        with pytest.raises(block_runs.BenchError, match="quiet"):
            jitter_check.pooled_jitter({11: {"quiet": (quiet, 200), "ring": (noisy, 200)}}, "ring")
    with pytest.raises(block_runs.BenchError, match="lacks the bias"):
        jitter_check.pooled_jitter({11: {"quiet": (1e-12, 200)}}, "bias")


def test_modulation_table_puts_in_what_it_was_given():
    voltages = {"r1": np.linspace(0, 1.8, 64), "r5": 1.8 - np.linspace(0, 1.8, 64), "p1": np.full(64, 1.8),
                "vdd": np.full(64, 1.8)}
    white = 1e-24 * (1 + voltages["r5"])
    table = jitter_check.modulation_table({"nodes": ["r1", "r5", "p1", "vdd"], "white": white}, voltages)
    assert table["control"] == (jitter_check.GATE, jitter_check.SOURCE)
    assert table["injected"] == pytest.approx(white, rel=0.01)
    assert table["amplitude"][0] == table["amplitude"][1]
    held = {"s1": np.linspace(0, 0.6, 64), "nb": np.full(64, 0.8), "vss": np.zeros(64)}
    table = jitter_check.modulation_table({"nodes": ["s1", "nb", "vss", "vss"], "white": np.full(64, 3e-24)}, held)
    assert table["control"] == (jitter_check.DRAIN, jitter_check.SOURCE)
    assert table["injected"] == pytest.approx(np.full(64, 3e-24))


def test_seeded_header_drops_the_bench_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 \n.temp 27\n")
    env = jitter_check.seeded_header({"header": str(header), "dir": tmp_path}, 12)
    text = Path(env["header"]).read_text()
    assert ".option seed=1" not in text
    assert text.count("seed=") == 1 and ".options seed=12" in text
