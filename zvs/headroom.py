import re

from zvs.measure import MeasureError

# nets that only the two OTAs use, in the schematic and in the extracted core alike
OTA_NET = re.compile(r"^(a_|b_|ibias_a$|ibias_b$)", re.I)
SHOW_PARAMETERS = ("vds", "vdsat", "vgs", "vth")


def subckt_devices(netlist, name):
    """Transistors of one subcircuit as (instance, model, [drain, gate, source, bulk]), lower case."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    devices = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == name.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            model = next((word for word in words[1:] if "fet" in word.lower() and "=" not in word), None)
            if model is not None:
                index = words.index(model)
                if index != 5:
                    raise MeasureError(f"transistor {words[0]} has {index - 1} nodes, not 4")
                devices.append((words[0].lower(), model.lower(), [node.lower() for node in words[1:5]]))
    if not devices:
        raise MeasureError(f"no transistor of subcircuit {name} in the netlist")
    return devices


def parse_show(text, prefix):
    """Parameters of the devices under prefix in ngspice 'show m : ...' output, by lower-case instance name."""
    table = {}
    names = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].endswith(":"):
            continue
        if words[0] == "device":
            names = words[1:]
            continue
        if names is None:
            raise MeasureError(f"line {number}: values before any device row")
        if words[0] == "model":
            continue
        if words[0] not in SHOW_PARAMETERS:
            raise MeasureError(f"line {number}: unexpected row {words[0]!r}")
        if len(words) != len(names) + 1:
            raise MeasureError(f"line {number}: {len(words) - 1} values for {len(names)} devices")
        for name, value in zip(names, words[1:]):
            if not name.lower().startswith(prefix):
                continue
            instance = name[len(prefix):].split(".")[0].lower()
            try:
                table.setdefault(instance, {})[words[0]] = float(value)
            except ValueError:
                raise MeasureError(f"line {number}: not a number: {value}") from None
    if not table:
        raise MeasureError(f"no device under {prefix} in the show output")
    return table


def ota_devices(devices):
    return [device for device in devices if any(OTA_NET.match(node) for node in device[2][:3])]


def sampling_switches(devices):
    """The lvt switches that join X to A on PHI1."""
    pairs = ({"xp", "ap"}, {"xn", "an"})
    return [device for device in devices
            if device[2][1] == "phi1" and "lvt" in device[1] and {device[2][0], device[2][2]} in pairs]


def value(table, instance, parameter, where):
    try:
        return table[instance][parameter]
    except KeyError:
        raise MeasureError(f"{where}: no {parameter} for {instance}") from None


def headroom(tables, devices):
    """Smallest VDS - VDSAT of the OTA devices over all operating points, and the smallest switch overdrive
    over the sampling ones. tables: list of (phase, parsed show output)."""
    otas = ota_devices(devices)
    switches = sampling_switches(devices)
    if not otas:
        raise MeasureError("no OTA device found by its nets")
    if len(switches) != 2:
        raise MeasureError(f"found {len(switches)} sampling switches, not 2")
    margins = []
    overdrives = []
    for where, table in tables:
        # extracted fingers keep no drain-source orientation, so VDS can come out negative
        for instance, _, _ in otas:
            margins.append(abs(value(table, instance, "vds", where)) - value(table, instance, "vdsat", where))
        if where.startswith("sample"):
            for instance, _, _ in switches:
                overdrives.append(value(table, instance, "vgs", where) - value(table, instance, "vth", where))
    if not overdrives:
        raise MeasureError("no sampling operating point")
    return {"headroom_mv": 1e3 * min(margins), "ms_overdrive_v": min(overdrives)}


def from_files(netlist, records, prefix):
    """headroom() of the core in netlist over show files, records a list of (phase, path); a missing file fails."""
    for path in [netlist] + [path for _, path in records]:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    devices = subckt_devices(netlist.read_text(), "zvs_core")
    return headroom([(where, parse_show(path.read_text(), prefix)) for where, path in records], devices)
