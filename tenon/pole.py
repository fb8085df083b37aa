# ----------------------------------------------------------------------------
# pole.py                line delay response to one pump pulse
# ----------------------------------------------------------------------------
import numpy as np

from tenon.measure import check_values


def cycle_values(launch, values, t_pulse, period, count):
    """Values of the count cycles whose edges leave tap 0 from t_pulse on.

    The first cycle is the one launched within a quarter period of t_pulse,
    which is the edge in flight while the pump acts.
    """
    launch = check_values(launch)
    values = np.asarray(values, dtype=float).ravel()
    if values.shape != launch.shape:
        raise ValueError(f"{launch.size} launch times against {values.size} values")
    if np.any(np.diff(launch) <= 0):
        raise ValueError("launch times do not increase")
    first = np.flatnonzero(np.abs(launch - t_pulse) < period / 4)
    if first.size != 1:
        raise ValueError(f"no single edge leaves phi0 within a quarter period of {t_pulse:g} s")
    start = int(first[0])
    if start + count > launch.size:
        raise ValueError(f"only {launch.size - start} cycles follow the pulse, not {count}")
    picked = values[start:start + count]
    if not np.all(np.isfinite(picked)):
        raise ValueError("an edge was lost after the pulse")
    return picked


def odd_response(up, down):
    """Half the difference of the up and dn responses, cycle by cycle.

    The pump's own drift and offset are common to both runs and cancel.
    """
    up = check_values(up)
    down = check_values(down)
    if up.shape != down.shape:
        raise ValueError(f"{up.size} up cycles against {down.size} dn cycles")
    return (up - down) / 2


def lag_model(settled, share, relaxation, count):
    """Response of a delay that takes share of a step at once and the rest by relaxation a cycle."""
    cycles = np.arange(count)
    return settled * (1 - (1 - share) * relaxation ** cycles)


def fit_lag(response):
    """Settled value, share seen at once and relaxation a cycle of a step response.

    The fit is least squares over every cycle. For each relaxation the
    settled value and the lagging part are linear, so only the relaxation is
    searched. Returns settled, share, relaxation and the rms residual.
    """
    response = check_values(response)
    if response.size < 4:
        raise ValueError(f"a lag fit needs at least four cycles, not {response.size}")
    cycles = np.arange(response.size)

    def solve(relaxation):
        basis = np.column_stack([np.ones(response.size), relaxation ** cycles])
        coefficients, *_ = np.linalg.lstsq(basis, response, rcond=None)
        residual = response - basis @ coefficients
        return coefficients, float(np.sqrt(np.mean(residual ** 2)))

    # coarse grid, then golden-section search around its best point
    grid = np.linspace(0.0, 0.99, 100)
    best = int(np.argmin([solve(r)[1] for r in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    while high - low > 1e-6:
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if solve(left)[1] < solve(right)[1]:
            high = right
        else:
            low = left
    relaxation = float((low + high) / 2)
    (settled, lagging), rms = solve(relaxation)
    if settled == 0:
        raise ValueError("the response settles at zero")
    share = 1 + lagging / settled
    return float(settled), float(share), relaxation, rms


def loop_errors(first_error, gain, share, relaxation, count):
    """Phase errors of the sampled loop with the lag, from one initial error.

    The pump moves the settled delay by gain times each error; the next edge
    sees share of that move at once and the rest relaxes by relaxation a
    cycle. With share = 1 this is e[k+1] = (1 - gain) e[k].
    """
    if count < 1:
        raise ValueError("at least one cycle is needed")
    errors = np.empty(count)
    errors[0] = first_error
    settled = first_error
    lagging = 0.0
    for k in range(count - 1):
        step = -gain * errors[k]
        settled += step
        lagging = relaxation * lagging + (1 - share) * step
        errors[k + 1] = settled - lagging
    return errors


def closed_loop(gain, share, relaxation, tref, frequency):
    """Closed-loop response of the sampled loop with the lag at the given frequencies.

    The line's response to a pump step is (share z + 1 - share - relaxation) /
    (z - relaxation) a cycle late, so the loop is
    g (share z + 1 - share - relaxation) / ((z - 1)(z - relaxation) + g (...)),
    which is g / (z - 1 + g) for share = 1 and relaxation = 0.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * tref)
    lagged = gain * (share * z + 1 - share - relaxation)
    return lagged / ((z - 1) * (z - relaxation) + lagged)


def bandwidth(gain, share, relaxation, tref):
    """-3 dB frequency of the closed loop with the lag, in Hz."""
    if not 0 < gain < 2:
        raise ValueError(f"loop gain {gain} outside the stable range")
    if not 0 <= relaxation < 1:
        raise ValueError(f"relaxation {relaxation} outside 0 to 1")
    low, high = 1e-6 / tref, 0.5 / tref
    grid = np.linspace(low, high, 4000)
    below = np.flatnonzero(np.abs(closed_loop(gain, share, relaxation, tref, grid)) < 2 ** -0.5)
    if below.size == 0:
        raise ValueError("the loop does not fall 3 dB below half the reference frequency")
    low, high = grid[max(below[0] - 1, 0)], grid[below[0]]
    for _ in range(60):
        middle = (low + high) / 2
        if abs(closed_loop(gain, share, relaxation, tref, middle)) < 2 ** -0.5:
            high = middle
        else:
            low = middle
    return float((low + high) / 2)
