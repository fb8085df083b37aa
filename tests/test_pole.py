# ----------------------------------------------------------------------------
# test_pole.py           pump pulse response figures on known sequences
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tenon.pole import bandwidth, cycle_values, fit_lag, lag_model, loop_errors, odd_response

TREF = 12.5e-9
PS   = 1e-12


# ============================================================================
# Cycle selection
# ============================================================================

def test_cycles_start_at_the_edge_in_flight():
    launch = 3e-9 + TREF * np.arange(10)
    values = np.arange(10.0)

    picked = cycle_values(launch, values, 3e-9 + 4 * TREF + 0.1e-9, TREF, 5)
    assert picked == pytest.approx([4, 5, 6, 7, 8])


def test_too_few_cycles_after_the_pulse_fail():
    launch = TREF * np.arange(6)
    with pytest.raises(ValueError, match="cycles follow"):
        cycle_values(launch, np.zeros(6), 3 * TREF, TREF, 4)


def test_no_edge_near_the_pulse_fails():
    launch = TREF * np.arange(6)
    with pytest.raises(ValueError, match="quarter period"):
        cycle_values(launch, np.zeros(6), 2.5 * TREF, TREF, 2)


def test_lost_edge_after_the_pulse_fails():
    launch = TREF * np.arange(6)
    values = np.array([0, 1, 2, np.nan, 4, 5.0])
    with pytest.raises(ValueError, match="lost"):
        cycle_values(launch, values, TREF, TREF, 4)


def test_garbled_launch_times_fail():
    with pytest.raises(ValueError):
        cycle_values([0, 2 * TREF, TREF], np.zeros(3), 0, TREF, 2)
    with pytest.raises(ValueError):
        cycle_values(TREF * np.arange(4), np.zeros(3), 0, TREF, 2)


# ============================================================================
# Odd part of the response
# ============================================================================

def test_odd_part_removes_common_drift_and_keeps_sign():
    drift = 2 * PS * np.arange(8)
    step = -60 * PS * np.ones(8)
    up = drift + step
    down = drift - step

    assert odd_response(up, down) == pytest.approx(step)
    assert odd_response(down, up) == pytest.approx(-step)


def test_odd_part_of_unequal_runs_fails():
    with pytest.raises(ValueError):
        odd_response(np.zeros(5), np.zeros(6))
    with pytest.raises(ValueError):
        odd_response(np.array([0, np.nan]), np.zeros(2))


# ============================================================================
# Lag fit
# ============================================================================

@pytest.mark.parametrize("settled, share, relaxation",
                         [(-90 * PS, 0.45, 0.5), (40 * PS, 0.8, 0.2), (-150 * PS, 1.3, 0.35)])
def test_lag_fit_recovers_known_parameters(settled, share, relaxation):
    response = lag_model(settled, share, relaxation, 14)

    fitted, fitted_share, fitted_relaxation, rms = fit_lag(response)
    assert fitted == pytest.approx(settled, rel=1e-3)
    assert fitted_share == pytest.approx(share, abs=1e-3)
    assert fitted_relaxation == pytest.approx(relaxation, abs=1e-3)
    assert rms < 1e-3 * abs(settled)


def test_lag_fit_tells_a_slow_lag_from_a_fast_one():
    slow = fit_lag(lag_model(-100 * PS, 0.4, 0.7, 16))
    fast = fit_lag(lag_model(-100 * PS, 0.4, 0.1, 16))
    assert slow[2] > 0.6 > 0.2 > fast[2]


def test_lag_fit_of_too_short_or_garbled_response_fails():
    with pytest.raises(ValueError):
        fit_lag(np.ones(3))
    with pytest.raises(ValueError):
        fit_lag(np.array([1, 2, np.nan, 4, 5.0]))


# ============================================================================
# Sampled loop with the lag
# ============================================================================

def test_loop_without_lag_is_first_order():
    errors = loop_errors(1000 * PS, 0.3, 1.0, 0.5, 6)
    assert errors == pytest.approx(1000 * PS * 0.7 ** np.arange(6))


def test_loop_with_lag_undershoots():
    errors = loop_errors(1000 * PS, 0.6, 0.4, 0.5, 20)
    assert errors[1] == pytest.approx(1000 * PS * (1 - 0.6 * 0.4))
    assert errors.min() < 0
    assert abs(errors[-1]) < 0.05 * 1000 * PS


def test_loop_step_matches_the_lag_model():
    # one pump step of -gain e0 and no further pumping gives the pulse response
    gain, share, relaxation = 0.3, 0.45, 0.5
    errors = loop_errors(1.0, gain, share, relaxation, 2)
    assert errors[1] - 1.0 == pytest.approx(lag_model(-gain, share, relaxation, 1)[0])


def test_loop_needs_a_cycle():
    with pytest.raises(ValueError):
        loop_errors(1.0, 0.3, 1.0, 0.0, 0)


# ============================================================================
# Bandwidth
# ============================================================================

@pytest.mark.parametrize("gain, megahertz", [(0.111, 1.5), (0.456, 8.0), (0.55, 10.8)])
def test_bandwidth_without_lag_is_the_first_order_loop(gain, megahertz):
    assert bandwidth(gain, 1.0, 0.0, TREF) / 1e6 == pytest.approx(megahertz, abs=0.05)


def test_lag_widens_the_bandwidth():
    plain = bandwidth(0.3, 1.0, 0.0, TREF)
    lagged = bandwidth(0.3, 0.25, 0.15, TREF)
    assert lagged > 1.3 * plain


def test_bandwidth_at_a_longer_period_scales():
    assert bandwidth(0.3, 0.25, 0.15, 2 * TREF) == pytest.approx(
        bandwidth(0.3, 0.25, 0.15, TREF) / 2, rel=1e-4)


def test_bandwidth_outside_the_stable_range_fails():
    with pytest.raises(ValueError):
        bandwidth(0.0, 1.0, 0.0, TREF)
    with pytest.raises(ValueError):
        bandwidth(0.3, 0.5, 1.0, TREF)
