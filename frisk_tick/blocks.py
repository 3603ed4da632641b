import os
import re
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, network, oscillate, spice

OMEGA = 2 * np.pi * network.F_TARGET
PERIOD = oscillate.PERIOD
BITS = 6
EMULATION_CYCLES = 14
EMULATION_FROM = 10
EMULATION_STEP = PERIOD / 500
# sweep start, as multiples of the describing-function amplitude
AMPLITUDE_FACTORS = (1.25, 1.45)
# split of XOUT's mean from XIN's level per volt of level, for the first step
SPLIT_SLOPE = -1.7
SPLIT_TOLERANCE = 2e-3
LEVEL_RUNS = 3
OUT_SWING = 1.1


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


def emulate(folder, name, vdd, vlogic, amplitude, level, supply, plate_level):
    """The macro at code 32 with XIN forced by a sine about `level` and the current that the
    source gives XIN taken out of XOUT, as a two-terminal crystal would carry it. XOUT finds
    its own swing and mean. Returns the split of XOUT's mean from the level, the phasor of
    the current into XIN and the phasor of V(XOUT)."""
    # the sine's envelope rises over the first cycle, so the start is a plain bias point
    ramp = f"min(time/{PERIOD}, 1)"
    lines = oscillate.preamble("crystal current emulated", vdd, vlogic) + oscillate.macro(32, vlogic)
    lines += ["vsense xin drive 0",
              f"bdrive drive 0 v = {level} + {ramp}*{amplitude}*sin({OMEGA}*time)",
              "fcrystal 0 xout vsense 1",
              # with xout held by .ic too, newton stalls at ss/0 C and gmin and source
              # stepping fail; newton itself can spend minutes there, as in the releases
              f".ic v(xdut.xcore.vs)={supply}", f".option itl1={oscillate.RELEASE_ITERATIONS}"]
    for bank, swing in (("in", amplitude), ("out", OUT_SWING * amplitude)):
        lines += [f".ic v(xdut.xbank_{bank}.plate{bit})={plate_level(swing)}" for bit in range(5)]
    stop = EMULATION_CYCLES * PERIOD
    lines += [".control", "set num_threads=1", "save i(vsense) v(xout)",
              f"tran {EMULATION_STEP} {stop} 0 {EMULATION_STEP}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"wrdata {name}.txt i(vsense) v(xout)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name)
    table = spice.read_table(Path(folder) / f"{name}.txt")
    time, start = table["time"], EMULATION_FROM * PERIOD
    # the sensed current flows from XIN into the source
    into_in = measure.phasor(time, -table["i(vsense)"], network.F_TARGET, start, stop)
    out = measure.phasor(time, table["v(xout)"], network.F_TARGET, start, stop)
    split = measure.average(time, table["v(xout)"], start, stop) - level
    return split, into_in, out


@dataclass
class Swing:
    amplitude: float
    level: float
    into_in: complex
    out: complex


def balanced_swing(folder, vdd, vlogic, amplitude, guess, supply, plate_level):
    """The emulated swing at the XIN level where XOUT's mean equals it, as the
    symmetric pseudo-resistor requires, interpolated between the last two runs."""
    runs = []
    level = guess
    for number in range(LEVEL_RUNS):
        split, into_in, out = emulate(folder, f"emulate_{amplitude * 1e3:.0f}_{number}", vdd,
                                      vlogic, amplitude, level, supply, plate_level)
        runs.append((level, split, into_in, out))
        if len(runs) == 1:
            level = level + split / -SPLIT_SLOPE
            continue
        (l0, s0, *_), (l1, s1, *_) = runs[-2], runs[-1]
        if s1 == s0:
            raise measure.MeasurementError("XOUT's mean does not follow the XIN level")
        level = l1 - s1 * (l1 - l0) / (s1 - s0)
        if abs(s1) < SPLIT_TOLERANCE:
            break
    (l0, s0, i0, o0), (l1, s1, i1, o1) = runs[-2], runs[-1]
    weight = -s0 / (s1 - s0)
    if not -1.0 <= weight <= 2.0:
        raise measure.MeasurementError(f"no balanced level near {guess:.3f} V at "
                                       f"{amplitude * 1e3:.0f} mV")
    return Swing(amplitude, l0 + weight * (l1 - l0), i0 + weight * (i1 - i0),
                 o0 + weight * (o1 - o0))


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


def swing_at(folder, vdd, vlogic, amplitude, guess, states, plate_level):
    """The balanced swing at an amplitude, its level search started from `guess`."""
    states = np.asarray(states)
    supply = float(np.interp(amplitude, states[:, 0], states[:, 3]))
    return balanced_swing(folder, vdd, vlogic, amplitude, guess, supply, plate_level)


def swings(folder, vdd, vlogic, y, states, plate_level, crystal_margin):
    """Emulated swings at code 32 that bracket the steady amplitude, where the
    large-signal margin falls to one: two from the describing-function amplitude,
    and a third at the secant's estimate."""
    states = np.asarray(states)
    describing = oscillate.steady_state(y, states)[0]
    found = []
    guess = float(np.interp(describing, states[:, 0], states[:, 1]))
    for factor in AMPLITUDE_FACTORS:
        found.append(swing_at(folder, vdd, vlogic, describing * factor, guess, states,
                              plate_level))
        guess = found[-1].level
    (a0, m0), (a1, m1) = ((s.amplitude, crystal_margin(swing_admittance(y, s))) for s in found)
    if m1 == m0:
        raise measure.MeasurementError("the large-signal margin does not move with amplitude")
    steady = a1 + (1 - m1) * (a1 - a0) / (m1 - m0)
    if not 0.5 * a0 <= steady <= 2 * a1:
        raise measure.MeasurementError(f"steady amplitude {steady * 1e3:.0f} mV lies far "
                                       f"outside {a0 * 1e3:.0f}-{a1 * 1e3:.0f} mV")
    found.append(swing_at(folder, vdd, vlogic, steady, found[-1].level, states, plate_level))
    return sorted(found, key=lambda s: s.amplitude)
