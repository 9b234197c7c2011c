import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import charge  # noqa: E402
from block_runs import BenchError  # noqa: E402


def pulse(start=10e-9, width=1e-9, amplitude=50e-6):
    time = np.linspace(0, 40e-9, 4001)
    current = np.where((time >= start) & (time < start + width), amplitude, 0.0)
    return time, current


def test_rectangular_pulse_gives_its_charge():
    time, current = pulse()
    assert charge.charge_between(time, current, 8e-9, 40e-9) == pytest.approx(50e-15, rel=0.02)


def test_sign_follows_the_current():
    time, current = pulse(amplitude=-20e-6)
    assert charge.charge_between(time, current, 8e-9, 40e-9) == pytest.approx(-20e-15, rel=0.02)


def test_window_through_the_pulse_takes_its_part():
    time, current = pulse()
    assert charge.charge_between(time, current, 10.25e-9, 40e-9) == pytest.approx(37.5e-15, rel=0.02)
    assert charge.charge_between(time, current, 0, 10.5e-9) == pytest.approx(25e-15, rel=0.02)


def test_ends_between_samples_are_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 2e-6, 0.0])
    assert charge.charge_between(time, current, 0.5e-9, 1.5e-9) == pytest.approx(1.5e-15)


def test_garbled_input_fails():
    time, current = pulse()
    with pytest.raises(BenchError):
        charge.charge_between(time, current[:-1], 8e-9, 40e-9)
    with pytest.raises(BenchError):
        charge.charge_between(time[::-1], current, 8e-9, 40e-9)
    with pytest.raises(BenchError):
        charge.charge_between(time, current, 8e-9, 45e-9)
    with pytest.raises(BenchError):
        charge.charge_between(time, current, 20e-9, 10e-9)
    broken = current.copy()
    broken[5] = np.nan
    with pytest.raises(BenchError):
        charge.charge_between(time, broken, 8e-9, 40e-9)
