# ============================================================================
# corners.py : corners of the specification and their model sections
# ============================================================================

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = ("typ", "bcs", "wcs")
REQUIRED  = ("name", "process", "vdd", "temp")
FIELDS    = REQUIRED + ("res", "cap", "params")


class CornerError(ValueError):
    """The limits file is missing, unreadable or names an unknown kit or corner."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)

    def model_lines(self):
        """ngspice lines that load the kit's corner sections."""
        return [f".lib cornerMOSlv.lib mos_{self.process}",
                f".lib cornerCAP.lib cap_{self.cap}",
                f".lib cornerRES.lib res_{self.res}"]


def load_corners(path):
    """Corners of a limits file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: not TOML ({error})") from None

    kit = data.get("kit")
    if kit != KIT:
        raise CornerError(f"{path}: kit {kit!r} is not supported, only {KIT!r}")
    entries = data.get("corner")
    if not entries:
        raise CornerError(f"{path}: no [[corner]] entries")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CornerError(f"{path}: corner must be an array of tables ([[corner]])")

    corners = []
    for entry in entries:
        # a misspelt res or cap would otherwise fall back to typ unnoticed
        unknown = sorted(set(entry) - set(FIELDS))
        if unknown:
            raise CornerError(f"{path}: corner {entry.get('name', entry)!r} has unknown "
                              f"field {', '.join(unknown)}")
        if not isinstance(entry.get("params", {}), dict):
            raise CornerError(f"{path}: corner {entry.get('name', entry)!r} has params "
                              f"that are not a table")
        missing = [key for key in REQUIRED if key not in entry]
        if missing:
            raise CornerError(f"{path}: corner {entry.get('name', entry)!r} lacks "
                              f"{', '.join(missing)}")
        try:
            corner = Corner(name=str(entry["name"]), process=str(entry["process"]),
                            vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                            res=str(entry.get("res", "typ")), cap=str(entry.get("cap", "typ")),
                            params=dict(entry.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry['name']!r} has a value of the wrong "
                              f"type ({error})") from None

        # names end up in table file names
        if not re.fullmatch(r"[A-Za-z0-9_]+", corner.name):
            raise CornerError(f"{path}: corner name {corner.name!r} is not a plain word")
        if any(corner.name == other.name for other in corners):
            raise CornerError(f"{path}: corner {corner.name} is given twice")
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has process {corner.process!r}, "
                              f"not one of {', '.join(PROCESSES)}")
        for kind, value in (("res", corner.res), ("cap", corner.cap)):
            if value not in PASSIVES:
                raise CornerError(f"{path}: corner {corner.name} has {kind} {value!r}, "
                                  f"not one of {', '.join(PASSIVES)}")
        if not 0.5 < corner.vdd < 2.0:
            raise CornerError(f"{path}: corner {corner.name} has vdd {corner.vdd} V")
        if not math.isfinite(corner.temp):
            raise CornerError(f"{path}: corner {corner.name} has temp {corner.temp}")
        corners.append(corner)
    return corners


def corner_by_name(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name!r}; known: {', '.join(c.name for c in corners)}")
