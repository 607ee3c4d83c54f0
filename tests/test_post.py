import math

import numpy as np
import pytest

import measure
import post


def wake_data(range_rise=None, recharge=800e-9, sleep=10e-9):
    """Sleep with EN low for 6 us, then a clean 32 MHz clock after READY at 10 us."""
    t = np.arange(0, 20e-6, 1 / 32e6 / 50)
    en = np.where(t > 6e-6, 1.2, 0.0)
    ready = np.where(t > 10e-6, 1.2, 0.0)
    gate = 0.3 + np.where(t > 6e-6, 0.28, 0.0) * np.sin(2 * math.pi * 32e6 * t)
    clock = np.where((t > 10e-6) & (np.sin(2 * math.pi * 32e6 * t) > 0), 1.2, 0.0)
    current = np.full_like(t, -sleep)
    data = {"time": t, "v(xi)": gate, "v(clk)": clock, "v(ready)": ready,
            "v(vdd)": np.full_like(t, 1.2), "v(en)": en}
    if range_rise is not None:
        data["v(range)"] = np.where(t > range_rise, 1.2, 0.0)
        current = np.where(t > range_rise, -recharge, current)
    current = np.where(t > 6e-6, -50e-6, current)
    data["i(vdd)"] = current
    return data


def test_sleep_current_without_a_range_change():
    figures = post.wake(wake_data(), 32)
    assert figures["i_sleep_na"] == pytest.approx(10, rel=1e-3)


def test_sleep_current_stops_at_a_range_change():
    figures = post.wake(wake_data(range_rise=4e-6), 32)
    assert figures["i_sleep_na"] == pytest.approx(10, rel=1e-3)


def test_sleep_current_sign():
    figures = post.wake(wake_data(sleep=-10e-9), 32)
    assert figures["i_sleep_na"] == pytest.approx(-10, rel=1e-3)


def ready_data(ready_at=12e-6, wake_pulse=3e-6, ampok_at=4e-6):
    """Envelope rising from 200 to 220 mV over 16 us; AMPOK high from the wake to
    wake_pulse, again from ampok_at; READY at ready_at."""
    t = np.arange(0, 16e-6, 1 / 32e6 / 50)
    amplitude = 0.2 + 0.02 * t / 16e-6
    gate = 0.3 + amplitude * np.sin(2 * math.pi * 32e6 * t)
    ampok = np.where((t < wake_pulse) | (t > ampok_at), 1.2, 0.0)
    ampok[0] = 0.0
    ready = np.where(t > ready_at, 1.2, 0.0)
    return {"time": t, "v(xi)": gate, "v(ready)": ready, "v(xdut.ampok)": ampok,
            "v(vdd)": np.full_like(t, 1.2)}


def test_ready_reads_the_envelope_at_each_event():
    figures = post.ready(ready_data(), 32)
    assert figures["v1_ready_mv"] == pytest.approx(215, abs=0.3)
    assert figures["v1_ampok_mv"] == pytest.approx(205, abs=0.3)
    assert figures["v1_start_mv"] == pytest.approx(203.75, abs=0.3)
    assert figures["ready_us"] == pytest.approx(12, abs=0.01)
    assert figures["count_us"] == pytest.approx(8, abs=0.01)


def test_wake_skips_the_unknown_level_at_the_operating_point():
    data = wake_data()
    start = data["time"] < 0.5e-6
    data["v(ready)"][start] = 0.6 + 0.01 * data["time"][start] / 0.5e-6
    figures = post.wake(data, 32)
    assert figures["ready_us"] == pytest.approx(10, abs=0.01)
    assert figures["missed_edges"] == 0


def test_ready_skips_the_unknown_level_at_the_operating_point():
    data = ready_data()
    ready = data["v(ready)"]
    start = data["time"] < 0.5e-6
    ready[start] = 0.6 + 0.01 * data["time"][start] / 0.5e-6
    ready[(data["time"] >= 0.5e-6) & (data["time"] < 0.6e-6)] = 0.7
    figures = post.ready(data, 32)
    assert figures["ready_us"] == pytest.approx(12, abs=0.01)
    assert figures["v1_ready_mv"] == pytest.approx(215, abs=0.3)


def test_ready_with_ampok_before_the_first_cycle():
    data = ready_data(wake_pulse=0.01e-6, ampok_at=0.01e-6)
    figures = post.ready(data, 32)
    assert figures["ampok_before_first_cycle"] == 1
    assert "v1_ampok_mv" not in figures
    assert figures["v1_ready_mv"] == pytest.approx(215, abs=0.3)


@pytest.mark.parametrize("bench, make, signal", [
    (post.wake, wake_data, "v(ready)"),
    (post.wake, wake_data, "v(en)"),
    (post.ready, ready_data, "v(ready)"),
    (post.ready, ready_data, "v(xdut.ampok)"),
])
def test_event_that_never_comes_fails(bench, make, signal):
    data = make()
    data[signal] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        bench(data, 32)


def test_ready_without_the_ampok_vector_fails():
    data = ready_data()
    del data["v(xdut.ampok)"]
    with pytest.raises(measure.MeasureError):
        post.ready(data, 32)


def settle_data(leak=2e-9, junction=52e-15, stop=20.37e-6):
    """A settled 12 MHz swing on both pins; each pad's current is its junction's charging
    current plus a DC leak, and the run ends part way through a cycle."""
    t = np.arange(0, stop, 1 / 12e6 / 100)
    omega = 2 * math.pi * 12e6
    gate = 0.6 + 0.25 * np.sin(omega * t)
    drain = 0.6 - 0.13 * np.sin(omega * t)
    return {"time": t, "v(xi)": gate, "v(xo)": drain, "i(vdd)": np.full_like(t, -30e-6),
            "i(v.xpackage.vesdi)": junction * 0.25 * omega * np.cos(omega * t) + leak,
            "i(v.xpackage.vesdo)": -junction * 0.13 * omega * np.cos(omega * t)}


def test_settle_reads_the_pads_dc_current_apart_from_their_charging():
    figures = post.settle(settle_data(), 12)
    assert figures["pad_na"] == pytest.approx(2, rel=0.02)
    assert figures["pin_low_mv"] == pytest.approx(350, abs=0.5)
