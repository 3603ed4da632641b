import numpy as np
import pytest

from frisk_tick import agreement, bench_model, model, network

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


AMPLITUDES = (0.1, 0.15, 0.2)


def extremes(amplitude):
    """XOUT's least and greatest value and VS's mean of the synthetic swings."""
    return np.array([0.2 - amplitude, 0.2 + 1.1 * amplitude, 0.3 + 0.1 * amplitude])


def synthetic(steps=None, ends=()):
    """A Pierce macro whose transconductance falls linearly with amplitude."""
    steps = np.array([33.2e-15 * 2 ** bit for bit in range(6)]) if steps is None else steps
    y = pierce(3.74e-12, 3.74e-12, 300e-9, go=5e-9)
    swings = [(amplitude, pierce(3.74e-12, 3.74e-12, 300e-9 * (1 - amplitude / 0.25), go=5e-9))
              for amplitude in AMPLITUDES]
    return model.Macro(y, 20e-15, steps, swings, [extremes(a) for a in AMPLITUDES], list(ends))


def ended(y_shift=0.0, room_shift=0.0):
    """The synthetic macro with swings at codes 0 and 63 that differ from the carried ones:
    Y11 by y_shift (code 0) and twice it (code 63), and the extremes by room_shift."""
    plain = synthetic()
    ends = []
    for code, amplitude, factor in ((0, 0.18, 1), (63, 0.13, 2)):
        y = plain.carried(code, amplitude)
        y[0, 0] += factor * y_shift
        ends.append(model.EndSwing(code, amplitude, y, extremes(amplitude) + factor * room_shift))
    return synthetic(ends=ends)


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


def test_end_swing_is_met_at_its_own_code_and_amplitude():
    shift = 3e-9 + 1j * model.OMEGA * 20e-15
    macro = ended(shift)
    for end in macro.ends:
        assert np.allclose(macro.large_signal(end.code, end.amplitude), end.y, rtol=0, atol=1e-18)
    carried = macro.carried(16, 0.17)
    assert np.allclose(macro.large_signal(16, 0.17) - carried, np.diag([0.5 * shift, 0]),
                       rtol=0, atol=1e-18)
    assert np.allclose(macro.large_signal(48, 0.14) - macro.carried(48, 0.14),
                       np.diag([2 * shift * 16 / 31, 0]), rtol=0, atol=1e-18)
    assert np.array_equal(macro.large_signal(32, 0.17), macro.carried(32, 0.17))


def test_a_larger_xin_load_at_code_0_lowers_its_clock():
    plain, loaded = synthetic(), ended(1j * model.OMEGA * 50e-15)
    assert loaded.frequency(0) < plain.frequency(0)
    assert loaded.frequency(32) == plain.frequency(32)
    assert loaded.frequency(63) < plain.frequency(63)


def test_xout_room_at_a_swing_and_at_an_end_code():
    macro = ended(room_shift=np.array([0.01, 0.02, -0.03]))
    trough, headroom = macro.xout_room(32, 0.15)
    assert trough == pytest.approx(0.05, abs=1e-12)
    assert headroom == pytest.approx(0.315 - 0.365, abs=1e-12)
    trough, headroom = macro.xout_room(0, 0.18)
    assert trough == pytest.approx(0.02 + 0.01, abs=1e-12)
    assert headroom == pytest.approx((0.318 - 0.03) - (0.398 + 0.02), abs=1e-12)
    trough, _ = macro.xout_room(16, 0.18)
    assert trough == pytest.approx(0.02 + 0.005, abs=1e-12)


def loaded_by_amplitude(slope):
    """A Pierce macro of low, constant transconductance whose XIN load grows by `slope`
    farads per volt of amplitude."""
    swings = [(amplitude, pierce(3.74e-12 + slope * amplitude, 3.74e-12, 100e-9))
              for amplitude in AMPLITUDES]
    return model.Macro(pierce(3.74e-12, 3.74e-12, 100e-9), 20e-15, np.full(6, 33.2e-15),
                       swings, [extremes(a) for a in AMPLITUDES], [])


@pytest.mark.parametrize("slope, expected", [(2e-12, -114), (-2e-12, 146)])
def test_clock_slope_of_a_load_moving_with_amplitude(slope, expected):
    def closed_form(amplitude):
        c1 = 3.74e-12 + slope * amplitude
        return model.ppm(model.load_frequency(c1 * 3.74e-12 / (c1 + 3.74e-12), network.C3))

    exact = (closed_form(0.1425) - closed_form(0.1375)) / 0.005
    assert exact == pytest.approx(expected, abs=2)
    assert loaded_by_amplitude(slope).clock_slope(32, 0.14) == pytest.approx(exact, rel=0.01)


@pytest.mark.parametrize("code, amplitude", [(64, 0.14), (32, float("nan")), (32, 0.0)])
def test_clock_slope_needs_a_code_and_an_amplitude(code, amplitude):
    with pytest.raises(ValueError):
        loaded_by_amplitude(2e-12).clock_slope(code, amplitude)


def test_linear_drift_of_a_larger_xin_load():
    before = pierce(3.74e-12, 3.74e-12, 300e-9)
    after = pierce(3.84e-12, 3.74e-12, 300e-9)
    drift, split = model.linear_drift(before, after)
    loads = [c * 3.74e-12 / (c + 3.74e-12) for c in (3.74e-12, 3.84e-12)]
    expected = (model.ppm(model.load_frequency(loads[1], network.C3))
                - model.ppm(model.load_frequency(loads[0], network.C3)))
    assert expected == pytest.approx(-6.4, abs=0.3)
    assert drift == pytest.approx(expected, abs=0.1)
    assert split["y11_imag"] == pytest.approx(drift, abs=1e-9)
    assert sorted(split) == sorted(f"{n}_{p}" for n in ("y11", "y12", "y21", "y22")
                                   for p in ("real", "imag"))
    assert all(value == 0 for name, value in split.items() if name != "y11_imag")


def test_linear_drift_either_way_and_by_element():
    before = pierce(3.74e-12, 3.74e-12, 300e-9, go=5e-9)
    after = before.copy()
    after[1, 1] += 1j * model.OMEGA * 80e-15
    after[0, 1] -= 2e-9
    forward, split = model.linear_drift(before, after)
    backward, _ = model.linear_drift(after, before)
    assert forward < 0
    assert backward == pytest.approx(-forward, rel=0.02)
    assert split["y22_imag"] < 0 and split["y12_real"] != 0
    assert split["y22_imag"] + split["y12_real"] == pytest.approx(forward, rel=0.05)


@pytest.mark.parametrize("y", [np.full((2, 2), np.nan), np.zeros((3, 3)),
                               pierce(3.74e-12, 3.74e-12, 1e-9)])
def test_linear_limit_needs_sustainable_pins(y):
    with pytest.raises(ValueError):
        model.linear_limit(y)


def test_macro_saved_and_loaded(tmp_path):
    macro = ended(2e-9, np.array([0.01, 0.0, 0.0]))
    macro.save(tmp_path / "macro.npz")
    loaded = model.Macro.load(tmp_path / "macro.npz")
    assert np.array_equal(loaded.small_signal(5), macro.small_signal(5))
    for code in (0, 20, 32, 63):
        assert loaded.frequency(code) == macro.frequency(code)
        assert loaded.xout_room(code, 0.16) == macro.xout_room(code, 0.16)
    synthetic().save(tmp_path / "plain.npz")
    assert model.Macro.load(tmp_path / "plain.npz").ends == []


def test_a_macro_file_without_end_swings_or_garbled_fails(tmp_path):
    plain = synthetic()
    np.savez(tmp_path / "old.npz", y_small=plain.y_small, bank_off=plain.bank_off,
             bank_steps=plain.bank_steps, amplitudes=plain.amplitudes(),
             swing_y=[y for _, y in plain.swings])
    with pytest.raises(ValueError, match="extremes"):
        model.Macro.load(tmp_path / "old.npz")
    (tmp_path / "garbled.npz").write_text("not a macro\n")
    with pytest.raises(ValueError):
        model.Macro.load(tmp_path / "garbled.npz")


def test_malformed_macros_fail():
    plain = synthetic()
    args = (plain.y_small, plain.bank_off, plain.bank_steps)
    end = model.EndSwing(0, 0.18, plain.carried(0, 0.18), extremes(0.18))
    with pytest.raises(ValueError):
        model.Macro(*args, plain.swings[::-1], plain.extremes, [])
    with pytest.raises(ValueError):
        model.Macro(*args, plain.swings, [extremes(0.1), extremes(0.15), [0.1, np.nan, 0.3]], [])
    with pytest.raises(ValueError):
        model.Macro(*args, plain.swings, plain.extremes[:2], [])
    with pytest.raises(ValueError):
        model.Macro(*args, plain.swings, plain.extremes, [end, end])
    with pytest.raises(ValueError):
        model.Macro(*args, plain.swings, plain.extremes,
                    [model.EndSwing(32, 0.18, end.y, end.extremes)])


def test_swing_figures_at_the_three_codes():
    here = ended(2e-9, np.array([0.01, 0.02, -0.03]))
    cooler = synthetic()
    cooler.y_small = cooler.y_small - np.diag([0, 1j * model.OMEGA * 40e-15])
    figures = bench_model.swing_figures(here, cooler)
    for code in (0, 32, 63):
        amplitude = here.steady_amplitude(code)
        assert figures[f"amplitude_code{code}_mv"] == pytest.approx(amplitude * 1e3, rel=1e-12)
        trough, headroom = here.xout_room(code, amplitude)
        assert figures[f"xout_trough_code{code}_mv"] == pytest.approx(trough * 1e3, rel=1e-12)
        assert figures[f"xout_headroom_code{code}_mv"] == pytest.approx(headroom * 1e3, rel=1e-12)
        assert figures[f"slope_code{code}_ppm_per_mv"] == pytest.approx(
            here.clock_slope(code, amplitude) / 1e3, rel=1e-12)
        # less xout load at 25 C
        assert figures[f"linear_drift_code{code}_ppm"] < -1
        assert figures[f"linear_drift_code{code}_y22_imag_ppm"] == pytest.approx(
            figures[f"linear_drift_code{code}_ppm"], rel=1e-9)
        assert figures[f"linear_drift_code{code}_y11_imag_ppm"] == 0
    assert figures["emulated_amplitude_code0_mv"] == pytest.approx(180)
    assert figures["emulated_amplitude_code63_mv"] == pytest.approx(130)
    assert "emulated_amplitude_code32_mv" not in figures
    assert all(name == name.lower() for name in figures)
    same = bench_model.swing_figures(here, here)
    assert all(value == 0 for name, value in same.items() if name.startswith("linear_drift"))


def test_printed_figures_are_finite():
    assert bench_model.printed("slope_code0_ppm_per_mv", -0.91234) == \
        "slope_code0_ppm_per_mv = -0.9123"
    with pytest.raises(ValueError):
        bench_model.printed("slope_code0_ppm_per_mv", float("nan"))


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_agreement_at_the_model_steady_amplitude(offset):
    macro = synthetic()
    steady = macro.steady_amplitude(32)
    steady_ppm = model.ppm(macro.frequency(32))
    figures = agreement.comparison(macro, steady_ppm + offset, steady - 0.012)
    assert figures["model_error_ppm"] == pytest.approx(3.0, abs=1e-9)
    assert figures["model_steady_ppm"] == pytest.approx(steady_ppm, abs=1e-9)
    assert figures["amplitude_difference_mv"] == pytest.approx(12.0, abs=1e-9)
    assert figures["model_steady_amplitude_mv"] == pytest.approx(steady * 1e3, rel=1e-12)
    assert figures["model_window_ppm"] == pytest.approx(
        model.ppm(macro.frequency(32, amplitude=steady - 0.012)), abs=1e-9)
    assert figures["model_window_ppm"] != pytest.approx(steady_ppm, abs=1e-3)


@pytest.mark.parametrize("transient_ppm, window", [(float("nan"), 0.15), (-10.0, float("nan")),
                                                   (-10.0, 0.0)])
def test_agreement_without_a_transient_fails(transient_ppm, window):
    with pytest.raises(ValueError):
        agreement.comparison(synthetic(), transient_ppm, window)
