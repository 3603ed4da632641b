#!/usr/bin/env python3
import argparse
import itertools
from pathlib import Path

BITS = 6
CAP_SIDE = 3.95
SWITCH_WIDTH = 0.42
SWITCH_LENGTH = 0.15
PITCH_Y = 400


def junction(width, fingers=1):
    drain_groups, source_groups = (fingers + 1) // 2, (fingers + 2) // 2
    finger = width / fingers
    return {
        "ad": round(drain_groups * finger * 0.29, 4),
        "as": round(source_groups * finger * 0.29, 4),
        "pd": round(drain_groups * 2 * (finger + 0.29), 4),
        "ps": round(source_groups * 2 * (finger + 0.29), 4),
    }


labels = itertools.count(1)


def label(x, y, net, flip=0):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{next(labels)} lab={net}}}"


def bit_units(bit, x, y):
    """The 2**bit units of one bit, one multiplied instance each for the MIM and its switch."""
    plate, units = f"plate{bit}", 2**bit
    lines = [
        # rotated: the met3 bottom plate (c1) sits on P, so its substrate cap adds to the fixed load, not the step
        f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 2 0 {{name=C{bit} model=cap_mim_m3_1 "
        f"W={CAP_SIDE} L={CAP_SIDE} MF={units} spiceprefix=X}}",
        f"T {{{units} units, {CAP_SIDE} um squares for a 33 fF step}} {x + 40} {y - 5} 0 0 0.2 0.2 {{}}",
        label(x, y - 30, "P", 1),
        label(x, y + 30, plate, 1),
    ]
    area = junction(SWITCH_WIDTH)
    nx, ny = x - 20, y + 110
    lines += [
        f"C {{sky130_fd_pr/nfet_01v8.sym}} {nx} {ny} 0 0 {{name=M{bit} W={SWITCH_WIDTH} L={SWITCH_LENGTH} "
        f"nf=1 mult={units} model=nfet_01v8 spiceprefix=X\n"
        f"ad={area['ad']} as={area['as']} pd={area['pd']} ps={area['ps']} nrd=0 nrs=0 sa=0 sb=0 sd=0}}",
        f"T {{minimum size for low leakage and off cap}} {nx - 20} {ny + 50} 0 0 0.2 0.2 {{}}",
        label(nx + 20, ny - 30, plate, 1),
        label(nx - 20, ny, f"B{bit}"),
        label(nx + 20, ny + 30, "VSS", 1),
        label(nx + 20, ny, "VSS", 1),
    ]
    return lines


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    ports = [("iopin", "P")] + [("ipin", f"B{bit}") for bit in range(BITS)] + [("iopin", "VSS")]
    for number, (kind, net) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -200 {-400 + 20 * number} 0 0 {{name=p{number + 1} lab={net}}}")
    for bit in range(BITS):
        lines += bit_units(bit, 0, bit * PITCH_Y)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the 6-bit trim bank schematic")
    parser.add_argument("-o", "--output", type=Path, default=Path(__file__).with_name("frisk_capbank.sch"))
    arguments = parser.parse_args()
    arguments.output.write_text(schematic())


if __name__ == "__main__":
    main()
