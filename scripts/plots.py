"""Datasheet plots from the testbench records of one corner.

usage: python3 scripts/plots.py RUNS OUTPUT
RUNS is searched for the typical-corner records (BENCH/tt/BENCH.dat) that the hd3, ramp and step decks write;
the PNG files written to OUTPUT are committed with this script.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from zvs import measure, post  # noqa: E402
from zvs.waveform import read_table  # noqa: E402

VDD = 1.8


def record(runs, bench, columns):
    paths = sorted(Path(runs).glob(f"**/{bench}/tt/{bench}.dat"))
    if not paths:
        raise SystemExit(f"no {bench}.dat under {runs}")
    return read_table(paths[0], columns)


def spectrum(runs, output):
    table = record(runs, "hd3", ["phi1", "ioutp", "ioutn", "idiff", "xp", "xn"])
    instants = post.sampling_instants(table, VDD, after=0.4e-6)[:64]
    held = post.held_differential(table, instants)
    magnitude = np.abs(np.fft.rfft(held - held.mean()))
    dbc = 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[3])
    frequency = np.arange(len(dbc)) * 40.0 / 64
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.stem(frequency[1:], dbc[1:], bottom=-140, basefmt=" ")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-140, 5)
    axes.set_title(f"held output spectrum, 1.875 MHz at 80 uA, tt (HD3 {measure.hd3_dbc(held, 3):.1f} dBc)")
    figure.tight_layout()
    figure.savefig(output / "hd3_spectrum.png", dpi=90)


def linearity(runs, output):
    table = record(runs, "ramp", ["phi1", "ioutp", "ioutn", "idiff"])
    instants = post.sampling_instants(table, VDD, after=0.4e-6)[:64]
    stimulus = post.input_at(table, instants)
    error = measure.endpoint_error(stimulus, post.held_differential(table, instants))
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(1e6 * stimulus, 1e6 * error, "o-", markersize=3)
    axes.axhline(0.3, color="grey", linestyle=":")
    axes.axhline(-0.3, color="grey", linestyle=":")
    axes.set_xlabel("differential input (uA)")
    axes.set_ylabel("end-point error (uA)")
    axes.set_title("held output linearity, tt")
    figure.tight_layout()
    figure.savefig(output / "linearity.png", dpi=90)


def step(runs, output):
    table = record(runs, "step", ["phi1", "ioutp", "ioutn", "idiff"])
    start = measure.crossings(table["time"], table["idiff"], 0.0, "rise")[0]
    window = (table["time"] > start - 5e-9) & (table["time"] < start + 60e-9)
    time = 1e9 * (table["time"][window] - start)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time, 1e6 * (table["ioutp"] - table["ioutn"])[window], label="differential output")
    axes[0].plot(time, 1e6 * table["idiff"][window], "--", label="input")
    axes[0].set_ylabel("uA")
    axes[0].legend(loc="lower right")
    axes[0].set_title("-80 to +80 uA step at the start of phi1, tt")
    axes[1].plot(time, table["phi1"][window])
    axes[1].set_ylabel("phi1 (V)")
    axes[1].set_xlabel("time from the step (ns)")
    figure.tight_layout()
    figure.savefig(output / "step.png", dpi=90)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    output = Path(argv[2])
    output.mkdir(parents=True, exist_ok=True)
    spectrum(argv[1], output)
    linearity(argv[1], output)
    step(argv[1], output)


if __name__ == "__main__":
    main(sys.argv)
