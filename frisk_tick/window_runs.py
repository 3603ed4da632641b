import os
import sys
from pathlib import Path

import numpy as np

from . import measure, network, oscillate, spice

LATER = 1000


def ppm(frequency):
    return (frequency / network.F_TARGET - 1) * 1e6


def halved(folder, vdd, vlogic):
    """The oscillate run with the step halved and the window doubled."""
    step = oscillate.STEP / 2
    start = oscillate.steady_start(folder, vdd, vlogic, step)
    # four times the steps of the oscillate window
    result = oscillate.transient(folder, vdd, vlogic, start, step, 2 * oscillate.CYCLES,
                                 timeout=4 * 3600)
    print(f"amplitude_mv = {result['swing'] * 1e3:.4g}")
    print(f"split_drift_mv = {result['split_drift'] * 1e3:.4g}")
    print(f"growth_pct = {result['swing_drift'] * 100:.4g}")
    print(f"freq_offset_ppm = {ppm(result['frequency']):.6g}")
    print(f"duty_pct = {result['duty']:.5g}")


def later(folder, vdd, vlogic):
    """Frequency and amplitude over the oscillate window and over one LATER cycles on."""
    start = oscillate.steady_start(folder, vdd, vlogic)
    cycles, settle = oscillate.CYCLES, oscillate.SETTLE_CYCLES
    stop = (settle + cycles + LATER + 2) * oscillate.PERIOD
    # ten oscillate windows in one run
    table = oscillate.run_macro(folder, "later", vdd, vlogic, start, stop, oscillate.STEP,
                                "v(clk) v(xin)", timeout=10 * 3600)
    time, clk, xin = table["time"], table["v(clk)"], table["v(xin)"]
    first = time <= (settle + cycles + 1.5) * oscillate.PERIOD
    results = {}
    for name, keep in (("first", first), ("later", ~first)):
        frequency, _, rises = measure.clock(time[keep], clk[keep], vlogic / 2, cycles)
        _, swings = measure.per_cycle(time[keep], xin[keep], rises)
        results[name] = ppm(frequency)
        print(f"{name}_ppm = {results[name]:.6g}")
        print(f"{name}_amplitude_mv = {np.mean(swings) * 1e3:.4g}")
    print(f"later_shift_ppm = {results['later'] - results['first']:.4g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vlogic = oscillate.corner()
    runs = {"halved": halved, "later": later}
    if len(sys.argv) != 2 or sys.argv[1] not in runs:
        raise spice.SimulationError("usage: python3 -m frisk_tick.window_runs halved|later")
    runs[sys.argv[1]](folder, vdd, vlogic)
    return 0


if __name__ == "__main__":
    spice.run_bench(main)
