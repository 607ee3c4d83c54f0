import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

# Equation numbers are those of Vittoz, Low-Power Crystal and MEMS Oscillators.

CYCLE_POINTS = 64
SMALL_SIGNAL = 1e-4  # V, amplitude below which G_m(1) is the small-signal G_m
BOLTZMANN = 1.380649e-23  # J/K


class ModelError(ValueError):
    """Block curves that cannot give the figure asked of them."""


class Unsustained(ModelError):
    """An amplitude that the core cannot sustain even at the top of its bias sweep."""


@dataclass(frozen=True)
class Crystal:
    frequency: float
    r_m: float
    c_m: float
    c_0: float = 2e-12

    @property
    def l_m(self):
        return 1 / ((2 * math.pi * self.frequency) ** 2 * self.c_m)

    @property
    def quality(self):
        return 1 / (2 * math.pi * self.frequency * self.c_m * self.r_m)

    def power(self, motional_current):
        """Power dissipated in R_m at a motional current of this peak value."""
        return self.r_m * motional_current ** 2 / 2


CRYSTALS = {12: Crystal(12e6, 80.0, 10e-15), 32: Crystal(32e6, 40.0, 5e-15)}


def _increasing(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError(f"{what}: fewer than two finite values")
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"{what} must rise strictly")
    return values


# ENVELOPE GROWTH

def growth_rate(negative_resistance, r_m, l_m):
    """d ln|V1| / dt of the envelope, the inverse of the time constant (3.3): (|R_n| - R_m) / 2 L_m."""
    return (negative_resistance - r_m) / (2 * l_m)


def time_between(rate, start, stop):
    """Time for the envelope to grow from start to stop, (3.14) integrated with rate(V1) = 1 / tau."""
    if not 0 < start < stop:
        raise ModelError(f"no growth from {start:g} V to {stop:g} V")

    def inverse(log_amplitude):
        value = rate(math.exp(log_amplitude))
        if not value > 0:
            raise ModelError(f"the envelope stops growing at {1e3 * math.exp(log_amplitude):.4g} mV")
        return 1 / value

    seconds, _ = quad(inverse, math.log(start), math.log(stop), epsabs=0, epsrel=1e-7, limit=400)
    return seconds


def amplitude_after(rate, start, duration, ceiling):
    """Envelope amplitude a given time after it passes start, below the ceiling it tends to."""
    top = ceiling * (1 - 1e-6)
    if not time_between(rate, start, top) > duration:
        raise ModelError(f"the envelope reaches {1e3 * ceiling:.4g} mV within {duration:g} s")
    return brentq(lambda amplitude: time_between(rate, start, amplitude) - duration, start * (1 + 1e-12), top,
                  xtol=1e-9, rtol=1e-10)


def envelope(rate, amplitudes):
    """Times at which the envelope passes each of the rising amplitudes, from the first,
    with a five-point Gauss-Legendre rule in ln V1 over each interval."""
    amplitudes = _increasing(amplitudes, "envelope amplitudes")
    if amplitudes[0] <= 0:
        raise ModelError("the envelope must start above zero")
    nodes, weights = np.polynomial.legendre.leggauss(5)
    logs = np.log(amplitudes)
    times = [0.0]
    for low, high in zip(logs[:-1], logs[1:]):
        middle, half = (high + low) / 2, (high - low) / 2
        values = [rate(math.exp(middle + half * node)) for node in nodes]
        if not min(values) > 0:
            raise ModelError(f"the envelope stops growing near {1e3 * math.exp(high):.4g} mV")
        times.append(times[-1] + half * float(np.dot(weights, 1 / np.array(values))))
    return np.array(times)


# M1 DESCRIBING FUNCTION

class Transfer:
    """Static drain current of M1 against gate and drain voltage, from a DC sweep of a copy."""

    def __init__(self, gate, drain, current):
        self.gate = _increasing(gate, "gate voltages")
        self.drain = _increasing(drain, "drain voltages")
        current = np.asarray(current, dtype=float)
        if current.shape != (len(self.drain), len(self.gate)) or not np.all(np.isfinite(current)):
            raise ModelError("the drain current table does not match its sweeps")
        self.columns = [CubicSpline(self.gate, row) for row in current]

    def current(self, gate, drain):
        if not self.drain[0] <= drain <= self.drain[-1]:
            raise ModelError(f"V_DS {drain:.4g} V lies outside the sweep")
        gate = np.asarray(gate, dtype=float)
        if gate.min() < self.gate[0] or gate.max() > self.gate[-1]:
            raise ModelError(f"V_GS from {gate.min():.4g} to {gate.max():.4g} V leaves the sweep")
        index = min(int(np.searchsorted(self.drain, drain, side="right")) - 1, len(self.drain) - 2)
        weight = (drain - self.drain[index]) / (self.drain[index + 1] - self.drain[index])
        return (1 - weight) * self.columns[index](gate) + weight * self.columns[index + 1](gate)


_ANGLES = 2 * math.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS


def gate_bias(transfer, bias_current, amplitude, drain):
    """DC gate voltage at which M1's mean current over the cycle equals I0 (the DC shift at a
    constant bias current)."""
    amplitude = max(amplitude, SMALL_SIGNAL)
    swing = amplitude * np.cos(_ANGLES)
    low, high = transfer.gate[0] + amplitude + 1e-6, transfer.gate[-1] - amplitude - 1e-6
    if not low < high:
        raise ModelError(f"an amplitude of {amplitude:.4g} V leaves the gate sweep")

    def excess(bias):
        return float(np.mean(transfer.current(bias + swing, drain))) - bias_current

    if not excess(low) < 0 < excess(high):
        raise ModelError(f"I0 = {1e6 * bias_current:.4g} uA at {1e3 * amplitude:.4g} mV is outside M1's sweep")
    return brentq(excess, low, high, xtol=1e-9)


def fundamental_transconductance(transfer, bias_current, amplitude, drain):
    """G_m(1): the fundamental of M1's drain current over the gate amplitude, at a constant I0."""
    amplitude = max(amplitude, SMALL_SIGNAL)
    bias = gate_bias(transfer, bias_current, amplitude, drain)
    current = transfer.current(bias + amplitude * np.cos(_ANGLES), drain)
    return 2 * float(np.mean(current * np.cos(_ANGLES))) / amplitude


# CORE

class Core:
    """Negative resistance of the core against I0 and gate amplitude.

    The small-signal sweep gives the impedance at the crystal pins against I0 with every load
    of the core. At an amplitude V1 the core is taken as the small-signal point whose G_m
    equals M1's G_m(1) at that I0 and V1, as (4.55) reads: only M1's transconductance is made
    nonlinear. Its |R_n| = -Re(Z), reactance and gate gain are read there. V1 is the pin's
    amplitude, and M1's gate sees the coupling's share of it.
    """

    def __init__(self, crystal, bias_current, resistance, reactance, gate_gain, drain_voltage, transfer,
                 coupling=None):
        self.crystal = crystal
        self.bias_current = _increasing(bias_current, "core bias currents")
        arrays = [np.asarray(values, dtype=float) for values in (resistance, reactance, gate_gain, drain_voltage)]
        if any(values.shape != self.bias_current.shape or not np.all(np.isfinite(values)) for values in arrays):
            raise ModelError("the core sweep has columns of unequal length or a value that is not a number")
        self.resistance, self.reactance, self.gate_gain, self.drain_voltage = arrays
        self.coupling = np.ones_like(self.bias_current) if coupling is None else np.asarray(coupling, dtype=float)
        if self.coupling.shape != self.bias_current.shape or not np.all((self.coupling > 0) & (self.coupling <= 1.01)):
            raise ModelError("the gate coupling is missing a point or lies outside 0 to 1")
        self.transfer = transfer
        self.transconductance_ss = _increasing(
            [fundamental_transconductance(transfer, current, 0, drain)
             for current, drain in zip(self.bias_current, self.drain_voltage)], "small-signal G_m")
        self._curves = {name: PchipInterpolator(self.transconductance_ss, values)
                        for name, values in (("resistance", self.resistance), ("reactance", self.reactance),
                                             ("gate_gain", self.gate_gain))}

    def _bias_range(self, current):
        if not self.bias_current[0] <= current <= self.bias_current[-1]:
            raise ModelError(f"I0 = {1e6 * current:.4g} uA is outside the core sweep "
                             f"({1e6 * self.bias_current[0]:.4g} to {1e6 * self.bias_current[-1]:.4g} uA)")

    def drain_at(self, current):
        self._bias_range(current)
        return float(np.interp(current, self.bias_current, self.drain_voltage))

    def transconductance(self, current, amplitude):
        share = float(np.interp(current, self.bias_current, self.coupling))
        return fundamental_transconductance(self.transfer, current, share * amplitude, self.drain_at(current))

    def _at(self, name, current, amplitude):
        """A small-signal quantity of the core at the point whose G_m equals G_m(1)."""
        gm = self.transconductance(current, amplitude)
        lowest = self.transconductance_ss[0]
        if gm < lowest:
            # Below the lowest bias of the sweep the quantity follows the line through the two
            # lowest points, down to G_m = 0 where M1 gives nothing.
            if gm < 0:
                raise ModelError(f"G_m(1) is negative at I0 = {1e6 * current:.4g} uA")
            values = getattr(self, name)
            slope = (values[1] - values[0]) / (self.transconductance_ss[1] - lowest)
            return float(values[0] + slope * (gm - lowest))
        if gm > self.transconductance_ss[-1] * (1 + 1e-9):
            raise ModelError(f"G_m(1) at I0 = {1e6 * current:.4g} uA lies above the sweep")
        return float(self._curves[name](gm))

    def negative_resistance(self, current, amplitude):
        return self._at("resistance", current, amplitude)

    def sustaining_current(self, amplitude):
        """I0 at which the core just makes up R_m at gate amplitude V1: the |V1|(I0) curve of
        Fig. 5.14, read the other way."""
        low, high = self.bias_current[0], self.bias_current[-1]

        def margin(current):
            return self.negative_resistance(current, amplitude) - self.crystal.r_m

        if margin(high) < 0:
            raise Unsustained(f"the core cannot sustain {1e3 * amplitude:.4g} mV at the largest bias")
        if margin(low) > 0:
            raise ModelError(f"the core sustains {1e3 * amplitude:.4g} mV below the smallest bias")
        return brentq(margin, low, high, xtol=1e-12, rtol=1e-9)

    def needed_current(self, amplitude):
        """The sustaining current, held at the top of the sweep for an amplitude that the
        core cannot sustain even there. A regulator that never gives the top current then
        lies below the core's curve at every such amplitude."""
        try:
            return self.sustaining_current(amplitude)
        except Unsustained:
            return float(self.bias_current[-1])

    def pulling_ppm(self, current, amplitude):
        """Frequency pulling by the core's reactance X at I0 and V1, -omega C_m X / 2 (3.7)."""
        reactance = self._at("reactance", current, amplitude)
        return -1e6 * reactance * 2 * math.pi * self.crystal.frequency * self.crystal.c_m / 2

    def motional_current(self, current, amplitude):
        """Motional current that gives a gate amplitude V1 at I0."""
        return amplitude / self._at("gate_gain", current, amplitude)


# REGULATOR

class Regulator:
    """I0 against the gate amplitude, from the regulator driven by a sine (Fig. 5.10)."""

    def __init__(self, amplitude, current):
        self.amplitude = _increasing(amplitude, "regulator amplitudes")
        current = np.asarray(current, dtype=float)
        if current.shape != self.amplitude.shape or not np.all(np.isfinite(current)):
            raise ModelError("the regulator curve has columns of unequal length")
        if self.amplitude[0] != 0:
            raise ModelError("the regulator curve must start at zero amplitude")
        if np.any(np.diff(current) >= 0) or current[-1] <= 0:
            raise ModelError("the regulator's I0 must fall with amplitude and stay positive")
        self.curve = PchipInterpolator(self.amplitude, current)
        self.start_current = float(current[0])

    def current(self, amplitude):
        if not 0 <= amplitude <= self.amplitude[-1]:
            raise ModelError(f"{1e3 * amplitude:.4g} mV is beyond the regulator curve")
        return float(self.curve(amplitude))

    def amplitude_at(self, current):
        if not self.curve(self.amplitude[-1]) < current < self.start_current:
            raise ModelError(f"the regulator never gives {1e6 * current:.4g} uA")
        return brentq(lambda amplitude: self.current(amplitude) - current, 0, self.amplitude[-1], xtol=1e-9)


# REGULATION

def crossing(regulator_current, core_current, low, high):
    """Amplitude at which the regulator's I0(V1) meets the I0 that the core needs: point S of
    Fig. 5.14. Both are functions of V1; the regulator's must give more at low and less at high."""

    def gap(amplitude):
        return regulator_current(amplitude) - core_current(amplitude)

    if not gap(low) > 0:
        raise ModelError(f"at {1e3 * low:.4g} mV the regulator gives less than the core needs")
    if not gap(high) < 0:
        raise ModelError(f"at {1e3 * high:.4g} mV the regulator still gives more than the core needs")
    return brentq(gap, low, high, xtol=1e-8)


def envelope_rate(core, regulator):
    """Growth rate of the full-Q envelope with I0 on the regulator's curve.

    The regulator is taken as settled at each amplitude. Its slow nodes settle in 10 to 20 us,
    while the envelope takes 25 to 40 us for each e-fold at small amplitude and longer near
    the regulated one. A lagging I0 stays higher, so this reads the start-up slower and READY
    earlier than the circuit gives them.
    """
    crystal = core.crystal

    def rate(amplitude):
        current = regulator.current(amplitude)
        return growth_rate(core.negative_resistance(current, amplitude), crystal.r_m, crystal.l_m)

    return rate


# PHASE NOISE
# An estimate only: ngspice has no periodic noise analysis and its devices are silent in
# transient, so Leeson's form takes the core's noise from .noise of the small-signal core
# at its regulated I0. gamma is the noise excess factor of Vittoz, Low-Power Crystal and
# MEMS Oscillators, section on the phase noise of the Pierce oscillator: a drain noise
# current of 4kT gamma G_m, with gamma = n/2 for one transistor in weak inversion.

def noise_excess(current_density, transconductance, temperature):
    """gamma: noise current density at the drain (A^2/Hz) over 4kT G_m."""
    return current_density / (4 * BOLTZMANN * (temperature + 273.15) * transconductance)


def noise_factor(voltage_density, r_m, temperature):
    """Leeson's F for a series resonator: 1 + the circuit's open-circuit noise voltage density
    (V^2/Hz) in series with the motional branch over that of R_m."""
    return 1 + voltage_density / (4 * BOLTZMANN * (temperature + 273.15) * r_m)


def leeson(offset, frequency, quality, factor, power, temperature, flicker_corner=0.0):
    """Single-sideband phase noise in dBc/Hz at an offset (Leeson, A simple model of feedback
    oscillator noise spectrum, Proc. IEEE, 1966), with P the power dissipated in R_m.

    For the series loop this is exact in its 1/f^2 part: a noise voltage of 4kT R_m F in
    series with L_m, carried by a motional current of peak I_m, gives S_v / (4 L_m^2 dw^2)
    over I_m^2, which is (2 F k T / P) (f0 / 2 Q df)^2.
    """
    floor = 2 * factor * BOLTZMANN * (temperature + 273.15) / power
    shape = (1 + (frequency / (2 * quality * offset)) ** 2) * (1 + flicker_corner / offset)
    return 10 * math.log10(floor * shape)


# PULLING BY THE LOAD

def load_pulling_ppm(c_m, c_0, c_load):
    """Frequency above the series resonance with a load capacitance, C_m / 2 (C0 + C_L)."""
    return 1e6 * c_m / (2 * (c_0 + c_load))


def steady_reactance(resistance, reactance, r_m):
    """Reactance at the crystal pins where Re(Z) = -R_m, along a sweep of the core's bias.

    At steady amplitude |R_n| = R_m (3.4), and in the model the core's small-signal
    quantities depend on I0 and V1 only through G_m(1), so this is the reactance at
    regulation whichever I0 and V1 the regulator settles at.
    """
    negative = -np.asarray(resistance, dtype=float)
    reactance = np.asarray(reactance, dtype=float)
    if negative.shape != reactance.shape or not np.all(np.isfinite(reactance)):
        raise ModelError("the resistance and reactance of the sweep do not pair up")
    negative = _increasing(negative, "the core's |R_n| over its sweep")
    if not negative[0] < r_m < negative[-1]:
        raise ModelError(f"|R_n| runs from {negative[0]:.4g} to {negative[-1]:.4g} ohm, "
                         f"never through R_m = {r_m:.4g} ohm")
    return float(PchipInterpolator(negative, reactance)(r_m))


def load_capacitance(reactance, frequency, c_0):
    """C_L that, with C0, makes the series capacitance of a reactance that holds C0 itself."""
    if not reactance < 0:
        raise ModelError(f"the pins read {reactance:.4g} ohm, not a capacitive reactance")
    return -1 / (2 * math.pi * frequency * reactance) - c_0
