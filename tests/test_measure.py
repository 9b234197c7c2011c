import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import pll_post  # noqa: E402

VDD = 1.8


def square(time, period, delay=0.0, rise=100e-12):
    """A 0 to VDD clock with linear edges; its rising edges cross VDD/2 at delay + k*period."""
    phase = np.mod(time - delay + rise / 2, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return VDD * (up - down)


def write_raw(path, names, table):
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = b"".join(struct.pack("<d", value) for row in table for value in row)
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)


# EDGES

def test_rising_edges_known_times():
    time = np.linspace(0, 1e-6, 200001)
    edges = measure.rising_edges(time, square(time, 100e-9, delay=30e-9), VDD / 2)
    assert edges[:3] == pytest.approx([30e-9, 130e-9, 230e-9], abs=1e-13)


def test_rising_edges_ignores_falling():
    time = np.linspace(0, 1e-6, 200001)
    edges = measure.rising_edges(time, VDD - square(time, 100e-9, delay=30e-9), VDD / 2)
    assert edges[0] == pytest.approx(80e-9, abs=1e-13)


def test_rising_edges_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0, 2, 1], [0, 1, 0], 0.5)


# FREQUENCY AND LOCK

def test_windowed_frequency_known_answer():
    ref = np.arange(40) / 12e6
    div = np.arange(45) / 12.006e6
    ends, frequency = measure.windowed_frequency(ref, div, 8)
    assert frequency == pytest.approx(96.048e6, rel=1e-9)
    assert ends[0] == pytest.approx(ref[8])


def test_windowed_frequency_counts_divide():
    ref = np.arange(40) / 12e6
    div = np.arange(45) / 12e6
    _, frequency = measure.windowed_frequency(ref, div, 4)
    assert frequency == pytest.approx(48e6, rel=1e-9)


def test_lock_time_last_entry_counts():
    ends = np.arange(10) * 1e-6
    frequency = 96e6 * np.array([0.9, 0.99, 1.0, 1.0, 1.01, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.lock_time(ends, frequency, 96e6, 5e-4, 0.1e-6) == pytest.approx(4.9e-6)


def test_lock_time_both_orders():
    ends = np.arange(6) * 1e-6
    early = 96e6 * np.array([1.01, 1.0, 1.0, 1.0, 1.0, 1.0])
    late = 96e6 * np.array([1.0, 1.0, 1.0, 1.0, 1.01, 1.0])
    assert measure.lock_time(ends, early, 96e6, 5e-4, 0) == pytest.approx(1e-6)
    assert measure.lock_time(ends, late, 96e6, 5e-4, 0) == pytest.approx(5e-6)


def test_lock_time_until():
    ends = np.arange(6) * 1e-6
    late = 96e6 * np.array([1.01, 1.0, 1.0, 1.0, 1.01, 1.0])
    assert measure.lock_time(ends, late, 96e6, 5e-4, 0, until=3.5e-6) == pytest.approx(1e-6)
    assert measure.lock_time(ends, late, 96e6, 5e-4, 0, until=4e-6) == np.inf


def test_lock_time_never():
    assert measure.lock_time([1e-6, 2e-6], [96e6, 97e6], 96e6, 5e-4, 0) == np.inf


# PHASE OFFSET

def test_phase_offset_sign():
    ref = np.arange(20) / 12e6
    assert measure.phase_offset(ref, ref + 30e-12, 0) == pytest.approx(30e-12, abs=1e-15)
    assert measure.phase_offset(ref, ref - 20e-12, 0) == pytest.approx(-20e-12, abs=1e-15)


def test_phase_offset_window():
    ref = np.arange(20) / 12e6
    div = ref + np.where(ref > 0.8e-6, 10e-12, 1e-9)
    assert measure.phase_offset(ref, div, 0.8e-6) == pytest.approx(10e-12, abs=1e-15)


def test_phase_errors_per_cycle():
    ref = np.arange(10) / 12e6
    div = ref + np.where(np.arange(10) % 2, 30e-12, -10e-12)
    errors = measure.phase_errors(ref, div, 0.5e-6)
    assert errors == pytest.approx([30e-12, -10e-12, 30e-12], abs=1e-16)


def test_phase_errors_rejects_empty():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(np.arange(10) / 12e6, [], 0)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(np.arange(10) / 12e6, np.arange(10) / 12e6, 1e-3)


# SPREAD

def test_spread_alternating():
    values = 5.0 + 2.0 * (-1.0) ** np.arange(100)
    rms, stderr = measure.spread(values)
    assert rms == pytest.approx(2.0)
    assert stderr == pytest.approx(2.0 * np.sqrt(100 / 99) / 10)
    assert measure.step_rms(values) == pytest.approx(4.0)


def test_spread_correlated_samples_count_less():
    drift = np.linspace(-1, 1, 100)
    _, stderr = measure.spread(drift)
    assert stderr > 5 * np.std(drift, ddof=1) / 10


def test_spread_stride():
    values = np.repeat(2.0 * (-1.0) ** np.arange(20), 8)
    rms, stderr = measure.spread(values, stride=8)
    assert rms == pytest.approx(2.0)
    assert stderr == pytest.approx(2.0 * np.sqrt(20 / 19) / np.sqrt(20))


def test_step_rms_sign_and_offset():
    ramp = 3.0 - 0.5 * np.arange(10)
    assert measure.step_rms(ramp) == pytest.approx(0.5)
    assert measure.step_rms(ramp + 100) == pytest.approx(0.5)


def test_spread_rejects_bad_samples():
    with pytest.raises(measure.MeasureError):
        measure.spread([1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.spread([1.0, np.nan, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.spread(np.arange(10.0), stride=5)
    with pytest.raises(measure.MeasureError):
        measure.step_rms([1.0])
    with pytest.raises(measure.MeasureError):
        measure.step_rms([1.0, np.inf, 2.0])


# MISMATCH AND CODES

def test_worst_mismatch_both_orders():
    up = [50e-6, 51e-6, 50e-6]
    down = [50e-6, 50e-6, 48e-6]
    assert measure.worst_mismatch(up, down) == pytest.approx(100 * 2 / 49)
    assert measure.worst_mismatch(down, up) == pytest.approx(100 * 2 / 49)
    assert measure.worst_mismatch(up[::-1], down[::-1]) == pytest.approx(100 * 2 / 49)


def test_worst_mismatch_rejects_missing():
    with pytest.raises(measure.MeasureError):
        measure.worst_mismatch([], [])
    with pytest.raises(measure.MeasureError):
        measure.worst_mismatch([1e-6, np.nan], [1e-6, 1e-6])
    with pytest.raises(measure.MeasureError):
        measure.worst_mismatch([0.0], [0.0])


def test_code_at_bit_order():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, VDD), np.zeros(2), np.zeros(2), np.zeros(2), np.full(2, VDD)]
    assert measure.code_at(time, bits, VDD, 0.5) == 17


# RAW FILES AND THE PLL FIGURES

def loop_waves(offset=25e-12, ready_at=16.2e-6, lock_at=10.6e-6, ref_stop=18.3e-6, fall_after=1 / 12e6 + 3e-9):
    time = np.linspace(0, 20e-6, 400001)
    ref = square(time, 1 / 12e6, delay=20e-9)
    ref[time > ref_stop] = 0.0
    last_rise = 20e-9 + np.floor((ref_stop - 20e-9) * 12e6) / 12e6
    return {
        "time": time,
        "xdut.ref_i": ref,
        "xdut.div": square(time, 1 / 12e6, delay=20e-9 + offset),
        "ready": np.where(time > ready_at, VDD, 0.0),
        "lock": np.where((time > lock_at) & (time < last_rise + fall_after), VDD, 0.0),
        "xdut.hold": np.where((time > 10.7e-6) & (time < 13.2e-6), VDD, 0.0),
        **{f"xdut.t{bit}": np.full(time.size, VDD * (bit in (0, 2, 3))) for bit in range(5)},
    }


def test_pll_figures_known_answer():
    found = pll_post.figures(loop_waves(), VDD, 0.1e-6)
    assert found["spo_ps"] == pytest.approx(25, abs=0.2)
    assert found["spo_signed_ps"] == pytest.approx(25, abs=0.2)
    assert found["freq_error_pct"] < 1e-3
    assert found["trim"] == 13
    assert found["lock_us"] < 1


def test_pll_figures_search_window():
    waves = loop_waves()
    time = waves["time"]
    # A 0.2 % step from 13.2 to 14 us, after the search releases hold
    waves["xdut.div"] = square(time, 1 / 12e6, delay=20e-9 + 25e-12)
    shifted = (time > 13.2e-6) & (time < 14e-6)
    waves["xdut.div"][shifted] = square(time[shifted], 1 / (12e6 * 1.002), delay=20e-9)
    found = pll_post.figures(waves, VDD, 0.1e-6)
    assert found["lock_us"] < 1
    assert found["settling_error_pct"] > 0.05
    assert found["search_us"] == pytest.approx(10.6, abs=0.01)


def test_pll_lock_flag_known_answer():
    found = pll_post.figures(loop_waves(), VDD, 0.1e-6)
    # div's first edge lags ref's, so the first whole 8-cycle window ends at ref edge 9
    assert found["lock_us"] == pytest.approx(0.02 + 9 / 12 - 0.1, abs=1e-3)
    assert found["lock_flag_us"] == pytest.approx(10.5, abs=1e-3)
    assert found["lock_delay_us"] == pytest.approx(10.6 - 0.02 - 9 / 12, abs=1e-3)
    assert found["search_after_flag_ns"] == pytest.approx(100, abs=1)
    assert found["ready_us"] == pytest.approx(16.1, abs=1e-3)
    assert found["lock_fall_periods"] == pytest.approx(1 + 3e-9 * 12e6, abs=1e-3)
    assert found["lock_drops_after_ready"] == 0
    assert found["sim_us"] == pytest.approx(20, abs=1e-3)


def test_pll_lock_fall_counts_from_the_last_ref_edge():
    slow = pll_post.figures(loop_waves(fall_after=2.5 / 12e6), VDD, 0.1e-6)
    fast = pll_post.figures(loop_waves(fall_after=0.5 / 12e6), VDD, 0.1e-6)
    assert slow["lock_fall_periods"] == pytest.approx(2.5, abs=1e-3)
    assert fast["lock_fall_periods"] == pytest.approx(0.5, abs=1e-3)


def test_pll_lock_drop_in_the_tail_is_counted():
    waves = loop_waves()
    time = waves["time"]
    waves["lock"][(time > 17e-6) & (time < 17.2e-6)] = 0.0
    assert pll_post.figures(waves, VDD, 0.1e-6)["lock_drops_after_ready"] == 1


def test_pll_lock_must_fall_after_the_reference_stops():
    waves = loop_waves()
    waves["lock"] = np.where(waves["time"] > 10.6e-6, VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="did not fall"):
        pll_post.figures(waves, VDD, 0.1e-6)
    early = loop_waves(fall_after=-10e-9)
    with pytest.raises(measure.MeasureError, match="already low"):
        pll_post.figures(early, VDD, 0.1e-6)
    with pytest.raises(measure.MeasureError, match="ends before"):
        pll_post.figures(loop_waves(ref_stop=19.95e-6), VDD, 0.1e-6)


def test_pll_figures_need_lock():
    waves = loop_waves()
    waves["lock"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError, match="lock never rose"):
        pll_post.figures(waves, VDD, 0.1e-6)


def test_pll_figures_need_hold():
    waves = loop_waves()
    waves["xdut.hold"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        pll_post.figures(waves, VDD, 0.1e-6)


def test_pll_figures_spread():
    waves = loop_waves()
    time = waves["time"]
    # Div alternates 15 ps either side of a 25 ps lag, one reference cycle at a time
    cycle = np.floor((time - 20e-9 + 1 / 48e6) * 12e6)
    lag = 25e-12 + 15e-12 * (-1.0) ** cycle
    waves["xdut.div"] = square(time - lag, 1 / 12e6, delay=20e-9)
    found = pll_post.figures(waves, VDD, 0.1e-6)
    assert found["spo_ps"] == pytest.approx(25, abs=1)
    assert found["spo_spread_ps"] == pytest.approx(15, abs=0.5)
    assert found["phase_step_rms_ps"] == pytest.approx(30, abs=1)
    assert found["spo_stderr_ps"] == pytest.approx(15 / np.sqrt(found["spo_cycles"]), rel=0.1)
    # One-cycle frequency errors of +-30 ps in 83.3 ns
    assert found["freq_spread_pct"] == pytest.approx(30e-12 * 12e6 * 100, rel=0.02)


def test_pll_figures_advance_is_absolute():
    found = pll_post.figures(loop_waves(offset=-40e-12), VDD, 0.1e-6)
    assert found["spo_ps"] == pytest.approx(40, abs=0.2)
    assert found["spo_signed_ps"] == pytest.approx(-40, abs=0.2)


def test_raw_round_trip(tmp_path):
    names = ["time", "v(xdut.div)"]
    write_raw(tmp_path / "a.raw", names, [[0.0, 0.1], [1e-9, 1.7]])
    waves = measure.read_raw(tmp_path / "a.raw")
    assert waves["xdut.div"][1] == 1.7


def test_raw_garbled_and_missing(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "x"], [[0.0, 0.1], [1e-9, 1.7]])
    cut = (tmp_path / "a.raw").read_bytes()[:-5]
    (tmp_path / "b.raw").write_bytes(cut)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "b.raw")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "none.raw")
    (tmp_path / "c.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "c.raw")


def test_pll_post_fails_on_missing_file(tmp_path, capsys):
    assert pll_post.main([str(tmp_path / "none.raw"), "--vdd", "1.8"]) == 1
    assert "error" in capsys.readouterr().err


def test_pll_post_fails_without_ready(tmp_path):
    waves = loop_waves(ready_at=30e-6)
    with pytest.raises(measure.MeasureError):
        pll_post.figures(waves, VDD, 0.1e-6)
