import math

import numpy as np
import pytest

from giet_lattice.srlpf.measure import f3db_from_step
from giet_lattice.srlpf.zmodel import (
    Filter, attenuation_db, calibration_tau, dc_gain, f3db, frame_matrices, n_for_cutoff, offset_passes, response,
    single_pole_f3db, single_pole_tau, x_for_cutoff,
)

R = 8.66e6
C = 16e-12
CLOCK = 200e-9
FRAME = 250e-6


def ideal(**changes):
    return Filter(r=R, c=(C, C, C, C), **changes)


@pytest.fixture(scope="module")
def n_40():
    return n_for_cutoff(ideal(), 40.0)


def stage_a(n_on, r=R, c=C):
    return math.exp(-n_on * CLOCK / (r * c))


# ideal filter against the cascade

def test_ideal_model_is_four_first_order_sections():
    n_on = 100
    a = stage_a(n_on)
    freqs = np.array([0.0, 5.0, 40.0, 400.0, 1999.0])
    z = np.exp(2j * np.pi * freqs * FRAME)
    # the state update holds VIN's effect until the next frame
    cascade = ((1 - a) / (1 - a / z)) ** 4 / z
    assert np.allclose(response(ideal(), n_on, freqs), cascade, rtol=1e-12, atol=1e-15)


def test_matrix_shapes():
    a, b, c = frame_matrices(ideal(), 100)
    assert a.shape == (6, 6) and b.shape == (6, 1) and c.shape == (1, 6)
    assert c.tolist() == [[0, 0, 0, 1, 0, 0]]


def test_40hz_design_point(n_40):
    assert f3db(ideal(), n_40) == pytest.approx(40.0, rel=1e-6)
    assert stage_a(n_40) == pytest.approx(0.8656, rel=1e-3)
    assert x_for_cutoff(ideal()) == pytest.approx(0.1443, rel=1e-3)


def test_one_stage_near_92hz(n_40):
    single = single_pole_f3db(R, C, n_40 * CLOCK, FRAME)
    assert single == pytest.approx(92.0, rel=5e-3)
    # four equal stages are 12 dB down where one is 3 dB down
    four = abs(response(ideal(), n_40, [single])[0])
    assert four == pytest.approx(0.25, rel=1e-9)


def test_attenuation_at_400hz(n_40):
    assert attenuation_db(ideal(), n_40) == pytest.approx(51.4, abs=0.1)


def test_attenuation_with_c2_missing(n_40):
    three = Filter(r=R, c=(C, 0.0, C, C))
    assert attenuation_db(three, n_40, 400.0) == pytest.approx(38.6, abs=0.1)
    assert dc_gain(three, n_40) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(80, 120), (120, 80), (59, 60), (186, 185)])
def test_cutoff_grows_with_on_time(first, second):
    assert (f3db(ideal(), first) < f3db(ideal(), second)) == (first < second)


def test_cutoff_nearly_proportional_to_on_time():
    ratio = f3db(ideal(), 150) / f3db(ideal(), 75)
    assert 1.9 < ratio < 2.1


@pytest.mark.parametrize("parasitics", [
    {},
    {"c_s": 100e-15, "c_far": 20e-15},
    {"c_s": 140e-15, "c_far": 20e-15, "c_out": 50e-15, "r_switch": 50e3},
])
def test_dc_gain_is_one(parasitics):
    assert dc_gain(ideal(**parasitics), 100) == pytest.approx(1.0, abs=1e-9)


# charge sharing at S and at the far end of R

def test_parasitics_raise_the_cutoff(n_40):
    shift = f3db(ideal(c_s=100e-15, c_far=20e-15), n_40) / f3db(ideal(), n_40) - 1
    assert 0.01 < shift < 0.08


@pytest.mark.parametrize("parasitics", [{"c_s": 100e-15}, {"c_far": 20e-15}])
def test_each_parasitic_raises_the_cutoff(n_40, parasitics):
    assert f3db(ideal(**parasitics), n_40) > f3db(ideal(), n_40)


def test_larger_input_node_raises_the_cutoff_more(n_40):
    small = f3db(ideal(c_s=75e-15), n_40)
    large = f3db(ideal(c_s=140e-15), n_40)
    assert f3db(ideal(), n_40) < small < large


def test_calibration_sees_r_c4_and_its_loads():
    filt = ideal(c_s=100e-15, c_far=20e-15, c_out=50e-15, r_switch=40e3)
    assert calibration_tau(filt) == pytest.approx((R + 40e3) * (C + 50e-15 + 20e-15), rel=1e-12)


def test_parasitics_lower_x():
    assert x_for_cutoff(ideal(c_s=100e-15, c_far=20e-15)) < x_for_cutoff(ideal())


# limits and bad input

def test_on_time_fit_limit():
    frame_matrices(ideal(), 285.5)
    with pytest.raises(ValueError):
        frame_matrices(ideal(), 285.6)


@pytest.mark.parametrize("n_on", [0.0, -1.0, math.nan, math.inf])
def test_bad_on_time_fails(n_on):
    with pytest.raises(ValueError):
        frame_matrices(ideal(), n_on)


@pytest.mark.parametrize("filt", [
    Filter(r=R, c=(C, C, C)),
    Filter(r=0.0, c=(C, C, C, C)),
    Filter(r=math.nan, c=(C, C, C, C)),
    Filter(r=R, c=(C, -C, C, C)),
    Filter(r=R, c=(C, C, C, C), c_s=-1e-15),
    Filter(r=R, c=(C, C, C, C), c_far=math.nan),
])
def test_bad_filter_fails(filt):
    with pytest.raises(ValueError):
        frame_matrices(filt, 100)


@pytest.mark.parametrize("freqs", [[], [math.nan], [10.0, math.inf]])
def test_bad_frequencies_fail(freqs):
    with pytest.raises(ValueError):
        response(ideal(), 100, freqs)


def test_no_3db_point_fails():
    # with a tiny R every stage settles fully, so the response is flat
    with pytest.raises(ValueError):
        f3db(Filter(r=1.0, c=(C, C, C, C)), 100)


@pytest.mark.parametrize("target", [200.0, 0.0, -40.0, math.nan])
def test_unreachable_cutoff_fails(target):
    with pytest.raises(ValueError):
        n_for_cutoff(ideal(), target)


# one switched RC

def test_single_pole_always_on():
    # sampled every T = RC/64, an always-on RC lies (T/RC)^2/12 above 1/(2 pi R C)
    natural = 1 / (2 * math.pi * 2e6 * 320e-12)
    value = single_pole_f3db(2e6, 320e-12, 10e-6, 10e-6)
    assert value == pytest.approx(natural * (1 + (1 / 64) ** 2 / 12), rel=1e-8)
    assert single_pole_tau(2.6e6, 535e-12, 1e-3, 1e-3) == pytest.approx(1.391e-3, rel=1e-3)


def test_single_pole_ten_percent_duty():
    value = single_pole_f3db(2e6, 320e-12, 0.1e-3, 1e-3)
    assert value == pytest.approx(24.9187, rel=1e-5)
    assert value == pytest.approx(1 / (2 * math.pi * 2e6 * 320e-12) / 10, rel=5e-3)


# 200 Hz natural cutoff in a 1 ms frame
RC_200 = 1 / (2 * math.pi * 200.0)


@pytest.mark.parametrize("on_time", [1e-3 * (1 - 1e-9), 1e-3])
def test_single_pole_whole_frame_edge(on_time):
    assert single_pole_f3db(1e6, RC_200 / 1e6, on_time, 1e-3) == pytest.approx(233.9135, rel=1e-6)


def test_single_pole_past_the_whole_frame_fails():
    with pytest.raises(ValueError, match="exceeds the frame"):
        single_pole_f3db(1e6, RC_200 / 1e6, 1e-3 * (1 + 1e-9), 1e-3)


@pytest.mark.parametrize("on_time", [1e-3, 0.999e-3, 0.1e-3])
def test_single_pole_matches_a_frame_sampled_step(on_time):
    a = math.exp(-on_time / RC_200)
    samples = 1 - a ** np.arange(600)
    measured = f3db_from_step(samples, 1e-3)
    assert measured == pytest.approx(single_pole_f3db(1e6, RC_200 / 1e6, on_time, 1e-3), rel=1e-9)


def test_single_pole_thirty_percent_duty():
    assert single_pole_tau(2.6e6, 535e-12, 3e-6, 10e-6) == pytest.approx(4.637e-3, rel=1e-3)


def test_single_pole_matches_one_stage_of_the_model():
    a = stage_a(100)
    omega = 2 * np.pi * single_pole_f3db(R, C, 100 * CLOCK, FRAME) * FRAME
    assert abs((1 - a) / (1 - a * np.exp(-1j * omega))) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("function", [single_pole_f3db, single_pole_tau])
@pytest.mark.parametrize("args", [
    (2e6, 320e-12, 1.001e-3, 1e-3),
    (2e6, 320e-12, 0.0, 1e-3),
    (0.0, 320e-12, 1e-4, 1e-3),
    (2e6, math.nan, 1e-4, 1e-3),
    (2e6, 320e-12, 1e-4, -1e-3),
])
def test_single_pole_bad_input_fails(function, args):
    with pytest.raises(ValueError):
        function(*args)


@pytest.mark.parametrize("a, reaches", [(0.18, True), (0.165, False), (0.1, False), (0.0, False)])
def test_single_pole_3db_point_near_half_frame_rate(a, reaches):
    # the 3 dB point reaches half the frame rate at a = 3 - 2 sqrt(2)
    on_time, frame = 0.5e-3, 1e-3
    rc = on_time / -math.log(a) if a > 0 else 1e-12
    if reaches:
        assert 400.0 < single_pole_f3db(1e6, rc / 1e6, on_time, frame) < 500.0
    else:
        with pytest.raises(ValueError):
            single_pole_f3db(1e6, rc / 1e6, on_time, frame)



# the selector's offset at C4

def test_offset_passes_four_times_without_charge_sharing():
    plain = Filter(r=8.66e6, c=(16e-12,) * 4)
    assert offset_passes(plain, 100) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("c_s, low, high", [(100e-15, 3.80, 3.95), (221.4e-15, 3.6, 3.8)])
def test_charge_at_s_hands_part_of_each_pass_back(c_s, low, high):
    shared = Filter(r=8.66e6, c=(16e-12,) * 4, c_s=c_s, c_far=30.6e-15, c_out=65.5e-15)
    assert low < offset_passes(shared, 92) < high


def test_more_charge_at_s_leaves_fewer_passes():
    passes = [offset_passes(Filter(r=8.66e6, c=(16e-12,) * 4, c_s=c_s), 92) for c_s in (100e-15, 200e-15)]
    assert passes[0] > passes[1]


def test_offset_source_must_be_named():
    with pytest.raises(ValueError, match="VIN or VOS"):
        frame_matrices(Filter(r=8.66e6, c=(16e-12,) * 4), 100, source=3)
