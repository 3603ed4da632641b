import numpy as np
import pytest

from frisk_tick import model, network

OMEGA = model.OMEGA


def pierce(c1, c2, gm, go=0.0):
    return np.array([[1j * OMEGA * c1, 0], [gm, 1j * OMEGA * c2 + go]], dtype=complex)


def test_series_resonance_of_the_bench_crystal():
    assert model.series_frequency() == pytest.approx(32742.6, abs=0.1)
    assert model.ppm(model.series_frequency()) == pytest.approx(-775.6, abs=0.5)


def test_lm_scaling_moves_the_series_frequency_by_half():
    shifted = model.series_frequency(model.NOMINAL.scaled(80))
    assert (shifted / model.series_frequency() - 1) * 1e6 == pytest.approx(-40, abs=0.01)


def test_load_of_1_87_pf_pulls_to_the_target():
    assert model.ppm(model.load_frequency(1.87e-12, network.C3)) == pytest.approx(0, abs=5)


@pytest.mark.parametrize("c1, c2", [(3.74e-12, 3.74e-12), (3.9e-12, 2.9e-12), (2.9e-12, 3.9e-12)])
def test_capacitive_pins_match_the_closed_form(c1, c2):
    load = c1 * c2 / (c1 + c2)
    expected = model.load_frequency(load, network.C3)
    # the load is taken at 32.768 kHz, which moves the root by under 0.1 ppm
    assert model.ppm(model.frequency(pierce(c1, c2, 0.0))) == pytest.approx(model.ppm(expected),
                                                                          abs=0.1)


def test_critical_gm_at_codes_32_and_63():
    assert model.critical_gm(3.74e-12, 3.74e-12) == pytest.approx(59e-9, rel=0.02)
    assert model.critical_gm(4.74e-12, 4.74e-12) == pytest.approx(80e-9, rel=0.03)


@pytest.mark.parametrize("c1, c2", [(4.3e-12, 3.1e-12), (3.1e-12, 4.3e-12)])
def test_margin_is_one_at_the_critical_gm(c1, c2):
    critical = model.critical_gm(c1, c2)
    assert model.margin(pierce(c1, c2, critical)) == pytest.approx(1.0, rel=1e-3)
    assert model.margin(pierce(c1, c2, 2 * critical)) > 1.9


def test_a_non_inverting_stage_gives_no_negative_resistance():
    assert model.margin(pierce(3.9e-12, 2.9e-12, 300e-9)) > 1
    assert model.margin(pierce(3.9e-12, 2.9e-12, -300e-9)) < 0


def test_output_conductance_counts_at_xout_only():
    c1, c2, gm, go = 3.9e-12, 2.9e-12, 300e-9, 100e-9
    at_output = pierce(c1, c2, gm, go)
    at_input = pierce(c1, c2, gm)
    at_input[0, 0] += go
    plain = model.margin(pierce(c1, c2, gm))
    assert model.margin(at_output) < plain
    assert model.margin(at_input) < plain
    assert model.margin(at_output) != pytest.approx(model.margin(at_input), rel=1e-3)


def test_pulling_grows_with_the_square_of_gm():
    y = pierce(3.74e-12, 3.74e-12, 0.0, go=5e-9)
    base = model.pulling(y, 0.0)
    one = model.pulling(y, 180e-9) - base
    two = model.pulling(y, 360e-9) - base
    assert one != 0
    assert two / one == pytest.approx(4, rel=0.05)


def test_pushing_is_positive_either_way():
    low, high = pierce(3.74e-12, 3.74e-12, 0.0), pierce(3.75e-12, 3.74e-12, 0.0)
    assert model.pushing_ppm(low, high) == pytest.approx(model.pushing_ppm(high, low), rel=1e-3)
    assert model.pushing_ppm(low, high) == pytest.approx(0.244 * 10 / 4, rel=0.2)


def test_period_jitter_of_a_known_slope():
    jitter = model.period_jitter(2e-6, 0.1, -1.0)
    assert jitter == pytest.approx(np.sqrt(2) * 2e-6 / (OMEGA * 0.2), rel=1e-12)


def test_code_bits():
    assert list(model.code_bits(32)) == [0, 0, 0, 0, 0, 1]
    assert list(model.code_bits(5)) == [1, 0, 1, 0, 0, 0]
    with pytest.raises(ValueError):
        model.code_bits(64)


def synthetic(steps=None):
    """A Pierce macro whose transconductance falls linearly with amplitude."""
    steps = np.array([33.2e-15 * 2 ** bit for bit in range(6)]) if steps is None else steps
    y = pierce(3.74e-12, 3.74e-12, 300e-9, go=5e-9)
    swings = [(amplitude, pierce(3.74e-12, 3.74e-12, 300e-9 * (1 - amplitude / 0.25), go=5e-9))
              for amplitude in (0.1, 0.15, 0.2)]
    return model.Macro(y, 20e-15, steps, swings)


def test_steady_amplitude_where_gm_is_critical():
    macro = synthetic()
    amplitude = macro.steady_amplitude(32)
    y = macro.large_signal(32, amplitude)
    assert model.margin(y) == pytest.approx(1.0, abs=1e-6)
    critical = model.critical_gm(3.74e-12, 3.74e-12)
    expected = 0.25 * (1 - critical / 300e-9)
    assert amplitude == pytest.approx(expected, rel=0.03)


def test_more_code_lowers_the_frequency():
    macro = synthetic()
    frequencies = [macro.frequency(code) for code in (0, 32, 63)]
    assert frequencies[0] > frequencies[1] > frequencies[2]
    assert macro.startup_margin(63) < macro.startup_margin(0)


def test_trim_figures_of_the_synthetic_macro():
    macro = synthetic()
    figures = model.trim_figures([macro.frequency(code) for code in model.CODES])
    assert 100 < figures["trim_up_ppm"] < 250
    assert 100 < figures["trim_down_ppm"] < 200
    assert 2 < figures["min_step_ppm"] < figures["max_step_ppm"] < 9


def test_unit_on_the_wrong_bit_breaks_monotonicity():
    unit = 33.2e-15
    steps = np.array([unit * 2 ** bit for bit in range(6)])
    steps[3] += unit
    steps[4] -= unit
    macro = synthetic(steps)
    figures = model.trim_figures([macro.frequency(code) for code in model.CODES])
    assert figures["min_step_ppm"] < 0


@pytest.mark.parametrize("where", [0, 62])
def test_trim_figures_find_the_worst_step_at_either_end(where):
    frequencies = 32768 * (1 - 4e-6 * np.arange(64))
    frequencies[where + 1:] -= 32768 * 6e-6
    figures = model.trim_figures(frequencies)
    assert figures["max_step_ppm"] == pytest.approx(10, rel=0.01)
    assert figures["min_step_ppm"] == pytest.approx(4, rel=0.01)


def test_trim_figures_need_64_codes():
    with pytest.raises(ValueError):
        model.trim_figures(np.ones(63))
