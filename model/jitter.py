import math

import numpy as np

from model.loop import ModelInputError, error_transfer, require_positive


# CHECKS

def require_array(values, what, positive=False, allow_zero=True):
    if values is None:
        raise ModelInputError(f"jitter model: missing {what}")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelInputError(f"jitter model: {what} is not numeric") from None
    if array.size == 0:
        raise ModelInputError(f"jitter model: {what} is empty")
    if not np.all(np.isfinite(array)):
        raise ModelInputError(f"jitter model: {what} holds a value that is not a finite number")
    if positive and (np.any(array < 0) or (not allow_zero and np.any(array == 0))):
        raise ModelInputError(f"jitter model: {what} must be positive")
    return array


def require_phases(phase, what):
    phase = require_array(phase, what)
    if phase.ndim != 1 or phase.size < 4:
        raise ModelInputError(f"jitter model: {what} needs at least four points of the cycle")
    if np.any(phase < 0) or np.any(phase >= 1):
        raise ModelInputError(f"jitter model: {what} must lie in [0, 1) of the cycle")
    if np.any(np.diff(np.sort(phase)) <= 0):
        raise ModelInputError(f"jitter model: {what} repeats a point of the cycle")
    return phase


def require_spectrum(freq_hz, spectrum, what):
    freq_hz = require_array(freq_hz, f"{what} frequencies", positive=True, allow_zero=False)
    spectrum = require_array(spectrum, what, positive=True)
    if freq_hz.ndim != 1 or freq_hz.shape != spectrum.shape or freq_hz.size < 2:
        raise ModelInputError(f"jitter model: {what} needs two equal columns of at least two points")
    if np.any(np.diff(freq_hz) <= 0):
        raise ModelInputError(f"jitter model: {what} frequencies must rise strictly")
    return freq_hz, spectrum


# ONE CYCLE

def cycle_mean(phase, values):
    """Mean over one cycle of samples taken at phases in [0, 1), trapezoids across the wrap."""
    phase = require_phases(phase, "cycle phases")
    values = require_array(values, "values over the cycle")
    if values.shape[0] != phase.size:
        raise ModelInputError("jitter model: values and phases differ in length")
    order = np.argsort(phase)
    x = np.concatenate([phase[order], [phase[order][0] + 1]])
    y = np.concatenate([values[order], values[order][:1]], axis=0)
    return np.trapezoid(y, x, axis=0)


def on_cycle(phase, values, at):
    """Periodic linear interpolation of samples over the cycle at the phases at."""
    phase = require_phases(phase, "cycle phases")
    values = require_array(values, "values over the cycle")
    if values.shape != phase.shape:
        raise ModelInputError("jitter model: values and phases differ in length")
    at = require_array(at, "interpolation phases")
    return np.interp(np.mod(at, 1.0), phase, values, period=1.0)


def isf_figures(phase, sensitivity, q_max):
    """Gamma_rms and Gamma_dc of one node from its measured h = Gamma/q_max."""
    (q_max,) = require_positive({"q_max": q_max}, ["q_max"])
    gamma = require_array(sensitivity, "phase sensitivity") * q_max
    return (math.sqrt(cycle_mean(phase, gamma ** 2)), float(cycle_mean(phase, gamma)))


# RING: FREQUENCY NOISE FROM THE ISF

HARMONICS = 24  # of f0, for flicker through Gamma's Fourier coefficients


def ring_frequency_noise(freq_hz, devices, stages, f_out):
    """One-sided frequency noise S_f of the ring, Hz²/Hz, from its devices' noise currents.

    A charge q injected at phase x of the cycle shifts the settled phase by Gamma(x) q / q_max,
    so a noise current i gives the excess phase phi(t) = integral of h(tau) i(tau) dtau with
    h = Gamma/q_max in rad/C (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in
    Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998, its impulse response
    model of the excess phase). A device whose noise follows its operating point enters with
    its noise at each point of the cycle, which is h times the paper's noise-modulating
    function for cyclostationary sources.

    Each device is a dict over points of the cycle: phase, sensitivity h (rad/C) of the current
    from its drain to its source, white (one-sided A²/Hz), and flicker (A²/Hz, one row a point,
    one column a frequency of freq_hz). The stages are equal and their noise independent.

    White noise: phi gains the variance S_w h² dt / 2 in each dt, so S_f = mean(h² S_w) / (4 pi²).
    Flicker near the offset f is a constant current over one cycle times its modulation, so it
    moves the frequency by mean(h sqrt(S_fl(f))) / (2 pi) per unit of its amplitude. Flicker
    near the n-th harmonic of f0 is flat there and adds to the white part through the n-th
    Fourier coefficient G_n of h sqrt(S_fl(n f0)): S_f = 2 sum |G_n|² / (4 pi²), n = 1 to
    HARMONICS.
    """
    stages, f_out = require_positive({"stages": stages, "f_out": f_out}, ["stages", "f_out"])
    harmonics = np.arange(1, HARMONICS + 1)
    freq_hz = require_array(freq_hz, "ring noise frequencies", positive=True, allow_zero=False)
    if not devices:
        raise ModelInputError("jitter model: the ring has no noisy devices")
    white = 0.0
    flicker = np.zeros(freq_hz.shape)
    for name, device in devices.items():
        missing = [key for key in ("phase", "sensitivity", "white", "flicker") if key not in device]
        if missing:
            raise ModelInputError(f"jitter model: device {name} lacks " + ", ".join(missing))
        phase = require_phases(device["phase"], f"{name} phases")
        h = require_array(device["sensitivity"], f"{name} sensitivity")
        s_white = require_array(device["white"], f"{name} white noise", positive=True)
        s_flicker = require_array(device["flicker"], f"{name} flicker noise", positive=True)
        if h.shape != phase.shape or s_white.shape != phase.shape \
                or s_flicker.shape != (phase.size, freq_hz.size):
            raise ModelInputError(f"jitter model: device {name} has arrays of unequal shape")
        white += cycle_mean(phase, h ** 2 * s_white)
        flicker += cycle_mean(phase, h[:, None] * np.sqrt(s_flicker)) ** 2
        near = np.array([spectrum_at(freq_hz, row, harmonics * f_out) for row in s_flicker])
        turn = np.exp(-2j * math.pi * np.outer(phase, harmonics))
        weighted = h[:, None] * np.sqrt(near) * turn
        coefficients = cycle_mean(phase, weighted.real) + 1j * cycle_mean(phase, weighted.imag)
        white += 2 * np.sum(np.abs(coefficients) ** 2)
    return stages * (white + flicker) / (4 * math.pi ** 2)


# BIAS NODES: FREQUENCY NOISE THROUGH EACH NODE'S OWN SENSITIVITY

def cross_spectrum(s_a, s_b, s_difference):
    """Re S_ab of two node voltages from their own spectra and that of their difference."""
    s_a = require_array(s_a, "first node's noise", positive=True)
    s_b = require_array(s_b, "second node's noise", positive=True)
    s_difference = require_array(s_difference, "difference noise", positive=True)
    if not s_a.shape == s_b.shape == s_difference.shape:
        raise ModelInputError("jitter model: node spectra differ in length")
    cross = (s_a + s_b - s_difference) / 2
    # Round-off of .noise's output allows a little over |rho| = 1, a garbled column much more
    if np.any(np.abs(cross) > 1.01 * np.sqrt(s_a * s_b) + 1e-30):
        raise ModelInputError("jitter model: node spectra are not consistent with any correlation")
    return cross


def bias_frequency_noise(sensitivity, spectra, cross=None):
    """S_f = sum over nodes a, b of K_a K_b Re S_ab, Hz²/Hz.

    sensitivity: {node: K (Hz/V)}; spectra: {node: S (V²/Hz)}; cross: {(a, b): Re S_ab}. A pair
    left out of cross is taken as uncorrelated.
    """
    if not sensitivity:
        raise ModelInputError("jitter model: no bias node sensitivity")
    nodes = list(sensitivity)
    missing = [node for node in nodes if node not in spectra]
    if missing:
        raise ModelInputError("jitter model: no noise spectrum for bias node " + ", ".join(missing))
    gains = {}
    for node in nodes:
        value = sensitivity[node]
        if value is None or isinstance(value, bool) or not math.isfinite(float(value)):
            raise ModelInputError(f"jitter model: sensitivity of {node} is not a finite number")
        gains[node] = float(value)
    total = 0.0
    for node in nodes:
        total = total + gains[node] ** 2 * require_array(spectra[node], f"{node} noise", positive=True)
    for (a, b), value in (cross or {}).items():
        if a not in gains or b not in gains or a == b:
            raise ModelInputError(f"jitter model: cross spectrum of {a} and {b} names no pair of nodes")
        total = total + 2 * gains[a] * gains[b] * require_array(value, f"{a} {b} cross spectrum")
    total = np.asarray(total)
    if np.any(total < -1e-12 * np.max(np.abs(total))):
        raise ModelInputError("jitter model: bias nodes give negative frequency noise")
    return np.maximum(total, 0.0)


# PHASE NOISE AND PERIOD JITTER

def spectrum_at(freq_hz, spectrum, at):
    """Log-log interpolation, held flat outside the given range."""
    freq_hz, spectrum = require_spectrum(freq_hz, spectrum, "spectrum")
    at = np.clip(np.asarray(at, dtype=float), freq_hz[0], freq_hz[-1])
    if not np.any(spectrum > 0):
        return np.zeros(at.shape)
    # a zero point stands as 1e-300 so that its logarithm exists
    return np.exp(np.interp(np.log(at), np.log(freq_hz), np.log(np.maximum(spectrum, 1e-300))))


def output_phase_noise(freq_hz, s_f, loop=None):
    """One-sided S_phi at the output, rad²/Hz, with L(f) = S_phi/2: S_f/f² high-passed by the
    loop's error transfer 1/(1 + L), continuous loop."""
    freq_hz = require_array(freq_hz, "offset frequencies", positive=True, allow_zero=False)
    s_f = require_array(s_f, "frequency noise", positive=True)
    s_phi = s_f / freq_hz ** 2
    if loop is not None:
        s_phi = s_phi * np.abs(error_transfer(freq_hz, loop)) ** 2
    return s_phi


def dbc_per_hz(s_phi):
    return 10 * np.log10(require_array(s_phi, "phase noise", positive=True, allow_zero=False) / 2)


def period_jitter(freq_hz, s_f, f_out, loop=None, low_hz=1.0, top_multiple=64):
    """Rms period jitter (s) of the output from its one-sided frequency noise.

    A period is the difference of two edges one period apart, so
    sigma_T² = integral of S_phi(f) 4 sin²(pi f / f0) df / (2 pi f0)², taken to infinity. The
    spectrum is interpolated inside its range and held flat outside it. Above top_multiple f0 the
    sine's mean square (1/2) stands in for it, which leaves an analytic tail 2 S_f / f.
    """
    (f_out,) = require_positive({"f_out": f_out}, ["f_out"])
    freq_hz, s_f = require_spectrum(freq_hz, s_f, "frequency noise")
    top = top_multiple * f_out
    low_band = np.logspace(math.log10(low_hz), math.log10(f_out), 4000)
    # 64 points on every period of the sine, to resolve it above f0
    high_band = np.linspace(f_out, top, int(64 * top_multiple) + 1)[1:]
    grid = np.concatenate([low_band, high_band])
    s_grid = spectrum_at(freq_hz, s_f, grid)
    kernel = 4 * np.sin(math.pi * grid / f_out) ** 2
    variance = np.trapezoid(output_phase_noise(grid, s_grid, loop) * kernel, grid)
    tail = 2 * spectrum_at(freq_hz, s_f, [top])[0] / top
    if loop is not None:
        tail *= abs(error_transfer(top, loop)) ** 2
    return math.sqrt(variance + tail) / (2 * math.pi * f_out)


def white_period_jitter(s_f, f_out):
    """Closed form for white frequency noise and no loop: sigma_T² = S_f / (2 f0³)."""
    s_f, f_out = require_positive({"s_f": s_f, "f_out": f_out}, ["s_f", "f_out"])
    return math.sqrt(s_f / (2 * f_out ** 3))
