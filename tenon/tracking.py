# ----------------------------------------------------------------------------
# tracking.py            settled phase error of a run started near lock
# ----------------------------------------------------------------------------
import numpy as np

from tenon.measure import check_values, check_waveform


def settled_error(errors, last):
    """Mean of the last errors, and its drift from the mean of the same number before them.

    A drift that is small against the mean shows that the run was long
    enough for the loop to settle. A lost edge (NaN) anywhere in the two
    windows fails, so a dead line never reads as settled.
    """
    errors = np.asarray(errors, dtype=float).ravel()
    if last < 1 or 2 * last > errors.size:
        raise ValueError(f"two windows of {last} errors need more than {errors.size}")
    recent = check_values(errors[-last:])
    before = check_values(errors[-2 * last:-last])
    mean = float(recent.mean())
    return mean, mean - float(before.mean())


def values_at(t, signal, times):
    """Signal at each of the given times, linearly interpolated."""
    t, signal = check_waveform(t, signal)
    times = check_values(times)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"times from {times.min():g} to {times.max():g} s lie outside "
                         f"the record, {t[0]:g} to {t[-1]:g} s")
    return np.interp(times, t, signal)


def geometric_limit(errors, last, ratio_max=0.95):
    """Value that the last errors approach, taken as a geometric decay, and its ratio.

    The ratio a cycle is the least-squares fit of each step between
    successive errors to the step before it. A ratio outside -1 to ratio_max
    leaves the limit undefined (the errors grow, or decay too slowly to
    extrapolate), and that fails, as does a lost edge.
    """
    errors = np.asarray(errors, dtype=float).ravel()
    if last < 4 or last > errors.size:
        raise ValueError(f"a fit over {last} of {errors.size} errors needs at least 4")
    steps = np.diff(check_values(errors[-last:]))
    scale = float(np.sum(steps[:-1] ** 2))
    if scale == 0:
        return float(errors[-1]), 0.0
    ratio = float(np.sum(steps[1:] * steps[:-1]) / scale)
    if not -1 < ratio < ratio_max:
        raise ValueError(f"the errors are not a geometric decay (ratio {ratio:.2f} a cycle)")
    return float(errors[-1] + steps[-1] * ratio / (1 - ratio)), ratio
