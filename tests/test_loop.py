# ----------------------------------------------------------------------------
# test_loop.py           lock-run figures on known waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tenon.loop import (band_codes, comparison_ends, edge_paths, first_assertion, first_change,
                        line_delays,
                        live_tap_delays, lock_start, locked, mean_over_periods, output_duty,
                        phase_errors, power_mw, quiet, search_steps, settled,
                        static_phase_error, toggle_delays)

VDD    = 1.8
TREF   = 12.5e-9
TOUT   = TREF / 9
START  = 1e-9
EDGE   = 80e-12
STEP   = 23e-12
CYCLES = 12
TAPS   = 10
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


def line(t, delays):
    """phi0 to phi9 of a line whose edge k reaches phi9 delays[k] after phi0's fall k."""
    rises = START + TREF * np.arange(CYCLES)
    return [clock(t, rises + tap * delays / 9, rises + TREF / 2 + tap * delays / 9)
            for tap in range(TAPS)]


def lines_with_error(t, errors):
    return line(t, TREF + np.asarray(errors, dtype=float))


# ============================================================================
# Edge paths, line delay and phase error
# ============================================================================

@pytest.mark.parametrize("error", [40 * PS, -40 * PS])
def test_one_period_line(t, error):
    phases = lines_with_error(t, np.full(CYCLES, error))

    errors = phase_errors(t, phases, VDD)
    assert errors.size == CYCLES - 2
    assert errors == pytest.approx(np.full(CYCLES - 2, error), abs=0.01 * PS)
    assert line_delays(t, phases, VDD) == pytest.approx(1 + error / TREF, abs=1e-6)


def test_two_period_line_reads_two_periods(t):
    phases = line(t, np.full(CYCLES, 2 * TREF + 30 * PS))

    # phi9's nearest fall lies 30 ps after phi0's, but the edge took two periods
    assert line_delays(t, phases, VDD) == pytest.approx(2 + 30 * PS / TREF, abs=1e-6)
    errors = phase_errors(t, phases, VDD)
    assert errors == pytest.approx(TREF + 30 * PS, abs=0.01 * PS)
    assert locked(errors, 3, 20 * PS, 60 * PS, True) is False


def test_decaying_phase_error_skips_first_cycle(t):
    expected = np.concatenate([[3000 * PS], 400 * PS * 0.5 ** np.arange(CYCLES - 1)])
    phases = lines_with_error(t, expected)

    assert phase_errors(t, phases, VDD) == pytest.approx(expected[1:-1], abs=0.01 * PS)


def test_edge_paths_follow_every_tap(t):
    phases = lines_with_error(t, np.full(CYCLES, 90 * PS))
    paths, period = edge_paths(t, phases, VDD)

    stages = np.diff(paths, axis=1)
    assert stages == pytest.approx(np.full(stages.shape, (TREF + 90 * PS) / 9), abs=0.01 * PS)
    assert period == pytest.approx(np.full(CYCLES - 2, TREF), abs=0.01 * PS)


def test_edge_lost_at_a_dead_tap(t):
    phases = lines_with_error(t, np.zeros(CYCLES))
    stop = START + 6 * TREF
    phases[9] = np.where(t < stop, phases[9], 0.0)

    delays = line_delays(t, phases, VDD)
    assert delays[:4] == pytest.approx(np.ones(4), abs=1e-6)
    assert np.all(np.isnan(delays[5:]))
    assert locked(phase_errors(t, phases, VDD), 3, 20 * PS, 60 * PS, True) is False


def test_swapped_taps_lose_every_edge(t):
    phases = lines_with_error(t, np.zeros(CYCLES))

    assert np.all(np.isnan(line_delays(t, phases[::-1], VDD)))


def test_missing_phase(t):
    phases = lines_with_error(t, np.zeros(CYCLES))
    phases[5] = np.zeros(t.size)
    with pytest.raises(ValueError, match="no fall crossing"):
        phase_errors(t, phases, VDD)
    with pytest.raises(ValueError, match="at least two taps"):
        phase_errors(t, phases[:1], VDD)


def test_garbled_record(t):
    phases = lines_with_error(t, np.zeros(CYCLES))

    with pytest.raises(ValueError, match="differ in shape"):
        phase_errors(t, phases[:8] + [phases[8][:-3], phases[9]], VDD)

    shuffled = t.copy()
    shuffled[200], shuffled[201] = t[201], t[200]
    with pytest.raises(ValueError, match="time does not increase"):
        phase_errors(shuffled, phases, VDD)

    phases[3] = phases[3].copy()
    phases[3][300] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        phase_errors(t, phases, VDD)


@pytest.mark.parametrize("dead_from", [5, 9])
def test_live_tap_on_a_dead_line(t, dead_from):
    delays = 2 * TREF - 300 * PS * np.arange(CYCLES)
    phases = line(t, delays)
    for tap in range(dead_from, TAPS):
        phases[tap] = np.full(t.size, VDD if tap % 2 else 0.0)

    tap, launch, estimate = live_tap_delays(t, phases, VDD)
    assert tap == dead_from - 1
    assert launch == pytest.approx(START + TREF * (np.arange(estimate.size) + 1.5))
    assert estimate == pytest.approx(delays[1:1 + estimate.size], abs=0.01 * PS)
    assert np.all(np.diff(estimate) < 0)


def test_live_tap_skips_a_tap_that_loses_edges(t):
    phases = line(t, np.full(CYCLES, 2 * TREF))
    phases[9] = np.zeros(t.size)
    phases[8] = np.where(t < START + 4 * TREF, phases[8], 0.0)

    tap, _, estimate = live_tap_delays(t, phases, VDD)
    assert tap == 7
    assert estimate == pytest.approx(np.full(estimate.size, 2 * TREF), abs=0.01 * PS)


def test_live_tap_needs_a_live_tap(t):
    phases = line(t, np.full(CYCLES, TREF))
    for tap in range(1, TAPS):
        phases[tap] = np.zeros(t.size)
    with pytest.raises(ValueError, match="no tap"):
        live_tap_delays(t, phases, VDD)
    phases[0][50] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        live_tap_delays(t, phases, VDD)


def test_phase_error_after_one_cycle():
    t = np.arange(0, START + TREF, STEP)
    rises = np.array([START])
    phi0 = clock(t, rises, rises + TREF / 2)
    with pytest.raises(ValueError, match="fewer than two falls"):
        phase_errors(t, [phi0] * TAPS, VDD)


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


@pytest.mark.parametrize("errors, is_quiet, answer", [
    ([900, 55, 50, 58],       True,  True),
    ([900, -55, -50, -58],    True,  True),
    ([900, 58, 62, 55],       True,  False),
    ([900, -58, -62, -55],    True,  False),
    ([900, 10, 50, 10],       True,  False),
    ([900, 10, -30, 10],      True,  False),
    ([900, 5, 2, 4],          False, False),
    ([np.nan, 5, 2, 4],       True,  True),
    ([900, 5, np.nan, 4],     True,  False),
    ([12500, 12505, 12502, 12504], True, False),
])
def test_locked(errors, is_quiet, answer):
    assert locked(np.array(errors) * PS, 3, 20 * PS, 60 * PS, is_quiet) is answer


def test_locked_needs_enough_errors():
    with pytest.raises(ValueError, match="window"):
        locked(np.array([5, 2]) * PS, 3, 20 * PS, 60 * PS, True)
    with pytest.raises(ValueError, match="infinite"):
        locked(np.array([5, np.inf, 2, 4]) * PS, 3, 20 * PS, 60 * PS, True)


def flag_wave(t, rise, fall):
    return clock(t, np.array([rise]), np.array([fall]))


def test_quiet(t):
    late = flag_wave(t, 40e-9, 2 * t[-1])
    early = flag_wave(t, 10e-9, 30e-9)

    assert quiet(t, [early], VDD, 50e-9) is True
    assert quiet(t, [early, late], VDD, 50e-9) is False
    assert quiet(t, [late, early], VDD, 50e-9) is False
    assert quiet(t, [early], VDD, 20e-9) is False


def test_quiet_threshold(t):
    high = np.ones(t.size)

    assert quiet(t, [0.45 * VDD * high], VDD, 50e-9) is True
    assert quiet(t, [0.55 * VDD * high], VDD, 50e-9) is False


def test_quiet_missing_input(t):
    early = flag_wave(t, 10e-9, 30e-9)
    with pytest.raises(ValueError, match="no signals"):
        quiet(t, [], VDD, 50e-9)
    with pytest.raises(ValueError, match="before"):
        quiet(t, [early], VDD, 2 * t[-1])
    with pytest.raises(ValueError, match="differ in shape"):
        quiet(t, [early[:-1]], VDD, 50e-9)


# ============================================================================
# Dead-line flop
# ============================================================================

CLOCK_TO_Q = 200 * PS
WINDOW     = 2e-9


def stopping_clock(t):
    """Six falls, a stop of three periods, then five more; the stop and the end are held."""
    rises = START + TREF * np.concatenate([np.arange(6), np.arange(9, 14)])
    return rises, rises + TREF / 2


def toggled(t, falls, delay=CLOCK_TO_Q):
    """A q that changes state delay after each given fall, from low."""
    changes = falls + delay
    rises, q_falls = changes[0::2], changes[1::2]
    if q_falls.size < rises.size:
        q_falls = np.append(q_falls, 2 * t[-1])
    return clock(t, rises, q_falls)


@pytest.fixture
def long_t():
    return np.arange(0, START + 16 * TREF, STEP)


def test_toggle_every_fall(long_t):
    rises, falls = stopping_clock(long_t)
    delays, misses = toggle_delays(long_t, clock(long_t, rises, falls),
                                   toggled(long_t, falls), VDD, WINDOW)

    assert misses == 0
    assert delays == pytest.approx(np.full(11, CLOCK_TO_Q), abs=0.1 * PS)


@pytest.mark.parametrize("held", ["low", "high"])
def test_toggle_while_stopped(long_t, held):
    rises, falls = stopping_clock(long_t)
    if held == "high":
        rises = np.append(rises, START + 15 * TREF)
        falls = np.append(falls, 3 * long_t[-1])
    extra = np.sort(np.append(falls, START + 7.3 * TREF))

    _, misses = toggle_delays(long_t, clock(long_t, rises, falls),
                              toggled(long_t, extra), VDD, WINDOW)
    assert misses == 1


def test_toggle_missed(long_t):
    rises, falls = stopping_clock(long_t)
    _, misses = toggle_delays(long_t, clock(long_t, rises, falls),
                              toggled(long_t, np.delete(falls, 3)), VDD, WINDOW)

    assert misses == 1


def test_toggle_on_rising_edge(long_t):
    rises, falls = stopping_clock(long_t)
    _, misses = toggle_delays(long_t, clock(long_t, rises, falls),
                              toggled(long_t, rises), VDD, WINDOW)

    # every fall is followed by a toggle half a period late, and one comes first
    assert misses == 12


def test_toggle_stuck(long_t):
    rises, falls = stopping_clock(long_t)
    delays, misses = toggle_delays(long_t, clock(long_t, rises, falls),
                                   np.full(long_t.size, VDD), VDD, WINDOW)

    assert misses == 11
    assert delays.size == 0


def test_toggle_garbled(long_t):
    rises, falls = stopping_clock(long_t)
    q = toggled(long_t, falls)
    with pytest.raises(ValueError, match="no fall crossing"):
        toggle_delays(long_t, np.zeros(long_t.size), q, VDD, WINDOW)
    q[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        toggle_delays(long_t, clock(long_t, rises, falls), q, VDD, WINDOW)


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


def test_mean_over_periods(t):
    ramp = 0.2 + 0.5 * t / t[-1]
    t_from = t[-1] - 4 * TREF

    # a ramp's mean over the last four periods is its value two periods back
    expected = 0.2 + 0.5 * (t[-1] - 2 * TREF) / t[-1]
    assert mean_over_periods(t, ramp, t_from, TREF) == pytest.approx(expected, rel=1e-6)
    assert mean_over_periods(t, ramp, t_from, 2 * TREF) == pytest.approx(expected, rel=1e-6)


def test_mean_over_periods_drops_part_cycle(t):
    level = np.where(t < START + 10 * TREF, 0.4, 0.9)

    # two whole periods from 9.5 Tref, half of one at 0.4 V
    assert mean_over_periods(t, level, START + 9.5 * TREF, TREF) == pytest.approx(0.775, abs=1e-3)
    with pytest.raises(ValueError, match="no whole period"):
        mean_over_periods(t, level, t[-1] - 0.5 * TREF, TREF)


# ============================================================================
# Acquisition from reset
# ============================================================================

def test_first_assertion(t):
    lock = flag_wave(t, 70e-9, 2 * t[-1])

    assert first_assertion(t, lock, VDD) == pytest.approx(70e-9, abs=1 * PS)
    assert first_assertion(t, flag_wave(t, 30e-9, 50e-9) + lock, VDD) == \
        pytest.approx(30e-9, abs=1 * PS)
    assert first_assertion(t, np.zeros(t.size), VDD) is None
    assert first_assertion(t, np.full(t.size, VDD), VDD) == t[0]


def test_first_assertion_threshold(t):
    assert first_assertion(t, 0.45 * VDD * np.ones(t.size), VDD) is None
    with pytest.raises(ValueError, match="NaN"):
        first_assertion(t, np.where(t < 20e-9, np.nan, 0.0), VDD)
    with pytest.raises(ValueError, match="differ in shape"):
        first_assertion(t, np.zeros(t.size - 1), VDD)


def test_band_codes(t):
    codes = np.array([0, 4, 6, 7, 3, 1, 2, 5, 0, 1, 4])
    times = START + TREF * (np.arange(codes.size) + 0.5)
    held = codes[np.clip(((t - START) // TREF).astype(int), 0, codes.size - 1)]
    bits = [VDD * ((held >> k) & 1) for k in range(3)]

    assert np.array_equal(band_codes(t, bits, times, VDD), codes)
    assert np.array_equal(band_codes(t, bits[::-1], times, VDD),
                          [int(f"{code:03b}"[::-1], 2) for code in codes])


def test_band_codes_missing_input(t):
    times = np.array([START + TREF])
    with pytest.raises(ValueError, match="no band bits"):
        band_codes(t, [], times, VDD)
    with pytest.raises(ValueError, match="outside"):
        band_codes(t, [np.zeros(t.size)] * 3, np.array([2 * t[-1]]), VDD)


STEPS      = 3
STEP_CYCLE = 4


def search(first_codes, release_code, wait=3, preset_low_first=0, after=5):
    """Band codes and preset of a wait, a three-step search and the acquisition after it."""
    codes = [0] * (preset_low_first + wait)
    for code in first_codes:
        codes += [code] * STEP_CYCLE
    codes += [release_code] * after
    preset = [False] * preset_low_first + [True] * (wait + STEPS * STEP_CYCLE) + [False] * after
    return np.array(codes), np.array(preset)


@pytest.mark.parametrize("first_codes, release_code", [
    ((4, 2, 3), 2),
    ((4, 6, 7), 7),
])
def test_search_steps(first_codes, release_code):
    codes, preset = search(first_codes, release_code)

    assert search_steps(codes, preset, STEPS, STEP_CYCLE) == [
        (3, 6, first_codes[0]), (7, 10, first_codes[1]), (11, 14, first_codes[2])]


def test_search_steps_after_low_start():
    codes, preset = search((4, 2, 1), 0, preset_low_first=2)

    assert search_steps(codes, preset, STEPS, STEP_CYCLE) == [(5, 8, 4), (9, 12, 2), (13, 16, 1)]


def test_search_steps_without_a_search():
    codes, preset = search((4, 2, 1), 0, wait=6)
    with pytest.raises(ValueError, match="never released"):
        search_steps(codes, np.ones(codes.size, dtype=bool), STEPS, STEP_CYCLE)
    with pytest.raises(ValueError, match="changes inside"):
        search_steps(np.where(np.arange(codes.size) == 11, 5, codes), preset, STEPS, STEP_CYCLE)
    with pytest.raises(ValueError, match="does not change"):
        search_steps(codes, preset, STEPS, STEP_CYCLE + 1)
    with pytest.raises(ValueError, match="before a whole search"):
        search_steps(codes, preset, STEPS, 2 * STEP_CYCLE)
    with pytest.raises(ValueError, match="preset samples"):
        search_steps(codes, preset[:-1], STEPS, STEP_CYCLE)


LOCKING = [900, -500, 300, 100, 50, 30, 20, 10, 5, 5, 5, 5]


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_start(sign):
    errors = sign * np.array(LOCKING) * PS

    assert lock_start(errors, 3, 20 * PS, 60 * PS, np.ones(errors.size)) == 4
    assert lock_start(errors, 3, 20 * PS, 30 * PS, np.ones(errors.size)) == 5
    assert lock_start(errors, 3, 50 * PS, 60 * PS, np.ones(errors.size)) == 4
    assert lock_start(errors, 3, 50 * PS, 120 * PS, np.ones(errors.size)) == 3


def test_lock_start_waits_for_the_flags():
    errors = np.array(LOCKING) * PS
    quiet_from = np.arange(errors.size) > 6

    assert lock_start(errors, 3, 20 * PS, 60 * PS, quiet_from) == 7


@pytest.mark.parametrize("tail", [[5, 5, 70], [5, np.nan, 5], [12505, 12505, 12505]])
def test_lock_start_lost_at_the_end(tail):
    errors = np.array(LOCKING[:-3] + tail) * PS

    assert lock_start(errors, 3, 20 * PS, 60 * PS, np.ones(errors.size)) is None


def test_lock_start_garbled():
    errors = np.array(LOCKING) * PS
    with pytest.raises(ValueError, match="flag samples"):
        lock_start(errors, 3, 20 * PS, 60 * PS, np.ones(errors.size - 1))
    with pytest.raises(ValueError, match="window"):
        lock_start(errors[:2], 3, 20 * PS, 60 * PS, np.ones(2))


def test_first_change(t):
    band0 = flag_wave(t, 40e-9, 2 * t[-1])
    band1 = flag_wave(t, 10e-9, 70e-9)

    assert first_change(t, [band0, band1], VDD, 20e-9) == pytest.approx(40e-9, abs=1 * PS)
    assert first_change(t, [band1, band0], VDD, 20e-9) == pytest.approx(40e-9, abs=1 * PS)
    assert first_change(t, [band0, band1], VDD, 50e-9) == pytest.approx(70e-9, abs=1 * PS)
    assert first_change(t, [band0, band1], VDD, 5e-9) == pytest.approx(10e-9, abs=1 * PS)
    assert first_change(t, [band0, band1], VDD, 80e-9) is None


def test_first_change_missing_input(t):
    with pytest.raises(ValueError, match="no signals"):
        first_change(t, [], VDD, 0)
    with pytest.raises(ValueError, match="differ in shape"):
        first_change(t, [np.zeros(t.size - 2)], VDD, 0)


def test_comparison_ends(t):
    delays = TREF + np.array([300, 300, 300, 300, 300, 300, 2000, 2000, 2000, 2000, 2000, 2000]) * PS
    phases = line(t, delays)
    stop = START + 8.5 * TREF
    phases[6] = np.where(t < stop, phases[6], VDD)
    paths, periods = edge_paths(t, phases, VDD)
    ends = comparison_ends(paths, periods)

    # whole rows end at phi9, lost rows half a period after phi5
    launch = START + TREF * (np.arange(ends.size) + 1.5)
    whole = launch + delays[1:1 + ends.size]
    lost = launch + 5 * delays[1:1 + ends.size] / 9 + TREF / 2
    expected = np.where(np.isfinite(paths[:, -1]), whole, lost)
    assert np.isnan(paths[-1, -1])
    assert ends == pytest.approx(expected, abs=0.1 * PS)


def test_comparison_ends_garbled():
    paths = np.array([[1.0, 2.0], [3.0, np.nan]])
    with pytest.raises(ValueError, match="periods"):
        comparison_ends(paths, [10.0])
    with pytest.raises(ValueError, match="launch"):
        comparison_ends(np.array([[np.nan, 2.0]]), [10.0])
