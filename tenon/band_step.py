# ----------------------------------------------------------------------------
# band_step.py           band changes, lost edges and band history
# ----------------------------------------------------------------------------
import numpy as np

from tenon.measure import check_values, check_waveform, crossings

BITS = 3


# ============================================================================
# Band code
# ============================================================================

def band_changes(t, bits, vdd, spread=0.5e-9):
    """Start code, and the time and new code of every change of the band bits.

    bits holds band0 to band2. Each bit must start at a rail (below 10% or
    above 90% of vdd). Crossings of vdd/2 within spread of each other belong
    to one change, whose time is the last of them. A bit that crosses twice
    within one change is an error.
    """
    if len(bits) != BITS:
        raise ValueError(f"need band0 to band2, not {len(bits)} bits")
    start = 0
    edges = []
    for weight, bit in enumerate(bits):
        t, bit = check_waveform(t, bit)
        if 0.1 * vdd < bit[0] < 0.9 * vdd:
            raise ValueError(f"band{weight} starts at {bit[0]:.3g} V, between the rails")
        high = bit[0] >= 0.9 * vdd
        start += int(high) << weight
        for edge in ("rise", "fall"):
            try:
                times = crossings(t, bit, vdd / 2, edge)
            except ValueError:
                continue
            edges += [(time, weight) for time in times]
    edges.sort()

    times, codes = [], []
    code = start
    group = []
    for index, (time, weight) in enumerate(edges):
        group.append((time, weight))
        if index + 1 < len(edges) and edges[index + 1][0] - group[0][0] <= spread:
            continue
        moved = [weight for _, weight in group]
        if len(set(moved)) != len(moved):
            raise ValueError(f"a band bit crosses twice in the change at {group[0][0]:.4g} s")
        for weight in moved:
            code ^= 1 << weight
        times.append(group[-1][0])
        codes.append(code)
        group = []
    return start, np.array(times), np.array(codes, dtype=int)


def change_lags(changes, rises, limit):
    """Delay of each change from the last phi0 rise before it.

    A change that comes more than limit after a rise, or before the first
    rise, was not made by a register clocked on phi0 and is an error.
    """
    changes = np.asarray(changes, dtype=float)
    rises = check_values(rises)
    lags = []
    for change in changes:
        before = rises[rises < change]
        if before.size == 0 or change - before[-1] > limit:
            raise ValueError(f"the band change at {change:.4g} s follows no phi0 rise "
                             f"within {limit:.3g} s")
        lags.append(change - before[-1])
    return np.array(lags)


def hold_cycles(changes, rises, t_end):
    """phi0 rises in each hold: before the first change, between changes, to t_end."""
    rises = check_values(rises)
    bounds = np.concatenate(([-np.inf], np.asarray(changes, dtype=float), [t_end]))
    if np.any(np.diff(bounds) <= 0):
        raise ValueError("band changes are not in order before the end of the run")
    return np.array([np.count_nonzero((rises > low) & (rises <= high))
                     for low, high in zip(bounds[:-1], bounds[1:])])


# ============================================================================
# Lost edges
# ============================================================================

def fall_gaps(falls, t_from, t_end, period):
    """Longest interval between falls from t_from on, and the falls missing.

    The interval that spans t_from counts, and so does the one from the last
    fall to t_end. Both results are in periods and count a gap of x periods
    as round(x) - 1 missing falls.
    """
    falls = check_values(falls)
    if t_end <= t_from or falls[-1] > t_end:
        raise ValueError("the record ends before t_from or before its last fall")
    before = falls[falls <= t_from]
    if before.size == 0:
        raise ValueError(f"no fall before {t_from:.4g} s to measure the gap from")
    times = np.concatenate((before[-1:], falls[falls > t_from], [t_end]))
    gaps = np.diff(times) / period
    missing = int(np.sum(np.maximum(np.round(gaps) - 1, 0)))
    return float(gaps.max()), missing


def lost_edges(paths, t_from, period):
    """Edges that left phi0 after t_from less two periods and never reached the last tap."""
    paths = np.asarray(paths, dtype=float)
    if paths.ndim != 2 or paths.shape[0] == 0:
        raise ValueError("no edge paths")
    recent = paths[:, 0] > t_from - 2 * period
    return int(np.count_nonzero(recent & ~np.isfinite(paths[:, -1])))


# ============================================================================
# Corrector controls
# ============================================================================

def excursion(values, before):
    """Largest departure of values from before, with its sign."""
    values = check_values(values)
    change = values - before
    return float(change[np.argmax(np.abs(change))])


def return_cycles(strobes, tolerance, window=5):
    """Cycles until every strobed signal stays within tolerance of its final value.

    strobes holds one array a signal, sampled once a cycle from the cycle
    after the step (cycle 1) to the end. The final value is the mean of the
    last window samples, which must all lie within half the tolerance of
    it, or the signal has not come to rest and the count means nothing. The
    result is the first cycle from which every signal stays within
    tolerance, 0 when none ever left it.
    """
    latest = 0
    for values in strobes:
        values = check_values(values)
        if values.size < 2 * window:
            raise ValueError(f"{values.size} samples cannot show a return")
        final = values[-window:].mean()
        if np.any(np.abs(values[-window:] - final) > tolerance / 2):
            raise ValueError(f"a signal still moves by over {tolerance / 2:.3g} about its "
                             f"final value in its last {window} samples")
        outside = np.flatnonzero(np.abs(values - final) > tolerance)
        latest = max(latest, int(outside[-1]) + 2 if outside.size else 0)
    return latest


# ============================================================================
# Line delay by hold
# ============================================================================

def hold_delays(paths, bounds, holds=None, last=True):
    """Delay and launch of the last (or first) edge wholly inside each of the given holds.

    bounds holds the start of the first hold, every change and the end of
    the last hold, and holds the indices of the holds to measure (all by
    default). The edge is the last (or first) one that left phi0 after the
    hold began and reached the last tap before it ended. A hold without one
    is an error.
    """
    paths = np.asarray(paths, dtype=float)
    bounds = check_values(bounds)
    if np.any(np.diff(bounds) <= 0):
        raise ValueError("hold bounds do not increase")
    if holds is None:
        holds = range(bounds.size - 1)
    launch = paths[:, 0]
    arrive = paths[:, -1]
    delays, launches = [], []
    for hold in holds:
        if not 0 <= hold < bounds.size - 1:
            raise ValueError(f"no hold {hold} among {bounds.size - 1}")
        low, high = bounds[hold], bounds[hold + 1]
        inside = np.flatnonzero((launch > low) & np.isfinite(arrive) & (arrive < high))
        if inside.size == 0:
            raise ValueError(f"no edge crossed the line inside hold {hold}")
        row = inside[-1] if last else inside[0]
        delays.append(arrive[row] - launch[row])
        launches.append(launch[row])
    return np.array(delays), np.array(launches)


def drift(delays, cycles=3):
    """Relative change of the delay over its last cycles, in percent."""
    delays = check_values(delays)
    if delays.size <= cycles:
        raise ValueError(f"{delays.size} delays cannot show a drift over {cycles} cycles")
    return float(100 * (delays[-1] - delays[-1 - cycles]) / delays[-1])


def difference_pct(delay, reference):
    """Delay against its reference in percent of the reference."""
    if not (np.isfinite(delay) and np.isfinite(reference)) or reference <= 0:
        raise ValueError(f"cannot compare {delay:g} with {reference:g}")
    return float(100 * (delay - reference) / reference)
