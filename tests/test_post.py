import numpy as np
import pytest

from zvs import post
from zvs.measure import MeasureError

VDD = 1.8
PERIOD = 25e-9


def phases(time, width=12e-9, gap=0.8e-9, start=1e-9):
    offset = (time - start) % PERIOD
    phi1 = np.where((time >= start) & (offset < width), VDD, 0.0)
    phi2 = np.where((offset > width + gap) & (offset < PERIOD - gap), VDD, 0.0)
    return phi1, phi2


def channel_record(levels, held_error, settle=0.0):
    """Held output equals the level sampled at each phi1 fall plus a known error."""
    time = np.arange(0, (len(levels) + 2) * PERIOD + settle, 10e-12)
    phi1, phi2 = phases(time)
    falls = 1e-9 + 12e-9 + settle + PERIOD * np.arange(len(levels))
    # the input changes 6 ns after each sampling instant
    idiff = np.full_like(time, levels[0])
    for k in range(1, len(levels)):
        idiff[time >= falls[k - 1] + 6e-9] = levels[k]
    output = np.zeros_like(time)
    for k, fall in enumerate(falls):
        output[time >= fall] = levels[k] + held_error[k]
    table = {
        "time": time, "phi1": phi1, "phi2": phi2, "idiff": idiff,
        "ioutp": 100e-6 + output / 2, "ioutn": 100e-6 - output / 2,
        "vg": np.full_like(time, 0.55), "xp": np.full_like(time, 0.553),
        "xn": np.full_like(time, 0.55), "ap": np.full_like(time, 0.548), "an": np.full_like(time, 0.55),
    }
    return table


def test_function_reads_back_each_level_at_the_falling_edge(monkeypatch):
    monkeypatch.setenv("ZVS_SETTLE", "0")
    levels = [80e-6, -80e-6, 40e-6, -40e-6, 0.0, 60e-6, -60e-6, 20e-6]
    error = [0.1e-6, -0.3e-6, 0.2e-6, 1.2e-6, 0.0, -0.5e-6, 0.1e-6, 0.4e-6]
    figures = post.figures_function(channel_record(levels, error), VDD)
    assert figures["held_error_ua"] == pytest.approx(1.2, abs=1e-3)
    assert figures["zvs_offset_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["phi1_width_ns"] == pytest.approx(12.0, abs=0.02)
    assert figures["phase_gap_ns"] == pytest.approx(0.8, abs=0.02)


def test_function_worst_error_in_either_order(monkeypatch):
    monkeypatch.setenv("ZVS_SETTLE", "0")
    levels = [80e-6, -80e-6] * 4
    first = [-2e-6, 1e-6] + [0.0] * 6
    second = [1e-6, -2e-6] + [0.0] * 6
    assert post.figures_function(channel_record(levels, first), VDD)["held_error_ua"] == pytest.approx(2.0, abs=1e-3)
    assert post.figures_function(channel_record(levels, second), VDD)["held_error_ua"] == pytest.approx(2.0, abs=1e-3)


def test_function_fails_on_a_short_record(monkeypatch):
    monkeypatch.setenv("ZVS_SETTLE", "0")
    table = channel_record([80e-6, -80e-6, 0.0], [0.0] * 3)
    with pytest.raises(MeasureError):
        post.figures_function(table, VDD)


def test_hd3_of_a_held_sine_with_a_known_third(monkeypatch):
    monkeypatch.setenv("ZVS_SETTLE", "0")
    n = np.arange(66)
    phase = 2 * np.pi * 3 * n / 64
    levels = 80e-6 * np.sin(phase)
    error = 0.08e-6 * np.sin(3 * phase)
    figures = post.figures_hd3(channel_record(levels, error), VDD)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.1)


def test_ramp_linearity_of_a_bowed_ramp(monkeypatch):
    monkeypatch.setenv("ZVS_SETTLE", "0")
    levels = np.linspace(-80e-6, 80e-6, 66)
    bow = 0.5e-6 * (1 - (levels / 80e-6) ** 2)
    figures = post.figures_ramp(channel_record(levels, bow), VDD)
    # the end points of the first 64 samples sit slightly inside the bow's zeros
    expected = post.measure.worst(post.measure.endpoint_error(levels[:64], levels[:64] + bow[:64]))
    assert figures["linearity_ua"] == pytest.approx(1e6 * expected, abs=1e-3)
    assert 0.45 < figures["linearity_ua"] < 0.5


def test_step_settling_of_an_exponential_track(monkeypatch):
    time = np.arange(0, 8 * PERIOD, 5e-12)
    phi1, _ = phases(time)
    tau = 1e-9
    start = 1e-9 + PERIOD
    differential = np.where(time < start, -160e-6, 160e-6 - 320e-6 * np.exp(-(time - start) / tau))
    idiff = np.where(time < start, -80e-6, 80e-6)
    table = {"time": time, "phi1": phi1, "idiff": idiff,
             "ioutp": 100e-6 + differential / 2, "ioutn": 100e-6 - differential / 2}
    figures = post.figures_step(table, VDD)
    assert figures["settling_ns"] == pytest.approx(np.log(320 / 0.32), rel=2e-3)
