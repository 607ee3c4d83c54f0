import math

import numpy as np

import decks
import measure
import oscillator
from simulate import SimulationError, table, tagged_rows

MIN_CORE_POINTS = 8


# WINDOWS

def _window(time, start, stop):
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if np.count_nonzero(inside) < 8:
        raise SimulationError(f"fewer than 8 samples from {start:g} s to {stop:g} s")
    return inside


def mean(time, values, start, stop):
    inside = _window(time, start, stop)
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def fundamental(time, values, frequency, start, stop):
    """Amplitude of the component at frequency over a window of whole cycles."""
    inside = _window(time, start, stop)
    t, v = time[inside], values[inside]
    span = t[-1] - t[0]
    phase = 2 * math.pi * frequency * t
    cosine = 2 * np.trapezoid(v * np.cos(phase), t) / span
    sine = 2 * np.trapezoid(v * np.sin(phase), t) / span
    return float(math.hypot(cosine, sine))


# CORE

def transfer(path):
    """M1's copy from the two-dimensional DC sweep: gate inner, drain outer."""
    data = table(path, ["v-sweep", "v(d1_copy)", "i(vds_copy)"])
    gate, drain, current = data["v-sweep"], data["v(d1_copy)"], -data["i(vds_copy)"]
    starts = np.nonzero(np.diff(gate) < 0)[0] + 1
    segments = np.split(np.arange(len(gate)), starts)
    if len(segments) < 2 or len({len(segment) for segment in segments}) != 1:
        raise SimulationError(f"{path}: the sweep is not a full table of gate and drain voltages")
    grid = gate[segments[0]]
    for segment in segments:
        if not np.allclose(gate[segment], grid) or np.ptp(drain[segment]) > 1e-9:
            raise SimulationError(f"{path}: the sweep is not a full table of gate and drain voltages")
    return oscillator.Transfer(grid, [drain[segment][0] for segment in segments],
                               [current[segment] for segment in segments])


def core_sweep(log_text):
    """Rows of the core sweep up to where I0 stops rising: branch current, I0, V_D0, then
    Re(Z), Im(Z) and |V(XI)| at the pins, and the share of XI's swing that reaches M1's gate."""
    count = len(decks.BRANCH_CURRENTS)
    bias = tagged_rows(log_text, "bias", 4, count)
    impedance = tagged_rows(log_text, "impedance", 4, count)
    coupling = tagged_rows(log_text, "coupling", 2, count)
    if not all(np.allclose(rows[:, 0], decks.BRANCH_CURRENTS) for rows in (bias, impedance, coupling)):
        raise SimulationError("the core sweep's branch currents are not those of the deck")
    current = bias[:, 1]

    # At the largest branch currents and the low supply M2 can leave saturation, so the
    # sweep is used up to where I0 stops rising.
    rising = np.nonzero(np.diff(current) <= 0)[0]
    used = count if len(rising) == 0 else int(rising[0]) + 1
    if used < MIN_CORE_POINTS:
        raise SimulationError(f"I0 stops rising after {used} points of the core sweep")
    return np.column_stack([bias[:used, :3], impedance[:used, 1:], coupling[:used, 1:]])


def core(crystal, log_text, m1):
    _, current, drain, resistance, reactance, gain, coupling = core_sweep(log_text).T
    return oscillator.Core(crystal, current, -resistance, reactance, gain, drain, m1, coupling)


def branch_current(log_text, current):
    """Branch current that sets a given I0, from the core sweep."""
    branch, currents = core_sweep(log_text)[:, :2].T
    if not currents[0] <= current <= currents[-1]:
        raise SimulationError(f"I0 = {1e6 * current:.4g} uA is outside the core sweep")
    return float(np.interp(current, currents, branch))


def noise(log_text, current):
    """Noise densities of the noise deck, in A^2/Hz at XO and V^2/Hz at the pins, after a
    check that its operating point holds the I0 it was set for."""
    bias = tagged_rows(log_text, "bias", 2, 1)[0]
    if not math.isclose(bias[0], current, rel_tol=0.01):
        raise SimulationError(f"the noise run holds I0 = {1e6 * bias[0]:.4g} uA, not {1e6 * current:.4g} uA")
    drain = tagged_rows(log_text, "noise_xo", 1, 1)[0, 0]
    pins = tagged_rows(log_text, "noise_pins", 1, 1)[0, 0]
    if not (drain > 0 and pins > 0):
        raise SimulationError("a noise density that is not positive")
    return drain ** 2, pins ** 2


def steady_load(crystal, log_text):
    """Reactance at the pins at steady amplitude, and the load capacitance beside C0."""
    _, _, _, resistance, reactance, _, _ = core_sweep(log_text).T

    # |R_n| rises with G_m until the drain load takes over, so only its rising part is read.
    falling = np.nonzero(np.diff(-resistance) <= 0)[0]
    used = len(resistance) if len(falling) == 0 else int(falling[0]) + 1
    steady = oscillator.steady_reactance(resistance[:used], reactance[:used], crystal.r_m)
    return steady, oscillator.load_capacitance(steady, crystal.frequency, crystal.c_0)


# REGULATOR

def regulator(data, frequency, supply):
    """I0(V1) from the ends of the amplitude steps, and the I0 at which AMPOK rises.

    Each value is the mean over the last microsecond of a step. Above the regulated range the
    sensing pair leaves weak inversion and I0 rises again (the relaxation of Fig. 5.14), so the
    curve ends at the last step where I0 still falls.
    """
    time = data["time"]
    gate, current, good = data["v(xi)"], data["i(vxo)"], data["v(ampok)"]
    lead = decks.REGULATOR_LEAD
    if time[0] != 0 or time[-1] < lead + len(decks.REGULATOR_LEVELS) * decks.REGULATOR_HOLD * (1 - 1e-9):
        raise SimulationError("the regulator run does not cover its amplitude steps")
    amplitudes, currents = [0.0], [mean(time, current, 0.5 * lead, lead)]
    for step in range(1, len(decks.REGULATOR_LEVELS) + 1):
        end = lead + step * decks.REGULATOR_HOLD
        amplitude = fundamental(time, gate, frequency, end - 1e-6, end)
        level = mean(time, current, end - 1e-6, end)
        if level >= currents[-1] or level <= 0:
            break
        amplitudes.append(amplitude)
        currents.append(level)
    if len(amplitudes) < 4:
        raise SimulationError(f"the regulator's I0 falls over only {len(amplitudes) - 1} amplitude steps")
    curve = oscillator.Regulator(amplitudes, currents)

    early = time <= lead
    if np.max(good[early]) > 0.5 * supply:
        raise SimulationError("AMPOK is high at zero amplitude")
    rises = measure.crossings(time, good, 0.5 * supply)
    rises = rises[rises > lead]
    if len(rises) == 0:
        raise SimulationError("AMPOK never rises over the amplitude steps")
    threshold = mean(time, current, rises[0] - 1 / frequency, rises[0])
    return curve, threshold


# TRANSISTOR COMPARISON

def comparison(data, frequency, motional_current):
    """Gate amplitude, Re(Z) seen by the motional current, and I0 over the last window."""
    time = data["time"]
    stop = time[-1]
    start = stop - decks.COMPARISON_WINDOW
    if start < 0.5 * stop:
        raise SimulationError("the comparison run is shorter than its settling time")
    inside = _window(time, start, stop)
    drive = np.sin(2 * math.pi * frequency * time)
    resistance = 2 * mean(time, (data["v(pa)"] - data["v(pb)"]) * drive, start, stop) / motional_current
    _, amplitudes = measure.envelope(time[inside], data["v(xi)"][inside])
    return float(np.mean(amplitudes)), resistance, mean(time, data["i(vi0)"], start, stop)


def steady_amplitude(points, r_m):
    """Gate amplitude of stable oscillation, Re(Z) = -R_m (3.4), between two (amplitude, Re(Z),
    I0) points."""
    if len(points) != 2:
        raise SimulationError("the comparison needs exactly two runs")
    (low, z_low, i_low), (high, z_high, i_high) = sorted(points)
    if not high > low or not z_high > z_low:
        raise SimulationError("Re(Z) does not rise with the gate amplitude between the comparison runs")
    weight = (-r_m - z_low) / (z_high - z_low)
    return low + weight * (high - low), i_low + weight * (i_high - i_low)
