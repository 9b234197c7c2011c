import math

import numpy as np


class ModelInputError(ValueError):
    pass


def require(values, names):
    missing = [name for name in names if name not in values or values[name] is None]
    if missing:
        raise ModelInputError("loop model: missing input " + ", ".join(missing))
    garbled = []
    for name in names:
        try:
            number = float(values[name])
        except (TypeError, ValueError):
            garbled.append(name)
            continue
        if not math.isfinite(number):
            garbled.append(name)
    if garbled:
        raise ModelInputError("loop model: input not a finite number: " + ", ".join(garbled))
    return [float(values[name]) for name in names]


def require_positive(values, names):
    numbers = require(values, names)
    negative = [name for name, number in zip(names, numbers) if number <= 0]
    if negative:
        raise ModelInputError("loop model: input must be positive: " + ", ".join(negative))
    return numbers


def require_curve(x, y, what):
    if x is None or y is None:
        raise ModelInputError(f"loop model: missing {what}")
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise ModelInputError(f"loop model: {what} is not numeric") from None
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ModelInputError(f"loop model: {what} needs two equal columns of at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelInputError(f"loop model: {what} holds a value that is not a finite number")
    if np.any(np.diff(x) <= 0):
        raise ModelInputError(f"loop model: {what} must rise strictly along its first column")
    return x, y


# LOOP FILTER

def filter_impedance(s, r, c1, c2):
    # R in series with C1, C2 across both, seen from vctrl
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def filter_corners(r, c1, c2):
    zero_hz = 1 / (2 * math.pi * r * c1)
    pole_hz = (c1 + c2) / (2 * math.pi * r * c1 * c2)
    return zero_hz, pole_hz


def peak_phase_margin_deg(r, c1, c2):
    # The continuous loop's margin peaks at the geometric mean of zero and pole
    zero_hz, pole_hz = filter_corners(r, c1, c2)
    ratio = math.sqrt(pole_hz / zero_hz)
    return math.degrees(math.atan(ratio) - math.atan(1 / ratio))


# OPEN-LOOP GAIN

def loop_gain_continuous(freq_hz, loop):
    icp, kvco, n, r, c1, c2 = require_positive(loop, ["icp", "kvco", "n", "r", "c1", "c2"])
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    # Pump gain Icp/2pi per radian, VCO 2pi Kvco/s in radians, divider 1/N
    return icp / (2 * math.pi) * filter_impedance(s, r, c1, c2) * 2 * math.pi * kvco / (n * s)


def loop_gain_sampled(freq_hz, loop, aliases=400):
    # The pump delivers one charge packet a reference cycle, so the phase detector samples
    # the phase error: the loop gain is the continuous one summed over reference aliases.
    (f_ref,) = require_positive(loop, ["f_ref"])
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    shifts = np.arange(-aliases, aliases + 1) * f_ref
    total = np.zeros(freq_hz.shape, dtype=complex)
    for shift in shifts:
        total += loop_gain_continuous(freq_hz + shift, loop)
    return total


def crossover(freq_hz, gain):
    # The first fall of |L| through 1, interpolated on log axes
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelInputError("loop model: |L| does not cross 1 inside the frequency grid")
    high = below[0]
    low = high - 1
    fraction = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    log_f = math.log(freq_hz[low]) + fraction * (math.log(freq_hz[high]) - math.log(freq_hz[low]))
    return math.exp(log_f)


def phase_margin(loop, sampled=True, points=2000):
    (f_ref,) = require_positive(loop, ["f_ref"])
    freq_hz = np.logspace(math.log10(f_ref / 1e4), math.log10(0.49 * f_ref), points)
    gain = loop_gain_sampled(freq_hz, loop) if sampled else loop_gain_continuous(freq_hz, loop)
    crossover_hz = crossover(freq_hz, gain)
    at_crossover = loop_gain_sampled(crossover_hz, loop)[0] if sampled \
        else loop_gain_continuous(crossover_hz, loop)
    pm_deg = 180 + math.degrees(np.angle(at_crossover))
    return crossover_hz, pm_deg


def margins(loop, gains):
    """Crossover and margin of the sampled loop with each pump gain in place of Icp."""
    checked = require_positive(gains, list(gains))
    return {name: phase_margin({**loop, "icp": gain}) for name, gain in zip(gains, checked)}


def lower_margin(found):
    # the loop's gain lies between the measured ones, so the lowest margin is the one judged
    if not found:
        raise ModelInputError("loop model: no margin to pick from")
    for name, pair in found.items():
        try:
            crossover_hz, pm_deg = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise ModelInputError(f"loop model: margin {name} is not a crossover and a phase") from None
        if not (math.isfinite(crossover_hz) and math.isfinite(pm_deg)):
            raise ModelInputError(f"loop model: margin {name} is not a finite number")
    name = min(found, key=lambda key: found[key][1])
    return name, found[name][0], found[name][1]


# PUMP CURRENT IN ONE REFERENCE CYCLE

def advance_gains(pump):
    # The charge an advance adds per second: measured where given, else the earlier source's current
    icp, mismatch = require(pump, ["icp", "mismatch"])
    up = pump.get("advance_gain_up", icp + mismatch / 2)
    down = pump.get("advance_gain_down", icp - mismatch / 2)
    return require_positive({"advance_gain_up": up, "advance_gain_down": down}, ["advance_gain_up", "advance_gain_down"])


def balancing_offset(pump):
    # Locked, the net charge of a cycle is zero: q_switch + I_mm t_reset + G_advance t_phase = 0.
    # A positive offset means ref is ahead of div, so the up source alone runs ahead.
    icp, mismatch, reset, q_switch = require(pump, ["icp", "mismatch", "reset", "q_switch"])
    if icp <= 0 or reset <= 0:
        raise ModelInputError("loop model: icp and reset must be positive")
    up, down = advance_gains(pump)
    q_locked = q_switch + mismatch * reset
    if q_locked <= 0:
        return -q_locked / up
    return -q_locked / down


def rebalanced_offset(offset, charge, gain_up, gain_down):
    """The offset that nulls a run's net charge a cycle, from the charge it left at its own offset.

    The charge rises with the offset by the up source's advance gain where ref is ahead (offset > 0)
    and by the down source's where div is ahead, so it is carried back to zero offset first.
    """
    offset, charge = require({"offset": offset, "charge": charge}, ["offset", "charge"])
    up, down = require_positive({"gain_up": gain_up, "gain_down": gain_down}, ["gain_up", "gain_down"])
    at_zero = charge - (up if offset > 0 else down) * offset
    if at_zero <= 0:
        return -at_zero / up
    return -at_zero / down


def correction_db(raw, corrected):
    # what taking a residual charge's ripple out moved the figure by, as a magnitude
    try:
        sizes = {"raw": abs(complex(raw)), "corrected": abs(complex(corrected))}
    except (TypeError, ValueError):
        raise ModelInputError("loop model: a ripple to correct is not a number") from None
    raw, corrected = require_positive(sizes, ["raw", "corrected"])
    return abs(20 * math.log10(corrected / raw))


def rectangle_harmonic(start, width, current, k, f_ref):
    omega = 2 * math.pi * k * f_ref
    period = 1 / f_ref
    return 2 / period * current * (np.exp(-1j * omega * start)
                                    - np.exp(-1j * omega * (start + width))) / (1j * omega)


def waveform_harmonic(time, current, k, f_ref):
    omega = 2 * math.pi * k * f_ref
    return 2 * f_ref * np.trapezoid(current * np.exp(-1j * omega * time), time)


def pump_harmonics(pump, harmonics, f_ref):
    """Complex amplitude I_k of the periodic pump current (into vctrl) at k f_ref, time from ref's edge."""
    icp, mismatch, reset, delay = require(pump, ["icp", "mismatch", "reset", "delay"])
    time, current = require_curve(pump.get("switching_time"), pump.get("switching_current"),
                                  "switching current waveform")
    offset = pump["phase_offset"] if "phase_offset" in pump else balancing_offset(pump)
    (offset,) = require({"phase_offset": offset}, ["phase_offset"])
    up, down = advance_gains(pump)
    # The reset follows the later edge, so the overlap and the switching waveform move with it.
    # The advance pulse ends where the earlier source's turn-on ends, by default at the overlap.
    later = max(offset, 0.0)
    advance = abs(offset)
    if offset >= 0:
        advance_current, advance_end = up, pump.get("advance_end_up", delay)
    else:
        advance_current, advance_end = -down, pump.get("advance_end_down", delay)
    (advance_end,) = require({"advance_end": advance_end}, ["advance_end"])

    result = []
    for k in harmonics:
        total = rectangle_harmonic(later + advance_end - advance, advance, advance_current, k, f_ref)
        total += rectangle_harmonic(later + delay, reset, mismatch, k, f_ref)
        total += waveform_harmonic(time + later, current, k, f_ref)
        result.append(total)
    return np.array(result)


def switching_waveform(time, current, mismatch, reset, delay):
    # The pulse pair's current less the overlap's DC mismatch leaves the switching current
    time, current = require_curve(time, current, "pulse-pair current waveform")
    inside = (time >= delay) & (time < delay + reset)
    return time, current - mismatch * inside


# CONTROL RIPPLE AND SPUR

def ripple(pump, loop, harmonics=(1, 2, 3, 4, 5)):
    r, c1, c2, f_ref = require_positive(loop, ["r", "c1", "c2", "f_ref"])
    currents = pump_harmonics(pump, harmonics, f_ref)
    s = 2j * math.pi * f_ref * np.asarray(harmonics, dtype=float)
    # The loop is too slow to follow f_ref, so the filter alone converts the pump current
    return currents * filter_impedance(s, r, c1, c2)


def spur_dbc(kvco, ripple_v, f_ref):
    kvco, ripple_v, f_ref = require_positive(
        {"kvco": kvco, "ripple": ripple_v, "f_ref": f_ref}, ["kvco", "ripple", "f_ref"])
    # Narrow-band FM: each sideband is beta/2 with beta = Kvco V1 / f_ref
    return 20 * math.log10(kvco * ripple_v / (2 * f_ref))


def interpolate_mismatch(vctrl, mismatch, at_v):
    vctrl, mismatch = require_curve(vctrl, mismatch, "mismatch against vctrl")
    if not vctrl[0] <= at_v <= vctrl[-1]:
        raise ModelInputError(f"loop model: vctrl {at_v:.3f} V lies outside the mismatch curve")
    return float(np.interp(at_v, vctrl, mismatch))


def error_db(model, measured):
    model, measured = require_positive({"model": model, "measured": measured}, ["model", "measured"])
    return abs(20 * math.log10(model / measured))


def worst(values, sense="max"):
    # the worst of several corners or codes, by name
    if not values:
        raise ModelInputError("loop model: nothing to pick the worst from")
    pick = max if sense == "max" else min
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


# NOISE TRANSFER

def error_transfer(freq_hz, loop):
    # VCO noise reaches the output high-passed by 1/(1 + L), continuous loop
    return 1 / (1 + loop_gain_continuous(freq_hz, loop))
