import argparse
import math
import sys
from dataclasses import dataclass

from . import network

TARGET = network.F_TARGET
FIRST_CODE, SECOND_CODE = 16, 48
# a crystal of this family reads within about 300 ppm of the target at any code
FAR_PPM = 1000


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Load:
    """Effective load on the crystal against code that the tester assumes, a cubic in the
    code fitted to the typical model at 25 C (datasheet, trim procedure). The steady
    amplitude falls as the code rises, so the step is not constant. Only differences
    between codes count, because the fit adds any common part to the shunt capacitance.
    The coefficients are fit_load of the model's codes 0-63 from its 25 C block runs
    at tt, with the swings emulated at the end codes too (macro_trim.npz of a signoff sim
    run of the model bench at tt)."""
    coefficients: tuple = (1.5986e-12, 1.1559e-14, 2.1314e-17, -2.5338e-20)

    def capacitance(self, code):
        return sum(c * code ** power for power, c in enumerate(self.coefficients))


def fit_load(codes, frequencies):
    """Cubic coefficients in the code of the effective load Cm/((f/fs)^2 - 1) - C3,
    fs being the nominal crystal's series frequency."""
    # the tester's procedure itself needs neither numpy nor the model
    import numpy as np
    from . import model
    series = model.series_frequency()
    loads = network.CM / ((np.asarray(frequencies) / series) ** 2 - 1) - network.C3
    return tuple(float(c) for c in np.polynomial.polynomial.polyfit(codes, loads, 3))


NOMINAL_LOAD = Load()


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 63:
        raise TrimError(f"code {code!r} is not an integer from 0 to 63")
    return code


def check_frequency(value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise TrimError(f"frequency {value!r} is not a number") from error
    if not math.isfinite(value) or abs(value / TARGET - 1) * 1e6 > FAR_PPM:
        raise TrimError(f"frequency {value!r} Hz lies more than {FAR_PPM} ppm from "
                        f"{TARGET:g} Hz, outside the crystal's range")
    return value


def fit(code_a, frequency_a, code_b, frequency_b, cm=network.CM, load=NOMINAL_LOAD):
    """Series frequency and shunt capacitance of the crystal from two codes, Cm nominal.

    f = fs sqrt(1 + Cm/(C0 + CL)) at both codes gives a quadratic in C0."""
    code_a, code_b = check_code(code_a), check_code(code_b)
    frequency_a, frequency_b = check_frequency(frequency_a), check_frequency(frequency_b)
    if code_a == code_b:
        raise TrimError("the two codes must differ")
    load_a, load_b = load.capacitance(code_a), load.capacitance(code_b)
    ratio = (frequency_a / frequency_b) ** 2
    if ratio == 1:
        raise TrimError("equal frequencies at two codes give no shunt capacitance")
    linear = load_a + load_b + cm
    constant = ((load_a + cm) * load_b - ratio * (load_b + cm) * load_a) / (1 - ratio)
    discriminant = linear ** 2 - 4 * constant
    if discriminant < 0:
        raise TrimError("the two frequencies fit no crystal")
    shunt = 0.5 * (-linear + math.sqrt(discriminant))
    if shunt <= 0:
        raise TrimError(f"the two frequencies give a shunt capacitance of {shunt * 1e12:.3f} pF")
    series = frequency_a / math.sqrt(1 + cm / (shunt + load_a))
    return series, shunt


def choose(series, shunt, cm=network.CM, load=NOMINAL_LOAD, target=TARGET):
    """The code whose predicted frequency lies nearest the target."""
    def error(code):
        return abs(series * math.sqrt(1 + cm / (shunt + load.capacitance(code))) - target)
    return min(range(64), key=error)


def procedure(code_a, frequency_a, code_b, frequency_b, load=NOMINAL_LOAD):
    series, shunt = fit(code_a, frequency_a, code_b, frequency_b, load=load)
    return choose(series, shunt, load=load)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m frisk_tick.trim",
        description="trim code from the clock frequency measured at two codes")
    parser.add_argument("code_a", help=f"first code (usually {FIRST_CODE})")
    parser.add_argument("frequency_a", help="clock frequency at the first code, Hz")
    parser.add_argument("code_b", help=f"second code (usually {SECOND_CODE})")
    parser.add_argument("frequency_b", help="clock frequency at the second code, Hz")
    arguments = parser.parse_args(argv)
    try:
        codes = []
        for text in (arguments.code_a, arguments.code_b):
            try:
                codes.append(int(text))
            except ValueError as error:
                raise TrimError(f"code {text!r} is not an integer") from error
        series, shunt = fit(codes[0], arguments.frequency_a, codes[1], arguments.frequency_b)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    code = choose(series, shunt)
    print(f"series_hz = {series:.4f}")
    print(f"shunt_pf = {shunt * 1e12:.4f}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
