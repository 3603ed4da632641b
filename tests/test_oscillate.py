import numpy as np
import pytest

from frisk_tick import network, oscillate

OMEGA = 2 * np.pi * network.F_TARGET


def growing_probe(zero):
    """Probes whose envelope grows below `zero` volts and shrinks above it, linearly."""
    def probe(folder, name, vdd, vlogic, start, cycles, step):
        amplitude = start["amplitude"]
        rate = 2e-4 * (zero - amplitude) / zero
        time = np.arange(0, cycles * oscillate.PERIOD, oscillate.PERIOD / 400)
        swing = amplitude * (1 + rate * time / oscillate.PERIOD) * np.sin(OMEGA * time)
        return {"time": time, "v(xin)": 0.2 + swing, "v(xout)": 0.2 - swing}
    return probe


def test_zero_growth_searches_until_two_probes_bracket_it(monkeypatch):
    y = np.array([[1j * OMEGA * 3e-12, -1e-9], [3e-7, 1j * OMEGA * 3e-12]])
    states = [(0.005, 0.2, 0.0, 0.3), (0.3, 0.2, 0.0, 0.3)]
    monkeypatch.setattr(oscillate, "probe", growing_probe(0.09))
    monkeypatch.setattr(oscillate, "start_state",
                        lambda y, amplitude, *rest: {"amplitude": amplitude})
    zero = oscillate.zero_growth(".", 0.6, 1.8, y, 0.12, states, None, (0.25, 0.8))
    assert zero == pytest.approx(0.09, rel=0.02)
