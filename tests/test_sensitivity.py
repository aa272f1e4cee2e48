import math

import pytest

from zvs import sensitivity
from zvs.measure import MeasureError

REFERENCE = 0.25

# model of each device, as the decks address them
CORE_MODELS = {"xmsp": "nfet_01v8_lvt", "xa_1": "pfet_01v8_lvt", "xa_t": "pfet_01v8", "xr1": "pfet_01v8_lvt"}


def shift_file(folder, groups, change, models=None, size="2E-06 2E-06", extra=()):
    """Every device of groups written with output = REFERENCE + change(device)."""
    models = models or {}
    lines = [f"reference {REFERENCE}"]
    for devices in groups.values():
        for device in devices.split():
            model = models.get(device, "nfet_01v8")
            lines.append(f"{device}.msky130_fd_pr__{model} {size} {REFERENCE + change(device):.9g}")
    lines += list(extra)
    (folder / "threshold_shifts.txt").write_text("\n".join(lines) + "\n")


def test_core_contributions_of_known_sensitivities(tmp_path):
    # W L = 4 um2 halves each slope; every device moves the output by 0.1 uA per mV, MM by -0.3
    shift_file(tmp_path, sensitivity.CORE_GROUPS, lambda device: -0.3 if device.startswith("xmm") else 0.1,
               models=CORE_MODELS)
    figures = sensitivity.core_contrib(tmp_path)
    n = sensitivity.SLOPES["nfet_01v8"] / 2
    assert figures["core_mm_ua"] == pytest.approx(0.3 * n * math.sqrt(2), rel=1e-6)
    assert figures["core_mo_ua"] == pytest.approx(0.1 * n * math.sqrt(6), rel=1e-6)
    ota = 0.1 / 2 * math.sqrt(38 * 3.356**2 + 10.89**2 + 5.856**2)
    assert figures["core_ota_ua"] == pytest.approx(ota, rel=1e-6)
    other = 0.1 / 2 * math.sqrt(13 * 3.356**2 + 5.456**2)
    assert figures["core_other_ua"] == pytest.approx(other, rel=1e-6)
    squares = sum(figures[f"core_{group}_ua"] ** 2 for group in sensitivity.CORE_GROUPS)
    assert figures["core_total_ua"] == pytest.approx(math.sqrt(squares), rel=1e-9)


def test_smaller_devices_contribute_more(tmp_path):
    shift_file(tmp_path, sensitivity.CORE_GROUPS, lambda device: 0.1, size="1E-06 1E-06")
    small = sensitivity.core_contrib(tmp_path)["core_mm_ua"]
    shift_file(tmp_path, sensitivity.CORE_GROUPS, lambda device: 0.1, size="4E-06 1E-06")
    large = sensitivity.core_contrib(tmp_path)["core_mm_ua"]
    assert small == pytest.approx(0.1 * 3.356 * math.sqrt(2), rel=1e-6)
    assert small / large == pytest.approx(2.0, rel=1e-6)


def test_input_offset_is_per_side(tmp_path):
    shift_file(tmp_path, sensitivity.INPUT_GROUPS, lambda device: 0.2 if device.startswith("xin.xmk") else 0.0)
    figures = sensitivity.input_offset(tmp_path)
    # four K units of one sigma each, 0.2 uA per mV, differential sum of squares over 2
    expected = math.sqrt(4 * (0.2 * 3.356 / 2) ** 2 / 2)
    assert figures["sigma_split_ua"] == pytest.approx(expected, rel=1e-6)
    assert figures["sigma_side_ua"] == pytest.approx(expected, rel=1e-6)
    assert figures["sigma_tail_ua"] == 0.0
    assert figures["sigma_other_ua"] == 0.0


def test_other_and_side_sums_of_the_input_stage(tmp_path):
    changes = {"xin.xmtp": 0.3, "xin.xmlp": 0.25, "xota.xm1": -0.4, "xin.xmkp1": 0.5}
    shift_file(tmp_path, sensitivity.INPUT_GROUPS, lambda device: changes.get(device, 0.0))
    figures = sensitivity.input_offset(tmp_path)
    sigma = 3.356 / 2
    assert figures["sigma_other_ua"] == pytest.approx(sigma * math.sqrt((0.3**2 + 0.25**2 + 0.4**2) / 2), rel=1e-6)
    assert figures["sigma_side_ua"] == pytest.approx(sigma * math.sqrt((0.3**2 + 0.25**2 + 0.4**2 + 0.5**2) / 2), rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        sensitivity.core_contrib(tmp_path)


@pytest.mark.parametrize(
    "extra",
    [
        ["xq5b.msky130_fd_pr__pfet_01v8 2E-06 2E-06 0.3"],
        ["xunknown.msky130_fd_pr__nfet_01v8 2E-06 2E-06 0.3"],
        ["xmmp.msky130_fd_pr__nfet_01v8 2E-06 2E-06"],
        ["xmmp.msky130_fd_pr__nfet_01v8 2E-06 2E-06 nan"],
        ["xmmp.msky130_fd_pr__nfet_01v8 2E-06 2E-06 0.3x"],
        ["xmmp 2E-06 2E-06 0.3"],
        ["xmmp.msky130_fd_pr__nfet_05v0 2E-06 2E-06 0.3"],
    ],
    ids=["repeated", "in no group", "short", "not finite", "garbled", "no model", "no slope"],
)
def test_damaged_file_fails(tmp_path, extra):
    shift_file(tmp_path, sensitivity.CORE_GROUPS, lambda device: 0.1, extra=extra)
    with pytest.raises(MeasureError):
        sensitivity.core_contrib(tmp_path)


def test_missing_device_or_reference_fails(tmp_path):
    shift_file(tmp_path, sensitivity.CORE_GROUPS, lambda device: 0.1)
    path = tmp_path / "threshold_shifts.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        sensitivity.core_contrib(tmp_path)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError):
        sensitivity.core_contrib(tmp_path)


def test_sizes_in_micrometres_fail(tmp_path):
    shift_file(tmp_path, sensitivity.CORE_GROUPS, lambda device: 0.1, size="2 2")
    with pytest.raises(MeasureError):
        sensitivity.core_contrib(tmp_path)
