# ----------------------------------------------------------------------------
# test_edges.py          output periods on known phases and outputs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tenon.edges import (cycle_duties, cycles, labelled_rises, output_periods,
                         period_jitter, wrap_offset)

VDD    = 1.8
TREF   = 12.5e-9
START  = 1e-9
EDGE   = 60e-12
STEP   = 5e-12
CYCLES = 4
COMB   = 250e-12
PS     = 1e-12


def clock(t, rises, falls):
    """Trapezoid through the given mid-level rise and fall times."""
    corners = np.sort(np.concatenate([rises - EDGE / 2, rises + EDGE / 2,
                                      falls - EDGE / 2, falls + EDGE / 2]))
    levels = np.tile([0.0, VDD, VDD, 0.0], rises.size)
    return np.interp(t, corners, levels)


@pytest.fixture
def t():
    return np.arange(0, START + (CYCLES + 0.5) * TREF, STEP)


def line(t, rise_at, fall_at):
    """phi0 to phi9 and the combined output.

    Tap k rises rise_at[k] and falls fall_at[k] after the reference edge of
    each cycle. Pulse k of the output runs from phi_k rising to phi_(k-4)
    falling, both through the combiner's delay.
    """
    reference = START + TREF * np.arange(CYCLES)
    phases = [clock(t, reference + rise_at[k], reference + fall_at[k]) for k in range(10)]

    rises, falls = [], []
    for k in range(1, 10):
        rises.append(reference + rise_at[k] + COMB)
        falls.append(reference + fall_at[(k - 5) % 9 + 1] + COMB
                     - (TREF if k <= 4 else 0))
    rises = np.concatenate(rises)
    falls = np.concatenate(falls)
    order = np.argsort(rises)
    return phases, clock(t, rises[order], np.sort(falls))


def uniform(delay, skew=0.0):
    """Taps delay / 9 apart on falling edges, rises skew later per stage."""
    taps = np.arange(10)
    fall_at = TREF / 2 + taps * delay / 9
    rise_at = taps * (delay / 9 + skew)
    return rise_at, fall_at


# ============================================================================
# Labels and cycles
# ============================================================================

def test_rises_take_their_phase_label(t):
    phases, out = line(t, *uniform(TREF))
    edges, labels = labelled_rises(t, out, phases[1:], VDD)
    assert labels[:9].tolist() == list(range(1, 10))
    assert edges[0] == pytest.approx(START + TREF / 9 + COMB, abs=0.01 * PS)
    assert len(cycles(labels)) == CYCLES - 1


def test_rise_that_follows_no_phase_fails(t):
    phases, out = line(t, *uniform(TREF))
    stopped = t > START + 2.5 * TREF
    phases = [np.where(stopped, 0.0, phase) for phase in phases]
    with pytest.raises(ValueError, match="follows no phase"):
        labelled_rises(t, out, phases[1:], VDD)


def test_stray_output_pulse_fails(t):
    phases, out = line(t, *uniform(TREF))
    stray = (t > START + 2.3 * TREF) & (t < START + 2.3 * TREF + 200 * PS)
    out = np.where(stray, VDD, out)
    with pytest.raises(ValueError, match="out of order"):
        output_periods(t, out, phases, VDD)


def test_missing_output_pulse_fails(t):
    phases, out = line(t, *uniform(TREF))
    gone = (t > START + 2.3 * TREF) & (t < START + 2.3 * TREF + TREF / 9)
    out = np.where(gone, 0.0, out)
    with pytest.raises(ValueError, match="out of order"):
        output_periods(t, out, phases, VDD)


def test_missing_phase_fails(t):
    phases, out = line(t, *uniform(TREF))
    with pytest.raises(ValueError, match="phi1 to phi9"):
        labelled_rises(t, out, phases[1:9], VDD)
    with pytest.raises(ValueError, match="phi0 to phi9"):
        output_periods(t, out, phases[:9], VDD)


def test_flat_phase_fails(t):
    phases, out = line(t, *uniform(TREF))
    phases[4] = np.zeros_like(t)
    with pytest.raises(ValueError, match="no rise crossing"):
        labelled_rises(t, out, phases[1:], VDD)


def test_pulses_out_of_order_give_no_cycle(t):
    rise_at, fall_at = uniform(TREF)
    rise_at[[4, 5]] = rise_at[[5, 4]]
    phases, out = line(t, rise_at, fall_at)
    with pytest.raises(ValueError, match="out of order"):
        output_periods(t, out, phases, VDD)


# ============================================================================
# Offset and periods
# ============================================================================

def test_locked_line_has_equal_periods(t):
    phases, out = line(t, *uniform(TREF))
    corrected, raw, offset = output_periods(t, out, phases, VDD)
    assert offset == pytest.approx(0, abs=0.01 * PS)
    assert raw == pytest.approx(np.full(9, TREF / 9), abs=0.01 * PS)
    assert period_jitter(corrected) == pytest.approx(0, abs=0.02 * PS)


@pytest.mark.parametrize("error", [80 * PS, -50 * PS])
def test_offset_is_taken_out_of_the_wrap(t, error):
    phases, out = line(t, *uniform(TREF + error))
    assert wrap_offset(t, phases, VDD, START) == pytest.approx(error, abs=0.01 * PS)

    corrected, raw, offset = output_periods(t, out, phases, VDD)
    assert offset == pytest.approx(error, abs=0.01 * PS)
    assert raw[:8] == pytest.approx(np.full(8, (TREF + error) / 9), abs=0.01 * PS)
    assert raw[8] == pytest.approx(TREF / 9 - 8 * error / 9, abs=0.01 * PS)
    assert period_jitter(raw) == pytest.approx(abs(error), abs=0.02 * PS)
    assert period_jitter(corrected) == pytest.approx(0, abs=0.02 * PS)


@pytest.mark.parametrize("slow", [30 * PS, -20 * PS])
def test_slow_first_stage_lengthens_the_wrap(t, slow):
    delay = (TREF - slow) / 9
    taps = np.arange(10)
    shift = np.where(taps >= 1, slow, 0.0)
    phases, out = line(t, taps * delay + shift, TREF / 2 + taps * delay + shift)

    corrected, _, offset = output_periods(t, out, phases, VDD)
    assert offset == pytest.approx(0, abs=0.01 * PS)
    assert corrected[:8] == pytest.approx(np.full(8, delay), abs=0.01 * PS)
    assert corrected[8] == pytest.approx(delay + slow, abs=0.01 * PS)
    assert period_jitter(corrected) == pytest.approx(abs(slow), abs=0.02 * PS)


@pytest.mark.parametrize("skew", [3 * PS, -2 * PS])
def test_duty_drift_moves_the_rises_only(t, skew):
    phases, out = line(t, *uniform(TREF, skew))
    corrected, _, offset = output_periods(t, out, phases, VDD)
    assert offset == pytest.approx(0, abs=0.01 * PS)
    assert corrected[:8] == pytest.approx(np.full(8, TREF / 9 + skew), abs=0.01 * PS)
    assert corrected[8] == pytest.approx(TREF / 9 - 8 * skew, abs=0.01 * PS)
    assert period_jitter(corrected) == pytest.approx(9 * abs(skew), abs=0.02 * PS)


def test_last_whole_cycle_is_measured(t):
    rise_at, fall_at = uniform(TREF)
    phases, out = line(t, rise_at, fall_at)
    late = t > START + 1.6 * TREF
    rise_late = rise_at.copy()
    rise_late[5:] += 40 * PS
    later_phases, later_out = line(t, rise_late, fall_at)
    phases = [np.where(late, b, a) for a, b in zip(phases, later_phases)]
    out = np.where(late, later_out, out)

    corrected, _, _ = output_periods(t, out, phases, VDD)
    assert corrected[3] == pytest.approx(TREF / 9 + 40 * PS, abs=0.01 * PS)
    assert corrected[8] == pytest.approx(TREF / 9 - 40 * PS, abs=0.01 * PS)


def test_period_jitter_needs_nine_periods():
    with pytest.raises(ValueError, match="need 9 periods"):
        period_jitter(np.ones(8))
    with pytest.raises(ValueError, match="NaN"):
        period_jitter(np.array([1.0] * 8 + [np.nan]))


# ============================================================================
# Duty of whole cycles
# ============================================================================

def test_cycle_duties_of_a_steady_clock(t):
    rises = START + TREF * np.arange(CYCLES)
    falls = rises + np.array([0.50, 0.52, 0.47, 0.50]) * TREF
    duties = cycle_duties(t, clock(t, rises, falls), VDD, TREF)
    assert duties == pytest.approx([50, 52, 47], abs=1e-6)


def test_cycle_duties_need_whole_periods(t):
    rises = START + TREF * np.array([0, 1, 2.5, 3.5])
    wave = clock(t, rises, rises + TREF / 2)
    with pytest.raises(ValueError, match="not a whole period"):
        cycle_duties(t, wave, VDD, TREF)
    with pytest.raises(ValueError, match="no whole cycle"):
        rises = START + TREF * np.array([0.0])
        cycle_duties(t, clock(t, rises, rises + TREF / 2), VDD, TREF)
