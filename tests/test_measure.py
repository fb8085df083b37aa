# ----------------------------------------------------------------------------
# test_measure.py        edge and statistics measurements on known waves
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tenon.measure import (crossings, duty, edge_delay, peak_to_peak, periods,
                           unpaired_cycles, worst)

VDD    = 1.8
LEVEL  = VDD / 2
PERIOD = 1.39e-9
START  = 0.2e-9
EDGE   = 50e-12
STEP   = 3.7e-12
CYCLES = 8


def clock(t, duty_share, delay=0.0):
    """Trapezoid clock whose mid-level crossings sit exactly on the cycle grid."""
    rises = START + delay + PERIOD * np.arange(-1, CYCLES + 1)
    falls = rises + duty_share * PERIOD
    corners = np.sort(np.concatenate([rises - EDGE / 2, rises + EDGE / 2,
                                      falls - EDGE / 2, falls + EDGE / 2]))
    levels = np.tile([0.0, VDD, VDD, 0.0], rises.size)
    return np.interp(t, corners, levels)


@pytest.fixture
def t():
    return np.arange(0, START + CYCLES * PERIOD, STEP)


# ============================================================================
# Edges
# ============================================================================

def test_crossings_rise_and_fall(t):
    v = clock(t, 0.3)
    expected = START + PERIOD * np.arange(CYCLES)

    assert crossings(t, v, LEVEL, "rise") == pytest.approx(expected, abs=1e-15)
    assert crossings(t, v, LEVEL, "fall") == pytest.approx(expected + 0.3 * PERIOD,
                                                           abs=1e-15)


def test_crossing_interpolates_between_samples():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.5, 1.5, 0.5])

    assert crossings(t, v, 1.0, "rise") == pytest.approx([1.5e-9])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([2.5e-9])


def test_touching_level_gives_one_rise_and_one_fall():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])

    assert crossings(t, v, 1.0, "rise") == pytest.approx([2.0])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([2.0])


def test_periods(t):
    assert periods(t, clock(t, 0.3), LEVEL, "rise") == pytest.approx(
        np.full(CYCLES - 1, PERIOD), rel=1e-9)
    assert periods(t, clock(t, 0.3), LEVEL, "fall") == pytest.approx(
        np.full(CYCLES - 1, PERIOD), rel=1e-9)


@pytest.mark.parametrize("share", [0.3, 0.5, 0.7])
def test_duty(t, share):
    assert duty(t, clock(t, share), LEVEL) == pytest.approx(100 * share, abs=0.1)
    assert duty(t, VDD - clock(t, share), LEVEL) == pytest.approx(
        100 * (1 - share), abs=0.1)


def test_duty_from_time():
    t = np.arange(0, START + CYCLES * PERIOD, STEP)
    v = np.where(t < START + 3 * PERIOD, clock(t, 0.4), clock(t, 0.3))

    assert duty(t, v, LEVEL) == pytest.approx(100 * (3 * 0.4 + 4 * 0.3) / 7, abs=0.1)
    assert duty(t, v, LEVEL, t_from=START + 3 * PERIOD) == pytest.approx(30.0, abs=0.1)


def test_edge_delay(t):
    a = clock(t, 0.3)
    b = clock(t, 0.3, delay=40e-12)

    assert edge_delay(t, a, b, LEVEL, "rise", "rise") == pytest.approx(40e-12, abs=1e-15)
    assert edge_delay(t, a, b, LEVEL, "fall", "fall") == pytest.approx(40e-12, abs=1e-15)
    assert edge_delay(t, b, a, LEVEL, "rise", "rise") == pytest.approx(
        PERIOD - 40e-12, abs=1e-15)
    assert edge_delay(t, a, b, LEVEL, "rise", "fall") == pytest.approx(
        0.3 * PERIOD + 40e-12, abs=1e-15)


def test_edge_delay_of_coincident_edges(t):
    a = clock(t, 0.3)

    assert edge_delay(t, a, a, LEVEL, "rise", "rise") == pytest.approx(
        np.zeros(CYCLES), abs=1e-15)


def test_edge_delay_drops_unpaired_edges(t):
    a = clock(t, 0.3)
    b = clock(t, 0.3, delay=40e-12)

    assert edge_delay(t, a, b, LEVEL, "rise", "rise").size == CYCLES
    assert edge_delay(t, b, a, LEVEL, "rise", "rise").size == CYCLES - 1


# ============================================================================
# Reference edges passed
# ============================================================================

TREF = 12.5e-9
REFERENCE = TREF * np.arange(40.0)


@pytest.mark.parametrize("delay", [1.3e-9, 0.5 * TREF, 13.8e-9])
def test_every_edge_passed_at_any_steady_delay(delay):
    assert unpaired_cycles(REFERENCE, REFERENCE + delay, 10 * TREF, 40 * TREF) == 0


def test_lost_edges_counted():
    output = np.delete(REFERENCE + 1.3e-9, [14, 20, 21])
    assert unpaired_cycles(output=output, reference=REFERENCE,
                           t_from=10 * TREF, t_end=40 * TREF) == 3


def test_extra_edge_counted():
    output = np.sort(np.append(REFERENCE + 1.3e-9, 25 * TREF + 7e-9))
    assert unpaired_cycles(REFERENCE, output, 10 * TREF, 40 * TREF) == 1


def test_half_rate_output_loses_every_other_cycle():
    output = REFERENCE[::2] + 1.3e-9
    assert unpaired_cycles(REFERENCE, output, 10 * TREF, 40 * TREF) == 15


def test_one_edge_in_six_as_in_a_relaxation_cycle():
    output = REFERENCE[::6] + 1.3e-9
    assert unpaired_cycles(REFERENCE, output, 12 * TREF, 36 * TREF) == 19


def test_silent_output_loses_every_cycle():
    assert unpaired_cycles(REFERENCE, [], 10 * TREF, 40 * TREF) == 30


def test_only_windows_closed_by_the_end_count():
    output = np.delete(REFERENCE + 1.3e-9, [39])
    assert unpaired_cycles(REFERENCE, output, 10 * TREF, 39.5 * TREF) == 0


@pytest.mark.parametrize("reference, output", [
    (REFERENCE[::-1], REFERENCE + 1.3e-9),
    (REFERENCE, (REFERENCE + 1.3e-9)[::-1]),
    (REFERENCE, np.append(REFERENCE, np.nan)),
    ([], REFERENCE),
    (REFERENCE[:12], REFERENCE[:12] + 1.3e-9),
])
def test_unpaired_cycles_rejects_garbled_edges(reference, output):
    with pytest.raises(ValueError):
        unpaired_cycles(reference, output, 11.5 * TREF, 40 * TREF)


# ============================================================================
# Statistics
# ============================================================================

@pytest.mark.parametrize("values", [[3.0, -1.0, 2.0], [-1.0, 2.0, 3.0], [2.0, 3.0, -1.0]])
def test_peak_to_peak(values):
    assert peak_to_peak(values) == 4.0


@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0, 2.0], -3.0),
    ([2.0, -3.0],      -3.0),
    ([-3.0, 2.0],      -3.0),
    ([-1.0, 3.0, -2.0], 3.0),
    ([3.0, -2.0],       3.0),
    ([-2.0, 3.0],       3.0),
])
def test_worst_keeps_sign(values, expected):
    assert worst(values) == expected


def test_worst_other_key():
    assert worst([1.0, -3.0, 2.0], key=lambda value: value) == 2.0
    assert worst([2.0, -3.0, 1.0], key=lambda value: value) == 2.0


# ============================================================================
# Missing and garbled inputs
# ============================================================================

def test_no_crossing(t):
    with pytest.raises(ValueError, match="no rise crossing"):
        crossings(t, np.full(t.size, 0.2), LEVEL, "rise")
    with pytest.raises(ValueError, match="no fall crossing"):
        crossings(t, np.full(t.size, 1.6), LEVEL, "fall")


def test_bad_edge_name(t):
    with pytest.raises(ValueError, match="edge must be"):
        crossings(t, clock(t, 0.3), LEVEL, "rising")


def test_mismatched_lengths(t):
    with pytest.raises(ValueError, match="differ in shape"):
        crossings(t, clock(t, 0.3)[:-1], LEVEL, "rise")
    with pytest.raises(ValueError, match="differ in shape"):
        edge_delay(t, clock(t, 0.3), clock(t, 0.3)[1:], LEVEL, "rise", "rise")


def test_nan_sample(t):
    v = clock(t, 0.3)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        duty(t, v, LEVEL)


def test_time_not_increasing(t):
    t = t.copy()
    t[50] = t[49]
    with pytest.raises(ValueError, match="time does not increase"):
        periods(t, clock(t, 0.3), LEVEL, "rise")


def test_single_edge():
    t = np.linspace(0, 1e-9, 101)
    v = np.clip((t - 0.5e-9) * 1e11, 0, VDD)
    with pytest.raises(ValueError, match="no whole period"):
        periods(t, v, LEVEL, "rise")
    with pytest.raises(ValueError, match="fall"):
        duty(t, v, LEVEL)


def test_duty_without_whole_cycle(t):
    with pytest.raises(ValueError, match="no whole cycle"):
        duty(t, clock(t, 0.3), LEVEL, t_from=START + (CYCLES - 1.5) * PERIOD)


def test_delay_without_following_edge(t):
    late = np.where(t > START + (CYCLES - 1) * PERIOD, clock(t, 0.3), 0.0)
    with pytest.raises(ValueError, match="no fall edge of b follows"):
        edge_delay(t, late, clock(t, 0.3, delay=-40e-12), LEVEL, "fall", "fall")


@pytest.mark.parametrize("function", [peak_to_peak, worst])
def test_statistics_reject_empty_and_nan(function):
    with pytest.raises(ValueError, match="no values"):
        function([])
    with pytest.raises(ValueError, match="NaN"):
        function([1.0, np.nan])
