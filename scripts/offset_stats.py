#!/usr/bin/env python3
"""Mean and sigma of the offset figure over the seeds of a long mismatch run, for the offset design note
and the datasheet.

usage: python3 scripts/offset_stats.py RUN SAMPLES [CROSSING_SAMPLES]
       python3 scripts/offset_stats.py --crossings

RUN is the output folder of `signoff sim signoff/channel.toml offset --corner tt --samples SAMPLES --out RUN`.
With CROSSING_SAMPLES, RUN/crossings/NAME holds the same bench over seeds 1 to CROSSING_SAMPLES at each
crossing that --crossings prints as NAME:TEMPERATURE, and each is compared with tt on the same seeds.
"""
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
import corners  # noqa: E402
import model_records  # noqa: E402

NOTE = ROOT / "doc" / "design_notes" / "offset.md"
GENERATOR = "scripts/offset_stats.py"
HANDOVER = "offset_stats.json"
ROW = "offset"
BENCH = "offset"
FIGURE = "offset_ua"
CORNER = "tt"
TEMPERATURE = 27
WINDOWS = ((1, 30), (1, 100), (1, 300), (101, 300))
CONSECUTIVE = 30

# corners of benches/crossings.toml (and the locked ones) where the offset is compared with tt, each with
# its own temperature. Each run names that temperature with --at, so that the offset rows with and without
# a temperature of their own share one set of samples
CROSSING_NAMES = ("ff_cold", "tt_cold_lv", "ss_cold_hv", "ss_cold", "ss_cold_low", "ff_hot", "ss_hot")
CROSSINGS = tuple((name, corners.read()[name][2]) for name in CROSSING_NAMES)
CROSSING_CONFIG = "benches/crossings.toml"
SEED_OPTION = re.compile(r"\.options?\b.*?\bseed\s*=\s*(\d+)", re.IGNORECASE)
FIGURE_START = re.compile(rf"{FIGURE}\b")
FIGURE_LINE = re.compile(rf"{FIGURE}\s*=\s*(\S+)")


class StatsError(Exception):
    pass


def command(run, samples):
    return (f"signoff sim signoff/channel.toml {BENCH} --corner {CORNER} --at temp={TEMPERATURE} "
            f"--samples {samples} --out {run}")


def crossing_command(run, name, temperature, samples):
    return (f"signoff sim {CROSSING_CONFIG} {BENCH} --corner {name} --at temp={temperature} --samples {samples} "
            f"--out {run}/crossings/{name}")


def condition(corner, temperature):
    """The corner and temperature as signoff names them in its folders and its table of values."""
    return f"{corner}_temp_{float(temperature)}", f"{corner} temp={float(temperature)}"


# the run folder

def sample_seed(folder):
    """The seed that signoff put into the sample's deck."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise StatsError(f"{deck}: no such file")
    seeds = [int(match[1]) for line in deck.read_text().splitlines() if (match := SEED_OPTION.match(line.strip()))]
    if len(seeds) != 1:
        raise StatsError(f"{deck}: {len(seeds)} seed options, one expected")
    return seeds[0]


def sample_figure(folder):
    """The figure that the post printed for one sample; the deck's own log is searched too."""
    found = []
    for name in ("post.log", "run.log"):
        log = folder / name
        if not log.is_file():
            if name == "post.log":
                raise StatsError(f"{log}: no such file")
            continue
        for number, line in enumerate(log.read_text().splitlines(), start=1):
            if not FIGURE_START.match(line.strip()):
                continue
            match = FIGURE_LINE.fullmatch(line.strip())
            try:
                value = float(match[1]) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise StatsError(f"{log}:{number}: garbled figure line {line.strip()!r}")
            found.append(value)
    if len(found) != 1:
        raise StatsError(f"{folder}: {FIGURE} printed {len(found)} times, once expected")
    return found[0]


def read_samples(run, samples, corner=CORNER, temperature=TEMPERATURE):
    """{seed: figure} of a run at a corner that must hold exactly seeds 1 to samples."""
    bench = Path(run) / "spec" / BENCH
    if not bench.is_dir():
        raise StatsError(f"{bench}: no such folder")
    values = {}
    name = re.compile(rf"{re.escape(condition(corner, temperature)[0])}_sample_(\d+)")
    for folder in sorted(bench.iterdir()):
        if not folder.is_dir():
            continue
        if not name.fullmatch(folder.name):
            raise StatsError(f"{folder}: not a sample of {condition(corner, temperature)[1]}")
        seed = sample_seed(folder)
        if seed in values:
            raise StatsError(f"{folder}: seed {seed} is in two samples")
        values[seed] = sample_figure(folder)
    expected = set(range(1, samples + 1))
    missing = sorted(expected - set(values))
    extra = sorted(set(values) - expected)
    if missing:
        raise StatsError(f"{bench}: {len(values)} samples, and seeds {shown_seeds(missing)} of 1 to {samples} are missing")
    if extra:
        raise StatsError(f"{bench}: seeds {shown_seeds(extra)} lie outside 1 to {samples}")
    return values


def shown_seeds(seeds):
    return ", ".join(str(seed) for seed in seeds[:8]) + (", ..." if len(seeds) > 8 else "")


def check_row(run, samples, sigma, corner=CORNER, temperature=TEMPERATURE):
    """signoff writes the row's sigma only when every sample gave its figure, so it must be there and agree."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise StatsError(f"{path}: no such file")
    where = f"{condition(corner, temperature)[1]}, sigma of {samples} samples"
    with path.open(newline="") as handle:
        found = [fields for fields in csv.reader(handle) if fields[:2] == [ROW, where]]
    if len(found) != 1:
        raise StatsError(f"{path}: no single value of row {ROW} at {where!r}")
    try:
        value = float(found[0][2])
    except (IndexError, ValueError):
        raise StatsError(f"{path}: the sigma of row {ROW} is not a number") from None
    if not math.isclose(value, sigma, rel_tol=1e-6):
        raise StatsError(f"{path}: signoff gives sigma {value:.6g}, the samples {sigma:.6g}")


# statistics

def window(values, first, last):
    """Mean and sample standard deviation (n - 1) of seeds first to last."""
    numbers = np.array([values[seed] for seed in range(first, last + 1)])
    if len(numbers) < 2:
        raise StatsError(f"seeds {first} to {last}: a sigma needs two samples")
    return {"first": first, "last": last, "mean": float(numbers.mean()), "sigma": float(numbers.std(ddof=1))}


def consecutive(values, width=CONSECUTIVE):
    """Smallest and largest sigma over every run of so many consecutive seeds, or None for a shorter run."""
    count = len(values)
    if count < width:
        return None
    spread = [window(values, first, first + width - 1) for first in range(1, count - width + 2)]
    return {"width": width,
            "smallest": min(spread, key=lambda item: item["sigma"]),
            "largest": max(spread, key=lambda item: item["sigma"])}


def statistics(values):
    """The fixed windows that the run holds, always with the whole run, and the consecutive extremes."""
    count = len(values)
    windows = [window(values, first, last) for first, last in WINDOWS if last <= count]
    if (1, count) not in WINDOWS:
        windows.append(window(values, 1, count))
    return {"samples": count, "windows": windows, "consecutive": consecutive(values)}


def whole(found):
    return next(item for item in found["windows"] if (item["first"], item["last"]) == (1, found["samples"]))


def same_seeds(typical, crossing, tt_sigma):
    """Sigma at a crossing against tt on the seeds of the crossing's run, and what that ratio makes of the
    tt figures (sigma over 1 to 100 and 1 to 300 where the tt run holds them)."""
    seeds = sorted(crossing)
    missing = [seed for seed in seeds if seed not in typical]
    if missing:
        raise StatsError(f"seeds {shown_seeds(missing)} of the crossing are not in the tt run")
    if len(seeds) < 3:
        raise StatsError("a ratio of sigmas needs three seeds or more")
    at_tt = np.array([typical[seed] for seed in seeds])
    there = np.array([crossing[seed] for seed in seeds])
    ratio = float(there.std(ddof=1) / at_tt.std(ddof=1))
    return {"samples": len(seeds), "sigma": float(there.std(ddof=1)), "sigma_tt": float(at_tt.std(ddof=1)),
            "ratio": ratio, "correlation": float(np.corrcoef(at_tt, there)[0, 1]),
            "scaled": {str(last): ratio * sigma for last, sigma in tt_sigma.items()}}


def crossings(run, values, samples):
    """Each crossing's run under run/crossings, compared with the tt values on its seeds."""
    found = statistics(values)
    tt_sigma = {item["last"]: item["sigma"] for item in found["windows"]
                if item["first"] == 1 and item["last"] in (100, 300)}
    results = []
    for name, temperature in CROSSINGS:
        folder = Path(run) / "crossings" / name
        there = read_samples(folder, samples, name, temperature)
        check_row(folder, samples, float(np.std(list(there.values()), ddof=1)), name, temperature)
        results.append({"corner": name, "temperature": temperature, **same_seeds(values, there, tt_sigma)})
    return results


# outputs

def handover(run, samples, found):
    return {"command": command(run, samples), "run": str(run), "figure": f"{BENCH}.{FIGURE}", "corner": CORNER,
            "sigma": "sample standard deviation (n - 1)", **found}


def section(record):
    lines = [f"| {item['first']} to {item['last']} | {item['last'] - item['first'] + 1} | {item['mean']:.3f} "
             f"| {item['sigma']:.3f} |" for item in record["windows"]]
    text = [
        f"Run: `{record['command']}`, read by `python3 {GENERATOR} {record['run']} {record['samples']}` "
        f"(`make offset-stats`). The figure is {record['figure']} at {record['corner']}.",
        "| seeds | samples | mean (uA) | sigma (uA) |\n|---|---|---|---|\n" + "\n".join(lines),
    ]
    spread = record["consecutive"]
    if spread is None:
        text.append(f"With fewer than {CONSECUTIVE} seeds the run has no window of {CONSECUTIVE} consecutive seeds.")
    else:
        low, high = spread["smallest"], spread["largest"]
        text.append(f"Over the {record['samples'] - spread['width'] + 1} windows of {spread['width']} consecutive "
                    f"seeds, sigma ranges from {low['sigma']:.3f} uA (seeds {low['first']} to {low['last']}) "
                    f"to {high['sigma']:.3f} uA (seeds {high['first']} to {high['last']}).")
    return "\n\n".join(text)


def crossing_section(run, samples, results):
    scaled = sorted({key for item in results for key in item["scaled"]}, key=int)
    heads = "".join(f" | sigma from tt over 1 to {last} (uA)" for last in scaled)
    lines = [f"| {item['corner']} | {item['temperature']} | {item['sigma']:.3f} | {item['sigma_tt']:.3f} "
             f"| {item['ratio']:.3f} | {item['correlation']:.3f}"
             + "".join(f" | {item['scaled'][last]:.3f}" for last in scaled) + " |" for item in results]
    return "\n\n".join([
        f"Runs: `{crossing_command(run, 'NAME', 'TEMPERATURE', samples)}` for each crossing below, read by "
        f"`python3 {GENERATOR}` (`make offset-stats`). Seeds 1 to {samples} at each crossing are compared with "
        f"the same seeds of the tt run.",
        f"| corner | temperature (C) | sigma (uA) | sigma at tt, same seeds (uA) | ratio | correlation{heads} |\n"
        "|---|---|---|---|---|---" + "|---" * len(scaled) + "|\n" + "\n".join(lines),
    ])


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv):
    if argv[1:] == ["--crossings"]:
        print(" ".join(f"{name}:{temperature}" for name, temperature in CROSSINGS))
        return 0
    if len(argv) not in (3, 4) or not all(word.isdigit() and int(word) >= 3 for word in argv[2:]):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, samples = Path(argv[1]), int(argv[2])
    crossing_samples = int(argv[3]) if len(argv) == 4 else None
    try:
        values = read_samples(run, samples)
        found = statistics(values)
        check_row(run, samples, whole(found)["sigma"])
        record = handover(shown(run), samples, found)
        text = model_records.replace_section(NOTE.read_text(), GENERATOR, "statistics", section(record))
        if crossing_samples is not None:
            if crossing_samples > samples:
                raise StatsError(f"{crossing_samples} seeds at the crossings, more than the {samples} at tt")
            record["crossings"] = crossings(run, values, crossing_samples)
            text = model_records.replace_section(text, GENERATOR, "crossings",
                                                 crossing_section(shown(run), crossing_samples, record["crossings"]))
    except (StatsError, model_records.RecordError, OSError) as error:
        print(f"offset_stats: {error}", file=sys.stderr)
        return 1
    (run / HANDOVER).write_text(json.dumps(record, indent=1) + "\n")
    NOTE.write_text(text)
    print(f"offset_stats: sigma {whole(found)['sigma']:.4g} uA over seeds 1 to {samples}, written to {shown(NOTE)} "
          f"and {shown(run / HANDOVER)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
