import os
from pathlib import Path

import numpy as np

from . import characterise, model, oscillate, spice, trim

TRIM_TEMP = 25.0
LM_SPAN_PPM = 80
# half a ppm of clock a point, well below one code's 3-7 ppm
LM_STEP_PPM = 1.0


def trimmed_error(at_trim, here):
    """Worst clock error after the tester trims at 25 C and the code is kept at the
    row's temperature, over crystals with Lm scaled across the span."""
    worst, rows = 0.0, []
    for lm_ppm in np.arange(-LM_SPAN_PPM, LM_SPAN_PPM + LM_STEP_PPM / 2, LM_STEP_PPM):
        crystal = model.NOMINAL.scaled(lm_ppm)
        measured = [at_trim.frequency(code, crystal) for code in (trim.FIRST_CODE, trim.SECOND_CODE)]
        code = trim.procedure(trim.FIRST_CODE, measured[0], trim.SECOND_CODE, measured[1])
        error = model.ppm(here.frequency(code, crystal))
        rows.append((lm_ppm, code, error))
        worst = max(worst, abs(error))
    return worst, rows


def swing_figures(here, at_trim, codes=(0, model.MID_CODE, 63)):
    """At each code: the steady XIN swing, XOUT's trough above VSS and peak below VS there,
    the clock's slope against swing, the end code's emulated swing, and the linear-limit
    clock drift from `at_trim` (25 C) to `here`, split by pin element."""
    figures = {}
    for code in codes:
        amplitude = here.steady_amplitude(code)
        trough, headroom = here.xout_room(code, amplitude)
        figures[f"amplitude_code{code}_mv"] = amplitude * 1e3
        figures[f"xout_trough_code{code}_mv"] = trough * 1e3
        figures[f"xout_headroom_code{code}_mv"] = headroom * 1e3
        figures[f"slope_code{code}_ppm_per_mv"] = here.clock_slope(code, amplitude) * 1e-3
        for end in here.ends:
            if end.code == code:
                figures[f"emulated_amplitude_code{code}_mv"] = end.amplitude * 1e3
        drift, split = model.linear_drift(at_trim.small_signal(code), here.small_signal(code))
        figures[f"linear_drift_code{code}_ppm"] = drift
        for element, value in split.items():
            figures[f"linear_drift_code{code}_{element}_ppm"] = value
    return figures


def printed(name, value, digits=4):
    """A figure's `name = number` line; a value that is not finite raises."""
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return f"{name} = {value:.{digits}g}"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vlogic = oscillate.corner()
    temp = characterise.temperature()
    here = characterise.macro(folder / "row", vdd, vlogic)
    if temp == TRIM_TEMP:
        at_trim = here
    else:
        at_trim = characterise.at_temperature(folder / "trim", vdd, vlogic, TRIM_TEMP)

    frequencies = np.array([here.frequency(code) for code in model.CODES])
    amplitudes = np.array([here.steady_amplitude(code) for code in model.CODES])
    margins = np.array([here.startup_margin(code) for code in model.CODES])
    try:
        by_rail = characterise.rails(folder / "rails", vlogic)
    except (spice.SimulationError, ValueError) as error:
        # the trim rows do not use it, so it is reported as missing, not as a failure
        print(f"note: no model pushing at this corner, {error}")
        by_rail = None
    y_mid = here.small_signal(model.MID_CODE)
    gm = (y_mid[1, 0] - y_mid[0, 1]).real
    print(f"freq_code32_ppm = {model.ppm(frequencies[model.MID_CODE]):.5g}")
    print(f"small_signal_code32_ppm = {model.ppm(model.frequency(y_mid)):.5g}")
    print(f"pulling_ppm = {model.ppm(model.frequency(y_mid)) - model.ppm(model.pulling(y_mid, 0.0)):.4g}")
    print(f"gm_ns = {gm * 1e9:.4g}")
    pins = [(y_mid[k, k] + y_mid[0, 1]).imag / model.OMEGA for k in (0, 1)]
    print(f"gm_critical_ns = {model.critical_gm(*pins) * 1e9:.4g}")
    print(f"startup_margin_code63 = {margins[63]:.4g}")
    if by_rail:
        print(f"model_pushing_ppm = {model.pushing_ppm(by_rail[0], by_rail[-1]):.4g}")
    print(f"bank_step_ff = {here.bank_steps[0] * 1e15:.4g}")

    for name, macro in (("row", here), ("trim", at_trim)):
        macro.save(folder / f"macro_{name}.npz")
    worst, rows = trimmed_error(at_trim, here)
    np.savetxt(folder / "model_codes.csv",
               np.column_stack([model.CODES, model.ppm(frequencies), amplitudes * 1e3, margins]),
               delimiter=",", header="code,freq_ppm,amplitude_mv,startup_margin", comments="",
               fmt=["%d", "%.4f", "%.3f", "%.4f"])
    if by_rail:
        np.savetxt(folder / "model_rails.csv",
                   np.column_stack([characterise.RAILS,
                                    [model.ppm(model.frequency(y)) for y in by_rail]]),
                   delimiter=",", header="vddo,small_signal_ppm", comments="",
                   fmt=["%.3f", "%.4f"])
    np.savetxt(folder / "model_trim.csv", np.array(rows), delimiter=",",
               header="lm_ppm,code,error_ppm", comments="", fmt=["%.1f", "%d", "%.4f"])
    codes = [code for _, code, _ in rows]
    print(f"trim_code_low = {min(codes)}")
    print(f"trim_code_high = {max(codes)}")
    for name, value in model.trim_figures(frequencies).items():
        print(f"{name} = {value:.5g}")
    print(f"trimmed_error_ppm = {worst:.4g}")
    for name, value in swing_figures(here, at_trim).items():
        print(printed(name, value))
    return 0


if __name__ == "__main__":
    spice.run_bench(main)
