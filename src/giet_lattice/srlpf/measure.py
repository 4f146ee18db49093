import math

import numpy as np

LEVEL_MOVEMENT = 1e-3
SETTLED_TAUS = 10
SETTLE_TAIL = 0.1
GRID_POINTS = 8192
BISECTIONS = 60
POINTS_PER_PERIOD = 64
FUNDAMENTAL_FLOOR = 1e-9


class MeasureError(ValueError):
    pass


# input checks

def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or inf")
    return array


def _trace(t, v):
    t = _array("time", t)
    v = _array("value", v)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points and value has {v.size}")
    if t.size < 2:
        raise MeasureError(f"record has {t.size} points, at least 2 are needed")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(f"time does not increase after {t[index]:.9g} s (point {index})")
    return t, v


def _samples(name, values, minimum):
    array = _array(name, values)
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, at least {minimum} are needed")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number:g}")
    return number


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


# piecewise-linear record

def _window(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def _mean(times, values):
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (times[-1] - times[0]))


def _level_windows(t, v, t_step, settle_window):
    t_step = _number("t_step", t_step)
    settle_window = _positive("settle_window", settle_window)
    if not t[0] < t_step < t[-1]:
        raise MeasureError(f"step at {t_step:.9g} s lies outside the record ({t[0]:.9g} to {t[-1]:.9g} s)")
    if t_step - settle_window < t[0]:
        raise MeasureError(f"record starts {t_step - t[0]:.3g} s before the step, "
                           f"less than the {settle_window:.3g} s settle window")
    if t[-1] - settle_window < t_step:
        raise MeasureError(f"record ends {t[-1] - t_step:.3g} s after the step, "
                           f"less than the {settle_window:.3g} s settle window")
    before = _window(t, v, t_step - settle_window, t_step)
    after = _window(t, v, t[-1] - settle_window, t[-1])
    return before, after


# step in time

def step_levels(t, v, t_step, settle_window):
    t, v = _trace(t, v)
    before, after = _level_windows(t, v, t_step, settle_window)
    return _mean(*before), _mean(*after)


def tau_632(t, v, t_step, settle_window):
    """Time from t_step until v first crosses 63.2% of the step.

    Raises MeasureError when either level window moves by more than 0.1% of the
    step, because an unsettled level shifts the 63.2% point and so the result.
    The final level window must also start at least SETTLED_TAUS times the result
    after the step. A record cut short can pass the movement test when its window
    is small against tau, yet it misreads the final level, so a single pole cut at
    3 tau comes out 8% short. At 10 tau the error is below 0.01%.
    """
    t, v = _trace(t, v)
    t_step = _number("t_step", t_step)
    before_window, after_window = _level_windows(t, v, t_step, settle_window)
    before = _mean(*before_window)
    after = _mean(*after_window)
    step = after - before
    if step == 0:
        raise MeasureError("levels before and after the step are equal")

    limit = LEVEL_MOVEMENT * abs(step)
    for place, (_, values) in (("before the step", before_window), ("at the end of the record", after_window)):
        movement = float(np.ptp(values))
        if movement > limit:
            raise MeasureError(f"level {place} moves {movement:.3g} V, more than 0.1% of the {step:.3g} V step")

    # crossing
    target = before + (1 - math.exp(-1)) * step
    times, values = _window(t, v, t_step, t[-1])
    distance = (values - target) * math.copysign(1.0, step)
    reached = np.flatnonzero(distance >= 0)
    if distance[0] >= 0 or reached.size == 0:
        raise MeasureError(f"no crossing of the 63.2% level {target:.6g} V after the step")
    index = reached[0]
    fraction = -distance[index - 1] / (distance[index] - distance[index - 1])
    crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
    tau = float(crossing - t_step)

    # final level far enough past the step
    reach = after_window[0][0] - t_step
    if reach < SETTLED_TAUS * tau:
        raise MeasureError(f"final level window starts {reach / tau:.4g} tau after the step, "
                           f"at least {SETTLED_TAUS} tau are needed (tau {tau:.4g} s)")
    return tau


def frame_samples(t, v, t0, frame, count):
    t, v = _trace(t, v)
    t0 = _number("t0", t0)
    frame = _positive("frame", frame)
    count = _count("count", count, 1)
    times = t0 + frame * np.arange(count)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError(f"frame points {times[0]:.9g} to {times[-1]:.9g} s fall outside "
                           f"the record ({t[0]:.9g} to {t[-1]:.9g} s)")
    return np.interp(times, t, v)


# step in frequency

def step_response(samples):
    s = _samples("samples", samples, 3)
    step = s[-1] - s[0]
    if step == 0:
        raise MeasureError("step is zero")

    tail = s[-max(2, math.ceil(SETTLE_TAIL * s.size)):]
    movement = float(np.ptp(tail))
    if movement > LEVEL_MOVEMENT * abs(step):
        raise MeasureError(f"last {tail.size} samples move {movement:.3g} V, "
                           f"more than 0.1% of the {step:.3g} V step")
    return np.diff(s) / step


def frequency_response(h, frame, freqs):
    h = _samples("h", h, 1)
    frame = _positive("frame", frame)
    freqs = np.asarray(freqs, dtype=float)
    if not np.all(np.isfinite(freqs)):
        raise MeasureError("freqs contains NaN or inf")
    phase = np.exp(-2j * np.pi * frame * np.multiply.outer(freqs, np.arange(h.size)))
    return phase @ h


def f3db_from_step(samples, frame):
    h = step_response(samples)
    frame = _positive("frame", frame)
    level = abs(h.sum()) / math.sqrt(2)

    # coarse scan up to half the frame rate
    points = max(GRID_POINTS, 8 * h.size)
    magnitude = np.abs(np.fft.rfft(h, points))
    below = np.flatnonzero(magnitude <= level)
    if below.size == 0:
        raise MeasureError(f"response never falls 3 dB below DC up to {0.5 / frame:g} Hz")

    # bisection
    low = (below[0] - 1) / (points * frame)
    high = below[0] / (points * frame)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if abs(frequency_response(h, frame, middle)) > level:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def attenuation_from_step(samples, frame, f):
    h = step_response(samples)
    frame = _positive("frame", frame)
    f = _number("f", f)
    if not 0 <= f <= 0.5 / frame:
        raise MeasureError(f"{f:g} Hz lies outside 0 to {0.5 / frame:g} Hz")
    ratio = abs(frequency_response(h, frame, f)) / abs(h.sum())
    if ratio == 0:
        raise MeasureError(f"no response at {f:g} Hz")
    return -20 * math.log10(ratio)


# tones and noise

def _harmonics(t, v, f, t_start, periods, orders):
    t, v = _trace(t, v)
    f = _positive("f", f)
    t_start = _number("t_start", t_start)
    periods = _count("periods", periods, 1)
    duration = periods / f
    if t_start < t[0] or t_start + duration > t[-1]:
        raise MeasureError(f"{periods} periods of {f:g} Hz from {t_start:.9g} s need the record up to "
                           f"{t_start + duration:.9g} s, it covers {t[0]:.9g} to {t[-1]:.9g} s")

    # uniform resampling over whole periods
    inside = int(np.count_nonzero((t >= t_start) & (t <= t_start + duration)))
    points = max(inside, periods * max(POINTS_PER_PERIOD, 4 * max(orders)))
    times = t_start + duration * np.arange(points) / points
    values = np.interp(times, t, v)
    spectrum = np.fft.rfft(values)
    amplitudes = [2 * abs(spectrum[order * periods]) / points for order in orders]
    return amplitudes, float(np.max(np.abs(values)))


def tone_amplitude(t, v, f, t_start, periods):
    return _harmonics(t, v, f, t_start, periods, (1,))[0][0]


def sampled_tone_amplitude(samples, periods):
    """Amplitude of a tone making `periods` whole cycles over a uniformly sampled sequence.

    Frame samples are taken as they are, because resampling them between frames would lose the
    linear interpolation's sinc squared (0.29 dB at 10 samples a period).
    """
    samples = _samples("samples", samples, 2)
    periods = _count("periods", periods, 1)
    if 2 * periods >= samples.size:
        raise MeasureError(f"{samples.size} samples cannot hold {periods} periods below Nyquist")
    phase = np.exp(-2j * np.pi * periods * np.arange(samples.size) / samples.size)
    return float(2 * abs(np.sum(samples * phase)) / samples.size)


def thd_db(t, v, f, t_start, periods, harmonics=5):
    harmonics = _count("harmonics", harmonics, 2)
    amplitudes, peak = _harmonics(t, v, f, t_start, periods, range(1, harmonics + 1))
    fundamental = amplitudes[0]

    # a fundamental at rounding level would turn the ratio into noise
    if fundamental <= FUNDAMENTAL_FLOOR * peak:
        raise MeasureError(f"no {f:g} Hz fundamental in the record")
    distortion = math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:]))
    if distortion == 0:
        return -math.inf
    return 20 * math.log10(distortion / fundamental)


def band_noise_rms(t, v, f_low, f_high):
    t, v = _trace(t, v)
    f_low = _number("f_low", f_low)
    f_high = _number("f_high", f_high)
    if not 0 <= f_low < f_high:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is not an increasing, non-negative range")
    points = t.size
    step = (t[-1] - t[0]) / (points - 1)
    if f_high > 0.5 / step:
        raise MeasureError(f"band reaches {f_high:g} Hz, beyond the {0.5 / step:g} Hz Nyquist frequency")

    # one-sided spectrum
    values = np.interp(t[0] + step * np.arange(points), t, v)
    power = np.abs(np.fft.rfft(values)) ** 2 / points ** 2
    power[1:] *= 2
    if points % 2 == 0:
        power[-1] /= 2
    freqs = np.fft.rfftfreq(points, step)

    band = (freqs >= f_low) & (freqs <= f_high)
    if not band.any():
        raise MeasureError(f"no spectral line between {f_low:g} and {f_high:g} Hz "
                           f"(resolution {freqs[1]:g} Hz)")
    return math.sqrt(float(np.sum(power[band])))


# settling

def _movement(t, v, t_step, window):
    t, v = _trace(t, v)
    t_step = _number("t_step", t_step)
    window = _positive("window", window)
    if t_step - window < t[0] or t_step > t[-1]:
        raise MeasureError(f"window {t_step - window:.9g} to {t_step:.9g} s lies outside "
                           f"the record ({t[0]:.9g} to {t[-1]:.9g} s)")
    _, values = _window(t, v, t_step - window, t_step)
    return float(np.ptp(values))


def settled(t, v, t_step, window, tolerance):
    """True when v moves (peak to peak) by less than tolerance over the window before t_step.

    A movement exactly equal to the tolerance is not settled.
    """
    tolerance = _positive("tolerance", tolerance)
    return _movement(t, v, t_step, window) < tolerance


def require_settled(t, v, t_step, window, tolerance):
    """The movement of v over the window before t_step, or MeasureError when it reaches tolerance."""
    tolerance = _positive("tolerance", tolerance)
    movement = _movement(t, v, t_step, window)
    if movement >= tolerance:
        raise MeasureError(f"value moves {movement * 1e3:.4g} mV over the {window:.3g} s before "
                           f"{t_step:.9g} s, limit {tolerance * 1e3:.4g} mV")
    return movement
