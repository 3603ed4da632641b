#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each, as the
kit writes a multiplied device: m for the current, mult for the mismatch. The
junction areas and perimeters are averaged, so each net keeps its total."""
import argparse
import itertools
import sys

JUNCTIONS = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    out, fingers, names = [], {}, itertools.count()

    def flush():
        for (model, drain, gate, source, body, size), group in fingers.items():
            count = len(group)
            mean = {key: sum(finger[key] for finger in group) / count for key in JUNCTIONS}
            area = " ".join(f"{key}={mean[key]:.6g}" for key in JUNCTIONS)
            out.append(f"XF{next(names)} {drain} {gate} {source} {body} {model} {area} {size}"
                       + (f" mult={count} m={count}" if count > 1 else ""))
        fingers.clear()

    for line in logical_lines(text):
        words = line.split()
        if line.lower().startswith(".ends"):
            flush()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]):
            out.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.lower().split("=", 1) for word in words[6:])
        if "m" in values or "mult" in values:
            raise SystemExit(f"already multiplied: {line}")
        junction = {key: float(values.get(key, 0)) for key in JUNCTIONS}
        # a finger is the same device with drain and source exchanged
        if source < drain:
            drain, source = source, drain
            junction = dict(zip(("as", "ad", "ps", "pd"), (junction[key] for key in JUNCTIONS)))
        size = f"w={values['w']} l={values['l']}"
        fingers.setdefault((model, drain, gate, source, body, size), []).append(junction)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    arguments = parser.parse_args()
    with open(arguments.netlist) as handle:
        sys.stdout.write(merge(handle.read()))


if __name__ == "__main__":
    main()
