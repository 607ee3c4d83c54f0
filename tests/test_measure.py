import math

import numpy as np
import pytest

import measure
from measure import MeasureError


def sine(frequency, amplitude, offset=0.0, cycles=50, points=200, envelope=None):
    t = np.arange(int(cycles * points)) / (frequency * points)
    a = amplitude if envelope is None else envelope(t)
    return t, offset + a * np.sin(2 * math.pi * frequency * t)


def square(frequency, duty, cycles=40, points=400, low=0.0, high=1.2, delay=0.0):
    t = np.arange(int(cycles * points)) / (frequency * points)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, high, low)


# ENVELOPE

def test_envelope_reads_the_peak_not_the_peak_to_peak():
    t, v = sine(12e6, 0.285, offset=0.35)
    _, amplitude = measure.envelope(t, v)
    assert amplitude == pytest.approx(0.285, rel=2e-3)


def test_envelope_follows_a_ramp():
    t, v = sine(12e6, None, envelope=lambda t: 0.1 + 0.2 * t / t[-1])
    centres, amplitude = measure.envelope(t, v)
    expected = 0.1 + 0.2 * centres / t[-1]
    assert np.max(np.abs(amplitude - expected)) < 0.01


def test_envelope_needs_cycles():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(MeasureError):
        measure.envelope(t, np.zeros_like(t))


# SETTLING

def decaying(overshoot, sign):
    tau = 30e-6

    def shape(t):
        ringing = overshoot * np.exp(-t / tau) * np.cos(2 * math.pi * t / 40e-6) * (t < 180e-6)
        return 0.3 * (1 + sign * ringing)

    return shape


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_finds_the_largest_deviation_of_either_sign(sign):
    centres = np.linspace(0, 200e-6, 2000)
    amplitude = decaying(0.5, sign)(centres)
    expected = np.max(np.abs(amplitude[centres >= 100e-6] - 0.3)) / 0.3 * 100
    assert measure.settle_pct(centres, amplitude) == pytest.approx(expected, rel=1e-6)
    assert expected > 1.0


def test_settle_picks_the_worst_in_both_orders():
    centres = np.linspace(0, 100e-6, 1001)
    amplitude = np.full_like(centres, 0.3)
    late, early = centres > 90e-6, (centres > 55e-6) & (centres < 56e-6)
    first = amplitude.copy()
    first[early] = 0.33
    first[(centres > 80e-6) & (centres < 81e-6)] = 0.315
    second = amplitude.copy()
    second[early] = 0.315
    second[(centres > 80e-6) & (centres < 81e-6)] = 0.33
    assert not np.any(first[late] != 0.3)
    assert measure.settle_pct(centres, first) == pytest.approx(10.0, rel=1e-6)
    assert measure.settle_pct(centres, second) == pytest.approx(10.0, rel=1e-6)


def test_settle_of_a_dead_envelope_fails():
    centres = np.linspace(0, 1e-4, 100)
    with pytest.raises(MeasureError):
        measure.settle_pct(centres, np.zeros_like(centres))


def test_envelope_minimum_in_both_orders():
    centres = np.linspace(0, 1.0, 101)
    rising = np.linspace(0.2, 0.3, 101)
    falling = rising[::-1].copy()
    assert measure.envelope_minimum(centres, rising) == pytest.approx(0.25, abs=1e-3)
    assert measure.envelope_minimum(centres, falling) == pytest.approx(0.2)


# CLOCK

@pytest.mark.parametrize("duty", [0.30, 0.52])
def test_duty_reads_high_time_over_period(duty):
    t, v = square(32e6, duty)
    assert measure.duty_pct(t, v, 0.6) == pytest.approx(100 * duty, abs=0.3)


def test_duty_of_an_inverted_clock_is_the_complement():
    t, v = square(32e6, 0.30)
    assert measure.duty_pct(t, 1.2 - v, 0.6) == pytest.approx(70, abs=0.3)


def test_duty_needs_a_whole_cycle():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.duty_pct(t, np.zeros_like(t), 0.6)


def test_frequency_to_a_ppm():
    f = 32e6 * (1 + 500e-6)
    t, v = sine(f, 0.3, cycles=200, points=500)
    measured = measure.frequency(t, v, 0.0)
    assert measure.pull_ppm(measured, 32e6) == pytest.approx(500, abs=1)


def test_pull_sign():
    assert measure.pull_ppm(12.006e6, 12e6) == pytest.approx(500)
    assert measure.pull_ppm(11.994e6, 12e6) == pytest.approx(-500)


def test_motional_frequency():
    inductance = 1 / ((2 * math.pi * 12e6) ** 2 * 10e-15)
    assert measure.motional_hz(inductance, 10e-15) == pytest.approx(12e6, rel=1e-12)


# EDGES

def test_count_edges_with_hysteresis():
    t, v = square(10e6, 0.5, cycles=12)
    assert measure.count_edges(t, v, 0.3, 0.9) == 11
    glitch = v.copy()
    glitch[(t > 0.62e-6) & (t < 0.63e-6)] = 0.7
    assert measure.count_edges(t, glitch, 0.3, 0.9) == 11


def test_rising_edges_start_only_from_below_the_low_level():
    t = np.linspace(0, 4e-6, 4001)
    v = np.full_like(t, 0.6)
    v[t > 1e-6] = 0.9
    v[t > 2e-6] = 0.0
    v[t > 3e-6] = 1.2
    rises = measure.rising_edges(t, v, 0.24, 0.96)
    assert len(rises) == 1
    assert rises[0] == pytest.approx(3e-6, abs=2e-9)


def test_missed_edges_clean_missing_and_extra():
    f = 32e6
    t, reference = sine(f, 0.3, cycles=40, points=400)
    _, clock = square(f, 0.5, cycles=40, points=400, delay=3e-9)
    assert measure.missed_edges(t, clock, reference, 0.0, 0.3, 0.9, 0.0) == 0
    missing = clock.copy()
    gap = (t > 20.0 / f) & (t < 20.7 / f)
    missing[gap] = 0.0
    assert measure.missed_edges(t, missing, reference, 0.0, 0.3, 0.9, 0.0) == 1
    extra = clock.copy()
    extra[(t > 10.7 / f) & (t < 10.8 / f)] = 1.2
    assert measure.missed_edges(t, extra, reference, 0.0, 0.3, 0.9, 0.0) == 1


def test_missed_edges_of_a_dead_clock_counts_every_cycle():
    f = 32e6
    t, reference = sine(f, 0.3, cycles=20, points=400)
    assert measure.missed_edges(t, np.zeros_like(t), reference, 0.0, 0.3, 0.9, 0.0) >= 18


# FILES

def test_load_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(xi) v(xo)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n")
    data = measure.load(path)
    assert list(data) == ["time", "v(xi)", "v(xo)"]
    assert data["v(xo)"][1] == pytest.approx(0.4)


@pytest.mark.parametrize("text", [
    "",
    " time v(xi)\n",
    " time v(xi)\n 0 0.1\n 1e-9 abc\n",
    " time v(xi)\n 0 0.1 0.3\n",
    " time v(xi)\n 1e-9 0.1\n 0 0.2\n",
    " time v(xi)\n 0 nan\n 1e-9 0.2\n",
])
def test_load_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.load(path)


def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.load(tmp_path / "none.txt")


# COARSE STEPS

def test_envelope_of_a_coarsely_sampled_sine():
    t = np.arange(0, 50 / 32e6, 1 / 32e6 / 25) + 0.37e-9
    v = 0.3 + 0.28 * np.sin(2 * math.pi * 32e6 * t + 0.4)
    _, amplitude = measure.envelope(t, v)
    assert np.max(np.abs(amplitude / 0.28 - 1)) < 5e-4


def test_envelope_refinement_follows_the_sign_of_each_extreme():
    t = np.arange(0, 30 / 12e6, 1 / 12e6 / 20) + 0.11e-9
    v = 0.28 * np.sin(2 * math.pi * 12e6 * t) + 0.05 * np.sin(4 * math.pi * 12e6 * t)
    _, amplitude = measure.envelope(t, v)
    fine = np.arange(0, 1 / 12e6, 1 / 12e6 / 100000)
    wave = 0.28 * np.sin(2 * math.pi * 12e6 * fine) + 0.05 * np.sin(4 * math.pi * 12e6 * fine)
    expected = 0.5 * (wave.max() - wave.min())
    assert np.max(np.abs(amplitude / expected - 1)) < 2e-3


# TRAPEZOIDAL RULE

def test_trapezoidal_lag_of_uniform_steps():
    t = np.arange(0, 100 / 32e6, 1 / 32e6 / 150)
    expected = 1e6 * (2 * math.pi / 150) ** 2 / 12
    assert measure.trapezoidal_ppm(t, 32e6) == pytest.approx(expected, rel=1e-6)


def test_trapezoidal_lag_weights_long_steps():
    fine = np.arange(0, 50 / 32e6, 1 / 32e6 / 600)
    coarse = fine[-1] + np.arange(1, 50 * 150 + 1) / 32e6 / 150
    mixed = measure.trapezoidal_ppm(np.concatenate([fine, coarse]), 32e6)
    assert measure.trapezoidal_ppm(fine, 32e6) < mixed < measure.trapezoidal_ppm(coarse, 32e6)
    assert mixed == pytest.approx(0.5 * (146.2 + 9.14), rel=2e-2)


def test_trapezoidal_lag_needs_advancing_time():
    with pytest.raises(MeasureError):
        measure.trapezoidal_ppm(np.array([0.0, 1e-9, 1e-9, 2e-9]), 32e6)
    with pytest.raises(MeasureError):
        measure.trapezoidal_ppm(np.array([0.0]), 32e6)
    with pytest.raises(MeasureError):
        measure.trapezoidal_ppm(np.array([0.0, 1e-9]), 0.0)


# ENVELOPE AT A TIME

def test_envelope_at_interpolates_a_ramp():
    centres = np.array([0.0, 1e-6, 2e-6])
    amplitudes = np.array([0.1, 0.2, 0.4])
    assert measure.envelope_at(centres, amplitudes, 1.5e-6) == pytest.approx(0.3)
    assert measure.envelope_at(centres, amplitudes, 0.5e-6) == pytest.approx(0.15)


@pytest.mark.parametrize("when", [-1e-9, 2.1e-6])
def test_envelope_at_outside_the_record_fails(when):
    with pytest.raises(MeasureError):
        measure.envelope_at([0.0, 1e-6, 2e-6], [0.1, 0.2, 0.4], when)


def test_envelope_at_needs_two_cycles():
    with pytest.raises(MeasureError):
        measure.envelope_at([0.0], [0.1], 0.0)
