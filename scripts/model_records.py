#!/usr/bin/env python3
"""Long records of the channel model, too slow for the transistor benches, judged against the row limits.

usage: python3 scripts/model_records.py MODEL_PARAMETERS_JSON
"""
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from zvs import measure, model  # noqa: E402

LIMITS = ROOT / "signoff" / "channel.limits.toml"
DATASHEET = ROOT / "doc" / "datasheet.md"
GENERATOR = "scripts/model_records.py"

SAMPLES = 1024
RATE = 1 / model.PERIOD
FULL_SCALE = 80e-6
TONE_CYCLES = 48
FOLD_MHZ = 1e-6 * RATE / 6

# coherent tones in 1024 samples, 0.51 to 9.96 MHz; 10 MHz itself (256 cycles) folds its third harmonic
# onto the fundamental, so the top tone is one bin lower
TABLE_CYCLES = (13, 26, 48, 64, 96, 128, 160, 192, 224, 255)
AMPLITUDES_UA = (10, 20, 30, 40, 50, 60, 70, 80)


class RecordError(Exception):
    pass


def spec_limit(name):
    """Upper limit of a specification row, as the limits file gives it."""
    if not LIMITS.is_file():
        raise RecordError(f"{LIMITS}: no such file")
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise RecordError(f"{LIMITS}: no single row {name} with a max")
    return float(rows[0]["max"])


def load(path):
    try:
        return model.Parameters.load(path)
    except measure.MeasureError as error:
        raise RecordError(str(error)) from None


def folded_bin(harmonic_bin, samples):
    index = harmonic_bin % samples
    return min(index, samples - index)


def hd3_folded(held, cycles):
    """HD3 in dBc of a coherent record, with the harmonic taken where sampling folds it."""
    held = np.asarray(held, float)
    samples = len(held)
    harmonic = folded_bin(3 * cycles, samples)
    if harmonic in (0, folded_bin(cycles, samples)):
        raise measure.MeasureError(f"the third harmonic of {cycles} cycles in {samples} samples folds onto "
                                   "the fundamental or DC")
    spectrum = np.abs(np.fft.rfft(held - held.mean()))
    if spectrum[cycles] == 0:
        raise measure.MeasureError("no fundamental")
    return float(20 * np.log10(max(spectrum[harmonic], 1e-30) / spectrum[cycles]))


def hd3_at(params, cycles, amplitude=FULL_SCALE, samples=SAMPLES):
    frequency = cycles * RATE / samples
    level, slope, previous = model.sine_record(amplitude, frequency, samples, RATE)
    return hd3_folded(model.held(params, level, slope, previous), cycles)


def hd3_against_frequency(params, cycles, amplitude=FULL_SCALE):
    cycles = list(cycles)
    frequencies = np.array([count * RATE / SAMPLES for count in cycles])
    return frequencies, np.array([hd3_at(params, count, amplitude) for count in cycles])


def plot_cycles():
    """Tones for the curve, every 0.31 MHz up to 9.96 MHz."""
    return [count for count in range(8, SAMPLES // 4, 8)] + [SAMPLES // 4 - 1]


def ramp_error(params, points=SAMPLES, span=FULL_SCALE):
    """End-point error of the held output over a ramp of so many samples from -span to +span."""
    level = np.linspace(-span, span, points)
    increment = level[1] - level[0]
    slope = np.full(points, increment * RATE)
    held = model.held(params, level, slope, level - increment)
    return level, measure.endpoint_error(level, held)


def verdict(value, limit):
    return "met" if value <= limit else "missed"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(text + ["| " + " | ".join(line) + " |" for line in lines])


def records(params, source):
    hd3_limit = spec_limit("hd3")
    linearity_limit = spec_limit("linearity")
    outcomes = []

    _, error = ramp_error(params)
    worst = 1e6 * measure.worst(error)
    outcomes.append(verdict(worst, linearity_limit))
    linearity = table(
        ["record", "worst end-point error (uA)", "limit (uA)", "result"],
        [[f"{SAMPLES}-point ramp, -80 to +80 uA, 40 MS/s", f"{worst:.3f}", f"{linearity_limit:g}", outcomes[-1]]])

    lines = []
    frequencies, hd3 = hd3_against_frequency(params, TABLE_CYCLES)
    for count, frequency, value in zip(TABLE_CYCLES, frequencies, hd3):
        outcomes.append(verdict(value, hd3_limit))
        lines.append([f"{1e-6 * frequency:.3f}", str(count), f"{value:.1f}", f"{hd3_limit:g}", outcomes[-1]])
    frequency_table = table(["input (MHz)", "cycles", "HD3 (dBc)", "limit (dBc)", "result"], lines)

    lines = []
    for amplitude in AMPLITUDES_UA:
        value = hd3_at(params, TONE_CYCLES, 1e-6 * amplitude)
        outcomes.append(verdict(value, hd3_limit))
        lines.append([str(amplitude), f"{value:.1f}", f"{hd3_limit:g}", outcomes[-1]])
    amplitude_table = table(["peak differential input (uA)", "HD3 (dBc)", "limit (dBc)", "result"], lines)

    missed = outcomes.count("missed")
    body = "\n\n".join([
        f"Parameters: {source}. {missed} of {len(outcomes)} points miss their limit.",
        linearity,
        f"HD3 against input frequency, 80 uA peak, {SAMPLES} samples at 40 MS/s:",
        frequency_table,
        f"HD3 against amplitude at {1e-6 * TONE_CYCLES * RATE / SAMPLES:.3f} MHz, {SAMPLES} samples:",
        amplitude_table,
    ])
    return body, missed, len(outcomes)


def replace_section(text, name, body):
    start = f"<!-- generated by {GENERATOR}: {name} -->"
    end = "<!-- end -->"
    if text.count(start) != 1:
        raise RecordError(f"the marker {start!r} is not in the document exactly once")
    head, _, rest = text.partition(start)
    if end not in rest:
        raise RecordError(f"no {end!r} after {start!r}")
    return f"{head}{start}\n{body.strip()}\n{end}{rest.partition(end)[2]}"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        params = load(argv[1])
        body, missed, total = records(params, shown(argv[1]))
        text = replace_section(DATASHEET.read_text(), "records", body)
    except (RecordError, measure.MeasureError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    print(f"model_records: {missed} of {total} points miss their limit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
