# ==============================================================================
# runner.py  Logic on the model as a library for benches
# ==============================================================================

import hashlib
import json
import math
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent.parent
RTL       = ROOT / "logic" / "rtl"
TESTBENCH = ROOT / "logic" / "tb"
TOP       = "harness"
MODULE    = "test_model_runs"
SHARED    = ROOT / "build" / "logic" / "harness"

# The product value, for every run
ESTIMATE_LOG2 = 14

# Testbench-only warnings of the harness (real delays, a nonblocking write in
# an initial block); the RTL itself is clean under make lint. The model is
# compiled with -O2 in place of Verilator's -Os: the tt training took 72 s
# of simulation against 95 s, for 15 s more of build. The runner passes
# --public-flat-rw ahead of these arguments, so the later switch takes it back
# and the harness opens only the signals that the tests reach.
VERILATOR_ARGS = ["--timing", "-CFLAGS", "-O2", "-Wno-INITIALDLY", "-Wno-ZERODLY", "-Wno-WIDTHEXPAND",
                  "--no-public-flat-rw", "-j", "1"]

# Figures of each case of the model runs
FIGURES = {
    "dcc_search":  ["dcc_code", "model_duty_pct", "flags"],
    "train":       ["dcc_code", "common_code", "track_code", "quad_code", "lane_code", "codes_per_ui",
                    "flags", "status", "duty_ck_pct"],
    "input_duty":  ["input_duty_failures", "input_duty_status", "input_duty_flags"],
    "environment": ["dcc_code", "common_code", "track_code", "quad_code", "lane_code", "codes_per_ui",
                    "flags", "status", "duty_ck_pct",
                    "settle_ms", "retrain_events", "sweep_duty_pct", "timing_margin_ps",
                    "early_margin_ps", "late_margin_ps", "early_offset_ps", "late_offset_ps",
                    "failing_lanes", "fast_bits_lost", "fast_recovery_us", "fast_slip_ui",
                    "common_headroom_codes", "leg_headroom_codes", "retrain_link_drops",
                    "retrain_end_simulated", "retrain_end_derived", "retrain_lock_moves"],
}

STIMULUS = {
    "dcc_search":  {"input_pct"},
    "train":       {"input_pct"},
    "input_duty":  set(),
    "environment": {"input_pct", "temperature_c", "vdd"},
}


class RunnerError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Result reading
# ------------------------------------------------------------------------------

def read_junit(path):
    """Outcome of each test case in a cocotb results file: pass, fail or skip."""
    path = Path(path)
    if not path.is_file():
        raise RunnerError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RunnerError(f"{path}: {error}") from None
    outcomes = {}
    for testcase in tree.getroot().iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise RunnerError(f"{path}: a test case without a name")
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            outcomes[name] = "fail"
        elif testcase.find("skipped") is not None:
            outcomes[name] = "skip"
        else:
            outcomes[name] = "pass"
    if not outcomes:
        raise RunnerError(f"{path}: no test cases")
    return outcomes


def read_checks(path):
    """Check lines and finished cases from the bench's own results file."""
    path = Path(path)
    if not path.is_file():
        raise RunnerError(f"no check file {path}")
    checks, finished = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind == "check":
            if len(words) < 4 or words[3] not in ("pass", "fail"):
                raise RunnerError(f"{path} line {number}: unreadable check line")
            checks.append((words[1], words[2], words[3] == "pass", " ".join(words[4:])))
        elif kind == "case":
            if len(words) < 3 or words[2] not in ("start", "done"):
                raise RunnerError(f"{path} line {number}: unreadable case line")
            if words[2] == "done":
                finished.add(words[1])
        elif kind not in ("figure", "lane", "supply", "trace"):
            raise RunnerError(f"{path} line {number}: unknown line {kind!r}")
    return checks, finished


def _figure_value(text):
    """A number or a list of numbers, written as JSON."""
    try:
        value = json.loads(text)
    except json.JSONDecodeError:
        return None
    items = value if isinstance(value, list) else [value]
    for item in items:
        if isinstance(item, bool) or not isinstance(item, (int, float)):
            return None
        if isinstance(item, float) and math.isnan(item):
            return None
    return value


def read_figures(path, case):
    """Figures of one case in a check file."""
    path = Path(path)
    if not path.is_file():
        raise RunnerError(f"no check file {path}")
    return read_figures_text(path.read_text(), case, path)


def read_figures_text(text, case, source):
    """Figures of one case, each a number or a list of numbers; a figure line
    that does not read or a figure written twice fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(maxsplit=4)
        if len(words) < 2 or words[0] != "figure" or words[1] != case:
            continue
        if len(words) < 5 or words[3] != "=":
            raise RunnerError(f"{source} line {number}: unreadable figure line")
        value = _figure_value(words[4])
        if value is None:
            raise RunnerError(f"{source} line {number}: {words[2]} is not a number or a list of numbers")
        if words[2] in figures:
            raise RunnerError(f"{source} line {number}: {words[2]} written twice")
        figures[words[2]] = value
    return figures


def case_result(folder, case):
    """Figures of a finished case, or RunnerError naming what went wrong."""
    folder = Path(folder)
    outcomes = read_junit(folder / "results.xml")
    checks, finished = read_checks(folder / "checks.txt")
    if case not in outcomes:
        raise RunnerError(f"no result for {case}")
    failed = [f"{name}: {detail}" for owner, name, passed, detail in checks if owner == case and not passed]
    if failed:
        raise RunnerError(f"{case} failed: " + "; ".join(failed))
    if outcomes[case] != "pass":
        raise RunnerError(f"{case} {outcomes[case]}ed with no failed check; see {folder / 'sim.log'}")
    if case not in finished:
        raise RunnerError(f"{case} did not finish")
    figures = read_figures(folder / "checks.txt", case)
    missing = [name for name in FIGURES[case] if name not in figures]
    if missing:
        raise RunnerError(f"{case} left out {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------------------
# Build and simulation
# ------------------------------------------------------------------------------

def sources():
    return sorted(RTL.glob("*.sv")) + [TESTBENCH / "harness.sv"]


def fingerprint():
    """Hash of what a build depends on: sources, arguments and tool versions."""
    import cocotb
    digest = hashlib.sha256()
    for path in sources():
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    version = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout
    settings = [VERILATOR_ARGS, ESTIMATE_LOG2, TOP, version.strip(), cocotb.__version__]
    digest.update(json.dumps(settings).encode())
    return digest.hexdigest()


def build(folder, build_dir=None):
    """Verilator build of the harness in folder/sim, one thread.

    With build_dir, the runner takes the settings of a build already made
    there and runs no command, so that it can test that build.
    """
    import cocotb_tools.runner
    from cocotb_tools.runner import get_runner

    # The runner's make would otherwise take up to four cores.
    cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = 1

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("verilator")
    if build_dir is not None:
        runner._build_command = lambda: []
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir or folder / "sim",
                 parameters={"ESTIMATE_LOG2": ESTIMATE_LOG2}, build_args=VERILATOR_ARGS,
                 always=True, log_file=folder / "build.log")
    return runner


def build_shared():
    """The build that make leaves for the benches, stamped with its fingerprint."""
    stamp = SHARED / "fingerprint"
    stamp.unlink(missing_ok=True)
    build(SHARED)
    stamp.write_text(fingerprint() + "\n")


def harness(folder):
    """The shared build when its stamp matches these sources, else a build in folder.

    A patched copy of the logic, as a planted fault makes, no longer matches
    and gets a build of its own.
    """
    folder = Path(folder)
    stamp = SHARED / "fingerprint"
    shared = SHARED / "sim"
    if stamp.is_file() and (shared / TOP).is_file() and stamp.read_text().strip() == fingerprint():
        runner = build(folder, shared)
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / "build.log", "a") as log:
            log.write(f"shared build {shared}, fingerprint {stamp.read_text().strip()}\n")
        return runner, shared
    return build(folder), folder / "sim"


def simulate(runner, build_dir, folder, module, cases, environment):
    """Cases of a cocotb module on the build in build_dir, results in folder."""
    folder = Path(folder)
    for stale in ("checks.txt", "results.xml"):
        (folder / stale).unlink(missing_ok=True)

    # The runner hands its own module path to the simulator.
    for path in (str(ROOT), str(TESTBENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"LOGIC_RESULTS": str(folder / "checks.txt"), **environment}
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=folder,
                results_xml=str(folder / "results.xml"), extra_env=environment, seed=1,
                testcase=cases, log_file=folder / "sim.log")


def run(folder, case, parameters, **stimulus):
    """Build the harness, run one case of the model runs on a parameter set,
    and return its figures."""
    if case not in FIGURES:
        raise RunnerError(f"no case {case}")
    unknown = set(stimulus) - STIMULUS[case]
    if unknown:
        raise RunnerError(f"{case} takes no {', '.join(sorted(unknown))}")
    parameters = Path(parameters).resolve()
    if not parameters.is_file():
        raise RunnerError(f"no parameter file {parameters}")

    # Fail on a set that the loader refuses before spending a build on it.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from model import parameters as model_parameters
    try:
        model_parameters.load(parameters)
    except model_parameters.ParameterError as error:
        raise RunnerError(str(error)) from None

    folder = Path(folder).resolve()
    try:
        runner, build_dir = harness(folder)
        simulate(runner, build_dir, folder, MODULE, [case],
                 {"LOGIC_PARAMETERS": str(parameters), "LOGIC_STIMULUS": json.dumps(stimulus)})
    except SystemExit as error:
        raise RunnerError(f"{case}: the simulation exited with {error.code}; see {folder / 'sim.log'}") from None
    except Exception as error:
        raise RunnerError(f"{case}: {type(error).__name__}: {error}") from error
    return case_result(folder, case)


def main():
    import argparse
    import resource

    # runner.py build: the shared build that make leaves for the benches
    if sys.argv[1:] == ["build"]:
        try:
            build_shared()
        except Exception as error:
            print(f"runner: build failed: {error}", file=sys.stderr)
            sys.exit(1)
        print(f"shared build in {SHARED}")
        return

    parser = argparse.ArgumentParser(description="one case of the logic on the model, "
                                                 "or 'build' for the shared build")
    parser.add_argument("case", choices=sorted(FIGURES))
    parser.add_argument("parameters")
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic" / "runner"))
    parser.add_argument("--input-pct", type=float)
    parser.add_argument("--temperature-c", type=float)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args()
    stimulus = {name: value for name, value in (("input_pct", args.input_pct),
                                                ("temperature_c", args.temperature_c),
                                                ("vdd", args.vdd)) if value is not None}
    try:
        figures = run(args.folder, args.case, args.parameters, **stimulus)
    except RunnerError as error:
        print(f"runner: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {json.dumps(value)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    main()
