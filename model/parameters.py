# ==============================================================================
# parameters.py  Corner parameters of the loop model
# ==============================================================================

import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


class ParameterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Corner set
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:                  str

    # clock receiver and DAC
    dac_codes:             tuple
    dac_duty_pct:          tuple
    input_pct:             tuple    # input duty at the pad
    shift_pct:             tuple    # ck duty change from 50 % input, at code 64
    receiver_codes:        tuple
    clock_low_pct:         tuple    # lowest input duty passing a clock, per code
    clock_high_pct:        tuple    # highest input duty passing a clock, per code
    lost_high_above:       int      # with no clock, ck rests high above this code
    first_loss_low_pct:    float    # highest input below 50 % losing the clock at a code
    first_loss_high_pct:   float
    correction_low_pct:    float    # highest input below 50 % with no code in 47 to 53 %
    correction_high_pct:   float    # 0 and 100 where the run found none

    # deskew line, linear between its end codes
    line_delay_min_ps:     float
    line_delay_max_ps:     float

    # clock path and samplers
    insertion_ps:          float    # pad to track clock outside the two lines
    sampler_bias_ps:       float
    track_jitter_ps:       float    # rms, per track decision

    # data lanes
    eye_width_ui:          float
    lane_skew_ps:          float    # lane skews drawn uniformly within plus and minus this
    lane_seed:             int

    # supply and temperature
    delay_supply_ps_per_ns_pct: float
    delay_temperature_ppm_per_c: float
    duty_supply_pct_per_pct:    float
    duty_temperature_pct_per_c: float


SECTIONS = {
    "dac":         ["codes", "duty_pct"],
    "receiver":    ["input_pct", "shift_pct", "codes", "clock_low_pct", "clock_high_pct", "lost_high_above",
                    "first_loss_low_pct", "first_loss_high_pct",
                    "correction_low_pct", "correction_high_pct"],
    "deskew":      ["delay_min_ps", "delay_max_ps"],
    "path":        ["insertion_ps", "sampler_bias_ps", "track_jitter_ps"],
    "lanes":       ["eye_width_ui", "skew_ps", "seed"],
    "environment": ["delay_supply_ps_per_ns_pct", "delay_temperature_ppm_per_c",
                    "duty_supply_pct_per_pct", "duty_temperature_pct_per_c"],
}

RENAME = {
    ("dac", "codes"):          "dac_codes",
    ("dac", "duty_pct"):       "dac_duty_pct",
    ("receiver", "codes"):     "receiver_codes",
    ("deskew", "delay_min_ps"): "line_delay_min_ps",
    ("deskew", "delay_max_ps"): "line_delay_max_ps",
    ("lanes", "skew_ps"):      "lane_skew_ps",
    ("lanes", "seed"):         "lane_seed",
}


# ------------------------------------------------------------------------------
# Loader
# ------------------------------------------------------------------------------

def _number(section, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ParameterError(f"[{section}] {key} is not a finite number: {value!r}")
    return value


def _check(corner):
    codes, duties = corner.dac_codes, corner.dac_duty_pct
    if len(codes) != len(duties) or len(codes) < 2:
        raise ParameterError("[dac] codes and duty_pct must be lists of equal length, at least two")
    if list(codes) != sorted(set(codes)) or codes[0] < 0 or codes[-1] > 127:
        raise ParameterError("[dac] codes must rise strictly within 0 to 127")
    if any(int(code) != code for code in codes):
        raise ParameterError("[dac] codes must be whole numbers")
    if any(not 0 < duty < 100 for duty in duties):
        raise ParameterError("[dac] duty_pct must lie between 0 and 100")
    if not corner.line_delay_max_ps > corner.line_delay_min_ps > 0:
        raise ParameterError("[deskew] delay_max_ps must exceed delay_min_ps, both positive")
    if len(corner.input_pct) != len(corner.shift_pct) or 50 not in corner.input_pct:
        raise ParameterError("[receiver] input_pct and shift_pct must be of equal length and hold 50 %")
    if list(corner.input_pct) != sorted(set(corner.input_pct)):
        raise ParameterError("[receiver] input_pct must rise strictly")
    receiver = (corner.receiver_codes, corner.clock_low_pct, corner.clock_high_pct)
    if len({len(column) for column in receiver}) != 1 or len(corner.receiver_codes) < 1:
        raise ParameterError("[receiver] codes, clock_low_pct and clock_high_pct must be lists of equal length")
    if list(corner.receiver_codes) != sorted(set(corner.receiver_codes)):
        raise ParameterError("[receiver] codes must rise strictly")
    if any(not 0 <= low < 50 < high <= 100 for low, high in zip(*receiver[1:])):
        raise ParameterError("[receiver] each code must pass a clock from below to above 50 %")
    if not 0 < corner.eye_width_ui <= 1:
        raise ParameterError("[lanes] eye_width_ui must lie in (0, 1]")
    if corner.track_jitter_ps < 0 or corner.lane_skew_ps < 0:
        raise ParameterError("jitter and skew must not be negative")


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"no parameter file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None

    values = {"name": data.get("corner")}
    if not isinstance(values["name"], str):
        raise ParameterError(f"{path}: no corner name")
    for section, keys in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise ParameterError(f"{path}: no [{section}] section")
        for key in keys:
            if key not in table:
                raise ParameterError(f"{path}: [{section}] has no {key}")
            value = table[key]
            if isinstance(value, list):
                value = tuple(_number(section, key, item) for item in value)
            else:
                value = _number(section, key, value)
            values[RENAME.get((section, key), key)] = value
    for name in ("lane_seed", "lost_high_above"):
        values[name] = int(values[name])

    known = {field.name for field in fields(Corner)}
    missing = known - set(values)
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(sorted(missing))}")
    corner = Corner(**values)
    _check(corner)
    return corner


def corner(name):
    return load(CASES / f"model_{name}.toml")
