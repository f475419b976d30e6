# ==============================================================================
# measure.py  Waveform, bit and energy measurements
# ==============================================================================

import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")

# Fibonacci feedback taps by order, x^order + x^tap + 1
PRBS_TAPS = {
    7: 6,
    9: 5,
}

ALIGN_BITS        = 32
ALIGN_MAX_ERRORS  = 4
EYE_MIN_CROSSINGS = 20


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _waveform(t, v, name="v"):
    time = _vector(t, "t")
    value = _vector(v, name)
    if time.size != value.size:
        raise ValueError(f"t has {time.size} samples but {name} has {value.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("t is not in increasing order")
    return time, value


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _window(time, t_start, t_stop):
    start = time[0] if t_start is None else _number(t_start, "t_start")
    stop = time[-1] if t_stop is None else _number(t_stop, "t_stop")
    if stop <= start:
        raise ValueError(f"window is empty: t_start {start:g} >= t_stop {stop:g}")
    return start, stop


def _whole(value, name, minimum):
    try:
        number = int(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a whole number") from None
    if number != value or number < minimum:
        raise ValueError(f"{name} must be a whole number >= {minimum}, got {value!r}")
    return number


def _edge(edge, name="edge"):
    if edge not in EDGES:
        raise ValueError(f"{name} must be one of {', '.join(EDGES)}, got {edge!r}")
    return edge


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds a value other than 0 or 1")
    return array.astype(np.int8)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

class Table(dict):
    names = ()

    def __missing__(self, name):
        raise ValueError(f"no column {name!r}; the table has {', '.join(self.names)}")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no table at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # header of vector names
    names = lines[0]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path} has no header line of vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path} repeats a column name; write it with wr_singlescale set")

    # rows
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path} has a header but no rows")
    data = np.empty((len(rows), len(names)))
    for index, row in enumerate(rows):
        line_number = index + 2
        if len(row) != len(names):
            raise ValueError(f"{path} line {line_number}: {len(row)} values for {len(names)} columns")
        try:
            data[index] = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path} line {line_number}: not a number") from None
        if not np.all(np.isfinite(data[index])):
            raise ValueError(f"{path} line {line_number}: non-finite value")

    # exact names, then v(...) without its wrapper
    table = Table()
    table.names = tuple(names)
    for column, name in enumerate(names):
        table[name] = data[:, column]
    for name in names:
        if name.startswith("v(") and name.endswith(")"):
            table.setdefault(name[2:-1], table[name])
    return table


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def _crossings(time, value, level):
    # Samples exactly on the level are dropped, and a crossing is taken between
    # the neighbouring samples on either side: at the middle of the run of
    # samples on the level, or by linear interpolation when there is none.
    offset = value - level
    index = np.flatnonzero(offset != 0)
    if index.size < 2:
        return np.empty(0), np.empty(0, dtype=bool)
    before = index[:-1]
    after = index[1:]
    change = np.sign(offset[before]) != np.sign(offset[after])
    before = before[change]
    after = after[change]
    rising = offset[after] > 0

    adjacent = after == before + 1
    times = np.empty(before.size)
    left, right = before[adjacent], after[adjacent]
    fraction = -offset[left] / (offset[right] - offset[left])
    times[adjacent] = time[left] + fraction * (time[right] - time[left])
    first, last = before[~adjacent] + 1, after[~adjacent] - 1
    times[~adjacent] = 0.5 * (time[first] + time[last])
    return times, rising


def crossings(t, v, level, edge="both"):
    time, value = _waveform(t, v)
    level = _number(level, "level")
    _edge(edge)
    times, rising = _crossings(time, value, level)
    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    return times


def _in_window(times, start, stop):
    return times[(times >= start) & (times <= stop)]


# ------------------------------------------------------------------------------
# Duty cycle and delay
# ------------------------------------------------------------------------------

def _whole_periods(t, v, level, t_start, t_stop):
    """Rising crossings of the whole periods in the window, and the falls between."""
    time, value = _waveform(t, v)
    level = _number(level, "level")
    start, stop = _window(time, t_start, t_stop)
    times, rising = _crossings(time, value, level)
    inside = (times >= start) & (times <= stop)
    times, rising = times[inside], rising[inside]

    first = np.flatnonzero(rising)
    if first.size < 2:
        raise ValueError("no whole period in the window")
    begin, end = first[0], first[-1]

    # rise and fall alternate, so the falls of these periods sit between
    falls = times[begin:end][~rising[begin:end]]
    if falls.size != first.size - 1:
        raise ValueError("rising and falling crossings do not alternate")
    return times[first], falls


def duty_pct(t, v, level, t_start=None, t_stop=None):
    rises, falls = _whole_periods(t, v, level, t_start, t_stop)
    if rises.size < 3:
        raise ValueError(f"fewer than two whole periods in the window ({rises.size - 1})")
    high = np.sum(falls - rises[:-1])
    return float(100.0 * high / (rises[-1] - rises[0]))


def period_duties(t, v, level, t_start=None, t_stop=None):
    """Start time and duty in percent of each whole period, rise to rise."""
    rises, falls = _whole_periods(t, v, level, t_start, t_stop)
    return rises[:-1], 100.0 * (falls - rises[:-1]) / np.diff(rises)


def settled_index(duties, final, band):
    """First period from which every later period lies within band of final."""
    outside = np.flatnonzero(np.abs(np.asarray(duties) - final) > band)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def delays(t, a, b, level, edge_a="rise", edge_b="rise", t_start=None, t_stop=None):
    time, first = _waveform(t, a, "a")
    _, second = _waveform(t, b, "b")
    level = _number(level, "level")
    start, stop = _window(time, t_start, t_stop)
    launch = _in_window(crossings(time, first, level, _edge(edge_a, "edge_a")), start, stop)
    capture = crossings(time, second, level, _edge(edge_b, "edge_b"))
    if launch.size == 0:
        raise ValueError(f"no {edge_a} crossing of a in the window")

    # the last launches may have no capture before the record ends
    index = np.searchsorted(capture, launch, side="left")
    found = index < capture.size
    if not np.any(found):
        raise ValueError(f"no {edge_b} crossing of b after any {edge_a} crossing of a")
    return capture[index[found]] - launch[found]


def delay(t, a, b, level, edge_a="rise", edge_b="rise", t_start=None, t_stop=None):
    return float(np.mean(delays(t, a, b, level, edge_a, edge_b, t_start, t_stop)))


# ------------------------------------------------------------------------------
# Edge count
# ------------------------------------------------------------------------------

def edge_count(t, v, level, t_start, t_stop, hysteresis=0.1):
    time, value = _waveform(t, v)
    level = _number(level, "level")
    hysteresis = _number(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise ValueError("hysteresis is negative")
    start, stop = _window(time, t_start, t_stop)
    window = value[(time >= start) & (time <= stop)]
    if window.size < 2:
        raise ValueError("fewer than two samples in the window")

    band = hysteresis * (window.max() - window.min())
    state = np.zeros(window.size, dtype=np.int8)
    state[window > level + band] = 1
    state[window < level - band] = -1
    decided = state[state != 0]
    return int(np.count_nonzero(decided[1:] != decided[:-1]))


# ------------------------------------------------------------------------------
# Bit streams
# ------------------------------------------------------------------------------

def prbs(order, count, seed=1):
    if order not in PRBS_TAPS:
        raise ValueError(f"unsupported PRBS order {order!r}; use {', '.join(map(str, PRBS_TAPS))}")
    count = _whole(count, "count", 1)
    seed = _whole(seed, "seed", 0)
    if not 0 < seed < 2**order:
        raise ValueError(f"seed must lie in 1 .. {2**order - 1}, got {seed}")

    # Bit k of the state is stage k + 1. Each step outputs the last stage,
    # shifts towards it and feeds stage order xor stage tap into stage 1.
    tap = PRBS_TAPS[order]
    mask = 2**order - 1
    state = seed
    bits = np.empty(count, dtype=np.int64)
    for index in range(bits.size):
        last = (state >> (order - 1)) & 1
        bits[index] = last
        feedback = last ^ ((state >> (tap - 1)) & 1)
        state = ((state << 1) | feedback) & mask
    return bits


def _align_errors(sent, received, search):
    search = _whole(search, "search", 1)
    if received.size < ALIGN_BITS:
        raise ValueError(f"received has {received.size} bits, alignment needs {ALIGN_BITS}")
    if sent.size < ALIGN_BITS + search - 1:
        raise ValueError(f"sent has {sent.size} bits, a search of {search} needs {ALIGN_BITS + search - 1}")
    head = received[:ALIGN_BITS]
    direct = np.array([np.count_nonzero(head != sent[k:k + ALIGN_BITS]) for k in range(search)])
    return direct, ALIGN_BITS - direct


def align(sent, received, search):
    """Offset k (received[i] against sent[i + k]) and inversion, from the first 32 bits."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    direct, inverted = _align_errors(sent, received, search)

    errors = np.concatenate([direct, inverted])
    best = int(np.min(errors))
    winners = np.flatnonzero(errors == best)
    if best > ALIGN_MAX_ERRORS:
        raise ValueError(f"no alignment: best has {best} errors in {ALIGN_BITS} bits")
    if winners.size > 1:
        raise ValueError(f"ambiguous alignment: {winners.size} candidates with {best} errors")
    winner = int(winners[0])
    return winner % direct.size, winner >= direct.size


def align_and_count(sent, received, search, skip=0):
    """(errors, compared, k, inverted) over the bits after skip, aligned by align."""
    offset, inverted = align(sent, received, search)
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    skip = _whole(skip, "skip", 0)

    stop = min(received.size, sent.size - offset)
    if stop <= skip:
        raise ValueError(f"no bits to compare after skipping {skip}")
    got = received[skip:stop] ^ int(inverted)
    expected = sent[skip + offset:stop + offset]
    return int(np.count_nonzero(got != expected)), int(got.size), offset, inverted


def interleave(streams):
    streams = [_bits(stream, f"stream {index}") for index, stream in enumerate(streams)]
    if not streams:
        raise ValueError("no streams to interleave")
    lengths = {stream.size for stream in streams}
    if len(lengths) != 1:
        raise ValueError(f"streams differ in length: {sorted(lengths)}")
    return np.stack(streams, axis=1).reshape(-1).astype(np.int64)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def _folded(times, phase, ui):
    # signed distance in seconds from phase, within half a UI either way
    return np.mod(times - phase + 0.5 * ui, ui) - 0.5 * ui


def eye(t, v, ui, level, t_start, t_stop):
    time, value = _waveform(t, v)
    ui = _number(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be positive")
    level = _number(level, "level")
    start, stop = _window(time, t_start, t_stop)
    found = _in_window(_crossings(time, value, level)[0], start, stop)
    if found.size < EYE_MIN_CROSSINGS:
        raise ValueError(f"{found.size} crossings in the window, the eye needs {EYE_MIN_CROSSINGS}")

    # crossing phase: circular mean and spread
    angle = 2 * np.pi * np.mod(found, ui) / ui
    mean_angle = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    crossing_phase = (mean_angle / (2 * np.pi)) * ui % ui
    spread = np.ptp(_folded(found, crossing_phase, ui))
    width = max(0.0, 1.0 - spread / ui)

    # height at centre + n * ui, times from t = 0
    centre = (crossing_phase + 0.5 * ui) % ui
    first = math.ceil((start - centre) / ui)
    last = math.floor((stop - centre) / ui)
    if last < first:
        raise ValueError("no centre sample in the window")
    sample = np.interp(centre + ui * np.arange(first, last + 1), time, value)
    high = sample[sample > level]
    low = sample[sample < level]
    if high.size == 0 or low.size == 0:
        raise ValueError("centre samples are all on one side of the level")
    return {
        "width_ui":  float(width),
        "height_v":  float(high.min() - low.max()),
        "centre_s":  float(centre),
        "crossings": int(found.size),
    }


def sample_phase_error_ui(edge_times, centre_s, ui):
    edges = _vector(edge_times, "edge_times")
    centre = _number(centre_s, "centre_s")
    ui = _number(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be positive")
    return float(np.max(np.abs(_folded(edges, centre, ui))) / ui)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def energy_pj_per_bit(t, currents, volts, t_start, t_stop, bit_rate):
    """Supply energy per bit in pJ.

    Each current flows out of its supply's + terminal. ngspice reports the
    current of a voltage source into its + terminal, so pass -i(vdd).
    """
    time = _vector(t, "t")
    if isinstance(currents, np.ndarray) and currents.ndim == 1:
        currents, volts = [currents], [volts]
    if np.isscalar(volts):
        volts = [volts]
    try:
        currents, volts = list(currents), list(volts)
    except TypeError:
        raise ValueError("currents and volts must be one entry a supply") from None
    if len(currents) == 0:
        raise ValueError("no supply currents")
    if len(currents) != len(volts):
        raise ValueError(f"{len(currents)} currents but {len(volts)} voltages")

    # power drawn from all supplies
    power = np.zeros(time.size)
    for index, (current, volt) in enumerate(zip(currents, volts)):
        time, current = _waveform(time, current, f"current {index}")
        if np.ndim(volt) == 0:
            volt = _number(volt, f"voltage {index}")
        else:
            _, volt = _waveform(time, volt, f"voltage {index}")
        power += current * volt

    # window integral, ends interpolated
    start, stop = _window(time, t_start, t_stop)
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} .. {stop:g} lies outside the record {time[0]:g} .. {time[-1]:g}")
    bit_rate = _number(bit_rate, "bit_rate")
    if bit_rate <= 0:
        raise ValueError("bit_rate must be positive")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    energy = np.trapezoid(np.interp(grid, time, power), grid)
    if energy < 0:
        raise ValueError(f"negative supply energy {energy:g} J; check the current signs")
    return float(energy / ((stop - start) * bit_rate) * 1e12)
