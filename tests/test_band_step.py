# ----------------------------------------------------------------------------
# test_band_step.py      band changes, lost edges and history on known waves
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tenon.band_step import (band_changes, change_lags, difference_pct, drift, excursion,
                             fall_gaps, hold_cycles, hold_delays, lost_edges, return_cycles)

VDD  = 1.8
TREF = 12.5e-9
EDGE = 100e-12
STEP = 10e-12
NS   = 1e-9


def bit_wave(t, start, toggles):
    """A rail-to-rail bit that starts at start and toggles at the given mid-level times."""
    corners, levels = [t[0]], [VDD * start]
    level = start
    for time in toggles:
        corners += [time - EDGE / 2, time + EDGE / 2]
        levels += [VDD * level, VDD * (1 - level)]
        level = 1 - level
    corners.append(t[-1])
    levels.append(VDD * level)
    return np.interp(t, corners, levels)


@pytest.fixture
def t():
    return np.arange(0, 100 * NS, STEP)


# ============================================================================
# Band code
# ============================================================================

def test_changes_decode_codes_and_take_the_last_bit(t):
    # 3 to 4 at 20 ns (bits 0 and 1 fall, bit 2 rises 200 ps later), 4 to 6 at 60 ns
    bits = [bit_wave(t, 1, [20 * NS]),
            bit_wave(t, 1, [20 * NS, 60 * NS]),
            bit_wave(t, 0, [20.2 * NS])]
    start, times, codes = band_changes(t, bits, VDD)
    assert start == 3
    assert codes.tolist() == [4, 6]
    assert times == pytest.approx([20.2 * NS, 60 * NS], abs=STEP)


def test_changes_keep_the_bit_order(t):
    # band0 alone rising reads 1, band2 alone rising reads 4
    quiet = bit_wave(t, 0, [])
    rising = bit_wave(t, 0, [30 * NS])
    assert band_changes(t, [rising, quiet, quiet], VDD)[2].tolist() == [1]
    assert band_changes(t, [quiet, quiet, rising], VDD)[2].tolist() == [4]


def test_changes_apart_by_more_than_the_spread_are_two(t):
    bits = [bit_wave(t, 0, [30 * NS]), bit_wave(t, 0, [31 * NS]), bit_wave(t, 0, [])]
    start, times, codes = band_changes(t, bits, VDD)
    assert codes.tolist() == [1, 3]


def test_changes_of_bad_bits_fail(t):
    quiet = bit_wave(t, 0, [])
    with pytest.raises(ValueError, match="between the rails"):
        band_changes(t, [quiet, quiet, np.full(t.size, VDD / 2)], VDD)
    with pytest.raises(ValueError, match="twice"):
        band_changes(t, [bit_wave(t, 0, [30 * NS, 30.3 * NS]), quiet, quiet], VDD)
    with pytest.raises(ValueError):
        band_changes(t, [quiet, quiet], VDD)
    with pytest.raises(ValueError):
        band_changes(t, [quiet, quiet, quiet[:-1]], VDD)


def test_lags_from_the_last_rise():
    rises = 2 * NS + TREF * np.arange(8)
    lags = change_lags(rises[[2, 5]] + np.array([1.0, 1.4]) * NS, rises, TREF / 4)
    assert lags == pytest.approx([1.0 * NS, 1.4 * NS])


def test_a_change_far_from_a_rise_fails():
    rises = 2 * NS + TREF * np.arange(8)
    with pytest.raises(ValueError, match="follows no phi0 rise"):
        change_lags([rises[3] + TREF / 2], rises, TREF / 4)
    with pytest.raises(ValueError, match="follows no phi0 rise"):
        change_lags([1 * NS], rises, TREF / 4)


def test_hold_cycles_count_rises_between_changes():
    rises = 2 * NS + TREF * np.arange(30)
    changes = rises[[10, 22]] + 1 * NS
    assert hold_cycles(changes, rises, rises[-1] + 1 * NS).tolist() == [11, 12, 7]
    with pytest.raises(ValueError):
        hold_cycles(changes[::-1], rises, rises[-1])


# ============================================================================
# Lost edges
# ============================================================================

def test_gaps_find_the_missing_fall_and_the_dead_end():
    falls = TREF * np.array([0, 1, 2, 3, 5, 6, 7, 8.4])
    gap, missing = fall_gaps(falls, 2.5 * TREF, 9.2 * TREF, TREF)
    assert gap == pytest.approx(2.0)
    assert missing == 1

    falls = TREF * np.arange(6.0)
    gap, missing = fall_gaps(falls, 2.5 * TREF, 10.1 * TREF, TREF)
    assert gap == pytest.approx(5.1)
    assert missing == 4


def test_gaps_of_a_late_edge_miss_nothing():
    falls = TREF * np.array([0, 1, 2, 3.4, 4.4, 5.4])
    gap, missing = fall_gaps(falls, 2.5 * TREF, 5.9 * TREF, TREF)
    assert gap == pytest.approx(1.4)
    assert missing == 0


def test_gaps_without_a_fall_before_the_step_fail():
    with pytest.raises(ValueError, match="no fall before"):
        fall_gaps(TREF * np.arange(3, 6.0), 2 * TREF, 7 * TREF, TREF)
    with pytest.raises(ValueError):
        fall_gaps([], 2 * TREF, 7 * TREF, TREF)


def test_lost_edges_count_from_two_periods_before():
    paths = np.column_stack([TREF * np.arange(8.0), TREF * np.arange(8.0) + 11 * NS])
    paths[[1, 5, 6], 1] = np.nan
    assert lost_edges(paths, 4 * TREF, TREF) == 2
    assert lost_edges(paths, 0, TREF) == 3
    with pytest.raises(ValueError):
        lost_edges(np.empty((0, 2)), 0, TREF)


# ============================================================================
# Corrector controls
# ============================================================================

def test_excursion_keeps_its_sign():
    assert excursion([0.86, 0.843, 0.858], 0.862) == pytest.approx(-0.019)
    assert excursion([0.87, 0.885, 0.858], 0.862) == pytest.approx(0.023)


def test_return_takes_the_later_signal_in_either_order():
    early = np.array([9.0, 5, 1, 0.5, 0, 0, 0, 0, 0, 0, 0])
    late = np.array([-20.0, -12, -6, -4, -3, -1, 0, 0, 0, 0, 0])
    assert return_cycles([early, late], 2.0) == 6
    assert return_cycles([late, early], 2.0) == 6
    assert return_cycles([early], 2.0) == 3
    assert return_cycles([late], 4.0) == 4
    assert return_cycles([early], 10.0) == 0


def test_return_about_a_wandering_final_value():
    # settles near 865 with +-0.4 of ripple, 2.5 away at cycle 8
    values = np.array([815, 827, 868, 883, 874, 863, 860, 862.5, 865.3, 865.8,
                       865.4, 864.8, 865.0, 865.3, 865.6, 865.2, 864.8, 865.2])
    assert return_cycles([values], 2.0) == 9


def test_return_of_a_moving_or_short_signal_fails():
    with pytest.raises(ValueError, match="still moves"):
        return_cycles([np.arange(12.0, 0, -1)], 2.0)
    with pytest.raises(ValueError):
        return_cycles([np.zeros(9)], 2.0)
    with pytest.raises(ValueError):
        return_cycles([np.array([1.0, np.nan] + [0] * 10)], 2.0)


# ============================================================================
# Line delay by hold
# ============================================================================

def test_hold_delays_take_the_last_edge_inside_each_hold():
    launch = 6 * NS + TREF * np.arange(24)
    delay = np.where(launch < 150 * NS, 11 * NS, 14 * NS)
    paths = np.column_stack([launch, launch + delay])
    bounds = [0, 150 * NS, launch[-1] + 15 * NS]

    delays, launches = hold_delays(paths, bounds)
    assert delays == pytest.approx([11 * NS, 14 * NS])
    assert launches == pytest.approx([launch[10], launch[-1]])
    assert hold_delays(paths, bounds, [1])[0] == pytest.approx([14 * NS])

    delays, launches = hold_delays(paths, bounds, last=False)
    assert delays == pytest.approx([11 * NS, 14 * NS])
    assert launches == pytest.approx([launch[0], launch[12]])


def test_hold_delays_pass_over_a_dead_hold_left_out():
    launch = 6 * NS + TREF * np.arange(24)
    paths = np.column_stack([launch, launch + 11 * NS])
    paths[launch < 150 * NS, 1] = np.nan
    bounds = [0, 150 * NS, launch[-1] + 15 * NS]

    assert hold_delays(paths, bounds, [1])[0] == pytest.approx([11 * NS])
    with pytest.raises(ValueError, match="inside hold 0"):
        hold_delays(paths, bounds)
    with pytest.raises(ValueError, match="no hold 2"):
        hold_delays(paths, bounds, [2])


def test_hold_delays_skip_lost_edges_and_fail_on_an_empty_hold():
    launch = 6 * NS + TREF * np.arange(12)
    paths = np.column_stack([launch, launch + 11 * NS])
    paths[-1, 1] = np.nan
    delays, launches = hold_delays(paths, [0, launch[-1] + 12 * NS])
    assert launches[0] == pytest.approx(launch[-2])

    paths[:, 1] = np.nan
    with pytest.raises(ValueError, match="no edge"):
        hold_delays(paths, [0, launch[-1] + 12 * NS])
    with pytest.raises(ValueError):
        hold_delays(paths, [0, 5 * NS, 2 * NS])


def test_drift_over_three_cycles():
    delays = np.array([10.0, 10.2, 10.4, 10.5, 10.6, 10.7])
    assert drift(delays) == pytest.approx(100 * (10.7 - 10.4) / 10.7)
    assert drift(delays[::-1]) == pytest.approx(100 * (10.0 - 10.5) / 10.0)
    with pytest.raises(ValueError):
        drift(delays[:3])


def test_difference_sign_and_bad_reference():
    assert difference_pct(1.02, 1.0) == pytest.approx(2.0)
    assert difference_pct(0.98, 1.0) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        difference_pct(1.0, 0.0)
    with pytest.raises(ValueError):
        difference_pct(np.nan, 1.0)
