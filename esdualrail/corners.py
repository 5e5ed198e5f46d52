# Corners and device model sections

import tomllib
from dataclasses import dataclass

from esdualrail import rules

LIMITS = "signoff/esdualrail.limits.toml"
KIT = rules.KIT
MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def load(path=LIMITS):
    """The corners of the locked limits, in their order."""
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except OSError as error:
        raise CornerError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    if table.get("kit") != KIT:
        raise CornerError(f"{path}: the kit is {table.get('kit')!r}, not {KIT}")
    found = []
    for entry in table.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{path}: a corner lacks {', '.join(missing)}")
        numbers = [entry[key] for key in ("vdd", "temp")]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in numbers):
            raise CornerError(f"{path}: corner {entry['name']} gives vdd or temp as no number")
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        if corner.process not in PROCESSES or {corner.res, corner.cap, corner.hbt} - set(PASSIVES):
            raise CornerError(f"{path}: corner {corner.name} names a section this kit does not have")
        found.append(corner)
    if not found:
        raise CornerError(f"{path}: no corner")
    return found


def find(name, path=LIMITS):
    for corner in load(path):
        if corner.name == name:
            return corner
    raise CornerError(f"{path}: no corner {name}")


def typical(path=LIMITS):
    for corner in load(path):
        if corner.process == "tt":
            return corner
    raise CornerError(f"{path}: no typical corner")


def kit_dir(pdk_root=None):
    try:
        return rules.kit_dir(pdk_root, KIT)
    except rules.RuleError as error:
        raise CornerError(str(error)) from None


def model_lines(corner, pdk_root=None):
    """The model sections that signoff loads at this corner, then temperature and supply."""
    folder = kit_dir(pdk_root) / MODELS
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = (("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{diode}"))
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def spiceinit(pdk_root=None):
    """A start-up file for ngspice: one thread and the kit's compiled models."""
    folder = kit_dir(pdk_root) / OSDI
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise CornerError(f"{folder}: no compiled models")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in models]) + "\n"
