import numpy as np
import pytest

from frisk_tick import blocks, spice


def test_swing_admittance_gives_back_the_swing():
    omega = blocks.OMEGA
    y = np.array([[1j * omega * 3.9e-12, -1j * omega * 0.14e-12],
                  [300e-9 - 1j * omega * 0.14e-12, 5e-9 + 1j * omega * 3.0e-12]])
    swing = blocks.Swing(0.16, 0.17, 110e-9 - 2e-9j, 0.16 * (1.2 - 0.1j))
    changed = blocks.swing_admittance(y, swing)
    currents = changed @ np.array([-1j * swing.amplitude, swing.out])
    assert currents[0] == pytest.approx(swing.into_in, rel=1e-12)
    assert currents[1] == pytest.approx(-swing.into_in, rel=1e-12)
    assert changed[0, 1] == y[0, 1] and changed[1, 1] == y[1, 1]


def test_header_at_another_temperature(tmp_path, monkeypatch):
    source = tmp_path / "header.spice"
    source.write_text(".include models.spice\n.temp 70.0\n.param vdd=0.6\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(source))
    text = blocks.header_at(tmp_path / "out", 25).read_text()
    assert ".temp 25\n" in text and "70" not in text and ".param vdd=0.6" in text


def test_header_without_one_temperature_fails(tmp_path, monkeypatch):
    source = tmp_path / "header.spice"
    source.write_text(".include models.spice\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(source))
    with pytest.raises(spice.SimulationError):
        blocks.header_at(tmp_path / "out", 25)


def test_header_context_restores(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/a/header.spice")
    with blocks.header("/b/header.spice"):
        assert spice.os.environ["SIGNOFF_HEADER"] == "/b/header.spice"
    assert spice.os.environ["SIGNOFF_HEADER"] == "/a/header.spice"
