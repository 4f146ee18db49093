import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from giet_lattice.sim import post  # noqa: E402
from giet_lattice.sim.post import PostError as MeasureError  # noqa: E402
from giet_lattice.sim.post import interpolate, read_table  # noqa: E402

GATES = ["n0p42_p0p42_l0p15_f1", "n2_p2_l0p15_f2", "n2_p2_l0p15_f2_inv", "n1_p2_l0p5_f1", "n5_p5_l0p15_f2"]
RESISTOR = "r"
DIFFERENTIAL_V = 2e-3
SWEEP_V = (0.75, 1.25)
SWEEP_SLACK_V = 1e-3
MIDDLE_V = 1.0
RON_FILE = "tgate_ron.dat"

LEVELS = ["0v75", "1v00", "1v25"]
HOLD_F = 16e-12
LEVEL_SLACK_V = 1e-3
SETTLE_S = 20e-9
CHARGE_FILE = "tgate_charge.dat"


def largest(values):
    """Index and value of the greatest entry."""
    if not values:
        raise MeasureError("no values to pick from")
    index = max(range(len(values)), key=lambda i: values[i])
    return index, values[index]


# on-resistance

def ron_columns(tag):
    return f"i(vap_{tag})", f"i(vam_{tag})"


def resistance(current_above, current_below, differential=DIFFERENTIAL_V):
    """Small-signal resistance from the A-side currents with A above and below B.

    The A source carries minus the gate current, so the copy with A below B reads the larger value.
    """
    values = []
    for above, below in zip(current_above, current_below):
        spread = below - above
        if not spread > 0:
            raise MeasureError(f"current with A above B ({above}) is not below the one with A below ({below})")
        values.append(2 * differential / spread)
    return values


def check_sweep(signal):
    if any(later <= earlier for earlier, later in zip(signal, signal[1:])):
        raise MeasureError("the signal sweep is not rising")
    if signal[0] > SWEEP_V[0] + SWEEP_SLACK_V or signal[-1] < SWEEP_V[1] - SWEEP_SLACK_V:
        raise MeasureError(f"the sweep covers {signal[0]} to {signal[-1]} V, "
                           f"not {SWEEP_V[0]} to {SWEEP_V[1]} V")


def on_resistance(table, gates=GATES):
    signal = table["v(sig)"]
    check_sweep(signal)
    kept = [index for index, value in enumerate(signal)
            if SWEEP_V[0] - SWEEP_SLACK_V <= value <= SWEEP_V[1] + SWEEP_SLACK_V]
    signal = [signal[index] for index in kept]

    def swept(tag):
        above, below = (table[name] for name in ron_columns(tag))
        return resistance([above[index] for index in kept], [below[index] for index in kept])

    resistor = swept(RESISTOR)
    figures = {"r_ohm": interpolate(signal, resistor, MIDDLE_V)}
    for tag in gates:
        gate = swept(tag)
        index, worst = largest(gate)
        figures[f"ron_max_ohm_{tag}"] = worst
        figures[f"ron_max_signal_v_{tag}"] = signal[index]
        figures[f"ron_at_1v_ohm_{tag}"] = interpolate(signal, gate, MIDDLE_V)
        figures[f"ratio_pct_{tag}"] = largest([100 * ron / r for ron, r in zip(gate, resistor)])[1]
    return figures


# charge injection

def charge_columns(level):
    return f"v(a_{level})", f"v(b_{level})"


def check_opened(table):
    """The enables must cross once, and the record must run SETTLE_S past the crossing."""
    time, enable, complement = table["time"], table["v(en)"], table["v(enb)"]
    swing = max(enable + complement)
    if not swing > 0:
        raise MeasureError("the enables never rise")
    if enable[0] < 0.9 * swing or complement[0] > 0.1 * swing:
        raise MeasureError("the gate does not start closed")
    crossings = [index for index in range(1, len(time))
                 if (enable[index - 1] >= swing / 2) != (enable[index] >= swing / 2)]
    if len(crossings) != 1:
        raise MeasureError(f"EN crosses half its swing {len(crossings)} times, not once")
    if enable[-1] > 0.1 * swing or complement[-1] < 0.9 * swing:
        raise MeasureError("the gate does not end open")
    if time[-1] - time[crossings[0]] < SETTLE_S:
        raise MeasureError(f"the record ends {time[-1] - time[crossings[0]]:.3g} s after the gate opens")


def held_errors(table, levels=LEVELS):
    """Signal level, held error B - A at the end of the record and level name, sorted by level."""
    points = []
    for level in levels:
        source, held = (table[name] for name in charge_columns(level))
        points.append((source[-1], held[-1] - source[-1], level))
    points.sort()
    if any(later[0] - earlier[0] < LEVEL_SLACK_V for earlier, later in zip(points, points[1:])):
        raise MeasureError(f"signal levels {[point[0] for point in points]} are not distinct")
    return points


def steepest(points):
    """Slope of the held error over the adjacent pair of levels where it is steepest."""
    if len(points) < 2:
        raise MeasureError("a slope needs two signal levels")
    slopes = [(later[1] - earlier[1]) / (later[0] - earlier[0]) for earlier, later in zip(points, points[1:])]
    return slopes[largest([abs(slope) for slope in slopes])[0]]


def charge_injection(table, levels=LEVELS):
    check_opened(table)
    points = held_errors(table, levels)
    middle = [point[1] for point in points if abs(point[0] - MIDDLE_V) <= LEVEL_SLACK_V]
    if len(middle) != 1:
        raise MeasureError(f"no single signal level at {MIDDLE_V} V among {[point[0] for point in points]}")
    slope = steepest(points)
    if not 1 + slope > 0:
        raise MeasureError(f"held error slope {slope} leaves no gain")

    figures = {"q_inj_fc": HOLD_F * middle[0] * 1e15}
    for level_v, error, level in points:
        if abs(level_v - MIDDLE_V) > LEVEL_SLACK_V:
            figures[f"q_inj_fc_{level}"] = HOLD_F * error * 1e15
    figures["error_slope_ppm"] = slope * 1e6
    # a step of any size moves the held value by the step times (1 + slope)
    figures["gain_error_db"] = 20 * math.log10(1 + slope)
    return figures


# entry point

def measure(kind, folder):
    folder = Path(folder)
    if kind == "ron":
        columns = ["v(sig)"] + [name for tag in GATES + [RESISTOR] for name in ron_columns(tag)]
        return on_resistance(read_table(folder / RON_FILE, "time", columns))
    if kind == "charge":
        columns = ["v(en)", "v(enb)"] + [name for level in LEVELS for name in charge_columns(level)]
        return charge_injection(read_table(folder / CHARGE_FILE, "time", columns))
    raise MeasureError(f"unknown measurement {kind}")


def main(arguments):
    return post.main("tgate_measure.py", arguments, measure, "ron|charge [FOLDER]", count=1,
                     choices=("ron", "charge"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
