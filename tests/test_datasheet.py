import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from project_scripts import script

from zvs import model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


datasheet = script("datasheet")
records = script("model_records")


def rows():
    return {row.name: row for row in datasheet.read_config()[3]}


def runs(case, offset_stats=None):
    return SimpleNamespace(values=datasheet.read_values(CASES / case, CORNERS), offset_stats=offset_stats)


# min, typ and max

def test_extremes_name_their_corner_in_both_orders():
    found = runs("values_order.csv")
    # hd3 is lowest at the last corner, pm_otam highest at the second: neither follows the corner order
    assert datasheet.extremes(found, rows()["hd3"]) == ("-74.4 (ff_hot)", "-70.6 (ss_hot)")
    assert datasheet.extremes(found, rows()["pm_otam"]) == ("80.7 (ff_hot)", "103 (ss_cold)")
    assert datasheet.typical(found, rows()["hd3"]) == "-73.2"
    assert datasheet.typical(found, rows()["pm_otam"]) == "89.2"


def test_rows_of_fewer_corners():
    found = runs("values_order.csv")
    droop = rows()["droop"]
    assert datasheet.typical(found, droop) == "n/a"
    assert datasheet.extremes(found, droop) == ("0.137 (ss_hot)", "2.50 (ff_hot)")
    assert datasheet.status(found, droop) == "missed"


def test_mismatch_row():
    found = runs("values_order.csv")
    offset = rows()["offset"]
    assert datasheet.extremes(found, offset) == ("n/a", "n/a")
    assert datasheet.mismatch(found, offset) == "1.94 (sigma of 100, tt), `make offset-stats` not run"
    assert datasheet.status(found, offset) == "met"


def test_mismatch_row_of_fewer_samples_than_the_row_fails():
    # a sigma of 30 samples comes from a run made before the row took 100
    found = runs("values_offset_30.csv")
    assert rows()["offset"].samples == 100
    with pytest.raises(datasheet.DatasheetError, match="30 samples"):
        datasheet.mismatch(found, rows()["offset"])


# the long offset run

def test_long_offset_run_beside_the_row():
    stats = datasheet.read_offset_stats(CASES / "offset_stats_good.json")
    found = runs("values_order.csv", stats)
    datasheet.check_offset_stats(found, [rows()["offset"]])
    assert datasheet.mismatch(found, rows()["offset"]) == (
        "1.94 (sigma of 100, tt), 2.14 (sigma of 300, tt, `make offset-stats`)")
    assert datasheet.mismatch(found, rows()["hd3"]) == "n/a"


def test_long_offset_run_absent():
    assert datasheet.read_offset_stats(CASES / "no_such_offset_stats.json") is None


@pytest.mark.parametrize("case", ["offset_stats_garbled.json", "offset_stats_no_total.json",
                                  "offset_stats_not_finite.json", "offset_stats_no_command.json"])
def test_broken_long_offset_run_fails(case):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_offset_stats(CASES / case)


@pytest.mark.parametrize("case, reason", [("offset_stats_stale.json", "another revision"),
                                          ("offset_stats_three.json", "no sigma over seeds 1 to 100")])
def test_long_offset_run_not_of_this_run_fails(case, reason):
    found = runs("values_order.csv", datasheet.read_offset_stats(CASES / case))
    with pytest.raises(datasheet.DatasheetError, match=reason):
        datasheet.check_offset_stats(found, [rows()["offset"]])


def test_limits_judged_both_ways():
    found = runs("values_order.csv")
    assert datasheet.status(found, rows()["hd3"]) == "met"
    assert datasheet.status(found, rows()["pm_otam"]) == "met"


# rows not measured

def test_row_missing_at_a_corner_is_not_measured():
    found = runs("values_missing_corner.csv")
    linearity = rows()["linearity"]
    assert datasheet.corner_value(found, linearity, "ss_cold") == "not measured"
    assert datasheet.extremes(found, linearity) == ("not measured at ss_cold",) * 2
    assert datasheet.status(found, linearity) == "not measured at ss_cold"
    assert datasheet.typical(found, linearity) == "0.151"


def test_row_missing_at_tt_has_no_typical():
    found = runs("values_missing_corner.csv")
    settling = rows()["settling"]
    assert datasheet.typical(found, settling) == "not measured"
    assert datasheet.status(found, settling) == "not measured at tt"


def test_row_missing_everywhere():
    found = runs("values_missing_corner.csv")
    hd3 = rows()["hd3"]
    assert datasheet.extremes(found, hd3) == ("not measured", "not measured")
    assert datasheet.status(found, hd3) == "not measured"
    assert datasheet.mismatch(found, rows()["offset"]) == "not measured (sigma, tt), `make offset-stats` not run"
    line = datasheet.electrical_table(found, [hd3]).splitlines()[-1]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2:5] == ["not measured"] * 3
    assert cells[-1] == "not measured"


# broken inputs

@pytest.mark.parametrize("case", ["values_bad_header.csv", "values_not_a_number.csv", "values_short_line.csv",
                                  "values_twice.csv", "values_unknown_corner.csv", "no_such_values.csv"])
def test_broken_values_fail(case):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / case, CORNERS)


def test_command_log_keeps_figures_only():
    figures = datasheet.read_command_log(CASES / "command_good.log")
    assert figures == {"violations": 0.0, "setup_slack_slow_ns": 4.937, "hold_slack_fast_ns": -0.112}


@pytest.mark.parametrize("case", ["command_garbled.log", "command_twice.log", "command_nan.log",
                                  "command_no_figure.log", "no_such_command.log"])
def test_broken_command_log_fails(case):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_command_log(CASES / case)


def test_command_log_disagreeing_with_values_fails():
    corners, _, benches, found = datasheet.read_config()
    read = datasheet.Runs([CASES / "run_disagree"], corners, benches, found)
    with pytest.raises(datasheet.DatasheetError, match="disagree|command.log"):
        datasheet.check_logs(read, found)


def test_missing_command_log_fails(tmp_path):
    # git keeps no empty folder, so the run folder without its log is built here
    run = tmp_path / "run_no_log"
    (run / "spec/model/tt").mkdir(parents=True)
    shutil.copy(CASES / "run_no_log/spec/values.csv", run / "spec/values.csv")
    corners, _, benches, found = datasheet.read_config()
    with pytest.raises(datasheet.DatasheetError, match="command.log"):
        datasheet.Runs([run], corners, benches, found)


# model noise in both phases

def noise_run(tmp_path, corner=None, old=None, new=None):
    """The model's run of the noise rows, copied, with one line of one corner's log replaced."""
    run = tmp_path / "run_noise"
    shutil.copytree(CASES / "run_noise", run)
    if corner is not None:
        log = run / "spec/model" / corner / "command.log"
        text = log.read_text()
        assert text.count(old) == 1
        log.write_text(text.replace(old, new))
    corners, _, benches, found = datasheet.read_config()
    return datasheet.Runs([run], corners, benches, found), found


def table_line(table, name):
    lines = [line for line in table.splitlines() if line.startswith(f"| `{name}` |") or f"(`{name}`)" in line]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_noise_row_among_the_project_rows():
    noise = rows()["noise"]
    assert (noise.origin, noise.bench, noise.figure) == ("project", "model", "noise_ua_rms")
    assert (noise.maximum, noise.corners) == (0.55, CORNERS)
    assert rows()["model_noise"].origin == "specification"


def test_noise_row_and_terms_present(tmp_path):
    read, found = noise_run(tmp_path)
    datasheet.check_logs(read, found)
    datasheet.check_noise(read)
    project = [row for row in datasheet.electrical_rows(found) if row.origin == "project"]
    cells = table_line(datasheet.electrical_table(read, project), "noise")
    # lowest at ss_cold and highest at ff_hot, neither the first corner
    assert cells[1:5] == ["at most 0.55", "1.25 (ss_cold)", "1.42", "1.63 (ff_hot)"]
    assert cells[-3:] == ["model", "model, run 1", "missed"]

    table = datasheet.model_table(read, found, CORNERS)
    assert table_line(table, "noise_track_ua_rms")[3:7] == ["0.732", "0.662", "0.709", "0.850"]
    assert table_line(table, "noise_hold_ua_rms")[3:7] == ["1.22", "1.06", "1.17", "1.40"]
    assert table_line(table, "noise_ua_rms")[3:7] == ["1.42", "1.25", "1.37", "1.63"]
    assert ".noise in track" in table_line(table, "noise_track_ua_rms")[1]
    assert ".noise in hold" in table_line(table, "noise_hold_ua_rms")[1]
    assert "noise_ota_hold_ua_rms" not in table and "noise_copies_ua_rms" not in table


def test_noise_row_missing_at_a_corner(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run_noise", run)
    values = run / "spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("noise,ss_hot,")))
    corners, _, benches, found = datasheet.read_config()
    read = datasheet.Runs([run], corners, benches, found)
    noise = {row.name: row for row in found}["noise"]
    assert datasheet.status(read, noise) == "not measured at ss_hot"
    assert datasheet.corner_value(read, noise, "ss_hot") == "not measured"
    assert datasheet.corner_value(read, noise, "ff_hot") == "1.63"


@pytest.mark.parametrize("name", ["noise_track_ua_rms", "noise_hold_ua_rms", "noise_ua_rms"])
def test_noise_term_missing_at_a_corner_fails(tmp_path, name):
    log = (CASES / "run_noise/spec/model/ss_hot/command.log").read_text()
    line = next(line for line in log.splitlines(keepends=True) if line.startswith(name + " = "))
    read, found = noise_run(tmp_path, "ss_hot", line, "")
    with pytest.raises(datasheet.DatasheetError, match=f"ss_hot/command.log: no {name}"):
        datasheet.check_noise(read)
    with pytest.raises(datasheet.DatasheetError, match=f"ss_hot/command.log: no {name}"):
        datasheet.model_table(read, found, CORNERS)


@pytest.mark.parametrize("new", ["noise_hold_ua_rms = 1.17147 uA", "noise_hold_ua_rms = nan",
                                 "noise_hold_ua_rms = ", "noise_hold_ua_rms = 1.17147\nnoise_hold_ua_rms = 1.17147"])
def test_garbled_noise_term_fails(tmp_path, new):
    with pytest.raises(datasheet.DatasheetError, match="ss_hot/command.log"):
        noise_run(tmp_path, "ss_hot", "noise_hold_ua_rms = 1.17147", new)


@pytest.mark.parametrize("total", ["2.73894", "1.88080", "0.684745"])
def test_noise_total_not_the_terms_in_power_fails(tmp_path, total):
    # twice the total, the terms added linearly, and half the total
    read, _ = noise_run(tmp_path, "ss_hot", "noise_ua_rms = 1.36949", f"noise_ua_rms = {total}")
    with pytest.raises(datasheet.DatasheetError, match="added in power"):
        datasheet.check_noise(read)


@pytest.mark.parametrize("case", ["parameters_garbled.json", "parameters_unknown_entry.json", "no_such.json"])
def test_broken_parameters_fail(case):
    with pytest.raises(records.RecordError):
        records.load(CASES / case)


def test_marker_must_be_present():
    text = "# title\n<!-- generated by scripts/datasheet.py: model -->\nold\n<!-- end -->\nkept\n"
    replaced = records.replace_section(text, "scripts/datasheet.py", "model", "new")
    assert replaced == "# title\n<!-- generated by scripts/datasheet.py: model -->\nnew\n<!-- end -->\nkept\n"
    with pytest.raises(records.RecordError):
        records.replace_section(text, "scripts/datasheet.py", "curves", "new")
    with pytest.raises(records.RecordError):
        records.replace_section(text, "scripts/model_records.py", "model", "new")


# long records

def ideal_channel(gain=1.0):
    levels = np.linspace(-80e-6, 80e-6, 33)
    middle = 100e-6 / 3
    currents = middle + np.linspace(-80e-6, 80e-6, 5) / 6
    return model.Parameters(
        levels=levels, out_p=100e-6 - gain * levels / 2, out_n=100e-6 + gain * levels / 2,
        memory_p=middle - levels / 6, memory_n=middle + levels / 6,
        delay_current=currents, tau_in=np.zeros(5), tau_mem=np.full(5, 1e-9), gm_out=0.5e-3)


def test_ramp_of_a_linear_channel_has_no_error():
    _, error = records.ramp_error(ideal_channel(gain=1.02))
    assert np.max(np.abs(error)) < 1e-12


def test_records_report_a_failure():
    params = ideal_channel()
    # a cubic term of 1 uA at full scale: end-point error 2 / 3^1.5 uA, HD3 -50 dBc at 80 uA,
    # falling 6 dB per halving of the amplitude, so it misses from 50 uA up
    params.out_n = params.out_n + 1e-6 * (params.levels / 80e-6) ** 3
    params.__post_init__()
    body, missed, total = records.records(params, "a test channel")
    assert (missed, total) == (1 + 10 + 4, 19)
    assert "| 0.385 | 0.3 | missed |" in body
    assert "| 40 | -62.2 | -60 | met |" in body


# rows judged under conditions of their own

def test_rows_with_conditions_take_the_corner_column():
    found = runs("values_conditions.csv")
    table = rows()
    datasheet.check_conditions(found, [table[name] for name in ("pm_ota_a", "pm_ota_a_ff_lv", "offset_ff_cold")])
    assert datasheet.corner_value(found, table["pm_ota_a_ff_lv"], "ff_hot") == "54.3"
    assert datasheet.corner_value(found, table["pm_ota_a_ff_lv"], "tt") == "n/a"
    assert datasheet.corner_value(found, table["pm_ota_a"], "ff_hot") == "56.4"
    assert datasheet.extremes(found, table["pm_ota_a_ff_lv"]) == ("54.3 (ff_hot)", "54.3 (ff_hot)")
    assert datasheet.extremes(found, table["supply_current"]) == ("n/a", "n/a")
    assert datasheet.status(found, table["pm_ota_a_ff_lv"]) == "met"
    assert datasheet.status(found, table["pm_ota_b_ff_lv"]) == "missed"
    assert datasheet.mismatch(found, table["offset_ff_cold"]) == "1.74 (sigma of 100, ff_hot)"
    assert found.values[("pm_ota_a_ff_lv", "ff_hot", None)].folder == "ff_hot_vdd_1.7"
    assert found.values[("offset_ff_cold", "ff_hot", "sigma")].folder == "ff_hot_temp_-40"


@pytest.mark.parametrize("name", ["pm_ota_a", "pm_ota_a_ff_lv"])
def test_row_measured_under_other_conditions_fails(name):
    found = runs("values_conditions.csv")
    table = rows()
    # the plain row's value stands under the condition row's name, and the other way round
    other = {"pm_ota_a": "pm_ota_a_ff_lv", "pm_ota_a_ff_lv": "pm_ota_a"}[name]
    found.values[(name, "ff_hot", None)] = found.values[(other, "ff_hot", None)]
    with pytest.raises(datasheet.DatasheetError, match="measured at"):
        datasheet.check_conditions(found, [table[name]])


def test_garbled_condition_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        runs("values_condition_garbled.csv")
