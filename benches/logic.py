#!/usr/bin/env python3
# ==============================================================================
# logic.py  Self-checking logic bench on the loop model
# ==============================================================================

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "logic" / "tb"))

from runner import RunnerError as BenchError, harness, read_checks, read_junit, simulate  # noqa: E402

MODULE       = "test_link"
TIMEOUT_CASE = "timeout"

# Cases that share a start run in one simulation, in this order; the groups
# run side by side on one build.
GROUPS = {
    "tt":      ["training_tt", "lanes_skew", "estimator", "modulation"],
    "ss":      ["training_ss", "lane_nearest", "supply_step", "stuck_lanes"],
    "ff":      ["training_ff", "timeout_high"],
    "edge":    ["far_edge"],
    "limits":  ["timeout_low", "code_limits"],
    "trim":    ["trim", "trim_reach"],
}

# 24 trainings through the lane scan, about 25 CPU minutes in three groups: a
# make target whose result is recorded, not part of the CI run.
SWEEP = {"sweep_42": ["phase_sweep_42"], "sweep_50": ["phase_sweep_50"], "sweep_58": ["phase_sweep_58"]}

CASES = [name for cases in GROUPS.values() for name in cases]


# ------------------------------------------------------------------------------
# Result summary
# ------------------------------------------------------------------------------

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

def run_group(folder, name, cases):
    """Simulate the harness with results in the group's own folder.

    The groups read the build that make left, or, when its sources differ,
    each builds for itself, because one build folder would be raced by the
    groups.
    """
    group = folder / name
    runner, build_dir = harness(group)
    simulate(runner, build_dir, group, MODULE, cases, {"LOGIC_TRACE": str(folder / "trace_tt.txt")})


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
    groups = SWEEP if args.sweep else GROUPS

    # one group, as a child of the run below
    if args.group:
        every = {**GROUPS, **SWEEP}
        if args.group not in every:
            raise BenchError(f"no group {args.group}")
        run_group(folder, args.group, every[args.group])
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
