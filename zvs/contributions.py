"""Noise of each device at the held output, from ngspice's .noise runs with a summary point."""
import re
from pathlib import Path

import numpy as np

from zvs import measure, model

GROUPS = ("switches", "ota", "bias", "resistors", "input", "copies", "adc")
TERMS = ("track", "hold_gate", "hold_output")

# blocks of the model's path deck outside the drawn core
BLOCKS = {
    "xbias": "bias",
    "xinput": "input", "xotam": "input", "rinp": "input", "rinn": "input",
    "xmux": "copies", "rpad": "copies",
    "xadcp": "adc", "xadcn": "adc",
}
OTA_NETS = {"gp_drive", "gn_drive", "cmp_drive", "cmn_drive", "cmsa", "cmsb", "cmsa_drive", "cmsb_drive",
            "ibias_a", "ibias_b", "vg_a", "vg_b"}


def read_raw(path):
    """Vectors of a binary ngspice raw file holding one real plot."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise measure.MeasureError(f"{path}: not a binary raw file")
    fields, names = {}, []
    for line in data[:at].decode(errors="replace").split("\n"):
        if line.startswith("\t"):
            words = line.split()
            if len(words) < 2:
                raise measure.MeasureError(f"{path}: garbled variable line {line.strip()}")
            names.append(words[1])
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{path}: no variable or point count") from None
    if fields.get("Flags") != "real" or len(names) != count:
        raise measure.MeasureError(f"{path}: {len(names)} variables of {count}, flags {fields.get('Flags')}")
    body = data[at + len(marker):]
    if len(body) != 8 * count * points:
        raise measure.MeasureError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body, "<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{path}: a value is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def instance(name):
    """Instance path of a noise vector, without the kit's inner device of its transistor or resistor."""
    rest = name[len("onoise") + 1:]
    match = re.match(r"([mr])\.(.+)", rest)
    if not match:
        return rest
    kind, path = match[1], match[2].split(".")
    if kind == "m" and len(path) > 1 and path[-1].startswith("msky130"):
        path = path[:-1]
    if kind == "r" and len(path) > 2 and path[-1] in ("rbody", "rhead") and path[-2] == "x0":
        path = path[:-2]
    return ".".join(path)


def device_densities(vectors):
    """Output noise density of each instance (unit/rtHz); a source's parts are left to its total."""
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    if not names:
        raise measure.MeasureError("no noise contributions: the run needs a summary point")
    power = {}
    for name in sorted(names):
        parent = re.match(r"(.*)[._][^._]+$", name)
        if parent and parent[1] in names:
            continue
        key = instance(name)
        power[key] = power.get(key, 0.0) + vectors[name] ** 2
    return {key: np.sqrt(value) for key, value in power.items()}


def core_devices(netlist, cell="zvs_core"):
    """Model and nets (lower case) of each device of a cell in a SPICE netlist, by instance name."""
    path = Path(netlist)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = []
    for line in path.read_text().split("\n"):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside = {}, False
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and words[0].startswith(".ends"):
            return devices
        elif inside and words[0].startswith("x"):
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if not models:
                raise measure.MeasureError(f"{path}: no kit model in {line.strip()}")
            devices[words[0]] = (words[models[0]][len("sky130_fd_pr__"):], words[1:models[0]])
    raise measure.MeasureError(f"{path}: no complete subcircuit {cell}")


def core_group(model_name, nets):
    if model_name.startswith("res_"):
        return "resistors"
    drain, gate, source = nets[:3]
    if gate in ("phi1", "phi2") or (gate == "vbr" and {drain, source} & {"ap", "an"}):
        return "switches"
    if gate in ("gp", "gn"):
        return "copies"
    if gate in ("ap", "an") or any(net.startswith(("a_", "b_")) or net in OTA_NETS for net in nets[:3]):
        return "ota"
    if gate in ("ibias_m", "pbm") or "vbr" in (drain, source):
        return "bias"
    # y regulators, which act on the output cascodes
    return "copies"


def group(key, core):
    path = key.split(".")
    if path[0] == "xzvs":
        if len(path) < 2 or path[1] not in core:
            raise measure.MeasureError(f"{key}: not a device of the core netlist")
        return core_group(*core[path[1]])
    if path[0] not in BLOCKS:
        raise measure.MeasureError(f"{key}: no group for this block")
    return BLOCKS[path[0]]


def describe(key, core):
    """A core device by model and nets, since extraction renames devices and splits their fingers."""
    path = key.split(".")
    if path[0] != "xzvs" or path[1] not in core:
        return key
    model_name, nets = core[path[1]]
    if len(nets) < 4:
        return f"core {model_name} " + " ".join(nets[:2])
    drain, source = sorted(nets[0:3:2])
    return f"core {model_name} d/s {drain} {source} g {nets[1]}"


def table(runs, delay, core):
    """Noise power of every device in each term, and the check that they add up to each run's total.

    runs maps track, hold_gate and hold_output to the vectors of the gate runs in track and hold (V^2)
    and of the output run in hold (A^2). The hold_gate term is weighted for a sample delay after phi1
    falls.
    """
    rows = {}
    for term in TERMS:
        vectors = runs[term]
        if "frequency" not in vectors or "onoise_spectrum" not in vectors:
            raise measure.MeasureError(f"{term}: no frequency or total spectrum")
        frequency = vectors["frequency"]
        if frequency[0] > 1e4 or frequency[-1] < 1e9:
            raise measure.MeasureError(f"{term}: noise spectrum does not span 10 kHz to 1 GHz")
        weight = delay if term == "hold_gate" else None
        total = model.band_power(frequency, vectors["onoise_spectrum"], weight)
        found = 0.0
        for key, density in device_densities(vectors).items():
            if key not in rows:
                rows[key] = {"group": group(key, core), "device": describe(key, core)} | dict.fromkeys(TERMS, 0.0)
            rows[key][term] = model.band_power(frequency, density, weight)
            found += rows[key][term]
        if total <= 0 or abs(found / total - 1) > 0.02:
            raise measure.MeasureError(f"{term}: contributions give {found:.4g} against a total of {total:.4g}")
    return rows


def channel_power(rows, term, groups=GROUPS[:-1]):
    """Sum of a term over the channel's devices, the adc's own input stage left out."""
    return sum(row[term] for row in rows.values() if row["group"] in groups)


def output_power(rows, gm_out):
    """Each row's terms as power at the differential output (A^2), the gate terms through gm_out."""
    scale = {"track": gm_out**2, "hold_gate": gm_out**2, "hold_output": 1.0}
    return {key: row | {term: scale[term] * row[term] for term in TERMS} for key, row in rows.items()}


def by_group(rows):
    sums = {name: dict.fromkeys(TERMS, 0.0) for name in GROUPS}
    for row in rows.values():
        for term in TERMS:
            sums[row["group"]][term] += row[term]
    return sums


def by_device(rows):
    """Devices of the same model and nets summed, largest first, as (description, group, powers)."""
    merged = {}
    for row in rows.values():
        entry = merged.setdefault(row["device"], {"group": row["group"]} | dict.fromkeys(TERMS, 0.0))
        for term in TERMS:
            entry[term] += row[term]
    return sorted(merged.items(), key=lambda item: -sum(item[1][term] for term in TERMS))
