import os
from pathlib import Path

from . import blocks, model, network, oscillate, spice

RAILS = (0.55, 0.65)
SPAN_MARGIN = 0.03


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise spice.SimulationError("SIGNOFF_TEMP missing") from error


def macro(folder, vdd, vlogic):
    """The model's view of the macro at the corner, from block runs in `folder`: swings
    emulated at code 32 about its steady amplitude and at the end codes' steady amplitudes,
    then one at each end code itself, at the steady amplitude that the code-32 swings give it."""
    folder = Path(folder)
    y, vin_op = oscillate.small_signal(folder, vdd, vlogic)
    off, steps = blocks.bank_capacitance(folder, vlogic, vin_op)
    states = oscillate.block_run(folder, vdd, vlogic, vin_op, abs(network.pin_ratio(y)))
    plate_level = oscillate.off_plate_balance(folder, vdd, vlogic)
    found = blocks.swings(folder, vdd, vlogic, y, states, plate_level, model.margin)

    def built(ends=()):
        ordered = sorted(found, key=lambda s: s.amplitude)
        return model.Macro(y, off, steps, [(s.amplitude, blocks.swing_admittance(y, s))
                                           for s in ordered],
                           [s.extremes for s in ordered], list(ends))

    # the end codes' steady swings, so that no code reads the swings extrapolated
    for code in model.END_CODES:
        amplitude = built().steady_amplitude(code)
        low, high = min(s.amplitude for s in found), max(s.amplitude for s in found)
        if amplitude < low * (1 - SPAN_MARGIN) or amplitude > high * (1 + SPAN_MARGIN):
            nearest = min(found, key=lambda s: abs(s.amplitude - amplitude))
            found.append(blocks.swing_at(folder, vdd, vlogic, model.MID_CODE, amplitude,
                                         nearest, states, plate_level))
    carried = built()
    ends = []
    for code in model.END_CODES:
        amplitude = carried.steady_amplitude(code)
        nearest = min(found, key=lambda s: abs(s.amplitude - amplitude))
        swing = blocks.swing_at(folder, vdd, vlogic, code, amplitude, nearest, states,
                                plate_level)
        ends.append(model.EndSwing(code, amplitude,
                                   blocks.swing_admittance(carried.small_signal(code), swing),
                                   swing.extremes))
    return built(ends)


def rails(folder, vlogic):
    """Small-signal Y at code 32 at the lowest and the highest oscillator rail."""
    return [blocks.rail_admittance(Path(folder), vlogic, rail) for rail in RAILS]


def at_temperature(folder, vdd, vlogic, temp):
    """The macro at the corner's process and rails but another temperature."""
    with blocks.header(blocks.header_at(folder, temp)):
        return macro(folder, vdd, vlogic)
