import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from giet_lattice.sim import post  # noqa: E402
from giet_lattice.sim.post import PostError, read_table, worst  # noqa: E402

# each stepped copy and the held copies at its first and last level
STEPS = {
    "selector": {"rise": ("0v75", "1v25"), "fall": ("1v25", "0v75")},
    "buffer": {"rise_lo": ("0v75", "0v85"), "fall_lo": ("0v85", "0v75"),
               "rise_hi": ("1v15", "1v25"), "fall_hi": ("1v25", "1v15")},
}
SETTLE_FILE = "settle.dat"

SETTLED_SHARE = 1e-3
# the input counts as stepping once it leaves its first value by this share of the step
START_SHARE = 1e-3
# a held copy may wander by this share of the settling band
HOLD_SHARE = 0.1
# the settling point must leave this share of the record after the step behind it
GUARD_SHARE = 0.2
LEAST_STEP_V = 1e-3


def held_value(name, values, band):
    spread = max(values) - min(values)
    if spread > HOLD_SHARE * band:
        raise PostError(f"the held copy {name} wanders by {spread * 1e3:.3g} mV")
    return sum(values) / len(values)


def step_start(signal):
    first, last = signal[0], signal[-1]
    step = last - first
    if abs(step) < LEAST_STEP_V:
        raise PostError(f"the input steps by {step * 1e3:.3g} mV")
    index = next(index for index, value in enumerate(signal) if abs(value - first) > START_SHARE * abs(step))
    return index - 1, step


def settling_time(time, signal, output, initial, final):
    """Time from the input's step to the output's last exit from the band around its final value."""
    start, step = step_start(signal)
    band = SETTLED_SHARE * abs(step)
    if abs(output[start] - initial) > band:
        raise PostError(f"the output is {(output[start] - initial) * 1e3:.3g} mV off its held value "
                         "before the step")
    if (final - initial) * step <= 0:
        raise PostError("the output does not move with the input")

    outside = [index for index in range(start, len(time)) if abs(output[index] - final) > band]
    last = outside[-1]
    if last == len(time) - 1:
        raise PostError(f"the output is still {(output[-1] - final) * 1e3:.3g} mV off at the record's end")
    before, after = abs(output[last] - final) - band, abs(output[last + 1] - final) - band
    crossing = time[last] + (time[last + 1] - time[last]) * before / (before - after)
    if time[-1] - crossing < GUARD_SHARE * (time[-1] - time[start]):
        raise PostError(f"the output settles {(time[-1] - crossing) * 1e6:.3g} us before the record's end")
    return crossing - time[start]


def measure(opamp, folder):
    steps = STEPS[opamp]
    levels = sorted({level for pair in steps.values() for level in pair})
    columns = [f"v({node}_{tag})" for tag in steps for node in ("in", "out")]
    columns += [f"v(out_hold_{level})" for level in levels]
    table = read_table(folder / SETTLE_FILE, "time", columns)

    times = {}
    for tag, (first, last) in steps.items():
        signal = table[f"v(in_{tag})"]
        band = SETTLED_SHARE * abs(signal[-1] - signal[0])
        initial = held_value(f"hold_{first}", table[f"v(out_hold_{first})"], band)
        final = held_value(f"hold_{last}", table[f"v(out_hold_{last})"], band)
        times[tag] = settling_time(table["time"], signal, table[f"v(out_{tag})"], initial, final)

    figures = {"settle_us": worst(times, max)[1] * 1e6}
    figures.update({f"settle_us_{tag}": value * 1e6 for tag, value in times.items()})
    return figures


def main(arguments):
    return post.main("settle_post.py", arguments, measure, f"{'|'.join(STEPS)} [FOLDER]", count=1, choices=STEPS)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
