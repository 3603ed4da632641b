import pytest

from frisk_tick import model, network, trim


def measured(codes, lm_ppm=0.0, shunt=0.95e-12):
    crystal = model.NOMINAL.scaled(lm_ppm)
    return [model.load_frequency(trim.NOMINAL_LOAD.capacitance(code), shunt, crystal)
            for code in codes]


@pytest.mark.parametrize("codes", [(16, 48), (48, 16), (5, 60)])
@pytest.mark.parametrize("lm_ppm", [-80, 0, 80])
def test_fit_recovers_a_known_crystal(codes, lm_ppm):
    frequencies = measured(codes, lm_ppm)
    series, shunt = trim.fit(codes[0], frequencies[0], codes[1], frequencies[1])
    assert series == pytest.approx(model.series_frequency(model.NOMINAL.scaled(lm_ppm)), rel=1e-9)
    assert shunt == pytest.approx(0.95e-12, rel=1e-6)


@pytest.mark.parametrize("lm_ppm", [-80, -30, 0, 45, 80])
def test_chosen_code_is_the_nearest(lm_ppm):
    frequencies = measured(range(64), lm_ppm)
    code = trim.procedure(16, frequencies[16], 48, frequencies[48])
    errors = [abs(f - trim.TARGET) for f in frequencies]
    assert code == errors.index(min(errors))
    assert abs(model.ppm(frequencies[code])) < 4


def test_cli_prints_the_code(capsys):
    frequencies = [f"{f:.6f}" for f in measured((16, 48))]
    assert trim.main(["16", frequencies[0], "48", frequencies[1]]) == 0
    output = capsys.readouterr().out
    assert "code = " in output and "shunt_pf = 0.95" in output


@pytest.mark.parametrize("arguments", [
    (16, None, 48, 32760.0),
    (16, "fast", 48, 32760.0),
    (16, float("nan"), 48, 32760.0),
    (16, 32770.0, 16, 32760.0),
    (-1, 32770.0, 48, 32760.0),
    (16, 32770.0, 64, 32760.0),
    (16.5, 32770.0, 48, 32760.0),
    (16, 31000.0, 48, 32760.0),
    (16, 32770.0, 48, 34000.0),
    (16, 32760.0, 48, 32770.0),
    (16, 32765.0, 48, 32765.0),
])
def test_bad_input_gets_an_error_and_no_code(arguments):
    with pytest.raises(trim.TrimError):
        trim.procedure(*arguments)


def test_inverted_frequencies_give_no_positive_shunt():
    high, low = measured((16, 48))
    with pytest.raises(trim.TrimError, match="shunt|fit"):
        trim.fit(16, low, 48, high)


@pytest.mark.parametrize("argv", [["16", "32770", "48"], ["16", "x", "48", "32760"],
                                  ["a", "32770", "48", "32760"]])
def test_cli_rejects_bad_input(argv, capsys):
    if len(argv) < 4:
        with pytest.raises(SystemExit):
            trim.main(argv)
    else:
        assert trim.main(argv) == 2
        assert "error:" in capsys.readouterr().err


def test_fit_load_gives_back_a_known_cubic():
    known = trim.Load((1.7e-12, 6e-15, 1e-16, -4e-19))
    codes = list(range(64))
    frequencies = [model.load_frequency(known.capacitance(code), network.C3) for code in codes]
    fitted = trim.fit_load(codes, frequencies)
    for got, want in zip(fitted, known.coefficients):
        assert got == pytest.approx(want, rel=1e-6)
