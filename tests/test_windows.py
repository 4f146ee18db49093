import math

import numpy as np
import pytest

from giet_lattice.srlpf.windows import WindowError, check, pulse_schedule, resolved

FRAME = 1e-3
ON = 0.5e-6
EDGE = 1e-9
THRESHOLD = 0.5


def schedule(count=10, on=ON):
    start = (FRAME - on) / 2
    return [(start + k * FRAME, start + on + k * FRAME) for k in range(count)]


def record(windows, t_stop=10 * FRAME):
    # corners of each pulse with 1 ns edges, and a coarse grid between pulses
    times = [np.linspace(0.0, t_stop, 101)]
    for on, off in windows:
        times.append([on - EDGE / 2, on + EDGE / 2, 0.5 * (on + off), off - EDGE / 2, off + EDGE / 2])
    t = np.unique(np.concatenate(times))
    v = np.zeros_like(t)
    for on, off in windows:
        v = np.maximum(v, np.interp(t, [on - EDGE / 2, on + EDGE / 2, off - EDGE / 2, off + EDGE / 2],
                                    [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0))
    return t, v


def resized(windows, index, factor):
    result = list(windows)
    on, off = result[index]
    result[index] = (on, on + factor * (off - on))
    return result


def shifted(windows, index, fraction):
    result = list(windows)
    on, off = result[index]
    move = fraction * (off - on)
    result[index] = (on + move, off + move)
    return result


def test_exact_record_passes():
    t, v = record(schedule())
    found = check(t, v, schedule(), THRESHOLD)
    assert len(found) == 10
    assert found[3] == pytest.approx(schedule()[3], abs=1e-15)


def test_dropped_window_fails():
    windows = schedule()
    t, v = record(windows[:4] + windows[5:])
    with pytest.raises(WindowError, match="1 missing"):
        check(t, v, windows, THRESHOLD)


def test_extra_window_fails():
    windows = schedule()
    t, v = record(sorted(windows + [(5.2 * FRAME, 5.2 * FRAME + ON)]))
    with pytest.raises(WindowError, match="1 extra"):
        check(t, v, windows, THRESHOLD)


def test_window_on_a_held_off_switch_fails():
    t, v = record(schedule(1))
    with pytest.raises(WindowError, match="1 extra"):
        check(t, v, [], THRESHOLD)


def test_held_off_switch_passes():
    t, v = record([])
    assert check(t, v, [], THRESHOLD) == []


def test_split_window_fails():
    windows = schedule()
    on, off = windows[2]
    middle = 0.5 * (on + off)
    t, v = record(windows[:2] + [(on, middle - 10 * EDGE), (middle + 10 * EDGE, off)] + windows[3:])
    with pytest.raises(WindowError, match="1 split"):
        check(t, v, windows, THRESHOLD)


def test_merged_windows_fail():
    windows = [(k * 10e-6 + 1e-6, k * 10e-6 + 6e-6) for k in range(5)]
    t, v = record([(windows[0][0], windows[1][1])] + windows[2:], t_stop=60e-6)
    with pytest.raises(WindowError, match="1 merged"):
        check(t, v, windows, THRESHOLD)


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_window_off_by_more_than_one_percent_fails(factor):
    windows = schedule()
    t, v = record(resized(windows, 6, factor))
    with pytest.raises(WindowError, match="1 off in width"):
        check(t, v, windows, THRESHOLD)


@pytest.mark.parametrize("factor", [1.009, 0.991])
def test_window_off_by_less_than_one_percent_passes(factor):
    windows = schedule()
    t, v = record(resized(windows, 6, factor))
    assert len(check(t, v, windows, THRESHOLD)) == 10


@pytest.mark.parametrize("fraction", [0.011, -0.011])
def test_window_moved_by_more_than_one_percent_fails(fraction):
    windows = schedule()
    t, v = record(shifted(windows, 8, fraction))
    with pytest.raises(WindowError, match="edge moved"):
        check(t, v, windows, THRESHOLD)


@pytest.mark.parametrize("fraction", [0.009, -0.009])
def test_window_moved_by_less_than_one_percent_passes(fraction):
    windows = schedule()
    t, v = record(shifted(windows, 8, fraction))
    assert len(check(t, v, windows, THRESHOLD)) == 10


def test_stretched_window_between_coarse_points_fails():
    # one point before and one inside a 0.5 us window, 2 us apart, as a coarse run records it
    windows = schedule(3)
    t, v = record(windows[:1] + windows[2:])
    on, off = windows[1]
    t = np.concatenate((t, [on - 1.2e-6, on + 0.2e-6, off + 0.8e-6]))
    v = np.concatenate((v, [0.0, 1.0, 0.0]))
    order = np.argsort(t)
    with pytest.raises(WindowError, match="off in width"):
        check(t[order], v[order], windows, THRESHOLD)


def test_tolerance_is_a_setting():
    windows = schedule()
    t, v = record(resized(windows, 1, 1.03))
    with pytest.raises(WindowError):
        check(t, v, windows, THRESHOLD)
    assert len(check(t, v, windows, THRESHOLD, tolerance=0.05)) == 10


def test_windows_cut_by_the_record_ends():
    windows = [(-1e-6, 2e-6), (5e-6, 8e-6), (9e-6, 12e-6)]
    t = np.array([0.0, 2e-6 - EDGE / 2, 2e-6 + EDGE / 2, 5e-6 - EDGE / 2, 5e-6 + EDGE / 2,
                  8e-6 - EDGE / 2, 8e-6 + EDGE / 2, 9e-6 - EDGE / 2, 9e-6 + EDGE / 2, 10e-6])
    v = np.array([1, 1, 0, 0, 1, 1, 0, 0, 1, 1], dtype=float)
    found = np.array(resolved(t, v, THRESHOLD)).ravel()
    assert found == pytest.approx([0.0, 2e-6, 5e-6, 8e-6, 9e-6, 10e-6], abs=1e-15)
    assert len(check(t, v, windows, THRESHOLD)) == 3


def test_schedule_beyond_the_record_fails():
    windows = schedule()
    t, v = record(windows[:5], t_stop=5 * FRAME)
    with pytest.raises(WindowError, match="outside the record"):
        check(t, v, windows, THRESHOLD)


@pytest.mark.parametrize("time, control", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
    ([0.0, 1.0, math.inf], [0.0, 1.0, 0.0]),
    (["0", "one", "2"], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
    (None, None),
])
def test_garbled_or_empty_record_fails(time, control):
    with pytest.raises(WindowError):
        check(time, control, [(0.2, 0.8)], THRESHOLD)


@pytest.mark.parametrize("expected", [
    [(0.5, 0.2)],
    [(0.2, 0.2)],
    [(0.1, 0.5), (0.4, 0.8)],
    [(0.4, 0.8), (0.1, 0.3)],
    [(0.1, math.nan)],
    [(0.1, 0.2, 0.3)],
    [("a", "b")],
    [(0.1, 0.2), (0.3,)],
])
def test_garbled_schedule_fails(expected):
    t, v = record([(0.2, 0.3)], t_stop=1.0)
    with pytest.raises(WindowError):
        check(t, v, expected, THRESHOLD)


@pytest.mark.parametrize("threshold, tolerance", [(math.nan, 0.01), ("half", 0.01), (0.5, 0.0), (0.5, 1.0),
                                                  (0.5, -0.01), (0.5, math.inf)])
def test_garbled_setting_fails(threshold, tolerance):
    t, v = record(schedule())
    with pytest.raises(WindowError):
        check(t, v, schedule(), threshold, tolerance)


def test_pulse_schedule_crossings():
    # PULSE(0 1.8 1u 10n 30n 2u 5u) crosses 0.9 V halfway along each edge
    windows = pulse_schedule(0, 1.8, 1e-6, 10e-9, 30e-9, 2e-6, 5e-6, 20e-6, 0.9)
    assert len(windows) == 4
    assert windows[0] == pytest.approx((1.005e-6, 3.025e-6), abs=1e-15)
    assert windows[3][0] == pytest.approx(16.005e-6, abs=1e-15)


def test_pulse_schedule_stops_at_the_record_end():
    assert len(pulse_schedule(0, 1, 1e-6, 0, 0, 1e-6, 5e-6, 15.9e-6, 0.5)) == 3
    assert len(pulse_schedule(0, 1, 1e-6, 0, 0, 1e-6, 5e-6, 16.1e-6, 0.5)) == 4
    assert len(pulse_schedule(0, 1, 1e-6, 0, 0, 1e-6, 5e-6, 0.5e-6, 0.5)) == 0


@pytest.mark.parametrize("arguments", [
    (0, 1, 1e-6, 1e-9, 1e-9, 1e-6, 5e-6, 1e-3, 1.5),
    (0, 1, 1e-6, 1e-9, 1e-9, 1e-6, 5e-6, 1e-3, 0.0),
    (0, 1, 1e-6, 1e-9, 1e-9, 1e-6, 0.5e-6, 1e-3, 0.5),
    (0, 1, 1e-6, 1e-9, 1e-9, -1e-6, 5e-6, 1e-3, 0.5),
    (0, 1, "x", 1e-9, 1e-9, 1e-6, 5e-6, 1e-3, 0.5),
    (0, 1, 1e-6, 1e-9, 1e-9, 1e-6, 5e-6, math.nan, 0.5),
])
def test_garbled_pulse_fails(arguments):
    with pytest.raises(WindowError):
        pulse_schedule(*arguments)


# edges of the check

def moved_edges(windows, index, on_fraction, off_fraction):
    result = list(windows)
    on, off = result[index]
    width = off - on
    result[index] = (on + on_fraction * width, off + off_fraction * width)
    return result


@pytest.mark.parametrize("on_fraction, off_fraction", [(0.006, 0.012), (0.012, 0.006), (-0.006, -0.012),
                                                       (-0.012, -0.006)])
def test_one_edge_past_the_tolerance_fails_when_the_width_is_within(on_fraction, off_fraction):
    windows = schedule()
    t, v = record(moved_edges(windows, 4, on_fraction, off_fraction))
    with pytest.raises(WindowError, match="1 with an edge moved"):
        check(t, v, windows, THRESHOLD)


@pytest.mark.parametrize("on_fraction, off_fraction", [(0.006, 0.009), (-0.009, -0.006)])
def test_both_edges_within_the_tolerance_pass(on_fraction, off_fraction):
    windows = schedule()
    t, v = record(moved_edges(windows, 4, on_fraction, off_fraction))
    assert len(check(t, v, windows, THRESHOLD)) == 10


# the first window opens on the record's first point and the last closes on its last, either at the
# threshold (halfway along an edge) or already past it
@pytest.mark.parametrize("first, last", [(0.5, 0.5), (1.0, 1.0), (0.5, 1.0), (1.0, 0.5)])
def test_windows_that_touch_the_record_ends_pass(first, last):
    windows = [(0.0, 2e-6), (5e-6, 8e-6), (9e-6, 10e-6)]
    t = np.array([0.0, EDGE / 2, 2e-6 - EDGE / 2, 2e-6 + EDGE / 2, 5e-6 - EDGE / 2, 5e-6 + EDGE / 2,
                  8e-6 - EDGE / 2, 8e-6 + EDGE / 2, 9e-6 - EDGE / 2, 9e-6 + EDGE / 2, 10e-6 - EDGE / 2, 10e-6])
    v = np.array([first, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, last])
    found = check(t, v, windows, THRESHOLD)
    assert np.ravel(found) == pytest.approx(np.ravel(windows), abs=1e-15)


@pytest.mark.parametrize("outside", [(-1e-6, 0.0), (10e-6, 11e-6)])
def test_window_that_only_touches_the_record_fails(outside):
    windows = sorted([(2e-6, 4e-6), outside])
    t, v = record([(2e-6, 4e-6)], t_stop=10e-6)
    with pytest.raises(WindowError, match="outside the record"):
        check(t, v, windows, THRESHOLD)


# a point exactly at the threshold is off

def test_control_that_reaches_the_threshold_opens_no_window():
    t = np.arange(9) * 1e-6
    assert resolved(t, [0, 0.5, 0, 0.5, 0.5, 0.5, 0, 0, 0], THRESHOLD) == []
    assert check(t, [0, 0.5, 0, 0.5, 0.5, 0.5, 0, 0, 0], [], THRESHOLD) == []
    assert resolved(t, np.full(9, THRESHOLD), THRESHOLD) == []


def test_control_held_at_the_threshold_is_off_until_it_leaves():
    t = np.arange(11) * 1e-6
    v = [0, 0.5, 0.5, 0.5, 1, 1, 0.5, 0.5, 0.5, 0, 0]
    assert resolved(t, v, THRESHOLD) == [(3e-6, 6e-6)]
    assert check(t, v, [(3e-6, 6e-6)], THRESHOLD) == [(3e-6, 6e-6)]
    with pytest.raises(WindowError, match="off in width"):
        check(t, v, [(1e-6, 8e-6)], THRESHOLD)


def test_control_that_falls_to_the_threshold_splits_its_window():
    t = np.arange(7) * 1e-6
    v = [0, 1, 1, 0.5, 1, 1, 0]
    assert resolved(t, v, THRESHOLD) == [(0.5e-6, 3e-6), (3e-6, 5.5e-6)]
    with pytest.raises(WindowError, match="1 split"):
        check(t, v, [(0.5e-6, 5.5e-6)], THRESHOLD)


# windows that abut

def test_schedule_with_abutting_windows_fails():
    windows = [(1e-6, 2e-6), (2e-6, 3e-6), (5e-6, 6e-6)]
    t, v = record([(1e-6, 3e-6), (5e-6, 6e-6)], t_stop=10e-6)
    with pytest.raises(WindowError, match="starts where window 0 ends"):
        check(t, v, windows, THRESHOLD)
    t = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    with pytest.raises(WindowError, match="starts where window 0 ends"):
        check(t, [0, 1, 0.5, 1, 0], [(0.5e-6, 2e-6), (2e-6, 3.5e-6)], THRESHOLD)


def test_pulse_that_never_falls_between_periods_fails():
    with pytest.raises(WindowError, match="stays above"):
        pulse_schedule(0, 1, 1e-6, 0, 0, 4e-6, 4e-6, 20e-6, 0.5)
    assert len(pulse_schedule(0, 1, 1e-6, 0, 0, 4e-6, 4e-6, 4.5e-6, 0.5)) == 1


# thresholds away from half the swing

def pulse_record(low, high, delay, rise, fall, width, period, t_stop, points=401):
    """A PULSE source as ngspice writes it, every corner a time point, on top of a coarse grid."""
    corners = np.array([0.0, rise, rise + width, rise + width + fall])
    starts = delay + period * np.arange(math.ceil(t_stop / period) + 1)
    t = np.unique(np.concatenate([np.linspace(0.0, t_stop, points)] + [start + corners for start in starts]))
    t = t[t <= t_stop]
    phase = np.where(t < delay, period - fall, (t - delay) % period)
    v = np.interp(phase, corners, [low, high, high, low], right=low)
    return t, v


@pytest.mark.parametrize("share", [0.3, 0.7])
def test_schedule_and_record_agree_away_from_half_the_swing(share):
    # the fall takes 40% of the width, so 20% of the swing moves the off edge by 8% of the width
    pulse = (0.0, 1.8, 1e-6, 10e-9, 0.8e-6, 2e-6, 5e-6, 20e-6)
    threshold = share * 1.8
    t, v = pulse_record(*pulse)
    windows = pulse_schedule(*pulse, threshold)
    assert len(windows) == 4
    assert np.ravel(resolved(t, v, threshold)) == pytest.approx(np.ravel(windows), abs=1e-15)
    assert len(check(t, v, windows, threshold)) == 4
    with pytest.raises(WindowError, match="4 off in width"):
        check(t, v, pulse_schedule(*pulse, 0.9), threshold)
