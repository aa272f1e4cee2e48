import numpy as np
import pytest

from zvs import measure, model, model_bench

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


def test_noise_spectrum_short_of_the_band_fails(tmp_path):
    path = tmp_path / "noise.dat"
    frequency = np.logspace(3, 7, 20)
    np.savetxt(path, np.column_stack([frequency, np.full(20, 1e-8)]), header="frequency onoise_spectrum", comments="")
    with pytest.raises(measure.MeasureError):
        model_bench.integrated(path, "onoise_spectrum")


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
