import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def header_lines():
    """The corner's model and parameter includes, and the cells, from signoff."""
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{name} does not name a file")
        lines.append(f".include {path}")
    return lines


def project_includes(*names):
    return [f".include {ROOT / name}" for name in names]


def run(deck, folder, name, timeout=1800):
    """Write and run one deck; return its printed `name = value` pairs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines()
             if re.match(r"\s*(error|fatal)", line, re.I)
             or re.search(r"aborted|timestep too small|transient op started", line, re.I)]
    if result.returncode != 0 or fatal:
        first = fatal[0] if fatal else f"exit {result.returncode}"
        raise SimulationError(f"{name}: {first} (see {folder / (name + '.log')})")
    return dict((key, float(value)) for key, value in
                re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", log, re.M))


def read_table(path):
    """Columns written by `wrdata` with a single time scale, keyed by the deck's names."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable line") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but {data.shape} data")
    return {name: data[:, k] for k, name in enumerate(names)}


def run_bench(main):
    """Exit as signoff expects of a command bench: non-zero when a run or a measurement fails."""
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)
