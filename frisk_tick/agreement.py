import os
from pathlib import Path

import numpy as np

from . import characterise, model, oscillate, spice


def comparison(macro, transient_ppm, window):
    """The model's clock at code 32 at its own steady amplitude against the transient's,
    with the amplitudes' difference (model less window) and, for the record, the model's
    clock at the window's XIN fundamental `window`."""
    if not np.isfinite(transient_ppm) or not np.isfinite(window) or window <= 0:
        raise ValueError(f"no transient to compare ({transient_ppm} ppm at {window} V)")
    steady = macro.steady_amplitude(model.MID_CODE)
    steady_ppm = model.ppm(macro.frequency(model.MID_CODE, amplitude=steady))
    window_ppm = model.ppm(macro.frequency(model.MID_CODE, amplitude=window))
    return {"model_steady_amplitude_mv": steady * 1e3,
            "amplitude_difference_mv": (steady - window) * 1e3,
            "model_steady_ppm": steady_ppm,
            "model_window_ppm": window_ppm,
            "model_error_ppm": abs(steady_ppm - transient_ppm)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vlogic = oscillate.corner()
    start = oscillate.steady_start(folder / "transient", vdd, vlogic)
    result = oscillate.transient(folder / "transient", vdd, vlogic, start)
    # the model's swings are sines at XIN, so the window is matched by its fundamental
    window = result["fundamental"]
    print(f"amplitude_mv = {result['swing'] * 1e3:.4g}")
    print(f"fundamental_mv = {window * 1e3:.4g}")
    print(f"split_drift_mv = {result['split_drift'] * 1e3:.4g}")
    print(f"growth_pct = {result['swing_drift'] * 100:.4g}")
    if not oscillate.steady(result):
        print("error: the oscillation is not in its steady state over the window, "
              "so there is nothing to compare")
        return 1
    transient_ppm = model.ppm(result["frequency"])
    macro = characterise.macro(folder / "model", vdd, vlogic)
    figures = comparison(macro, transient_ppm, window)
    print(f"transient_ppm = {transient_ppm:.6g}")
    print(f"model_steady_amplitude_mv = {figures['model_steady_amplitude_mv']:.4g}")
    print(f"amplitude_difference_mv = {figures['amplitude_difference_mv']:.4g}")
    print(f"model_steady_ppm = {figures['model_steady_ppm']:.6g}")
    print(f"model_window_ppm = {figures['model_window_ppm']:.6g}")
    print(f"model_error_ppm = {figures['model_error_ppm']:.4g}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main)
