import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/obcell.limits.toml")
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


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
        raise ValueError(f"cannot read the corners of {path}: {problem}") from problem
    corners = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as problem:
            raise ValueError(f"{path}: a corner lacks {problem}") from problem
        if corner.process not in SECTIONS:
            raise ValueError(f"{path}: corner {corner.name} has the process {corner.process}")
        corners.append(corner)
    if not corners:
        raise ValueError(f"{path} has no [[corner]]")
    return corners
