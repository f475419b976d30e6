# ==============================================================================
# headroom.py  Common code headroom over the forwarded clock's phase
# ==============================================================================
# Each training of a logic run gives the common code through a supply step
# and the temperature sweep at one phase of the forwarded clock. The other
# phases are derived from it, not simulated. A later forwarded clock needs
# that much less delay in the common line to hold the track edge on it, and
# the lane eye centres move with it. Training places the common code on the
# lanes' mean centre nearest mid-code, and the centres recur every UI, so at
# another phase the trained delay is the simulated one less the phase
# change, moved by whole UIs until it lies nearest mid-code; near a tie both
# sides are taken. The lane and track codes come from offsets that do not
# depend on the phase, and the track loop follows the same drift at every
# phase, so the trace keeps its shape in delay and is only moved along the
# line.

import math

import numpy as np

from model import deskew

MID_COMMON      = 64
PERIOD_PS       = 1000.0    # forwarded clock
UI_PS           = 500.0     # spacing of the lane eye centres
PHASES          = 64        # forwarded clock phases over one period
PLACE_TOLERANCE = 2         # codes by which the logic's placement may pass half a UI


class HeadroomError(ValueError):
    pass


def checked_trace(codes):
    """Common codes of the simulated run as an array of whole codes in range."""
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise HeadroomError("the common code trace holds a value that is not a number") from None
    if codes.ndim != 1 or codes.size == 0:
        raise HeadroomError("the common code trace is empty or not one list")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise HeadroomError("the common code trace holds a value that is not a whole code")
    if codes.min() < 0 or codes.max() > deskew.COMMON_CODES - 1:
        raise HeadroomError("the common code trace leaves 0 to 127")
    return codes


def placements_ps(corner, delay_ps, spacing_ps=UI_PS):
    """The delay moved by whole spacings to lie nearest the common line at
    mid-code, and the placement on the far side of mid-code as well when the
    two lie within PLACE_TOLERANCE codes of a tie, because the logic's own
    rounding then decides between them."""
    mid = float(deskew.common_delay_ps(corner, MID_COMMON))
    nearest = mid + (delay_ps - mid + spacing_ps / 2) % spacing_ps - spacing_ps / 2
    tie = spacing_ps / 2 - PLACE_TOLERANCE * deskew.common_step_ps(corner)
    if abs(nearest - mid) <= tie:
        return [nearest]
    return [nearest, nearest - spacing_ps if nearest > mid else nearest + spacing_ps]


def trained_delays_ps(corner, trained_common, phase_ps=0.0, phases=PHASES, spacing_ps=UI_PS):
    """Trained common line delays at each phase, the first the simulated one.

    The simulated code must itself lie within half a spacing of mid-code, as
    the placement rule puts it, or the derivation does not stand.
    """
    base = float(deskew.common_delay_ps(corner, trained_common))
    mid = float(deskew.common_delay_ps(corner, MID_COMMON))
    allowed = spacing_ps / 2 + PLACE_TOLERANCE * deskew.common_step_ps(corner)
    if abs(base - mid) > allowed:
        raise HeadroomError(f"the logic trained to common code {trained_common:.0f}, "
                            f"{base - mid:+.0f} ps from mid-code, where the placement rule "
                            f"keeps it within {spacing_ps / 2:g} ps")
    delays = {phase_ps: [base]}
    for index in range(1, phases):
        change = index * PERIOD_PS / phases
        delays[phase_ps + change] = placements_ps(corner, base - change, spacing_ps)
    return delays


def phase_traces(corner, codes, trained_common, phase_ps=0.0, phases=PHASES, spacing_ps=UI_PS):
    """Common code traces at each phase of the forwarded clock, as real codes,
    one for each placement that training may choose there.

    codes is the simulated trace at phase_ps, from the trained code on, and
    the first phase keeps it as it is.
    """
    codes = checked_trace(codes)
    trained_common = float(checked_trace([trained_common])[0])
    delays = trained_delays_ps(corner, trained_common, phase_ps, phases, spacing_ps)
    base = delays[phase_ps][0]
    trace_ps = deskew.common_delay_ps(corner, codes)
    traces = {phase_ps: [codes]}
    for phase, placements in delays.items():
        if phase != phase_ps:
            traces[phase] = [np.atleast_1d(deskew.common_code_at(corner, trace_ps + delay - base))
                             for delay in placements]
    return traces


def distance_codes(codes):
    """Smallest distance from either end of the common line."""
    codes = np.asarray(codes, dtype=float)
    return float(np.min(np.minimum(codes, deskew.COMMON_CODES - 1 - codes)))


def headroom_codes(corner, codes, trained_common, phase_ps=0.0, phases=PHASES, spacing_ps=UI_PS):
    """Smallest distance of the common code from 0 or 127 over the trace and
    the phases, in whole codes, and the phase at which it occurs.

    A derived code lies between the whole codes that the loop would hold, so
    the distance is rounded down. A delay beyond the line reads as a negative
    distance.
    """
    traces = phase_traces(corner, codes, trained_common, phase_ps, phases, spacing_ps)
    distances = {phase: min(distance_codes(trace) for trace in group)
                 for phase, group in traces.items()}
    phase = min(distances, key=distances.get)
    return math.floor(distances[phase] + 1e-9), phase


# ------------------------------------------------------------------------------
# Ends of the line
# ------------------------------------------------------------------------------

def end_reached(codes):
    """First point of a trace within one code of either end, where the loop
    holding it visits code 0 or 127, or None when no point is."""
    codes = np.asarray(codes, dtype=float)

    # A derived whole code may come back from the delay table a hair off, so
    # the test allows the same rounding as headroom_codes.
    distance = np.minimum(codes, deskew.COMMON_CODES - 1 - codes)
    near = np.flatnonzero(distance + 1e-9 < 1)
    return int(near[0]) if near.size else None


def end_events(corner, codes, trained_common, phase_ps=0.0, phases=PHASES, spacing_ps=UI_PS):
    """Phases at which the common code reaches an end of the line.

    Each event is (phase, index of the first point at the end, end code),
    the simulated phase first. Once at an end the link needs training again,
    so a phase counts once however often its trace returns there. Near a tie
    the placement that reaches an end first is taken.
    """
    traces = phase_traces(corner, codes, trained_common, phase_ps, phases, spacing_ps)
    events = []
    for phase, group in traces.items():
        hits = []
        for trace in group:
            index = end_reached(trace)
            if index is not None:
                end = 0 if trace[index] < deskew.COMMON_CODES / 2 else deskew.COMMON_CODES - 1
                hits.append((index, end))
        if hits:
            events.append((phase, *min(hits)))
    return events
