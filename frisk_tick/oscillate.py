import os
from pathlib import Path

import numpy as np

from . import measure, network, spice

PERIOD = 1.0 / network.F_TARGET
# the period settles over about 15 cycles; fewer move the clock by ppm
SETTLE_CYCLES = 10
CYCLES = 100
DRIFT_SPAN = 10
PROBE_CYCLES = 12
GROWTH_CYCLES = 24
GROWTH_FROM = 8
AMPLITUDE_STEP = 1.2
SPLIT_DRIFT_LIMIT = 0.5e-3
SWING_DRIFT_LIMIT = 0.01
# trapezoidal phase error (omega h)^2/12 is 0.37 ppm here
STEP = PERIOD / 3000
# the default current tolerances leave picoamperes of error at every step,
# which integrate on XIN and drift its mean
WINDOW_OPTIONS = "abstol=1e-15 reltol=1e-5"
# probes only set the start: coarser step, looser reltol
PROBE_STRIDE = 5
PROBE_OPTIONS = "abstol=1e-15 reltol=1e-4"
RELEASE_ITERATIONS = 2000
AMPLITUDES = [0.005, 0.04, 0.08, 0.12, 0.16, 0.2, 0.24]
PASSES = 3
OFFSETS = [-0.01, 0.0, 0.01]


def corner():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLOGIC"])
    except (KeyError, ValueError) as error:
        raise spice.SimulationError("SIGNOFF_VDD or SIGNOFF_VLOGIC missing") from error


def preamble(title, vdd, vlogic, *extra):
    return [f"* {title}", *spice.header_lines(),
            *spice.project_includes("spice/frisk_tick.spice", "benches/fixtures.spice", *extra),
            ".option gmin=1e-15 itl1=100000",
            f"vddo vddo 0 {vdd}", f"vddl vddl 0 {vlogic}"]


def macro(code, vlogic):
    return ["xref iref 0 reference",
            f"xtrim trim0 trim1 trim2 trim3 trim4 trim5 0 trim_driver code={code} vhigh={vlogic}",
            "xdut vddo vddl 0 iref trim0 trim1 trim2 trim3 trim4 trim5 xin xout clk frisk_tick",
            "cpin_in xin 0 0.5p", "cpin_out xout 0 0.5p", "cclk clk 0 20f"]


def small_signal(folder, vdd, vlogic, code=32):
    """Pin admittances and bias of the whole macro at the code."""
    deck = preamble("pin admittance", vdd, vlogic) + macro(code, vlogic) + [
        "iin 0 xin dc 0 ac 1", "iout 0 xout dc 0 ac 0",
        ".control", "set num_threads=1", "op",
        "let vin_op = v(xin)", "let vout_op = v(xout)", "let vs_op = v(xdut.xcore.vs)",
        "let iref_op = v(iref)", "print vin_op vout_op vs_op iref_op",
        f"ac lin 1 {network.F_TARGET} {network.F_TARGET}",
        "let z11r = real(v(xin))", "let z11i = imag(v(xin))",
        "let z21r = real(v(xout))", "let z21i = imag(v(xout))",
        "print z11r z11i z21r z21i",
        "alter iin ac=0", "alter iout ac=1",
        f"ac lin 1 {network.F_TARGET} {network.F_TARGET}",
        "let z12r = real(v(xin))", "let z12i = imag(v(xin))",
        "let z22r = real(v(xout))", "let z22i = imag(v(xout))",
        "print z12r z12i z22r z22i", ".endc", ".end"]
    values = spice.run("\n".join(deck) + "\n", folder, "small_signal")
    if values["iref_op"] < 0.1:
        raise measure.MeasurementError("IREF below 0.1 V, where no real reference could feed it")
    if abs(values["vin_op"] - values["vout_op"]) > 2e-3:
        raise measure.MeasurementError("XIN and XOUT differ by more than 2 mV at the operating point")
    z = {k: values[k + "r"] + 1j * values[k + "i"] for k in ("z11", "z12", "z21", "z22")}
    y = network.y_matrix(z["z11"], z["z12"], z["z21"], z["z22"])
    return y, values["vin_op"]


def block_pass(folder, vdd, vlogic, centers, ratio):
    """One run of the amplifier and its mirror, driven by antiphase sines about each
    amplitude's centre and 10 mV either side; returns, for each amplitude, the mean and
    in-phase output current and VS at the three levels. The comparator's gates add only
    quadrature current and the pseudo-resistor picoamperes, and both, with their nearly
    floating nodes, stall the operating point of so many copies at 0 C, so both are left out.
    The drawn core holds no amplifier alone, so these are the schematic's amplifier and mirror."""
    lines = preamble("large-signal block run", vdd, vlogic, "spice/frisk_amp.spice",
                     "spice/frisk_mirror.spice")
    stop = 10 * PERIOD
    names = []
    for i, (amplitude, center) in enumerate(zip(AMPLITUDES, centers)):
        for j, offset in enumerate(OFFSETS):
            n = f"{i}_{j}"
            names.append(n)
            lines += [f"xref{n} iref{n} 0 reference",
                      f"xmirror{n} vddo iref{n} vs{n} ibc{n} ipr{n} 0 frisk_mirror",
                      f"xamp{n} iref{n} vs{n} in{n} out{n} 0 frisk_amp",
                      f"vin{n} in{n} 0 sin({center + offset} {amplitude} {network.F_TARGET})",
                      f"vout{n} out{n} 0 sin({center + offset} {-amplitude * ratio} "
                      f"{network.F_TARGET})"]
    saved = " ".join(f"i(vout{n}) v(vs{n})" for n in names)
    lines += [".control", "set num_threads=1", f"save {saved}",
              f"tran {PERIOD / 400} {stop} 0 {PERIOD / 200}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"wrdata block.txt {saved}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "block")
    table = spice.read_table(Path(folder) / "block.txt")
    time = table["time"]
    start = stop - 4 * PERIOD
    result = []
    for i in range(len(AMPLITUDES)):
        rows = []
        for j in range(len(OFFSETS)):
            n = f"{i}_{j}"
            mean, sine, _ = measure.fundamental(time, table[f"i(vout{n})"], network.F_TARGET,
                                                start, stop)
            rows.append((mean, sine, measure.average(time, table[f"v(vs{n})"], start, stop)))
        result.append(np.array(rows))
    return result


def block_run(folder, vdd, vlogic, center, ratio):
    """For each amplitude, the common DC level of XIN and XOUT at which the output
    draws no mean current, with the in-phase output current and VS there. The
    symmetric pseudo-resistor carries no mean current at a common level."""
    centers = [center] * len(AMPLITUDES)
    for _ in range(PASSES):
        passes = block_pass(folder, vdd, vlogic, centers, ratio)
        moved = []
        for i, rows in enumerate(passes):
            slope, intercept = np.polyfit(centers[i] + np.array(OFFSETS), rows[:, 0], 1)
            if slope == 0:
                raise measure.MeasurementError("mean output current does not move with the level")
            moved.append(float(np.clip(-intercept / slope, centers[i] - 0.05, centers[i] + 0.05)))
        centers = moved
    result = []
    for amplitude, level, rows in zip(AMPLITUDES, centers, passes):
        levels = level + np.array(OFFSETS)
        result.append((amplitude, level, np.interp(level, levels, rows[:, 1]),
                       np.interp(level, levels, rows[:, 2])))
    return result


def off_plate_balance(folder, vdd, vlogic):
    """Function giving the DC level of a switched-off bank unit's floating plate for a
    swing. The off switch rectifies the swing until its mean current is zero; that
    takes seconds, so the transient starts the plates there instead."""
    deck = [*preamble("off bank switch", vdd, vlogic)[:-2],
            "vplate plate 0 0",
            "xswitch plate 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 "
            "pd=1.42 ps=1.42",
            ".control", "set num_threads=1", "dc vplate -0.6 0.8 1m",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            "wrdata switch.txt i(vplate)", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "switch")
    table = spice.read_table(Path(folder) / "switch.txt")
    volts, current = table["v-sweep"], table["i(vplate)"]
    phase = np.linspace(0, 2 * np.pi, 721)[:-1]

    def level(swing):
        def mean(plate):
            return np.mean(np.interp(plate + swing * np.sin(phase), volts, current))
        low, high = -0.2, 0.6
        if mean(low) * mean(high) > 0:
            raise measure.MeasurementError("no balance level for an off bank plate")
        for _ in range(50):
            middle = 0.5 * (low + high)
            if mean(low) * mean(middle) <= 0:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)
    return level


def steady_state(y, states):
    """Amplitude, DC level and VS at which the large-signal gain just sustains oscillation."""
    omega = 2 * np.pi * network.F_TARGET
    needed = network.sustaining_gm(y, omega) / (y[1, 0] - y[0, 1]).real
    states = np.array(states)
    amplitudes = states[:, 0]
    compression = (states[:, 2] / amplitudes) / (states[0, 2] / amplitudes[0])
    # near the rails the forced pins drive current back in; use the falling part only
    below = np.nonzero(compression <= needed)[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasurementError(f"sustaining gain ratio {needed:.3f} not reached "
                                       f"by the block run ({compression.min():.3f} lowest)")
    k = below[0]
    amplitude = float(np.interp(needed, compression[[k, k - 1]], amplitudes[[k, k - 1]]))
    level, _, supply = (float(np.interp(amplitude, amplitudes, states[:, column]))
                        for column in range(1, 4))
    return amplitude, level, supply


def kick(y, amplitude):
    """Voltage that holds Cm charged for a motional current of the given pin amplitude."""
    omega = 2 * np.pi * network.F_TARGET
    ratio = network.pin_ratio(y)
    pins = -(y[0, 0] + y[0, 1] * ratio)
    motional = (pins - 1j * omega * network.C3 * (1 - ratio)) * amplitude
    return abs(motional) / (omega * network.CM)


def run_macro(folder, name, vdd, vlogic, start, stop, step, saved, timeout=3600):
    """The whole macro at code 32, its crystal released from `start` (pin and plate
    voltages at the bottom of XIN's swing, with Cm charged), at the window's tolerances."""
    return released(folder, name, vdd, vlogic, start, stop, step, saved, WINDOW_OPTIONS,
                    timeout)


def released(folder, name, vdd, vlogic, start, stop, step, saved, options, timeout=3600):
    """run_macro with the given ngspice options."""
    lines = preamble("oscillation at code 32", vdd, vlogic) + macro(32, vlogic) + [
        "rm xin m1 38.194k", "lm m1 m2 5048.571", f"vkick m2 m3 pwl(0 {-start['charge']} 1u 0)",
        "cm m3 xout 4.68f", "c3 xin xout 1.15p",
        f".ic v(xin)={start['xin']} v(xout)={start['xout']} v(xdut.xcore.vs)={start['vs']}",
        f".option {options}",
        # newton spends all 100000 iterations on some releases at ss/0 C (4.5 min);
        # gmin stepping then reaches the same point
        f".option itl1={RELEASE_ITERATIONS}"]
    # off units of code 32, bits 0-4
    for bank in ("in", "out"):
        lines += [f".ic v(xdut.xbank_{bank}.plate{bit})={start['plate_' + bank]}" for bit in range(5)]
    lines += [".control", "set num_threads=1", f"save {saved}",
              f"tran {step} {stop} 0 {step}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"wrdata {name}.txt {saved}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name, timeout=timeout)
    return spice.read_table(Path(folder) / f"{name}.txt")


def pin_levels(table, first, last):
    """Mean XIN and XOUT over whole periods first..last."""
    time = table["time"]
    start, stop = first * PERIOD, last * PERIOD
    return (measure.average(time, table["v(xin)"], start, stop),
            measure.average(time, table["v(xout)"], start, stop))


def start_state(y, amplitude, xin, expected_in, xout, expected_out, supply, plate_level):
    """Pin, VS and plate levels and the kick for a release at the bottom of XIN's swing,
    the plates offset by as much as each pin's mean is expected to differ from its release."""
    ratio = abs(network.pin_ratio(y))
    return {"charge": kick(y, amplitude) + xout - xin + expected_in - expected_out,
            "xin": xin, "xout": xout, "vs": supply,
            "plate_in": plate_level(amplitude) + xin - expected_in,
            "plate_out": plate_level(ratio * amplitude) + xout - expected_out}


def probe(folder, name, vdd, vlogic, start, cycles, step):
    """A short release at the probes' coarser step and looser tolerances."""
    return released(folder, name, vdd, vlogic, start, cycles * PERIOD, step * PROBE_STRIDE,
                    "v(xin) v(xout)", PROBE_OPTIONS)


def zero_growth(folder, vdd, vlogic, y, amplitude, level, supply, plate_level, step=STEP):
    """Amplitude at which the envelope neither grows nor shrinks, from the growth rates of
    two short runs released at the describing-function amplitude and AMPLITUDE_STEP above.
    The envelope settles over thousands of cycles, so a window started at the
    describing-function amplitude would still be growing."""
    rates = []
    for k, trial in enumerate((amplitude, amplitude * AMPLITUDE_STEP)):
        xout = level + abs(network.pin_ratio(y)) * trial
        start = start_state(y, trial, level - trial, level, xout, level, supply, plate_level)
        table = probe(folder, f"growth{k}", vdd, vlogic, start, GROWTH_CYCLES, step)
        time = table["time"]
        edges = measure.crossings(time, table["v(xin)"] - table["v(xout)"], 0.0, "rise")
        edges = edges[edges >= GROWTH_FROM * PERIOD]
        _, swings = measure.per_cycle(time, table["v(xin)"], edges)
        rates.append(measure.growth(swings))
        print(f"probe{k}_growth_pct = {rates[-1] * CYCLES * 100:.4g}")
    (low, high), (rate_low, rate_high) = (amplitude, amplitude * AMPLITUDE_STEP), rates
    if rate_low == rate_high:
        raise measure.MeasurementError("the two probes grow alike, so no zero-growth amplitude")
    zero = low - rate_low * (high - low) / (rate_high - rate_low)
    if not 0.5 * low <= zero <= 2 * high:
        raise measure.MeasurementError(f"zero-growth amplitude {zero * 1e3:.1f} mV lies far "
                                       f"outside the probes ({low * 1e3:.1f}, {high * 1e3:.1f} mV)")
    return zero


def settled_start(folder, vdd, vlogic, y, amplitude, level, supply, plate_level, step=STEP):
    """Start state whose XIN and XOUT means agree, so the pseudo-resistor carries no
    mean current, with the off bank plates balanced.

    XIN floats on the pseudo-resistor and its mean after release differs from the
    released level; two short runs, XIN released 5 mV apart, give that offset and the
    amplifier's large-signal response, from which one Newton step sets the level."""
    xout = level + abs(network.pin_ratio(y)) * amplitude
    probes = []
    for shift in (0.0, 0.005):
        xin = level - amplitude + shift
        start = start_state(y, amplitude, xin, level + shift, xout, level, supply, plate_level)
        table = probe(folder, f"probe{len(probes)}", vdd, vlogic, start, PROBE_CYCLES, step)
        probes.append((xin, *pin_levels(table, PROBE_CYCLES - 4, PROBE_CYCLES)))
    (x0, in0, out0), (x1, in1, out1) = probes
    slope = ((in1 - out1) - (in0 - out0)) / (x1 - x0)
    if slope <= 0:
        raise measure.MeasurementError("the pin split does not follow the released XIN level")
    xin = x0 - (in0 - out0) / slope
    expected_in = in0 + (in1 - in0) / (x1 - x0) * (xin - x0)
    expected_out = out0 + (out1 - out0) / (x1 - x0) * (xin - x0)
    return start_state(y, amplitude, xin, expected_in, xout, expected_out, supply, plate_level)


def transient(folder, vdd, vlogic, start, step=None, cycles=CYCLES, timeout=3600):
    """Frequency, duty, drift and power over `cycles` periods after SETTLE_CYCLES."""
    step = step or STEP
    stop = (SETTLE_CYCLES + cycles + 2) * PERIOD
    trims = " ".join(f"i(v.xtrim.v{k})" for k in range(6))
    table = run_macro(folder, "oscillate", vdd, vlogic, start, stop, step,
                      f"v(clk) v(xin) v(xout) i(vddo) i(vddl) {trims}", timeout)
    time = table["time"]
    frequency, duty, rises = measure.clock(time, table["v(clk)"], vlogic / 2, cycles)
    split, split_drift, _, _ = measure.window_stats(time, table["v(xin)"] - table["v(xout)"],
                                                    rises, DRIFT_SPAN)
    _, _, swing, swing_drift = measure.window_stats(time, table["v(xin)"], rises, DRIFT_SPAN)
    first, last = rises[0], rises[-1]
    fundamental = abs(measure.phasor(time, table["v(xin)"], frequency, first, last))
    powers = {"vddo": -vdd * measure.average(time, table["i(vddo)"], first, last),
              "vddl": -vlogic * measure.average(time, table["i(vddl)"], first, last),
              "trim": sum(-((32 >> k) & 1) * vlogic
                          * measure.average(time, table[f"i(v.xtrim.v{k})"], first, last)
                          for k in range(6))}
    return {"frequency": frequency, "duty": duty, "split": split, "split_drift": split_drift,
            "swing": swing, "swing_drift": swing_drift, "fundamental": fundamental,
            "powers": powers}


def steady(result):
    """Whether the window's split and swing stay within their drift gates."""
    return (abs(result["split_drift"]) <= SPLIT_DRIFT_LIMIT
            and abs(result["swing_drift"]) <= SWING_DRIFT_LIMIT)


def release_point(folder, vdd, vlogic, step=STEP):
    """Pin admittance, zero-growth amplitude, DC level, VS and the plate balance function,
    printing the figures found on the way. The probes run at PROBE_STRIDE times `step`."""
    y, vin_op = small_signal(folder, vdd, vlogic)
    print(f"gm_small_ns = {(y[1, 0] - y[0, 1]).real * 1e9:.4g}")
    states = block_run(folder, vdd, vlogic, vin_op, abs(network.pin_ratio(y)))
    amplitude, level, supply = steady_state(y, states)
    print(f"describing_amplitude_mv = {amplitude * 1e3:.4g}")
    plate_level = off_plate_balance(folder, vdd, vlogic)
    amplitude = zero_growth(folder, vdd, vlogic, y, amplitude, level, supply, plate_level, step)
    print(f"start_amplitude_mv = {amplitude * 1e3:.4g}")
    return y, amplitude, level, supply, plate_level


def steady_start(folder, vdd, vlogic, step=STEP):
    """The release state of the steady oscillation at code 32, printing the figures found on
    the way. The probes run at PROBE_STRIDE times `step`."""
    y, amplitude, level, supply, plate_level = release_point(folder, vdd, vlogic, step)
    return settled_start(folder, vdd, vlogic, y, amplitude, level, supply, plate_level, step)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vlogic = corner()
    start = steady_start(folder, vdd, vlogic)
    result = transient(folder, vdd, vlogic, start)
    print(f"amplitude_mv = {result['swing'] * 1e3:.4g}")
    print(f"split_mv = {result['split'] * 1e3:.4g}")
    print(f"split_drift_mv = {result['split_drift'] * 1e3:.4g}")
    print(f"growth_pct = {result['swing_drift'] * 100:.4g}")
    for name, value in result["powers"].items():
        print(f"power_{name}_nw = {value * 1e9:.4g}")
    offset_ppm = (result["frequency"] / network.F_TARGET - 1) * 1e6
    power_nw = sum(result["powers"].values()) * 1e9
    if not steady(result):
        print("error: the oscillation is not in its steady state over the window, "
              "so no frequency, duty or power is given")
        print(f"note: unjudged, {offset_ppm:.2f} ppm, duty {result['duty']:.2f} %, "
              f"{power_nw:.2f} nW")
        return 1
    print(f"freq_offset_ppm = {offset_ppm:.6g}")
    print(f"duty_pct = {result['duty']:.5g}")
    print(f"power_nw = {power_nw:.5g}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main)
