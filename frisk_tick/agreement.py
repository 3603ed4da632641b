import os
from pathlib import Path

from . import characterise, model, oscillate, spice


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
    # the model at the window's own amplitude: the envelope settles over thousands of
    # cycles, and the emulated margin reads high (design failures)
    window_ppm = model.ppm(macro.frequency(model.MID_CODE, amplitude=window))
    settled = macro.steady_amplitude(model.MID_CODE)
    print(f"transient_ppm = {transient_ppm:.6g}")
    print(f"model_ppm = {window_ppm:.6g}")
    print(f"model_steady_amplitude_mv = {settled * 1e3:.4g}")
    print(f"model_steady_ppm = {model.ppm(macro.frequency(model.MID_CODE)):.6g}")
    print(f"model_error_ppm = {abs(window_ppm - transient_ppm):.4g}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main)
