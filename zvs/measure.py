import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, signal, level, direction):
    """Times at which signal crosses level, rising or falling, by linear interpolation."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    time = np.asarray(time, float)
    signal = np.asarray(signal, float) - level
    if direction == "fall":
        signal = -signal
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, signal, start, stop):
    """Time average of signal over [start, stop], trapezoidal."""
    if stop <= start:
        raise MeasureError("empty window")
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (stop - start))


def held_values(time, signal, sample_times, start, stop):
    """Mean of signal from start to stop after each sampling instant."""
    return np.array([window_mean(time, signal, t + start, t + stop) for t in sample_times])


def folded_bin(frequency_bin, samples):
    """Bin at which a tone of so many cycles in a record of so many samples appears after sampling."""
    index = frequency_bin % samples
    return min(index, samples - index)


def hd3_dbc(samples, cycles, fold=False):
    """Third harmonic against the fundamental of a coherently sampled record, in dBc.

    Without fold, a third harmonic above half the sampling rate is refused. With fold, it is read in
    the bin where sampling folds it, unless that is the fundamental's bin or DC.
    """
    samples = np.asarray(samples, float)
    count = len(samples)
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles is no fundamental of {count} samples")
    if not fold:
        if 3 * cycles >= count / 2:
            raise MeasureError(f"third harmonic of {cycles} cycles does not fit {count} samples")
        harmonic = 3 * cycles
    else:
        harmonic = folded_bin(3 * cycles, count)
        if harmonic in (0, cycles):
            raise MeasureError(f"the third harmonic of {cycles} cycles in {count} samples folds onto "
                               "the fundamental or DC")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(max(spectrum[harmonic], 1e-30) / fundamental))


def endpoint_error(stimulus, response):
    """Deviation of response from the line through its two end points, per point."""
    stimulus = np.asarray(stimulus, float)
    response = np.asarray(response, float)
    if len(stimulus) != len(response) or len(stimulus) < 3:
        raise MeasureError("need at least three paired points")
    if stimulus[-1] == stimulus[0]:
        raise MeasureError("end points have the same stimulus")
    slope = (response[-1] - response[0]) / (stimulus[-1] - stimulus[0])
    line = response[0] + slope * (stimulus - stimulus[0])
    return response - line


def worst(values):
    """Largest magnitude, sign dropped."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError("nothing to judge")
    return float(np.max(np.abs(values)))


def settling_time(time, signal, start, stop, final, tolerance):
    """Time from start until signal stays within tolerance of final, up to stop.

    Returns (seconds, settled). When the signal is still outside the band at stop,
    the time to stop is returned as a lower bound with settled False.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("settling window lies outside the record")
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    error = np.abs(signal[inside] - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == len(t) - 1:
        return stop - start, False
    # interpolate the last exit from the band
    e0, e1 = error[last], error[last + 1]
    fraction = (e0 - tolerance) / (e0 - e1)
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start), True


def phase_margin(frequency, loop_gain):
    """Phase margin and unity-gain frequency of a loop gain T, closed loop 1/(1+T).

    The margin is 180 degrees plus the unwrapped phase of T where |T| first falls through 1.
    """
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falling.size == 0:
        raise MeasureError("loop gain never falls through one")
    i = falling[0]
    lm0, lm1 = np.log(magnitude[i]), np.log(magnitude[i + 1])
    fraction = lm0 / (lm0 - lm1)
    logf = np.log(frequency[i]) + fraction * (np.log(frequency[i + 1]) - np.log(frequency[i]))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} degrees, not a negative-feedback loop")
    crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
    return float(180.0 + crossing_phase), float(np.exp(logf))
