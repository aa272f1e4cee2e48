import numpy as np
import pytest

from zvs import contributions, measure, model, model_bench

AMPLITUDE = 80e-6
OMEGA = 2 * np.pi * 1.875e6
MIDDLE = 100e-6 / 3


def channel(gain=1.0, tau0=1e-9, tau2=0.0, tau_in=0.0, **keywords):
    """An ideal channel whose sides copy their memory share, with tau_mem = tau0 + tau2 (I - I0)^2."""
    levels = np.linspace(-AMPLITUDE, AMPLITUDE, 33)
    currents = MIDDLE + np.linspace(-AMPLITUDE, AMPLITUDE, 5) / 6
    return model.Parameters(
        levels=levels,
        out_p=100e-6 - gain * levels / 2, out_n=100e-6 + gain * levels / 2,
        memory_p=MIDDLE - levels / 6, memory_n=MIDDLE + levels / 6,
        delay_current=currents, tau_in=np.full(5, tau_in),
        tau_mem=tau0 + tau2 * (currents - MIDDLE) ** 2,
        gm_out=0.5e-3, **keywords)


def test_pure_tau_gives_known_hd3():
    # held = i - (tau0 + tau2 i^2 / 36) di/dt, so HD3 = tau2 A^2 omega / 144
    target = -70.0
    tau2 = 10 ** (target / 20) * 144 / (AMPLITUDE**2 * OMEGA)
    assert model.hd3_dbc(channel(tau2=tau2)) == pytest.approx(target, abs=0.5)
    assert model.hd3_dbc(channel(tau2=2 * tau2)) == pytest.approx(target + 6.02, abs=0.5)


def test_constant_delay_gives_no_hd3():
    assert model.hd3_dbc(channel(tau0=2e-9, tau_in=0.5e-9)) < -120


def test_gain_error_sign():
    assert model.gain_error(channel(gain=1.01)) == pytest.approx(0.01, rel=1e-3)
    assert model.gain_error(channel(gain=0.98)) == pytest.approx(-0.02, rel=1e-3)


def test_held_error_picks_the_worse_end_in_both_orders():
    for first, second in ((0.3e-6, -0.7e-6), (-0.7e-6, 0.3e-6)):
        params = channel()
        params.out_n = params.out_n + np.interp(params.levels, [-AMPLITUDE, AMPLITUDE], [first, second])
        params.__post_init__()
        assert model.held_error(params) == pytest.approx(0.7e-6, rel=1e-3)


def test_pedestal_and_droop_signs():
    params = channel(pedestal_gate_p=(1e-3, 1e-3), pedestal_gate_n=(3e-3, 3e-3), drift_p=0.0, drift_n=100.0)
    # side n drives the positive output: 0.5 mS times 2 mV, and 100 V/s over 64 periods
    assert model.pedestal(params) == pytest.approx(1e-6, rel=1e-6)
    assert model.droop(params) == pytest.approx(0.5e-3 * 100 * 64 * 25e-9, rel=1e-6)
    swapped = channel(drift_p=100.0, drift_n=0.0)
    assert model.droop(swapped) == pytest.approx(-model.droop(params), rel=1e-6)


def test_ktc_noise_known_answer():
    params = channel(tau0=1e-9)
    cm = 1e-9 * 0.5e-3 / 3
    expected = np.sqrt(2) * 0.5e-3 * np.sqrt(model.BOLTZMANN * params.temperature / cm)
    assert model.noise_ktc(params) == pytest.approx(expected, rel=1e-6)


def test_too_few_currents_fail():
    with pytest.raises(measure.MeasureError):
        model.Parameters(levels=np.linspace(-1, 1, 9), out_p=np.zeros(9), out_n=np.zeros(9),
                         memory_p=np.ones(9), memory_n=np.ones(9), delay_current=np.array([1.0, 2.0]),
                         tau_in=np.zeros(2), tau_mem=np.ones(2), gm_out=1e-3)


def test_not_finite_block_result_fails():
    with pytest.raises(measure.MeasureError):
        channel(tau0=float("nan"))


def ac_line(level, tau_in, tau_mem):
    """An ac_level line for one level with single delays on both sides."""
    omega = OMEGA
    memory_p, memory_n = MIDDLE - level / 6, MIDDLE + level / 6
    kprime_p = -0.5 / 3 * np.exp(-1j * omega * tau_in(memory_p))
    kprime_n = 0.5 / 3 * np.exp(-1j * omega * tau_in(memory_n))
    gate_p = kprime_p * 1e3 * np.exp(-1j * omega * tau_mem(memory_p))
    gate_n = kprime_n * 1e3 * np.exp(-1j * omega * tau_mem(memory_n))
    values = [memory_p, memory_n, 3e-4]
    for phasor in (kprime_p, kprime_n, gate_p, gate_n, 3 * kprime_p, 3 * kprime_n):
        values += [phasor.real, phasor.imag]
    return f"ac_level {level:g} " + " ".join(f"{value:.9g}" for value in values)


def test_delays_known_answer():
    def tau_in(current):
        return 0.5e-9 * MIDDLE / current

    def tau_mem(current):
        return 1e-9 + 1e-5 * (current - MIDDLE)

    text = "\n".join(ac_line(level, tau_in, tau_mem) for level in reversed(model_bench.LEVELS))
    current, found_in, found_mem = model_bench.delays(model_bench.read_ac_levels(text))
    assert np.all(np.diff(current) >= 0)
    assert found_in == pytest.approx(tau_in(current), rel=1e-3)
    assert found_mem == pytest.approx(tau_mem(current), rel=1e-3)


def test_missing_garbled_or_repeated_level_fails():
    lines = [ac_line(level, lambda i: 0.5e-9, lambda i: 1e-9) for level in model_bench.LEVELS]
    with pytest.raises(measure.MeasureError):
        model_bench.read_ac_levels("\n".join(lines[1:]))
    with pytest.raises(measure.MeasureError):
        model_bench.read_ac_levels("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]))
    with pytest.raises(measure.MeasureError):
        model_bench.read_ac_levels("\n".join(lines[:-1] + [lines[-1].replace("e-", "x-", 1)]))
    with pytest.raises(measure.MeasureError):
        model_bench.read_ac_levels("\n".join(lines + lines[:1]))


def test_wrong_sign_transfer_fails():
    line = ac_line(0.0, lambda i: 0.5e-9, lambda i: 1e-9)
    words = line.split()
    words[5] = str(-float(words[5]))
    lines = [ac_line(level, lambda i: 0.5e-9, lambda i: 1e-9) for level in model_bench.LEVELS if level != 0.0]
    with pytest.raises(measure.MeasureError):
        model_bench.delays(model_bench.read_ac_levels("\n".join(lines + [" ".join(words)])))


def hold_record(path, drift_p, drift_n, steps=(-1e-3, 2e-3)):
    time = np.arange(0, 1900e-9, 0.1e-9)
    phase = np.zeros_like(time)
    for k in list(range(4)) + list(range(68, 72)):
        phase[(time > k * 25e-9 + 1e-9) & (time < k * 25e-9 + 13.1e-9)] = 1.8
    falls = np.array([k * 25e-9 + 13.1e-9 for k in (3, 71)])
    held_p = steps[0] * ((time > falls[0]).astype(float) + (time > falls[1]))
    held_n = steps[1] * ((time > falls[0]).astype(float) + (time > falls[1]))
    gate_p = 0.8 + drift_p * np.clip(time - falls[0], 0, 1600e-9) + held_p
    gate_n = 0.9 + drift_n * np.clip(time - falls[0], 0, 1600e-9) + held_n
    rows = np.column_stack([time, phase, gate_p, gate_n, gate_p * 0, gate_n * 0])
    np.savetxt(path, rows, header="time phase1 gate_p gate_n out_p out_n", comments="")


def test_hold_figures_known_answer(tmp_path):
    path = tmp_path / "hold.dat"
    hold_record(path, drift_p=50.0, drift_n=-20.0)
    figures = model_bench.hold_figures(path, 1.8)
    assert figures["drift_p"] == pytest.approx(50.0, rel=1e-3)
    assert figures["drift_n"] == pytest.approx(-20.0, rel=1e-3)
    assert figures["pedestal_p"][0] == pytest.approx(-1e-3, rel=0.02)
    assert figures["pedestal_n"][0] == pytest.approx(2e-3, rel=0.02)


def test_hold_record_with_missing_column_fails(tmp_path):
    path = tmp_path / "hold.dat"
    np.savetxt(path, np.zeros((5, 3)), header="time phase1 gate_p", comments="")
    with pytest.raises(Exception):
        model_bench.hold_figures(path, 1.8)


DELAY = 11e-9


def test_white_spectrum_in_hold_matches_its_closed_form():
    # integral of 4 sin^2(pi f dt) S0 from f1 to f2
    low, high, power = 1e3, 1e10, (20e-9) ** 2
    frequency = np.geomspace(low, high, 71)
    closed = power * (2 * (high - low) - (np.sin(2 * np.pi * high * DELAY) - np.sin(2 * np.pi * low * DELAY)) / (np.pi * DELAY))
    found = model.band_power(frequency, np.full(71, 20e-9), DELAY)
    assert found == pytest.approx(closed, rel=1e-3)
    assert model.band_power(frequency, np.full(71, 20e-9)) == pytest.approx(power * (high - low), rel=1e-3)


def test_spectrum_where_the_weight_vanishes_is_not_sampled():
    assert model.hold_weight([1 / DELAY, 2 / DELAY], DELAY) == pytest.approx([0, 0], abs=1e-12)
    assert model.hold_weight(1.5 / DELAY, DELAY) == pytest.approx(4.0)

    def line(centre):
        frequency = np.sort(np.concatenate([np.geomspace(1e3, 1e10, 71), centre * np.linspace(0.999, 1.001, 21)]))
        density = np.where(np.abs(frequency / centre - 1) <= 1e-3, 1e-6, 0.0)
        return frequency, density

    at_zero = line(2 / DELAY)
    at_peak = line(1.5 / DELAY)
    assert model.band_power(*at_zero, DELAY) < 1e-3 * model.band_power(*at_zero)
    assert model.band_power(*at_peak, DELAY) == pytest.approx(4 * model.band_power(*at_peak), rel=0.01)


def test_noise_terms_add_in_power():
    params = channel(gate_noise_v=1e-3, gate_noise_hold_v=2e-3, output_noise_hold=0.6e-6)
    # 0.5 mS through the gate: 0.5 uA frozen, 1 uA and 0.6 uA added in hold
    assert model.noise_track(params) == pytest.approx(0.5e-6, rel=1e-9)
    assert model.noise_hold(params) == pytest.approx(np.hypot(1e-6, 0.6e-6), rel=1e-9)
    assert model.noise(params) == pytest.approx(np.sqrt(0.25 + 1 + 0.36) * 1e-6, rel=1e-9)


def raw_file(path, names, values, flags="real"):
    values = np.asarray(values, float)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def noise_run(path, devices, frequency=np.geomspace(1e3, 1e10, 71)):
    """A raw file whose devices have white densities, each with a thermal part and a zero flicker part."""
    names, columns = ["frequency"], [frequency]
    for name, density in devices.items():
        names += [name, name + "_thermal", name + "_1overf"] if name.startswith("onoise_r") else [name, name + ".id", name + ".1overf"]
        columns += [np.full(len(frequency), density)] * 2 + [np.zeros(len(frequency))]
    total = np.sqrt(sum(density**2 for density in devices.values()))
    names.append("onoise_spectrum")
    columns.append(np.full(len(frequency), total))
    raw_file(path, names, np.column_stack(columns))


CORE = """.subckt zvs_core VDD VSS PHI1 GP AP
X0 a_fm IBIAS_A VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1
X1 XP PHI1 AP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X2 net_1 CMSA_DRIVE VSS sky130_fd_pr__res_high_po_0p35 l=11.88
X3 YP GP
+ sop1 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.5
.ends zvs_core
"""


def test_contributions_known_answer(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    core = contributions.core_devices(netlist)
    gate = {"onoise.m.xzvs.x0.msky130_fd_pr__nfet_01v8": 3e-9, "onoise.m.xzvs.x1.msky130_fd_pr__nfet_01v8_lvt": 1e-9,
            "onoise_r.xzvs.x2.x0.rbody": 2e-9, "onoise_rinp": 1e-9}
    output = {"onoise.m.xzvs.x3.msky130_fd_pr__nfet_01v8": 4e-12, "onoise.m.xadcp.msky130_fd_pr__pfet_01v8_lvt": 3e-12}
    noise_run(tmp_path / "track.raw", gate)
    noise_run(tmp_path / "gate.raw", gate)
    noise_run(tmp_path / "out.raw", output)
    runs = {"track": contributions.read_raw(tmp_path / "track.raw"), "hold_gate": contributions.read_raw(tmp_path / "gate.raw"),
            "hold_output": contributions.read_raw(tmp_path / "out.raw")}
    rows = contributions.table(runs, DELAY, core)
    assert {key: row["group"] for key, row in rows.items()} == {
        "xzvs.x0": "ota", "xzvs.x1": "switches", "xzvs.x2": "resistors", "rinp": "input", "xzvs.x3": "copies", "xadcp": "adc"}
    band = 1e10 - 1e3
    assert rows["xzvs.x0"]["track"] == pytest.approx(9e-18 * band, rel=1e-3)
    assert rows["xzvs.x0"]["hold_gate"] == pytest.approx(2 * 9e-18 * band, rel=1e-2)
    # the adc's own input stage is left out of the channel's output noise
    assert contributions.channel_power(rows, "hold_output") == pytest.approx(16e-24 * band, rel=1e-3)
    groups = contributions.by_group(contributions.output_power(rows, 0.5e-3))
    assert groups["ota"]["track"] == pytest.approx(0.25e-6 * 9e-18 * band, rel=1e-3)


def test_missing_garbled_or_narrow_noise_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        contributions.read_raw(tmp_path / "none.raw")
    noise_run(tmp_path / "good.raw", {"onoise_rinp": 1e-9})
    data = (tmp_path / "good.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(measure.MeasureError):
        contributions.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_bytes(data.replace(b"Binary:", b"Values:"))
    with pytest.raises(measure.MeasureError):
        contributions.read_raw(tmp_path / "text.raw")
    raw_file(tmp_path / "nan.raw", ["frequency", "onoise_spectrum"], [[1e3, np.nan], [1e10, 1e-9]])
    with pytest.raises(measure.MeasureError):
        contributions.read_raw(tmp_path / "nan.raw")
    noise_run(tmp_path / "narrow.raw", {"onoise_rinp": 1e-9}, frequency=np.geomspace(1e3, 1e7, 20))
    narrow = contributions.read_raw(tmp_path / "narrow.raw")
    with pytest.raises(measure.MeasureError):
        contributions.table({"track": narrow, "hold_gate": narrow, "hold_output": narrow}, DELAY, {})


def test_contributions_that_miss_part_of_the_total_fail(tmp_path):
    noise_run(tmp_path / "run.raw", {"onoise_rinp": 1e-9, "onoise_rinn": 1e-9})
    vectors = contributions.read_raw(tmp_path / "run.raw")
    del vectors["onoise_rinn"], vectors["onoise_rinn_thermal"], vectors["onoise_rinn_1overf"]
    with pytest.raises(measure.MeasureError):
        contributions.table({"track": vectors, "hold_gate": vectors, "hold_output": vectors}, DELAY, {})


def test_device_outside_the_known_blocks_fails(tmp_path):
    noise_run(tmp_path / "run.raw", {"onoise_rstray": 1e-9})
    vectors = contributions.read_raw(tmp_path / "run.raw")
    with pytest.raises(measure.MeasureError):
        contributions.table({"track": vectors, "hold_gate": vectors, "hold_output": vectors}, DELAY, {})


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) != 0


def test_parameters_round_trip(tmp_path):
    params = channel(tau2=0.5, pedestal_gate_p=(1e-4, 2e-4), drift_n=3.0)
    params.save(tmp_path / "parameters.json")
    again = model.Parameters.load(tmp_path / "parameters.json")
    assert model.hd3_dbc(again) == pytest.approx(model.hd3_dbc(params), abs=1e-9)
    assert model.droop(again) == pytest.approx(model.droop(params))


def test_garbled_or_missing_parameters_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.Parameters.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"levels\": [1, 2")
    with pytest.raises(measure.MeasureError):
        model.Parameters.load(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text("{\"levels\": [1, 2]}")
    with pytest.raises(measure.MeasureError):
        model.Parameters.load(tmp_path / "short.json")


def test_ramp_error_is_the_delay_onset():
    # a constant 1 ns delay shows only where the ramp starts: tau times the slope of 160 uA over 63 periods
    params = channel(tau0=1e-9)
    slope = 160e-6 / (63 * 25e-9)
    assert model.ramp_error(params) == pytest.approx(1e-9 * slope, rel=0.02)
    assert model.ramp_error(params, onset=False) < 1e-12


def test_unit_area_reads_the_named_device(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell a b\n"
                       "xm1 a b c d sky130_fd_pr__nfet_01v8 w=8.3 l=0.61 ad=2.407 $ unit, l=0.5 in the comment\n"
                       "xm10 a b c d sky130_fd_pr__nfet_01v8 w=2 l=4\n.ends\n")
    assert model_bench.unit_area(netlist, "xm1") == pytest.approx(8.3 * 0.61e-12, rel=1e-9, abs=0)
    assert model_bench.unit_area(netlist, "xm10") == pytest.approx(8e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", [
    "xm2 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    "xm1 a b c d sky130_fd_pr__nfet_01v8 w=1\n",
    "xm1 a b c d sky130_fd_pr__nfet_01v8 w=1u l=1\n",
    "xm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0\n",
    "xm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\nxm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n",
])
def test_unit_area_refuses_a_missing_or_garbled_size(tmp_path, text):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_area(netlist, "xm1")


def test_unit_area_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_area(tmp_path / "absent.sp", "xm1")
