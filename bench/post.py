"""Figures of the xosc benches from the waveforms that their decks write into SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

MOTIONAL = {
    12: measure.motional_hz(1 / ((2 * np.pi * 12e6) ** 2 * 10e-15), 10e-15),
    32: measure.motional_hz(1 / ((2 * np.pi * 32e6) ** 2 * 5e-15), 5e-15),
}


def wave(folder, name="wave.txt"):
    return measure.load(Path(folder) / name)


def column(data, name):
    if name not in data:
        raise measure.MeasureError(f"no vector {name} in the waveform (have {', '.join(data)})")
    return data[name]


def last_cycles(time, cycles, frequency):
    return time >= time[-1] - cycles / frequency


def whole_cycle_mean(time, values, start, stop):
    """Mean of values from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points)) / (stop - start)


# BENCHES

def settle(data, megahertz):
    time = column(data, "time")
    gate = column(data, "v(xi)")
    centres, amplitudes = measure.envelope(time, gate)
    supply = column(data, "i(vdd)")
    tail = last_cycles(time, 50, megahertz * 1e6)
    span = time[tail][-1] - time[tail][0]
    # The diodes' current is mostly the charging of their junctions, so it is averaged over
    # whole cycles between rising crossings of XI, where that charge comes back to itself.
    edges = measure.crossings(time[tail], gate[tail], float(np.mean(gate[tail])))
    if len(edges) < 40:
        raise measure.MeasureError(f"only {len(edges)} rising crossings of XI in the last 50 cycles")
    pads = [whole_cycle_mean(time, column(data, f"i(v.xpackage.{name})"), edges[0], edges[-1])
            for name in ("vesdi", "vesdo")]
    drain = column(data, "v(xo)")
    return {
        "v1_mv": 1e3 * measure.final_value(centres, amplitudes),
        "settle_pct": measure.settle_pct(centres, amplitudes),
        "idd_ua": -1e6 * float(np.trapezoid(supply[tail], time[tail]) / span),
        "pad_na": 1e9 * float(max(abs(current) for current in pads)),
        "pin_low_mv": 1e3 * float(min(np.min(gate[tail]), np.min(drain[tail]))),
    }


def clock(data, megahertz, fast):
    """Duty and frequency over the last half of the full-Q run, and its amplitude against
    the regulated amplitude that the fast crystal reached first."""
    time = column(data, "time")
    output = column(data, "v(clk)")
    gate = column(data, "v(xi)")
    supply = float(np.max(column(data, "v(vdd)")))
    window = time >= 0.5 * time[-1]
    found = measure.frequency(time[window], output[window], 0.5 * supply)
    lag = measure.trapezoidal_ppm(time[window], found)
    centres, amplitudes = measure.envelope(time[window], gate[window])
    fast_centres, fast_amplitudes = measure.envelope(column(fast, "time"), column(fast, "v(xi)"))
    regulated = measure.final_value(fast_centres, fast_amplitudes)
    return {
        "duty_pct": measure.duty_pct(time[window], output[window], 0.5 * supply),
        "pull_ppm": measure.pull_ppm(found, MOTIONAL[megahertz]) + lag,
        "trap_ppm": lag,
        "v1_mv": 1e3 * float(np.mean(amplitudes)),
        "v1_reg_mv": 1e3 * regulated,
        "v1_dev_pct": 100.0 * float(np.max(np.abs(amplitudes - regulated))) / regulated,
    }


def start(data, megahertz):
    time = column(data, "time")
    gate = column(data, "v(xi)")
    supply = float(np.max(column(data, "v(vdd)")))
    range_q = column(data, "v(xdut.range_q)")
    centres, amplitudes = measure.envelope(time, gate)
    return {
        "v1_mv": 1e3 * measure.envelope_minimum(centres, amplitudes),
        "range_q": float(range_q[-1] > 0.5 * supply),
    }


def ready_rises(time, data, supply):
    """READY's rising edges. READY reads VDD/2 (unknown) at the operating point, so an edge
    counts only from below a fifth of the supply and is timed at four fifths."""
    return measure.rising_edges(time, column(data, "v(ready)"), 0.2 * supply, 0.8 * supply)


def wake(data, megahertz):
    time = column(data, "time")
    supply = float(np.max(column(data, "v(vdd)")))
    gate = column(data, "v(xi)")
    output = column(data, "v(clk)")
    ready = ready_rises(time, data, supply)
    if len(ready) == 0:
        raise measure.MeasureError("READY never rose")
    centres, amplitudes = measure.envelope(time, gate)
    at_ready = float(np.interp(ready[0], centres, amplitudes))
    level = float(np.mean(gate[time > ready[0]]))
    enable = measure.crossings(time, column(data, "v(en)"), 0.5 * supply)
    if len(enable) == 0:
        raise measure.MeasureError("EN never rose")
    # Sleep current: from a quarter of the way into the sleep to its end, or to a change of
    # RANGE in sleep if one comes first, since the bottom plates then recharge.
    end = enable[0]
    if "v(range)" in data:
        changed = measure.crossings(time, data["v(range)"], 0.5 * supply)
        changed = changed[changed < end]
        if len(changed):
            end = changed[0]
    asleep = (time > 0.25 * end) & (time < end)
    if np.count_nonzero(asleep) < 2:
        raise measure.MeasureError("no sleep before EN rises")
    current = column(data, "i(vdd)")
    sleep = -float(np.trapezoid(current[asleep], time[asleep]) / (time[asleep][-1] - time[asleep][0]))
    return {
        "missed_edges": measure.missed_edges(time, output, gate, ready[0], 0.3 * supply, 0.7 * supply, level),
        "v1_ready_mv": 1e3 * at_ready,
        "ready_us": 1e6 * float(ready[0]),
        "i_sleep_na": 1e9 * sleep,
    }


def ready(data, megahertz):
    """Gate amplitude when READY rises, the full-Q crystal started below the AMPOK threshold.

    AMPOK is high for a few microseconds after the wake, while the regulator's branch
    current is still zero, so the threshold is the last rise of AMPOK before READY and the
    start is read where that first pulse ends. READY's edge is taken by ready_rises.
    """
    time = column(data, "time")
    supply = float(np.max(column(data, "v(vdd)")))
    rises = ready_rises(time, data, supply)
    if len(rises) == 0:
        raise measure.MeasureError("READY never rose")
    good = column(data, "v(xdut.ampok)")
    good_rises = measure.crossings(time, good, 0.5 * supply)
    good_rises = good_rises[good_rises < rises[0]]
    if len(good_rises) == 0:
        raise measure.MeasureError("AMPOK did not rise before READY")
    falls = measure.crossings(time, good, 0.5 * supply, rising=False)
    falls = falls[falls < good_rises[-1]]
    awake = falls[0] if len(falls) else time[0]
    centres, amplitudes = measure.envelope(time, column(data, "v(xi)"))
    figures = {
        "v1_ready_mv": 1e3 * measure.envelope_at(centres, amplitudes, rises[0]),
        "v1_start_mv": 1e3 * measure.envelope_at(centres, amplitudes, max(awake, centres[0])),
        "ready_us": 1e6 * float(rises[0]),
        "count_us": 1e6 * float(rises[0] - good_rises[-1]),
    }
    # Where the kick lies above the threshold, AMPOK rises before the first whole cycle and
    # gives no reading of the threshold; that is printed instead.
    if good_rises[-1] >= centres[0]:
        figures["v1_ampok_mv"] = 1e3 * measure.envelope_at(centres, amplitudes, good_rises[-1])
    else:
        figures["ampok_before_first_cycle"] = 1.0
    return figures


BENCHES = {"settle": settle, "clock": clock, "start": start, "wake": wake, "ready": ready}
MORE_WAVES = {"clock": ["wave_fast.txt"]}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("megahertz", type=int, choices=sorted(MOTIONAL))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    more = [wave(args.folder, name) for name in MORE_WAVES.get(args.bench, [])]
    figures = BENCHES[args.bench](wave(args.folder), args.megahertz, *more)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
