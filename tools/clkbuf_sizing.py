import argparse
import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

# SETUP

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
REPORTS = ROOT / "reports"
COMMAND = "python3 tools/clkbuf_sizing.py"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

CORNERS = {
    "tt": {"lib": "mos_tt", "vdd": 1.20, "temp": 25},
    "ss": {"lib": "mos_ss", "vdd": 1.08, "temp": 125},
}

WORKERS = 4
RUN_TIMEOUT = 300

# CELLS

@dataclasses.dataclass(frozen=True)
class Cell:
    key: str
    name: str
    stage1_fingers: int
    stage2_fingers: int
    load: float
    note: str = ""

    @property
    def report(self):
        return REPORTS / f"clkbuf_{self.key}_sizing.md"


CELLS = {
    "x4": Cell("x4", "obc_clkbuf_x4", 2, 4, 20e-15),
    "x8": Cell(
        "x8", "obc_clkbuf_x8", 4, 8, 40e-15,
        note="obc_clkbuf_x8 is obc_clkbuf_x4 with every finger count and the load doubled."
        " On the schematic its node voltages are therefore those of obc_clkbuf_x4, and the"
        " sizing lands on the same finger widths and the same figures. Layout parasitics,"
        " which this sizing leaves out, are where the two cells can differ.",
    ),
}

# SPECIFICATION

INPUT_SLEW = 50e-12
DELAY_LIMIT = 10.0
SLEW_LIMIT = 20.0

# SIZING RULES

# Widths are whole nanometres on the 5 nm grid. The lower bound is the row template's
# narrowest finger that still takes a contact.
GRID = 5
NMOS_MAX = 620
PMOS_MAX = 1000
WIDTH_MIN = 300

# Stage 2 carries three times the gate width of stage 1, close to the 7.44u to 2.42u
# ratio of the kit's sg13g2_buf_4.
FANOUT = 3

SLEW_TARGET = 5.0
STAGE2_STEP = 10
STAGE2_COUNT = 35
STAGE1_PASSES = 4

FIGURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "slew_input")

FAILURE_PATTERNS = (
    re.compile(r"could(n't| not) be loaded", re.IGNORECASE),
    re.compile(r"unknown model type", re.IGNORECASE),
    re.compile(r"\bfailed\b", re.IGNORECASE),
    re.compile(r"\berror\b", re.IGNORECASE),
)


class RunFailure(Exception):
    pass


class SizingFailure(Exception):
    pass


# NETLIST

def microns(width):
    return f"{width / 1000:.3f}u"


def cell_lines(cell, sizes):
    wn1, wp1, wn2, wp2 = sizes
    lines = [f".SUBCKT {cell.name} A X VDD VSS"]
    for finger in range(cell.stage1_fingers):
        lines.append(f"MN1_{finger} N1 A VSS VSS sg13_lv_nmos w={microns(wn1)} l=0.13u ng=1")
    for finger in range(cell.stage1_fingers):
        lines.append(f"MP1_{finger} N1 A VDD VDD sg13_lv_pmos w={microns(wp1)} l=0.13u ng=1")
    for finger in range(cell.stage2_fingers):
        lines.append(f"MN2_{finger} X N1 VSS VSS sg13_lv_nmos w={microns(wn2)} l=0.13u ng=1")
    for finger in range(cell.stage2_fingers):
        lines.append(f"MP2_{finger} X N1 VDD VDD sg13_lv_pmos w={microns(wp2)} l=0.13u ng=1")
    lines.append(".ENDS")
    return lines


def check_netlist(cell, sizes, path):
    """The committed CDL holds exactly the devices of the sized cell."""
    wanted = sorted(line for line in cell_lines(cell, sizes) if line.startswith("M"))
    found = sorted(line.strip() for line in Path(path).read_text().splitlines() if line.startswith("M"))
    missing = [line for line in wanted if line not in found]
    extra = [line for line in found if line not in wanted]
    if missing or extra:
        first = (missing or extra)[0]
        raise SizingFailure(f"{path} differs from the sizing of {cell.name}: {len(missing)} device lines missing and "
                            f"{len(extra)} extra, the first {first!r}")


def deck_text(cell, sizes, corner):
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    ramp = INPUT_SLEW / 0.6
    rise_start = 100e-12
    fall_start = 700e-12
    stop = 1300e-12

    # ngspice reaches the kit's MOS devices only as subcircuits, so the deck calls each
    # M instance through an X prefix. The cell netlist itself keeps the M names.
    subcircuit = []
    for line in cell_lines(cell, sizes):
        subcircuit.append("X" + line if line.startswith("M") else line)

    # thresholds
    half = f"{0.5 * vdd:.4g}"
    low = f"{0.2 * vdd:.4g}"
    high = f"{0.8 * vdd:.4g}"
    lines = [
        f"* {cell.name} {corner}",
        f".lib {MODELS} {setting['lib']}",
        *subcircuit,
        # testbench
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VA a 0 PWL(0 0 {rise_start:.6e} 0 {rise_start + ramp:.6e} {vdd}"
        f" {fall_start:.6e} {vdd} {fall_start + ramp:.6e} 0)",
        f"XDUT a x vdd vss {cell.name}",
        f"CLOAD x 0 {cell.load:.3e}",
        f".temp {setting['temp']}",
        f".tran 0.2p {stop:.6e}",
        # measurements
        f".meas tran delay_rise TRIG v(a) VAL={half} RISE=1 TARG v(x) VAL={half} RISE=1",
        f".meas tran delay_fall TRIG v(a) VAL={half} FALL=1 TARG v(x) VAL={half} FALL=1",
        f".meas tran slew_rise TRIG v(x) VAL={low} RISE=1 TARG v(x) VAL={high} RISE=1",
        f".meas tran slew_fall TRIG v(x) VAL={high} FALL=1 TARG v(x) VAL={low} FALL=1",
        f".meas tran slew_input TRIG v(a) VAL={low} RISE=1 TARG v(a) VAL={high} RISE=1",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNNING

def run_name(sizes, corner):
    wn1, wp1, wn2, wp2 = sizes
    return f"{corner}_n1_{wn1}_p1_{wp1}_n2_{wn2}_p2_{wp2}"


def parse_log(text, log_path):
    # failure lines
    for line in text.splitlines():
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                raise RunFailure(f"{log_path}: {line.strip()}")

    # figures in ps
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if match is None:
            raise RunFailure(f"{log_path}: no value for {name}")
        value = float(match.group(1))
        if not value > 0:
            raise RunFailure(f"{log_path}: {name} = {value}")
        figures[name] = value * 1e12
    return figures


def simulate(cell, sizes, corner):
    # run folder
    folder = BUILD / cell.key / run_name(sizes, corner)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text(cell, sizes, corner))

    # The machine's default PDK points the kit's .spiceinit at another kit, whose OSDI
    # libraries do not exist, so every run sets PDK explicitly.
    environment = dict(os.environ)
    environment["PDK_ROOT"] = str(PDK_ROOT)
    environment["PDK"] = "ihp-sg13g2"
    environment["OMP_NUM_THREADS"] = "1"

    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(
                ["ngspice", "-b", "deck.sp"],
                cwd=folder,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=log,
                stderr=subprocess.STDOUT,
                timeout=RUN_TIMEOUT,
            )
        except subprocess.TimeoutExpired:
            raise RunFailure(f"{log_path}: ngspice did not finish in {RUN_TIMEOUT} s")
        except OSError as error:
            raise RunFailure(f"{log_path}: ngspice did not start: {error}")
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise RunFailure(f"{log_path}: ngspice exited with {result.returncode}")
    return parse_log(text, log_path)


def mismatch(first, second):
    return abs(first - second) / ((first + second) / 2) * 100


def summarise(figures):
    figures = dict(figures)
    figures["delay_mismatch"] = mismatch(figures["delay_rise"], figures["delay_fall"])
    figures["slew_mismatch"] = mismatch(figures["slew_rise"], figures["slew_fall"])
    return figures


class Runner:
    def __init__(self, cell):
        self.cell = cell
        self.results = {}
        self.count = 0

    def evaluate(self, candidates, corner):
        pending = []
        for sizes in candidates:
            if (sizes, corner) not in self.results and sizes not in pending:
                pending.append(sizes)
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(simulate, self.cell, sizes, corner) for sizes in pending]
            for sizes, future in zip(pending, futures):
                self.results[(sizes, corner)] = summarise(future.result())
        self.count += len(pending)
        return [self.results[(sizes, corner)] for sizes in candidates]


# SWEEP

def snap(width):
    return int(round(width / GRID)) * GRID


def stage1_sum(cell, wn2, wp2):
    return snap(cell.stage2_fingers * (wn2 + wp2) / (cell.stage1_fingers * FANOUT))


def trim_stage1(runner, wn2, wp2):
    total = stage1_sum(runner.cell, wn2, wp2)
    low = max(WIDTH_MIN, total - PMOS_MAX)
    high = min(NMOS_MAX, total - WIDTH_MIN)
    tried = {}

    # The delay skew falls steadily as wn1 grows with the stage 1 total held, so each
    # pass keeps only the bracket around its sign change.
    for _ in range(STAGE1_PASSES):
        points = []
        for index in range(1, WORKERS + 1):
            wn1 = snap(low + (high - low) * index / (WORKERS + 1))
            if low <= wn1 <= high and wn1 not in tried and wn1 not in points:
                points.append(wn1)
        if not points:
            break
        candidates = [(wn1, total - wn1, wn2, wp2) for wn1 in points]
        for wn1, result in zip(points, runner.evaluate(candidates, "tt")):
            tried[wn1] = result
            if result["delay_rise"] > result["delay_fall"]:
                low = max(low, wn1)
            else:
                high = min(high, wn1)
        if high - low <= GRID:
            break

    # closest delay match
    wn1 = min(tried, key=lambda width: (tried[width]["delay_mismatch"], width))
    return (wn1, total - wn1, wn2, wp2), tried[wn1]


def sweep(runner):
    # The PMOS is the weaker device here, so stage 2 keeps its full 1.00u finger and
    # gives up NMOS width until the output edges match.
    wp2 = PMOS_MAX
    history = []
    for index in range(STAGE2_COUNT):
        wn2 = NMOS_MAX - index * STAGE2_STEP
        if wn2 < WIDTH_MIN:
            break
        sizes, result = trim_stage1(runner, wn2, wp2)
        history.append((sizes, result))
        print(
            f"{runner.cell.key}: wn2 {microns(wn2)} wn1 {microns(sizes[0])} wp1 {microns(sizes[1])}:"
            f" delay mismatch {result['delay_mismatch']:.2f}%,"
            f" slew mismatch {result['slew_mismatch']:.2f}%",
            flush=True,
        )
        if index == 0 and result["slew_rise"] <= result["slew_fall"]:
            raise SizingFailure("the PMOS is not the weaker device at the widest NMOS finger")
        if result["slew_mismatch"] <= SLEW_TARGET:
            return sizes, history

    sizes, _ = min(history, key=lambda entry: entry[1]["slew_mismatch"])
    return sizes, history


# REPORT

def passes(figures):
    return figures["delay_mismatch"] <= DELAY_LIMIT and figures["slew_mismatch"] <= SLEW_LIMIT


def write_report(cell, sizes, corners, history, runs, elapsed, command):
    wn1, wp1, wn2, wp2 = sizes
    first = cell.stage1_fingers
    second = cell.stage2_fingers
    lines = [
        "Generated by tools/clkbuf_sizing.py.",
        "",
        f"# {cell.name} sizing",
        "",
        f"We size the two inverter stages of {cell.name} on the schematic with ngspice and the"
        " IHP SG13G2 lv MOS models. Input A is driven by a linear ramp of 50 ps from 20% to 80%,"
        f" and X is loaded with {cell.load * 1e15:.0f} fF. Delays are taken at 50% and slews"
        " from 20% to 80%.",
        "",
        "## Chosen widths",
        "",
        "| stage | device | fingers | w per finger | total w |",
        "| --- | --- | --- | --- | --- |",
        f"| 1 | sg13_lv_nmos | {first} | {microns(wn1)} | {microns(first * wn1)} |",
        f"| 1 | sg13_lv_pmos | {first} | {microns(wp1)} | {microns(first * wp1)} |",
        f"| 2 | sg13_lv_nmos | {second} | {microns(wn2)} | {microns(second * wn2)} |",
        f"| 2 | sg13_lv_pmos | {second} | {microns(wp2)} | {microns(second * wp2)} |",
        "",
        "## Figures",
        "",
        "| corner | models | VDD | T | rise delay (ps) | fall delay (ps) | rise slew (ps) |"
        " fall slew (ps) | delay mismatch (%) | slew mismatch (%) | within limits |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for corner, result in corners.items():
        setting = CORNERS[corner]
        lines.append(
            f"| {corner} | {setting['lib']} | {setting['vdd']:.2f} V | {setting['temp']} C"
            f" | {result['delay_rise']:.2f} | {result['delay_fall']:.2f}"
            f" | {result['slew_rise']:.2f} | {result['slew_fall']:.2f}"
            f" | {result['delay_mismatch']:.2f} | {result['slew_mismatch']:.2f}"
            f" | {'yes' if passes(result) else 'NO'} |"
        )
    lines += [
        "",
        f"The limits are {DELAY_LIMIT:.0f}% for delay mismatch and {SLEW_LIMIT:.0f}% for slew"
        " mismatch, each taken as |rise - fall| / mean(rise, fall). The measured input ramp"
        f" is {corners['tt']['slew_input']:.2f} ps from 20% to 80%.",
        "",
        *([cell.note, ""] if cell.note else []),
        "## Method",
        "",
        "Stage 2 keeps the full 1.00u PMOS finger, because the PMOS is the weaker device."
        f" We step the NMOS finger of stage 2 down from {microns(NMOS_MAX)}, the row template's"
        f" NMOS finger limit, in {STAGE2_STEP} nm steps. Stage 1 carries 1/{FANOUT} of the gate"
        " width of stage 2, and for each stage 2 candidate we move width between its NMOS and"
        " PMOS fingers until the tt rise and fall delays match, narrowing a bracket"
        f" {WORKERS} points at a time down to the 5 nm grid. No finger is narrower than"
        f" {microns(WIDTH_MIN)}, so that a contact fits. We keep the widest stage 2 NMOS whose"
        f" trimmed tt slew mismatch is at most {SLEW_TARGET:.0f}%, and then run ss once at the"
        " chosen widths. The table lists each stage 2 candidate at tt after its stage 1 trim.",
        "",
        "| wn2 | wn1 | wp1 | rise delay (ps) | fall delay (ps) | rise slew (ps) | fall slew (ps) |"
        " delay mismatch (%) | slew mismatch (%) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for candidate, result in history:
        lines.append(
            f"| {microns(candidate[2])} | {microns(candidate[0])} | {microns(candidate[1])}"
            f" | {result['delay_rise']:.2f} | {result['delay_fall']:.2f}"
            f" | {result['slew_rise']:.2f} | {result['slew_fall']:.2f}"
            f" | {result['delay_mismatch']:.2f} | {result['slew_mismatch']:.2f} |"
        )
    lines += [
        "",
        "## Cell netlist",
        "",
        "```",
        *cell_lines(cell, sizes),
        "```",
        "",
        "In the simulation decks each M instance is called as X (XMN1_0 and so on), because"
        " the kit's MOS devices are subcircuits in ngspice.",
        "",
        "## Run",
        "",
        f"We ran `{command}` from the top of the work tree. For {cell.name} it made {runs}"
        f" ngspice runs, at most {WORKERS} at a time with one thread each, in {elapsed:.0f} s."
        f" Decks and logs are under build/sizing/{cell.key}/.",
        "",
    ]
    cell.report.parent.mkdir(parents=True, exist_ok=True)
    cell.report.write_text("\n".join(lines))


# MAIN

def size_cell(cell, command):
    start = time.monotonic()
    folder = BUILD / cell.key
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # sweep and corners
    runner = Runner(cell)
    try:
        sizes, history = sweep(runner)
        corners = {corner: runner.evaluate([sizes], corner)[0] for corner in CORNERS}
    except RunFailure as failure:
        print(f"{cell.name}: ngspice run failed: {failure}", file=sys.stderr)
        return 1
    except SizingFailure as failure:
        print(f"{cell.name}: sizing stopped: {failure}", file=sys.stderr)
        return 1

    # report
    elapsed = time.monotonic() - start
    write_report(cell, sizes, corners, history, runner.count, elapsed, command)
    for corner, result in corners.items():
        print(
            f"{cell.key} {corner}: delay {result['delay_rise']:.2f}/{result['delay_fall']:.2f} ps"
            f" ({result['delay_mismatch']:.2f}%), slew {result['slew_rise']:.2f}/"
            f"{result['slew_fall']:.2f} ps ({result['slew_mismatch']:.2f}%)"
        )
    print(
        f"{cell.key}: {runner.count} runs in {elapsed:.0f} s,"
        f" report in {cell.report.relative_to(ROOT)}"
    )
    if not all(passes(result) for result in corners.values()):
        print(f"{cell.name}: chosen widths break a mismatch limit", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description="Size the obcell clock buffers with ngspice.")
    parser.add_argument("cell", nargs="?", choices=sorted(CELLS), help="one buffer, both if left out")
    arguments = parser.parse_args()
    command = f"{COMMAND} {arguments.cell}" if arguments.cell else COMMAND
    keys = [arguments.cell] if arguments.cell else list(CELLS)

    # kit check
    for needed in (MODELS, SPICEINIT):
        if not needed.is_file():
            print(f"missing kit file {needed}", file=sys.stderr)
            return 1

    # Stop at the first cell that fails, since a broken run usually breaks the next cell too.
    for key in keys:
        status = size_cell(CELLS[key], command)
        if status != 0:
            return status
    return 0


if __name__ == "__main__":
    sys.exit(main())
