#!/usr/bin/env python3
# ==============================================================================
# logic.py  Self-checking logic bench on the loop model
# ==============================================================================

import argparse
import os
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL       = ROOT / "logic" / "rtl"
TESTBENCH = ROOT / "logic" / "tb"
TOP       = "harness"
MODULE    = "test_link"
TIMEOUT_CASE = "timeout"

# Cases that share a start run in one simulation, in this order; the groups
# run side by side on one build.
GROUPS = {
    "tt":      ["training_tt", "lanes_skew", "estimator", "modulation"],
    "ss":      ["training_ss", "lane_nearest", "supply_step", "stuck_lanes"],
    "ff":      ["training_ff", "timeout_high"],
    "limits":  ["timeout_low", "code_limits"],
}

# 24 trainings to the lane scan, about 24 CPU minutes: a make target whose
# result is recorded, not part of the CI run.
SWEEP = {"sweep": ["phase_sweep"]}

CASES = [name for cases in GROUPS.values() for name in cases]

# The product value. A smaller one, set through LOGIC_ESTIMATE_LOG2, serves
# only for quick runs while working and is printed with the results.
ESTIMATE_LOG2 = 14

# Testbench-only warnings of the harness (real delays, a nonblocking write in
# an initial block); the RTL itself is clean under make lint.
VERILATOR_ARGS = ["--timing", "-Wno-INITIALDLY", "-Wno-ZERODLY", "-Wno-WIDTHEXPAND", "-j", "1"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Result parsing
# ------------------------------------------------------------------------------

def read_junit(path):
    """Outcome of each test case in a cocotb results file: pass, fail or skip."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from None
    outcomes = {}
    for testcase in tree.getroot().iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            outcomes[name] = "fail"
        elif testcase.find("skipped") is not None:
            outcomes[name] = "skip"
        else:
            outcomes[name] = "pass"
    if not outcomes:
        raise BenchError(f"{path}: no test cases")
    return outcomes


def read_checks(path):
    """Check lines and finished cases from the bench's own results file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no check file {path}")
    checks, finished = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind == "check":
            if len(words) < 4 or words[3] not in ("pass", "fail"):
                raise BenchError(f"{path} line {number}: unreadable check line")
            checks.append((words[1], words[2], words[3] == "pass", " ".join(words[4:])))
        elif kind == "case":
            if len(words) < 3 or words[2] not in ("start", "done"):
                raise BenchError(f"{path} line {number}: unreadable case line")
            if words[2] == "done":
                finished.add(words[1])
        elif kind not in ("figure", "lane", "supply"):
            raise BenchError(f"{path} line {number}: unknown line {kind!r}")
    return checks, finished


def summarise(outcomes, checks, finished):
    """Failed checks, counting a case that crashed or did not finish as failed."""
    failures = [f"{case} {name}: {detail}" for case, name, passed, detail in checks if not passed]
    failed_by_case = {case for case, _, passed, _ in checks if not passed}
    for name, outcome in outcomes.items():
        if outcome == "skip":
            failures.append(f"{name}: skipped")
        elif name not in finished:
            failures.append(f"{name}: did not finish")
        elif outcome == "fail" and name not in failed_by_case:
            failures.append(f"{name}: failed with no failed check")
    timeout = [passed for case, name, passed, _ in checks
               if case.startswith(TIMEOUT_CASE) and name == "dcc_range"]
    flagged = int(bool(timeout) and all(timeout))
    return {"failures": failures, "timeout_flagged": flagged,
            "cases": len(outcomes), "checks": len(checks)}


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def run_group(folder, name, cases, estimate_log2):
    """Build and simulate the harness in the group's own folder.

    Each group builds for itself, because a cocotb runner tests only what it
    has built, and a shared build folder would be raced by the groups.
    """
    from cocotb_tools.runner import get_runner

    group = folder / name
    group.mkdir(parents=True, exist_ok=True)
    for stale in ("checks.txt", "results.xml"):
        (group / stale).unlink(missing_ok=True)

    sources = sorted(RTL.glob("*.sv")) + [TESTBENCH / "harness.sv"]
    runner = get_runner("verilator")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=group / "sim",
                 parameters={"ESTIMATE_LOG2": estimate_log2}, build_args=VERILATOR_ARGS,
                 always=True, log_file=group / "build.log")

    # The runner hands its own module path to the simulator.
    for path in (str(ROOT), str(TESTBENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {
        "LOGIC_RESULTS": str(group / "checks.txt"),
        "LOGIC_TRACE": str(folder / "trace_tt.txt"),
        "LOGIC_ESTIMATE_LOG2": str(estimate_log2),
    }
    runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=group / "sim", test_dir=group,
                results_xml=str(group / "results.xml"), extra_env=environment, seed=1,
                testcase=cases, log_file=group / "sim.log")


def collect(folder, groups):
    """Outcomes and checks of every group, each group read on its own."""
    outcomes, checks, finished = {}, [], set()
    for name, cases in groups.items():
        group_outcomes = read_junit(folder / name / "results.xml")
        missing = [case for case in cases if case not in group_outcomes]
        if missing:
            raise BenchError(f"no result for {', '.join(missing)}")
        group_checks, group_finished = read_checks(folder / name / "checks.txt")
        outcomes.update(group_outcomes)
        checks += group_checks
        finished |= group_finished
    return outcomes, checks, finished


def main():
    parser = argparse.ArgumentParser(description="logic bench on the loop model")
    parser.add_argument("--sweep", action="store_true", help="run the phase sweep instead")
    parser.add_argument("--group", help=argparse.SUPPRESS)
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    estimate_log2 = int(os.environ.get("LOGIC_ESTIMATE_LOG2", ESTIMATE_LOG2))
    groups = SWEEP if args.sweep else GROUPS

    # one group, as a child of the run below
    if args.group:
        every = {**GROUPS, **SWEEP}
        if args.group not in every:
            raise BenchError(f"no group {args.group}")
        run_group(folder, args.group, every[args.group], estimate_log2)
        return

    children = [subprocess.Popen([sys.executable, __file__, "--group", name]
                                 + (["--sweep"] if args.sweep else []),
                                 stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                 stderr=open(folder / f"{name}.stderr", "w"))
                for name in groups]
    codes = [child.wait() for child in children]
    for name, code in zip(groups, codes):
        if code != 0:
            raise BenchError(f"group {name} did not run (exit {code}); see {folder / name}")

    outcomes, checks, finished = collect(folder, groups)
    summary = summarise(outcomes, checks, finished)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"estimate_log2 = {estimate_log2}")
    print(f"failures = {len(summary['failures'])}")
    print(f"timeout_flagged = {summary['timeout_flagged']}")
    print(f"cases = {summary['cases']}")
    print(f"checks = {summary['checks']}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for line in summary["failures"]:
        print(f"failed: {line}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
