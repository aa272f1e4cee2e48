"""Behavioural model of the channel's held output.

Each side holds the current of its memory gate at the instant phi1 falls. The gate follows the
side's input through two delays, the input stage's tau_in(I) and the memory loop's tau_mem(I),
both set by that side's current, so the held differential output is

    held = F_n(i - tau_n di/dt) - F_p(i - tau_p di/dt) + pedestal + residual

with F the static transfer of each side in track, tau = tau_in + tau_mem, pedestal the charge
that each switch leaves on its gate, and residual the part of the last step that the memory loop
has not settled when phi1 ends.
"""
import json
from dataclasses import dataclass, field, fields

from pathlib import Path

import numpy as np

from zvs import measure

BOLTZMANN = 1.380649e-23
PERIOD = 25e-9
TRACK_TIME = 12e-9


@dataclass
class Parameters:
    # static transfer in track: input levels (A) and each side's output current (A)
    levels: np.ndarray
    out_p: np.ndarray
    out_n: np.ndarray
    # memory currents (K' shares) at those levels
    memory_p: np.ndarray
    memory_n: np.ndarray
    # delays to the memory gate against memory current, each side pooled (A, s)
    delay_current: np.ndarray
    tau_in: np.ndarray
    tau_mem: np.ndarray
    # output transconductance of each gate, all three output units (S)
    gm_out: float
    # gate step of each side as phi1 falls, at +full scale and -full scale of the input (V)
    pedestal_gate_p: tuple = (0.0, 0.0)
    pedestal_gate_n: tuple = (0.0, 0.0)
    # gate drift in hold (V/s), each side
    drift_p: float = 0.0
    drift_n: float = 0.0
    # differential gate noise that phi1 freezes (V rms), the gate's change in hold up to the adc's
    # sample (V rms), and the output noise in hold with the gates still (A rms)
    gate_noise_v: float = 0.0
    gate_noise_hold_v: float = 0.0
    output_noise_hold: float = 0.0
    temperature: float = 300.15
    # mismatch: split unit gm (S) and threshold sigma (V), memory unit threshold sigma (V)
    gm_split: float = 0.0
    sigma_vt_split: float = 0.0
    sigma_vt_memory: float = 0.0
    delay_order: int = 2
    transfer_order: int = 5
    fits: dict = field(default_factory=dict)

    def __post_init__(self):
        arrays = [self.levels, self.out_p, self.out_n, self.memory_p, self.memory_n]
        if len({len(array) for array in arrays}) != 1 or len(self.levels) < self.transfer_order + 1:
            raise measure.MeasureError("the static transfer needs equal arrays of more points than its order")
        if len(self.delay_current) < 3 or len({len(self.delay_current), len(self.tau_in), len(self.tau_mem)}) != 1:
            raise measure.MeasureError("tau(I) needs at least three memory currents")
        if not np.all(np.isfinite(np.concatenate([np.asarray(a, float) for a in arrays + [self.tau_in, self.tau_mem]]))):
            raise measure.MeasureError("a block result is not a finite number")
        if self.gm_out <= 0 or np.any(np.asarray(self.tau_mem) <= 0):
            raise measure.MeasureError("gm_out and tau_mem must be positive")
        scale = np.max(np.abs(self.levels))
        self.fits = {
            "scale": scale,
            "out_p": np.polyfit(self.levels / scale, self.out_p, self.transfer_order),
            "out_n": np.polyfit(self.levels / scale, self.out_n, self.transfer_order),
            "memory_p": np.polyfit(self.levels / scale, self.memory_p, 3),
            "memory_n": np.polyfit(self.levels / scale, self.memory_n, 3),
            "tau_in": np.polyfit(self.delay_current, self.tau_in, self.delay_order),
            "tau_mem": np.polyfit(self.delay_current, self.tau_mem, self.delay_order),
        }

    def save(self, path):
        record = {}
        for item in fields(self):
            if item.name == "fits":
                continue
            value = getattr(self, item.name)
            record[item.name] = np.asarray(value).tolist() if isinstance(value, (np.ndarray, tuple)) else value
        Path(path).write_text(json.dumps(record, indent=1))

    @classmethod
    def load(cls, path):
        """Parameters written by save; a missing or unknown entry fails."""
        path = Path(path)
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no such file")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise measure.MeasureError(f"{path}: {error}") from None
        names = {item.name for item in fields(cls)} - {"fits"}
        unknown = set(record) - names
        if unknown:
            raise measure.MeasureError(f"{path}: unknown entries {', '.join(sorted(unknown))}")
        arrays = {"levels", "out_p", "out_n", "memory_p", "memory_n", "delay_current", "tau_in", "tau_mem"}
        try:
            values = {name: np.asarray(value, float) if name in arrays else value for name, value in record.items()}
            for name in ("pedestal_gate_p", "pedestal_gate_n"):
                if name in values:
                    values[name] = tuple(values[name])
            return cls(**values)
        except (TypeError, ValueError) as error:
            raise measure.MeasureError(f"{path}: {error}") from None

    # fitted functions
    def transfer(self, side, level):
        return np.polyval(self.fits["out_" + side], np.asarray(level) / self.fits["scale"])

    def memory_current(self, side, level):
        return np.polyval(self.fits["memory_" + side], np.asarray(level) / self.fits["scale"])

    def delay(self, current):
        return np.polyval(self.fits["tau_in"], current) + np.polyval(self.fits["tau_mem"], current)

    def memory_tau(self, current):
        return np.polyval(self.fits["tau_mem"], current)

    @property
    def memory_gm(self):
        return self.gm_out / 3

    @property
    def cm(self):
        """Hold capacitance that the memory loop sees, Cm = tau_mem gm_MM at the middle current."""
        middle = 0.5 * (self.memory_current("p", 0.0) + self.memory_current("n", 0.0))
        return float(self.memory_tau(middle) * self.memory_gm)


def pedestal_current(params, side, level):
    """Output step of one side as phi1 falls, linear in the input between the two measured levels."""
    gate = params.pedestal_gate_p if side == "p" else params.pedestal_gate_n
    scale = params.fits["scale"]
    slope = (gate[0] - gate[1]) / (2 * scale)
    middle = 0.5 * (gate[0] + gate[1])
    return params.gm_out * (middle + slope * np.asarray(level))


def held(params, level, slope, previous=None):
    """Held differential output for input levels and their slopes at the sampling instants."""
    level = np.asarray(level, float)
    slope = np.asarray(slope, float)
    sides = {}
    for side in ("p", "n"):
        current = params.memory_current(side, level)
        lagged = level - params.delay(current) * slope
        value = params.transfer(side, lagged) + pedestal_current(params, side, level)
        if previous is not None:
            step = params.transfer(side, level) - params.transfer(side, np.asarray(previous, float))
            value = value - step * np.exp(-TRACK_TIME / params.memory_tau(current))
        sides[side] = value
    # side p drives ADCN and side n drives ADCP
    return sides["n"] - sides["p"]


def sine_record(amplitude, frequency, samples=64, rate=1 / PERIOD):
    times = np.arange(samples) / rate
    phase = 2 * np.pi * frequency * times
    level = amplitude * np.sin(phase)
    slope = amplitude * 2 * np.pi * frequency * np.cos(phase)
    previous = amplitude * np.sin(phase - 2 * np.pi * frequency / rate)
    return level, slope, previous


def hd3_dbc(params, amplitude=80e-6, frequency=1.875e6, samples=64, rate=1 / PERIOD):
    cycles = frequency * samples / rate
    if abs(cycles - round(cycles)) > 1e-9:
        raise measure.MeasureError(f"{frequency:g} Hz is not coherent in {samples} samples")
    level, slope, previous = sine_record(amplitude, frequency, samples, rate)
    return measure.hd3_dbc(held(params, level, slope, previous), int(round(cycles)))


def gain_error(params, amplitude=80e-6):
    """Slope of the held output against the input, end point to end point, less one."""
    ends = np.array([-amplitude, amplitude])
    response = held(params, ends, np.zeros(2))
    return float((response[1] - response[0]) / (2 * amplitude) - 1)


def held_error(params, amplitude=80e-6, points=17):
    """Largest static error of the held output against its input over the range (A)."""
    level = np.linspace(-amplitude, amplitude, points)
    return measure.worst(held(params, level, np.zeros(points)) - level)


def ramp_record(params, amplitude=80e-6, samples=64, onset=True):
    """Input levels of a ramp over the range, one sample a period, and the end-point error at each (A).

    With onset, the first sample is taken as the ramp starts, as in the channel's ramp testbench, so it
    carries no delay while every later one lags by tau di/dt.
    """
    level = np.linspace(-amplitude, amplitude, samples)
    slope = np.full(samples, 2 * amplitude / ((samples - 1) * PERIOD))
    if onset:
        slope[0] = 0.0
    return level, measure.endpoint_error(level, held(params, level, slope, level - slope * PERIOD))


def ramp_error(params, amplitude=80e-6, samples=64, onset=True):
    """Worst end-point error of the ramp record (A)."""
    return measure.worst(ramp_record(params, amplitude, samples, onset)[1])


def offset(params):
    """Held differential output at zero input, from the static transfer and the pedestals."""
    return float(held(params, np.zeros(1), np.zeros(1))[0])


def pedestal(params):
    """Differential output step as phi1 falls, at zero input."""
    return float(pedestal_current(params, "n", 0.0) - pedestal_current(params, "p", 0.0))


def droop(params, periods=64):
    """Change of the held differential output over a hold of so many periods."""
    hold = periods * PERIOD
    return float(params.gm_out * (params.drift_n - params.drift_p) * hold)


def leakage_into_a(params):
    """Current into each node A that the gate drift implies, I_A = Cm dVG/dt (A), side p and n."""
    return params.cm * params.drift_p, params.cm * params.drift_n


def offset_sigma(params):
    """Differential output offset sigma from the split and memory-unit thresholds.

    A threshold step on the K' unit moves two thirds of its gm times the step into the memory, and one
    on either K unit a third, so the split contributes sqrt(2/3) gm sigma per side before the copy gain
    of three. The memory unit's step reaches the output three times, each output unit's once.
    """
    split = np.sqrt(2 / 3) * params.gm_split * params.sigma_vt_split * 3
    memory = 3 * params.memory_gm * params.sigma_vt_memory
    output = np.sqrt(3) * params.memory_gm * params.sigma_vt_memory
    return float(np.sqrt(2) * np.sqrt(split**2 + memory**2 + output**2))


def noise_ktc(params):
    """kT/C of Cm through both output copies, the plan's first estimate (A rms, differential)."""
    return float(np.sqrt(2) * params.gm_out * np.sqrt(BOLTZMANN * params.temperature / params.cm))


def hold_weight(frequency, delay):
    """Share of a hold-phase spectrum that reaches a sample taken delay after phi1 falls.

    The gate holds G_s plus what its noise did since the sampling instant, v(t_s + dt) - v(t_s), whose
    power spectrum is |1 - exp(-j 2 pi f dt)|^2 = 4 sin^2(pi f dt) times that of v.
    """
    return 4 * np.sin(np.pi * np.asarray(frequency, float) * delay) ** 2


def band_power(frequency, density, delay=None, points_per_period=64):
    """Integral of density^2 over the spectrum's band, weighted by hold_weight when a delay is given.

    The density is interpolated in log-log onto a grid that has points_per_period points in every
    period 1/delay of the weight, because ngspice's logarithmic sweep is far too coarse for the weight's
    ripple above 1/delay.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise measure.MeasureError("a spectrum needs equal arrays of at least two points")
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasureError("a spectrum needs rising positive frequencies and finite densities")
    low, high = frequency[0], frequency[-1]
    grid = np.union1d(frequency, np.geomspace(low, high, 4000))
    if delay is not None:
        grid = np.union1d(grid, np.linspace(low, high, int(np.ceil((high - low) * delay * points_per_period)) + 1))
    floor = 1e-300
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density**2, floor))))
    if delay is not None:
        power = power * hold_weight(grid, delay)
    return float(np.trapezoid(power, grid))


def noise_track(params):
    """Gate noise that phi1 freezes, through the output copies (A rms, differential)."""
    return float(params.gm_out * params.gate_noise_v)


def noise_hold(params):
    """Noise that the adc's sample adds in hold (A rms, differential): the gate's change since phi1 fell
    through the output copies, and the copies' own noise straight into the adc."""
    return float(np.hypot(params.gm_out * params.gate_noise_hold_v, params.output_noise_hold))


def noise(params):
    """Held output noise (A rms, differential), both phases added in power."""
    return float(np.hypot(noise_track(params), noise_hold(params)))
