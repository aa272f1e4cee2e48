import numpy as np
import pytest

from zvs import post
from zvs.measure import MeasureError
from zvs.waveform import WaveformError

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


def step_record(tau_rise, tau_fall, kprime_tau=0.3e-9, kprime_sign=1.0):
    """A rising step at the start of a sample phase and a falling one four periods later, each an exponential."""
    time = np.arange(0, 10 * PERIOD, 5e-12)
    phi1, _ = phases(time)
    rise, fall = 1e-9 + PERIOD, 1e-9 + 5 * PERIOD
    differential = np.where(time < rise, -160e-6, 160e-6 - 320e-6 * np.exp(-(time - rise) / tau_rise))
    falling = -160e-6 + 320e-6 * np.exp(-(time - fall) / tau_fall)
    differential = np.where(time < fall, differential, falling)
    idiff = np.where((time >= rise) & (time < fall), 80e-6, -80e-6)
    # the K' shares step by 53.3 uA in difference
    kprime = np.where(time < rise, -26.67e-6, 26.67e-6 - 53.33e-6 * np.exp(-(time - rise) / kprime_tau))
    kprime = np.where(time < fall, kprime, -26.67e-6 + 53.33e-6 * np.exp(-(time - fall) / kprime_tau))
    kprime = kprime_sign * kprime
    return {"time": time, "phi1": phi1, "idiff": idiff,
            "ioutp": 100e-6 + differential / 2, "ioutn": 100e-6 - differential / 2,
            "kp": 33.3e-6 + kprime / 2, "kn": 33.3e-6 - kprime / 2}


def test_step_settling_of_an_exponential_track():
    figures = post.figures_step(step_record(1e-9, 1e-9), VDD)
    assert figures["settling_ns"] == pytest.approx(np.log(320 / 0.32), rel=2e-3)
    assert figures["settling_rise_ns"] == pytest.approx(np.log(320 / 0.32), rel=2e-3)
    assert figures["settling_fall_ns"] == pytest.approx(np.log(320 / 0.32), rel=2e-3)
    assert figures["kprime_settling_ns"] == pytest.approx(0.3 * np.log(1e3), rel=2e-3)


def test_step_settling_is_the_worse_step_in_either_order():
    slow = 1.4 * np.log(320 / 0.32)
    fast = 0.7 * np.log(320 / 0.32)
    figures = post.figures_step(step_record(1.4e-9, 0.7e-9), VDD)
    assert figures["settling_ns"] == pytest.approx(slow, rel=2e-3)
    assert figures["settling_rise_ns"] == pytest.approx(slow, rel=2e-3)
    assert figures["settling_fall_ns"] == pytest.approx(fast, rel=2e-3)
    figures = post.figures_step(step_record(0.7e-9, 1.4e-9), VDD)
    assert figures["settling_ns"] == pytest.approx(slow, rel=2e-3)
    assert figures["settling_rise_ns"] == pytest.approx(fast, rel=2e-3)
    assert figures["settling_fall_ns"] == pytest.approx(slow, rel=2e-3)


def test_step_kprime_settling_catches_a_slow_input_and_a_dead_split():
    figures = post.figures_step(step_record(1e-9, 1e-9, kprime_tau=0.6e-9), VDD)
    assert figures["kprime_settling_ns"] == pytest.approx(0.6 * np.log(1e3), rel=2e-3)
    # the K' difference falling instead of rising settles in the same time
    figures = post.figures_step(step_record(1e-9, 1e-9, kprime_tau=0.6e-9, kprime_sign=-1.0), VDD)
    assert figures["kprime_settling_ns"] == pytest.approx(0.6 * np.log(1e3), rel=2e-3)
    table = step_record(1e-9, 1e-9)
    time = table["time"]
    with pytest.raises(MeasureError):
        post.figures_step(dict(table, kp=np.zeros_like(time), kn=np.zeros_like(time)), VDD)
    with pytest.raises(KeyError):
        post.figures_step({key: value for key, value in table.items() if key != "kp"}, VDD)


def test_step_fails_without_the_falling_step_or_with_a_short_record():
    table = step_record(1e-9, 1e-9)
    time = table["time"]
    rising_only = dict(table, idiff=np.where(time < 1e-9 + PERIOD, -80e-6, 80e-6))
    with pytest.raises(MeasureError):
        post.figures_step(rising_only, VDD)
    short = {key: value[time < 7 * PERIOD] for key, value in table.items()}
    with pytest.raises(MeasureError):
        post.figures_step(short, VDD)
    # the falling step too soon after the rising one to read the rising step's final value
    early = dict(table, idiff=np.where((time >= 1e-9 + PERIOD) & (time < 1e-9 + 3 * PERIOD), 80e-6, -80e-6))
    with pytest.raises(MeasureError):
        post.figures_step(early, VDD)


def droop_record(droop, held=160e-6):
    """Four samples, then a hold read through the strobe; the output moves by droop after the first window."""
    time = np.arange(0, 4 * PERIOD + 66 * PERIOD, 0.1e-9)
    phi1, _ = phases(time)
    taken = 1e-9 + 12e-9 + 3 * PERIOD
    phi1[time > taken + 1e-9] = 0.0
    strobe_end = taken + 64 * PERIOD
    strobe = np.where((time > strobe_end - 4 * PERIOD) & (time < strobe_end), VDD, 0.0)
    differential = np.where(time > taken + 20e-9, held + droop, held)
    return {"time": time, "phi1": phi1, "strobe": strobe,
            "itest": 100e-6 + differential / 2, "ioutn": 100e-6 - differential / 2}


def test_droop_offset_of_a_known_droop():
    records = {"droop_pos": droop_record(1.5e-6), "droop_neg": droop_record(1.5e-6)}
    assert post.figures_droop_offset(records, VDD)["droop_offset_ua"] == pytest.approx(1.5, abs=1e-3)


def test_droop_offset_takes_the_worse_polarity_in_either_order():
    small, large = droop_record(0.4e-6), droop_record(-2.5e-6)
    for records in ({"droop_pos": small, "droop_neg": large}, {"droop_pos": large, "droop_neg": small}):
        assert post.figures_droop_offset(records, VDD)["droop_offset_ua"] == pytest.approx(2.5, abs=1e-3)


def test_droop_offset_fails_on_a_missing_record(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        post.figures_droop_offset({"droop_pos": droop_record(1e-6)}, VDD)
    table = droop_record(1e-6)
    columns = ["time", "strobe", "itest", "ioutn", "phi1"]
    rows = np.column_stack([table[name] for name in columns])
    np.savetxt(tmp_path / "droop_pos.dat", rows, header=" ".join(columns), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(WaveformError):
        post.main(["post", "droop_offset"])


def startup_record(settle_low, settle_high):
    """Supply ramps to 90 percent at 0.9 us for the low copy; the high copy is powered from the start."""
    time = np.arange(0, 2.5e-6, 0.1e-9)
    phi1, _ = phases(time)
    supply = np.minimum(1.0, time / 1e-6) * VDD
    table = {"time": time, "vdd": supply, "vdd_high": np.full_like(time, VDD),
             "phi1_low": phi1, "phi1_high": phi1}
    for copy, ready, settle in (("low", 0.9e-6, settle_low), ("high", 0.0, settle_high)):
        differential = np.where(time < ready + settle, 20e-6, 160e-6)
        table[f"{copy}_p"] = 100e-6 + differential / 2
        table[f"{copy}_n"] = 100e-6 - differential / 2
    return table


def test_startup_reports_the_slower_copy_in_either_order():
    # the held output reaches its final value at the first sampling instant after ready + settle
    first = post.figures_startup(startup_record(0.30e-6, 0.10e-6), VDD)["startup_us"]
    second = post.figures_startup(startup_record(0.10e-6, 0.30e-6), VDD)["startup_us"]
    assert 0.30 <= first <= 0.33
    assert 0.30 <= second <= 0.33


def test_startup_fails_when_the_output_never_settles():
    table = startup_record(0.1e-6, 0.1e-6)
    # a drift of 2 uA a period never comes within 1 uA of the last held value
    table["high_p"] = table["high_p"] + 80.0 * table["time"]
    with pytest.raises(MeasureError):
        post.figures_startup(table, VDD)


def test_offset_is_the_signed_mean_of_the_last_held_samples():
    levels = [0.0] * 12
    error = [5e-6] * 8 + [1e-6, 2e-6, -1e-6, -2.5e-6]
    table = channel_record(levels, error, settle=150e-9)
    # the record holds its last sample for two more instants, so the last four read -1, -2.5, -2.5, -2.5 uA
    assert post.figures_offset(table, VDD)["offset_ua"] == pytest.approx(-2.125, abs=1e-3)
