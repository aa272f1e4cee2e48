import os
import sys
from pathlib import Path

import numpy as np

from zvs import headroom, loops, measure
from zvs.waveform import read_table

PERIOD = 25e-9
HOLD_WINDOW = (4e-9, 11e-9)
UA = 1e6


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def sampling_instants(table, vdd, after=0.0):
    falls = measure.crossings(table["time"], table["phi1"], vdd / 2, "fall")
    falls = falls[falls > after]
    usable = falls[falls + HOLD_WINDOW[1] < table["time"][-1]]
    if usable.size == 0:
        raise measure.MeasureError("no sampling instant with a full hold window")
    return usable


def held_differential(table, instants):
    differential = table["ioutp"] - table["ioutn"]
    return measure.held_values(table["time"], differential, instants, *HOLD_WINDOW)


def input_at(table, instants):
    return np.interp(instants, table["time"], table["idiff"])


def figures_hd3(table, vdd):
    instants = sampling_instants(table, vdd, after=float(os.environ.get("ZVS_SETTLE", "0.4e-6")))[:64]
    if len(instants) < 64:
        raise measure.MeasureError(f"only {len(instants)} samples after start-up, 64 needed")
    held = held_differential(table, instants)
    hold = np.zeros_like(table["time"], bool)
    for t in instants:
        hold |= (table["time"] > t + 1e-9) & (table["time"] < t + PERIOD - 13.5e-9)
    swing = max(np.ptp(table[side][hold]) for side in ("xp", "xn"))
    return {"hd3_dbc": measure.hd3_dbc(held, 3), "x_hold_mv": 1e3 * swing}


def figures_ramp(table, vdd):
    instants = sampling_instants(table, vdd, after=float(os.environ.get("ZVS_SETTLE", "0.4e-6")))[:64]
    if len(instants) < 64:
        raise measure.MeasureError(f"only {len(instants)} samples on the ramp, 64 needed")
    error = measure.endpoint_error(input_at(table, instants), held_differential(table, instants))
    return {"linearity_ua": UA * measure.worst(error)}


def figures_function(table, vdd, levels=8):
    instants = sampling_instants(table, vdd, after=float(os.environ.get("ZVS_SETTLE", "0.4e-6")))[:levels]
    if len(instants) < levels:
        raise measure.MeasureError(f"only {len(instants)} levels read back, {levels} written")
    error = held_differential(table, instants) - input_at(table, instants)
    just_before = instants - 0.2e-9
    offsets = [np.interp(just_before, table["time"], table[node] - table["vg"]) for node in ("xp", "xn", "ap", "an")]
    rises = measure.crossings(table["time"], table["phi1"], vdd / 2, "rise")
    widths = [fall - rises[rises < fall][-1] for fall in instants if np.any(rises < fall)]
    phi2_falls = measure.crossings(table["time"], table["phi2"], vdd / 2, "fall")
    phi2_rises = measure.crossings(table["time"], table["phi2"], vdd / 2, "rise")
    gaps_before = [rise - phi2_falls[phi2_falls < rise][-1] for rise in rises if np.any(phi2_falls < rise)]
    gaps_after = [phi2_rises[phi2_rises > fall][0] - fall for fall in instants if np.any(phi2_rises > fall)]
    if not widths or not gaps_before or not gaps_after:
        raise measure.MeasureError("phases not found in the record")
    return {
        "held_error_ua": UA * measure.worst(error),
        "zvs_offset_mv": 1e3 * max(measure.worst(offset) for offset in offsets),
        "phi1_width_ns": 1e9 * min(widths),
        "phase_gap_ns": 1e9 * min(min(gaps_before), min(gaps_after)),
    }


def figures_step(table, vdd):
    """Settling of the rising step and of the falling step four periods later; the worse is the figure.

    Each step starts a sample phase. Its final value is the tracking output at the same point of the
    sample phase three periods later, just before phi1 falls, and the settling time runs from the step's
    midpoint until the differential output last leaves 0.32 uA of it, read up to the end of the stepped phase.
    """
    rises = measure.crossings(table["time"], table["idiff"], 0.0, "rise")
    drops = measure.crossings(table["time"], table["idiff"], 0.0, "fall")
    if rises.size != 1 or drops.size != 1:
        raise measure.MeasureError(f"expected one rising and one falling step through zero, found "
                                   f"{rises.size} and {drops.size}")
    if drops[0] < rises[0]:
        raise measure.MeasureError("the falling step comes before the rising step")
    phi1_rises = measure.crossings(table["time"], table["phi1"], vdd / 2, "rise")
    phi1_falls = measure.crossings(table["time"], table["phi1"], vdd / 2, "fall")
    differential = table["ioutp"] - table["ioutn"]
    kprime = table["kp"] - table["kn"]

    def settling_ns(signal, step, stop, final, band, what, figure):
        seconds, settled = measure.settling_time(table["time"], signal, step, stop, final, band)
        if not settled:
            print(f"note: {what} was still outside its band when phi1 fell; {figure} is a lower bound")
        return 1e9 * seconds

    def one_step(step, next_step, direction):
        if not np.any(np.abs(phi1_rises - step) < 1.5e-9):
            raise measure.MeasureError(f"the {direction} step does not fall at the start of a sample phase")
        later = phi1_falls[phi1_falls > step]
        if len(later) < 4:
            raise measure.MeasureError(f"the record ends before three more sample phases after the {direction} step")
        if later[3] > next_step:
            raise measure.MeasureError(f"the next step comes before three more sample phases after the {direction} step")
        final = float(np.interp(later[3] - 0.2e-9, table["time"], differential))
        # the input stage's part: the K' difference to 0.1 % of its own step, against its value when phi1 falls
        kprime_final = float(np.interp(later[0] - 0.2e-9, table["time"], kprime))
        kprime_step = kprime_final - float(np.interp(step - 1e-9, table["time"], kprime))
        if abs(kprime_step) < 10e-6:
            raise measure.MeasureError(f"the K' difference moves only {UA * kprime_step:.2f} uA with the {direction} step")
        return (settling_ns(differential, step, later[0], final, 0.32e-6, f"the tracking output ({direction} step)",
                            "settling_ns"),
                settling_ns(kprime, step, later[0], kprime_final, 1e-3 * abs(kprime_step),
                            f"the K' difference ({direction} step)", "kprime_settling_ns"))

    rise, kprime_rise = one_step(rises[0], drops[0], "rising")
    fall, kprime_fall = one_step(drops[0], table["time"][-1], "falling")
    return {
        "settling_ns": max(rise, fall),
        "settling_rise_ns": rise,
        "settling_fall_ns": fall,
        "kprime_settling_ns": max(kprime_rise, kprime_fall),
    }


def figures_offset(table, vdd):
    # the deck starts from its operating point, so the held values are final from the third sample
    instants = sampling_instants(table, vdd, after=0.05e-6)
    if len(instants) < 4:
        raise measure.MeasureError("fewer than four samples after start-up")
    return {"offset_ua": UA * float(np.mean(held_differential(table, instants[-4:])))}


def figures_droop(table, vdd):
    rises = measure.crossings(table["time"], table["strobe"], vdd / 2, "rise")
    falls = measure.crossings(table["time"], table["strobe"], vdd / 2, "fall")
    if rises.size == 0 or falls.size == 0 or falls[-1] < rises[0]:
        raise measure.MeasureError("no complete strobe in the record")
    strobe_start = rises[0]
    strobe_end = falls[falls > strobe_start][0]
    samples = measure.crossings(table["time"], table["phi1"], vdd / 2, "fall")
    samples = samples[samples < strobe_start]
    if samples.size == 0:
        raise measure.MeasureError("no held sample before the strobe")
    taken = samples[-1]
    periods = (strobe_end - taken) / PERIOD
    if abs(periods - 64) > 1:
        raise measure.MeasureError(f"the hold lasts {periods:.1f} periods, not 64")
    differential = table["itest"] - table["ioutn"]
    first = measure.window_mean(table["time"], differential, taken + HOLD_WINDOW[0], taken + HOLD_WINDOW[1])
    last = measure.window_mean(table["time"], differential, strobe_end - 9e-9, strobe_end - 2e-9)
    return {"droop_ua": UA * abs(last - first)}


DROOP_OFFSET_RECORDS = ("droop_pos", "droop_neg")


def figures_droop_offset(records, vdd):
    missing = [name for name in DROOP_OFFSET_RECORDS if name not in records]
    if missing:
        raise measure.MeasureError(f"no record {', '.join(missing)}")
    droops = [figures_droop(records[name], vdd)["droop_ua"] for name in DROOP_OFFSET_RECORDS]
    return {"droop_offset_ua": max(droops)}


def figures_startup(table, vdd):
    worst_time = 0.0
    for copy, supply in (("low", "vdd"), ("high", "vdd_high")):
        ready = measure.crossings(table["time"], table[supply], 0.9 * vdd, "rise")
        if table[supply][0] >= 0.9 * vdd:
            ready = np.concatenate(([table["time"][0]], ready))
        if ready.size == 0:
            raise measure.MeasureError(f"the supply of the {copy} start never reaches 90 percent")
        falls = measure.crossings(table["time"], table[f"phi1_{copy}"], vdd / 2, "fall")
        falls = falls[(falls > ready[0]) & (falls + HOLD_WINDOW[1] < table["time"][-1])]
        if falls.size < 8:
            raise measure.MeasureError(f"too few samples after the supply settles ({copy} start)")
        differential = table[f"{copy}_p"] - table[f"{copy}_n"]
        held = measure.held_values(table["time"], differential, falls, *HOLD_WINDOW)
        outside = np.nonzero(np.abs(held - held[-1]) > 1e-6)[0]
        if outside.size and outside[-1] >= len(held) - 4:
            raise measure.MeasureError(f"the held output has not settled by the end of the record ({copy} start)")
        settled_at = falls[outside[-1] + 1] if outside.size else falls[0]
        worst_time = max(worst_time, settled_at - ready[0])
    return {"startup_us": 1e6 * worst_time}


FIGURES = {
    "hd3": (figures_hd3, ["phi1", "ioutp", "ioutn", "idiff", "xp", "xn"]),
    "ramp": (figures_ramp, ["phi1", "ioutp", "ioutn", "idiff"]),
    "function": (figures_function, ["phi1", "phi2", "ioutp", "ioutn", "idiff", "xp", "xn", "ap", "an", "vg"]),
    "step": (figures_step, ["phi1", "ioutp", "ioutn", "idiff", "kp", "kn"]),
    "offset": (figures_offset, ["phi1", "ioutp", "ioutn"]),
    "droop": (figures_droop, ["strobe", "itest", "ioutn", "phi1"]),
    "droop_offset": (figures_droop_offset, ["strobe", "itest", "ioutn", "phi1"]),
    "startup": (figures_startup, ["vdd", "vdd_high", "phi1_low", "phi1_high", "low_p", "low_n", "high_p", "high_n"]),
}

# benches whose deck writes several records, each read with the bench's columns
RECORDS = {"droop_offset": DROOP_OFFSET_RECORDS}


# operating points that the headroom deck writes, as show tables of the whole channel
HEADROOM_RECORDS = ("sample_low", "hold_low", "sample_high", "hold_high")


def figures_headroom(folder):
    records = [(name, folder / f"headroom_{name}.txt") for name in HEADROOM_RECORDS]
    return headroom.from_files(folder / "cells.spice", records, "m.x.xzvs.")


def main(argv):
    if len(argv) != 2 or argv[1] not in list(FIGURES) + ["headroom", "loops"]:
        print(f"usage: python3 -m zvs.post {{{','.join(list(FIGURES) + ['headroom', 'loops'])}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench == "headroom":
        for name, value in figures_headroom(folder).items():
            print(f"{name} = {value:.6g}")
        return 0
    if bench == "loops":
        for name, value in loops.from_folder(folder).items():
            print(f"{name} = {value:.6g}")
        return 0
    function, columns = FIGURES[bench]
    if bench in RECORDS:
        data = {name: read_table(folder / f"{name}.dat", columns) for name in RECORDS[bench]}
    else:
        data = read_table(folder / f"{bench}.dat", columns)
    for name, value in function(data, supply_voltage()).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
