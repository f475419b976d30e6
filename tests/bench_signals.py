# ==============================================================================
# bench_signals.py  Test signals for the bench measurement tests
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
from waveforms import measure

BENCHES = Path(__file__).resolve().parent.parent / "benches"

PS   = 1e-12
NS   = 1e-9
VDD  = 1.8
EDGE = 40 * PS


def load(name):
    # the benches are scripts, not a package
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Test signals
# ------------------------------------------------------------------------------

def pulses(rises, falls, edge=EDGE, high=VDD):
    """Corners of a wave that starts low; straight edges centred on each time."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    times, levels = [0.0], [0.0]
    for when, level in events:
        times += [when - edge / 2, when + edge / 2]
        levels += [(1 - level) * high, level * high]
    return np.array(times), np.array(levels)


def levels_wave(times, levels, edge=EDGE, high=VDD):
    """Corners of a wave at levels[0] that moves to levels[k] at times[k - 1]."""
    corner_t, corner_v = [0.0], [levels[0] * high]
    for when, before, after in zip(times, levels[:-1], levels[1:]):
        if before != after:
            corner_t += [when - edge / 2, when + edge / 2]
            corner_v += [before * high, after * high]
    return np.array(corner_t), np.array(corner_v)


def dip(corners, centre, width, edge=10 * PS):
    """Pull a high wave to 0 V for width around centre."""
    times, levels = corners
    extra_t = [centre - width / 2 - edge, centre - width / 2,
               centre + width / 2, centre + width / 2 + edge]
    order = np.argsort(np.concatenate([times, extra_t]), kind="stable")
    base = np.interp(extra_t, times, levels)
    extra_v = [base[0], 0.0, 0.0, base[3]]
    return (np.concatenate([times, extra_t])[order],
            np.concatenate([levels, extra_v])[order])


def table(grid, **corners):
    """Table like read_table gives: a missing column raises ValueError."""
    columns = {"time": grid}
    for name, (times, levels) in corners.items():
        columns[name] = np.interp(grid, times, levels)
    result = measure.Table(columns)
    result.names = tuple(columns)
    return result


def corner_grid(*corners, stop):
    # exact for straight edges: every corner of every wave is a sample
    times = np.concatenate([times for times, _ in corners] + [[0.0, stop]])
    return np.unique(times[(times >= 0) & (times <= stop)])
