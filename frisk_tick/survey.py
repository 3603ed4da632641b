import itertools
import sys
import tempfile
from pathlib import Path

from . import spice

LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
POINTS = [("tt", 0), ("tt", 70), ("ss", 0), ("ss", 70), ("ff", 0), ("ff", 70)]
NMOS = ["nfet_01v8", "nfet_01v8_lvt"]
PMOS = ["pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"]
AMPLIFIER = {"p_outer": 100, "p_inner": 300, "n_inner": 270, "n_outer": 90}
CURRENT = "6.25n"


def device(name, drain, gate, source, body, model, width, length):
    area, perimeter = round(width * 0.29, 4), round(2 * (width + 0.29), 4)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width} l={length} "
            f"nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}")


def stack(tag, nmos, pmos, sizes, length, well):
    """Current-fed stacked inverter with input tied to output, as the amplifier sits."""
    return [f"i{tag} 0 vs{tag} {CURRENT}", f"c{tag} vs{tag} 0 10p",
            device(f"p1{tag}", f"p{tag}", f"o{tag}", f"vs{tag}", well.format(tag=tag), pmos,
                   sizes["p_outer"], length),
            device(f"p0{tag}", f"o{tag}", f"o{tag}", f"p{tag}", well.format(tag=tag), pmos,
                   sizes["p_inner"], length),
            device(f"n0{tag}", f"o{tag}", f"o{tag}", f"n{tag}", "0", nmos, sizes["n_inner"], length),
            device(f"n1{tag}", f"n{tag}", f"o{tag}", "0", "0", nmos, sizes["n_outer"], length)]


def run(folder, process, temperature, circuits, names):
    deck = ["* device survey", f".lib {LIBRARY} {process}", ".option gmin=1e-15 vntol=1e-10",
            f".temp {temperature}", "vdd vdd 0 0.55", *circuits,
            ".control", "set num_threads=1", "op",
            *[f"let {name} = v(vs{name[3:]})" for name in names],
            *[f"print {name}" for name in names], ".endc", ".end"]
    return spice.run("\n".join(deck) + "\n", folder, f"{process}_{temperature}")


def main():
    unit = {"p_outer": 2, "p_inner": 2, "n_inner": 2, "n_outer": 2}
    flavours = list(itertools.product(NMOS, PMOS))
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        rows = {}
        for process, temperature in POINTS:
            circuits, names = [], []
            for k, (nmos, pmos) in enumerate(flavours):
                circuits += stack(f"f{k}", nmos, pmos, unit, 4, "vs{tag}")
                names.append(f"vs_f{k}")
            for well in ("vs", "vdd"):
                circuits += stack(f"a{well}", "nfet_01v8_lvt", "pfet_01v8_lvt", AMPLIFIER, 1,
                                  "vs{tag}" if well == "vs" else "vdd")
                names.append(f"vs_a{well}")
            rows[process, temperature] = run(folder, process, temperature, circuits, names)
    print("VS (V) of a stacked inverter fed 6.25 nA, input on output, 2/4 devices, wells on VS")
    print("| nMOS | pMOS | " + " | ".join(f"{p} {t} C" for p, t in POINTS) + " | spread |")
    print("|---" * (len(POINTS) + 3) + "|")
    for k, (nmos, pmos) in enumerate(flavours):
        values = [rows[point][f"vs_f{k}"] for point in POINTS]
        print(f"| {nmos} | {pmos} | " + " | ".join(f"{v:.3f}" for v in values)
              + f" | {max(values) - min(values):.3f} |")
    print()
    print("VS (V) of the amplifier's lvt stacks (pMOS 100 + 300, nMOS 270 + 90 um, L 1 um), 6.25 nA, 0.55 V")
    print("| pMOS wells | " + " | ".join(f"{p} {t} C" for p, t in POINTS) + " | spread |")
    print("|---" * (len(POINTS) + 2) + "|")
    for well, label in (("vs", "on VS"), ("vdd", "on VDDO")):
        values = [rows[point][f"vs_a{well}"] for point in POINTS]
        print(f"| {label} | " + " | ".join(f"{v:.3f}" for v in values)
              + f" | {max(values) - min(values):.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
