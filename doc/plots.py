import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt_025C", "ss_000C", "ff_070C")
FIGURE = {"figsize": (5.0, 3.2), "dpi": 110}


def figures(log):
    text = Path(log).read_text(errors="replace")
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", text, re.M)}


POINT = re.compile(r"(tt|ss|ff)_(\d+)C(?:_temp_([\d.]+))?")


def points(run, bench):
    """Each run folder of a bench at a corner and temperature (no samples, no other rail),
    keyed by its point name."""
    found = sorted(folder for folder in (run / "spec" / bench).glob("*")
                   if POINT.fullmatch(folder.name))
    if not found:
        raise SystemExit(f"no {bench} runs under {run}")
    return {folder.name: folder for folder in found}


def label(point):
    process, corner_temp, temp = POINT.fullmatch(point).groups()
    return f"{process} {float(temp if temp is not None else corner_temp):g} C"


def table(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    return np.genfromtxt(path, delimiter=",", names=True)


def against_code(run, out, column, ylabel, title, name, marks=None):
    fig, axis = plt.subplots(**FIGURE)
    for point, folder in points(run, "model").items():
        codes = table(folder / "model_codes.csv")
        axis.plot(codes["code"], codes[column], label=label(point))
    if marks:
        marks(axis)
    axis.set_xlabel("trim code")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / name)


def frequency_against_code(run, out):
    against_code(run, out, "freq_ppm", "clock offset (ppm)", "Frequency against code (model)",
                 "frequency_code.png", lambda axis: axis.axhline(0, color="grey", lw=0.5))


def margin_against_code(run, out):
    def marks(axis):
        for folder in points(run, "negres").values():
            values = figures(folder / "run.log")
            if "rneg_rm" in values:
                axis.plot(63, values["rneg_rm"], "k.", ms=4)
        axis.axhline(2, color="grey", lw=0.5)
    against_code(run, out, "startup_margin", "start-up margin (Rm)",
                 "Start-up margin (model lines, negres dots at code 63)", "margin_code.png",
                 marks)


def pushing_against_rail(run, out):
    fig, axis = plt.subplots(**FIGURE)
    found = points(run, "pushing")
    place = np.arange(len(found))
    for offset, code in ((-0.25, 0), (0.0, 32), (0.25, 63)):
        heights = []
        for folder in found.values():
            values = figures(folder / "run.log")
            if f"push_code{code}" not in values:
                raise SystemExit(f"no push_code{code} in {folder}")
            heights.append(values[f"push_code{code}"])
        axis.bar(place + offset, heights, width=0.25, label=f"code {code}")
    axis.axhline(5, color="grey", lw=0.5)
    axis.set_xticks(place, [label(point) for point in found], fontsize=7, rotation=30)
    axis.set_ylabel("frequency change 0.55-0.65 V (ppm)")
    axis.set_title("Supply pushing (pushing, pin admittance)", fontsize=9)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "pushing_rail.png")


def power_by_rail(run, out):
    names, vddo, vddl = [], [], []
    for point, folder in points(run, "oscillate").items():
        values = figures(folder / "command.log")
        if "power_vddo_nw" not in values or "power_vddl_nw" not in values:
            raise SystemExit(f"no power by rail in {folder}")
        names.append(label(point))
        vddo.append(values["power_vddo_nw"])
        vddl.append(values["power_vddl_nw"])
    fig, axis = plt.subplots(**FIGURE)
    place = np.arange(len(names))
    axis.bar(place, vddo, label="VDDO")
    axis.bar(place, vddl, bottom=vddo, label="VDDL")
    axis.axhline(150, color="grey", lw=0.5)
    axis.set_xticks(place, names, fontsize=7, rotation=30)
    axis.set_ylabel("power (nW)")
    axis.set_title("Power by rail at code 32 (oscillate)", fontsize=9)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "power_rail.png")


def main():
    parser = argparse.ArgumentParser(description="the datasheet's plots from a sign-off run")
    parser.add_argument("run", type=Path, help="the run's folder, build/signoff/frisk_tick")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for plot in (frequency_against_code, margin_against_code, pushing_against_rail,
                 power_by_rail):
        plot(arguments.run, arguments.out)


if __name__ == "__main__":
    main()
