import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT_SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT_SPICEINIT, folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}; " + "; ".join(bad[:5]))
    return text


def read_table(path, columns):
    # wrdata writes an x column before every vector
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: no data written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name}: unreadable data ({error})") from None
    if data.shape[0] == 0 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path.name}: expected {2 * columns} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: data holds nan or inf")
    return data[:, 0], data[:, 1::2]


def read_columns(path, names):
    """Read wrdata output written with wr_singlescale and wr_vecnames: one scale column, then names."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: no data written")
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) != len(names) + 1:
        raise SimulationError(f"{path.name}: header has {len(header)} columns, expected {len(names) + 1}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: short, misshapen or non-finite data")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def read_operating_point(path):
    """Node voltages of a one-point plot written by `write` with filetype=ascii, by node name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: no operating point written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except ValueError:
        raise SimulationError(f"{path.name}: not an ascii raw file") from None
    variables = [line.split() for line in lines[start + 1:end]]
    values = " ".join(lines[end + 1:]).split()
    # the point's index comes first
    if len(values) != len(variables) + 1 or any(len(fields) != 3 for fields in variables):
        raise SimulationError(f"{path.name}: {len(values) - 1} values for {len(variables)} variables")
    voltages = {}
    for (_, name, kind), value in zip(variables, values[1:]):
        if kind == "voltage":
            voltages[name[2:-1] if name.startswith("v(") else name] = float(value)
    if not np.all(np.isfinite(list(voltages.values()))):
        raise SimulationError(f"{path.name}: non-finite node voltage")
    return voltages
