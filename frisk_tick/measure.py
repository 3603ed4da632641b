import numpy as np


class MeasurementError(ValueError):
    pass


def crossings(time, signal, level, edge):
    """Interpolated times where signal passes level; edge is 'rise' or 'fall'."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float) - level
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal, non-trivial arrays")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time) > 0):
        raise MeasurementError("signal not finite or time not increasing")
    if edge == "rise":
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    else:
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock(time, signal, level, cycles):
    """Frequency (mean of rising and falling periods) and duty over `cycles` periods."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if rises.size < cycles + 1 or falls.size < cycles + 1:
        raise MeasurementError(f"{rises.size} rising and {falls.size} falling edges, "
                               f"{cycles + 1} of each needed")
    rises = rises[-(cycles + 1):]
    falls = falls[falls > rises[0]]
    if falls.size < cycles:
        raise MeasurementError("too few falling edges after the first rising edge")
    falls = falls[:cycles]
    period_rise = (rises[-1] - rises[0]) / cycles
    period = 0.5 * (period_rise + (falls[-1] - falls[0]) / (cycles - 1)) if cycles > 1 else period_rise
    high = falls - rises[:-1]
    if np.any(high <= 0) or np.any(high >= period_rise * 1.5):
        raise MeasurementError("edges out of order")
    return 1.0 / period, 100.0 * np.mean(high) / period, rises


def per_cycle(time, signal, edges):
    """Mean and half peak-to-peak of signal in each cycle between successive edges."""
    means, amplitudes = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time < stop)
        if np.count_nonzero(inside) < 8:
            raise MeasurementError("fewer than 8 points in a cycle")
        t, v = time[inside], signal[inside]
        means.append(np.trapezoid(v, t) / (t[-1] - t[0]))
        amplitudes.append(0.5 * (v.max() - v.min()))
    return np.array(means), np.array(amplitudes)


def growth(amplitudes):
    """Relative growth of an amplitude per cycle, from a straight-line fit."""
    amplitudes = np.asarray(amplitudes, float)
    if amplitudes.size < 4 or np.any(amplitudes <= 0):
        raise MeasurementError("growth needs at least 4 positive cycle amplitudes")
    slope = np.polyfit(np.arange(amplitudes.size), amplitudes, 1)[0]
    return slope / np.mean(amplitudes)


def window_stats(time, signal, edges, span):
    """Mean and drift of the cycle means, and mean and relative drift of the cycle amplitudes."""
    means, amplitudes = per_cycle(time, signal, edges)
    if means.size < 2 * span:
        raise MeasurementError(f"{means.size} cycles, {2 * span} needed")
    mean_drift = np.mean(means[-span:]) - np.mean(means[:span])
    amplitude = np.mean(amplitudes)
    amplitude_drift = (np.mean(amplitudes[-span:]) - np.mean(amplitudes[:span])) / amplitude
    return np.mean(means), mean_drift, amplitude, amplitude_drift


def average(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no samples in the averaging window")
    t, v = time[inside], signal[inside]
    return np.trapezoid(v, t) / (t[-1] - t[0])


def fundamental(time, signal, frequency, start, stop):
    """Mean and in-phase (sine) and quadrature (cosine) amplitudes over whole periods."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], signal[inside]
    if t.size < 16:
        raise MeasurementError("too few samples for a fundamental")
    omega = 2 * np.pi * frequency
    span = t[-1] - t[0]
    mean = np.trapezoid(v, t) / span
    sine = 2 * np.trapezoid(v * np.sin(omega * t), t) / span
    cosine = 2 * np.trapezoid(v * np.cos(omega * t), t) / span
    return mean, sine, cosine


def phasor(time, signal, frequency, start, stop):
    """Fundamental of signal over start..stop as the phasor X of Re(X exp(j omega t)),
    fitted with a mean, a ramp and a curvature so that a settling bias does not leak into it."""
    inside = (time >= start) & (time <= stop)
    t, v = np.asarray(time, float)[inside], np.asarray(signal, float)[inside]
    if t.size < 16 or not np.all(np.isfinite(v)):
        raise MeasurementError("too few or unfinite samples for a phasor")
    omega = 2 * np.pi * frequency
    centred = (t - t.mean()) / (t[-1] - t[0])
    basis = np.column_stack([np.ones_like(t), centred, centred ** 2,
                             np.sin(omega * t), np.cos(omega * t)])
    coefficients = np.linalg.lstsq(basis, v, rcond=None)[0]
    return coefficients[4] - 1j * coefficients[3]
