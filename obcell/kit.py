import os
import re
from pathlib import Path

from .errors import ObcellError

KIT = "ihp-sg13g2"
DRC_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
STDCELL = "libs.ref/sg13g2_stdcell"


class KitError(ObcellError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(root)


def kit_file(relative):
    """A file of the kit under $PDK_ROOT; a missing one is an error that names its path."""
    path = pdk_root() / KIT / relative
    if not path.is_file():
        raise KitError(f"the kit file {path} is missing; PDK_ROOT must hold {KIT}")
    return path


def stdcell_liberty(corner):
    return kit_file(f"{STDCELL}/lib/sg13g2_stdcell_{corner}.lib")


def stdcell_site():
    """Name, width and height in nm of the kit's standard-cell site, from its LEF."""
    path = kit_file(f"{STDCELL}/lef/sg13g2_stdcell.lef")
    match = re.search(r"^SITE\s+(\S+).*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{path} has no SITE with a SIZE")
    return match.group(1), round(float(match.group(2)) * 1000), round(float(match.group(3)) * 1000)
