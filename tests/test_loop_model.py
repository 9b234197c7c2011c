import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402
import block_runs  # noqa: E402
import noise_runs  # noqa: E402
import ripple_runs  # noqa: E402

F_REF = 12e6
R, C1, C2 = 5.3e3, 120e-12, 8e-12


def hand_impedance(freq_hz, r, c1, c2):
    omega = 2 * math.pi * freq_hz
    return 1 / (1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1)))


def quiet_pump(**changes):
    pump = {"icp": 50e-6, "mismatch": 0.0, "reset": 1e-9, "delay": 0.5e-9, "q_switch": 0.0,
            "switching_time": np.array([0.0, 1e-9]), "switching_current": np.zeros(2)}
    pump.update(changes)
    return pump


def narrow_pulse(time, at, charge, width=1e-12):
    return np.where((time >= at) & (time < at + width), charge / width, 0.0)


# KNOWN ANSWERS

def test_spur_of_0p1_mv_at_200_mhz_per_v():
    assert loop.spur_dbc(200e6, 0.1e-3, F_REF) == pytest.approx(-61.6, abs=0.05)


def test_peak_margin_of_a_pole_16_times_the_zero():
    c2 = C1 / 15
    zero_hz, pole_hz = loop.filter_corners(R, C1, c2)
    assert pole_hz / zero_hz == pytest.approx(16)
    assert loop.peak_phase_margin_deg(R, C1, c2) == pytest.approx(61.9, abs=0.05)


def test_continuous_margin_at_the_geometric_mean_is_the_peak():
    c2 = C1 / 15
    zero_hz, pole_hz = loop.filter_corners(R, C1, c2)
    middle = math.sqrt(zero_hz * pole_hz)
    unit = {"icp": 1.0, "kvco": 200e6, "n": 8, "r": R, "c1": C1, "c2": c2, "f_ref": F_REF}
    icp = 1 / abs(loop.loop_gain_continuous(middle, unit))
    crossover_hz, pm_deg = loop.phase_margin({**unit, "icp": icp}, sampled=False)
    assert crossover_hz == pytest.approx(middle, rel=1e-3)
    assert pm_deg == pytest.approx(61.9, abs=0.05)


def test_sampling_costs_a_few_degrees_at_a_twelfth_of_f_ref():
    loop_parameters = {"icp": 50e-6, "kvco": 200e6, "n": 8, "r": R, "c1": C1, "c2": C2, "f_ref": F_REF}
    _, continuous = loop.phase_margin(loop_parameters, sampled=False)
    crossover_hz, sampled = loop.phase_margin(loop_parameters)
    assert 0.7e6 < crossover_hz < 1.3e6
    assert 1 < continuous - sampled < 8


def test_filter_impedance_against_hand_formula():
    s = 2j * math.pi * F_REF
    assert loop.filter_impedance(s, R, C1, C2) == pytest.approx(hand_impedance(F_REF, R, C1, C2), rel=1e-9)


# RIPPLE

def test_doublet_ripple_against_hand_calculation():
    charge, first, second = 10e-15, 0.2e-9, 1.7e-9
    time = np.linspace(0, 3e-9, 30001)
    current = narrow_pulse(time, first, charge) + narrow_pulse(time, second, -charge)
    pump = quiet_pump(switching_time=time, switching_current=current, phase_offset=0.0)
    loop_parameters = {"r": R, "c1": C1, "c2": C2, "f_ref": F_REF}
    volts = loop.ripple(pump, loop_parameters, harmonics=(1,))[0]
    omega = 2 * math.pi * F_REF
    hand = 2 * F_REF * charge * 2 * math.sin(omega * (second - first) / 2) * abs(hand_impedance(F_REF, R, C1, C2))
    assert abs(volts) == pytest.approx(hand, rel=2e-3)
    # the small-angle form of the plan, 2 fref q w dt |Z|
    assert abs(volts) == pytest.approx(2 * F_REF * charge * omega * (second - first)
                                       * abs(hand_impedance(F_REF, R, C1, C2)), rel=1e-2)


def test_rectangle_and_sampled_waveform_agree():
    time = np.linspace(0, 5e-9, 50001)
    current = np.where((time >= 1e-9) & (time < 3e-9), 20e-6, 0.0)
    for k in (1, 3):
        rectangle = loop.rectangle_harmonic(1e-9, 2e-9, 20e-6, k, F_REF)
        sampled = loop.waveform_harmonic(time, current, k, F_REF)
        assert sampled == pytest.approx(rectangle, rel=1e-3)


def test_balancing_offset_sign_follows_the_mismatch():
    weak_up = quiet_pump(mismatch=-4e-6)
    strong_up = quiet_pump(mismatch=+4e-6)
    lead = loop.balancing_offset(weak_up)
    lag = loop.balancing_offset(strong_up)
    assert lead > 0 and lag < 0
    assert lead == pytest.approx(4e-6 * 1e-9 / (50e-6 - 2e-6))
    assert lag == pytest.approx(-4e-6 * 1e-9 / (50e-6 - 2e-6))


@pytest.mark.parametrize("mismatch", [-4e-6, 4e-6])
def test_lead_overlap_and_switching_placed_on_the_right_edges(mismatch):
    time = np.linspace(-2e-9, 4e-9, 60001)
    pump = quiet_pump(mismatch=mismatch, lead_end_up=0.8e-9, lead_end_down=0.7e-9)
    offset = loop.balancing_offset(pump)
    later = max(offset, 0.0)
    if mismatch < 0:
        lead = np.where((time >= later + 0.8e-9 - offset) & (time < later + 0.8e-9), 50e-6 + mismatch / 2, 0.0)
    else:
        lead = np.where((time >= 0.7e-9 + offset) & (time < 0.7e-9), -(50e-6 - mismatch / 2), 0.0)
    overlap = np.where((time >= later + 0.5e-9) & (time < later + 1.5e-9), mismatch, 0.0)
    waveform = lead + overlap
    assert abs(np.trapezoid(waveform, time)) < 1e-3 * 4e-15
    for k in (1, 4):
        direct = 2 * F_REF * np.trapezoid(waveform * np.exp(-2j * math.pi * k * F_REF * time), time)
        # lead and overlap nearly cancel, so the grid's edge error sets an absolute tolerance
        assert loop.pump_harmonics(pump, (k,), F_REF)[0] == pytest.approx(direct, abs=2e-10)


def test_balancing_offset_cancels_a_switching_charge():
    assert loop.balancing_offset(quiet_pump(q_switch=2e-15)) == pytest.approx(-2e-15 / 50e-6)
    assert loop.balancing_offset(quiet_pump(q_switch=-2e-15)) == pytest.approx(2e-15 / 50e-6)


def test_locked_cycle_has_no_net_charge():
    time = np.linspace(0, 3e-9, 3001)
    switching = narrow_pulse(time, 1.6e-9, -3e-15, width=0.1e-9)
    pump = quiet_pump(mismatch=-2e-6, q_switch=float(np.trapezoid(switching, time)),
                      switching_time=time, switching_current=switching)
    # the harmonic's amplitude over k falls to the net charge times 2 f_ref as k goes to 0
    tiny = loop.pump_harmonics(pump, [1e-6], F_REF)[0]
    assert abs(tiny) < 2 * F_REF * 1e-18


def test_ripple_grows_with_the_mismatch():
    small = loop.ripple(quiet_pump(mismatch=-1e-6), {"r": R, "c1": C1, "c2": C2, "f_ref": F_REF}, (1,))[0]
    large = loop.ripple(quiet_pump(mismatch=-4e-6), {"r": R, "c1": C1, "c2": C2, "f_ref": F_REF}, (1,))[0]
    assert abs(large) > 3 * abs(small)


def test_switching_waveform_removes_the_overlap_mismatch():
    time = np.linspace(0, 3e-9, 3001)
    current = np.where((time >= 0.5e-9) & (time < 1.5e-9), -4e-6, 0.0)
    time, switching = loop.switching_waveform(time, current, -4e-6, 1e-9, 0.5e-9)
    assert abs(np.trapezoid(switching, time)) < 1e-3 * 4e-15


# WORST AND ERRORS

def test_worst_in_both_orders():
    assert loop.worst({"tt": -58.0, "ss_cold": -52.0}) == ("ss_cold", -52.0)
    assert loop.worst({"ss_cold": -52.0, "tt": -58.0}) == ("ss_cold", -52.0)
    assert loop.worst({"tt": 57.0, "ff_hot": 53.0}, sense="min") == ("ff_hot", 53.0)
    assert loop.worst({"ff_hot": 53.0, "tt": 57.0}, sense="min") == ("ff_hot", 53.0)


def test_error_db_is_symmetric():
    assert loop.error_db(2.0, 1.0) == pytest.approx(20 * math.log10(2))
    assert loop.error_db(1.0, 2.0) == pytest.approx(20 * math.log10(2))


# JITTER

def test_ring_jitter_against_hand_calculation():
    assert loop.ring_period_jitter(1e-6, 1e9, 5) == pytest.approx(math.sqrt(10 * 1e-6) / 1e9)


def test_white_ring_jitter_comes_back_from_its_phase_noise():
    f_out, sigma = 96e6, 5e-12
    freq_hz = np.logspace(2, 12, 20001)
    s_phi = 2 * f_out ** 3 * sigma ** 2 / freq_hz ** 2
    assert loop.period_jitter(freq_hz, s_phi, f_out) == pytest.approx(sigma, rel=0.02)


# MISSING OR GARBLED INPUT

def test_missing_kvco_is_named():
    with pytest.raises(loop.ModelInputError, match="missing input kvco"):
        loop.loop_gain_continuous(1e6, {"icp": 50e-6, "n": 8, "r": R, "c1": C1, "c2": C2})


def test_garbled_icp_is_named():
    with pytest.raises(loop.ModelInputError, match="icp"):
        loop.balancing_offset({"icp": "fifty", "mismatch": 0.0, "reset": 1e-9, "q_switch": 0.0})


def test_nan_ripple_is_refused():
    with pytest.raises(loop.ModelInputError, match="ripple"):
        loop.spur_dbc(200e6, float("nan"), F_REF)


def test_garbled_mismatch_curve_is_refused():
    with pytest.raises(loop.ModelInputError, match="mismatch against vctrl"):
        loop.interpolate_mismatch([0.6, 0.7, 0.8], [1e-8, 2e-8], 0.7)
    with pytest.raises(loop.ModelInputError, match="mismatch against vctrl"):
        loop.interpolate_mismatch(None, [1e-8, 2e-8], 0.7)
    with pytest.raises(loop.ModelInputError, match="outside"):
        loop.interpolate_mismatch([0.6, 1.1], [1e-8, 2e-8], 1.3)


def test_missing_switching_waveform_is_named():
    pump = quiet_pump()
    del pump["switching_current"]
    with pytest.raises(loop.ModelInputError, match="switching current waveform"):
        loop.pump_harmonics(pump, (1,), F_REF)


# BENCH MEASUREMENTS

def test_ripple_phasors_recover_a_known_tone_under_drift():
    time = np.linspace(0, 1.5e-6, 300001)
    amplitude, phase = 20e-6, 0.7
    omega = 2 * math.pi * F_REF
    volts = 0.85 + 3e3 * time + 1e9 * time ** 2 * 1e-3 \
        + amplitude * np.cos(omega * (time - block_runs.EDGE) + phase) \
        + 4e-6 * np.cos(3 * omega * (time - block_runs.EDGE))
    phasors, slope = ripple_runs.ripple_phasors(time, volts)
    assert slope == pytest.approx(3e3 + 2e6 * 1.25e-6, rel=1e-3)
    assert abs(phasors[0]) == pytest.approx(amplitude, rel=1e-3)
    assert np.angle(phasors[0]) == pytest.approx(phase, abs=1e-3)
    assert abs(phasors[2]) == pytest.approx(4e-6, rel=1e-2)
    assert abs(phasors[1]) < 0.05e-6


def filter_response_to_charge_train(charge, landing, r, c1, c2, stop=1.5e-6, points=150001):
    """vctrl of R, C1, C2 when charge lands on it once a period, solved exactly between landings."""
    from scipy.linalg import expm
    system = np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    time = np.linspace(0, stop, points)
    step = expm(system * (time[1] - time[0]))
    state = np.array([0.85, 0.85])
    volts = np.empty_like(time)
    arrivals = block_runs.EDGE + landing + block_runs.PERIOD * np.arange(40)
    next_arrival = 0
    for index, now in enumerate(time):
        if next_arrival < arrivals.size and now >= arrivals[next_arrival]:
            state = state + np.array([charge / c2, 0.0])
            next_arrival += 1
        volts[index] = state[0]
        state = step @ state
    return time, volts


def test_locked_ripple_removes_a_residual_charge():
    built = {"r": R, "c1": C1, "c2": C2}
    time, volts = filter_response_to_charge_train(0.5e-15, 1e-9, R, C1, C2)
    phasors, slope = ripple_runs.ripple_phasors(time, volts)
    expected = 2 * F_REF * 0.5e-15 * abs(hand_impedance(F_REF, R, C1, C2))
    assert abs(phasors[0]) == pytest.approx(expected, rel=0.02)
    locked, residual = ripple_runs.locked_ripple(phasors, slope, 1e-9, built)
    assert residual == pytest.approx(0.5e-15, rel=0.02)
    assert abs(locked[0]) < 0.03 * expected
    # a residual of the other sign leaves the same size, and is removed the same way
    time, volts = filter_response_to_charge_train(-0.5e-15, 1e-9, R, C1, C2)
    phasors, slope = ripple_runs.ripple_phasors(time, volts)
    locked, residual = ripple_runs.locked_ripple(phasors, slope, 1e-9, built)
    assert residual == pytest.approx(-0.5e-15, rel=0.02)
    assert abs(locked[0]) < 0.03 * expected


def test_ripple_phasors_refuse_a_short_run():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(block_runs.BenchError, match="shorter"):
        ripple_runs.ripple_phasors(time, np.zeros_like(time))


def test_ring_stage_is_cut_from_the_vco(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(""".subckt vco vdd vss vctrl clk
xph1 p1 ni vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xpi1 r1 r5 p1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ; wide
xni1 r1 r5 s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xnf1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xpi2 r2 r1 p2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
cw_ring1 r1 vss 2f
.ends vco
""")
    stage = noise_runs.ring_stage_subckt(netlist)
    assert "xpi1 out in p1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15" in stage
    assert "cw_ring1 out vss 2f" in stage
    assert "xpi2" not in stage
    netlist.write_text(netlist.read_text().replace("xnf1", "xnf9"))
    with pytest.raises(block_runs.BenchError, match="xnf1"):
        noise_runs.ring_stage_subckt(netlist)
