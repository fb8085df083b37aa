# ----------------------------------------------------------------------------
# edges.py               output periods of the combined clock
# ----------------------------------------------------------------------------
import numpy as np

from tenon.loop import edge_paths
from tenon.measure import check_values, crossings, peak_to_peak

PULSES        = 9
SETTLE_CYCLES = 3
SETTLE_BOUND  = 2e-12


def labelled_rises(t, clk, phases, vdd):
    """Output rises, each labelled with the pulse (1 to 9) that it starts.

    Pulse k starts on the rise of phi_k, so a rise takes the label of the
    phase whose rise came last before it. phases holds phi1 to phi9. A rise
    with no phase rise within one stage delay before it follows no phase and
    is an error.
    """
    if len(phases) != PULSES:
        raise ValueError(f"need phi1 to phi9, not {len(phases)} phases")
    out = crossings(t, clk, vdd / 2, "rise")
    phase_rises = [crossings(t, phase, vdd / 2, "rise") for phase in phases]
    spacing = np.median(np.diff(np.sort(np.concatenate(phase_rises))))

    first = min(rises[0] for rises in phase_rises)
    edges, labels = [], []
    for edge in out[out > first]:
        gap, label = min((edge - rises[rises < edge][-1], k + 1)
                         for k, rises in enumerate(phase_rises) if np.any(rises < edge))
        if gap > spacing:
            raise ValueError(f"output rise at {edge:.4g} s follows no phase")
        edges.append(edge)
        labels.append(label)
    return np.array(edges), np.array(labels)


def cycles(labels):
    """Start index of every whole cycle, ten successive rises labelled 1 to 9 and 1.

    From the first pulse 1 on, every label must follow its predecessor in
    the order 1 to 9, so a missing, doubled or swapped pulse is an error.
    """
    labels = np.asarray(labels)
    ones = np.flatnonzero(labels == 1)
    if ones.size == 0:
        raise ValueError("no pulse 1 in the record")
    tail = labels[ones[0]:]
    wrong = np.flatnonzero(tail[1:] != tail[:-1] % PULSES + 1)
    if wrong.size:
        raise ValueError(f"pulses out of order ({tail.tolist()})")
    return [start for start in ones if start + PULSES < labels.size]


def wrap_offset(t, phases, vdd, after, before=np.inf):
    """Line delay less one period, for the first phi0 fall after the given time.

    The edge is followed fall by fall from phi0 through phi1 to phi9 (phases
    holds phi0 to phi9), and the period is the time to the next phi0 fall.
    Positive when the line is longer than the period. This is the static
    phase error that the output periods exclude. A fall at or after before
    belongs to another cycle and is an error.
    """
    paths, period = edge_paths(t, phases, vdd)
    rows = np.flatnonzero(paths[:, 0] > after)
    if rows.size == 0:
        raise ValueError(f"no whole edge path starts after {after:.4g} s")
    row = rows[0]
    if paths[row, 0] >= before:
        raise ValueError(f"no whole edge path starts between {after:.4g} and {before:.4g} s")
    if not np.isfinite(paths[row, -1]):
        raise ValueError(f"the edge from phi0 at {paths[row, 0]:.4g} s was lost in the line")
    return float(paths[row, -1] - paths[row, 0] - period[row])


def cycle_periods(t, clk, phases, vdd):
    """Output periods of the successive whole cycles that have their edge path.

    phases holds phi0 to phi9. Returns the start of each cycle (its pulse 1
    rise), the corrected and raw periods (one row a cycle, as output_periods
    gives them) and the offsets. A cycle's offset is read on the phi0 fall
    inside it. The first phi0 fall of the record is never followed and the
    last path can still be in the line when the run ends, so cycles at either
    end of the record may lack their path and are left out. A cycle without
    it between two that have it is an error.
    """
    if len(phases) != PULSES + 1:
        raise ValueError(f"need phi0 to phi9, not {len(phases)} phases")
    edges, labels = labelled_rises(t, clk, phases[1:], vdd)

    found, missing = [], []
    for number, start in enumerate(cycles(labels)):
        try:
            offset = wrap_offset(t, phases, vdd, edges[start], edges[start + PULSES])
        except ValueError as error:
            missing.append((number, edges[start], error))
            continue
        found.append((number, start, offset))
    if not found:
        raise ValueError(f"no whole cycle of pulses 1 to 9 with its edge path in the record "
                         f"(labels {labels.tolist()})")

    first, last = found[0][0], found[-1][0]
    for number, time, error in missing:
        if first < number < last:
            raise ValueError(f"the cycle at {time:.4g} s has no edge path ({error})")

    starts = np.array([edges[start] for _, start, _ in found])
    raw = np.array([np.diff(edges[start:start + PULSES + 1]) for _, start, _ in found])
    offsets = np.array([offset for _, _, offset in found])
    corrected = raw.copy()
    corrected[:, -1] += offsets
    return starts, corrected, raw, offsets


def output_periods(t, clk, phases, vdd):
    """Nine output periods of the last whole cycle, and the offset removed from them.

    phases holds phi0 to phi9. Period k runs from the rise of pulse k to the
    next rise; period 9 wraps from pulse 9 to pulse 1 of the next cycle. The
    line's offset from one period (see wrap_offset) falls wholly in the wrap
    period, so it is added there: a line longer than the period shortens the
    wrap by that much. The offset is read on the edge that phi0 launches
    after the cycle's first rise. Returns the corrected periods, the raw
    periods and the offset.
    """
    _, corrected, raw, offsets = cycle_periods(t, clk, phases, vdd)
    return corrected[-1], raw[-1], float(offsets[-1])


def cycle_duties(t, wave, vdd, period):
    """High time of every whole cycle, rise to rise, in percent.

    A cycle must last one period within 1% and hold exactly one fall, or the
    record is not a steady clock and this is an error.
    """
    rises = crossings(t, wave, vdd / 2, "rise")
    falls = crossings(t, wave, vdd / 2, "fall")
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1 or abs(end - start - period) > 0.01 * period:
            raise ValueError(f"the cycle at {start:.4g} s is not a whole period")
        duties.append(100 * (inside[0] - start) / (end - start))
    if not duties:
        raise ValueError("no whole cycle in the record")
    return np.array(duties)


def period_jitter(periods):
    """Peak-to-peak of the corrected output periods."""
    periods = np.asarray(periods, dtype=float)
    if periods.size != PULSES:
        raise ValueError(f"need {PULSES} periods, not {periods.size}")
    return peak_to_peak(periods)


# ============================================================================
# Settling over the last cycles
# ============================================================================

def cycle_jitter(corrected):
    """period_jitter of every cycle, one row of corrected periods each."""
    return np.array([period_jitter(row) for row in np.atleast_2d(corrected)])


def spreads(corrected, count=SETTLE_CYCLES):
    """Largest less smallest value over the last count cycles.

    corrected holds one row of nine corrected periods a cycle, in time order.
    Returns the spread of period_dj_pp and the spread of each period.
    """
    corrected = np.asarray(corrected, dtype=float)
    if corrected.ndim != 2 or corrected.shape[1] != PULSES:
        raise ValueError(f"need rows of {PULSES} periods, not an array of shape {corrected.shape}")
    if corrected.shape[0] < count:
        raise ValueError(f"need {count} whole cycles, not {corrected.shape[0]}")
    last = corrected[-count:]
    check_values(last)
    return peak_to_peak(cycle_jitter(last)), last.max(axis=0) - last.min(axis=0)


def unsettled(corrected, bound=SETTLE_BOUND, count=SETTLE_CYCLES):
    """One line for each quantity that moved by more than bound over the last count cycles.

    The quantities are period_dj_pp and periods 1 to 9, largest spread first.
    An empty list means the cycles have settled.
    """
    jitter, periods = spreads(corrected, count)
    named = [("period_dj_pp", jitter)]
    named += [(f"period {pulse}", spread) for pulse, spread in enumerate(periods, start=1)]
    moved = sorted(((spread, name) for name, spread in named if spread > bound), reverse=True)
    return [f"{name} moved {1e12 * spread:.2f} ps over the last {count} cycles, "
            f"more than {1e12 * bound:g} ps" for spread, name in moved]
