import math
from pathlib import Path

from zvs.measure import MeasureError

# threshold mismatch slopes of the simulated model bins, mV um
SLOPES = {"nfet_01v8": 3.356, "nfet_01v8_lvt": 5.456, "pfet_01v8": 5.856, "pfet_01v8_lvt": 10.89}
SHIFT_MV = 1.0
MODEL_PREFIX = ".msky130_fd_pr__"

CORE_GROUPS = {
    "mm": "xmmp xmmn",
    "mo": "xmop1 xmop2 xmop3 xmon1 xmon2 xmon3",
    "ota": "xa_1 xa_2 xa_3 xa_4 xb_1 xb_2 xb_3 xb_4 xa_t xa_11 xa_12 xa_b2 xa_b3 xa_b5 xb_t xb_11 xb_12 xb_b2"
           " xb_b3 xb_b5 xa_5 xa_6 xa_7 xa_8 xa_9 xa_10 xa_b0 xa_b1 xa_b4 xa_b6 xb_5 xb_6 xb_7 xb_8 xb_9 xb_10"
           " xb_b0 xb_b1 xb_b4 xb_b6",
    "regulator": "xr1 xrp1 xrn1 xrp5 xrp6 xrn5 xrn6 xr0 xrp0 xrn0 xrp2 xrp3 xrn2 xrn3 xrp4 xrn4",
    "other": "xmsp xmsn xmdp xmdn xmtp xmtn xmrp xmrn xq0 xq1 xq6 xq2 xq5 xq5b",
}

INPUT_GROUPS = {
    "split": "xin.xmkp1 xin.xmkp2 xin.xmqp xin.xmkn1 xin.xmkn2 xin.xmqn",
    "tail": "xin.xmtp xin.xmtn xin.xmfp xin.xmfn",
    "load": "xin.xmlp xin.xmln",
    "otam": "xota.xm1 xota.xm2 xota.xmtail xota.xmb xota.xmsp xota.xmsn xota.xmk xota.xmpbn xota.xmcmt xota.xmc1"
            " xota.xmc2 xota.xmc3 xota.xmc4 xota.xmfp xota.xmfn xota.xmpbp xota.xmcp xota.xmcn xota.xmpbc"
            " xota.xmc5 xota.xmc6",
}


def read_shifts(path):
    """Reference output and one (device, model, W, L, output) per shifted threshold, from the deck's file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "reference":
        raise MeasureError(f"{path}: the first line is not the reference output")

    def number(text, row):
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{row}: not a number: {text}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{row}: not finite: {text}")
        return value

    reference = number(lines[0][1], 1)
    shifts = []
    for row, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4 or MODEL_PREFIX not in fields[0]:
            raise MeasureError(f"{path}:{row}: expected device, W, L and output: {' '.join(fields)}")
        device, model = fields[0].split(MODEL_PREFIX)
        if model not in SLOPES:
            raise MeasureError(f"{path}:{row}: no mismatch slope for {model}")
        shifts.append((device, model, *(number(field, row) for field in fields[1:])))
    return reference, shifts


def group_squares(reference, shifts, groups):
    """Sum over each group of the squared output change for one sigma(VT) of each device."""
    member = {device: group for group, devices in groups.items() for device in devices.split()}
    written = [device for device, *_ in shifts]
    repeated = sorted({device for device in written if written.count(device) > 1})
    missing = sorted(set(member) - set(written))
    unknown = sorted(set(written) - set(member))
    if repeated or missing or unknown:
        raise MeasureError(f"devices repeated {repeated}, missing {missing}, in no group {unknown}")
    squares = dict.fromkeys(groups, 0.0)
    for device, model, width, length, output in shifts:
        area = width * length * 1e12
        if not 1e-3 < area < 1e5:
            raise MeasureError(f"{device}: W L of {area:.3g} um2 is not a transistor's, expected W and L in metres")
        sigma_mv = SLOPES[model] / math.sqrt(area)
        squares[member[device]] += ((output - reference) / SHIFT_MV * sigma_mv) ** 2
    return squares


def core_contrib(folder):
    """Output-referred differential sigma of the core by contributor, uA."""
    squares = group_squares(*read_shifts(Path(folder) / "threshold_shifts.txt"), CORE_GROUPS)
    figures = {f"core_{group}_ua": math.sqrt(value) for group, value in squares.items()}
    figures["core_total_ua"] = math.sqrt(sum(squares.values()))
    return figures


def input_offset(folder):
    """Output-referred sigma of the input stage and OTA-M by contributor, per side, uA."""
    squares = group_squares(*read_shifts(Path(folder) / "threshold_shifts.txt"), INPUT_GROUPS)
    # the differential sigma over sqrt(2) is the sigma of one side
    figures = {f"sigma_{group}_ua": math.sqrt(value / 2) for group, value in squares.items()}
    figures["sigma_other_ua"] = math.sqrt((squares["tail"] + squares["load"] + squares["otam"]) / 2)
    figures["sigma_side_ua"] = math.sqrt(sum(squares.values()) / 2)
    return figures


# block testbenches whose sensitivities are summed here, by name
BENCHES = {"core_contrib": core_contrib, "input_offset": input_offset}
