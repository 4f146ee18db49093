import math

import numpy as np

TOLERANCE = 0.01
LISTED = 5


class WindowError(ValueError):
    pass


# input checks

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise WindowError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise WindowError(f"{name} is {number}")
    return number


def _record(time, control):
    arrays = []
    for name, values in (("time", time), ("control", control)):
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise WindowError(f"{name} is not numeric: {error}") from None
        if array.ndim != 1:
            raise WindowError(f"{name} must be one-dimensional, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise WindowError(f"{name} contains NaN or inf")
        arrays.append(array)
    time, control = arrays
    if time.size != control.size:
        raise WindowError(f"time has {time.size} points and control has {control.size}")
    if time.size < 2:
        raise WindowError(f"record has {time.size} points, at least 2 are needed")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise WindowError(f"time does not increase after {time[index]:.9g} s (point {index})")
    return time, control


def _schedule(expected):
    try:
        table = np.asarray(expected, dtype=float)
    except (TypeError, ValueError) as error:
        raise WindowError(f"schedule is not numeric: {error}") from None
    if table.size == 0:
        return np.zeros((0, 2))
    if table.ndim != 2 or table.shape[1] != 2:
        raise WindowError(f"schedule must be a list of (on, off) pairs, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise WindowError("schedule contains NaN or inf")
    if np.any(table[:, 1] <= table[:, 0]):
        index = int(np.argmax(table[:, 1] <= table[:, 0]))
        raise WindowError(f"scheduled window {index} does not end after it starts: {tuple(table[index])}")
    if np.any(table[1:, 0] < table[:-1, 1]):
        index = int(np.argmax(table[1:, 0] < table[:-1, 1])) + 1
        raise WindowError(f"scheduled window {index} starts before the one ahead of it ends")

    # the control never falls between abutting windows, so a record can only show them as one
    if np.any(table[1:, 0] == table[:-1, 1]):
        index = int(np.argmax(table[1:, 0] == table[:-1, 1])) + 1
        raise WindowError(f"scheduled window {index} starts where window {index - 1} ends "
                          f"({table[index, 0]:.9g} s), so no record can resolve the two apart")
    return table


# schedules

def pulse_schedule(low, high, delay, rise, fall, width, period, t_stop, threshold):
    """Threshold crossings (on, off) of a SPICE PULSE(low high delay rise fall width period) up to t_stop."""
    low, high, delay, rise, fall, width, period, t_stop, threshold = (
        _number(name, value) for name, value in
        zip(("low", "high", "delay", "rise", "fall", "width", "period", "t_stop", "threshold"),
            (low, high, delay, rise, fall, width, period, t_stop, threshold)))
    if not low < threshold < high:
        raise WindowError(f"threshold {threshold:g} lies outside the pulse levels {low:g} to {high:g}")
    if delay < 0 or rise < 0 or fall < 0 or width < 0:
        raise WindowError("delay, edges and width must not be negative")
    if period < rise + width + fall or period <= 0:
        raise WindowError(f"period {period:g} s is shorter than the pulse")

    fraction = (threshold - low) / (high - low)
    on = delay + fraction * rise
    off = delay + rise + width + (1 - fraction) * fall
    count = max(0, math.ceil((t_stop - on) / period))
    if count > 1 and on + period <= off:
        raise WindowError(f"the pulse stays above {threshold:g} from one period into the next, "
                          "so its windows cannot be told apart")
    starts = period * np.arange(count)
    return [(float(on + start), float(off + start)) for start in starts]


# resolved windows

def _crossing(time, control, index, threshold):
    fraction = (threshold - control[index]) / (control[index + 1] - control[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def resolved(time, control, threshold):
    """On-windows of a control record as (on, off) threshold crossings, linear between points.

    A point exactly at the threshold counts as off, so a window is the time the control spends above
    the threshold. A control held at the threshold opens its window only when it leaves it upwards, and
    one that falls to the threshold inside a window splits it there. A window that is open at either
    end of the record is closed there.
    """
    time, control = _record(time, control)
    threshold = _number("threshold", threshold)
    high = control > threshold
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])

    ons = [time[0]] if high[0] else []
    ons += [_crossing(time, control, index, threshold) for index in rises]
    offs = [_crossing(time, control, index, threshold) for index in falls]
    if high[-1]:
        offs.append(time[-1])
    return [(float(on), float(off)) for on, off in zip(ons, offs)]


def _listing(values):
    shown = ", ".join(f"{value:.9g} s" for value in values[:LISTED])
    return shown + (f" and {len(values) - LISTED} more" if len(values) > LISTED else "")


def check(time, control, expected, threshold, tolerance=TOLERANCE, name="control"):
    """Compare the on-windows that a run resolved with the schedule it was given.

    Raises WindowError when a scheduled window is missing or split, when an extra or merged window
    appears, or when a window's width or either edge is off by more than tolerance times the scheduled
    width. The schedule must lie within the record, except that the record may cut its first and last
    windows, and a scheduled window that only touches the record's first or last point is refused.
    Scheduled windows must not abut. Returns the resolved windows.
    """
    time, control = _record(time, control)
    schedule = _schedule(expected)
    threshold = _number("threshold", threshold)
    tolerance = _number("tolerance", tolerance)
    if not 0 < tolerance < 1:
        raise WindowError(f"tolerance must lie between 0 and 1, got {tolerance:g}")
    start, stop = time[0], time[-1]
    if schedule.size and (schedule[0, 1] <= start or schedule[-1, 0] >= stop):
        raise WindowError(f"{name}: schedule ({schedule[0, 0]:.9g} to {schedule[-1, 1]:.9g} s) reaches "
                          f"outside the record ({start:.9g} to {stop:.9g} s)")
    found = np.array(resolved(time, control, threshold)).reshape(-1, 2)

    # overlaps, both lists in order
    first = np.searchsorted(found[:, 1], schedule[:, 0], side="right")
    last = np.searchsorted(found[:, 0], schedule[:, 1], side="left")
    hits = last - first
    covered = np.zeros(len(found), dtype=int)
    for low, high in zip(first, last):
        covered[low:high] += 1

    problems = []
    missing = schedule[hits == 0, 0]
    if missing.size:
        problems.append(f"{missing.size} missing (scheduled at {_listing(missing)})")
    split = schedule[hits > 1, 0]
    if split.size:
        problems.append(f"{split.size} split (scheduled at {_listing(split)})")
    extra = found[covered == 0, 0]
    if extra.size:
        problems.append(f"{extra.size} extra (at {_listing(extra)})")
    merged = found[covered > 1, 0]
    if merged.size:
        problems.append(f"{merged.size} merged (at {_listing(merged)})")

    # sizes of the one-to-one pairs
    sizes, edges = [], []
    for index in np.flatnonzero(hits == 1):
        on, off = schedule[index]
        width = off - on
        seen_on, seen_off = found[first[index]]
        limit = tolerance * width
        want_on, want_off = max(on, start), min(off, stop)
        error = (seen_off - seen_on) - (want_off - want_on)
        if abs(error) > limit:
            sizes.append(f"{on:.9g} s ({100 * error / width:+.2f}%)")
        elif abs(seen_on - want_on) > limit or abs(seen_off - want_off) > limit:
            edges.append(f"{on:.9g} s (on {seen_on - want_on:+.3g} s, off {seen_off - want_off:+.3g} s)")
    if sizes:
        problems.append(f"{len(sizes)} off in width by more than {100 * tolerance:g}% "
                        f"({', '.join(sizes[:LISTED])})")
    if edges:
        problems.append(f"{len(edges)} with an edge moved by more than {100 * tolerance:g}% of the width "
                        f"({', '.join(edges[:LISTED])})")

    if problems:
        raise WindowError(f"{name}: {len(found)} windows resolved for {len(schedule)} scheduled, "
                          + "; ".join(problems))
    return [tuple(window) for window in found.tolist()]
