# ngspice runs

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from esdualrail import corners

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such (command|vector)|is not available|"
                   r"unable to open|undefined parameter|could not find|singular matrix|too (few|many) parameters",
                   re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


@dataclass
class Run:
    log: str
    cpu_seconds: float
    folder: Path


def run(deck, folder, stem):
    """Run one deck in batch mode in its own folder, with one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corners.spiceinit())
    (folder / f"{stem}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    (folder / f"{stem}.log").write_text(output)
    cpu = usage.ru_utime + usage.ru_stime
    bad = ERROR.findall(output)
    if process.returncode != 0 or bad:
        lines = [line.strip() for line in output.splitlines() if ERROR.search(line)][:3]
        raise SimulationError(f"ngspice on {folder / stem}.sp failed (exit {process.returncode}): " + "; ".join(lines))
    return Run(output, cpu, folder)


def read_columns(path, count):
    """The rows of a wrdata file with one time column and count vectors."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no data")
    try:
        data = np.array(path.read_text().split(), dtype=float)
    except ValueError:
        raise SimulationError(f"{path}: the data holds a word that is no number") from None
    width = count + 1
    if data.size == 0 or data.size % width:
        raise SimulationError(f"{path}: {data.size} numbers do not make rows of {width}")
    data = data.reshape(-1, width)
    if not np.isfinite(data).all():
        raise SimulationError(f"{path}: the data holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    return data


def values(log, names):
    """{name: value} of lines 'name = number' that ngspice printed; every name must be there once or more."""
    names, found = [name.lower() for name in names], {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SimulationError(f"ngspice printed {match[1]} = {match[2]}, which is no number")
            found[match[1].lower()] = value
    if missing := [name for name in names if name not in found]:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return found
