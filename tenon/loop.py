# ----------------------------------------------------------------------------
# loop.py                figures of the whole-loop lock run
# ----------------------------------------------------------------------------
import numpy as np

from tenon.measure import check_values, check_waveform, crossings, duty


def phase_errors(t, phi0, phi9, vdd):
    """Time of the nearest phi9 fall minus each phi0 fall, first cycle skipped.

    Positive when phi9 falls late, that is when the line is longer than one
    reference period.
    """
    reference = crossings(t, phi0, vdd / 2, "fall")[1:]
    feedback = crossings(t, phi9, vdd / 2, "fall")
    if reference.size == 0:
        raise ValueError("phi0 has no fall after its first cycle")

    nearest = np.abs(feedback[None, :] - reference[:, None]).argmin(axis=1)
    return feedback[nearest] - reference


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


def locked(lock_signal, t, t_settle, vdd):
    """True when lock stays above vdd/2 from t_settle to the end of the run."""
    t, lock_signal = check_waveform(t, lock_signal)
    if t_settle > t[-1]:
        raise ValueError(f"the run ends at {t[-1]:g} s, before t_settle {t_settle:g} s")
    return bool(np.all(lock_signal[t >= t_settle] > vdd / 2))


def output_duty(t, clk, vdd, t_from):
    return duty(t, clk, vdd / 2, t_from)


def power_mw(t, i_supply, vdd, t_from, period):
    """Supply power in mW over the whole reference periods after t_from.

    ngspice gives a supply's current as negative while it delivers power, so
    the magnitude of the mean is taken, whichever way the current was probed.
    """
    t, i_supply = check_waveform(t, i_supply)
    cycles = np.floor((t[-1] - t_from) / period)
    if t_from < t[0] or cycles < 1:
        raise ValueError(f"no whole period of {period:g} s between {t_from:g} s "
                         f"and the end of the run")

    t_to = t_from + cycles * period
    inside = (t > t_from) & (t < t_to)
    span = np.concatenate(([t_from], t[inside], [t_to]))
    current = np.interp(span, t, i_supply)
    mean = np.trapezoid(current, span) / (t_to - t_from)
    return 1e3 * vdd * abs(mean)
