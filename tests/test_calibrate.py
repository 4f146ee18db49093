import math

import pytest

from giet_lattice.srlpf import timing
from giet_lattice.srlpf.calibrate import Calibration, calibrate, retarget
from giet_lattice.srlpf.zmodel import Filter, f3db, x_for_cutoff

CLOCK = 200e-9
R = 8.66e6
C = 16e-12
BASE = timing.BASE
TOP = BASE + 127
# S, R's far end with the cap switches and the buffer's input at tt and 1 V, as the sizing report gives them
C_S = 221.4e-15
C_FAR = 30.6e-15
C_OUT = 65.5e-15


def with_n(n_exact):
    return calibrate(n_exact * CLOCK, 1.0)


@pytest.mark.parametrize("n_exact, n", [(100.4, 100), (100.6, 101), (100.49, 100), (100.51, 101)])
def test_rounding(n_exact, n):
    result = with_n(n_exact)
    assert result.n_exact == pytest.approx(n_exact, rel=1e-12)
    assert (result.n, result.code, result.clamped) == (n, n - BASE, False)


# a binary clock keeps n_exact exactly on the tie; round() would give 100, 102, BASE - 1 and TOP
@pytest.mark.parametrize("n_exact, n, code, clamped", [
    (100.5, 101, 101 - BASE, False),
    (101.5, 102, 102 - BASE, False),
    (BASE - 0.5, BASE, 0, False),
    (TOP + 0.5, TOP, 127, True),
])
def test_tie_rounds_up(n_exact, n, code, clamped):
    clock = 2.0 ** -22
    result = calibrate(n_exact * clock, 1.0, clock=clock)
    assert result.n_exact == n_exact
    assert (result.n, result.code, result.clamped) == (n, code, clamped)


@pytest.mark.parametrize("n_exact, n, code, clamped", [
    (BASE, BASE, 0, False),
    (BASE - 0.49, BASE, 0, False),
    (BASE - 0.51, BASE, 0, True),
    (BASE - 1.0, BASE, 0, True),
    (TOP, TOP, 127, False),
    (TOP + 0.49, TOP, 127, False),
    (TOP + 0.51, TOP, 127, True),
    (TOP + 1.0, TOP, 127, True),
])
def test_code_ends(n_exact, n, code, clamped):
    result = with_n(n_exact)
    assert (result.n, result.code, result.clamped) == (n, code, clamped)


def test_typical_part():
    tau = R * C
    result = calibrate(tau, x_for_cutoff(Filter(r=R, c=(C, C, C, C))))
    assert result == Calibration(tau=tau, n_exact=pytest.approx(100.0, abs=0.1), n=100, code=100 - BASE,
                                 clamped=False)


def test_half_r_clamps_near_42hz():
    # with the charge shared at S, R's far end and C4, tt needs about 92 clocks and half of R about 46
    design = Filter(r=R, c=(C, C, C, C), c_s=C_S, c_far=C_FAR, c_out=C_OUT)
    result = calibrate(R / 2 * (C + C_FAR + C_OUT), x_for_cutoff(design))
    assert (result.n, result.code, result.clamped) == (BASE, 0, True)
    cutoff = f3db(Filter(r=R / 2, c=(C, C, C, C), c_s=C_S, c_far=C_FAR, c_out=C_OUT), result.n)
    assert cutoff == pytest.approx(42.4, abs=0.1) and cutoff > 42.0


def test_other_base():
    result = calibrate(100 * CLOCK, 1.0, base=50)
    assert (result.n, result.code, result.clamped) == (100, 50, False)


@pytest.mark.parametrize("tau, x", [
    (0.0, 0.1443),
    (-1e-4, 0.1443),
    (math.nan, 0.1443),
    (math.inf, 0.1443),
    (1.4e-4, 0.0),
    (1.4e-4, -0.1443),
    (1.4e-4, math.nan),
])
def test_bad_input_fails(tau, x):
    with pytest.raises(ValueError):
        calibrate(tau, x)


def test_retarget_carries_a_code_to_another_temperature():
    from giet_lattice.sim import kit
    from giet_lattice.srlpf import zmodel

    resistor = kit.xhigh_po()
    length = 1180.0
    r_cal = kit.xhigh_po_resistance(0.35, length, 27.0)
    design = zmodel.Filter(r=r_cal, c=(16e-12,) * 4)
    x = zmodel.x_for_cutoff(design)
    tau_cal = zmodel.calibration_tau(design)
    for t_op in (-40.0, 85.0):
        hot_or_cold = zmodel.Filter(r=kit.xhigh_po_resistance(0.35, length, t_op), c=design.c)
        kept = calibrate(tau_cal, x)
        drifted = zmodel.f3db(hot_or_cold, kept.n)
        assert not 38.0 <= drifted <= 42.0
        moved = calibrate(retarget(tau_cal, 27.0, t_op, resistor.tc1, resistor.tc2, resistor.tnom_c), x)
        assert abs(zmodel.f3db(hot_or_cold, moved.n) / 40.0 - 1) <= 0.5 / moved.n + 0.001


def test_retarget_is_the_identity_at_the_calibration_temperature_and_refuses_bad_input():
    assert retarget(1e-4, 27.0, 27.0, -2.47e-3, 2.7e-6) == pytest.approx(1e-4)
    assert retarget(1e-4, 27.0, 85.0, -2.47e-3, 2.7e-6) < 1e-4
    assert retarget(1e-4, 85.0, 27.0, -2.47e-3, 2.7e-6) > 1e-4
    for bad in ((0.0, 27.0, 85.0), (float("nan"), 27.0, 85.0), (1e-4, 27.0, float("inf"))):
        with pytest.raises(ValueError):
            retarget(*bad, -2.47e-3, 2.7e-6)
    with pytest.raises(ValueError):
        retarget(1e-4, 27.0, 500.0, -2.47e-3, 0.0)


# tc1 of -1/64 per kelvin takes R to exactly zero 64 K above tnom, and below zero past it
@pytest.mark.parametrize("hot", [89.0, 100.0])
@pytest.mark.parametrize("where", ["t_cal", "t_op"])
def test_retarget_refuses_temperatures_where_r_vanishes(where, hot):
    temperatures = {"t_cal": 27.0, "t_op": 27.0, where: hot}
    with pytest.raises(ValueError, match=f"no resistance at {hot}"):
        retarget(1e-4, temperatures["t_cal"], temperatures["t_op"], -1 / 64, 0.0)


def test_retarget_refuses_a_second_order_term_that_takes_r_to_zero():
    # tc2 of -1/4096 per square kelvin cancels the one 64 K below tnom
    with pytest.raises(ValueError, match="no resistance at -39"):
        retarget(1e-4, 27.0, -39.0, 0.0, -1 / 4096)
    with pytest.raises(ValueError, match="no resistance at -39"):
        retarget(1e-4, -39.0, 27.0, 0.0, -1 / 4096)


# the followers' lag

def test_lag_is_taken_off_before_n_is_solved():
    # 100 clocks of tau behind 0.6 us of lag, which alone is three clocks
    lagged = calibrate(100.2 * CLOCK + 0.6e-6, 1.0, lag=0.6e-6)
    assert lagged.n_exact == pytest.approx(100.2, rel=1e-12)
    assert lagged.tau == pytest.approx(100.2 * CLOCK, rel=1e-12)
    assert (lagged.n, lagged.clamped) == (100, False)
    assert calibrate(100.2 * CLOCK + 0.6e-6, 1.0).n == 103


def test_lag_just_short_of_tau_is_taken():
    result = calibrate(60 * CLOCK, 1.0, lag=60 * CLOCK * (1 - 1e-9))
    assert result.n_exact == pytest.approx(60e-9, rel=1e-3)
    assert result.clamped and result.code == 0


@pytest.mark.parametrize("lag", [20e-6, 25e-6, -1e-9, math.nan, math.inf, "0.6u"])
def test_lag_that_leaves_no_tau_or_is_garbled_fails(lag):
    with pytest.raises(ValueError):
        calibrate(20e-6, 1.0, lag=lag)
