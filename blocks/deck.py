# ==============================================================================
# deck.py  Run folder, ngspice runs and CPU time of block runs
# ==============================================================================

import os
import re
import resource
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from waveforms import measure

ROOT = Path(__file__).resolve().parent.parent
TOP  = ROOT / "circuits" / "top"

NAMES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
         "SIGNOFF_CORNER", "SIGNOFF_TEMP"]

# ngspice runs at once within one bench run, one thread each. Three keep a
# bench's longest chain of runs the limit of its time on a shared machine;
# BLOCK_WORKERS sets fewer where cores are counted out.
WORKERS = int(os.environ.get("BLOCK_WORKERS", "3"))

# CPU seconds of each ngspice run, by deck
RUN_SECONDS = {}
_lock = threading.Lock()

# Lines of an ngspice log that mean the run is not to be trusted
FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|singular matrix",
                      re.IGNORECASE)


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment of a sign-off run
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Environment:
    header:      Path
    netlist:     Path
    folder:      Path
    vdd:         float
    corner:      str
    temp:        float
    duty_in_pct: float | None = None

    @classmethod
    def from_env(cls, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in NAMES if not environ.get(name)]
        if missing:
            raise BlockError("not set: " + ", ".join(missing))
        try:
            vdd = float(environ["SIGNOFF_VDD"])
            temp = float(environ["SIGNOFF_TEMP"])
            duty = environ.get("SIGNOFF_DUTY_IN_PCT")
            duty = None if duty is None else float(duty)
        except ValueError as error:
            raise BlockError(f"unreadable SIGNOFF_ value: {error}") from None
        if not 0.5 < vdd < 3.0:
            raise BlockError(f"SIGNOFF_VDD of {vdd} V is not a supply of this kit")
        folder = Path(environ["SIGNOFF_DIR"])
        if not folder.is_dir():
            raise BlockError(f"run folder {folder} does not exist")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environ[name]).is_file():
                raise BlockError(f"{name} names no file: {environ[name]}")
        return cls(Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                   folder, vdd, environ["SIGNOFF_CORNER"], temp, duty)

    def within(self, name):
        """The same environment with its own sub-folder of the run folder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return replace(self, folder=folder)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def includes(env, *composites, temp=None):
    """Netlist first, because ngspice keeps the first definition of a subcircuit."""
    lines = [f".include {env.netlist}", f".include {env.header}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".include {Path(item).resolve()}" for item in composites]
    return "\n".join(lines) + "\n"


def data_path(env, name):
    return env.folder / f"{name}.dat"


def run(env, name, text):
    """Run <name>.sp in the run folder and return its log and its table.

    A deck that names <name>.dat must write it; the table is None for a deck
    that only prints.
    """
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", text, re.MULTILINE):
        if not re.search(r"^\.control\s*$", text, re.MULTILINE):
            raise BlockError(f"{name}.sp has no .control block to set one thread in")
        text = re.sub(r"^\.control\s*$", ".control\nset num_threads=1", text, count=1,
                      flags=re.MULTILINE)
    deck = env.folder / f"{name}.sp"
    data = data_path(env, name)
    log = env.folder / f"{name}.log"
    for stale in (data, log):
        if stale.exists():
            stale.unlink()
    deck.write_text(text)
    writes_data = data.name in text
    output = simulate(deck, log)

    if not writes_data:
        return output, None
    try:
        return output, measure.read_table(data)
    except ValueError as error:
        raise BlockError(f"{name}: {error}") from None


def simulate(deck, log):
    """One ngspice run of deck; its log, or BlockError on a failed run."""

    # Waited for here rather than by subprocess, so that the run's own CPU
    # time is known while other runs of the pool finish beside it.
    process = subprocess.Popen(["ngspice", "-b", "-o", log.name, deck.name], cwd=deck.parent,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                               stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = returncode = os.waitstatus_to_exitcode(status)
    with _lock:
        RUN_SECONDS[str(deck)] = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace") if log.exists() else ""
    failed = [line.strip() for line in output.splitlines() if FAILURES.search(line)]
    if returncode != 0 or failed:
        raise BlockError(f"ngspice failed on {deck}: "
                         + "; ".join(failed[:3] or [f"exit {returncode}"]))
    return output


def run_seconds(env, name):
    """CPU seconds of the last ngspice run of <name>.sp in the run folder."""
    with _lock:
        seconds = RUN_SECONDS.get(str(env.folder / f"{name}.sp"))
    if seconds is None:
        raise BlockError(f"{name}.sp has not run in {env.folder}")
    return seconds


def pool():
    """Workers for independent runs of one bench run."""
    return ThreadPoolExecutor(max_workers=WORKERS)


def cpu_seconds():
    """CPU time of this process and the simulations it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# ------------------------------------------------------------------------------
# Bench sources
# ------------------------------------------------------------------------------

EDGE       = 40e-12     # bench driver edges
DRIVE_OHMS = 100        # bench driver source impedance


def clock_source(name, node, period, delay, vdd, inverted=False):
    """Clock of 50 % duty with bench-driver edges, through the driver impedance."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    width = period / 2 - EDGE
    return (f"v{name} {node}_source 0 pulse({low} {high} {delay:.4e} {EDGE:.4e} "
            f"{EDGE:.4e} {width:.4e} {period:.4e})\n"
            f"r{name} {node}_source {node} {DRIVE_OHMS}\n")


def pwl_source(name, node, times, levels, vdd):
    """Level changes at the given times, each with a bench-driver edge."""
    points = [(0.0, levels[0] * vdd)]
    for when, before, after in zip(times, levels[:-1], levels[1:]):
        if before != after:
            points.append((when, before * vdd))
            points.append((when + EDGE, after * vdd))
    body = " ".join(f"{time:.5e} {level:.4g}" for time, level in points)
    return (f"v{name} {node}_source 0 pwl({body})\n"
            f"r{name} {node}_source {node} {DRIVE_OHMS}\n")

