import os
from pathlib import Path

from . import model, network, oscillate, spice


def pin_noise(folder, vdd, vlogic):
    """Integrated noise of V(XIN) - V(XOUT) at code 32, the crystal's shunt in place."""
    deck = oscillate.preamble("pin noise", vdd, vlogic) + oscillate.macro(32, vlogic) + [
        "xshunt xin xout crystal_shunt", "itest xin xout dc 0 ac 1",
        ".control", "set num_threads=1", "op",
        "noise v(xin, xout) itest dec 20 10 10meg", "setplot noise2",
        "let noise_v = onoise_total", "print noise_v", ".endc", ".end"]
    return spice.run("\n".join(deck) + "\n", folder, "noise")["noise_v"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vlogic = oscillate.corner()
    y, vin_op = oscillate.small_signal(folder, vdd, vlogic)
    ratio = abs(network.pin_ratio(y))
    states = oscillate.block_run(folder, vdd, vlogic, vin_op, ratio)
    amplitude = oscillate.steady_state(y, states)[0]
    noise = pin_noise(folder, vdd, vlogic)
    print(f"pin_noise_uv = {noise * 1e6:.4g}")
    print(f"amplitude_mv = {amplitude * 1e3:.4g}")
    print("note: an estimate from .noise at the bias point, with no periodic noise analysis")
    print(f"period_jitter_ns = {model.period_jitter(noise, amplitude, ratio) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main)
