"""The model's command bench: block runs at one corner, the fitted model, and the transistor HD3."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from zvs import contributions, measure, model, post
from zvs.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [-80e-6, -40e-6, 0.0, 40e-6, 80e-6]
NGSPICE_ERRORS = re.compile(r"^\s*(Error|ERROR)\b|singular matrix|[Tt]imestep too small|simulation\(s\) aborted|[Nn]o convergence")

# threshold mismatch slopes of the kit (mV um), from its mismatch corner files
SLOPE_PFET = 5.86e-3 * 1e-6
SLOPE_NFET = 3.36e-3 * 1e-6
# a unit of the split (input_stage, pfet_01v8) and of the memory (zvs_core, nfet_01v8)
SPLIT_UNIT = ("cells/input_stage.sp", "xmkp1")
MEMORY_UNIT = ("cells/zvs_core.sp", "xmmp")
# hold window after phi1 falls, as the channel's benches read the held output
HOLD_WINDOW = post.HOLD_WINDOW
# the adc samples at the end of hold, which the channel's benches take as the end of their window
SAMPLE_DELAY = HOLD_WINDOW[1]


class BenchError(RuntimeError):
    pass


def unit_area(netlist, instance):
    """W times L (m2) of one device line of a cell netlist, from its w= and l= in um."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.split()[:1] == [instance]]
    if len(lines) != 1:
        raise BenchError(f"{path}: {len(lines)} lines for {instance}, one expected")
    # the comment after $ may name other sizes
    sizes = dict(re.findall(r"\b([wl])=(\S+)", lines[0].split("$")[0]))
    try:
        width, length = float(sizes["w"]), float(sizes["l"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no w= and l= in um for {instance}") from None
    if not (width > 0 and length > 0):
        raise BenchError(f"{path}: {instance} has no positive size")
    return width * length * 1e-12


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    path = Path(value)
    if name != "SIGNOFF_DIR" and not path.is_file():
        raise BenchError(f"{name}: {path}: no such file")
    return path


def write_deck(source, folder, header, netlist):
    """The deck with the corner's header and netlist ahead of its body, project includes made absolute."""
    lines = Path(source).read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and match[1].startswith("cells/"):
            # the leaf cells come from the netlist; only the levels above them are read from the project
            if Path(match[1]).name != "channel.sp":
                continue
        if match:
            line = f".include {ROOT / match[1]}"
        body.append(line)
    deck = folder / Path(source).name
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body))
    return deck


def run_ngspice(deck, timeout=1800):
    folder = deck.parent
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: no result in {timeout} s") from None
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line.strip() for line in log.split("\n") if NGSPICE_ERRORS.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck.name} failed: " + "; ".join(errors[:5] or [f"exit {result.returncode}"]))
    return result.stdout


def read_ac_levels(text):
    """The ac_level lines of the track deck: level, K' currents, split gm, then K', gate and output phasors."""
    rows = {}
    for line in text.split("\n"):
        if not line.startswith("ac_level"):
            continue
        words = line.split()
        if len(words) != 17:
            raise measure.MeasureError(f"garbled line: {line.strip()}")
        try:
            values = [float(word.replace("u", "e-6")) for word in words[1:]]
        except ValueError:
            raise measure.MeasureError(f"garbled line: {line.strip()}") from None
        if not all(np.isfinite(values)):
            raise measure.MeasureError(f"not finite: {line.strip()}")
        if values[0] in rows:
            raise measure.MeasureError(f"level {values[0]:g} printed twice")
        rows[values[0]] = values[1:]
    missing = [level for level in LEVELS if not any(abs(level - key) < 1e-9 for key in rows)]
    if missing:
        raise measure.MeasureError(f"no small-signal result at {', '.join(f'{1e6 * m:g} uA' for m in missing)}")
    return [rows[key] for key in sorted(rows)]


def delays(rows, frequency=1.875e6):
    """Input-stage and memory delays at each side's memory current, from the phase at the test tone.

    The K' share is measured against the input of its own side (half the differential source, sign
    inverted), the gate against the K' share; each delay is the phase lag over the angular frequency.
    """
    omega = 2 * np.pi * frequency
    current, tau_in, tau_mem = [], [], []
    for row in rows:
        memory = {"p": row[0], "n": row[1]}
        kprime = {"p": complex(row[3], row[4]), "n": complex(row[5], row[6])}
        gate = {"p": complex(row[7], row[8]), "n": complex(row[9], row[10])}
        drive = {"p": -0.5, "n": 0.5}
        for side in ("p", "n"):
            share = kprime[side] / drive[side]
            memory_transfer = gate[side] / kprime[side]
            if share.real <= 0 or memory_transfer.real <= 0:
                raise measure.MeasureError(f"side {side}: transfer of the wrong sign")
            current.append(memory[side])
            tau_in.append(-np.angle(share) / omega)
            tau_mem.append(-np.angle(memory_transfer) / omega)
    order = np.argsort(current)
    return np.array(current)[order], np.array(tau_in)[order], np.array(tau_mem)[order]


def hold_figures(path, vdd):
    """Gate steps as phi1 falls (held window against just before) and gate drift through the long hold."""
    table = read_table(path, ["phase1", "gate_p", "gate_n", "out_p", "out_n"])
    time = table["time"]
    falls = measure.crossings(time, table["phase1"], vdd / 2, "fall")
    if len(falls) != 8:
        raise measure.MeasureError(f"{path}: {len(falls)} phi1 falls, 8 expected")
    first, last = falls[3], falls[7]
    figures = {}
    for side in ("p", "n"):
        gate = table["gate_" + side]
        steps = []
        for fall in (first, last):
            before = np.interp(fall - 0.3e-9, time, gate)
            after = measure.window_mean(time, gate, fall + HOLD_WINDOW[0], fall + HOLD_WINDOW[1])
            steps.append(after - before)
        figures["pedestal_" + side] = tuple(steps)
        inside = (time > first + 8 * model.PERIOD) & (time < first + 64 * model.PERIOD)
        if np.count_nonzero(inside) < 10:
            raise measure.MeasureError(f"{path}: the hold is too short for a drift")
        figures["drift_" + side] = float(np.polyfit(time[inside], gate[inside], 1)[0])
    return figures


def transistor_hd3(folder, header, netlist, vdd):
    vvp = folder / "sh_ctrl.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/sh_ctrl.sv")], check=True,
                       capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    except subprocess.CalledProcessError as error:
        raise BenchError(f"sh_ctrl did not compile: {error.stderr.strip()}") from None
    deck = write_deck(ROOT / "benches/hd3.sp", folder, header, netlist)
    testbench = (ROOT / "benches/common/testbench.sp").read_text().replace("$ROOT/build/sh_ctrl.vvp", str(vvp))
    (folder / "testbench.sp").write_text(testbench)
    deck.write_text(deck.read_text().replace(f".include {ROOT / 'benches/common/testbench.sp'}", f".include {folder / 'testbench.sp'}"))
    run_ngspice(deck)
    table = read_table(folder / "hd3.dat", ["phi1", "ioutp", "ioutn", "idiff", "xp", "xn"])
    return post.figures_hd3(table, vdd)["hd3_dbc"]


def parameters(folder, track_text, hold, noise, temperature):
    dc = read_table(folder / "track_dc.dat", ["kprime_p", "kprime_n", "out_p", "out_n", "gate_p", "gate_n"])
    rows = read_ac_levels(track_text)
    current, tau_in, tau_mem = delays(rows)
    # gm of the three output units from the dc transfer around zero input
    middle = len(dc["time"]) // 2
    span = slice(middle - 2, middle + 3)
    gm_p = np.polyfit(dc["gate_p"][span], dc["out_p"][span], 1)[0]
    gm_n = np.polyfit(dc["gate_n"][span], dc["out_n"][span], 1)[0]
    split_row = rows[len(rows) // 2]
    return model.Parameters(
        levels=dc["time"], out_p=dc["out_p"], out_n=dc["out_n"],
        memory_p=dc["kprime_p"], memory_n=dc["kprime_n"],
        delay_current=current, tau_in=tau_in, tau_mem=tau_mem,
        gm_out=float(0.5 * (gm_p + gm_n)),
        pedestal_gate_p=hold["pedestal_p"], pedestal_gate_n=hold["pedestal_n"],
        drift_p=hold["drift_p"], drift_n=hold["drift_n"],
        gate_noise_v=float(np.sqrt(contributions.channel_power(noise, "track"))),
        gate_noise_hold_v=float(np.sqrt(contributions.channel_power(noise, "hold_gate"))),
        output_noise_hold=float(np.sqrt(contributions.channel_power(noise, "hold_output"))),
        temperature=temperature + 273.15,
        gm_split=split_row[2],
        sigma_vt_split=SLOPE_PFET / np.sqrt(unit_area(ROOT / SPLIT_UNIT[0], SPLIT_UNIT[1])),
        sigma_vt_memory=SLOPE_NFET / np.sqrt(unit_area(ROOT / MEMORY_UNIT[0], MEMORY_UNIT[1])),
    )


def figures(params, hd3_transistor=None):
    hd3_model = model.hd3_dbc(params)
    low, high = params.delay_current[0], params.delay_current[-1]
    values = {"hd3_model_dbc": hd3_model}
    if hd3_transistor is not None:
        values["hd3_transistor_dbc"] = hd3_transistor
        values["hd3_delta_db"] = abs(hd3_model - hd3_transistor)
    values.update({
        "noise_ua_rms": 1e6 * model.noise(params),
        "noise_track_ua_rms": 1e6 * model.noise_track(params),
        "noise_hold_ua_rms": 1e6 * model.noise_hold(params),
        "noise_ktc_ua_rms": 1e6 * model.noise_ktc(params),
        "held_error_ua": 1e6 * model.held_error(params),
        "linearity_ua": 1e6 * model.ramp_error(params),
        "gain_error_pct": 100 * model.gain_error(params),
        "offset_ua": 1e6 * model.offset(params),
        "offset_sigma_ua": 1e6 * model.offset_sigma(params),
        "pedestal_ua": 1e6 * model.pedestal(params),
        "droop_ua": 1e6 * model.droop(params),
        "tau_mem_low_ns": 1e9 * float(params.memory_tau(low)),
        "tau_mem_high_ns": 1e9 * float(params.memory_tau(high)),
        "tau_in_ns": 1e9 * float(np.mean(params.tau_in)),
        "cm_pf": 1e12 * params.cm,
        "gm_mm_us": 1e6 * params.memory_gm,
    })
    leak_p, leak_n = model.leakage_into_a(params)
    values["leakage_a_pa"] = 1e12 * max(abs(leak_p), abs(leak_n))
    return values


def noise_table(folder, netlist):
    runs = {
        "track": contributions.read_raw(folder / "track_noise_gate.raw"),
        "hold_gate": contributions.read_raw(folder / "hold_noise_gate.raw"),
        "hold_output": contributions.read_raw(folder / "hold_noise_out.raw"),
    }
    return contributions.table(runs, SAMPLE_DELAY, contributions.core_devices(netlist))


def noise_figures(folder, noise, gm_out):
    """Noise by mechanism at the output, with every device written to the run folder."""
    rows = contributions.output_power(noise, gm_out)
    groups = contributions.by_group(rows)
    record = {
        "unit": "uA^2 at the differential output",
        "groups": {name: {term: 1e12 * value for term, value in terms.items()} for name, terms in groups.items()},
        "devices": [{"device": name, "group": entry["group"]} | {term: 1e12 * entry[term] for term in contributions.TERMS}
                    for name, entry in contributions.by_device(rows)],
    }
    (folder / "noise_contributions.json").write_text(json.dumps(record, indent=1))

    def rms(name, terms=contributions.TERMS):
        return 1e6 * float(np.sqrt(sum(groups[name][term] for term in terms)))

    return {
        "noise_switches_ua_rms": rms("switches"),
        "noise_ota_track_ua_rms": rms("ota", ["track"]),
        "noise_ota_hold_ua_rms": rms("ota", ["hold_gate", "hold_output"]),
        "noise_bias_ua_rms": rms("bias"),
        "noise_resistors_ua_rms": rms("resistors"),
        "noise_input_ua_rms": rms("input"),
        "noise_copies_ua_rms": rms("copies"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zvs.model_bench")
    parser.add_argument("--compare", nargs="+", default=[], metavar="CORNER",
                        help="corners at which the channel's hd3 deck runs for the transistor figure")
    args = parser.parse_args(argv)
    try:
        folder = environment_path("SIGNOFF_DIR")
        header = environment_path("SIGNOFF_HEADER")
        netlist = environment_path("SIGNOFF_NETLIST")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (BenchError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        print("model: ngspice is not installed", file=sys.stderr)
        return 2
    try:
        track_text = run_ngspice(write_deck(ROOT / "benches/model/track.sp", folder, header, netlist))
        run_ngspice(write_deck(ROOT / "benches/model/hold.sp", folder, header, netlist))
        run_ngspice(write_deck(ROOT / "benches/model/hold_noise.sp", folder, header, netlist))
        hold = hold_figures(folder / "hold.dat", vdd)
        noise = noise_table(folder, netlist)
        params = parameters(folder, track_text, hold, noise, temperature)
        params.save(folder / "model_parameters.json")
        corner = os.environ.get("SIGNOFF_CORNER", "")
        hd3_transistor = transistor_hd3(folder, header, netlist, vdd) if corner in args.compare else None
        values = figures(params, hd3_transistor)
        values.update(noise_figures(folder, noise, params.gm_out))
    except (BenchError, measure.MeasureError, WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not np.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
