#!/usr/bin/env python3
# ==============================================================================
# dcc.py  Duty at ck with the DAC code found by the logic
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# The runner is imported from its own folder, because benches/logic.py
# shadows the logic package for a script in this folder.
sys.path.insert(0, str(ROOT / "logic" / "tb"))

import runner  # noqa: E402
from blocks import clock  # noqa: E402
from blocks import deck  # noqa: E402
from blocks import parameters as parameter_set  # noqa: E402
from model import duty  # noqa: E402
from model import parameters as model_parameters  # noqa: E402


class DccError(RuntimeError):
    pass


def dcc_code(figures):
    """The logic's code, a whole number within the DAC range, with no flag raised."""
    code, flags = figures.get("dcc_code"), figures.get("flags")
    if not isinstance(code, (int, float)) or code != int(code) or not 0 <= code <= 127:
        raise DccError(f"the logic returned no DAC code in 0 to 127: {code!r}")
    if flags != 0:
        raise DccError(f"the logic's DCC search raised flags {flags!r} at code {int(code)}")
    return int(code)


def base_set(env):
    """Committed set for every section but the DAC table and the sampler bias.

    The search reads the table, the sampler bias, the receiver's clock
    limits and its input shift, which the table takes back out at the
    bench's input. The other sections only let the model load. A crossed
    corner has no committed set and takes that of its process.
    """
    name = env.corner
    if not (model_parameters.CASES / f"model_{name}.toml").is_file():
        name = os.environ.get("SIGNOFF_PROCESS")
        if not name:
            raise DccError(f"no set for corner {env.corner} and SIGNOFF_PROCESS is not set")
    return model_parameters.corner(name), f"tests/cases/model_{name}.toml"


def main():
    env = deck.Environment.from_env()
    if env.duty_in_pct is None:
        raise DccError("SIGNOFF_DUTY_IN_PCT is not set")
    duty_in = env.duty_in_pct
    cpu = {}
    mark = deck.cpu_seconds()

    # block runs and the parameter set
    base, base_name = base_set(env)
    blocks = clock.dcc_runs(env.within("blocks"), duty_in, duty.input_shift_pct(base, duty_in))
    path = parameter_set.write(env, blocks, None, env.folder / f"model_{env.corner}.toml",
                               base=base, base_name=base_name)
    cpu["blocks"] = deck.cpu_seconds() - mark
    mark = deck.cpu_seconds()

    # DCC search of the logic on the model
    found = runner.run(env.folder / "logic", "dcc_search", path, input_pct=duty_in)
    code = dcc_code(found)
    cpu["logic"] = deck.cpu_seconds() - mark
    mark = deck.cpu_seconds()

    # The check uses the deck of the anchors with only source values changed,
    # so it sees the same mismatch sample.
    trip = clock.check_trip(code, blocks["anchor_codes"], blocks["anchor_trip_v"])
    duty_out = clock.path_check(env.within("blocks"), duty_in, code, trip=trip)
    cpu["check"] = deck.cpu_seconds() - mark

    print(f"dcc_code = {code}")
    print(f"model_duty_pct = {found['model_duty_pct']:.4f}")
    print(f"duty_out_pct = {duty_out:.4f}")
    for code_at, ck, received in zip(blocks["anchor_codes"], blocks["anchor_ck_pct"],
                                     blocks["anchor_received_pct"]):
        print(f"duty_code_{code_at}_pct = {ck:.4f}")
        print(f"received_code_{code_at}_pct = {received:.4f}")
    print(f"path_gain = {blocks['path_gain']:.4f}")
    print(f"sampler_bias_ps = {blocks['sampler_bias_ps']:.3f}")
    if duty_in == 50:
        print(f"span_pct = {blocks['span_pct']:.4f}")
        print(f"lsb_max_pct = {blocks['lsb_max_pct']:.4f}")
    runs = {**blocks["run_cpu_s"], "path_check": deck.run_seconds(env.within("blocks"), "path_check")}
    for name, seconds in runs.items():
        print(f"cpu_run_{name}_s = {seconds:.1f}")
    for part, seconds in cpu.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_s = {deck.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (DccError, deck.BlockError, clock.NotSettled, runner.RunnerError,
            parameter_set.WriteError, model_parameters.ParameterError, ValueError) as error:
        print(f"dcc: {error}", file=sys.stderr)
        sys.exit(1)
