"""Waveform measurements for the xosc benches: envelope, settling, duty, frequency and edges."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


# WAVEFORM FILES

def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(header) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    if not rows:
        raise MeasureError(f"{path}: no samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed sample line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and signal differ in shape")
    if len(t) < 3:
        raise MeasureError("too few samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not a number")
    return t, v


# CROSSINGS

def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    t, v = _checked(t, v)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _hysteresis_edges(t, v, low, high):
    """Rising and falling edge times of a logic signal, each counted once it passes both levels."""
    if not low < high:
        raise MeasureError("the low level must lie below the high level")
    t, v = _checked(t, v)
    middle = 0.5 * (low + high)
    rises, falls = [], []
    state = None
    last_cross = None
    for k in range(1, len(v)):
        if (v[k - 1] - middle) * (v[k] - middle) < 0 or (v[k] == middle and v[k - 1] != middle):
            last_cross = t[k - 1] + (middle - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1])
        if v[k] >= high and state != 1:
            if state == 0:
                rises.append(last_cross)
            state = 1
        elif v[k] <= low and state != 0:
            if state == 1:
                falls.append(last_cross)
            state = 0
    return np.array(rises), np.array(falls)


def count_edges(t, v, low, high):
    """Number of rising edges that go from below low to above high."""
    rises, _ = _hysteresis_edges(t, v, low, high)
    return len(rises)


def rising_edges(t, v, low, high):
    """Times at which v rises through high, each after it has been at or below low.

    A logic output of unknown value reads VDD/2 in these benches, at the operating point
    or for a while after it, so an edge is timed where it reaches the high level, which an
    unknown never does, and only once the signal has been low.
    """
    if not low < high:
        raise MeasureError("the low level must lie below the high level")
    t, v = _checked(t, v)
    rises = []
    armed = bool(v[0] <= low)
    for k in range(1, len(v)):
        if v[k] <= low:
            armed = True
        elif armed and v[k - 1] < high <= v[k]:
            rises.append(t[k - 1] + (high - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]))
            armed = False
    return np.array(rises)


# ENVELOPE AND SETTLING

def _vertex(t, v, index):
    """Value at the vertex of the parabola through the sample at index and its neighbours."""
    if index == 0 or index == len(v) - 1:
        return float(v[index])
    before, after = t[index - 1] - t[index], t[index + 1] - t[index]
    rise_before = (v[index - 1] - v[index]) / before
    rise_after = (v[index + 1] - v[index]) / after
    curvature = (rise_before - rise_after) / (before - after)
    slope = rise_before - curvature * before
    if curvature == 0:
        return float(v[index])
    vertex = -slope / (2 * curvature)
    if not before <= vertex <= after:
        return float(v[index])
    return float(v[index] - slope * slope / (4 * curvature))


def envelope(t, v):
    """Peak amplitude of each cycle, half of max minus min between rising mean crossings.

    The mean is taken over the last half of the record, where the DC level has settled.
    Each extreme is refined by a parabola through its sample and the two beside it, so a
    coarse time step does not read the amplitude low. Returns the cycle centre times and
    the amplitudes.
    """
    t, v = _checked(t, v)
    level = float(np.mean(v[t >= t[0] + 0.5 * (t[-1] - t[0])]))
    edges = crossings(t, v, level)
    if len(edges) < 3:
        raise MeasureError("fewer than two whole cycles")
    centres, amplitudes = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((t >= start) & (t <= stop))[0]
        if len(inside) < 4:
            raise MeasureError("a cycle holds fewer than four samples")
        high = _vertex(t, v, inside[np.argmax(v[inside])])
        low = _vertex(t, v, inside[np.argmin(v[inside])])
        centres.append(0.5 * (start + stop))
        amplitudes.append(0.5 * (high - low))
    return np.array(centres), np.array(amplitudes)


def final_value(centres, amplitudes, share=0.05):
    """Mean envelope over the last share of the record."""
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < 2:
        raise MeasureError("an envelope needs two cycles")
    tail = centres >= centres[-1] - share * (centres[-1] - centres[0])
    return float(np.mean(amplitudes[tail]))


def settle_pct(centres, amplitudes, share=0.05):
    """Largest deviation from the final value over the last half, in percent of the final value."""
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    final = final_value(centres, amplitudes, share)
    if final <= 0:
        raise MeasureError("the envelope has died")
    half = centres >= centres[0] + 0.5 * (centres[-1] - centres[0])
    return float(100.0 * np.max(np.abs(amplitudes[half] - final)) / final)


def envelope_minimum(centres, amplitudes):
    """Smallest cycle amplitude over the last half of the record."""
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < 2:
        raise MeasureError("an envelope needs two cycles")
    half = centres >= centres[0] + 0.5 * (centres[-1] - centres[0])
    return float(np.min(amplitudes[half]))


def envelope_at(centres, amplitudes, when):
    """Envelope at a time inside the record, interpolated between the cycles beside it."""
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < 2 or centres.shape != amplitudes.shape:
        raise MeasureError("an envelope needs two cycles")
    if not centres[0] <= when <= centres[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the envelope's cycles")
    return float(np.interp(when, centres, amplitudes))


# CLOCK

def duty_pct(t, v, level):
    """High time over period, in percent, averaged over whole cycles from rising edge to rising edge."""
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    if len(rises) < 2:
        raise MeasureError("fewer than one whole clock cycle")
    high = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError("a cycle without exactly one falling edge")
        high.append((inside[0] - start) / (stop - start))
    return float(100.0 * np.mean(high))


def frequency(t, v, level):
    """Frequency from a least-squares line through the rising crossing times."""
    edges = crossings(t, v, level)
    if len(edges) < 3:
        raise MeasureError("fewer than two whole cycles")
    index = np.arange(len(edges))
    period = np.polyfit(index, edges, 1)[0]
    if period <= 0:
        raise MeasureError("crossings do not advance")
    return float(1.0 / period)


def pull_ppm(measured_hz, motional_hz):
    """Frequency above the motional frequency, in ppm."""
    if motional_hz <= 0:
        raise MeasureError("motional frequency must be positive")
    return float(1e6 * (measured_hz / motional_hz - 1.0))


def trapezoidal_ppm(t, frequency_hz):
    """How far the trapezoidal rule lowers an LC's frequency over the steps of t, in ppm.

    Each step of length h lags the phase by (omega h)^3 / 12, so over the record the
    frequency reads low by omega^2 sum(h^3) / (12 sum(h)).
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("too few time points")
    steps = np.diff(t)
    if np.any(steps <= 0) or not np.all(np.isfinite(steps)):
        raise MeasureError("time does not advance")
    if not frequency_hz > 0:
        raise MeasureError("frequency must be positive")
    omega = 2.0 * math.pi * frequency_hz
    return float(1e6 * omega**2 * np.sum(steps**3) / (12.0 * np.sum(steps)))


def motional_hz(inductance, capacitance):
    return 1.0 / (2.0 * math.pi * math.sqrt(inductance * capacitance))


def missed_edges(t, clock, reference, start, low, high, reference_level):
    """Clock edges missing or extra after start, against the cycles of a reference signal.

    Each reference cycle after start opens a window one period wide, centred where its
    clock edge is due (the median delay from a reference crossing to the next clock
    edge). Every window must hold exactly one rising clock edge; the figure is the sum
    of the differences, so a missing edge, a short pulse and an extra edge all count.
    """
    t, clock = _checked(t, clock)
    _, reference = _checked(t, reference)
    after = t >= start
    if np.count_nonzero(after) < 3:
        raise MeasureError("no samples after the start")
    cycles = crossings(t[after], reference[after], reference_level)
    if len(cycles) < 3:
        raise MeasureError("the reference has fewer than two whole cycles after the start")
    period = float(np.median(np.diff(cycles)))
    rises, _ = _hysteresis_edges(t[after], clock[after], low, high)
    windows = len(cycles) - 1
    if len(rises) == 0:
        return windows
    previous = np.searchsorted(cycles, rises, side="right") - 1
    delays = rises[previous >= 0] - cycles[previous[previous >= 0]]
    delay = float(np.median(delays)) if len(delays) else 0.0
    missed = 0
    for centre in cycles[:-1] + delay:
        inside = np.count_nonzero((rises >= centre - 0.5 * period) & (rises < centre + 0.5 * period))
        missed += abs(inside - 1)
    return int(missed)
