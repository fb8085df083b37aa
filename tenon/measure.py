# ----------------------------------------------------------------------------
# measure.py             edge, period, duty and delay measurements
# ----------------------------------------------------------------------------
import numpy as np

EDGES = ("rise", "fall")


def check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def check_values(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinite entries")
    return values


# ============================================================================
# Edges
# ============================================================================

def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, linearly interpolated.

    A sample at or above level counts as high, so a waveform that touches
    level and turns back still gives one rise and one fall.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = check_waveform(t, v)

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    if index.size == 0:
        raise ValueError(f"no {edge} crossing of {level:g}")

    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    return t[index] + (level - v[index]) / slope


def periods(t, v, level, edge):
    """Times between successive crossings of level on one edge."""
    times = crossings(t, v, level, edge)
    if times.size < 2:
        raise ValueError(f"one {edge} crossing of {level:g}, no whole period")
    return np.diff(times)


def duty(t, v, level, t_from=None):
    """High time as a percentage of whole cycles, rise to rise, from t_from."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if t_from is not None:
        rises = rises[rises >= t_from]
    if rises.size < 2:
        raise ValueError("fewer than two rise crossings, no whole cycle")

    # rises and falls alternate, so every cycle holds exactly one fall
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    high = falls - rises[:-1]
    return 100 * high.sum() / (rises[-1] - rises[0])


def edge_delay(t, a, b, level, edge_a, edge_b):
    """Delay from each edge of a to the next edge of b (at or after it)."""
    from_edges = crossings(t, a, level, edge_a)
    to_edges = crossings(t, b, level, edge_b)

    following = np.searchsorted(to_edges, from_edges, side="left")
    paired = following < to_edges.size
    if not np.any(paired):
        raise ValueError(f"no {edge_b} edge of b follows a {edge_a} edge of a")
    return to_edges[following[paired]] - from_edges[paired]


def unpaired_cycles(reference, output, t_from, t_end):
    """Reference cycles from t_from whose window holds no output edge, or two.

    Each window is one reference period wide and centred where the output
    edge is due, at the median delay from a reference edge to the output
    edge after it, so any steady delay pairs every edge. Only windows that
    close before t_end count. An empty output misses every cycle.
    """
    reference = check_values(reference)
    output = np.asarray(output, dtype=float).ravel()
    if output.size and not np.all(np.isfinite(output)):
        raise ValueError("output edges hold NaN or infinite entries")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(output) <= 0):
        raise ValueError("edge times do not increase")
    if t_end <= t_from:
        raise ValueError("the window ends before it starts")

    cycles = reference[(reference >= t_from) & (reference < t_end)]
    if cycles.size < 2:
        raise ValueError(f"fewer than two reference edges from {t_from:.4g} s")
    period = float(np.median(np.diff(cycles)))

    # delay to the output edge that each reference edge launches
    following = np.searchsorted(output, cycles, side="left")
    paired = following < output.size
    if not np.any(paired):
        return int(np.count_nonzero(cycles + period <= t_end))
    delay = float(np.median(output[following[paired]] - cycles[paired]))

    opens = cycles + delay - period / 2
    closes = opens + period
    judged = closes <= t_end
    counts = (np.searchsorted(output, closes[judged], side="left")
              - np.searchsorted(output, opens[judged], side="left"))
    return int(np.count_nonzero(counts != 1))


# ============================================================================
# Statistics
# ============================================================================

def peak_to_peak(values):
    values = check_values(values)
    return float(values.max() - values.min())


def worst(values, key=abs):
    """The value of largest key (magnitude by default), with its sign."""
    values = check_values(values)
    return float(max(values, key=key))
