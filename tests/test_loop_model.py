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
    advance = loop.balancing_offset(weak_up)
    lag = loop.balancing_offset(strong_up)
    assert advance > 0 and lag < 0
    assert advance == pytest.approx(4e-6 * 1e-9 / (50e-6 - 2e-6))
    assert lag == pytest.approx(-4e-6 * 1e-9 / (50e-6 - 2e-6))


@pytest.mark.parametrize("mismatch", [-4e-6, 4e-6])
def test_advance_overlap_and_switching_placed_on_the_right_edges(mismatch):
    time = np.linspace(-2e-9, 4e-9, 60001)
    pump = quiet_pump(mismatch=mismatch, advance_end_up=0.8e-9, advance_end_down=0.7e-9)
    offset = loop.balancing_offset(pump)
    later = max(offset, 0.0)
    if mismatch < 0:
        advance = np.where((time >= later + 0.8e-9 - offset) & (time < later + 0.8e-9), 50e-6 + mismatch / 2, 0.0)
    else:
        advance = np.where((time >= 0.7e-9 + offset) & (time < 0.7e-9), -(50e-6 - mismatch / 2), 0.0)
    overlap = np.where((time >= later + 0.5e-9) & (time < later + 1.5e-9), mismatch, 0.0)
    waveform = advance + overlap
    assert abs(np.trapezoid(waveform, time)) < 1e-3 * 4e-15
    for k in (1, 4):
        direct = 2 * F_REF * np.trapezoid(waveform * np.exp(-2j * math.pi * k * F_REF * time), time)
        # advance and overlap nearly cancel, so the grid's edge error sets an absolute tolerance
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


def filter_response_to_charge_train(charge, landing, r, c1, c2, stop=1.5e-6, points=150001, first=0.0):
    """vctrl and nz of R, C1, C2 when charge lands on vctrl once a period, and first more with
    the first landing, solved exactly between landings."""
    from scipy.linalg import expm
    system = np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    time = np.linspace(0, stop, points)
    step = expm(system * (time[1] - time[0]))
    state = np.array([0.85, 0.85])
    volts = np.empty((time.size, 2))
    arrivals = block_runs.EDGE + landing + block_runs.PERIOD * np.arange(40)
    next_arrival = 0
    for index, now in enumerate(time):
        if next_arrival < arrivals.size and now >= arrivals[next_arrival]:
            state = state + np.array([(charge + (first if next_arrival == 0 else 0.0)) / c2, 0.0])
            next_arrival += 1
        volts[index] = state
        state = step @ state
    return time, volts[:, 0], volts[:, 1]


def test_locked_ripple_removes_a_residual_charge():
    built = {"r": R, "c1": C1, "c2": C2}
    expected = 2 * F_REF * 0.5e-15 * abs(hand_impedance(F_REF, R, C1, C2))
    for charge in (0.5e-15, -0.5e-15):
        time, volts, nz = filter_response_to_charge_train(charge, 1e-9, R, C1, C2)
        phasors, _ = ripple_runs.ripple_phasors(time, volts)
        assert abs(phasors[0]) == pytest.approx(expected, rel=0.02)
        residual, _ = ripple_runs.net_charge(time, volts, nz, built)
        assert residual == pytest.approx(charge, rel=1e-3)
        locked = ripple_runs.locked_ripple(phasors, residual, 1e-9, built)
        assert abs(locked[0]) < 0.03 * expected


def test_net_charge_skips_the_start_packet():
    # 0.045 fC a cycle after a start packet of 1.25 fC more, run for 0.35 us as the balancing runs
    built = {"r": R, "c1": C1, "c2": C2}
    time, volts, nz = filter_response_to_charge_train(0.045e-15, 1e-9, R, C1, C2, stop=0.35e-6,
                                                      points=35001, first=1.25e-15)
    charge, spread = ripple_runs.net_charge(time, volts, nz, built)
    assert charge == pytest.approx(0.045e-15, rel=1e-3)
    assert spread < 1e-4 * 0.045e-15
    # vctrl alone still carries the packet, as C2 shares it with C1
    marks = block_runs.EDGE - 1e-9 + block_runs.PERIOD * np.arange(1, 5)
    from_vctrl = np.diff(np.interp(marks, time, volts)) * (C1 + C2)
    assert abs(from_vctrl[0] - 0.045e-15) > 0.1e-15
    with pytest.raises(block_runs.BenchError, match="fewer than three cycles"):
        ripple_runs.net_charge(time[time < 0.25e-6], volts[time < 0.25e-6], nz[time < 0.25e-6], built)


@pytest.mark.parametrize("offset", [60e-12, -40e-12])
def test_later_edge_at_edge_and_phase_from_ref(offset):
    ref_at = ripple_runs.ref_edge(offset)
    assert max(ref_at, ref_at + offset) == pytest.approx(block_runs.EDGE, abs=1e-18)
    time = np.linspace(0, 0.6e-6, 120001)
    omega = 2 * math.pi * F_REF
    volts = 0.8 + 3e-6 * np.cos(omega * (time - ref_at) + 1.1)
    phasors, _ = ripple_runs.ripple_phasors(time, volts, 4, ref_at)
    assert abs(phasors[0]) == pytest.approx(3e-6, rel=1e-3)
    assert np.angle(phasors[0]) == pytest.approx(1.1, abs=2e-3)


def test_ripple_phasors_refuse_a_short_run():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(block_runs.BenchError, match="shorter"):
        ripple_runs.ripple_phasors(time, np.zeros_like(time))


# BALANCING THE RIPPLE RUNS

BUILT = {"r": R, "c1": C1, "c2": C2}


def test_rebalancing_with_ref_advanceing():
    # too little up charge at +50 ps: ref must be early by 0.11 fC / 55 uA = 2 ps more
    offset = loop.rebalanced_offset(50e-12, -0.11e-15, 55e-6, 40e-6)
    assert offset == pytest.approx(52e-12)


def test_rebalancing_with_div_advanceing():
    # too much up charge at -30 ps: div must be early by 0.1 fC / 50 uA = 2 ps more
    offset = loop.rebalanced_offset(-30e-12, 0.1e-15, 70e-6, 50e-6)
    assert offset == pytest.approx(-32e-12)


def test_rebalancing_across_zero_uses_each_side_gain():
    # +1 ps at 55 uA leaves 0.055 fC of the 0.11 fC, which div must be early by 1.1 ps at 50 uA to undo
    assert loop.rebalanced_offset(1e-12, 0.11e-15, 55e-6, 50e-6) == pytest.approx(-1.1e-12)
    assert loop.rebalanced_offset(-1e-12, -0.1e-15, 55e-6, 50e-6) == pytest.approx(1e-12)


def charge_line(offset, at_zero=-3e-15, gain_up=56e-6, gain_down=51e-6):
    return at_zero + (gain_up if offset > 0 else gain_down) * offset


@pytest.mark.parametrize("at_zero", [-3e-15, 2e-15])
def test_next_offset_lands_on_the_null_from_either_side(at_zero):
    pump = {"advance_gain_up": 56e-6, "advance_gain_down": 51e-6}
    start = 20e-12 if at_zero > 0 else -20e-12
    runs = [{"offset": start, "charge": charge_line(start, at_zero)}]
    offset = ripple_runs.next_offset(runs, pump)
    assert abs(charge_line(offset, at_zero)) < 1e-21


def test_next_offset_takes_the_secant_of_two_runs():
    # the runs see 60 uA a second of advance where the pair run measured 50 uA
    pump = {"advance_gain_up": 50e-6, "advance_gain_down": 50e-6}
    last = {"offset": 50e-12, "charge": 0.01e-15}
    first = {"offset": 40e-12, "charge": 0.01e-15 - 60e-6 * 10e-12}
    assert ripple_runs.next_offset([first, last], pump) == pytest.approx(50e-12 - 0.01e-15 / 60e-6)
    # a secant beyond a factor of two of the measured gain is not trusted
    first["charge"] = 0.01e-15 - 200e-6 * 10e-12
    assert ripple_runs.next_offset([first, last], pump) == pytest.approx(50e-12 - 0.01e-15 / 50e-6)


def test_advance_pulse_gain_end_and_sign():
    time = np.linspace(0, 5e-9, 50001)
    pulse = np.where((time >= 0.9e-9) & (time < 1.0e-9), 55e-6, 0.0)
    advance = block_runs.advance_pulse(time, pulse, 1, "up_advance")
    assert advance["gain"] == pytest.approx(55e-6, rel=1e-3)
    assert advance["end"] == pytest.approx(1.0e-9, abs=1e-12)
    assert block_runs.advance_pulse(time, -pulse, -1, "dn_advance")["gain"] == pytest.approx(55e-6, rel=1e-3)
    with pytest.raises(block_runs.BenchError, match="dn_advance"):
        block_runs.advance_pulse(time, pulse, -1, "dn_advance")
    with pytest.raises(block_runs.BenchError, match="up_advance"):
        block_runs.advance_pulse(time, -pulse, 1, "up_advance")


def test_correction_db_in_both_orders():
    assert loop.correction_db(2.0, 1.0) == pytest.approx(20 * math.log10(2))
    assert loop.correction_db(1.0, 2.0) == pytest.approx(20 * math.log10(2))
    assert loop.correction_db(1 + 1j, 1.0) == pytest.approx(10 * math.log10(2))


def test_residual_correction_of_a_tone_and_a_charge_train():
    # 2 uV of ripple of its own, and 0.04 fC a cycle of net charge landing 1 ns after ref
    time, volts, nz = filter_response_to_charge_train(0.04e-15, 1e-9, R, C1, C2)
    omega = 2 * math.pi * F_REF
    tone = 2e-6 * np.cos(omega * (time - block_runs.EDGE) + 0.3)
    phasors, _ = ripple_runs.ripple_phasors(time, volts + tone)
    charge, _ = ripple_runs.net_charge(time, volts + tone, nz, BUILT)
    corrected = ripple_runs.locked_ripple(phasors, charge, 1e-9, BUILT)
    assert charge == pytest.approx(0.04e-15, rel=0.03)
    assert abs(corrected[0]) == pytest.approx(2e-6, rel=0.01)
    left = 2 * F_REF * 0.04e-15 * np.exp(-1j * omega * 1e-9) * hand_impedance(F_REF, R, C1, C2)
    expected = 20 * math.log10(abs(2e-6 * np.exp(0.3j) + left) / 2e-6)
    assert loop.correction_db(phasors[0], corrected[0]) == pytest.approx(abs(expected), abs=0.02)
    assert abs(expected) > 0.5


def test_garbled_balancing_inputs_fail():
    with pytest.raises(loop.ModelInputError, match="gain_up"):
        loop.rebalanced_offset(10e-12, 0.1e-15, "lots", 50e-6)
    with pytest.raises(loop.ModelInputError, match="charge"):
        loop.rebalanced_offset(10e-12, float("nan"), 55e-6, 50e-6)
    with pytest.raises(loop.ModelInputError, match="missing input advance_gain_down"):
        ripple_runs.next_offset([{"offset": 0.0, "charge": 0.0}], {"advance_gain_up": 5e-5})
    with pytest.raises(loop.ModelInputError, match="raw"):
        loop.correction_db(0.0, 1e-6)
    with pytest.raises(loop.ModelInputError, match="not a number"):
        loop.correction_db("some", 1e-6)


# MARGIN FROM ICP AND FROM THE ADVANCE GAINS

def test_lower_margin_in_both_orders():
    one = {"icp": (1.07e6, 57.2), "advance_up": (1.20e6, 56.2)}
    other = {"advance_up": (1.20e6, 56.2), "icp": (1.07e6, 57.2)}
    assert loop.lower_margin(one) == ("advance_up", 1.20e6, 56.2)
    assert loop.lower_margin(other) == ("advance_up", 1.20e6, 56.2)


def margin_inputs(icp, gain_up, gain_down):
    vco = {"kvco": 200e6, "v96": 0.82}
    pumps = {"icp": icp, "trim": 17}
    pairs = {17: {"advances": {"up_advance": {"gain": gain_up}, "dn_advance": {"gain": gain_down}}}}
    return vco, pumps, pairs, BUILT


def test_margin_judges_the_advance_gain_when_it_is_larger():
    margin = block_runs.margin_figures(*margin_inputs(50e-6, 57e-6, 52e-6))
    figures = margin["printed"]
    assert figures["pm_advance_deg"] < figures["pm_icp_deg"]
    assert figures["pm_deg"] == figures["pm_advance_deg"] == figures["pm_advance_up_deg"]
    assert margin["loop"]["icp"] == 57e-6


def test_margin_judges_icp_when_it_is_larger():
    margin = block_runs.margin_figures(*margin_inputs(50e-6, 44e-6, 46e-6))
    figures = margin["printed"]
    assert figures["pm_icp_deg"] < figures["pm_advance_deg"]
    assert figures["pm_deg"] == figures["pm_icp_deg"]
    assert figures["pm_advance_deg"] == figures["pm_advance_down_deg"]
    assert margin["loop"]["icp"] == 50e-6


def test_margin_with_twice_the_gain_falls_by_degrees():
    single = block_runs.margin_figures(*margin_inputs(50e-6, 50e-6, 50e-6))["printed"]["pm_deg"]
    double = block_runs.margin_figures(*margin_inputs(50e-6, 100e-6, 50e-6))["printed"]["pm_deg"]
    assert single - double > 5


def test_garbled_margins_fail():
    with pytest.raises(loop.ModelInputError, match="no margin"):
        loop.lower_margin({})
    with pytest.raises(loop.ModelInputError, match="advance_up"):
        loop.lower_margin({"icp": (1e6, 57.0), "advance_up": (1e6, float("nan"))})
    with pytest.raises(loop.ModelInputError, match="advance_down"):
        block_runs.margin_figures(*margin_inputs(50e-6, 57e-6, "none"))


def test_end_code_moves_the_up_advance_gain_alone():
    time = np.linspace(0, 3e-9, 301)
    pair = {"time": time, "current": np.zeros_like(time), "reset": 1e-9, "delay": 0.5e-9,
            "advances": {"up_advance": {"gain": 55e-6, "end": 0.9e-9}, "dn_advance": {"gain": 52e-6, "end": 0.8e-9}}}
    pumps = {"icp": 50e-6, "trim": 17, "mismatch": {17: 0.1e-6, 0: -4.1e-6, 31: 3.6e-6}}
    pairs = {17: pair, 0: pair, 31: pair}
    low = block_runs.pump_for(0, pumps, pairs)
    high = block_runs.pump_for(31, pumps, pairs)
    assert low["advance_gain_up"] == pytest.approx(50.8e-6)
    assert high["advance_gain_up"] == pytest.approx(58.5e-6)
    assert low["advance_gain_down"] == high["advance_gain_down"] == pytest.approx(52e-6)
