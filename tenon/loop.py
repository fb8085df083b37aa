# ----------------------------------------------------------------------------
# loop.py                figures of the whole-loop lock run
# ----------------------------------------------------------------------------
import numpy as np

from tenon.measure import check_values, check_waveform, crossings, duty
from tenon.tracking import values_at


def edge_paths(t, phases, vdd):
    """Fall time of each phi0 edge at every tap, one row a cycle, and each row's period.

    Column k is the first fall of phases[k] after the fall in column k - 1, so
    a row follows one edge down the line whatever the line's length. The
    period of a row is the time to the next phi0 fall. The first phi0 fall is
    skipped. A stage delay is always under half a period, so a step from one
    tap to the next that takes longer means the edge was lost (the tap has
    stopped toggling), and the row is NaN from that tap on. Rows whose edge
    is still in the line when the run ends are dropped.
    """
    if len(phases) < 2:
        raise ValueError(f"an edge path needs at least two taps, not {len(phases)}")
    t = np.asarray(t, dtype=float)
    falls = [crossings(t, phase, vdd / 2, "fall") for phase in phases]

    launch = falls[0][1:]
    if launch.size < 2:
        raise ValueError("phi0 has fewer than two falls after its first cycle")
    period = np.diff(launch)
    launch = launch[:-1]

    paths = np.full((launch.size, len(phases)), np.nan)
    in_flight = np.zeros(launch.size, dtype=bool)
    for row, start in enumerate(launch):
        edge = start
        paths[row, 0] = edge
        for tap in range(1, len(phases)):
            following = np.searchsorted(falls[tap], edge, side="right")
            if following == falls[tap].size:
                in_flight[row] = edge + period[row] / 2 > t[-1]
                break
            step = falls[tap][following] - edge
            if step >= period[row] / 2:
                break
            edge += step
            paths[row, tap] = edge

    keep = ~in_flight
    if not np.any(keep):
        raise ValueError("no edge reached the last tap before the run ended")
    return paths[keep], period[keep]


def line_delays(t, phases, vdd):
    """Delay from phi0 to the last tap of every cycle in periods, NaN where the edge was lost."""
    paths, period = edge_paths(t, phases, vdd)
    return (paths[:, -1] - paths[:, 0]) / period


def phase_errors(t, phases, vdd):
    """Line delay less the measured reference period of every cycle, NaN where the edge was lost.

    Positive when the line is longer than one reference period. A line locked
    to two periods reads one period of error, never a small one.
    """
    paths, period = edge_paths(t, phases, vdd)
    return paths[:, -1] - paths[:, 0] - period


def live_tap_delays(t, phases, vdd):
    """Line delay of every cycle, estimated from the deepest tap that never lost an edge.

    Returns the tap, the phi0 fall that launched each cycle's edge, and the
    delay from phi0 to that tap scaled to the whole line (times 9 / tap for
    ten phases), in seconds. The scaling assumes equal stage delays, so this
    is an estimate for a line whose late taps have stopped toggling.
    """
    last = len(phases) - 1
    for tap in range(last, 0, -1):
        try:
            paths, _ = edge_paths(t, phases[:tap + 1], vdd)
        except ValueError as error:
            if "no fall crossing" in str(error):
                continue
            raise
        if np.all(np.isfinite(paths[:, -1])):
            return tap, paths[:, 0], (paths[:, -1] - paths[:, 0]) * last / tap
    raise ValueError("no tap after phi0 followed every edge")


def static_phase_error(errors, last):
    """Mean of the last errors."""
    errors = check_values(errors)
    if not 1 <= last <= errors.size:
        raise ValueError(f"cannot average the last {last} of {errors.size} errors")
    return float(errors[-last:].mean())


def settled(errors, window, tolerance):
    """True when the last window errors all lie within tolerance of their mean."""
    errors = check_values(errors)
    if not 1 <= window <= errors.size:
        raise ValueError(f"a window of {window} needs more than {errors.size} errors")
    recent = errors[-window:]
    return bool(np.all(np.abs(recent - recent.mean()) <= tolerance))


def quiet(t, signals, vdd, t_from):
    """True when no signal is above vdd/2 from t_from to the end of the run."""
    if not signals:
        raise ValueError("no signals to check")
    for signal in signals:
        t_checked, signal = check_waveform(t, signal)
        if t_from > t_checked[-1]:
            raise ValueError(f"the run ends at {t_checked[-1]:g} s, before {t_from:g} s")
        if np.any(signal[t_checked >= t_from] > vdd / 2):
            return False
    return True


def locked(errors, window, spread, limit, is_quiet):
    """True when the line holds one period over the last window cycles.

    Every error must lie within limit of one period and within spread of the
    window's mean, and is_quiet must hold (no flag, vctl inside the monitor's
    window). A lost edge among the last window cycles is never locked.
    """
    errors = np.asarray(errors, dtype=float).ravel()
    if not 1 <= window <= errors.size:
        raise ValueError(f"a window of {window} needs more than {errors.size} errors")
    if np.any(np.isinf(errors)):
        raise ValueError("errors hold infinite entries")
    recent = errors[-window:]
    if np.any(np.isnan(recent)):
        return False
    return bool(is_quiet and np.all(np.abs(recent) <= limit)
                and settled(recent, window, spread))


def toggle_delays(t, clock, q, vdd, window):
    """Delay from each clock fall to the toggle of q that it caused, and the misses.

    Every interval from one clock fall to the next (the last one runs to the
    end of the record) must hold exactly one edge of q, within window of the
    fall. An interval that holds none, more than one, or a late edge counts
    as a miss, and so does an edge of q before the first fall.
    """
    falls = crossings(t, clock, vdd / 2, "fall")
    t, q = check_waveform(t, q)

    # every crossing of q, either way
    level = vdd / 2
    high = q >= level
    index = np.flatnonzero(high[:-1] != high[1:])
    slope = (q[index + 1] - q[index]) / (t[index + 1] - t[index])
    edges = t[index] + (level - q[index]) / slope

    bounds = np.append(falls, np.inf)
    delays = []
    misses = int(np.count_nonzero(edges < falls[0]))
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = edges[(edges >= start) & (edges < end)]
        if inside.size == 1 and inside[0] - start <= window:
            delays.append(inside[0] - start)
        else:
            misses += 1
    return np.array(delays), misses


def output_duty(t, clk, vdd, t_from):
    return duty(t, clk, vdd / 2, t_from)


def mean_over_periods(t, signal, t_from, period):
    """Time average of signal over the whole periods after t_from."""
    t, signal = check_waveform(t, signal)
    cycles = np.floor((t[-1] - t_from) / period)
    if t_from < t[0] or cycles < 1:
        raise ValueError(f"no whole period of {period:g} s between {t_from:g} s "
                         f"and the end of the run")

    t_to = t_from + cycles * period
    inside = (t > t_from) & (t < t_to)
    span = np.concatenate(([t_from], t[inside], [t_to]))
    return float(np.trapezoid(np.interp(span, t, signal), span) / (t_to - t_from))


def power_mw(t, i_supply, vdd, t_from, period):
    """Supply power in mW over the whole reference periods after t_from.

    ngspice gives a supply's current as negative while it delivers power, so
    the magnitude of the mean is taken, whichever way the current was probed.
    """
    return 1e3 * vdd * abs(mean_over_periods(t, i_supply, t_from, period))


# ============================================================================
# Acquisition from reset
# ============================================================================

def first_assertion(t, signal, vdd):
    """Time at which signal first reaches vdd/2 (the first sample if it starts high), or None."""
    t, signal = check_waveform(t, signal)
    if signal[0] >= vdd / 2:
        return float(t[0])
    try:
        return float(crossings(t, signal, vdd / 2, "rise")[0])
    except ValueError:
        return None


def band_codes(t, bits, times, vdd):
    """Band code at each of the given times, from its bits listed LSB first."""
    if not bits:
        raise ValueError("no band bits")
    codes = np.zeros(np.size(times), dtype=int)
    for weight, bit in enumerate(bits):
        codes += (values_at(t, bit, times) > vdd / 2).astype(int) << weight
    return codes


def search_steps(codes, preset, steps, step_cycles):
    """First and last cycle and band code of each step of the first band search.

    codes and preset hold one sample a cycle. The search is taken as the
    steps x step_cycles cycles before the first release of the preset (high
    to low), and it must start with a band change and hold one band in each
    step, or there was no such search.
    """
    codes = np.asarray(codes).ravel()
    preset = np.asarray(preset, dtype=bool).ravel()
    if codes.size != preset.size:
        raise ValueError(f"{codes.size} band codes and {preset.size} preset samples")
    released = np.flatnonzero(preset[:-1] & ~preset[1:])
    if released.size == 0:
        raise ValueError("the preset is never released")
    release = int(released[0]) + 1

    start = release - steps * step_cycles
    if start < 1:
        raise ValueError(f"the preset is released at cycle {release}, before a whole search")
    if codes[start] == codes[start - 1]:
        raise ValueError(f"the band does not change at cycle {start}, where the search "
                         f"must start")

    found = []
    for first in range(start, release, step_cycles):
        held = codes[first:first + step_cycles]
        if np.any(held != held[0]):
            raise ValueError(f"the band changes inside the step from cycle {first}")
        found.append((first, first + step_cycles - 1, int(held[0])))
    return found


def first_change(t, signals, vdd, t_from):
    """First time after t_from at which any signal crosses vdd/2 either way, or None."""
    if not signals:
        raise ValueError("no signals to watch")
    first = None
    for signal in signals:
        t_checked, signal = check_waveform(t, signal)
        high = signal >= vdd / 2
        index = np.flatnonzero(high[:-1] != high[1:])
        slope = (signal[index + 1] - signal[index]) / (t_checked[index + 1] - t_checked[index])
        times = t_checked[index] + (vdd / 2 - signal[index]) / slope
        later = times[times > t_from]
        if later.size and (first is None or later[0] < first):
            first = float(later[0])
    return first


def comparison_ends(paths, periods):
    """Time at which each row of edge_paths is decided.

    A whole row is decided when its edge reaches the last tap. A lost edge
    is decided half a period after the last tap it reached, where
    edge_paths stops waiting for the next tap.
    """
    paths = np.asarray(paths, dtype=float)
    periods = np.asarray(periods, dtype=float).ravel()
    if paths.ndim != 2 or paths.shape[0] != periods.size:
        raise ValueError(f"paths of shape {paths.shape} and {periods.size} periods")
    if not np.all(np.isfinite(paths[:, 0])):
        raise ValueError("a row has no launch time")
    reached = np.isfinite(paths).sum(axis=1) - 1
    deepest = paths[np.arange(paths.shape[0]), reached]
    return np.where(np.isfinite(paths[:, -1]), paths[:, -1], deepest + periods / 2)


def lock_start(errors, window, spread, limit, quiet_from):
    """First cycle from which every window of errors to the end passes locked(), or None.

    quiet_from holds, for each cycle, whether every flag stays low from that
    cycle to the end of the run.
    """
    errors = np.asarray(errors, dtype=float).ravel()
    quiet_from = np.asarray(quiet_from, dtype=bool).ravel()
    if quiet_from.size != errors.size:
        raise ValueError(f"{errors.size} errors and {quiet_from.size} flag samples")
    if not 1 <= window <= errors.size:
        raise ValueError(f"a window of {window} needs more than {errors.size} errors")

    first = None
    for row in range(errors.size - window, -1, -1):
        if not locked(errors[row:row + window], window, spread, limit, quiet_from[row]):
            break
        first = row
    return first
