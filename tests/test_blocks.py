import numpy as np
import pytest

from frisk_tick import blocks, measure, spice


def test_swing_admittance_gives_back_the_swing():
    omega = blocks.OMEGA
    y = np.array([[1j * omega * 3.9e-12, -1j * omega * 0.14e-12],
                  [300e-9 - 1j * omega * 0.14e-12, 5e-9 + 1j * omega * 3.0e-12]])
    swing = blocks.Swing(32, 0.16, 0.17, 110e-9 - 2e-9j, 0.16 * (1.2 - 0.1j), 0.0, 0.4, 0.35)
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


def emulation_table(mean=0.2, current=1e-7, swing=0.15, supply=0.45):
    """Waveforms of an emulation: the current into XIN a cosine, XOUT a sine about `mean`
    with a dip before the measured cycles, VS with a ripple."""
    time = np.linspace(0, blocks.EMULATION_CYCLES * blocks.PERIOD, 20001)
    phase = blocks.OMEGA * time
    xout = mean + swing * np.sin(phase)
    xout[time < blocks.EMULATION_FROM * blocks.PERIOD] -= 0.1
    return {"time": time, "i(vsense)": -current * np.cos(phase), "v(xout)": xout,
            "v(xdut.xcore.vs)": supply + 0.01 * np.sin(2 * phase)}


def test_emulation_figures_of_known_waveforms():
    result = blocks.emulated(emulation_table(), 0.19)
    assert result.level == 0.19
    assert result.split == pytest.approx(0.01, abs=1e-5)
    assert result.into_in == pytest.approx(1e-7, rel=1e-4)
    assert result.out == pytest.approx(-0.15j, rel=1e-4)
    assert result.out_low == pytest.approx(0.05, abs=1e-5)
    assert result.out_high == pytest.approx(0.35, abs=1e-5)
    assert result.vs == pytest.approx(0.45, abs=1e-5)
    swapped = blocks.emulated(emulation_table(current=-1e-7, swing=-0.15), 0.21)
    assert swapped.split == pytest.approx(-0.01, abs=1e-5)
    assert swapped.into_in == pytest.approx(-1e-7, rel=1e-4)
    assert swapped.out == pytest.approx(0.15j, rel=1e-4)


@pytest.mark.parametrize("vector", ["v(xdut.xcore.vs)", "i(vsense)", "v(xout)"])
def test_emulation_without_a_waveform_fails(vector):
    table = emulation_table()
    del table[vector]
    with pytest.raises(measure.MeasurementError):
        blocks.emulated(table, 0.2)


def test_emulation_with_a_garbled_waveform_fails():
    table = emulation_table()
    table["v(xout)"][-5] = np.nan
    with pytest.raises(measure.MeasurementError):
        blocks.emulated(table, 0.2)


@pytest.mark.parametrize("code, off", [(0, 6), (32, 5), (63, 0), (5, 4)])
def test_emulation_deck_at_a_code(tmp_path, monkeypatch, code, off):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("*\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return {}

    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks.spice, "read_table", lambda path: emulation_table())
    blocks.emulate(tmp_path, "emulate", 0.6, 1.8, code, 0.15, 0.19, 0.5, lambda swing: 0.1)
    lines = decks[0].splitlines()
    plates = [line for line in lines if ".xbank_" in line]
    assert len(plates) == 2 * off
    assert all(f"plate{bit})" not in line for line in plates for bit in range(6)
               if (code >> bit) & 1)
    assert any(f"trim_driver code={code} " in line for line in lines)
    assert any(line.startswith("save ") and "v(xdut.xcore.vs)" in line for line in lines)
    with pytest.raises(ValueError):
        blocks.emulate(tmp_path, "emulate", 0.6, 1.8, 64, 0.15, 0.19, 0.5, lambda swing: 0.1)


def split_emulation(balance):
    """An emulation whose XOUT mean crosses the level at `balance` volts."""
    def emulate(folder, name, vdd, vlogic, code, amplitude, level, supply, plate_level):
        return blocks.Emulated(level, -1.7 * (level - balance), 1e-7 * level, -1j * level,
                               level - 0.15, level + 0.15, 0.3 + level)
    return emulate


@pytest.mark.parametrize("guess", [0.18, 0.23])
def test_balanced_swing_interpolates_every_figure(monkeypatch, guess):
    monkeypatch.setattr(blocks, "emulate", split_emulation(0.2))
    swing = blocks.balanced_swing(".", 0.6, 1.8, 0, 0.15, guess, 0.5, None)
    assert swing.code == 0
    assert swing.level == pytest.approx(0.2, abs=1e-9)
    assert swing.into_in == pytest.approx(2e-8, rel=1e-6)
    assert swing.out == pytest.approx(-0.2j, rel=1e-6)
    assert list(swing.extremes) == pytest.approx([0.05, 0.35, 0.5], abs=1e-9)


def test_balanced_swing_brackets_a_bending_split(monkeypatch):
    levels = []

    def emulate(folder, name, vdd, vlogic, code, amplitude, level, supply, plate_level):
        levels.append(level)
        split = -0.02 * (np.exp(30 * (level - 0.2)) - 1)
        return blocks.Emulated(level, split, 0j, 0j, level - 0.15, level + 0.15, 0.4)

    monkeypatch.setattr(blocks, "emulate", emulate)
    swing = blocks.balanced_swing(".", 0.6, 1.8, 32, 0.15, 0.16, 0.5, None)
    assert swing.level == pytest.approx(0.2, abs=2e-3)
    assert len(levels) <= blocks.LEVEL_RUNS


def test_balanced_swing_stops_at_a_run_on_the_balance(monkeypatch):
    levels = []

    def emulate(folder, name, vdd, vlogic, code, amplitude, level, supply, plate_level):
        levels.append(level)
        return split_emulation(0.2)(folder, name, vdd, vlogic, code, amplitude, level, supply,
                                    plate_level)

    monkeypatch.setattr(blocks, "emulate", emulate)
    swing = blocks.balanced_swing(".", 0.6, 1.8, 32, 0.15, 0.17, 0.5, None)
    assert len(levels) == 2
    assert swing.level == pytest.approx(0.2, abs=1e-9)


def test_balanced_swing_takes_a_near_run_without_a_bracket(monkeypatch):
    splits = iter([-8e-3, -13e-3, -1.5e-3, -1.0e-3, -1.1e-3])

    def emulate(folder, name, vdd, vlogic, code, amplitude, level, supply, plate_level):
        return blocks.Emulated(level, next(splits), 0j, 0j, level - 0.1, level + 0.1, 0.23)

    monkeypatch.setattr(blocks, "emulate", emulate)
    levels = []
    monkeypatch.setattr(blocks, "emulate", lambda *args: levels.append(args[6]) or emulate(*args))
    swing = blocks.balanced_swing(".", 0.6, 1.8, 0, 0.083, 0.129, 0.23, None)
    # the run of least split, -1.0 mV, alone
    assert swing.level == pytest.approx(levels[3])
    assert swing.out_low == pytest.approx(swing.level - 0.1)


def test_balanced_swing_with_a_flat_split_fails(monkeypatch):
    def emulate(folder, name, vdd, vlogic, code, amplitude, level, supply, plate_level):
        return blocks.Emulated(level, 5e-3, 0j, 0j, 0.0, 0.3, 0.5)

    monkeypatch.setattr(blocks, "emulate", emulate)
    with pytest.raises(measure.MeasurementError):
        blocks.balanced_swing(".", 0.6, 1.8, 0, 0.15, 0.2, 0.5, None)