import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.special import i0, i1

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import blocks  # noqa: E402
import decks  # noqa: E402
import oscillator  # noqa: E402
import simulate  # noqa: E402
from oscillator import ModelError  # noqa: E402
from simulate import SimulationError  # noqa: E402

SLOPE = 0.034  # V, n U_T of the exponential test transistor


def exponential_transfer(scale=1e-9):
    gate = np.linspace(-1.0, 1.0, 2001)
    current = scale * np.exp(gate / SLOPE)
    return oscillator.Transfer(gate, [0.3, 0.9], [current, current])


# ENVELOPE GROWTH

def test_growth_rate_of_a_series_rlc_with_negative_resistance():
    # A loop of L, C and R_m - |R_n|, integrated as a circuit: its envelope must grow at
    # (|R_n| - R_m) / 2 L.
    inductance, capacitance, r_m, r_n = 2.0, 0.5, 0.05, 0.25

    def loop(time, state):
        current, charge = state
        return [-((r_m - r_n) * current + charge / capacitance) / inductance, current]

    time = np.linspace(0, 60, 60001)
    solved = solve_ivp(loop, (0, 60), [1e-3, 0], t_eval=time, rtol=1e-10, atol=1e-14)
    current = solved.y[0]
    peaks = np.nonzero((current[1:-1] > current[:-2]) & (current[1:-1] > current[2:]))[0] + 1
    slope = np.polyfit(time[peaks], np.log(current[peaks]), 1)[0]
    assert slope == pytest.approx(oscillator.growth_rate(r_n, r_m, inductance), rel=1e-3)
    assert oscillator.growth_rate(r_n, r_m, inductance) == pytest.approx(0.05)


def test_time_between_with_a_constant_negative_resistance():
    crystal = oscillator.CRYSTALS[12]
    rate = oscillator.growth_rate(800.0, crystal.r_m, crystal.l_m)
    assert 1 / rate == pytest.approx(2 * 17.59e-3 / 720, rel=1e-3)
    seconds = oscillator.time_between(lambda amplitude: rate, 10e-6, 1e-3)
    assert seconds == pytest.approx(math.log(100) / rate, rel=1e-6)


def test_time_to_an_envelope_that_tends_to_its_regulated_value():
    # d ln V / dt = r (1 - V / V_reg) integrates to (1/r) ln(V / (V_reg - V)).
    rate, regulated, start = 2e4, 0.3, 10e-6

    def exact(stop):
        return (math.log(stop / (regulated - stop)) - math.log(start / (regulated - start))) / rate

    def growth(amplitude):
        return rate * (1 - amplitude / regulated)

    assert oscillator.time_between(growth, start, 0.9 * regulated) == pytest.approx(exact(0.9 * regulated), rel=1e-6)
    later = oscillator.amplitude_after(growth, 0.2, 1e-5, regulated)
    assert exact(later) - exact(0.2) == pytest.approx(1e-5, rel=1e-6)


def test_an_envelope_that_stalls_gives_no_start_up_time():
    with pytest.raises(ModelError, match="stops growing"):
        oscillator.time_between(lambda amplitude: 1e4 * (0.1 - amplitude), 10e-6, 0.2)


def test_amplitude_after_a_count_longer_than_the_approach():
    with pytest.raises(ModelError):
        oscillator.amplitude_after(lambda amplitude: 1e9 * (1 - amplitude / 0.3), 0.2, 1.0, 0.3)


def test_envelope_curve_of_an_envelope_with_a_known_time():
    rate, regulated, start = 2e4, 0.3, 10e-6

    def exact(stop):
        return (math.log(stop / (regulated - stop)) - math.log(start / (regulated - start))) / rate

    amplitudes = np.concatenate([np.geomspace(start, 0.15, 50), 0.3 * (1 - np.geomspace(0.5, 0.002, 31)[1:])])
    times = oscillator.envelope(lambda amplitude: rate * (1 - amplitude / regulated), amplitudes)
    assert times[0] == 0
    assert times == pytest.approx([exact(amplitude) for amplitude in amplitudes], rel=1e-6, abs=1e-12)


def test_envelope_curve_that_stalls():
    with pytest.raises(ModelError, match="stops growing"):
        oscillator.envelope(lambda amplitude: 1e4 * (0.1 - amplitude), np.geomspace(1e-5, 0.2, 20))


# M1 DESCRIBING FUNCTION

@pytest.mark.parametrize("ratio", [0.01, 2.0, 6.0])
def test_fundamental_transconductance_of_an_exponential_device(ratio):
    transfer = exponential_transfer()
    bias = 20e-6
    amplitude = ratio * SLOPE
    expected = bias / SLOPE * 2 * i1(ratio) / (ratio * i0(ratio))
    found = oscillator.fundamental_transconductance(transfer, bias, amplitude, 0.6)
    assert found == pytest.approx(expected, rel=1e-4)


def test_gate_bias_falls_by_the_dc_shift_of_an_exponential_device():
    transfer = exponential_transfer()
    bias, ratio = 20e-6, 5.0
    still = oscillator.gate_bias(transfer, bias, 0, 0.6)
    moving = oscillator.gate_bias(transfer, bias, ratio * SLOPE, 0.6)
    assert still - moving == pytest.approx(SLOPE * math.log(i0(ratio)), rel=1e-4)


def test_transfer_refuses_a_drain_voltage_outside_its_sweep():
    with pytest.raises(ModelError):
        exponential_transfer().current(np.array([0.1]), 1.0)


# CORE

def linear_core(gain=1e5, crystal=oscillator.CRYSTALS[32]):
    """A core whose |R_n| is gain times the small-signal G_m of an exponential M1."""
    currents = np.geomspace(1e-6, 200e-6, 30)
    transconductance = currents / SLOPE
    return oscillator.Core(crystal, currents, gain * transconductance, -1000 + 0 * currents,
                           700 + 0 * currents, 0.6 + 0 * currents, exponential_transfer())


def test_negative_resistance_follows_the_describing_function():
    core = linear_core()
    ratio = 4.0
    expected = 1e5 * 30e-6 / SLOPE * 2 * i1(ratio) / (ratio * i0(ratio))
    assert core.negative_resistance(30e-6, ratio * SLOPE) == pytest.approx(expected, rel=1e-3)


def test_sustaining_current_makes_up_r_m():
    core = linear_core()
    ratio = 6.0
    compression = 2 * i1(ratio) / (ratio * i0(ratio))
    expected = core.crystal.r_m * SLOPE / (1e5 * compression)
    assert core.sustaining_current(ratio * SLOPE) == pytest.approx(expected, rel=1e-3)


def test_pulling_of_a_capacitive_core():
    core = linear_core()
    crystal = core.crystal
    expected = 1e6 * 1000 * 2 * math.pi * crystal.frequency * crystal.c_m / 2
    assert core.pulling_ppm(30e-6, 0.2) == pytest.approx(expected, rel=1e-9)
    assert core.motional_current(30e-6, 0.28) == pytest.approx(0.28 / 700, rel=1e-9)


def test_needed_current_stops_at_the_top_of_the_sweep():
    # With a tenth of the gain the core needs 68 uA at small amplitude, and more than the
    # sweep's 200 uA above about 180 mV.
    core = linear_core(gain=1e4)
    ratio = 2.0
    compression = 2 * i1(ratio) / (ratio * i0(ratio))
    assert core.needed_current(ratio * SLOPE) == pytest.approx(40 * SLOPE / (1e4 * compression), rel=1e-3)
    with pytest.raises(oscillator.Unsustained):
        core.sustaining_current(0.25)
    assert core.needed_current(0.25) == pytest.approx(200e-6, rel=1e-9)


def test_core_outside_its_bias_sweep():
    core = linear_core()
    with pytest.raises(ModelError):
        core.negative_resistance(300e-6, 0.1)


# REGULATION

def test_curves_that_cross_at_a_known_amplitude():
    def regulator(amplitude):
        return 60e-6 * (1 - amplitude / 0.4)

    def core(amplitude):
        return 10e-6 + 100e-6 * amplitude

    assert oscillator.crossing(regulator, core, 0.05, 0.38) == pytest.approx(0.2, abs=1e-7)


def test_regulator_curve_meets_a_core_curve():
    amplitudes = np.linspace(0, 0.45, 10)
    regulator = oscillator.Regulator(amplitudes, 120e-6 * (1 - amplitudes / 0.5))
    assert oscillator.crossing(regulator.current, lambda amplitude: 100e-6 * amplitude, 0.05, 0.45) == \
        pytest.approx(120 / (100 + 240), abs=1e-6)
    assert regulator.amplitude_at(60e-6) == pytest.approx(0.25, abs=1e-6)


def test_crossing_outside_its_bracket():
    with pytest.raises(ModelError):
        oscillator.crossing(lambda amplitude: 1.0, lambda amplitude: 0.5, 0.1, 0.4)
    with pytest.raises(ModelError):
        oscillator.crossing(lambda amplitude: 0.5, lambda amplitude: 1.0, 0.1, 0.4)


def test_model_of_a_core_that_regulates_below_the_first_step(capsys):
    # The regulator gives 15 uA at rest and the core needs 13.6 uA at small amplitude, so
    # the curves cross between the regulator's first two points. AMPOK's 10 uA lies on the
    # regulator's curve at 167 mV, above that crossing.
    core = linear_core()
    amplitudes = np.array([0, 0.05, 0.1, 0.2, 0.3, 0.4])
    regulator = oscillator.Regulator(amplitudes, 15e-6 * (1 - amplitudes / 0.5))
    regulated, current, figures = bench.model(32, core, regulator, 10e-6)

    def gap(amplitude):
        return 15e-6 * (1 - amplitude / 0.5) - core.sustaining_current(amplitude)

    assert 0 < regulated < 0.05
    assert gap(regulated) == pytest.approx(0, abs=1e-6 * 15e-6)
    assert current == pytest.approx(regulator.current(regulated), rel=1e-9)
    assert figures["v1_model32_mv"] == pytest.approx(1e3 * regulated)
    assert figures["tstart32_ms"] > 0
    assert figures["v1_ampok32_mv"] == pytest.approx(1e3 * regulator.amplitude_at(10e-6), rel=1e-9)
    assert "v1_ready32_mv" not in figures and "ready32_us" not in figures
    assert "READY never rises" in capsys.readouterr().err


def test_model_of_a_core_that_regulates_above_ampok():
    core = linear_core()
    amplitudes = np.linspace(0, 0.45, 10)
    regulator = oscillator.Regulator(amplitudes, 180e-6 * (1 - amplitudes / 0.5))
    regulated, _, figures = bench.model(32, core, regulator, 120e-6)
    threshold = regulator.amplitude_at(120e-6)
    assert threshold < regulated
    assert threshold < 1e-3 * figures["v1_ready32_mv"] < regulated
    assert figures["ready32_us"] > 1e6 * bench.READY_CYCLES / core.crystal.frequency


def test_model_refuses_a_core_sweep_below_the_start_current():
    amplitudes = np.linspace(0, 0.45, 10)
    regulator = oscillator.Regulator(amplitudes, 250e-6 * (1 - amplitudes / 0.5))
    with pytest.raises(ModelError, match="start current"):
        bench.model(32, linear_core(), regulator, 120e-6)


def test_regulator_curve_must_fall():
    with pytest.raises(ModelError):
        oscillator.Regulator([0, 0.1, 0.2], [100e-6, 90e-6, 95e-6])
    with pytest.raises(ModelError):
        oscillator.Regulator([0.05, 0.1, 0.2], [100e-6, 90e-6, 80e-6])


# DATASHEET CURVES

def test_datasheet_curves_of_a_core_and_regulator(tmp_path):
    core = linear_core()
    amplitudes = np.linspace(0, 0.45, 10)
    regulator = oscillator.Regulator(amplitudes, 180e-6 * (1 - amplitudes / 0.5))
    regulated = oscillator.crossing(regulator.current, core.sustaining_current, amplitudes[1], amplitudes[-1])
    bench.datasheet_curves(tmp_path, 32, core, regulator, regulated)

    time, amplitude = np.loadtxt(tmp_path / "envelope32.txt", skiprows=1).T
    assert (tmp_path / "envelope32.txt").read_text().split("\n")[0] == "time_us v1_mv"
    assert len(time) == sum(bench.ENVELOPE_POINTS)
    assert np.all(np.diff(time) > 0) and np.all(np.diff(amplitude) > 0)
    assert amplitude[0] == pytest.approx(1e3 * bench.START)
    assert amplitude[-1] == pytest.approx(1e3 * regulated * (1 - bench.ENVELOPE_GAP), rel=1e-6)
    rate = oscillator.envelope_rate(core, regulator)
    settled = 1e6 * oscillator.time_between(rate, bench.START, bench.SETTLED * regulated)
    assert np.interp(1e3 * bench.SETTLED * regulated, amplitude, time) == pytest.approx(settled, rel=1e-3)

    for name in ("regulator32.txt", "sustaining32.txt"):
        assert (tmp_path / name).read_text().split("\n")[0] == "v1_mv i0_ua"
    swing, supplied = np.loadtxt(tmp_path / "regulator32.txt", skiprows=1).T
    _, needed = np.loadtxt(tmp_path / "sustaining32.txt", skiprows=1).T
    assert supplied == pytest.approx(180 * (1 - swing / 500), rel=1e-6)
    gap = supplied[:len(needed)] - needed
    assert np.interp(0, -gap, swing[:len(needed)]) == pytest.approx(1e3 * regulated, rel=0.01)


def test_datasheet_columns_refuse_a_value_that_is_not_finite(tmp_path):
    with pytest.raises(ModelError):
        bench.write_columns(tmp_path / "curve.txt", ["v1_mv", "i0_ua"], [[1.0, 2.0], [3.0, math.nan]])


# PHASE NOISE

def test_noise_excess_and_factor_of_known_densities():
    thermal = 4 * oscillator.BOLTZMANN * 300.15
    assert oscillator.noise_excess(thermal * 0.7 * 2e-4, 2e-4, 27.0) == pytest.approx(0.7)
    assert oscillator.noise_factor(thermal * 40.0, 40.0, 27.0) == pytest.approx(2.0)
    assert oscillator.noise_factor(thermal * 120.0, 40.0, 27.0) == pytest.approx(4.0)


def test_leeson_floor_far_from_the_carrier():
    factor, power, temperature = 2.0, 1e-6, 27.0
    floor = 10 * math.log10(2 * factor * oscillator.BOLTZMANN * 300.15 / power)
    assert floor == pytest.approx(-137.805, abs=0.001)
    assert oscillator.leeson(1e7, 32e6, 25000, factor, power, temperature) == pytest.approx(floor, abs=1e-4)
    corner = 32e6 / (2 * 25000)
    assert oscillator.leeson(corner, 32e6, 25000, factor, power, temperature) == \
        pytest.approx(floor + 10 * math.log10(2), abs=1e-9)


def test_leeson_falls_as_one_over_offset_squared_near_the_carrier():
    near = [oscillator.leeson(offset, 12e6, 16580, 3.0, 2e-6, 27.0) for offset in (0.1, 1.0, 10.0)]
    assert near[0] - near[1] == pytest.approx(20.0, abs=0.001)
    assert near[1] - near[2] == pytest.approx(20.0, abs=0.01)
    flicker = oscillator.leeson(1e6, 12e6, 16580, 3.0, 2e-6, 27.0, flicker_corner=1e6)
    assert flicker - oscillator.leeson(1e6, 12e6, 16580, 3.0, 2e-6, 27.0) == pytest.approx(10 * math.log10(2))


def test_leeson_matches_a_noise_voltage_in_series_with_the_motional_branch():
    # A noise voltage of 4kT R_m F in the loop, 2 L_m dw of reactance at an offset dw, and
    # half the noise in phase, against the motional current: S_v / (4 L_m^2 dw^2 I_m^2).
    crystal = oscillator.CRYSTALS[12]
    factor, motional, offset = 4.0, 200e-6, 3.0
    density = 4 * oscillator.BOLTZMANN * 300.15 * crystal.r_m * factor
    expected = density / (4 * crystal.l_m ** 2 * (2 * math.pi * offset) ** 2 * motional ** 2)
    found = oscillator.leeson(offset, crystal.frequency, crystal.quality, factor, crystal.power(motional), 27.0)
    assert crystal.quality == pytest.approx(2 * math.pi * crystal.frequency * crystal.l_m / crystal.r_m)
    assert crystal.power(motional) == pytest.approx(80 * 200e-6 ** 2 / 2)
    assert found == pytest.approx(10 * math.log10(expected), abs=0.001)


def noise_log(lines=None):
    rows = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "bias 1.80887E-05 0.644944",
            "noise_xo 3.43906E-12", "noise_pins 2.07811E-09"]
    return "\n".join(rows if lines is None else lines(rows)) + "\n"


def test_noise_run_gives_its_densities():
    drain, pins = blocks.noise(noise_log(), 18.05e-6)
    assert drain == pytest.approx(3.43906e-12 ** 2)
    assert pins == pytest.approx(2.07811e-9 ** 2)


def test_noise_run_with_a_missing_line():
    with pytest.raises(SimulationError, match="noise_pins"):
        blocks.noise(noise_log(lambda rows: rows[:-1]), 18.05e-6)


def test_noise_run_with_a_garbled_value():
    def garble(rows):
        rows[2] = "noise_xo 3.43906E-12x"
        return rows

    with pytest.raises(SimulationError, match="not a number"):
        blocks.noise(noise_log(garble), 18.05e-6)


def test_noise_run_at_another_bias():
    with pytest.raises(SimulationError, match="holds I0"):
        blocks.noise(noise_log(), 25e-6)


def test_noise_run_with_a_density_of_zero():
    def zero(rows):
        rows[3] = "noise_pins 0"
        return rows

    with pytest.raises(SimulationError, match="positive"):
        blocks.noise(noise_log(zero), 18.05e-6)


# PULLING BY THE LOAD

def test_load_pulling_of_known_capacitances():
    assert oscillator.load_pulling_ppm(10e-15, 2e-12, 8e-12) == pytest.approx(500.0)
    assert oscillator.load_pulling_ppm(5e-15, 2e-12, 3e-12) == pytest.approx(500.0)
    change = oscillator.load_pulling_ppm(10e-15, 2e-12, 8e-12) - oscillator.load_pulling_ppm(10e-15, 2e-12, 8.1e-12)
    assert change == pytest.approx(1e6 * 5e-15 * (1 / 10e-12 - 1 / 10.1e-12))
    assert change == pytest.approx(4.950495, rel=1e-6)


def test_load_capacitance_gives_the_pulling_of_the_reactance():
    crystal = oscillator.CRYSTALS[12]
    reactance = -1 / (2 * math.pi * crystal.frequency * 7e-12)
    load = oscillator.load_capacitance(reactance, crystal.frequency, crystal.c_0)
    assert load == pytest.approx(5e-12)
    expected = -1e6 * reactance * 2 * math.pi * crystal.frequency * crystal.c_m / 2
    assert oscillator.load_pulling_ppm(crystal.c_m, crystal.c_0, load) == pytest.approx(expected)
    with pytest.raises(ModelError, match="capacitive"):
        oscillator.load_capacitance(50.0, crystal.frequency, crystal.c_0)


def test_steady_reactance_where_re_z_meets_r_m():
    resistance = -np.linspace(10, 200, 20)
    reactance = -1900 - 0.1 * np.linspace(10, 200, 20)
    assert oscillator.steady_reactance(resistance, reactance, 80.0) == pytest.approx(-1908.0)
    with pytest.raises(ModelError, match="never through"):
        oscillator.steady_reactance(resistance, reactance, 300.0)


def test_steady_load_of_a_core_run_is_the_model_s_pulling():
    crystal = oscillator.CRYSTALS[32]
    core = blocks.core(crystal, core_log(), exponential_transfer())
    _, load = blocks.steady_load(crystal, core_log())
    current = core.sustaining_current(0.25)
    assert oscillator.load_pulling_ppm(crystal.c_m, crystal.c_0, load) == \
        pytest.approx(core.pulling_ppm(current, 0.25), rel=1e-9)


def test_steady_load_with_a_missing_line():
    with pytest.raises(SimulationError, match="not 24"):
        blocks.steady_load(oscillator.CRYSTALS[12], core_log(lambda rows: rows[:-1]))


def test_supply_header_sets_one_vdd():
    header = "* tt\n.temp 27\n.param vdd=1.2\n"
    assert decks.supply_header(header, 1.08) == "* tt\n.temp 27\n.param vdd=1.08\n"
    with pytest.raises(decks.NetlistError):
        decks.supply_header("* tt\n.temp 27\n", 1.08)
    with pytest.raises(decks.NetlistError):
        decks.supply_header(header + ".param vdd=1.3\n", 1.08)


# BLOCK OUTPUTS

def regulator_run(frequency=12e6, threshold=40e-6, ampok_at_start=False, rise=True):
    """A regulator run whose I0 settles with a 1 us time constant to 120 uA (1 - V1 / 0.5 V)."""
    supply = 1.2
    step = 1 / frequency / 12
    time = np.arange(0, decks.regulator_steps()[-1][0] + step / 2, step)
    corners = decks.regulator_steps()
    level = np.interp(time, [corner[0] for corner in corners], [corner[1] for corner in corners])
    target = 120e-6 * (1 - level / 0.5)
    current = np.empty_like(target)
    current[0] = target[0]
    decay = math.exp(-step / 1e-6)
    for index in range(1, len(time)):
        current[index] = target[index] + (current[index - 1] - target[index]) * decay
    good = np.where(current < threshold, supply, 0.0) if rise else np.zeros_like(time)
    if ampok_at_start:
        good[time < 1e-6] = supply
    return {"time": time, "v(xi)": 0.2 + level * np.sin(2 * math.pi * frequency * time),
            "i(vxo)": current, "v(ampok)": good}, supply


def test_regulator_run_gives_its_curve_and_ampok_current():
    data, supply = regulator_run()
    curve, threshold = blocks.regulator(data, 12e6, supply)
    assert curve.start_current == pytest.approx(120e-6)
    assert curve.amplitude[1:] == pytest.approx(decks.REGULATOR_LEVELS[:len(curve.amplitude) - 1], rel=1e-3)
    assert curve.current(0.2) == pytest.approx(72e-6, rel=1e-3)
    assert threshold == pytest.approx(40e-6, rel=0.02)


def test_regulator_run_without_ampok():
    data, supply = regulator_run(rise=False)
    with pytest.raises(SimulationError, match="never rises"):
        blocks.regulator(data, 12e6, supply)


def test_regulator_run_with_ampok_high_at_zero_amplitude():
    data, supply = regulator_run(ampok_at_start=True)
    with pytest.raises(SimulationError, match="zero amplitude"):
        blocks.regulator(data, 12e6, supply)


def test_regulator_run_cut_short():
    data, supply = regulator_run()
    cut = data["time"] < 30e-6
    with pytest.raises(SimulationError):
        blocks.regulator({name: values[cut] for name, values in data.items()}, 12e6, supply)


def test_comparison_run_reads_re_z_and_amplitude():
    frequency, motional = 32e6, 400e-6
    time = np.arange(0, decks.COMPARISON_TIME, 1 / frequency / 24)
    phase = 2 * math.pi * frequency * time
    data = {"time": time, "v(xi)": 0.1 + 0.29 * np.sin(phase - 1.0),
            "v(pa)": motional * (-38.0 * np.sin(phase) - 900.0 * np.cos(phase)),
            "v(pb)": 0 * time, "i(vi0)": 33e-6 + 0 * time}
    amplitude, resistance, current = blocks.comparison(data, frequency, motional)
    assert amplitude == pytest.approx(0.29, rel=2e-3)
    assert resistance == pytest.approx(-38.0, rel=1e-3)
    assert current == pytest.approx(33e-6)


def test_steady_amplitude_in_both_orders():
    low, high = (0.27, -50.0, 40e-6), (0.30, -30.0, 30e-6)
    for points in ([low, high], [high, low]):
        amplitude, current = blocks.steady_amplitude(points, 40.0)
        assert amplitude == pytest.approx(0.285)
        assert current == pytest.approx(35e-6)


def test_steady_amplitude_when_re_z_falls():
    with pytest.raises(SimulationError):
        blocks.steady_amplitude([(0.27, -30.0, 40e-6), (0.30, -50.0, 30e-6)], 40.0)


def core_log(lines=None):
    rows = []
    for index, branch in enumerate(decks.BRANCH_CURRENTS):
        current = 50 * branch
        rows.append(f"bias {branch:g} {current:.6e} 0.6 0.25")
        rows.append(f"impedance {branch:g} {-1e5 * current / SLOPE:.6e} -1000 700")
        rows.append(f"coupling {branch:g} 1")
    return "\n".join(rows if lines is None else lines(rows)) + "\n"


def test_core_run_builds_the_core():
    core = blocks.core(oscillator.CRYSTALS[32], core_log(), exponential_transfer())
    assert len(core.bias_current) == len(decks.BRANCH_CURRENTS)
    assert core.negative_resistance(20e-6, 1e-5) == pytest.approx(1e5 * 20e-6 / SLOPE, rel=1e-3)


def test_core_run_with_a_missing_line():
    with pytest.raises(SimulationError, match="not 24"):
        blocks.core(oscillator.CRYSTALS[32], core_log(lambda rows: rows[:-1]), exponential_transfer())


def test_core_run_without_the_gate_coupling():
    with pytest.raises(SimulationError):
        blocks.core(oscillator.CRYSTALS[32], core_log(lambda rows: [row for row in rows if not row.startswith("coupling")]),
                    exponential_transfer())


def test_gate_coupling_scales_the_describing_function():
    full = blocks.core(oscillator.CRYSTALS[32], core_log(), exponential_transfer())
    def halve(rows):
        return [row.rsplit(" ", 1)[0] + " 0.5" if row.startswith("coupling") else row for row in rows]

    half = blocks.core(oscillator.CRYSTALS[32], core_log(halve), exponential_transfer())
    assert half.transconductance(20e-6, 0.2) == pytest.approx(full.transconductance(20e-6, 0.1), rel=1e-9)


def test_core_run_with_a_garbled_value():
    def garble(rows):
        rows[3] = rows[3].replace(" 0.6 ", " 0.6.1 ")
        return rows

    with pytest.raises(SimulationError, match="not a number"):
        blocks.core(oscillator.CRYSTALS[32], core_log(garble), exponential_transfer())


def test_core_run_with_nan():
    def garble(rows):
        rows[7] = rows[7].replace("-1000", "nan")
        return rows

    with pytest.raises(SimulationError):
        blocks.core(oscillator.CRYSTALS[32], core_log(garble), exponential_transfer())


def test_tagged_rows_of_another_width():
    with pytest.raises(SimulationError, match="values"):
        simulate.tagged_rows("bias 1 2 3\n", "bias", 4, 1)


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    return path


def test_table_reads_columns(tmp_path):
    path = write_table(tmp_path / "run.txt", ["time", "v(xi)"], [["0", "0.1"], ["1e-9", "0.2"]])
    assert simulate.table(path, ["time", "v(xi)"])["v(xi)"] == pytest.approx([0.1, 0.2])


def test_table_missing(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        simulate.table(tmp_path / "none.txt", ["time"])


def test_table_with_other_columns(tmp_path):
    path = write_table(tmp_path / "run.txt", ["time", "v(xo)"], [["0", "0.1"]])
    with pytest.raises(SimulationError, match="columns"):
        simulate.table(path, ["time", "v(xi)"])


def test_table_garbled(tmp_path):
    path = write_table(tmp_path / "run.txt", ["time", "v(xi)"], [["0", "0.1"], ["1e-9", "0.2x"]])
    with pytest.raises(SimulationError, match="not a number"):
        simulate.table(path, ["time", "v(xi)"])
    path = write_table(tmp_path / "run.txt", ["time", "v(xi)"], [["0", "0.1"], ["1e-9"]])
    with pytest.raises(SimulationError, match="width"):
        simulate.table(path, ["time", "v(xi)"])


def test_transfer_table_that_is_not_a_full_sweep(tmp_path):
    rows = [[f"{gate:g}", "0.3", f"{-1e-6 * gate:g}"] for gate in (0.1, 0.2, 0.3)]
    rows += [[f"{gate:g}", "0.4", f"{-1e-6 * gate:g}"] for gate in (0.1, 0.2)]
    path = write_table(tmp_path / "m1.txt", ["v-sweep", "v(d1_copy)", "i(vds_copy)"], rows)
    with pytest.raises(SimulationError, match="full table"):
        blocks.transfer(path)


# LOGS

CLEAN_LOG = "Circuit: core12\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nbias 1e-08 5e-07 0.4 0.1\n"


def test_clean_log_passes():
    simulate.check_log(CLEAN_LOG)


@pytest.mark.parametrize("fault", ["Error: no such vector v(xq)", "doAnalyses: TRAN:  Timestep too small",
                                   "Unknown model type psp103va - ignored", "run simulation(s) aborted"])
def test_log_with_a_fault(fault):
    with pytest.raises(SimulationError):
        simulate.check_log(CLEAN_LOG + fault + "\n")


def test_log_with_no_analysis():
    with pytest.raises(SimulationError, match="no analysis"):
        simulate.check_log("Circuit: core12\n")


# NETLIST COPIES

NETLIST = """* extracted
.subckt xosc_core XI XO RQ RQB EN ENB VDD VSS
X4m XO XG VSS VSS sg13_lv_nmos w=7.2e-05
+ ng=24 l=0.3u
X5m XI VSS cap_cmim l=15.9u w=15.9u m=6
.ends
.subckt xosc_clkext XI ICLK EN ENB CLKRAW VDD VSS
XMPD VBP VBP VDD VDD sg13_lv_pmos w=2u l=1u
.ends
"""


def test_device_copy_joins_continuation_lines():
    assert decks.m1_devices(NETLIST) == ["sg13_lv_nmos w=7.2e-05 ng=24 l=0.3u"]
    assert decks.copy_lines(decks.m1_devices(NETLIST), "xcopy_m1", "d g 0 0") == \
        "xcopy_m1_1 d g 0 0 sg13_lv_nmos w=7.2e-05 ng=24 l=0.3u"


def test_device_copy_puts_a_swapped_drain_back():
    netlist = NETLIST.replace("X4m XO XG VSS VSS sg13_lv_nmos w=7.2e-05", "X4m VSS XG XO VSS sg13_lv_nmos w=7.2e-05 ad=1p as=2p pd=3u ps=4u")
    assert decks.m1_devices(netlist) == ["sg13_lv_nmos w=7.2e-05 as=1p ad=2p ps=3u pd=4u ng=24 l=0.3u"]


def test_device_copy_stays_inside_its_cell():
    with pytest.raises(decks.NetlistError):
        decks.m9_devices(NETLIST)


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


# PULL BENCH

FAKE_NGSPICE = '''import math
import os
import re
import sys
from pathlib import Path

BRANCHES = {branches!r}
deck = Path(sys.argv[-1]).read_text()
megahertz = int(re.match(r"core(\\d+):", deck).group(1))
header = re.search(r'\\.include "([^"]*header_\\d+\\.spice)"', deck).group(1)
supply = float(re.search(r"\\.param vdd=(\\S+)", Path(header).read_text()).group(1))
load = 5e-12 + 0.1e-12 * (supply - 1.2) / 0.12
reactance = -1 / (2 * math.pi * megahertz * 1e6 * (2e-12 + load))
mode = os.environ.get("FAKE_MODE", "")
rows = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
for branch in BRANCHES:
    current = 50 * branch
    rows.append(f"bias {{branch:g}} {{current:.6e}} 0.6 0.25")
    rows.append(f"impedance {{branch:g}} {{-1e7 * current:.6e}} {{reactance:.9e}} 700")
    rows.append(f"coupling {{branch:g}} 1")
if mode == "garbled" and supply > 1.2:
    rows[4] = rows[4].replace("0.6", "0.6.2")
if mode == "missing" and megahertz == 32:
    rows = rows[:-3]
if mode == "error":
    rows.append("Error: no such vector v(pa)")
print("\\n".join(rows))
sys.exit(3 if mode == "exit" else 0)
'''


def run_pull(tmp_path, mode=""):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE.format(branches=decks.BRANCH_CURRENTS))
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST + ".subckt xosc_reg XI EN ENB VBP AMPOK SUR VDD VSS\n"
                       "XM9 VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u\n.ends\n")
    run = tmp_path / "run"
    run.mkdir()
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"PATH": f"{tools}{os.pathsep}{os.environ['PATH']}", "FAKE_MODE": mode,
                    "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(run)}
    return subprocess.run([sys.executable, str(ROOT / "model" / "pull.py")], env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(text):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in text.splitlines())}


def test_pull_bench_on_known_load_capacitances(tmp_path):
    done = run_pull(tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["load_cap12_108_ff"] == pytest.approx(4900, rel=1e-5)
    assert found["load_cap32_132_ff"] == pytest.approx(5100, rel=1e-5)
    for megahertz, c_m in ((12, 10e-15), (32, 5e-15)):
        expected = 1e6 * c_m / 2 * (1 / 6.9e-12 - 1 / 7.1e-12)
        assert found[f"supply_pull{megahertz}_ppm"] == pytest.approx(expected, rel=1e-5)
        assert found[f"pull{megahertz}_108_ppm"] == pytest.approx(1e6 * c_m / 2 / 6.9e-12, rel=1e-5)
    assert found["pull_ppm"] == pytest.approx(1e6 * 10e-15 / 2 * (1 / 6.9e-12 - 1 / 7.1e-12), rel=1e-5)
    assert (tmp_path / "run" / "header_132.spice").read_text().endswith(".param vdd=1.32\n")


@pytest.mark.parametrize("mode, message", [("garbled", "not a number"), ("missing", "not 24"),
                                           ("error", "no such vector"), ("exit", "exited with 3")])
def test_pull_bench_fails_on_a_bad_run(tmp_path, mode, message):
    done = run_pull(tmp_path, mode)
    assert done.returncode != 0
    assert "pull bench failed" in done.stderr and message in done.stderr
    assert "pull_ppm" not in done.stdout


def test_pull_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "pull.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
