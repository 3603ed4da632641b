from dataclasses import dataclass, replace

import numpy as np

from . import network

OMEGA = 2 * np.pi * network.F_TARGET
CODES = np.arange(64)
MID_CODE = 32
END_CODES = (0, 63)
ELEMENTS = {"y11": (0, 0), "y12": (0, 1), "y21": (1, 0), "y22": (1, 1)}
# a central difference well inside one swing interval
SLOPE_STEP = 0.5e-3
SAVED = ("y_small", "bank_off", "bank_steps", "amplitudes", "swing_y", "extremes", "end_codes",
         "end_amplitudes", "end_y", "end_extremes")


@dataclass(frozen=True)
class Crystal:
    rm: float = network.RM
    lm: float = network.LM
    cm: float = network.CM
    c3: float = network.C3

    def scaled(self, lm_ppm):
        return replace(self, lm=self.lm * (1 + lm_ppm * 1e-6))


NOMINAL = Crystal()


def ppm(frequency):
    return (frequency / network.F_TARGET - 1) * 1e6


def series_frequency(crystal=NOMINAL):
    return 1 / (2 * np.pi * np.sqrt(crystal.lm * crystal.cm))


def load_frequency(c_load, c_shunt, crystal=NOMINAL):
    """Pulled frequency fs sqrt(1 + Cm/(C0 + CL)) of a crystal with shunt C0 and load CL."""
    return series_frequency(crystal) * np.sqrt(1 + crystal.cm / (c_shunt + c_load))


def critical_gm(c1, c2, crystal=NOMINAL, omega=OMEGA):
    """Least transconductance of a Pierce stage with C3 across the crystal."""
    c3 = crystal.c3
    return omega ** 2 * crystal.rm * (c1 * c2 + c3 * (c1 + c2)) ** 2 / (c1 * c2)


def port_impedance(y, crystal=NOMINAL):
    return network.port_impedance(y, OMEGA, crystal.c3)


def margin(y, crystal=NOMINAL):
    """Negative resistance seen by the motional branch, in Rm."""
    return -port_impedance(y, crystal).real / crystal.rm


def frequency(y, crystal=NOMINAL):
    return network.oscillation_frequency(port_impedance(y, crystal), crystal.lm, crystal.cm)


def pulling(y, gm, crystal=NOMINAL):
    """Frequency with the amplifier's transconductance set to gm."""
    return frequency(network.with_gm(y, gm), crystal)


def pushing_ppm(y_low, y_high, crystal=NOMINAL):
    low, high = frequency(y_low, crystal), frequency(y_high, crystal)
    return abs(high - low) / low * 1e6


def period_jitter(noise_v, amplitude, ratio):
    """Period jitter from the rms noise across the pins and the slope of the
    differential swing at its crossing; two crossings bound a period."""
    slope = OMEGA * amplitude * (1 + abs(ratio))
    return np.sqrt(2) * noise_v / slope


def code_bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} outside 0-63")
    return np.array([(code >> bit) & 1 for bit in range(6)])


def linear_limit(y):
    """Frequency of the pins with the amplifier's transconductance lowered to the sustaining
    value, as an ideal amplitude loop would leave it."""
    y = np.asarray(y)
    if y.shape != (2, 2) or not np.all(np.isfinite(y)):
        raise ValueError("pins must be a finite 2x2 admittance")
    return frequency(network.with_gm(y, network.sustaining_gm(y, OMEGA)))


def linear_drift(y_from, y_to):
    """Linear-limit clock drift in ppm from pins y_from to pins y_to, and its split by
    element: each real or imaginary part of Y moved alone from y_from to y_to."""
    y_from, y_to = np.asarray(y_from, complex), np.asarray(y_to, complex)
    base = ppm(linear_limit(y_from))
    split = {}
    for name, (i, j) in ELEMENTS.items():
        for part in ("real", "imag"):
            moved = y_from.copy()
            if part == "real":
                moved[i, j] = complex(y_to[i, j].real, y_from[i, j].imag)
            else:
                moved[i, j] = complex(y_from[i, j].real, y_to[i, j].imag)
            split[f"{name}_{part}"] = ppm(linear_limit(moved)) - base
    return ppm(linear_limit(y_to)) - base, split


def along_amplitude(amplitudes, values, amplitude):
    """Values at sorted amplitudes interpolated linearly at an amplitude (extrapolated
    along the nearest two outside them)."""
    k = int(np.clip(np.searchsorted(amplitudes, amplitude), 1, len(amplitudes) - 1))
    a0, a1 = amplitudes[k - 1], amplitudes[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (amplitude - a0) / (a1 - a0)


@dataclass(frozen=True)
class EndSwing:
    """A swing emulated at an end code: XIN amplitude, Y, and XOUT's least and greatest
    value and VS's mean."""
    code: int
    amplitude: float
    y: np.ndarray
    extremes: np.ndarray


@dataclass
class Macro:
    """The pins of the macro at one corner: the small-signal Y at code 32, each bank's
    capacitance with every switch off and the step that each bit adds, Y at code 32 at
    emulated swings (amplitude, Y) that bracket the codes' steady amplitudes, XOUT's least
    and greatest value and VS's mean at each of those swings, and the swings emulated at
    the end codes (EndSwing).

    Y at a code and amplitude is the code-32 swings interpolated in amplitude with the
    banks moved to the code (carried), plus a correction that is constant in amplitude:
    at an end code, its emulated Y less the carried Y at the amplitude where it was
    emulated; zero at code 32; linear in code between them. An end code emulated near
    its steady amplitude is then exact there, and the slope in amplitude is code 32's.
    The pin extremes are carried and corrected alike."""
    y_small: np.ndarray
    bank_off: float
    bank_steps: np.ndarray
    swings: list
    extremes: list
    ends: list

    def __post_init__(self):
        amplitudes = self.amplitudes()
        if len(amplitudes) < 2 or np.any(np.diff(amplitudes) <= 0):
            raise ValueError("two or more swings in rising amplitude are needed")
        if np.shape(self.extremes) != (len(amplitudes), 3):
            raise ValueError("each swing needs XOUT's least and greatest value and VS's mean")
        if not np.all(np.isfinite(self.extremes)):
            raise ValueError("the swings' pin extremes are not finite")
        for end in self.ends:
            code_bits(end.code)
            if np.shape(end.y) != (2, 2) or np.shape(end.extremes) != (3,):
                raise ValueError(f"end swing at code {end.code} is malformed")
        sides = [np.sign(end.code - MID_CODE) for end in self.ends]
        if 0 in sides or len(set(sides)) < len(sides):
            raise ValueError("end swings must lie one below and one above code 32 at most")

    def save(self, path):
        np.savez(path, y_small=self.y_small, bank_off=self.bank_off, bank_steps=self.bank_steps,
                 amplitudes=self.amplitudes(), swing_y=[y for _, y in self.swings],
                 extremes=np.asarray(self.extremes, float),
                 end_codes=np.array([end.code for end in self.ends], int),
                 end_amplitudes=np.array([end.amplitude for end in self.ends], float),
                 end_y=np.array([end.y for end in self.ends], complex).reshape(-1, 2, 2),
                 end_extremes=np.array([end.extremes for end in self.ends], float).reshape(-1, 3))

    @classmethod
    def load(cls, path):
        with np.load(path) as data:
            missing = [key for key in SAVED if key not in data.files]
            if missing:
                raise ValueError(f"{path} holds no {', '.join(missing)}")
            columns = (data["end_codes"], data["end_amplitudes"], data["end_y"],
                       data["end_extremes"])
            ends = [EndSwing(int(code), float(amplitude), y, extremes)
                    for code, amplitude, y, extremes in zip(*columns, strict=True)]
            return cls(data["y_small"], float(data["bank_off"]), data["bank_steps"],
                       list(zip(data["amplitudes"], data["swing_y"], strict=True)),
                       list(data["extremes"]), ends)

    def amplitudes(self):
        return np.array([a for a, _ in self.swings], float)

    def bank(self, code):
        return self.bank_off + code_bits(code) @ self.bank_steps

    def banks_moved(self, code):
        added = 1j * OMEGA * (self.bank(code) - self.bank(MID_CODE))
        return np.diag([added, added])

    def small_signal(self, code):
        return self.y_small + self.banks_moved(code)

    def carried(self, code, amplitude):
        """Y of the code-32 swings at the amplitude, the banks moved to the code."""
        y = along_amplitude(self.amplitudes(), [y for _, y in self.swings], amplitude)
        return y + self.banks_moved(code)

    def carried_extremes(self, amplitude):
        return along_amplitude(self.amplitudes(), np.asarray(self.extremes, float), amplitude)

    def end_weight(self, code):
        """The end swing on the code's side of code 32, with the code's weight on it, linear
        from 0 at code 32 to 1 at the end code; None on a side with no end swing."""
        code_bits(code)
        for end in self.ends:
            if (end.code - MID_CODE) * (code - MID_CODE) > 0:
                return end, (code - MID_CODE) / (end.code - MID_CODE)
        return None, 0.0

    def correction(self, code):
        """What the carried Y missed at the end code, weighted by the code."""
        end, weight = self.end_weight(code)
        if end is None:
            return np.zeros((2, 2), complex)
        return weight * (end.y - self.carried(end.code, end.amplitude))

    def large_signal(self, code, amplitude):
        return self.carried(code, amplitude) + self.correction(code)

    def pin_extremes(self, code, amplitude):
        """XOUT's least and greatest value and VS's mean at the code and amplitude."""
        extremes = self.carried_extremes(amplitude)
        end, weight = self.end_weight(code)
        if end is None:
            return extremes
        return extremes + weight * (end.extremes - self.carried_extremes(end.amplitude))

    def xout_room(self, code, amplitude):
        """XOUT's trough above VSS and its peak below VS, in volts."""
        low, high, supply = self.pin_extremes(code, amplitude)
        return low, supply - high

    def steady_amplitude(self, code, crystal=NOMINAL):
        """Amplitude at XIN where the large-signal margin is one."""
        amplitudes = self.amplitudes()
        low, high = 0.5 * amplitudes[0], 1.5 * amplitudes[-1]

        def shortfall(amplitude):
            return 1 - margin(self.large_signal(code, amplitude), crystal)

        if shortfall(low) >= 0 or shortfall(high) <= 0:
            raise ValueError(f"no steady amplitude at code {code} between "
                             f"{low * 1e3:.0f} and {high * 1e3:.0f} mV (margins "
                             f"{1 - shortfall(low):.3f} and {1 - shortfall(high):.3f})")
        return network.crossing(shortfall, low, high)

    def frequency(self, code, crystal=NOMINAL, amplitude=None):
        if amplitude is None:
            amplitude = self.steady_amplitude(code, crystal)
        return frequency(self.large_signal(code, amplitude), crystal)

    def clock_slope(self, code, amplitude, crystal=NOMINAL, step=SLOPE_STEP):
        """Clock in ppm per volt of XIN amplitude, by a central difference of the
        large-signal Y about the amplitude."""
        if not np.isfinite(amplitude) or amplitude <= step:
            raise ValueError(f"no clock slope at an amplitude of {amplitude!r} V")
        above, below = (ppm(self.frequency(code, crystal, amplitude + shift))
                        for shift in (step / 2, -step / 2))
        return (above - below) / step

    def startup_margin(self, code, crystal=NOMINAL):
        return margin(self.small_signal(code), crystal)


def trim_figures(frequencies):
    """Range about code 32 and the steps between adjacent codes, in ppm of code 32."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.shape != (64,):
        raise ValueError("a frequency for each of the 64 codes is needed")
    middle = frequencies[MID_CODE]
    steps = (frequencies[:-1] - frequencies[1:]) / middle * 1e6
    return {"trim_up_ppm": (frequencies[0] / middle - 1) * 1e6,
            "trim_down_ppm": (1 - frequencies[63] / middle) * 1e6,
            "max_step_ppm": float(np.max(np.abs(steps))),
            "min_step_ppm": float(np.min(steps))}
