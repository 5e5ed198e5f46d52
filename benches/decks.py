# Bench deck runner

import math
import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|failed|aborted|timestep too small|singular matrix|"
                   r"undefined parameter|could not find|unable to open|no such command", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def setting():
    """Corner, VDD, header, netlist and run folder that signoff gives a command bench."""
    corner = environment("SIGNOFF_CORNER")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}") from None
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    return corner, vdd, header, netlist, folder


def simulate(text, folder, stem, init=None):
    """Run one deck with ngspice in batch mode; return its log and CPU seconds.

    With init, the folder gets its own .spiceinit; without it, ngspice reads the one signoff set up."""
    (folder / f"{stem}.sp").write_text(text)
    variables = dict(os.environ, OMP_NUM_THREADS="1")
    if init is not None:
        (folder / ".spiceinit").write_text(init)
        variables["SPICE_USERINIT_DIR"] = str(folder)
    try:
        process = subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=variables,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    (folder / f"{stem}.log").write_text(log)
    if returncode != 0:
        raise BenchError(f"ngspice on {folder / stem}.sp exited with {returncode}")
    if bad := [line.strip() for line in log.splitlines() if ERROR.search(line)]:
        raise BenchError(f"ngspice on {folder / stem}.sp: " + "; ".join(bad[:3]))
    return log, usage.ru_utime + usage.ru_stime


def measures(log, names):
    """{name: value} of the measures that ngspice printed; each name must be there exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise BenchError(f"ngspice printed {name} twice")
        try:
            found[name] = float(match[2])
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {match[2]}, which is no number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"ngspice printed {name} = {match[2]}")
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return found
