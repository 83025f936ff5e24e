# ==============================================================================
# blocks.py            block simulations behind the model's parameters
# ==============================================================================

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.bitstream import DataError

ROOT = Path(__file__).resolve().parent.parent

# The decks are the project's own benches, run here through the corner's
# header and the netlist in use, so that the extracted OTA1 is simulated
# wherever it is drawn.
DECKS = {
    "int1_sample": "benches/int1_sample.sp",
    "int1_caps":   "benches/int1_caps.sp",
    "int2_caps":   "benches/int2_caps.sp",
    "ota1_op":     "benches/ota1_op.sp",
    "int1_loop":   "benches/int1_loop.sp",
    "ota1_noise":  "benches/ota1_noise.sp",
    "ota1_offset": "benches/ota1_offset.sp",
    "ota2_op":     "benches/ota2_op.sp",
    "ota2_slew":   "benches/ota2_slew.sp",
    "int2_loop":   "benches/int2_loop.sp",
    "clk_edges":   "benches/clk_edges.sp",
    "comp_offset": "benches/comp_offset.sp",
}

# One mismatch draw, the same at every corner
MISMATCH_SEED = 1

# Two decks at a time, one thread each; the longest are listed first
WORKERS = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|no such vector|failed!|unable to open|"
                     r"^undefined parameter|too (few|many) parameters", re.I)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".lib"] and re.search(r"corner(MOSlv|MOShv|RES|CAP|HBT)\.lib$", words[1]):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif line.startswith(".option seed="):
            line = re.sub(r"seed=\d*", f"seed={seed}", line)
        lines.append(line)
    if not any(line.endswith("_mismatch") for line in lines):
        raise DataError("the corner's header names no model section to draw mismatch from")
    return "\n".join(lines) + "\n"


def deck_body(path, parameters=None):
    """A bench deck without its title line, its includes made absolute.

    parameters gives new values to the deck's own .param lines, each of
    which must be there exactly once.
    """
    path = ROOT / path
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    body, set_here = [], []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            line = f".include {(path.parent / words[1].strip(chr(34))).resolve()}"
        elif words[:1] == [".param"] and len(words) >= 2 and words[1] in (parameters or {}):
            line = f".param {words[1]} = {parameters[words[1]]}"
            set_here.append(words[1])
        body.append(line)
    for name in parameters or {}:
        if set_here.count(name) != 1:
            raise DataError(f"{path}: .param {name} is set {set_here.count(name)} times, not once")
    return lines[0], "\n".join(body) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures(log):
    """name = number lines of an ngspice log, or the log's first error."""
    found = {}
    for line in log.splitlines():
        if FAILURE.search(line):
            raise DataError(line.strip()[:200])
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def run_deck(path, work, header, netlist, parameters=None):
    """Runs a bench deck through the corner's header and netlist in the folder work.

    Returns the deck's figures and its run time, or raises with the log's
    first error.
    """
    title, body = deck_body(path, parameters)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "run.sp"
    deck.write_text(f"{title}\n{header}.include {netlist}\n{body}")
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode != 0:
        raise DataError(f"ngspice exit status {result.returncode} (see {work / 'run.log'})")
    try:
        found = figures(log)
    except DataError as error:
        raise DataError(f"{error} (see {work / 'run.log'})") from None
    return found, time.monotonic() - started


def simulate(name, folder, header, netlist):
    """Runs one block deck in its own folder and returns its figures."""
    try:
        found, seconds = run_deck(DECKS[name], Path(folder) / name, header, netlist)
    except DataError as error:
        raise DataError(f"block {name}: {error}") from None
    found["seconds"] = seconds
    return found


def need(found, name, *keys):
    """The named figures of one block, each of which must be there."""
    missing = [key for key in keys if key not in found]
    if missing:
        raise DataError(f"block {name} printed no {', '.join(missing)}")
    return [found[key] for key in keys]


class Corner:
    """The corner's header and netlist as signoff gives them to a command."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.process = environ["SIGNOFF_PROCESS"]
            self.name = environ.get("SIGNOFF_CORNER", "")
        except KeyError as error:
            raise DataError(f"no {error.args[0]} in the environment: run under signoff") from None
        except OSError as error:
            raise DataError(f"{error.filename}: {error.strerror}") from None
        self.log = []

    def run(self, name, mismatch=False):
        header = mismatch_header(self.header, MISMATCH_SEED) if mismatch else self.header
        folder = self.folder / ("blocks_mismatch" if mismatch else "blocks")
        found = simulate(name, folder, header, self.netlist)
        self.log.append((name + (" (mismatch)" if mismatch else ""), found["seconds"]))
        return found

    def run_all(self, runs):
        """Figures of each (name, mismatch) run, by name, two runs at a time."""
        with ThreadPoolExecutor(WORKERS) as pool:
            futures = {name: pool.submit(self.run, name, mismatch) for name, mismatch in runs}
        return {name: future.result() for name, future in futures.items()}
