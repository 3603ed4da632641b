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
    """The model's view of the macro at the corner, from block runs in `folder`."""
    folder = Path(folder)
    y, vin_op = oscillate.small_signal(folder, vdd, vlogic)
    off, steps = blocks.bank_capacitance(folder, vlogic, vin_op)
    states = oscillate.block_run(folder, vdd, vlogic, vin_op, abs(network.pin_ratio(y)))
    plate_level = oscillate.off_plate_balance(folder, vdd, vlogic)
    found = blocks.swings(folder, vdd, vlogic, y, states, plate_level, model.margin)

    def built():
        return model.Macro(y, off, steps, [(s.amplitude, blocks.swing_admittance(y, s))
                                           for s in sorted(found, key=lambda s: s.amplitude)])

    # the end codes' steady swings, so that no code reads the swings extrapolated
    for code in (0, 63):
        amplitude = built().steady_amplitude(code)
        low, high = min(s.amplitude for s in found), max(s.amplitude for s in found)
        if amplitude < low * (1 - SPAN_MARGIN) or amplitude > high * (1 + SPAN_MARGIN):
            nearest = min(found, key=lambda s: abs(s.amplitude - amplitude))
            found.append(blocks.swing_at(folder, vdd, vlogic, amplitude, nearest.level, states,
                                         plate_level))
    return built()


def rails(folder, vlogic):
    """Small-signal Y at code 32 at the lowest and the highest oscillator rail."""
    return [blocks.rail_admittance(Path(folder), vlogic, rail) for rail in RAILS]


def at_temperature(folder, vdd, vlogic, temp):
    """The macro at the corner's process and rails but another temperature."""
    with blocks.header(blocks.header_at(folder, temp)):
        return macro(folder, vdd, vlogic)
