import os
import re
import shutil
import subprocess
from pathlib import Path

from ..errors import ObcellError
from ..kit import KIT, MODELS, SPICEINIT, kit_file

FAILURES = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"could(n't| not) be loaded", r"unknown model type", r"\bfailed\b", r"\berror\b", r"could not find",
    r"no such file", r"measurement .* not", r"timestep too small", r"singular matrix")]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


class SimulationError(ObcellError):
    pass


def model_library():
    return kit_file(MODELS)


def environment(kit=KIT):
    """The kit's .spiceinit finds its OSDI libraries through $PDK_ROOT/$PDK, and the machine's PDK names another kit."""
    values = dict(os.environ)
    values["PDK"] = kit
    values["OMP_NUM_THREADS"] = "1"
    return values


def run(folder, deck, kit=KIT, timeout=900):
    """One ngspice process in its own folder; returns the figures that the deck echoes as 'name = value'."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit_file(SPICEINIT), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    log = folder / "ngspice.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(kit), stdin=subprocess.DEVNULL,
                                    stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{log}: ngspice did not finish within {timeout} s") from None
    except OSError as problem:
        raise SimulationError(f"ngspice did not start: {problem}") from problem
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            raise SimulationError(f"{log}: {line.strip()}")
    if result.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {result.returncode}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match.group(2))
            if value != value or value in (float("inf"), float("-inf")):
                raise SimulationError(f"{log}: {match.group(1)} is {match.group(2)}")
            figures[match.group(1)] = value
    if not figures:
        raise SimulationError(f"{log}: ngspice printed no figure")
    return figures
