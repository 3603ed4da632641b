import numpy as np
import pytest

from frisk_tick import measure


def uneven_time(stop, count, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def square(time, frequency, duty, low=0.0, high=1.8, edge=20e-9):
    phase = (time * frequency) % 1.0
    rise = np.clip(phase / (edge * frequency), 0, 1)
    fall = np.clip((phase - duty) / (edge * frequency), 0, 1)
    return low + (high - low) * (rise - fall)


def test_sine_crossings_give_the_frequency():
    time = uneven_time(5e-3, 200000)
    frequency = 32768.0 * (1 + 37e-6)
    rises = measure.crossings(time, np.sin(2 * np.pi * frequency * time), 0.0, "rise")
    measured = (rises.size - 1) / (rises[-1] - rises[0])
    assert measured == pytest.approx(frequency, rel=1e-7)


def test_rising_and_falling_edges_are_half_a_period_apart():
    time = uneven_time(1e-3, 100000)
    signal = np.sin(2 * np.pi * 32768.0 * time)
    rises = measure.crossings(time, signal, 0.0, "rise")
    falls = measure.crossings(time, signal, 0.0, "fall")
    following = falls[np.searchsorted(falls, rises[0])]
    assert following - rises[0] == pytest.approx(0.5 / 32768.0, rel=1e-4)


def test_clock_frequency_and_duty():
    time = uneven_time(4e-3, 400000)
    frequency, duty, rises = measure.clock(time, square(time, 32768.0 * (1 - 55e-6), 0.42), 0.9, 100)
    assert (frequency / 32768.0 - 1) * 1e6 == pytest.approx(-55, abs=0.5)
    assert duty == pytest.approx(42.0, abs=0.05)
    assert rises.size == 101


def test_clock_tells_double_frequency_and_inverted_duty():
    time = uneven_time(4e-3, 400000)
    frequency, duty, _ = measure.clock(time, 1.8 - square(time, 2 * 32768.0, 0.42), 0.9, 100)
    assert frequency == pytest.approx(2 * 32768.0, rel=1e-5)
    assert duty == pytest.approx(58.0, abs=0.1)


def test_clock_needs_enough_edges():
    time = uneven_time(1e-3, 100000)
    with pytest.raises(measure.MeasurementError):
        measure.clock(time, square(time, 32768.0, 0.5), 0.9, 100)


def test_garbled_input_fails():
    time = uneven_time(1e-3, 1000)
    signal = np.sin(2 * np.pi * 32768.0 * time)
    signal[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, signal, 0.0, "rise")
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time[::-1], signal, 0.0, "rise")
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, signal, 0.0, "up")


@pytest.mark.parametrize("drift", [+2e-3, -2e-3])
def test_window_stats_sign_of_drift(drift):
    time = uneven_time(3.2e-3, 300000)
    period = 1 / 32768.0
    level = 0.2 + drift * time / time[-1]
    amplitude = 0.15 * (1 - 0.5 * drift * time / time[-1])
    signal = level + amplitude * np.sin(2 * np.pi * time / period)
    edges = np.arange(0, 100) * period
    mean, mean_drift, swing, swing_drift = measure.window_stats(time, signal, edges, 10)
    assert mean == pytest.approx(0.2, abs=1e-3)
    assert mean_drift == pytest.approx(drift * 89 / 104.9, rel=0.05)
    assert swing == pytest.approx(0.15, rel=0.01)
    assert np.sign(swing_drift) == -np.sign(drift)


def test_fundamental_splits_phase():
    time = uneven_time(10 / 32768.0, 50000)
    omega = 2 * np.pi * 32768.0
    signal = 3e-9 - 7e-9 * np.sin(omega * time) + 2e-9 * np.cos(omega * time)
    mean, sine, cosine = measure.fundamental(time, signal, 32768.0, time[0], time[-1])
    assert mean == pytest.approx(3e-9, rel=1e-3)
    assert sine == pytest.approx(-7e-9, rel=1e-3)
    assert cosine == pytest.approx(2e-9, rel=1e-3)


def test_average_needs_samples():
    time = np.linspace(0, 1, 10)
    with pytest.raises(measure.MeasurementError):
        measure.average(time, time, 2.0, 3.0)


def test_per_cycle_mean_and_amplitude_of_an_offset_sine():
    time = np.linspace(0, 4e-3, 40001)
    signal = 0.2 + 0.1 * np.sin(2 * np.pi * 1e3 * time)
    edges = np.array([0.25e-3, 1.25e-3, 2.25e-3, 3.25e-3])
    means, amplitudes = measure.per_cycle(time, signal, edges)
    assert np.allclose(means, 0.2, atol=1e-4)
    assert np.allclose(amplitudes, 0.1, atol=1e-4)


def test_growth_per_cycle_of_a_ramp():
    amplitudes = 0.1 * (1 + 0.01 * np.arange(20))
    assert measure.growth(amplitudes) == pytest.approx(0.01 / 1.095, rel=1e-6)
    assert measure.growth(np.full(10, 0.1)) == pytest.approx(0.0, abs=1e-12)


def test_growth_needs_four_positive_amplitudes():
    with pytest.raises(measure.MeasurementError):
        measure.growth([0.1, 0.1, 0.1])
    with pytest.raises(measure.MeasurementError):
        measure.growth([0.1, 0.1, -0.1, 0.1])


@pytest.mark.parametrize("ramp", [0.0, 5e-9])
def test_phasor_of_a_sine_on_a_settling_bias(ramp):
    time = uneven_time(4 / 32768.0, 20000)
    omega = 2 * np.pi * 32768.0
    signal = 1e-9 + ramp * time / time[-1] + 3e-9 * np.sin(omega * time) - 2e-9 * np.cos(omega * time)
    value = measure.phasor(time, signal, 32768.0, time[0], time[-1])
    assert value == pytest.approx(-2e-9 - 3j * 1e-9, rel=1e-3)


def test_phasor_needs_samples():
    time = np.linspace(0, 1e-4, 10)
    with pytest.raises(measure.MeasurementError):
        measure.phasor(time, np.sin(time), 32768.0, 0, 1e-4)
