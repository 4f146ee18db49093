import math

import numpy as np
import pytest

from giet_lattice.srlpf.measure import (
    MeasureError,
    attenuation_from_step,
    band_noise_rms,
    f3db_from_step,
    frame_samples,
    frequency_response,
    require_settled,
    sampled_tone_amplitude,
    settled,
    step_levels,
    step_response,
    tau_632,
    thd_db,
    tone_amplitude,
)

TAU = 2.6e6 * 535e-12
T_STEP = 2e-3
SETTLE = TAU
FRAME = 250e-6
STAGE_A = math.exp(-(59 + 64) * 200e-9 / (8.66e6 * 16e-12))


def exponential_step(before, after, length=12 * TAU, points=20001):
    t = np.linspace(0.0, T_STEP + length, points)
    rise = 1 - np.exp(-np.clip(t - T_STEP, 0.0, None) / TAU)
    return t, before + (after - before) * rise


def first_order_f3db(a, frame, poles=1):
    gain = 2 ** (1 / poles)
    return math.acos((1 + a * a - gain * (1 - a) ** 2) / (2 * a)) / (2 * math.pi * frame)


def first_order_attenuation_db(a, frame, f, poles=1):
    w = 2 * math.pi * f * frame
    power = (1 - a) ** 2 / (1 - 2 * a * math.cos(w) + a * a)
    return -10 * poles * math.log10(power)


def cascade_step(a, poles, count):
    stage = np.ones(count)
    stage[0] = 0.0
    for _ in range(poles):
        output = np.zeros(count)
        for n in range(1, count):
            output[n] = a * output[n - 1] + (1 - a) * stage[n]
        stage = output
    return stage


def jittered_time(end, step, seed=3):
    rng = np.random.default_rng(seed)
    t = np.arange(0.0, end + step, step)
    t[1:-1] += rng.uniform(-0.3 * step, 0.3 * step, t.size - 2)
    return t


# garbled records, every function that reads a trace

def clean_record():
    t = np.linspace(0.0, 1.0, 1001)
    phase = 2 * np.pi * 10 * t
    tone = np.where(t < 0.3, 0.1 * np.sin(phase) + 0.001 * np.sin(3 * phase), 0.0)
    rise = np.where(t < 0.5, 0.0, 1 - np.exp(-np.clip(t - 0.5, 0.0, None) / 0.02))
    return t, tone + rise


READERS = {
    "step_levels": lambda t, v: step_levels(t, v, 0.5, 0.1),
    "tau_632": lambda t, v: tau_632(t, v, 0.5, 0.1),
    "frame_samples": lambda t, v: frame_samples(t, v, 0.025, 0.1, 3),
    "tone_amplitude": lambda t, v: tone_amplitude(t, v, 10.0, 0.0, 2),
    "thd_db": lambda t, v: thd_db(t, v, 10.0, 0.0, 2),
    "band_noise_rms": lambda t, v: band_noise_rms(t, v, 0.0, 500.0),
    "settled": lambda t, v: settled(t, v, 0.5, 0.25, 0.1),
    "require_settled": lambda t, v: require_settled(t, v, 0.5, 0.25, 0.1),
}


def clean_record_rms():
    # full periods of the tone, then geometric sums over the 501 points of the rise
    tone = 150 * (0.1 ** 2 + 0.001 ** 2)
    first = (1 - math.exp(-501 / 20)) / (1 - math.exp(-1 / 20))
    second = (1 - math.exp(-501 / 10)) / (1 - math.exp(-1 / 10))
    return math.sqrt((tone + 501 - 2 * first + second) / 1001)


# linear resampling of 100 points a period costs the tone about 3e-4
CLEAN_FIGURES = {
    "step_levels": pytest.approx((0.0, 1.0), abs=1e-9),
    "tau_632": pytest.approx(0.02, rel=1e-8),
    "frame_samples": pytest.approx([0.099, 0.099, 0.099], abs=1e-12),
    "tone_amplitude": pytest.approx(0.1, rel=1e-3),
    "thd_db": pytest.approx(-40.0, abs=0.05),
    "band_noise_rms": pytest.approx(clean_record_rms(), rel=1e-12),
    "settled": True,
    "require_settled": pytest.approx(0.099, rel=1e-12),
}


def empty(t, v):
    return t[:0], v[:0]


def nan_value(t, v):
    v = v.copy()
    v[500] = np.nan
    return t, v


def inf_time(t, v):
    t = t.copy()
    t[500] = np.inf
    return t, v


def unequal_lengths(t, v):
    return t, v[:-1]


def time_backwards(t, v):
    t = t.copy()
    t[[400, 401]] = t[[401, 400]]
    return t, v


def time_repeated(t, v):
    t = t.copy()
    t[401] = t[400]
    return t, v


@pytest.mark.parametrize("reader", READERS)
def test_clean_record_is_measured(reader):
    assert READERS[reader](*clean_record()) == CLEAN_FIGURES[reader]


@pytest.mark.parametrize("garble", [empty, nan_value, inf_time, unequal_lengths, time_backwards, time_repeated])
@pytest.mark.parametrize("reader", READERS)
def test_garbled_record_fails(reader, garble):
    with pytest.raises(MeasureError):
        READERS[reader](*garble(*clean_record()))


def test_text_record_fails():
    with pytest.raises(MeasureError):
        tau_632(["0", "a"], [0.0, 1.0], 0.5, 0.1)


# 63.2% point

@pytest.mark.parametrize("before, after", [(0.4, 0.6), (1.1, 0.9)])
def test_tau_of_exponential_step(before, after):
    t, v = exponential_step(before, after)
    assert step_levels(t, v, T_STEP, SETTLE) == pytest.approx((before, after), abs=1e-5)
    assert tau_632(t, v, T_STEP, SETTLE) == pytest.approx(TAU, rel=1e-3)


def test_record_cut_before_the_632_point_fails():
    t, v = exponential_step(0.4, 0.6, length=0.5 * TAU)
    with pytest.raises(MeasureError, match="end of the record"):
        tau_632(t, v, T_STEP, 0.1 * TAU)


def long_pole(before, after, taus):
    # 27 ms pole read with a 0.5 ms level window
    tau, window = 27e-3, 0.5e-3
    t = np.arange(0.0, 1e-3 + taus * tau + window, 10e-6)
    t = np.append(t[t < 1e-3 + taus * tau + window - 5e-6], 1e-3 + taus * tau + window)
    v = before + (after - before) * (1 - np.exp(-np.clip(t - 1e-3, 0.0, None) / tau))
    return t, v, tau, window


@pytest.mark.parametrize("before, after", [(0.4, 0.6), (1.1, 0.9)])
@pytest.mark.parametrize("taus", [3.0, 4.0, 5.0, 9.99])
def test_record_short_of_ten_tau_fails(before, after, taus):
    t, v, tau, window = long_pole(before, after, taus)
    with pytest.raises(MeasureError, match="10 tau are needed"):
        tau_632(t, v, 1e-3, window)


@pytest.mark.parametrize("before, after", [(0.4, 0.6), (1.1, 0.9)])
def test_record_past_ten_tau_is_measured_within_the_bound(before, after):
    t, v, tau, window = long_pole(before, after, 10.01)
    error = tau_632(t, v, 1e-3, window) / tau - 1
    assert -1e-4 < error < 0


@pytest.mark.parametrize("place", ["before", "after"])
@pytest.mark.parametrize("fraction, fails", [(0.00095, False), (0.00105, True), (-0.00095, False), (-0.00105, True)])
def test_level_window_movement_limit(place, fraction, fails):
    t, v = exponential_step(0.4, 0.6)
    if place == "before":
        v = v + fraction * 0.2 * np.clip((T_STEP - t) / SETTLE, 0.0, 1.0)
    else:
        v = v + fraction * 0.2 * np.clip((t - (t[-1] - SETTLE)) / SETTLE, 0.0, 1.0)
    if fails:
        with pytest.raises(MeasureError, match="moves"):
            tau_632(t, v, T_STEP, SETTLE)
    else:
        tau_632(t, v, T_STEP, SETTLE)


def test_flat_record_fails():
    t, v = exponential_step(0.5, 0.5)
    with pytest.raises(MeasureError, match="equal"):
        tau_632(t, v, T_STEP, SETTLE)


@pytest.mark.parametrize("t_step", [-1e-4, 0.0, T_STEP + 12 * TAU, T_STEP + 13 * TAU])
def test_step_outside_record_fails(t_step):
    t, v = exponential_step(0.4, 0.6)
    with pytest.raises(MeasureError, match="outside"):
        tau_632(t, v, t_step, SETTLE)


@pytest.mark.parametrize("t_step, settle_window", [(T_STEP, 1.1 * T_STEP), (T_STEP + 11.5 * TAU, TAU)])
def test_settle_window_beyond_record_fails(t_step, settle_window):
    t, v = exponential_step(0.4, 0.6)
    with pytest.raises(MeasureError, match="settle window"):
        step_levels(t, v, t_step, settle_window)


@pytest.mark.parametrize("settle_window", [0.0, -TAU, np.nan])
def test_bad_settle_window_fails(settle_window):
    t, v = exponential_step(0.4, 0.6)
    with pytest.raises(MeasureError):
        tau_632(t, v, T_STEP, settle_window)


# frame sampling

def test_frame_samples_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 10.0, 0.0, 5.0])
    assert frame_samples(t, v, 0.5, 1.0, 3) == pytest.approx([5.0, 5.0, 2.5])
    assert frame_samples(t, v, 0.0, 1.0, 4) == pytest.approx(v)


@pytest.mark.parametrize("t0, frame, count", [(-0.1, 1.0, 3), (0.5, 1.0, 4), (3.5, 1.0, 1)])
def test_frame_point_outside_record_fails(t0, frame, count):
    with pytest.raises(MeasureError, match="outside"):
        frame_samples([0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 0.0, 5.0], t0, frame, count)


@pytest.mark.parametrize("frame, count", [(0.0, 3), (1.0, 0), (1.0, 2.0)])
def test_bad_frame_arguments_fail(frame, count):
    with pytest.raises(MeasureError):
        frame_samples([0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 0.0, 5.0], 0.0, frame, count)


# step to frequency response

def test_step_response_is_normalised():
    samples = 0.9 - 0.2 * (1 - STAGE_A ** np.arange(400))
    h = step_response(samples)
    assert h.size == 399
    assert h.sum() == pytest.approx(1.0, abs=1e-12)
    assert h[:3] == pytest.approx((1 - STAGE_A) * STAGE_A ** np.arange(3), rel=1e-12)


def test_frequency_response_of_short_sequences():
    assert frequency_response([1.0], FRAME, [0.0, 100.0, 2000.0]) == pytest.approx([1, 1, 1])
    assert abs(frequency_response([0.5, 0.5], FRAME, 2000.0)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("level, step", [(0.0, 1.0), (0.9, -0.2)])
def test_first_order_f3db(level, step):
    samples = level + step * (1 - STAGE_A ** np.arange(400))
    expected = first_order_f3db(STAGE_A, FRAME)
    assert f3db_from_step(samples, FRAME) == pytest.approx(expected, rel=5e-4)


def test_four_pole_cascade_f3db_and_attenuation():
    samples = cascade_step(STAGE_A, 4, 600)
    assert f3db_from_step(samples, FRAME) == pytest.approx(first_order_f3db(STAGE_A, FRAME, 4), rel=5e-4)
    expected = first_order_attenuation_db(STAGE_A, FRAME, 400.0, 4)
    assert attenuation_from_step(samples, FRAME, 400.0) == pytest.approx(expected, abs=1e-3)


def test_first_order_attenuation_at_400_hz():
    samples = 1 - STAGE_A ** np.arange(400)
    expected = first_order_attenuation_db(STAGE_A, FRAME, 400.0)
    assert attenuation_from_step(samples, FRAME, 400.0) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("f", [-1.0, 2000.001, np.nan])
def test_attenuation_outside_band_fails(f):
    with pytest.raises(MeasureError):
        attenuation_from_step(1 - STAGE_A ** np.arange(400), FRAME, f)


def test_record_cut_before_settling_fails():
    samples = 1 - STAGE_A ** np.arange(20)
    with pytest.raises(MeasureError, match="move"):
        step_response(samples)
    with pytest.raises(MeasureError, match="move"):
        f3db_from_step(samples, FRAME)


@pytest.mark.parametrize("drift, fails", [(0.00099, False), (0.00101, True), (-0.00099, False), (-0.00101, True)])
def test_settling_tail_limit(drift, fails):
    samples = np.ones(100)
    samples[0] = 0.0
    samples[-10:] += drift * np.linspace(0.0, 1.0, 10)
    if fails:
        with pytest.raises(MeasureError, match="move"):
            step_response(samples)
    else:
        step_response(samples)


@pytest.mark.parametrize("samples", [np.full(50, 0.5), np.r_[0.5, np.ones(10), np.full(40, 0.5)]])
def test_zero_step_fails(samples):
    with pytest.raises(MeasureError, match="zero"):
        f3db_from_step(samples, FRAME)


def test_response_that_never_falls_3db_fails():
    samples = np.r_[0.0, np.ones(50)]
    with pytest.raises(MeasureError, match="never falls"):
        f3db_from_step(samples, FRAME)


# tones

def two_tone_record(end=40e-3):
    t = jittered_time(end, 1e-6)
    v = 0.9 + 0.123 * np.sin(2 * np.pi * 400 * t + 0.7) + 0.3 * np.sin(2 * np.pi * 1000 * t + 0.2)
    return t, v


def test_tone_amplitude_with_dc_and_second_tone():
    t, v = two_tone_record()
    assert tone_amplitude(t, v, 400.0, 5e-3, 10) == pytest.approx(0.123, rel=1e-3)
    assert tone_amplitude(t, v, 1000.0, 5e-3, 25) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("t_start, fails", [(4.9e-3, False), (5.1e-3, True), (-1e-6, True)])
def test_tone_record_length_limit(t_start, fails):
    t, v = two_tone_record(end=30e-3)
    if fails:
        with pytest.raises(MeasureError, match="periods"):
            tone_amplitude(t, v, 400.0, t_start, 10)
    else:
        tone_amplitude(t, v, 400.0, t_start, 10)


@pytest.mark.parametrize("f, periods", [(400.0, 0), (400.0, 2.5), (0.0, 10), (-400.0, 10)])
def test_bad_tone_arguments_fail(f, periods):
    t, v = two_tone_record()
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, f, 5e-3, periods)


def thd_record(second, third):
    t = jittered_time(0.5, 50e-6)
    phase = 2 * np.pi * 10 * t
    v = 0.9 + 0.25 * (np.sin(phase) + second * np.sin(2 * phase + 0.4) + third * np.sin(3 * phase + 1.1))
    return t, v


@pytest.mark.parametrize("second, third", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_thd_sums_harmonics(second, third):
    result = thd_db(*thd_record(second, third), 10.0, 0.05, 4)
    assert result == pytest.approx(-50.0, abs=0.01)
    assert abs(result - 20 * math.log10(max(second, third))) > 0.4


def test_thd_of_pure_sine():
    assert thd_db(*thd_record(0.0, 0.0), 10.0, 0.05, 4) < -100


def test_thd_needs_a_harmonic_and_a_fundamental():
    with pytest.raises(MeasureError):
        thd_db(*thd_record(1e-3, 0.0), 10.0, 0.05, 4, harmonics=1)
    t = np.linspace(0.0, 0.5, 1001)
    with pytest.raises(MeasureError, match="fundamental"):
        thd_db(t, np.full(t.size, 0.9), 10.0, 0.05, 4)


def test_thd_counts_a_distortion_found_only_in_its_last_harmonic():
    t = jittered_time(0.5, 50e-6)
    phase = 2 * np.pi * 10 * t
    v = 0.9 + 0.25 * (np.sin(phase) + 1e-3 * np.sin(5 * phase + 0.7))
    assert thd_db(t, v, 10.0, 0.05, 4, harmonics=5) == pytest.approx(-60.0, abs=0.01)
    assert thd_db(t, v, 10.0, 0.05, 4, harmonics=4) < -100


@pytest.mark.parametrize("amplitude, fails", [(1.1e-9 * 0.9, False), (0.9e-9 * 0.9, True)])
def test_thd_fundamental_floor(amplitude, fails):
    t = jittered_time(0.5, 50e-6)
    v = 0.9 + amplitude * np.sin(2 * np.pi * 10 * t)
    if fails:
        with pytest.raises(MeasureError, match="fundamental"):
            thd_db(t, v, 10.0, 0.05, 4)
    else:
        thd_db(t, v, 10.0, 0.05, 4)


# band noise

DENSITY = 1e-14
RATE = 1e6


def white_noise():
    rng = np.random.default_rng(20240611)
    t = np.arange(2 ** 18) / RATE
    return t, 0.9 + rng.normal(0.0, math.sqrt(DENSITY * RATE / 2), t.size)


def test_white_noise_in_band():
    t, v = white_noise()
    assert band_noise_rms(t, v, 10.0, 10e3) == pytest.approx(math.sqrt(DENSITY * (10e3 - 10.0)), rel=0.05)


def test_full_band_matches_record_rms():
    t, v = white_noise()
    assert band_noise_rms(t, v, 0.0, RATE / 2) == pytest.approx(math.sqrt(np.mean(v ** 2)), rel=1e-9)


@pytest.mark.parametrize("f_low, f_high", [(10.0, RATE / 2 * 1.0001), (10.0, 10.0), (20.0, 10.0), (-1.0, 10.0),
                                           (10.1, 10.2)])
def test_bad_noise_band_fails(f_low, f_high):
    t, v = white_noise()
    with pytest.raises(MeasureError):
        band_noise_rms(t, v, f_low, f_high)


# settling before a step

def ramp_record(movement):
    t = np.arange(20001) * 1e-6
    t_step = t[10000]
    v = np.full(t.size, 0.9)
    v[t < 7e-3] = 1.4
    ramp = (t >= 9e-3) & (t <= t_step)
    v[ramp] += movement * (t[ramp] - 9e-3) / 1e-3
    after = t > t_step
    v[after] = 0.9 + movement + 0.2 * (1 - np.exp(-(t[after] - t_step) / TAU))
    return t, v, t_step


@pytest.mark.parametrize("movement", [0.99e-3, -0.99e-3])
def test_ramp_inside_tolerance_is_settled(movement):
    t, v, t_step = ramp_record(movement)
    assert settled(t, v, t_step, 1e-3, 1e-3)
    assert require_settled(t, v, t_step, 1e-3, 1e-3) == pytest.approx(abs(movement), rel=1e-6)


@pytest.mark.parametrize("movement", [1.01e-3, -1.01e-3])
def test_ramp_past_tolerance_is_not_settled(movement):
    t, v, t_step = ramp_record(movement)
    assert not settled(t, v, t_step, 1e-3, 1e-3)
    with pytest.raises(MeasureError, match="1.01 mV"):
        require_settled(t, v, t_step, 1e-3, 1e-3)


# a movement of 0.25 V against a tolerance of 0.25 V, both exact in binary
@pytest.mark.parametrize("tolerance, passes", [(0.25, False), (np.nextafter(0.25, 1.0), True)])
@pytest.mark.parametrize("level", [0.75, 0.25])
def test_movement_equal_to_the_tolerance_is_not_settled(level, tolerance, passes):
    t = np.arange(11) * 0.125
    v = np.full(t.size, 0.5)
    v[6] = level
    assert settled(t, v, 1.0, 0.5, tolerance) is passes
    if passes:
        assert require_settled(t, v, 1.0, 0.5, tolerance) == 0.25
    else:
        with pytest.raises(MeasureError, match="moves 250 mV"):
            require_settled(t, v, 1.0, 0.5, tolerance)


@pytest.mark.parametrize("t_step, window, tolerance", [(5e-3, 6e-3, 1e-3), (21e-3, 1e-3, 1e-3),
                                                       (10e-3, 0.0, 1e-3), (10e-3, 1e-3, 0.0)])
def test_bad_settle_arguments_fail(t_step, window, tolerance):
    t, v, _ = ramp_record(0.5e-3)
    with pytest.raises(MeasureError):
        settled(t, v, t_step, window, tolerance)
    with pytest.raises(MeasureError):
        require_settled(t, v, t_step, window, tolerance)


def test_sampled_tone_amplitude_of_frame_samples():
    n = np.arange(100)
    samples = 1.0 + 0.25 * np.sin(2 * np.pi * 10 * n / 100 + 0.3) + 0.5 * np.sin(2 * np.pi * 23 * n / 100)
    assert sampled_tone_amplitude(samples, 10) == pytest.approx(0.25, rel=1e-9)
    assert sampled_tone_amplitude(samples, 23) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("samples,periods", [([], 1), ([1.0, np.nan, 2.0, 3.0], 1), (np.ones(10), 5),
                                             (np.ones(10), 0)])
def test_sampled_tone_amplitude_refuses_bad_input(samples, periods):
    with pytest.raises(MeasureError):
        sampled_tone_amplitude(samples, periods)
