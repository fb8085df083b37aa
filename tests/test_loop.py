# ----------------------------------------------------------------------------
# test_loop.py           lock-run figures on known waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tenon.loop import (locked, output_duty, phase_errors, power_mw, settled,
                        static_phase_error)

VDD    = 1.8
TREF   = 12.5e-9
TOUT   = TREF / 9
START  = 1e-9
EDGE   = 80e-12
STEP   = 23e-12
CYCLES = 12
PS     = 1e-12


def clock(t, rises, falls):
    """Trapezoid through the given mid-level rise and fall times."""
    corners = np.sort(np.concatenate([rises - EDGE / 2, rises + EDGE / 2,
                                      falls - EDGE / 2, falls + EDGE / 2]))
    levels = np.tile([0.0, VDD, VDD, 0.0], rises.size)
    return np.interp(t, corners, levels)


@pytest.fixture
def t():
    return np.arange(0, START + CYCLES * TREF, STEP)


def phases(t, errors):
    """phi0 and a phi9 whose fall k lands errors[k] after phi0's fall k."""
    rises = START + TREF * np.arange(CYCLES)
    falls = rises + TREF / 2
    return clock(t, rises, falls), clock(t, rises + errors, falls + errors)


# ============================================================================
# Phase error
# ============================================================================

@pytest.mark.parametrize("error", [40 * PS, -40 * PS])
def test_constant_phase_error(t, error):
    phi0, phi9 = phases(t, np.full(CYCLES, error))
    errors = phase_errors(t, phi0, phi9, VDD)

    assert errors.size == CYCLES - 1
    assert errors == pytest.approx(np.full(CYCLES - 1, error), abs=0.01 * PS)


def test_decaying_phase_error_skips_first_cycle(t):
    expected = np.concatenate([[3000 * PS], 400 * PS * 0.5 ** np.arange(CYCLES - 1)])
    phi0, phi9 = phases(t, expected)

    assert phase_errors(t, phi0, phi9, VDD) == pytest.approx(expected[1:], abs=0.01 * PS)


def test_phase_error_without_phi9(t):
    phi0, _ = phases(t, np.zeros(CYCLES))
    with pytest.raises(ValueError, match="no fall crossing"):
        phase_errors(t, phi0, np.zeros(t.size), VDD)


def test_phase_error_after_one_cycle():
    t = np.arange(0, START + TREF, STEP)
    rises = np.array([START])
    phi0 = clock(t, rises, rises + TREF / 2)
    with pytest.raises(ValueError, match="after its first cycle"):
        phase_errors(t, phi0, phi0, VDD)


def test_phase_error_mismatched_lengths(t):
    phi0, phi9 = phases(t, np.zeros(CYCLES))
    with pytest.raises(ValueError, match="differ in shape"):
        phase_errors(t, phi0, phi9[:-3], VDD)


# ============================================================================
# Settling and lock
# ============================================================================

def test_static_phase_error():
    errors = np.array([200, 100, 42, 38, 40]) * PS

    assert static_phase_error(errors, 3) == pytest.approx(40 * PS)
    assert static_phase_error(errors, 5) == pytest.approx(84 * PS)
    assert static_phase_error(-errors, 3) == pytest.approx(-40 * PS)


@pytest.mark.parametrize("last", [0, 6])
def test_static_phase_error_needs_enough_errors(last):
    with pytest.raises(ValueError, match="cannot average"):
        static_phase_error(np.array([200, 100, 42, 38, 40]) * PS, last)


@pytest.mark.parametrize("errors, window, answer", [
    ([100, 41, 39, 40], 3, True),
    ([100, 41, 39, 40], 4, False),
    ([40, 44, 36],      3, False),
    ([36, 44, 40],      3, False),
    ([40, 36, 44],      3, False),
])
def test_settled(errors, window, answer):
    assert settled(np.array(errors) * PS, window, 2 * PS) is answer


def test_settled_needs_enough_errors():
    with pytest.raises(ValueError, match="window"):
        settled([40 * PS, 41 * PS], 3, 2 * PS)
    with pytest.raises(ValueError, match="NaN"):
        settled([40 * PS, np.nan, 41 * PS], 3, 2 * PS)


def lock_wave(t, rise, fall=None):
    rises = np.array([rise])
    falls = np.array([fall if fall is not None else 2 * t[-1]])
    return clock(t, rises, falls)


def test_locked(t):
    lock = lock_wave(t, 40e-9)

    assert locked(lock, t, 50e-9, VDD) is True
    assert locked(lock, t, 30e-9, VDD) is False
    assert locked(lock_wave(t, 40e-9, 120e-9), t, 50e-9, VDD) is False


def test_locked_threshold(t):
    high = np.ones(t.size)

    assert locked(0.55 * VDD * high, t, 50e-9, VDD) is True
    assert locked(0.45 * VDD * high, t, 50e-9, VDD) is False


def test_locked_missing_input(t):
    with pytest.raises(ValueError, match="before t_settle"):
        locked(lock_wave(t, 40e-9), t, 2 * t[-1], VDD)
    with pytest.raises(ValueError, match="differ in shape"):
        locked(lock_wave(t, 40e-9)[:-1], t, 50e-9, VDD)


# ============================================================================
# Output duty and power
# ============================================================================

@pytest.mark.parametrize("share", [0.48, 0.52])
def test_output_duty(t, share):
    rises = START + TOUT * np.arange(9 * CYCLES)
    clk = clock(t, rises, rises + share * TOUT)

    assert output_duty(t, clk, VDD, t_from=TREF) == pytest.approx(100 * share, abs=0.1)


def test_output_duty_from_time(t):
    rises = START + TOUT * np.arange(9 * CYCLES)
    falls = rises + np.where(rises < START + 4 * TREF, 0.3, 0.48) * TOUT
    clk = clock(t, rises, falls)

    assert output_duty(t, clk, VDD, t_from=START + 5 * TREF) == pytest.approx(48.0, abs=0.1)


@pytest.mark.parametrize("sign", [-1, 1])
def test_power(t, sign):
    # a large ripple catches an average over a part cycle or of the magnitude
    current = sign * (5e-3 + 8e-3 * np.sin(2 * np.pi * t / TREF))

    assert power_mw(t, current, VDD, 1.3 * TREF, TREF) == pytest.approx(9.0, abs=0.01)


def test_power_needs_whole_period(t):
    current = np.full(t.size, -5e-3)
    with pytest.raises(ValueError, match="no whole period"):
        power_mw(t, current, VDD, t[-1] - 0.5 * TREF, TREF)
    with pytest.raises(ValueError, match="no whole period"):
        power_mw(t, current, VDD, -TREF, TREF)
    current[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        power_mw(t, current, VDD, TREF, TREF)
