#!/usr/bin/env python3
# ==============================================================================
# logic_reset.py  Icarus reset test of the link logic
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL       = ROOT / "logic" / "rtl"
TESTBENCH = ROOT / "logic" / "tb" / "reset_tb.sv"
TOP       = "reset_tb"

RESULT = re.compile(r"^unknown_outputs = (.*)$", re.MULTILINE)


class ResetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def unknown_outputs(log):
    """Count printed by the testbench; exactly one well-formed line."""
    found = RESULT.findall(log)
    if not found:
        raise ResetError("no unknown_outputs line in the simulation log")
    if len(found) > 1:
        raise ResetError(f"{len(found)} unknown_outputs lines in the simulation log")
    text = found[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise ResetError(f"unknown_outputs is not a count: {text!r}")
    return int(text)


def unknown_names(log):
    return [line[len("unknown: "):] for line in log.splitlines() if line.startswith("unknown: ")]


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

def run(command, workdir, log_name):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / log_name).write_text(log)
    if result.returncode != 0:
        raise ResetError(f"{command[0]} exited with {result.returncode}:\n{log}")
    return log


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "reset").resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise ResetError(f"no RTL in {RTL}")
    image = workdir / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), str(TESTBENCH)]
        + [str(path) for path in sources], workdir, "compile.log")
    log = run(["vvp", "-n", str(image)], workdir, "simulation.log")

    count = unknown_outputs(log)
    for name in unknown_names(log):
        print(f"unknown: {name}", file=sys.stderr)
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, OSError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        sys.exit(1)
