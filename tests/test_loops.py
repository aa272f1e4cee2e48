import numpy as np
import pytest

from zvs import loops, post
from zvs.measure import MeasureError
from zvs.waveform import WaveformError

# the grid of the loops testbench, ac dec 30 1e5 1e10
DECK_GRID = np.logspace(5, 10, 151)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_answer(gain, first, second):
    """Unity-gain frequency and phase margin of two_pole, from the quadratic in f squared."""
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), unity


def band_pass(frequency, gain, low, high, rotation=0.0):
    s = 1j * frequency
    return gain * (s / low) / ((1 + s / low) * (1 + s / high)) * np.exp(1j * np.radians(rotation))


def band_pass_crossings(gain, low, high):
    """Rising and falling unity-gain frequencies of band_pass, from the quadratic in (f/low)^2."""
    r = (low / high) ** 2
    b = 1 + r - gain**2
    roots = np.sort(np.roots([r, b, 1]).real)
    return low * np.sqrt(roots)


def band_pass_phase(frequency, low, high, rotation):
    return 90 - np.degrees(np.arctan(frequency / low) + np.arctan(frequency / high)) + rotation


def injections(loop_gain, ratio=0.3):
    """Responses of one break of a loop with gain T split into an amplifier -A driving Ro into RL.

    With RL = 1 and Ro = ratio, T = A RL/(Ro + RL). One volt in series gives the driving and loaded
    ends, one ampere into the driving end gives the current back through the series source.
    """
    amplifier = loop_gain * (1 + ratio)
    load = 1 / (1 + amplifier + ratio)
    node = 1 / (1 + (1 + amplifier) / ratio)
    return load - 1, load, -node


def test_two_pole_margin_and_crossing_on_the_deck_grid():
    gain, first, second = 1e3, 1e5, 5e7
    loop_gain = two_pole(DECK_GRID, gain, first, second)
    margin, unity = loops.loop_margin(DECK_GRID, loop_gain)
    expected_margin, expected_unity = two_pole_answer(gain, first, second)
    # about 39 degrees at 63 MHz; twice the frequency would give about 22 degrees
    assert 38 < expected_margin < 40
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=2e-3)


def test_two_pole_margin_is_not_the_negated_phase():
    loop_gain = two_pole(DECK_GRID, 1e3, 1e5, 5e7)
    # the conjugate has the same magnitude and the opposite phase
    margin, _ = loops.loop_margin(DECK_GRID, np.conj(loop_gain))
    assert margin == pytest.approx(-two_pole_answer(1e3, 1e5, 5e7)[0], abs=0.05)


def test_last_falling_crossing_is_judged():
    # a resonance lifts |T| back above one after the first crossing
    frequency = np.logspace(3, 10, 701)
    s = 1j * frequency
    loop_gain = 1e3 / (1 + s / 1e3) * (1 + 2 * (s / 1e8) ** 2 / (1 + 0.02 * s / 1e8 + (s / 1e8) ** 2))
    magnitude = np.abs(loop_gain)
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    assert len(falls) == 2
    _, unity = loops.loop_margin(frequency, loop_gain)
    assert unity > frequency[falls[-1]]


@pytest.mark.parametrize("rotation", [30.0, -30.0])
def test_band_pass_loop_keeps_the_smaller_of_its_two_crossings(rotation):
    frequency = np.logspace(3, 11, 241)
    gain, low, high = 10.0, 1e6, 1e8
    rise, fall = band_pass_crossings(gain, low, high)
    rising_margin = 180 - abs(band_pass_phase(rise, low, high, rotation))
    falling_margin = 180 + band_pass_phase(fall, low, high, rotation)
    # with +30 degrees the rising crossing sets the margin, with -30 the falling one
    assert (rising_margin < falling_margin) == (rotation > 0)
    assert abs(rising_margin - falling_margin) > 40
    margin, unity = loops.loop_margin(frequency, band_pass(frequency, gain, low, high, rotation))
    assert margin == pytest.approx(min(rising_margin, falling_margin), abs=0.05)
    assert unity == pytest.approx(rise if rotation > 0 else fall, rel=2e-3)


@pytest.mark.parametrize(
    "degrees, wrapped",
    [(413.58, 53.58), (180.0, 180.0), (-180.0, 180.0), (-190.0, 170.0), (540.0, 180.0), (-45.0, -45.0)],
)
def test_wrap_into_the_half_open_interval(degrees, wrapped):
    assert loops.wrap(degrees) == pytest.approx(wrapped, abs=1e-9)


def test_loop_that_starts_above_180_degrees_is_wrapped():
    # positive feedback at low frequency: the phase starts at 180 degrees and the margin is negative
    loop_gain = -two_pole(DECK_GRID, 1e3, 1e5, 5e7)
    margin, _ = loops.loop_margin(DECK_GRID, loop_gain)
    assert margin == pytest.approx(two_pole_answer(1e3, 1e5, 5e7)[0] - 180, abs=0.05)


@pytest.mark.parametrize(
    "loop_gain",
    [
        0.5 / (1 + 1j * DECK_GRID / 1e5),
        np.full(DECK_GRID.shape, 10.0 + 0j),
        0.5 * (1j * DECK_GRID / 1e6) / (1 + 1j * DECK_GRID / 1e6),
    ],
    ids=["below one", "above one", "band-pass below one"],
)
def test_loop_that_never_crosses_one_fails(loop_gain):
    with pytest.raises(MeasureError):
        loops.loop_margin(DECK_GRID, loop_gain)


def test_margin_refuses_bad_vectors():
    loop_gain = two_pole(DECK_GRID, 1e3, 1e5, 5e7)
    with pytest.raises(MeasureError):
        loops.loop_margin(DECK_GRID[::-1], loop_gain)
    with pytest.raises(MeasureError):
        loops.loop_margin(DECK_GRID[:-1], loop_gain)
    broken = loop_gain.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        loops.loop_margin(DECK_GRID, broken)


def test_middlebrook_combination_of_a_bilateral_break():
    frequency = np.logspace(5, 10, 51)
    amplifier = two_pole(frequency, 200.0, 1e6, 3e8)
    ratio = 0.5
    loop_gain = amplifier / (1 + ratio)
    tv = amplifier + ratio
    ti = (1 + amplifier) / ratio
    assert loops.middlebrook(tv, ti) == pytest.approx(loop_gain, rel=1e-12)
    # either ratio alone is far from T where the loop gain is small
    assert abs(tv[-1] / loop_gain[-1] - 1) > 0.5
    assert abs(ti[-1] / loop_gain[-1] - 1) > 0.5


def test_double_injection_recovers_the_loop_gain_from_the_responses():
    frequency = np.logspace(5, 10, 51)
    loop_gain = two_pole(frequency, 1e3, 1e5, 5e7)
    drive, load, series = injections(loop_gain)
    assert loops.double_injection(drive, load, series) == pytest.approx(loop_gain, rel=1e-9)
    # half the injected current, as if a two-sided break were read with half weights, is wrong
    assert abs(loops.double_injection(drive, load, 0.5 * series)[0] / loop_gain[0] - 1) > 0.01


def test_double_injection_refuses_a_dead_break():
    drive, load, series = injections(np.full(5, 10.0 + 0j))
    with pytest.raises(MeasureError):
        loops.double_injection(drive, np.zeros(5), series)
    with pytest.raises(MeasureError):
        loops.double_injection(drive, load, np.zeros(5))


def test_worst_in_either_order():
    assert loops.worst({"high": 61.0, "low": 52.5}) == 52.5
    assert loops.worst({"low": 52.5, "high": 61.0}) == 52.5
    with pytest.raises(MeasureError):
        loops.worst({})


def write_break(folder, stem, loop_gain, frequency=DECK_GRID):
    columns = [frequency]
    for value in injections(loop_gain):
        columns += [value.real, value.imag]
    header = "frequency " + " ".join(loops.COLUMNS)
    np.savetxt(folder / f"loops_{stem}.dat", np.column_stack(columns), header=header, comments="")


def write_run(folder, second=None):
    """Every record of the deck, each a two-pole loop whose margin is set by its second pole."""
    second = second or {}
    for stem, _, _ in loops.records():
        write_break(folder, stem, two_pole(DECK_GRID, 1e3, 1e5, second.get(stem, 3e8)))


def test_figures_of_a_run_take_the_worst_break(tmp_path):
    # a lower second pole on one break of OTA-A lowers its margin, wherever it falls
    low, high = two_pole_answer(1e3, 1e5, 5e7)[0], two_pole_answer(1e3, 1e5, 3e8)[0]
    for worse in ("gp_sample_high", "cmp_hold_low"):
        write_run(tmp_path, {worse: 5e7})
        figures = loops.from_folder(tmp_path)
        assert set(loops.FIGURES) <= set(figures)
        assert figures["pm_ota_a_deg"] == pytest.approx(low, abs=0.05)
        for figure in loops.FIGURES:
            if figure != "pm_ota_a_deg":
                assert figures[figure] == pytest.approx(high, abs=0.05)
    assert figures["pm_a_hold_hold_low_deg"] == pytest.approx(low, abs=0.05)
    assert figures["pm_a_memory_high_deg"] == pytest.approx(high, abs=0.05)


def test_post_prints_the_nine_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "loops"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for figure in loops.FIGURES:
        assert float(printed[figure]) == pytest.approx(two_pole_answer(1e3, 1e5, 3e8)[0], abs=0.05)


def test_run_with_a_missing_record_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "loops_vgx_hold_low.dat").unlink()
    with pytest.raises(WaveformError):
        loops.from_folder(tmp_path)


@pytest.mark.parametrize("damage", ["garbled", "not finite", "short row", "no column"])
def test_run_with_a_damaged_record_fails(tmp_path, damage):
    write_run(tmp_path)
    path = tmp_path / "loops_rgp_sample_low.dat"
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[20] = lines[20].replace("e", "x", 1)
    elif damage == "not finite":
        fields = lines[20].split()
        fields[3] = "inf"
        lines[20] = " ".join(fields)
    elif damage == "short row":
        lines[20] = " ".join(lines[20].split()[:-1])
    else:
        lines[0] = lines[0].replace("series_im", "series_imag")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        loops.from_folder(tmp_path)


def test_run_with_a_loop_that_never_crosses_fails(tmp_path):
    write_run(tmp_path)
    write_break(tmp_path, "cmsb_hold_high", 0.5 / (1 + 1j * DECK_GRID / 1e5))
    with pytest.raises(MeasureError, match="cmsb_hold_high"):
        loops.from_folder(tmp_path)


def test_record_with_falling_frequency_fails(tmp_path):
    write_break(tmp_path, "otam", two_pole(DECK_GRID, 1e3, 1e5, 5e7), frequency=DECK_GRID[::-1].copy())
    with pytest.raises((MeasureError, WaveformError)):
        loops.read_break(tmp_path / "loops_otam.dat")
