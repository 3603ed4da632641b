from dataclasses import dataclass, replace

import numpy as np

from . import network

OMEGA = 2 * np.pi * network.F_TARGET
CODES = np.arange(64)
MID_CODE = 32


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


@dataclass
class Macro:
    """The pins of the macro at one corner: the small-signal Y at code 32, each bank's
    capacitance with every switch off and the step that each bit adds, and Y at code 32
    at emulated swings (amplitude, Y) that bracket the steady amplitude."""
    y_small: np.ndarray
    bank_off: float
    bank_steps: np.ndarray
    swings: list

    def save(self, path):
        np.savez(path, y_small=self.y_small, bank_off=self.bank_off, bank_steps=self.bank_steps,
                 amplitudes=[a for a, _ in self.swings], swing_y=[y for _, y in self.swings])

    @classmethod
    def load(cls, path):
        data = np.load(path)
        return cls(data["y_small"], float(data["bank_off"]), data["bank_steps"],
                   list(zip(data["amplitudes"], data["swing_y"])))

    def bank(self, code):
        return self.bank_off + code_bits(code) @ self.bank_steps

    def banks_moved(self, code):
        added = 1j * OMEGA * (self.bank(code) - self.bank(MID_CODE))
        return np.diag([added, added])

    def small_signal(self, code):
        return self.y_small + self.banks_moved(code)

    def large_signal(self, code, amplitude):
        """Y at the code, the emulated code-32 swings interpolated in amplitude
        (extrapolated along the nearest two outside them)."""
        amplitudes = np.array([a for a, _ in self.swings])
        k = int(np.clip(np.searchsorted(amplitudes, amplitude), 1, len(amplitudes) - 1))
        (a0, y0), (a1, y1) = self.swings[k - 1], self.swings[k]
        y = y0 + (y1 - y0) * (amplitude - a0) / (a1 - a0)
        return y + self.banks_moved(code)

    def steady_amplitude(self, code, crystal=NOMINAL):
        """Amplitude at XIN where the large-signal margin is one."""
        amplitudes = np.array([a for a, _ in self.swings])
        low, high = 0.5 * amplitudes[0], 1.5 * amplitudes[-1]

        def shortfall(amplitude):
            return 1 - margin(self.large_signal(code, amplitude), crystal)

        if shortfall(low) >= 0 or shortfall(high) <= 0:
            raise ValueError(f"no steady amplitude at code {code} between "
                             f"{low * 1e3:.0f} and {high * 1e3:.0f} mV")
        return network.crossing(shortfall, low, high)

    def frequency(self, code, crystal=NOMINAL, amplitude=None):
        if amplitude is None:
            amplitude = self.steady_amplitude(code, crystal)
        return frequency(self.large_signal(code, amplitude), crystal)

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
