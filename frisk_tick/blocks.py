import os
import re
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model, network, oscillate, spice

OMEGA = 2 * np.pi * network.F_TARGET
PERIOD = oscillate.PERIOD
BITS = 6
# xout's mean settles within 10 cycles of the start
EMULATION_CYCLES = 14
EMULATION_FROM = 10
EMULATION_STEP = PERIOD / 500
# sweep start, as multiples of the describing-function amplitude
AMPLITUDE_FACTORS = (1.25, 1.45)
# split of XOUT's mean from XIN's level per volt of level, for the first step
SPLIT_SLOPE = -1.7
# a split this small ends the search; one up to the limit stands where no bracket is found
SPLIT_TOLERANCE = 0.2e-3
SPLIT_LIMIT = 2e-3
LEVEL_REACH = 0.08
LEVEL_BRACKET = 10e-3
LEVEL_SPACING = 1e-3
LEVEL_RUNS = 5
OUT_SWING = 1.1
EMULATION_VECTORS = ("i(vsense)", "v(xout)", "v(xdut.xcore.vs)")


@contextmanager
def header(path):
    """Decks written inside take their models from `path`."""
    saved = os.environ.get("SIGNOFF_HEADER")
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        yield
    finally:
        if saved is None:
            del os.environ["SIGNOFF_HEADER"]
        else:
            os.environ["SIGNOFF_HEADER"] = saved


def header_at(folder, temp):
    """A copy of the corner's header at another temperature; process and rails stay."""
    source = os.environ.get("SIGNOFF_HEADER")
    if not source or not Path(source).is_file():
        raise spice.SimulationError("SIGNOFF_HEADER does not name a file")
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", Path(source).read_text(),
                          flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"the header holds {count} .temp lines, not one")
    path = Path(folder) / f"header_{temp:g}C.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def bank_capacitance(folder, vlogic, level):
    """Capacitance at P of one trim bank with every gate low, and each bit's added
    capacitance with its gates alone high, at the pin's DC level. The units are read from
    the bank's own netlist, so a unit wired to the wrong bit shows in its bit."""
    lines = [*oscillate.preamble("trim bank bits", 0.6, vlogic)[:-2],
             f"vp p 0 dc {level} ac 1",
             *(f"vb{bit} b{bit} 0 0" for bit in range(BITS)),
             "xbank p b0 b1 b2 b3 b4 b5 0 frisk_capbank",
             ".control", "set num_threads=1", "op",
             f"ac lin 1 {network.F_TARGET} {network.F_TARGET}",
             f"let c_off = -imag(i(vp))/{OMEGA}", "print c_off"]
    for bit in range(BITS):
        lines += [f"alter vb{bit} dc={vlogic}", "op",
                  f"ac lin 1 {network.F_TARGET} {network.F_TARGET}",
                  f"let c_bit{bit} = -imag(i(vp))/{OMEGA}", f"print c_bit{bit}",
                  f"alter vb{bit} dc=0"]
    lines += [".endc", ".end"]
    values = spice.run("\n".join(lines) + "\n", folder, "bank")
    off = values["c_off"]
    return off, np.array([values[f"c_bit{bit}"] - off for bit in range(BITS)])


def rail_admittance(folder, vlogic, rail):
    """Small-signal Y of the macro at code 32 at one oscillator rail. Newton gives up
    early, as in the releases, so that a hard operating point fails in seconds."""
    f = network.F_TARGET
    lines = oscillate.preamble("pin admittance at a rail", rail, vlogic)
    lines += oscillate.macro(32, vlogic) + [
        "iin 0 xin dc 0 ac 1", "iout 0 xout dc 0 ac 0",
        f".option itl1={oscillate.RELEASE_ITERATIONS}",
        ".control", "set num_threads=1", "op", "let split = v(xin) - v(xout)", "print split",
        f"ac lin 1 {f} {f}",
        "let z11r = real(v(xin))", "let z11i = imag(v(xin))",
        "let z21r = real(v(xout))", "let z21i = imag(v(xout))", "print z11r z11i z21r z21i",
        "alter iin ac=0", "alter iout ac=1", f"ac lin 1 {f} {f}",
        "let z12r = real(v(xin))", "let z12i = imag(v(xin))",
        "let z22r = real(v(xout))", "let z22i = imag(v(xout))", "print z12r z12i z22r z22i",
        ".endc", ".end"]
    values = spice.run("\n".join(lines) + "\n", folder, f"rail_{rail:g}")
    if abs(values["split"]) > 2e-3:
        raise measure.MeasurementError(f"XIN and XOUT differ by more than 2 mV at {rail:g} V")
    z = {n: values[f"{n}r"] + 1j * values[f"{n}i"] for n in ("z11", "z12", "z21", "z22")}
    return network.y_matrix(z["z11"], z["z12"], z["z21"], z["z22"])


def emulate(folder, name, vdd, vlogic, code, amplitude, level, supply, plate_level):
    """The macro at the code with XIN forced by a sine about `level` and the current that the
    source gives XIN taken out of XOUT, as a two-terminal crystal would carry it. XOUT finds
    its own swing and mean. Returns the figures over the measured cycles (Emulated)."""
    # the sine's envelope rises over the first cycle, so the start is a plain bias point
    ramp = f"min(time/{PERIOD}, 1)"
    lines = (oscillate.preamble("crystal current emulated", vdd, vlogic)
             + oscillate.macro(code, vlogic))
    lines += ["vsense xin drive 0",
              f"bdrive drive 0 v = {level} + {ramp}*{amplitude}*sin({OMEGA}*time)",
              "fcrystal 0 xout vsense 1",
              # with xout held by .ic too, newton stalls at ss/0 C and gmin and source
              # stepping fail; newton itself can spend minutes there, as in the releases
              f".ic v(xdut.xcore.vs)={supply}", f".option itl1={oscillate.RELEASE_ITERATIONS}"]
    off = [bit for bit, on in enumerate(model.code_bits(code)) if not on]
    for bank, swing in (("in", amplitude), ("out", OUT_SWING * amplitude)):
        lines += [f".ic v(xdut.xbank_{bank}.plate{bit})={plate_level(swing)}" for bit in off]
    saved = " ".join(EMULATION_VECTORS)
    lines += [".control", "set num_threads=1", f"save {saved}",
              f"tran {EMULATION_STEP} {EMULATION_CYCLES * PERIOD} 0 {EMULATION_STEP}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"wrdata {name}.txt {saved}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name)
    return emulated(spice.read_table(Path(folder) / f"{name}.txt"), level)


@dataclass
class Emulated:
    """One emulation over its measured cycles: the level, XOUT's mean less the level, the
    phasors of the current into XIN and of V(XOUT), XOUT's least and greatest value and
    VS's mean."""
    level: float
    split: float
    into_in: complex
    out: complex
    out_low: float
    out_high: float
    vs: float


def emulated(table, level, start=EMULATION_FROM * PERIOD, stop=EMULATION_CYCLES * PERIOD):
    """The figures of an emulation's waveforms between start and stop."""
    missing = [name for name in ("time", *EMULATION_VECTORS) if name not in table]
    if missing:
        raise measure.MeasurementError(f"the emulation wrote no {', '.join(missing)}")
    time = np.asarray(table["time"], float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise measure.MeasurementError("too few emulation samples in the measured cycles")
    sensed, xout, vs = (np.asarray(table[name], float) for name in EMULATION_VECTORS)
    if not all(np.all(np.isfinite(v[inside])) for v in (sensed, xout, vs)):
        raise measure.MeasurementError("the emulation's waveforms are not finite")
    # the sensed current flows from XIN into the source
    return Emulated(level=level, split=measure.average(time, xout, start, stop) - level,
                    into_in=measure.phasor(time, -sensed, network.F_TARGET, start, stop),
                    out=measure.phasor(time, xout, network.F_TARGET, start, stop),
                    out_low=float(xout[inside].min()), out_high=float(xout[inside].max()),
                    vs=measure.average(time, vs, start, stop))


@dataclass
class Swing:
    code: int
    amplitude: float
    level: float
    into_in: complex
    out: complex
    out_low: float
    out_high: float
    vs: float

    @property
    def extremes(self):
        """XOUT's least and greatest value and VS's mean."""
        return np.array([self.out_low, self.out_high, self.vs])


def balanced_swing(folder, vdd, vlogic, code, amplitude, guess, supply, plate_level):
    """The emulated swing at the level where XOUT's mean equals it, as the symmetric
    pseudo-resistor requires: runs at `guess` and at the step that SPLIT_SLOPE gives, then at
    the secant's level of the two runs nearest the balance, or within the narrowest bracket
    once one is found, until a run splits less than SPLIT_TOLERANCE, the bracket is
    LEVEL_BRACKET wide or LEVEL_RUNS have run. The split bends with the level, so one
    secant can land on the same side. The figures are that run's, or interpolated between
    the bracketing runs, or, with no bracket, the nearest run's if it splits less than
    SPLIT_LIMIT, else extrapolated from two runs by at most half their spacing."""
    runs = []
    level = guess
    for number in range(LEVEL_RUNS):
        runs.append(emulate(folder, f"emulate_code{code}_{amplitude * 1e3:.0f}_{number}", vdd,
                            vlogic, code, amplitude, level, supply, plate_level))
        if len(runs) == 1:
            level = guess + runs[0].split / -SPLIT_SLOPE
            continue
        first, second = nearest_balance(runs)
        bracket = first.split * second.split < 0
        if abs(first.split) <= SPLIT_TOLERANCE or (
                bracket and abs(second.level - first.level) <= LEVEL_BRACKET):
            break
        if first.split == second.split:
            raise measure.MeasurementError("XOUT's mean does not follow the level")
        slope = (second.split - first.split) / (second.level - first.level)
        level = float(np.clip(first.level - first.split / slope, guess - LEVEL_REACH,
                              guess + LEVEL_REACH))
        if bracket:
            # inside a bracket, clear of its ends, where a bending split would hold it
            low, high = sorted((first.level, second.level))
            level = float(np.clip(level, low + 0.2 * (high - low), high - 0.2 * (high - low)))
    first, second = nearest_balance(runs)
    if abs(first.split) <= SPLIT_TOLERANCE or (first.split * second.split > 0
                                             and abs(first.split) <= SPLIT_LIMIT):
        weight = 0.0
    elif first.split == second.split:
        raise measure.MeasurementError("XOUT's mean does not follow the level")
    else:
        weight = -first.split / (second.split - first.split)
        if first.split * second.split < 0 and len(runs) > 2:
            weight = bent_weight(runs, first, second, weight)
    if not -0.5 <= weight <= 1.5:
        raise measure.MeasurementError(f"no balanced level near {guess:.3f} V at "
                                       f"{amplitude * 1e3:.0f} mV, code {code}")

    def between(name):
        return getattr(first, name) + weight * (getattr(second, name) - getattr(first, name))

    return Swing(code, amplitude, *(between(name) for name in
                                    ("level", "into_in", "out", "out_low", "out_high", "vs")))


def bent_weight(runs, first, second, weight):
    """The balance's place between two bracketing runs from a parabola through them and the
    run nearest them, as the split bends with the level; `weight` where the parabola
    has no root between them."""
    third = min((run for run in runs if run is not first and run is not second),
                key=lambda run: min(abs(run.level - first.level), abs(run.level - second.level)))
    levels = [run.level for run in (first, second, third)]
    if len(set(levels)) < 3:
        return weight
    roots = np.roots(np.polyfit(levels, [run.split for run in (first, second, third)], 2))
    low, high = sorted((first.level, second.level))
    inside = [r.real for r in roots if abs(r.imag) < 1e-12 and low <= r.real <= high]
    if not inside:
        return weight
    return (inside[0] - first.level) / (second.level - first.level)


def nearest_balance(runs):
    """Two runs about the balance, the one of less split first: the narrowest pair whose
    splits bracket zero, or, with none, the run of least split and its partner for a
    slope, the run of least split LEVEL_SPACING or more from it (else the farthest), as a
    slope over less is noise."""
    pairs = [(a, b) for k, a in enumerate(runs) for b in runs[k + 1:] if a.split * b.split <= 0]
    if pairs:
        pair = min(pairs, key=lambda pair: abs(pair[1].level - pair[0].level))
        return tuple(sorted(pair, key=lambda run: abs(run.split)))
    first = min(runs, key=lambda run: abs(run.split))
    others = [run for run in runs if run is not first]
    apart = [run for run in others if abs(run.level - first.level) >= LEVEL_SPACING]
    if apart:
        return first, min(apart, key=lambda run: abs(run.split))
    return first, max(others, key=lambda run: abs(run.level - first.level))


def swing_admittance(y, swing):
    """Y with its Y11 and Y21 changed so that it gives the emulated swing; Y12 and Y22
    are taken as small-signal. The crystal draws as much from XIN as it gives XOUT."""
    v_in = -1j * swing.amplitude
    v_out = swing.out
    into_out = -swing.into_in
    changed = y.copy()
    changed[0, 0] = (swing.into_in - y[0, 1] * v_out) / v_in
    changed[1, 0] = (into_out - y[1, 1] * v_out) / v_in
    return changed


def swing_at(folder, vdd, vlogic, code, amplitude, near, states, plate_level):
    """The balanced swing at the code and an amplitude, its level search started from the
    level of the swing `near`, moved as the block runs' level moves between the two
    amplitudes, since the balance can move by tens of mV over a few mV of swing. `near` may
    be a level at the describing-function amplitude, given as (amplitude, level)."""
    states = np.asarray(states)
    known, level = near if isinstance(near, tuple) else (near.amplitude, near.level)
    guess = level + float(np.interp(amplitude, states[:, 0], states[:, 1])
                          - np.interp(known, states[:, 0], states[:, 1]))
    supply = float(np.interp(amplitude, states[:, 0], states[:, 3]))
    return balanced_swing(folder, vdd, vlogic, code, amplitude, guess, supply, plate_level)


def swings(folder, vdd, vlogic, y, states, plate_level, crystal_margin):
    """Emulated swings at code 32 that bracket the steady amplitude, where the
    large-signal margin falls to one: two from the describing-function amplitude,
    and a third at the secant's estimate."""
    states = np.asarray(states)
    describing = oscillate.steady_state(y, states)[0]
    found = []
    near = (describing, float(np.interp(describing, states[:, 0], states[:, 1])))
    for factor in AMPLITUDE_FACTORS:
        found.append(swing_at(folder, vdd, vlogic, model.MID_CODE, describing * factor, near,
                              states, plate_level))
        near = found[-1]
    (a0, m0), (a1, m1) = ((s.amplitude, crystal_margin(swing_admittance(y, s))) for s in found)
    if m1 == m0:
        raise measure.MeasurementError("the large-signal margin does not move with amplitude")
    steady = a1 + (1 - m1) * (a1 - a0) / (m1 - m0)
    if not 0.5 * a0 <= steady <= 2 * a1:
        raise measure.MeasurementError(f"steady amplitude {steady * 1e3:.0f} mV lies far "
                                       f"outside {a0 * 1e3:.0f}-{a1 * 1e3:.0f} mV")
    found.append(swing_at(folder, vdd, vlogic, model.MID_CODE, steady, found[-1], states,
                          plate_level))
    return sorted(found, key=lambda s: s.amplitude)
