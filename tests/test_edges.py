# ----------------------------------------------------------------------------
# test_edges.py          output periods on known phases and outputs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tenon.edges import (cycle_duties, cycle_jitter, cycle_periods, cycles,
                         labelled_rises, output_periods, period_jitter, spreads,
                         unsettled, wrap_offset)

VDD    = 1.8
TREF   = 12.5e-9
START  = 1e-9
EDGE   = 60e-12
STEP   = 5e-12
CYCLES = 4
SETTLE = 6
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


@pytest.fixture
def long_t():
    return np.arange(0, START + (SETTLE + 0.5) * TREF, STEP)


def line(t, rise_at, fall_at, count=CYCLES):
    """phi0 to phi9 and the combined output.

    Tap k rises rise_at[k] and falls fall_at[k] after the reference edge of
    each cycle, or rise_at[c, k] and fall_at[c, k] in cycle c. Pulse k of the
    output runs from phi_k rising to phi_(k-4) falling, both through the
    combiner's delay.
    """
    reference = START + TREF * np.arange(count)
    rise_at = np.broadcast_to(rise_at, (count, 10))
    fall_at = np.broadcast_to(fall_at, (count, 10))
    phases = [clock(t, reference + rise_at[:, k], reference + fall_at[:, k])
              for k in range(10)]

    rises, falls = [], []
    for k in range(1, 10):
        rises.append(reference + rise_at[:, k] + COMB)
        falls.append(reference + fall_at[:, (k - 5) % 9 + 1] + COMB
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


def slow_stage(slow):
    """A locked line whose first stage is slow by slow, one row a cycle.

    Periods 1 to 8 of cycle c are (TREF - slow[c]) / 9 and the wrap period
    is that of cycle c + 1 plus slow[c + 1], so period_dj_pp of cycle c is
    slow[c + 1] - (slow[c + 1] - slow[c]) / 9.
    """
    slow = np.asarray(slow, dtype=float)[:, None]
    taps = np.arange(10)
    delay = (TREF - slow) / 9
    shift = np.where(taps >= 1, slow, 0.0)
    return taps * delay + shift, TREF / 2 + taps * delay + shift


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


def test_cycles_without_their_edge_path_are_left_out(t):
    phases, out = line(t, *uniform(TREF))
    with pytest.raises(ValueError, match="between"):
        wrap_offset(t, phases, VDD, START, START + TREF)

    starts, corrected, raw, offsets = cycle_periods(t, out, phases, VDD)
    first = START + TREF / 9 + COMB
    assert starts == pytest.approx(first + TREF * np.arange(1, CYCLES - 1), abs=0.01 * PS)
    assert corrected.shape == raw.shape == (CYCLES - 2, 9)
    assert offsets == pytest.approx(np.zeros(CYCLES - 2), abs=0.01 * PS)


def test_edge_lost_between_measured_cycles_fails(long_t):
    rise_at, fall_at = uniform(TREF)
    phases, out = line(long_t, rise_at, fall_at, SETTLE)
    late = np.tile(fall_at, (SETTLE, 1))
    late[2, 9] += 0.45 * TREF
    phases[9] = line(long_t, rise_at, late, SETTLE)[0][9]
    with pytest.raises(ValueError, match="has no edge path"):
        cycle_periods(long_t, out, phases, VDD)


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


# ============================================================================
# Settling over the last three cycles
# ============================================================================

def test_settled_cycles_give_the_figure(long_t):
    slow = [50 * PS, 40 * PS] + [30 * PS] * (SETTLE - 2)
    phases, out = line(long_t, *slow_stage(slow), SETTLE)
    _, corrected, _, _ = cycle_periods(long_t, out, phases, VDD)
    assert corrected.shape == (SETTLE - 2, 9)

    jitter = cycle_jitter(corrected)
    assert jitter[0] == pytest.approx(30 * PS + 10 * PS / 9, abs=0.02 * PS)
    assert jitter[1:] == pytest.approx(np.full(SETTLE - 3, 30 * PS), abs=0.02 * PS)
    assert unsettled(corrected) == []


@pytest.mark.parametrize("drift, settled", [(0.9 * PS, True), (-0.9 * PS, True),
                                            (1.2 * PS, False), (-1.2 * PS, False)])
def test_drifting_period_dj_pp(long_t, drift, settled):
    slow = 30 * PS + drift * np.arange(SETTLE)
    phases, out = line(long_t, *slow_stage(slow), SETTLE)
    _, corrected, _, _ = cycle_periods(long_t, out, phases, VDD)

    jitter, periods = spreads(corrected)
    assert jitter == pytest.approx(2 * abs(drift), abs=0.02 * PS)
    assert periods[8] == pytest.approx(16 * abs(drift) / 9, abs=0.02 * PS)
    assert cycle_jitter(corrected)[-1] == pytest.approx(slow[-1] - drift / 9, abs=0.02 * PS)

    moved = unsettled(corrected)
    if settled:
        assert moved == []
    else:
        assert moved[0] == "period_dj_pp moved 2.40 ps over the last 3 cycles, more than 2 ps"
        assert moved[1].startswith("period 9 moved 2.13 ps")
        assert len(moved) == 2


@pytest.mark.parametrize("drift", [1.5 * PS, -1.5 * PS])
def test_single_period_drift_fails(long_t, drift):
    rise_at, fall_at = uniform(TREF)
    rise_at[3] += 20 * PS
    fall_at = np.tile(fall_at, (SETTLE, 1))
    fall_at[:, 9] += drift * np.arange(SETTLE)
    phases, out = line(long_t, rise_at, fall_at, SETTLE)
    _, corrected, _, offsets = cycle_periods(long_t, out, phases, VDD)
    assert offsets == pytest.approx(drift * np.arange(1, SETTLE - 1), abs=0.01 * PS)

    jitter, periods = spreads(corrected)
    assert cycle_jitter(corrected) == pytest.approx(np.full(SETTLE - 2, 40 * PS), abs=0.02 * PS)
    assert jitter == pytest.approx(0, abs=0.02 * PS)
    assert periods[8] == pytest.approx(3 * PS, abs=0.02 * PS)
    assert unsettled(corrected) == ["period 9 moved 3.00 ps over the last 3 cycles, more than 2 ps"]


def periods_by_cycle(changes):
    """Equal periods in four cycles, then the given {period: values} over the last three."""
    rows = np.full((4, 9), TREF / 9)
    for pulse, values in changes.items():
        rows[1:, pulse - 1] += np.asarray(values) * PS
    return rows


@pytest.mark.parametrize("values", [[0, 3, 0], [3, 0, 3], [0, 0, 3], [3, 0, 0]])
def test_spread_is_largest_less_smallest(values):
    _, periods = spreads(periods_by_cycle({5: values}))
    assert periods[4] == pytest.approx(3 * PS, abs=1e-6 * PS)
    assert np.delete(periods, 4) == pytest.approx(np.zeros(8), abs=1e-6 * PS)


@pytest.mark.parametrize("first, second", [(2, 7), (7, 2)])
def test_worst_spread_comes_first(first, second):
    corrected = periods_by_cycle({first: [0, 2.5, 0.5], second: [-4, 0, 0]})
    moved = unsettled(corrected)
    assert moved[0].startswith(f"period {second} moved 4.00 ps")
    assert moved[-1].startswith(f"period {first} moved 2.50 ps")
    assert unsettled(corrected, bound=5 * PS) == []


def test_only_the_last_three_cycles_count():
    corrected = periods_by_cycle({})
    corrected[0, 3] += 10 * PS
    assert unsettled(corrected) == []
    assert unsettled(corrected, count=4)[0].startswith("period_dj_pp moved 10.00 ps")


def test_settle_check_needs_three_whole_cycles():
    with pytest.raises(ValueError, match="need 3 whole cycles, not 2"):
        unsettled(np.full((2, 9), TREF / 9))
    with pytest.raises(ValueError, match="rows of 9 periods"):
        unsettled(np.full((4, 8), TREF / 9))
    with pytest.raises(ValueError, match="rows of 9 periods"):
        unsettled(np.full(9, TREF / 9))
    corrected = np.full((4, 9), TREF / 9)
    corrected[2, 6] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        unsettled(corrected)
