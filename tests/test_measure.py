import numpy as np
import pytest

from zvs import measure
from zvs.measure import MeasureError


def test_crossings_tell_rising_from_falling_edges():
    time = np.linspace(0, 99e-9, 99001)
    clock = np.where((time % 25e-9) < 7.5e-9, 1.8, 0.0)
    rises = measure.crossings(time, clock, 0.9, "rise")
    falls = measure.crossings(time, clock, 0.9, "fall")
    assert rises == pytest.approx([25e-9, 50e-9, 75e-9], abs=2e-12)
    assert falls == pytest.approx([7.5e-9, 32.5e-9, 57.5e-9, 82.5e-9], abs=2e-12)
    with pytest.raises(MeasureError):
        measure.crossings(time, clock, 0.9, "up")


def test_window_mean_of_a_ramp_and_a_window_off_the_record():
    time = np.linspace(0, 10, 11)
    assert measure.window_mean(time, 2 * time, 2, 6) == pytest.approx(8.0)
    assert measure.held_values(time, 2 * time, [1, 3], 1, 2) == pytest.approx([5.0, 9.0])
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 8, 12)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 5, 5)


def test_hd3_of_a_known_third_harmonic():
    n = np.arange(64)
    phase = 2 * np.pi * 3 * n / 64
    samples = 80e-6 * np.sin(phase) + 80e-9 * np.sin(3 * phase + 0.4)
    assert measure.hd3_dbc(samples, 3) == pytest.approx(-60.0, abs=0.01)
    louder = 80e-6 * np.sin(phase) + 160e-9 * np.sin(3 * phase)
    assert measure.hd3_dbc(louder, 3) == pytest.approx(-53.98, abs=0.01)
    assert measure.hd3_dbc(-samples + 5e-6, 3) == pytest.approx(-60.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(samples, 11)


def test_folded_hd3_matches_the_plain_one_below_the_fold():
    cycles, samples = 48, 1024
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    held = np.sin(phase) + 1e-3 * np.sin(3 * phase + 0.4)
    assert measure.hd3_dbc(held, cycles, fold=True) == pytest.approx(-60.0, abs=1e-6)
    assert measure.hd3_dbc(held, cycles) == pytest.approx(-60.0, abs=1e-6)


def test_folded_hd3_above_the_fold():
    # 200 cycles: the third harmonic (600) folds to bin 424, which the plain reading refuses
    cycles, samples = 200, 1024
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    held = np.sin(phase) + 10 ** (-70 / 20) * np.sin(3 * phase) + 10 ** (-50 / 20) * np.sin(2 * phase)
    assert measure.hd3_dbc(held, cycles, fold=True) == pytest.approx(-70.0, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(held, cycles)
    # 256 cycles: the third harmonic lands on the fundamental
    with pytest.raises(MeasureError):
        measure.hd3_dbc(np.sin(2 * np.pi * 256 * np.arange(samples) / samples), 256, fold=True)


def test_endpoint_error_of_a_cubic():
    x = np.linspace(-1, 1, 2001)
    error = measure.endpoint_error(x, 3 * x + 0.01 * x**3)
    assert measure.worst(error) == pytest.approx(0.01 * 2 / (3 * np.sqrt(3)), rel=1e-4)
    assert error[1000] == pytest.approx(0.0, abs=1e-12)
    # the cubic bows the error positive below the middle
    assert error[500] > 0
    with pytest.raises(MeasureError):
        measure.endpoint_error([1, 1, 1], [1, 2, 3])
    with pytest.raises(MeasureError):
        measure.endpoint_error([1, 2], [1, 2])


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert measure.worst([1.0, -3.0, 2.0]) == 3.0
    assert measure.worst([-3.0, 1.0]) == 3.0
    assert measure.worst([1.0, -3.0]) == 3.0
    assert measure.worst([3.0, -1.0]) == 3.0
    with pytest.raises(MeasureError):
        measure.worst([])


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settling_of_an_exponential_step_in_both_directions(direction):
    tau = 1e-9
    time = np.linspace(0, 40e-9, 400001)
    start = 5e-9
    signal = np.where(time < start, -direction, direction * (1 - 2 * np.exp(-(time - start) / tau)))
    seconds, settled = measure.settling_time(time, signal, start, 30e-9, direction, 2e-3)
    assert settled
    assert seconds == pytest.approx(tau * np.log(1000), rel=1e-3)


def test_settling_not_reached_is_a_lower_bound():
    time = np.linspace(0, 20e-9, 2001)
    signal = 1 - np.exp(-time / 10e-9)
    seconds, settled = measure.settling_time(time, signal, 0, 12e-9, 1.0, 1e-3)
    assert not settled
    assert seconds == pytest.approx(12e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(time, signal, 0, 30e-9, 1.0, 1e-3)


def test_phase_margin_of_two_equal_poles():
    frequency = np.logspace(0, 9, 9001)
    pole = 1e5
    loop_gain = 10 / (1 + 1j * frequency / pole) ** 2
    margin, unity = measure.phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(180 - 2 * np.degrees(np.arctan(3)), abs=0.05)
    assert unity == pytest.approx(3 * pole, rel=1e-3)


def test_phase_margin_refuses_positive_feedback_and_low_gain():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -10 / (1 + 1j * frequency / 1e5) ** 2)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e5))
