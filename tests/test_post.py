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


def test_wake_without_ready_fails():
    data = wake_data()
    data["v(ready)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        post.wake(data, 32)


def test_wake_without_enable_fails():
    data = wake_data()
    data["v(en)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        post.wake(data, 32)
