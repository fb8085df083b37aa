# ----------------------------------------------------------------------------
# test_tracking.py       settled error and sampled values on known data
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tenon.tracking import geometric_limit, settled_error, values_at

PS = 1e-12


# ============================================================================
# Settled error and drift
# ============================================================================

def test_settled_error_of_a_decay():
    # 150 ps decaying by 0.8 a cycle toward a 12 ps offset
    errors = 12 * PS + 138 * PS * 0.8 ** np.arange(13)

    mean, drift = settled_error(errors, 5)
    assert mean == pytest.approx(12 * PS + 138 * PS * np.mean(0.8 ** np.arange(8, 13)),
                                 abs=0.001 * PS)
    assert drift == pytest.approx(138 * PS * (np.mean(0.8 ** np.arange(8, 13))
                                              - np.mean(0.8 ** np.arange(3, 8))),
                                  abs=0.001 * PS)
    assert drift < 0


def test_settled_error_keeps_the_sign_and_scale():
    errors = np.concatenate([np.full(4, 40 * PS), np.full(4, 20 * PS)])

    assert settled_error(errors, 4) == pytest.approx((20 * PS, -20 * PS), abs=0.001 * PS)
    assert settled_error(-errors, 4) == pytest.approx((-20 * PS, 20 * PS), abs=0.001 * PS)
    assert settled_error(errors[::-1], 4) == pytest.approx((40 * PS, 20 * PS), abs=0.001 * PS)
    assert settled_error(2 * errors, 4)[0] == pytest.approx(40 * PS, abs=0.001 * PS)


def test_settled_error_uses_only_the_last_windows():
    errors = np.concatenate([[np.nan, 3000 * PS], np.full(6, 9 * PS)])

    assert settled_error(errors, 3) == pytest.approx((9 * PS, 0.0), abs=0.001 * PS)


def test_settled_error_lost_edge_fails():
    errors = np.full(10, 9 * PS)
    errors[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        settled_error(errors, 4)

    errors = np.full(10, 9 * PS)
    errors[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        settled_error(errors, 4)


@pytest.mark.parametrize("last", [0, 6])
def test_settled_error_short_record_fails(last):
    with pytest.raises(ValueError, match="two windows"):
        settled_error(np.full(11, 9 * PS), last)


# ============================================================================
# Values at given times
# ============================================================================

def test_values_at_a_ramp():
    t = np.linspace(0, 10e-9, 101)
    ramp = 0.7 + 0.01 * t / 1e-9

    assert values_at(t, ramp, [2.5e-9, 7.25e-9]) == pytest.approx([0.725, 0.7725], abs=1e-9)


def test_values_at_outside_the_record_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="outside the record"):
        values_at(t, np.ones(t.size), [5e-9, 11e-9])


def test_values_at_garbled_record_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="differ in shape"):
        values_at(t, np.ones(t.size - 1), [5e-9])
    with pytest.raises(ValueError, match="NaN"):
        values_at(t, np.ones(t.size), [np.nan])


# ============================================================================
# Geometric limit
# ============================================================================

@pytest.mark.parametrize("ratio", [0.7, -0.4])
def test_geometric_limit_of_a_decay(ratio):
    errors = 50 * PS - 160 * PS * ratio ** np.arange(13)

    limit, fitted = geometric_limit(errors, 6)
    assert limit == pytest.approx(50 * PS, abs=0.001 * PS)
    assert fitted == pytest.approx(ratio, abs=1e-6)


def test_geometric_limit_keeps_the_sign_and_scale():
    errors = -45 * PS + 100 * PS * 0.8 ** np.arange(13)

    assert geometric_limit(errors, 6)[0] == pytest.approx(-45 * PS, abs=0.001 * PS)
    assert geometric_limit(-errors, 6)[0] == pytest.approx(45 * PS, abs=0.001 * PS)
    assert geometric_limit(2 * errors, 6)[0] == pytest.approx(-90 * PS, abs=0.001 * PS)


def test_geometric_limit_of_a_settled_run():
    assert geometric_limit(np.full(8, 9 * PS), 6) == pytest.approx((9 * PS, 0.0))


@pytest.mark.parametrize("ratio", [1.0, 1.3, 0.97])
def test_geometric_limit_growth_fails(ratio):
    errors = 10 * PS * ratio ** np.arange(10) + PS * np.arange(10) * (ratio == 1.0)
    with pytest.raises(ValueError, match="not a geometric decay"):
        geometric_limit(errors, 6)


def test_geometric_limit_garbled_input_fails():
    errors = 50 * PS - 160 * PS * 0.7 ** np.arange(13)
    errors[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        geometric_limit(errors, 6)
    with pytest.raises(ValueError, match="at least 4"):
        geometric_limit(errors[:3], 3)
    with pytest.raises(ValueError, match="at least 4"):
        geometric_limit(errors[:5], 6)
