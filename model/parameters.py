# ==============================================================================
# parameters.py  Corner parameters of the loop model
# ==============================================================================

import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from model.deskew import COMMON_CODES, LANE_CODES

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"

TRIM_CODES   = 16
TRIM_MIDDLE  = 8

NOT_MEASURED = "not measured"
EXTREMES     = ("measured", NOT_MEASURED)


class ParameterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Corner set
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:                  str

    # clock receiver and DAC, duty at ck after the whole clock path
    dac_codes:             tuple
    dac_duty_pct:          tuple
    input_pct:             tuple    # input duty at the pad
    shift_pct:             tuple    # ck duty change from 50 % input, at code 64

    # receiver at extreme input duty; with receiver_extremes "not measured"
    # the lists span only the inputs of the run and the scalars are None
    receiver_extremes:     str
    receiver_codes:        tuple
    clock_low_pct:         tuple    # lowest input duty passing a clock, per code
    clock_high_pct:        tuple    # highest input duty passing a clock, per code
    lost_high_above:       int | None    # with no clock, ck rests high above this code
    first_loss_low_pct:    float | None  # highest input below 50 % losing the clock at a code
    first_loss_high_pct:   float | None
    correction_low_pct:    float | None  # highest input below 50 % with no code in 47 to 53 %
    correction_high_pct:   float | None  # 0 and 100 where the run found none

    # common line, codes 0 to 127
    common_delay_min_ps:   float
    common_delay_max_ps:   float
    common_codes:          tuple
    common_delay_ps:       tuple    # interpolated between codes
    common_duty_shift_pct: tuple    # duty change from code 64

    # lane line, also the track copy's, codes 0 to 63
    deskew_delay_min_ps:   float
    deskew_delay_max_ps:   float
    deskew_codes:          tuple
    deskew_delay_ps:       tuple    # one line, interpolated between codes
    deskew_duty_shift_pct: tuple    # ck duty change from code 32

    # clock path and samplers
    insertion_ps:          float    # pad to track clock outside the common and the track line
    sampler_bias_ps:       float
    track_jitter_ps:       float    # rms, per track decision
    lane_offset_ps:        float    # ck of the lane path less track_ck, equal codes
    ck_skew_ps:            float    # ck to ckb at the slicers
    path_delay_ps:         float    # pad to ck at mid-codes

    # worst-case eye of the victim with its neighbour
    eye_height_mv:         float
    eye_early_ps:          float    # eye centre to its left worst-case edge
    eye_late_ps:           float    # eye centre to its right worst-case edge

    # data lanes
    eye_width_ui:          float
    lane_skew_ps:          float    # lane skews drawn uniformly within plus and minus this
    lane_seed:             int

    # per-lane duty trim at ck, codes 0 to 15
    trim_duty_pct:         tuple    # duty change from code 8
    lane_duty_sigma_pct:   float    # rms duty of an unsampled lane against the sampled one

    # supply and temperature
    delay_supply_ps_per_ns_pct:  float
    delay_temperature_ppm_per_c: float
    duty_supply_pct_per_pct:     float
    duty_temperature_pct_per_c:  float


SECTIONS = {
    "dac":         ["codes", "duty_pct"],
    "receiver":    ["input_pct", "shift_pct", "extremes", "codes", "clock_low_pct",
                    "clock_high_pct", "lost_high_above", "first_loss_low_pct",
                    "first_loss_high_pct", "correction_low_pct", "correction_high_pct"],
    "common":      ["delay_min_ps", "delay_max_ps", "codes", "delay_ps", "duty_shift_pct"],
    "deskew":      ["delay_min_ps", "delay_max_ps", "codes", "delay_ps", "duty_shift_pct"],
    "path":        ["insertion_ps", "sampler_bias_ps", "track_jitter_ps", "lane_offset_ps",
                    "ck_skew_ps", "path_delay_ps"],
    "eye":         ["width_ui", "height_mv", "early_ps", "late_ps"],
    "lanes":       ["eye_width_ui", "skew_ps", "seed"],
    "trim":        ["duty_pct", "lane_sigma_pct"],
    "environment": ["delay_supply_ps_per_ns_pct", "delay_temperature_ppm_per_c",
                    "duty_supply_pct_per_pct", "duty_temperature_pct_per_c"],
}

RENAME = {
    ("dac", "codes"):            "dac_codes",
    ("dac", "duty_pct"):         "dac_duty_pct",
    ("receiver", "extremes"):    "receiver_extremes",
    ("receiver", "codes"):       "receiver_codes",
    ("common", "delay_min_ps"):  "common_delay_min_ps",
    ("common", "delay_max_ps"):  "common_delay_max_ps",
    ("common", "codes"):         "common_codes",
    ("common", "delay_ps"):      "common_delay_ps",
    ("common", "duty_shift_pct"): "common_duty_shift_pct",
    ("deskew", "delay_min_ps"):  "deskew_delay_min_ps",
    ("deskew", "delay_max_ps"):  "deskew_delay_max_ps",
    ("deskew", "codes"):         "deskew_codes",
    ("deskew", "delay_ps"):      "deskew_delay_ps",
    ("deskew", "duty_shift_pct"): "deskew_duty_shift_pct",
    ("eye", "height_mv"):        "eye_height_mv",
    ("eye", "early_ps"):         "eye_early_ps",
    ("eye", "late_ps"):          "eye_late_ps",
    ("lanes", "skew_ps"):        "lane_skew_ps",
    ("lanes", "seed"):           "lane_seed",
    ("trim", "duty_pct"):        "trim_duty_pct",
    ("trim", "lane_sigma_pct"):  "lane_duty_sigma_pct",
}

# May read "not measured" when [receiver] extremes does
UNMEASURED = {"lost_high_above", "first_loss_low_pct", "first_loss_high_pct",
              "correction_low_pct", "correction_high_pct"}


# ------------------------------------------------------------------------------
# Loader
# ------------------------------------------------------------------------------

def _number(section, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ParameterError(f"[{section}] {key} is not a finite number: {value!r}")
    return value


def _codes(section, codes, last=127):
    if list(codes) != sorted(set(codes)) or codes[0] < 0 or codes[-1] > last:
        raise ParameterError(f"[{section}] codes must rise strictly within 0 to {last}")
    if any(int(code) != code for code in codes):
        raise ParameterError(f"[{section}] codes must be whole numbers")


def _line(corner, section, last):
    """A line's table: codes from 0 to last, positive delays, matching ends."""
    codes = getattr(corner, f"{section}_codes")
    delays = getattr(corner, f"{section}_delay_ps")
    shifts = getattr(corner, f"{section}_duty_shift_pct")
    low = getattr(corner, f"{section}_delay_min_ps")
    high = getattr(corner, f"{section}_delay_max_ps")
    if len({len(codes), len(delays), len(shifts)}) != 1 or len(codes) < 2:
        raise ParameterError(f"[{section}] codes, delay_ps and duty_shift_pct must be lists of "
                             "equal length, at least two")
    _codes(section, codes, last)
    if codes[0] != 0 or codes[-1] != last:
        raise ParameterError(f"[{section}] codes must run from 0 to {last}")
    if any(delay <= 0 for delay in delays):
        raise ParameterError(f"[{section}] delay_ps must be positive")
    if abs(low - delays[0]) > 0.5 or abs(high - delays[-1]) > 0.5:
        raise ParameterError(f"[{section}] delay_min_ps and delay_max_ps must be the delays at "
                             f"codes 0 and {last}")
    if not high > low > 0:
        raise ParameterError(f"[{section}] delay_max_ps must exceed delay_min_ps, both positive")


def _check(corner):
    codes, duties = corner.dac_codes, corner.dac_duty_pct
    if len(codes) != len(duties) or len(codes) < 2:
        raise ParameterError("[dac] codes and duty_pct must be lists of equal length, at least two")
    _codes("dac", codes)
    if any(not 0 < duty < 100 for duty in duties):
        raise ParameterError("[dac] duty_pct must lie between 0 and 100")

    if len(corner.input_pct) != len(corner.shift_pct) or 50 not in corner.input_pct:
        raise ParameterError("[receiver] input_pct and shift_pct must be of equal length and hold 50 %")
    if list(corner.input_pct) != sorted(set(corner.input_pct)):
        raise ParameterError("[receiver] input_pct must rise strictly")
    receiver = (corner.receiver_codes, corner.clock_low_pct, corner.clock_high_pct)
    if len({len(column) for column in receiver}) != 1 or len(corner.receiver_codes) < 1:
        raise ParameterError("[receiver] codes, clock_low_pct and clock_high_pct must be lists of equal length")
    _codes("receiver", corner.receiver_codes)
    if any(not 0 <= low < 50 < high <= 100 for low, high in zip(*receiver[1:])):
        raise ParameterError("[receiver] each code must pass a clock from below to above 50 %")

    _line(corner, "common", COMMON_CODES - 1)
    _line(corner, "deskew", LANE_CODES - 1)

    if corner.path_delay_ps <= 0 or corner.ck_skew_ps < 0:
        raise ParameterError("[path] path_delay_ps must be positive and ck_skew_ps not negative")
    if corner.track_jitter_ps < 0 or corner.lane_skew_ps < 0:
        raise ParameterError("jitter and skew must not be negative")
    if corner.eye_height_mv <= 0 or corner.eye_early_ps <= 0 or corner.eye_late_ps <= 0:
        raise ParameterError("[eye] height_mv, early_ps and late_ps must be positive")
    if not 0 < corner.eye_width_ui <= 1:
        raise ParameterError("[lanes] eye_width_ui must lie in (0, 1]")

    trim = corner.trim_duty_pct
    if len(trim) != TRIM_CODES:
        raise ParameterError(f"[trim] duty_pct must hold {TRIM_CODES} values, codes 0 to {TRIM_CODES - 1}")
    if trim[TRIM_MIDDLE] != 0:
        raise ParameterError(f"[trim] duty_pct must read 0 at code {TRIM_MIDDLE}, the untrimmed middle")
    if any(high <= low for low, high in zip(trim, trim[1:])):
        raise ParameterError("[trim] duty_pct must rise with the code")
    if corner.lane_duty_sigma_pct < 0:
        raise ParameterError("[trim] lane_sigma_pct must not be negative")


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
    unknown = set(data) - set(SECTIONS) - {"corner"}
    if unknown:
        raise ParameterError(f"{path}: unknown entries {', '.join(sorted(unknown))}")

    for section, keys in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise ParameterError(f"{path}: no [{section}] section")
        for key in keys:
            if key not in table:
                raise ParameterError(f"{path}: [{section}] has no {key}")
        unknown = set(table) - set(keys)
        if unknown:
            raise ParameterError(f"{path}: [{section}] has unknown keys {', '.join(sorted(unknown))}")
        for key in keys:
            value = table[key]
            if key == "extremes" and section == "receiver":
                if value not in EXTREMES:
                    raise ParameterError(f"{path}: [receiver] extremes must be one of {EXTREMES}")
            elif key in UNMEASURED and value == NOT_MEASURED:
                value = None
            elif isinstance(value, list):
                if not value:
                    raise ParameterError(f"{path}: [{section}] {key} is empty")
                value = tuple(_number(section, key, item) for item in value)
            else:
                value = _number(section, key, value)
            values[RENAME.get((section, key), key)] = value

    # [eye] width_ui is the [lanes] eye width, written in both
    width = values.pop("width_ui")
    if abs(width - values["eye_width_ui"]) > 1e-9:
        raise ParameterError(f"{path}: [lanes] eye_width_ui {values['eye_width_ui']} is not "
                             f"[eye] width_ui {width}")

    unmeasured = sorted(name for name in UNMEASURED if values[name] is None)
    if values["receiver_extremes"] == "measured" and unmeasured:
        raise ParameterError(f"{path}: [receiver] extremes are measured, but "
                             f"{', '.join(unmeasured)} read not measured")
    if values["receiver_extremes"] == NOT_MEASURED and len(unmeasured) != len(UNMEASURED):
        raise ParameterError(f"{path}: [receiver] extremes are not measured, so "
                             f"{', '.join(sorted(UNMEASURED))} must read not measured")
    for name in ("lane_seed", "lost_high_above"):
        if values[name] is not None:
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
