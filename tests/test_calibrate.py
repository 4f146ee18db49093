import math

import pytest

from giet_lattice.srlpf.calibrate import Calibration, calibrate, retarget
from giet_lattice.srlpf.zmodel import Filter, f3db, x_for_cutoff

CLOCK = 200e-9
R = 8.66e6
C = 16e-12


def with_n(n_exact):
    return calibrate(n_exact * CLOCK, 1.0)


@pytest.mark.parametrize("n_exact, n", [(100.4, 100), (100.6, 101), (100.49, 100), (100.51, 101)])
def test_rounding(n_exact, n):
    result = with_n(n_exact)
    assert result.n_exact == pytest.approx(n_exact, rel=1e-12)
    assert (result.n, result.code, result.clamped) == (n, n - 59, False)


# a binary clock keeps n_exact exactly on the tie; round() would give 100, 102, 58 and 186
@pytest.mark.parametrize("n_exact, n, code, clamped", [
    (100.5, 101, 42, False),
    (101.5, 102, 43, False),
    (58.5, 59, 0, False),
    (186.5, 186, 127, True),
])
def test_tie_rounds_up(n_exact, n, code, clamped):
    clock = 2.0 ** -22
    result = calibrate(n_exact * clock, 1.0, clock=clock)
    assert result.n_exact == n_exact
    assert (result.n, result.code, result.clamped) == (n, code, clamped)


@pytest.mark.parametrize("n_exact, n, code, clamped", [
    (59.0, 59, 0, False),
    (58.51, 59, 0, False),
    (58.49, 59, 0, True),
    (58.0, 59, 0, True),
    (186.0, 186, 127, False),
    (186.49, 186, 127, False),
    (186.51, 186, 127, True),
    (187.0, 186, 127, True),
])
def test_code_ends(n_exact, n, code, clamped):
    result = with_n(n_exact)
    assert (result.n, result.code, result.clamped) == (n, code, clamped)


def test_typical_part():
    tau = R * C
    result = calibrate(tau, x_for_cutoff(Filter(r=R, c=(C, C, C, C))))
    assert result == Calibration(tau=tau, n_exact=pytest.approx(100.0, abs=0.1), n=100, code=41, clamped=False)


def test_half_r_clamps_near_47hz():
    x = x_for_cutoff(Filter(r=R, c=(C, C, C, C)))
    result = calibrate(R * C / 2, x)
    assert (result.n, result.code, result.clamped) == (59, 0, True)
    assert f3db(Filter(r=R / 2, c=(C, C, C, C)), result.n) == pytest.approx(47.2, abs=0.1)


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
    from giet_lattice.srlpf import kit, zmodel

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
