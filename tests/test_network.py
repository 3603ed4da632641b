import numpy as np
import pytest

from frisk_tick import network

OMEGA = 2 * np.pi * network.F_TARGET


def pins(c1, c2, gm, go=0.0):
    """Y matrix of a plain Pierce stage: C1 at XIN, C2 and Go at XOUT, transconductance gm."""
    return np.array([[1j * OMEGA * c1, 0], [gm, 1j * OMEGA * c2 + go]], dtype=complex)


def test_sustaining_gm_matches_the_critical_transconductance():
    c1 = c2 = 3.74e-12
    expected = OMEGA**2 * network.RM * (c1 * c2 + network.C3 * (c1 + c2))**2 / (c1 * c2)
    assert expected == pytest.approx(59e-9, rel=0.02)
    found = network.sustaining_gm(pins(c1, c2, 400e-9), OMEGA)
    assert found == pytest.approx(expected, rel=0.01)


def test_negative_resistance_sign_and_scale():
    c = 4.74e-12
    small = -network.port_impedance(pins(c, c, 100e-9), OMEGA).real
    large = -network.port_impedance(pins(c, c, 200e-9), OMEGA).real
    assert small > 0
    assert large / small == pytest.approx(2.0, rel=0.02)


def test_load_pulls_the_crystal_to_the_target():
    c1 = c2 = 3.74e-12
    frequency = network.oscillation_frequency(network.port_impedance(pins(c1, c2, 0.0), OMEGA))
    series = 1 / (2 * np.pi * np.sqrt(network.LM * network.CM))
    assert (series / network.F_TARGET - 1) * 1e6 == pytest.approx(-775, abs=3)
    assert (frequency / network.F_TARGET - 1) * 1e6 == pytest.approx(0, abs=5)


def test_more_load_lowers_the_frequency():
    low = network.oscillation_frequency(network.port_impedance(pins(4.74e-12, 4.74e-12, 0), OMEGA))
    high = network.oscillation_frequency(network.port_impedance(pins(2.72e-12, 2.72e-12, 0), OMEGA))
    assert high > low
    assert (high - low) / network.F_TARGET * 1e6 == pytest.approx(280, rel=0.15)


def test_pin_ratio_is_antiphase():
    c1, c2, gm = 3.74e-12, 2.5e-12, 300e-9
    ratio = network.pin_ratio(pins(c1, c2, gm))
    assert ratio == pytest.approx(-(1j * OMEGA * c1 + gm) / (1j * OMEGA * c2), rel=1e-9)
    assert ratio.real < 0


def test_sustaining_gm_needs_enough_gain():
    with pytest.raises(ValueError):
        network.sustaining_gm(pins(3.74e-12, 3.74e-12, 20e-9), OMEGA)


def test_steady_state_reads_the_falling_part_only():
    from frisk_tick import oscillate
    y = pins(3.74e-12, 3.74e-12, 300e-9)
    needed = network.sustaining_gm(y, OMEGA) / 300e-9
    amplitudes = np.array([0.005, 0.05, 0.1, 0.15, 0.2])
    gains = 300e-9 * np.array([1.0, 0.8, 0.5, 0.5 * needed, -2.0])
    states = [(a, 0.2 + a / 10, -g * a, 0.4) for a, g in zip(amplitudes, gains)]
    amplitude, level, supply = oscillate.steady_state(y, states)
    assert 0.1 < amplitude < 0.15
    assert level == pytest.approx(0.2 + amplitude / 10, rel=1e-6)
    with pytest.raises(ValueError):
        oscillate.steady_state(y, [(a, 0.2, -300e-9 * a, 0.4) for a in amplitudes])
