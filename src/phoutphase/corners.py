"""The locked corners, and the ngspice model lines and start-up file that put a deck at one of them."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/pa_cell.limits.toml")
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "bcs", "wcs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float                # V
    temp: float               # C
    res: str = "typ"
    cap: str = "typ"

    def model_lines(self, mismatch=False):
        """The kit's model sections at this corner; with mismatch, its sections that draw every device apart."""
        end = "_mismatch" if mismatch else ""
        return "\n".join([
            f".lib cornerMOSlv.lib mos_{self.process}{end}",
            f".lib cornerRES.lib res_{self.res}{end}",
            f".lib cornerCAP.lib cap_{self.cap}{end}",
            f".temp {self.temp:g}",
        ])


def _corner(entry, number):
    where = f"corner {number}"
    if not isinstance(entry, dict):
        raise CornerError(f"{where} is not a table")
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise CornerError(f"{where} has no key {key}")
    name = entry["name"]
    if not isinstance(name, str) or not name:
        raise CornerError(f"{where}: name must be a word, not {name!r}")
    if entry["process"] not in PROCESSES:
        raise CornerError(f"corner {name}: process {entry['process']!r} is not one of {', '.join(PROCESSES)}")
    for key in ("vdd", "temp"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CornerError(f"corner {name}: {key} must be a number, not {value!r}")
    if not entry["vdd"] > 0:
        raise CornerError(f"corner {name}: vdd must be positive, not {entry['vdd']!r}")
    spreads = {}
    for key in ("res", "cap"):
        value = entry.get(key, "typ")
        if value not in SPREADS:
            raise CornerError(f"corner {name}: {key} {value!r} is not one of {', '.join(SPREADS)}")
        spreads[key] = value
    return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), **spreads)


def load(path=LIMITS):
    """The [[corner]] tables of the locked limits file, in their order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not valid TOML: {error}") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path} has no [[corner]] table")
    corners = [_corner(entry, number) for number, entry in enumerate(entries, start=1)]
    names = [corner.name for corner in corners]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise CornerError(f"{path} names corner {', '.join(doubled)} twice")
    return corners


def pick(corners, names):
    """The corners of NAMES, in that order; an unknown name stops with the known ones."""
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CornerError(f"no corner {', '.join(unknown)}; the locked corners are {', '.join(known)}")
    return [known[name] for name in names]


# NGSPICE START-UP
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise CornerError(f"no kit at {kit}")
    return kit


def spiceinit():
    """The kit's .spiceinit with its paths written out, so a run needs neither PDK nor PDK_ROOT."""
    kit = kit_root()
    path = kit / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = path.read_text()
    except OSError as error:
        raise CornerError(f"can't read {path}: {error.strerror}") from None
    return text.replace("$PDK_ROOT/$PDK", str(kit)).replace(f"$PDK_ROOT/{KIT}", str(kit))
