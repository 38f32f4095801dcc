import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..errors import ObcellError

LIMITS = Path("signoff/obcell.limits.toml")
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class CornerError(ObcellError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return SECTIONS[self.process]


def read_corners(path=LIMITS):
    """The specification's corners, from the locked limits."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CornerError(f"cannot read the corners of {path}: {problem}") from problem
    corners = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as problem:
            raise CornerError(f"{path}: a corner lacks {problem}") from problem
        if corner.process not in SECTIONS:
            raise CornerError(f"{path}: corner {corner.name} has the process {corner.process}")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path} has no [[corner]]")
    return corners


def select(corners, names):
    """The named corners, all of them for None; an unknown name is an error that lists the known ones."""
    if names is None:
        return list(corners)
    known = [corner.name for corner in corners]
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CornerError(f"no corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    return [corner for corner in corners if corner.name in names]


def typical(corners):
    """The one corner of the typical process, whose Liberty serves Verilog, datasheets and the block flow."""
    found = [corner for corner in corners if corner.process == "tt"]
    if len(found) != 1:
        raise CornerError(f"{len(found)} corners of the process tt; one must be the typical corner")
    return found[0]
