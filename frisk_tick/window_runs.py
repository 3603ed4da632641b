import os
import sys
from pathlib import Path

from . import network, oscillate, spice

# the second window's release above the zero-growth amplitude
AMPLITUDE_RISE = 1.03
# conservative multiple of the estimated error
BOUND_FACTOR = 2


def ppm(frequency):
    return (frequency / network.F_TARGET - 1) * 1e6


def halved(folder, vdd, vlogic):
    """The oscillate window with the step halved and the window doubled, from the
    oscillate bench's own start state."""
    start = oscillate.steady_start(folder, vdd, vlogic)
    # four times the steps of the oscillate window
    result = oscillate.transient(folder, vdd, vlogic, start, oscillate.STEP / 2,
                                 2 * oscillate.CYCLES, timeout=4 * 3600)
    print(f"amplitude_mv = {result['swing'] * 1e3:.4g}")
    print(f"split_drift_mv = {result['split_drift'] * 1e3:.4g}")
    print(f"growth_pct = {result['swing_drift'] * 100:.4g}")
    print(f"freq_offset_ppm = {ppm(result['frequency']):.6g}")
    print(f"duty_pct = {result['duty']:.5g}")


def envelope(folder, vdd, vlogic):
    """Bound on the oscillate window's frequency error from the envelope's slow settling.
    The oscillate window and a second one released AMPLITUDE_RISE times higher give the
    frequency's and the growth rate's slopes with amplitude; the amplitude still to come is
    where the growth rate reaches zero."""
    y, amplitude, level, supply, plate_level = oscillate.release_point(folder, vdd, vlogic)
    windows = []
    for name, trial in (("first", amplitude), ("high", amplitude * AMPLITUDE_RISE)):
        where = Path(folder) / name
        start = oscillate.settled_start(where, vdd, vlogic, y, trial, level, supply,
                                        plate_level)
        result = oscillate.transient(where, vdd, vlogic, start)
        rate = result["swing_drift"] / (oscillate.CYCLES - oscillate.DRIFT_SPAN)
        windows.append((result["swing"], rate, ppm(result["frequency"])))
        print(f"{name}_ppm = {windows[-1][2]:.6g}")
        print(f"{name}_amplitude_mv = {result['swing'] * 1e3:.5g}")
        print(f"{name}_growth_pct = {result['swing_drift'] * 100:.4g}")
        print(f"{name}_split_drift_mv = {result['split_drift'] * 1e3:.4g}")
    (a1, g1, f1), (a2, g2, f2) = windows
    if a2 <= a1 or g2 >= g1:
        raise spice.SimulationError("the higher release neither swings more nor grows less")
    rate_slope = (g2 - g1) / (a2 - a1)
    frequency_slope = (f2 - f1) / (a2 - a1)
    remaining = -g1 / rate_slope
    print(f"ppm_per_pct = {frequency_slope * a1 / 100:.4g}")
    print(f"tau_cycles = {-1 / (rate_slope * (a1 + remaining)):.4g}")
    print(f"remaining_mv = {remaining * 1e3:.4g}")
    print(f"settle_shift_ppm = {frequency_slope * remaining:.4g}")
    print(f"bound_ppm = {BOUND_FACTOR * abs(frequency_slope * remaining):.4g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vlogic = oscillate.corner()
    runs = {"halved": halved, "envelope": envelope}
    if len(sys.argv) != 2 or sys.argv[1] not in runs:
        raise spice.SimulationError("usage: python3 -m frisk_tick.window_runs halved|envelope")
    runs[sys.argv[1]](folder, vdd, vlogic)
    return 0


if __name__ == "__main__":
    spice.run_bench(main)
