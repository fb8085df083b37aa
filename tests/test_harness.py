# ----------------------------------------------------------------------------
# test_harness.py        tests of the logic bench's expectations and clocks
# ----------------------------------------------------------------------------
import itertools
import math

import numpy as np
import pytest

from tenon import harness, model

TREF = 12.5e-9


def exponential_line(dead_periods=math.inf):
    """Delay 12.5 ns at 0.85 V in band 0, x1.2 a band, falling by e over 1 V."""
    levels = np.tile(np.linspace(0.0, 1.8, model.LEVELS), (model.BANDS, 1))
    delays = np.array([[12.5e-9 * 1.2 ** band * math.exp(-(v - 0.85)) for v in row]
                       for band, row in enumerate(levels)])
    return model.Line(levels, delays, dead_periods)


def bias():
    return model.Bias(vmid=0.85, vref_lo=0.45, vref_hi=1.25, preset_tau_s=150e-9, vdd=1.8)


# ============================================================================
# Clock with an exact average period
# ============================================================================

def test_clock_halves_even_period():
    assert list(itertools.islice(harness.clock_halves(10e-9), 4)) == [5000] * 4


def test_clock_halves_keep_a_ppm_offset():
    period = 10e-9 / (1 + 20e-6)
    halves = list(itertools.islice(harness.clock_halves(period), 200000))
    assert sum(halves) == 999980000
    assert set(halves) <= {4999, 5000}


def test_clock_halves_odd_picoseconds():
    halves = list(itertools.islice(harness.clock_halves(3e-12), 8))
    assert sum(halves) == 12
    assert set(halves) == {1, 2}


@pytest.mark.parametrize("period", [0.0, -10e-9, 1e-12, math.nan, math.inf])
def test_clock_halves_refuse_bad_periods(period):
    with pytest.raises(ValueError):
        next(harness.clock_halves(period))


# ============================================================================
# Register fields
# ============================================================================

def test_status_fields():
    fields = harness.status_fields(0x25)
    assert [name for name, value in fields.items() if value] == ["lock", "ref_lost", "over"]
    assert harness.status_fields(0x80)["ovr"] and not harness.status_fields(0x80)["lock"]
    assert harness.status_fields(0x01)["lock"] and not harness.status_fields(0x01)["ovr"]


@pytest.mark.parametrize("value", [-1, 0x100])
def test_status_fields_refuse_bad_values(value):
    with pytest.raises(ValueError):
        harness.status_fields(value)


def test_band_fields():
    assert harness.band_fields(0x35) == (5, 3)
    assert harness.band_fields(0x43) == (3, 4)


@pytest.mark.parametrize("value", [0x08, 0x80, 0x100, -1])
def test_band_fields_refuse_bits_outside_fields(value):
    with pytest.raises(ValueError):
        harness.band_fields(value)


def test_control_value():
    assert harness.control_value() == 0x01
    assert harness.control_value(enable=False) == 0x00
    assert harness.control_value(manual=True, band=5, restart=True) == 0x97
    assert harness.control_value(manual=True, band=1) == 0x07


def test_control_value_refuses_bad_band():
    with pytest.raises(ValueError):
        harness.control_value(band=8)


# ============================================================================
# Sequence counts
# ============================================================================

def steps(*entries):
    return [harness.Step(time, step, research, band)
            for time, (step, research, band) in enumerate(entries)]


def test_sequence_counts():
    history = steps((0, False, 0), (1, False, 4), (1, False, 2), (3, False, 2),
                    (2, False, 1), (3, False, 1), (2, True, 1), (1, True, 4), (3, True, 0),
                    (4, True, 0))
    assert harness.sequence_counts(history) == {
        "searches": 2, "override_timeouts": 1, "rail_steps": 1, "parks": 1}


def test_sequence_counts_of_a_steady_history():
    assert harness.sequence_counts(steps((3, False, 2))) == {
        "searches": 0, "override_timeouts": 0, "rail_steps": 0, "parks": 0}
    assert harness.sequence_counts([]) == {
        "searches": 0, "override_timeouts": 0, "rail_steps": 0, "parks": 0}


# ============================================================================
# Expected outcomes from the line
# ============================================================================

def test_search_band_keeps_the_slowest_band_under_nine_eighths():
    line = exponential_line()
    assert harness.search_band(line, 0.85, TREF) == 0
    assert harness.search_band(line, 0.85, TREF * 1.2 ** 3 / 1.1) == 3
    assert harness.search_band(line, 0.85, TREF * 1.2 ** 3 / 1.13) == 2


def test_search_band_reads_a_dead_line_as_over():
    tref = TREF * 1.2 ** 3 / 1.1
    assert harness.reads_below_limit(exponential_line(), 3, 0.85, tref)
    assert not harness.reads_below_limit(exponential_line(1.05), 3, 0.85, tref)
    assert harness.search_band(exponential_line(1.05), 0.85, tref) == 2


def test_search_band_at_the_ends():
    line = exponential_line()
    assert harness.search_band(line, 0.85, 5e-9) == 0
    assert harness.search_band(line, 0.85, 100e-9) == 7


def test_reads_below_limit_refuses_bad_period():
    with pytest.raises(ValueError):
        harness.reads_below_limit(exponential_line(), 0, 0.85, 0.0)
    with pytest.raises(ValueError):
        harness.search_band(exponential_line(), 0.85, math.nan)


def test_short_window_bands():
    # band 3 spans 14.48 ns at vref_hi down to 8.35 ns at vdd; band 2 locks
    assert harness.short_window_bands(exponential_line(), bias(), TREF) == [3]
    assert harness.short_window_bands(exponential_line(), bias(), 200e-9) == []


def test_unreachable_references():
    references = harness.unreachable_references(exponential_line(), bias(), (1.05, 1.4))
    fastest = 12.5e-9 * math.exp(-0.95)
    slowest = 12.5e-9 * 1.2 ** 7 * math.exp(0.85)
    assert [(end, factor) for end, factor, _ in references] == [
        ("fast", 1.05), ("slow", 1.05), ("fast", 1.4), ("slow", 1.4)]
    assert references[0][2] == pytest.approx(1.05 / fastest, rel=1e-3)
    assert references[1][2] == pytest.approx(1 / (1.05 * slowest), rel=1e-3)
    assert references[2][2] > references[0][2] > references[1][2] > references[3][2]


def test_unreachable_references_refuse_factor_inside():
    with pytest.raises(ValueError):
        harness.unreachable_references(exponential_line(), bias(), (1.0,))


def test_loss_stop_periods():
    assert harness.loss_stop_periods(12.5e-9, 100e-9, 128) == 2048
    assert harness.loss_stop_periods(12.5e-9, 10e-9, 128) == 205
    assert harness.loss_stop_periods(25e-9, 10e-9, 128) == 103
    assert harness.loss_stop_periods(12.5e-9, 1e-9, 128) == 100


@pytest.mark.parametrize("args", [(0, 10e-9, 128), (12.5e-9, -1, 128), (12.5e-9, 10e-9, 0)])
def test_loss_stop_periods_refuse_bad_input(args):
    with pytest.raises(ValueError):
        harness.loss_stop_periods(*args)
