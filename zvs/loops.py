from pathlib import Path

import numpy as np

from zvs.measure import MeasureError
from zvs.waveform import read_table

COLUMNS = ["drive_re", "drive_im", "load_re", "load_im", "series_re", "series_im"]

SAMPLE_BREAKS = ("gp", "gn", "cmp", "cmn", "cmsa", "cmsb", "rgp", "rgn", "vgx")
HOLD_BREAKS = ("cmp", "cmn", "cmsa", "cmsb", "rgp", "rgn", "vgx")
SHARES = ("high", "low")

# figure of each break, and the name under which its own margin is printed
BREAKS = {
    "gp": ("pm_ota_a_deg", "a_memory"),
    "gn": ("pm_ota_b_deg", "b_memory"),
    "cmp": ("pm_ota_a_deg", "a_hold_{phase}"),
    "cmn": ("pm_ota_b_deg", "b_hold_{phase}"),
    "cmsa": ("pm_ota_a_cm_deg", "a_cm_{phase}"),
    "cmsb": ("pm_ota_b_cm_deg", "b_cm_{phase}"),
    "rgp": ("pm_regulator_p_deg", "reg_p_{phase}"),
    "rgn": ("pm_regulator_n_deg", "reg_n_{phase}"),
    "vgx": ("pm_vgx_deg", "vgx_{phase}"),
}

FIGURES = ("pm_otam_deg", "pm_otam_cm_deg", "pm_ota_a_deg", "pm_ota_a_cm_deg", "pm_ota_b_deg",
           "pm_ota_b_cm_deg", "pm_regulator_p_deg", "pm_regulator_n_deg", "pm_vgx_deg")


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios, T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    tv = np.asarray(tv, complex)
    ti = np.asarray(ti, complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain is not finite")
    return loop_gain


def double_injection(drive, load, series):
    """Loop gain from one unit of voltage and then of current injected at a break.

    drive and load are the voltages at the driving and loaded ends with the series source
    excited; series is the current through that source with the shunt source excited.
    """
    drive, load, series = (np.asarray(value, complex) for value in (drive, load, series))
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -drive / load
        ti = (1 + series) / -series
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("an injection ratio is not finite")
    return middlebrook(tv, ti)


def wrap(degrees):
    """Phase in (-180, 180]."""
    wrapped = (degrees + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def loop_margin(frequency, loop_gain):
    """Phase margin of a loop gain T, closed loop 1/(1+T), and the frequency that sets it.

    The margin is 180 degrees plus the phase of T where |T| last falls through one, wrapped into
    (-180, 180]. Where |T| starts below one it also rises through one, and there the margin is
    180 degrees less the magnitude of the wrapped phase; the smaller of the two is returned.
    Crossings are interpolated linearly in frequency and the phase is unwrapped from the lowest
    frequency, as ngspice's meas and cph do.

    measure.phase_margin keeps the first falling crossing, interpolates in log frequency and
    refuses a loop that starts below one. The Cm loops in phi1 start near -60 dB and rise through
    one, so the channel's loops are judged here and not there.
    """
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or len(frequency) < 2:
        raise MeasureError("frequency and loop gain must be paired vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise MeasureError("frequency or loop gain is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not rise")
    if np.any(loop_gain == 0):
        raise MeasureError("loop gain is zero")
    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    def crossing(index):
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        return (frequency[index] + fraction * (frequency[index + 1] - frequency[index]),
                phase[index] + fraction * (phase[index + 1] - phase[index]))

    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasureError("loop gain never falls through one")
    at, crossing_phase = crossing(falls[-1])
    margin = wrap(180.0 + crossing_phase)
    if gain_db[0] < 0:
        rises = np.nonzero((gain_db[:-1] < 0) & (gain_db[1:] >= 0))[0]
        rise_at, rise_phase = crossing(rises[0])
        if 180.0 - abs(wrap(rise_phase)) < margin:
            margin, at = 180.0 - abs(wrap(rise_phase)), rise_at
    return float(margin), float(at)


def worst(margins):
    """Smallest margin of a mapping of conditions to margins."""
    if not margins:
        raise MeasureError("no margin to judge")
    return float(min(margins.values()))


def read_break(path):
    """Frequency and the three complex responses of one break, from the deck's wrdata file."""
    table = read_table(path, COLUMNS)
    if np.any(np.diff(table["time"]) <= 0) or table["time"][0] <= 0:
        raise MeasureError(f"{path}: frequency does not rise from above zero")
    parts = [table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("drive", "load", "series")]
    return (table["time"], *parts)


def records():
    """Every record the deck writes, as (file stem, figure, printed name)."""
    listed = [("otam", "pm_otam_deg", None), ("otam_cm", "pm_otam_cm_deg", None)]
    for share in SHARES:
        for phase, breaks in (("sample", SAMPLE_BREAKS), ("hold", HOLD_BREAKS)):
            for name in breaks:
                figure, label = BREAKS[name]
                listed.append((f"{name}_{phase}_{share}", figure, f"pm_{label.format(phase=phase)}_{share}_deg"))
    return listed


def from_folder(folder):
    """The loops testbench's margins: each break's own, then each figure as the worst of its breaks."""
    folder = Path(folder)
    own = {}
    by_figure = {figure: {} for figure in FIGURES}
    for stem, figure, label in records():
        frequency, drive, load, series = read_break(folder / f"loops_{stem}.dat")
        try:
            margin, _ = loop_margin(frequency, double_injection(drive, load, series))
        except MeasureError as error:
            raise MeasureError(f"loops_{stem}.dat: {error}") from None
        by_figure[figure][stem] = margin
        if label:
            own[label] = margin
    return {**own, **{figure: worst(by_figure[figure]) for figure in FIGURES}}
