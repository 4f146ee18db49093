import math
from dataclasses import dataclass

import numpy as np

from . import timing

RESPONSE_3DB = 1.0 / math.sqrt(2.0)
SCAN_POINTS = 2000
BISECTIONS = 60

V1, V2, V3, V4, VS, VF, VIN, VOS = range(8)
HOLD = (V1, V2, V3, V4)
NODES = 8


@dataclass
class Filter:
    r: float
    c: tuple
    c_s: float = 0.0
    c_far: float = 0.0
    c_out: float = 0.0
    r_switch: float = 0.0
    lead: int = timing.LEAD
    clock: float = timing.CLOCK_S
    frame_clocks: int = timing.FRAME_CLOCKS

    @property
    def frame(self):
        return self.frame_clocks * self.clock


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _check(filt, n_on):
    if len(filt.c) != 4:
        raise ValueError(f"four hold capacitors are needed, got {len(filt.c)}")
    if _finite(filt.r, "r") <= 0.0:
        raise ValueError(f"r must be positive, got {filt.r}")
    for name in ("c_s", "c_far", "c_out", "r_switch"):
        if _finite(getattr(filt, name), name) < 0.0:
            raise ValueError(f"{name} must not be negative")
    for value in filt.c:
        if _finite(value, "hold capacitor") < 0.0:
            raise ValueError("hold capacitors must not be negative")
    if _finite(filt.clock, "clock") <= 0.0:
        raise ValueError("clock must be positive")
    if _finite(filt.lead, "lead") < 0.0:
        raise ValueError("lead must not be negative")
    if _finite(filt.frame_clocks, "frame_clocks") <= 0.0:
        raise ValueError("frame length must be positive")
    if _finite(n_on, "n_on") <= 0.0:
        raise ValueError(f"on-time must be positive, got {n_on}")
    if 4 * (n_on + filt.lead + 2) > filt.frame_clocks:
        raise ValueError(f"four windows with N = {n_on} do not fit in {filt.frame_clocks} clocks")


def _decay(time, resistance, capacitance):
    if capacitance == 0.0:
        return 0.0
    return math.exp(-time / (resistance * capacitance))


def _share(nodes, weights, target=None):
    # a node without capacitance simply follows the one it is joined to
    if sum(weights) == 0.0:
        weights = [0.0] * (len(nodes) - 1) + [1.0]
    total = sum(weights)
    step = np.eye(NODES)
    row = np.zeros(NODES)
    for node, weight in zip(nodes, weights):
        row[node] += weight / total
    for node in target if target is not None else nodes:
        step[node] = row
    return step


def _settle(nodes, factor):
    # towards the selector's output, S plus its offset
    step = np.eye(NODES)
    for node in nodes:
        step[node] = 0.0
        step[node, node] = factor
        step[node, VS] += 1.0 - factor
        step[node, VOS] += 1.0 - factor
    return step


def _frame(filt, n_on):
    """One frame as a matrix on the node vector, the input and the selector's offset included."""
    _check(filt, n_on)
    resistance = filt.r + filt.r_switch
    lead_factor = _decay(filt.lead * filt.clock, resistance, filt.c_far)

    frame = np.eye(NODES)
    for k in range(1, 5):
        hold = HOLD[k - 1]
        c_hold = filt.c[k - 1] + (filt.c_out if k == 4 else 0.0)

        # selector closes
        if k == 1:
            select = _share([VIN], [1.0], target=[VS])
        else:
            select = _share([VS, HOLD[k - 2]], [filt.c_s, filt.c[k - 2]])

        # lead, far end alone
        lead = _settle([VF], lead_factor)

        # cap switch on
        join = _share([VF, hold], [filt.c_far, c_hold])
        on_factor = _decay(n_on * filt.clock, resistance, c_hold + filt.c_far)
        charge = _settle([VF, hold], on_factor)

        frame = charge @ join @ lead @ select @ frame
    return frame


def frame_matrices(filt, n_on, source=VIN):
    """State-space matrices of one frame from VIN, or from the selector's offset with source=VOS."""
    if source not in (VIN, VOS):
        raise ValueError("the source is VIN or VOS")
    frame = _frame(filt, n_on)
    a = frame[:6, :6]
    b = frame[:6, source:source + 1]
    c = np.zeros((1, 6))
    c[0, V4] = 1.0
    return a, b, c


def _frequencies(freqs):
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.size == 0:
        raise ValueError("no frequencies given")
    if not np.all(np.isfinite(freqs)):
        raise ValueError("frequencies must be finite")
    return freqs


def _transfer(a, b, c, frame, freqs):
    z = np.exp(2j * np.pi * freqs * frame)
    system = z[:, None, None] * np.eye(a.shape[0]) - a
    states = np.linalg.solve(system, np.broadcast_to(b, (z.size,) + b.shape))
    return (c @ states)[:, 0, 0]


def response(filt, n_on, freqs):
    freqs = _frequencies(freqs)
    a, b, c = frame_matrices(filt, n_on)
    return _transfer(a, b, c, filt.frame, freqs)


def dc_gain(filt, n_on):
    return float(response(filt, n_on, [0.0])[0].real)


def offset_passes(filt, n_on):
    """Selector offsets that C4 holds at DC, four without charge sharing.

    S keeps the previous stage's input and shares it with C(k-1) when SEL(k-1) closes, which pulls part
    of each pass back before the next stage takes it.
    """
    a, b, c = frame_matrices(filt, n_on, VOS)
    return float(_transfer(a, b, c, filt.frame, np.zeros(1))[0].real)


def f3db(filt, n_on):
    a, b, c = frame_matrices(filt, n_on)
    frame = filt.frame

    dc = _transfer(a, b, c, frame, np.zeros(1))[0]
    if not abs(dc) > 0.0:
        raise ValueError("the filter has no DC gain")

    def relative(f):
        return abs(_transfer(a, b, c, frame, np.atleast_1d(f))[0]) / abs(dc)

    # first crossing on a grid, then bisection
    grid = np.linspace(0.0, 0.5 / frame, SCAN_POINTS + 1)
    level = np.abs(_transfer(a, b, c, frame, grid)) / abs(dc)
    below = np.nonzero(level <= RESPONSE_3DB)[0]
    if below.size == 0:
        raise ValueError(f"response never falls 3 dB below half the frame rate (N = {n_on})")
    high = grid[below[0]]
    low = grid[below[0] - 1]
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if relative(middle) > RESPONSE_3DB:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def attenuation_db(filt, n_on, f=400.0):
    values = response(filt, n_on, [0.0, f])
    return float(20.0 * np.log10(abs(values[0]) / abs(values[1])))


def n_for_cutoff(filt, f_target=40.0):
    f_target = _finite(f_target, "f_target")
    if f_target <= 0.0:
        raise ValueError("target cutoff must be positive")
    low = 1.0
    high = filt.frame_clocks / 4.0 - filt.lead - 2.0
    if high <= low:
        raise ValueError("no on-time fits in the frame")
    if not f3db(filt, low) <= f_target <= f3db(filt, high):
        raise ValueError(f"{f_target} Hz is outside the reach of N = {low} to {high}")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if f3db(filt, middle) < f_target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def calibration_tau(filt):
    return (filt.r + filt.r_switch) * (filt.c[3] + filt.c_out + filt.c_far)


def x_for_cutoff(filt, f_target=40.0):
    return n_for_cutoff(filt, f_target) * filt.clock / calibration_tau(filt)


def _single_pole_check(r, c, on_time, frame):
    r, c, on_time, frame = (_finite(v, n) for v, n in
                            zip((r, c, on_time, frame), ("r", "c", "on_time", "frame")))
    if r <= 0.0 or c <= 0.0 or on_time <= 0.0 or frame <= 0.0:
        raise ValueError("r, c, on-time and frame must be positive")
    if on_time > frame:
        raise ValueError(f"on-time {on_time} exceeds the frame {frame}")
    return r, c, on_time, frame


def single_pole_f3db(r, c, on_time, frame):
    """3 dB point of one switched RC sampled once a frame, with its input held over each frame.

    This is one stage of the z-domain model and what measure.f3db_from_step reads from a step.
    It holds for every on-time up to the whole frame, an always-on RC included, and lies above
    1/(2 pi R C) unless the frame is short against RC (by 0.002% at a frame of RC/64 and by 17%
    at 1.26 RC). A case whose 3 dB point lies beyond half the frame rate is refused.
    """
    r, c, on_time, frame = _single_pole_check(r, c, on_time, frame)
    a = math.exp(-on_time / (r * c))
    if (1.0 - a) ** 2 > 4.0 * a:
        raise ValueError("response never falls 3 dB below half the frame rate")
    cosine = 1.0 - (1.0 - a) ** 2 / (2.0 * a)
    return math.acos(cosine) / (2.0 * math.pi * frame)


def single_pole_tau(r, c, on_time, frame):
    r, c, on_time, frame = _single_pole_check(r, c, on_time, frame)
    return r * c * frame / on_time
