import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# RAW FILES

def read_raw(path):
    """Read an ngspice binary raw file of one real plot: {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode("ascii", errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex plot, expected a transient")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.split("Variables:", 1)[-1])
    if len(names) != count:
        raise MeasureError(f"{path}: header lists {len(names)} variables, expected {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points or points < 2:
        raise MeasureError(f"{path}: data cut short ({len(body)} bytes for {points} points)")
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    # v(xdut.div) is read as xdut.div
    plain = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in names]
    return {name: table[:, column].copy() for column, name in enumerate(plain)}


def trace(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no trace {name} among {', '.join(sorted(waves))}")
    return waves[key]


# EDGES

def rising_edges(time, volts, level):
    """Times where volts crosses level upward, linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasureError("time and signal differ in length or are empty")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("time is not monotonic")
    below = volts[:-1] < level
    above = volts[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_count(edges, at):
    """Cycles of a clock elapsed at the times at, interpolated between its rising edges."""
    edges = np.asarray(edges, float)
    at = np.asarray(at, float)
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    return np.interp(at, edges, np.arange(edges.size), left=np.nan, right=np.nan)


# LOOP FIGURES

def windowed_frequency(ref_edges, div_edges, divide, cycles=8):
    """Output frequency averaged over each window of `cycles` reference periods.

    Returns (window end times, frequencies). The output's cycles are counted as
    `divide` times the divider's cycles, interpolated between its edges."""
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size <= cycles:
        raise MeasureError(f"fewer than {cycles + 1} reference edges")
    start, end = ref_edges[:-cycles], ref_edges[cycles:]
    count = cycle_count(div_edges, end) - cycle_count(div_edges, start)
    frequency = divide * count / (end - start)
    keep = np.isfinite(frequency)
    return end[keep], frequency[keep]


def lock_time(ends, frequency, target, tolerance, released, until=np.inf):
    """Time from release to the end of the first window after which every window up to until is within tolerance."""
    ends, frequency = np.asarray(ends, float), np.asarray(frequency, float)
    frequency = frequency[ends <= until]
    ends = ends[ends <= until]
    if len(ends) == 0:
        raise MeasureError("no frequency windows")
    inside = np.abs(frequency / target - 1) <= tolerance
    if not inside[-1]:
        return np.inf
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if outside.size else 0
    return ends[first] - released


def phase_errors(ref_edges, div_edges, after):
    """div edge - nearest ref edge, for every ref edge after a time; positive when div lags."""
    ref_edges = np.asarray(ref_edges, float)
    div_edges = np.asarray(div_edges, float)
    ref_edges = ref_edges[ref_edges > after]
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no edges after the start of the offset window")
    nearest = div_edges[np.abs(div_edges[None, :] - ref_edges[:, None]).argmin(axis=1)]
    return nearest - ref_edges


def phase_offset(ref_edges, div_edges, after):
    """Mean of (div edge - nearest ref edge) over ref edges after a time; positive when div lags."""
    return float(np.mean(phase_errors(ref_edges, div_edges, after)))


# SPREAD

def spread(values, stride=1):
    """Rms spread of samples about their mean, and the standard error of that mean.

    Every stride-th sample is used for the standard error, so overlapping windows
    can be thinned to independent ones. Neighbouring samples of a loop are
    correlated, so the count is cut to n(1 - r)/(1 + r) by their lag-1 correlation r
    (taken as zero when negative)."""
    values = np.asarray(values, float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError("samples are not a list of numbers")
    if stride < 1 or values[::stride].size < 3:
        raise MeasureError(f"fewer than 3 samples at a stride of {stride}")
    rms = float(np.sqrt(np.mean((values - values.mean()) ** 2)))
    thinned = values[::stride] - values[::stride].mean()
    power = np.sum(thinned ** 2)
    correlation = float(np.sum(thinned[1:] * thinned[:-1]) / power) if power > 0 else 0.0
    correlation = min(max(correlation, 0.0), 0.999)
    count = max(thinned.size * (1 - correlation) / (1 + correlation), 1.0)
    stderr = float(np.sqrt(power / (thinned.size - 1)) / np.sqrt(count))
    return rms, stderr


def step_rms(values):
    """Rms of the change from one sample to the next."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("fewer than two samples, or a sample is not a number")
    return float(np.sqrt(np.mean(np.diff(values) ** 2)))


def code_at(time, bits, vdd, at):
    """Binary code of logic traces at a time, bits given least significant first."""
    if not bits:
        raise MeasureError("no code bits")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:g} s is outside the run")
    return sum(int(np.interp(at, time, bit) > vdd / 2) << index for index, bit in enumerate(bits))


def worst_mismatch(up, down):
    """Worst |Iup - Idn| / mean, in percent, over paired current readings."""
    up, down = np.abs(np.asarray(up, float)), np.abs(np.asarray(down, float))
    if up.size == 0 or up.shape != down.shape:
        raise MeasureError("up and down readings are missing or differ in count")
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(down)):
        raise MeasureError("a current reading is not a number")
    mean = (up + down) / 2
    if np.any(mean <= 0):
        raise MeasureError("a pump current is zero")
    return float(np.max(np.abs(up - down) / mean) * 100)
