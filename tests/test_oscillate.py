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
        return {"time": time, "v(xin)": 0.2 + swing, "v(xout)": 0.2 - swing}, start
    return probe


def test_zero_growth_searches_until_two_probes_bracket_it(monkeypatch):
    y = np.array([[1j * OMEGA * 3e-12, -1e-9], [3e-7, 1j * OMEGA * 3e-12]])
    states = [(0.005, 0.2, 0.0, 0.3), (0.3, 0.2, 0.0, 0.3)]
    monkeypatch.setattr(oscillate, "probe", growing_probe(0.09))
    monkeypatch.setattr(oscillate, "start_state",
                        lambda y, amplitude, *rest: {"amplitude": amplitude})
    zero = oscillate.zero_growth(".", 0.6, 1.8, y, 0.12, states, None, (0.25, 0.8))
    assert zero == pytest.approx(0.09, rel=0.02)


@pytest.mark.parametrize("message, runs", [("Note: Transient op started", 2),
                                            ("timestep too small", 1)])
def test_probe_runs_again_higher_only_on_a_transient_operating_point(monkeypatch, message,
                                                                     runs):
    starts = []

    def released(folder, name, vdd, vlogic, start, stop, step, saved, options):
        starts.append(start)
        if len(starts) == 1:
            raise oscillate.spice.SimulationError(f"{name}: {message}")
        return {"time": np.zeros(1)}

    monkeypatch.setattr(oscillate, "released", released)
    if runs == 1:
        with pytest.raises(oscillate.spice.SimulationError):
            oscillate.probe(".", "probe0", 0.6, 1.8, {"xin": 0.1}, 12, oscillate.STEP)
    else:
        _, ran = oscillate.probe(".", "probe0", 0.6, 1.8, {"xin": 0.1}, 12, oscillate.STEP)
        assert ran["xin"] == pytest.approx(0.1 + oscillate.RELEASE_NUDGES[1])
    assert len(starts) == runs
