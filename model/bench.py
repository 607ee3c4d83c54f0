#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import blocks  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import simulate  # noqa: E402

RANGES = (12, 32)
START = 10e-6  # V
SETTLED = 0.9
READY_CYCLES = 256
COMPARISON_SPREAD = 0.06
CRYSTAL_MODELS = ROOT / "bench" / "crystal.spice"
OFFSETS = {"1khz": 1e3, "100khz": 1e5}  # Hz from the carrier
ENVELOPE_POINTS = (200, 100)  # geometric in V1 up to half the regulated amplitude, then in the gap to it
ENVELOPE_GAP = 0.002  # of the regulated amplitude, where the curve stops
CURVE_POINTS = 120


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise simulate.SimulationError(f"{name} is not set; the bench runs under signoff")
    return value


def write(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def write_columns(path, names, columns):
    rows = np.column_stack(columns)
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise oscillator.ModelError(f"{path.name}: columns that are not finite numbers")
    lines = [" ".join(names)] + [" ".join(f"{value:.7g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# DATASHEET CURVES

def datasheet_curves(folder, megahertz, core, regulator, regulated):
    rate = oscillator.envelope_rate(core, regulator)
    rising, approach = ENVELOPE_POINTS
    amplitudes = np.concatenate([np.geomspace(START, regulated / 2, rising),
                                 regulated * (1 - np.geomspace(0.5, ENVELOPE_GAP, approach + 1)[1:])])
    times = oscillator.envelope(rate, amplitudes)
    write_columns(folder / f"envelope{megahertz}.txt", ["time_us", "v1_mv"], [1e6 * times, 1e3 * amplitudes])

    amplitudes = np.linspace(0, regulator.amplitude[-1], CURVE_POINTS)
    write_columns(folder / f"regulator{megahertz}.txt", ["v1_mv", "i0_ua"],
                  [1e3 * amplitudes, [1e6 * regulator.current(amplitude) for amplitude in amplitudes]])

    # Well above the regulated amplitude the core can need more I0 than its sweep holds,
    # so the sustaining curve ends at the first such amplitude.
    sustained = []
    for amplitude in amplitudes:
        try:
            sustained.append((amplitude, core.sustaining_current(amplitude)))
        except oscillator.ModelError:
            if amplitude <= regulated:
                raise
            break
    amplitudes, currents = np.array(sustained).T
    write_columns(folder / f"sustaining{megahertz}.txt", ["v1_mv", "i0_ua"], [1e3 * amplitudes, 1e6 * currents])


# MODEL OF ONE RANGE

def model(megahertz, core, regulator, ampok_current):
    crystal = core.crystal
    figures = {}

    # The search starts at zero amplitude, since a weak core can regulate below the
    # regulator's first step.
    amplitudes = regulator.amplitude
    if not regulator.start_current < core.bias_current[-1]:
        raise oscillator.ModelError(f"the core sweep ends at {1e6 * core.bias_current[-1]:.4g} uA, below the "
                                    f"regulator's start current of {1e6 * regulator.start_current:.4g} uA")
    regulated = oscillator.crossing(regulator.current, core.needed_current, amplitudes[0], amplitudes[-1])
    current = regulator.current(regulated)

    rate = oscillator.envelope_rate(core, regulator)
    start_rate = rate(START)
    startup = oscillator.time_between(rate, START, SETTLED * regulated)

    figures[f"tstart{megahertz}_ms"] = 1e3 * startup
    figures[f"v1_model{megahertz}_mv"] = 1e3 * regulated
    figures[f"i0_model{megahertz}_ua"] = 1e6 * current
    figures[f"i0_start{megahertz}_ua"] = 1e6 * regulator.start_current
    figures[f"rn_start{megahertz}"] = core.negative_resistance(regulator.start_current, START) / crystal.r_m
    figures[f"tau_start{megahertz}_us"] = 1e6 / start_rate

    # READY
    threshold = regulator.amplitude_at(ampok_current)
    figures[f"v1_ampok{megahertz}_mv"] = 1e3 * threshold
    if threshold < regulated:
        good = oscillator.time_between(rate, START, threshold)
        count = READY_CYCLES / crystal.frequency
        figures[f"ready{megahertz}_us"] = 1e6 * (good + count)
        figures[f"v1_ready{megahertz}_mv"] = 1e3 * oscillator.amplitude_after(rate, threshold, count, regulated)
    else:
        print(f"{megahertz} MHz: AMPOK rises at {1e3 * threshold:.4g} mV, above the regulated "
              f"{1e3 * regulated:.4g} mV, so READY never rises", file=sys.stderr)

    figures[f"pull{megahertz}_ppm"] = core.pulling_ppm(current, regulated)
    return regulated, current, figures


# BENCH

def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))
    supply = float(setting("SIGNOFF_VDD"))
    temperature = float(setting("SIGNOFF_TEMP"))
    text = Path(netlist).read_text()
    m1, m9 = decks.m1_devices(text), decks.m9_devices(text)

    # BLOCK SIMULATIONS
    # The longest runs go first, so that the short ones fill the gaps.
    paths = [write(folder, f"reg{megahertz}", decks.regulator_deck(megahertz, header, netlist, CRYSTAL_MODELS))
             for megahertz in reversed(RANGES)]
    paths += [write(folder, f"core{megahertz}", decks.core_deck(megahertz, header, netlist, CRYSTAL_MODELS, m9))
              for megahertz in RANGES]
    paths.append(write(folder, "m1", decks.transfer_deck(header, m1)))
    logs = {path.stem: log for path, log in zip(paths, simulate.run_all(paths, folder))}
    transfer = blocks.transfer(folder / "m1.txt")

    figures, predicted = {}, {}
    for megahertz in RANGES:
        crystal = oscillator.CRYSTALS[megahertz]
        core = blocks.core(crystal, logs[f"core{megahertz}"], transfer)
        data = simulate.table(folder / f"reg_{megahertz}.txt", ["time", "v(xi)", "i(vxo)", "v(ampok)"])
        regulator, ampok_current = blocks.regulator(data, crystal.frequency, supply)
        regulated, current, found = model(megahertz, core, regulator, ampok_current)
        figures |= found
        predicted[megahertz] = (core, regulated, current)
        datasheet_curves(folder, megahertz, core, regulator, regulated)

    # TRANSISTOR COMPARISON AND NOISE
    # Two runs of the amplitude loop on transistors at 6 percent either side of the model's
    # amplitude; the steady amplitude is where Re(Z) crosses -R_m between them. The short
    # noise runs of the core at the regulated I0 share the pool.
    runs = []
    for megahertz in reversed(RANGES):
        core, regulated, current = predicted[megahertz]
        for side, factor in (("low", 1 - COMPARISON_SPREAD), ("high", 1 + COMPARISON_SPREAD)):
            name = f"cmp{megahertz}_{side}"
            motional = core.motional_current(current, factor * regulated)
            deck = decks.comparison_deck(megahertz, header, netlist, CRYSTAL_MODELS, motional, name)
            runs.append((megahertz, name, motional, write(folder, name, deck)))
    noise_paths = []
    for megahertz in RANGES:
        branch = blocks.branch_current(logs[f"core{megahertz}"], predicted[megahertz][2])
        deck = decks.noise_deck(megahertz, header, netlist, CRYSTAL_MODELS, m9, branch)
        noise_paths.append(write(folder, f"noise{megahertz}", deck))
    done = simulate.run_all([path for *_, path in runs] + noise_paths, folder)
    noise_logs = dict(zip(RANGES, done[len(runs):]))

    for megahertz in RANGES:
        crystal = oscillator.CRYSTALS[megahertz]
        points = []
        for _, name, motional, _ in (run for run in runs if run[0] == megahertz):
            data = simulate.table(folder / f"{name}.txt", ["time", "v(xi)", "v(pa)", "v(pb)", "i(vi0)"])
            points.append(blocks.comparison(data, crystal.frequency, motional))
        amplitude, current = blocks.steady_amplitude(points, crystal.r_m)
        _, regulated, _ = predicted[megahertz]
        figures[f"v1_transistor{megahertz}_mv"] = 1e3 * amplitude
        figures[f"i0_transistor{megahertz}_ua"] = 1e6 * current
        figures[f"amp{megahertz}_err_pct"] = 100 * abs(regulated - amplitude) / amplitude

    # PHASE NOISE ESTIMATE
    # Leeson's form with the core's noise from .noise at the regulated I0, small signal.
    # The estimate leaves out the cyclostationary drain noise over the cycle, the
    # regulator's noise on VBP (the copy of M9 takes a noiseless branch current) and any
    # upconverted flicker noise, so its 1 kHz figure reads low.
    for megahertz in RANGES:
        crystal = oscillator.CRYSTALS[megahertz]
        core, regulated, current = predicted[megahertz]
        drain, pins = blocks.noise(noise_logs[megahertz], current)
        excess = oscillator.noise_excess(drain, core.transconductance(current, 0), temperature)
        factor = oscillator.noise_factor(pins, crystal.r_m, temperature)
        power = crystal.power(core.motional_current(current, regulated))
        figures[f"noise_excess{megahertz}_est"] = excess
        figures[f"noise_factor{megahertz}_est"] = factor
        figures[f"drive{megahertz}_uw"] = 1e6 * power
        for label, offset in OFFSETS.items():
            figures[f"pn{megahertz}_{label}_est_dbc"] = oscillator.leeson(
                offset, crystal.frequency, crystal.quality, factor, power, temperature)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


FAILURES = (simulate.SimulationError, oscillator.ModelError, decks.NetlistError, measure.MeasureError, OSError)

if __name__ == "__main__":
    try:
        main()
    except FAILURES as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
