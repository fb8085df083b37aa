# ----------------------------------------------------------------------------
# test_model.py          tests of the sampled loop model
# ----------------------------------------------------------------------------
import importlib.util
import math
import re
from pathlib import Path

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


def flat_pump(icp=150e-6, cf=5e-12):
    return model.Pump(levels=(0.4, 0.85, 1.3), icp=(icp, icp, icp), offset_s=0.0, cf=cf,
                      guard_s=8e-9, override_up_v=0.02, override_dn_v=0.02,
                      gap_v={(80, 1): -0.2, (80, 0): -0.25, (40, 1): -0.3, (40, 0): -0.35})


def bias():
    return model.Bias(vmid=0.85, vref_lo=0.45, vref_hi=1.25, preset_tau_s=150e-9, vdd=1.8)


# ============================================================================
# Bandwidth
# ============================================================================

def test_bandwidth_known_answers():
    assert model.bandwidth(0.111, TREF) == pytest.approx(1.5e6, rel=0.01)
    assert model.bandwidth(0.456, TREF) == pytest.approx(8.0e6, rel=0.01)


def test_bandwidth_over_the_nyquist_gain_is_nyquist():
    # |H| at Nyquist is g / (2 - g): 0.80 still falls 3 dB below Nyquist,
    # 0.85 and 1.6 never do, and their figure is fref / 2
    edge = 2 / (1 + math.sqrt(2))
    assert model.bandwidth(edge - 0.03, TREF) < 0.5 / TREF
    assert model.bandwidth(edge - 0.03, TREF) > 0.3 / TREF
    assert model.bandwidth(edge + 0.02, TREF) == pytest.approx(0.5 / TREF)
    assert model.bandwidth(1.6, TREF) == pytest.approx(0.5 / TREF)


def test_bandwidth_rejects_unstable_gain():
    with pytest.raises(ValueError):
        model.bandwidth(2.5, TREF)


def test_factor_two_in_pump_current_or_capacitor_is_seen():
    line = exponential_line()
    base = model.Loop(line, flat_pump(), bias()).loop_gain(0, 0.85)
    double_icp = model.Loop(line, flat_pump(icp=300e-6), bias()).loop_gain(0, 0.85)
    double_cf = model.Loop(line, flat_pump(cf=10e-12), bias()).loop_gain(0, 0.85)
    # Kdl = D at 0.85 V, 12.5 ns/V; g = 12.5n x 150u / 5p = 0.375
    assert base == pytest.approx(0.375, rel=0.01)
    assert double_icp == pytest.approx(2 * base, rel=0.01)
    assert double_cf == pytest.approx(base / 2, rel=0.01)


# ============================================================================
# Line
# ============================================================================

def test_line_delay_inverse_and_dead_limit():
    line = exponential_line(dead_periods=1.8)
    assert line.delay(0, 0.85) == pytest.approx(12.5e-9, rel=1e-3)
    assert line.delay(1, 0.85) == pytest.approx(15e-9, rel=1e-3)
    assert line.vctl_for(0, 10e-9) == pytest.approx(0.85 - math.log(0.8), abs=2e-3)
    assert line.vctl_for(0, 1e-6) is None
    assert line.alive(0, 0.85, TREF)
    assert not line.alive(7, 0.0, TREF)


def test_line_rejects_rising_delay():
    levels = np.tile(np.linspace(0.0, 1.8, model.LEVELS), (model.BANDS, 1))
    delays = np.tile(np.linspace(5e-9, 20e-9, model.LEVELS), (model.BANDS, 1))
    with pytest.raises(ValueError):
        model.Line(levels, delays, math.inf)


def test_phase_step_decays_by_loop_gain():
    loop = model.Loop(exponential_line(), flat_pump(icp=30e-6), bias())
    errors = loop.phase_step(0, TREF, 100e-12, 6)
    g = loop.loop_gain(0, loop.line.vctl_for(0, TREF))
    assert errors[0] == pytest.approx(100e-12, rel=1e-3)
    assert errors[1] / errors[0] == pytest.approx(1 - g, abs=0.01)
    assert np.all(np.diff(errors) < 0)


def test_pump_guard_and_sign():
    pump = flat_pump()
    assert pump.step(0.85, 1e-9) > 0
    assert pump.step(0.85, -1e-9) < 0
    assert pump.step(0.85, 50e-9) == pytest.approx(pump.step(0.85, 8e-9))


# ============================================================================
# Bench outputs
# ============================================================================

def test_garbled_bench_output_fails():
    with pytest.raises(ValueError):
        model.read_figures("icp_ua = 150\noffset_ps = nonsense\n")
    figures = model.read_figures("icp_ua = 150\n")
    with pytest.raises(ValueError):
        model.fit_pump(figures, {"ib_cp_ua": 10, "vmid_v": 0.85})


def test_pump_fit_needs_only_the_charge_runs_that_the_fit_runs():
    figures = {"icp_lo_ua": 12.0, "icp_ua": 15.0, "icp_hi_ua": 14.0, "ibp_ua": 10.0,
               "offset_ps": 3.0, "override_up_mv": 20.0, "override_dn_mv": 19.0,
               "override_up_fc": 100.0}
    for freq in (80, 40):
        for held in (1, 0):
            figures[f"guard_{freq}_{held}_ns"] = 8.5
            figures[f"gap_{freq}_{held}_net_v"] = -0.1
    pump = model.fit_pump(figures, {"ib_cp_ua": 10, "vmid_v": 0.85})
    assert pump.current(0.85) == pytest.approx(15e-6)


def model_bench():
    root = Path(__file__).resolve().parents[1]
    spec = importlib.util.spec_from_file_location("model_bench", root / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_fit_parameters_are_parameters_of_their_decks():
    root = Path(__file__).resolve().parents[1]
    bench = model_bench()
    for name, values in bench.FIT_PARAMS.items():
        text = (root / "benches" / f"{name}.sp").read_text()
        for key in values:
            assert re.search(rf"^\.param\s+{key}\s*=", text, re.MULTILINE), (name, key)
    for name, count in bench.FIT_STARTS.items():
        text = (root / "benches" / f"{name}.sp").read_text()
        for key in ("start_only", "start_level"):
            assert re.search(rf"^\.param\s+{key}\s*=\s*0\s*$", text, re.MULTILINE), (name, key)
        assert f'"{name}_op{{$k}}.txt"' in text, name
        assert re.search(rf"^\s*foreach k {' '.join(map(str, range(count)))}$", text, re.MULTILINE), name


def test_start_nodes_select_the_level_and_flag_a_false_operating_point(capsys):
    bench = model_bench()
    points = [{"vline": 1.8, "p0": 1.2, "xline.xs0.t": 0.31, "xl0.b2": 1.79},
              {"vline": 1.8, "p0": 1.1, "xline.xs0.t": 0.25, "xl0.b2": 240.0}]
    lines = bench.start_nodes("model_line", points)
    assert lines == [".param start_level=0",
                     ".nodeset v(xline.xs0.t)={start_level == 0 ? 0.31 : 0.25}",
                     ".nodeset v(xl0.b2)={start_level == 0 ? 1.79 : 240}"]
    assert "start point 1 has 1 nodes outside the supplies, xl0.b2 at 240 V" in capsys.readouterr().out
    with pytest.raises(RuntimeError):
        bench.start_nodes("model_line", [{"vline": 1.8}])
    with pytest.raises(RuntimeError):
        bench.start_nodes("model_line", [points[0], {"vline": 1.8, "xline.xs0.t": 0.25}])


def test_fit_round_trip():
    loop = model.Loop(exponential_line(1.8), flat_pump(), bias())
    again = model.loop_from_json(model.loop_to_json(loop))
    assert again.line.delay(3, 0.7) == pytest.approx(loop.line.delay(3, 0.7))
    assert again.pump.gap_step(TREF, True) == loop.pump.gap_step(TREF, True)
    assert again.line.dead_periods == 1.8


def test_agreement_known_answer_and_bad_input():
    measured = [100e-12, 60e-12, 30e-12]
    assert model.agreement_pct([100e-12, 50e-12, 30e-12], measured) == pytest.approx(10)
    assert model.agreement_pct(measured, [100e-12, 50e-12, 30e-12]) == pytest.approx(10)
    with pytest.raises(ValueError):
        model.agreement_pct([1e-12], measured)
    with pytest.raises(ValueError):
        model.agreement_pct([math.nan, 0, 0], measured)


def test_decay_known_answers():
    ratios, mean = model.decay([800e-12, 400e-12, 100e-12, 50e-12, 25e-12, 1e-12], 4)
    assert ratios == pytest.approx([0.5, 0.25, 0.5, 0.5])
    assert mean == pytest.approx((25 / 800) ** 0.25)
    ratios, mean = model.decay([-90e-12, -60e-12, -40e-12], 2)
    assert ratios == pytest.approx([2 / 3, 2 / 3])
    assert mean == pytest.approx(2 / 3)


def test_decay_keeps_the_sign_of_a_crossing():
    ratios, mean = model.decay([100e-12, -50e-12, 25e-12], 2)
    assert ratios == pytest.approx([-0.5, -0.5])
    assert mean == pytest.approx(0.5)


@pytest.mark.parametrize("errors", [[100e-12, 50e-12, 25e-12],
                                    [100e-12, math.nan, 25e-12, 10e-12],
                                    [100e-12, 0.0, 25e-12, 10e-12],
                                    [[100e-12, 50e-12], [25e-12, 10e-12]]])
def test_decay_rejects_a_short_or_garbled_series(errors):
    with pytest.raises(ValueError):
        model.decay(errors, 3)


# ============================================================================
# Samplers and lock time
# ============================================================================

def test_sample_word_at_one_and_longer_delays():
    assert harness.sample_word(1.0) == 0b000001111
    assert harness.sample_word(1.2) == 0b110000111
    assert harness.sample_word(0.8) == 0b000011111


def record(cycle, error, vctl=0.85, over=False):
    return harness.Record(cycle=cycle, time_ps=0, tref=TREF, band=0, vctl=vctl,
                          delay=TREF + error, alive=True, force_up=False, force_dn=False,
                          pd_rst=False, lock=False, cal_fail=False, over=over, under=False)


def test_lock_cycles_counts_to_the_last_entry_into_lock():
    b = bias()
    errors = [500e-12, 200e-12, 50e-12, 70e-12, 30e-12, 10e-12, 5e-12]
    records = [record(k + 1, e) for k, e in enumerate(errors)]
    assert harness.lock_cycles(records, 1, b) == 4
    records[-2] = record(6, 10e-12, over=True)
    assert harness.lock_cycles(records, 1, b) == 6
    records[-1] = record(7, 5e-12, vctl=1.4)
    assert harness.lock_cycles(records, 1, b) is None


def test_locked_gain_uses_the_period_not_the_band_delay():
    loop = model.Loop(exponential_line(), flat_pump(), bias())
    # relative sensitivity 1/V everywhere, so g = Tref x Icp / Cf wherever the lock sits
    assert loop.loop_gain_locked(3, 0.5, TREF) == pytest.approx(0.375, rel=0.01)
    assert loop.loop_gain_locked(0, 1.2, 2 * TREF) == pytest.approx(0.75, rel=0.01)


def test_lock_output_cycles_counts_the_rise_after_a_drop():
    records = [record(k + 1, 0.0) for k in range(6)]
    for r, level in zip(records, [1, 0, 0, 1, 1, 1]):
        r.lock = bool(level)
    assert harness.lock_output_cycles(records, 1) == 3
    for r in records:
        r.lock = True
    assert harness.lock_output_cycles(records, 1) == 0
    for r in records:
        r.lock = False
    assert harness.lock_output_cycles(records, 1) is None


def test_line_sorts_levels_that_cross():
    line = exponential_line()
    levels = line.levels.copy()
    delays = line.delays.copy()
    levels[:, [6, 7]] = levels[:, [7, 6]]
    delays[:, [6, 7]] = delays[:, [7, 6]]
    crossed = model.Line(levels, delays, math.inf)
    assert crossed.delay(2, 1.4) == pytest.approx(line.delay(2, 1.4), rel=1e-6)
    levels[:, 7] = levels[:, 6]
    with pytest.raises(ValueError):
        model.Line(levels, delays, math.inf)
