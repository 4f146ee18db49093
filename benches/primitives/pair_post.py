import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from giet_lattice.sim import post  # noqa: E402
from giet_lattice.sim.post import PostError as MeasureError  # noqa: E402
from giet_lattice.sim.post import interpolate, read_table  # noqa: E402

PAIRS = ["n_w5_l3p75_f8_r2_d1", "n_w3_l3p75_f4_r1_d1", "p_w4_l2_f4_r2_d2"]
FOLLOWERS = ["n_w5_l3p75_f8_r2_d1", "n_w3_l3p75_f4_r1_d1"]
OFFSET_FILE = "pair_offset.dat"
CGATE_FILE = "pair_cgate.dat"
LEAST_CURRENT_A = 1e-9
RANGE_V = (0.75, 1.25)
STEP_V = 0.05


# offset

def offset_columns(tag):
    return f"i(vd1_{tag})", f"i(vd2_{tag})"


def balance(sweep, first, second):
    """Differential input at which both drain currents are equal; the difference must cross zero once."""
    difference = [a - b for a, b in zip(first, second)]
    crossings = [index for index in range(len(difference) - 1)
                 if (difference[index] > 0) != (difference[index + 1] > 0)]
    if len(crossings) != 1:
        raise MeasureError(f"the drain currents cross {len(crossings)} times over {sweep[0]} to {sweep[-1]} V, "
                           f"not once")
    index = crossings[0]
    x = sweep[index] - difference[index] * (sweep[index + 1] - sweep[index]) / (
        difference[index + 1] - difference[index])
    current = interpolate(sweep, first, x)
    if abs(current) < LEAST_CURRENT_A:
        raise MeasureError(f"the pair carries {current:.3g} A at balance, so it is not biased")
    return x


def offsets(table, tags=PAIRS):
    sweep = table["v-sweep"]
    return {f"offset_mv_{tag}": 1e3 * balance(sweep, *(table[name] for name in offset_columns(tag)))
            for tag in tags}


# gate capacitance

def charge(time, current):
    """Running integral of a current, trapezoidal."""
    total = [0.0]
    for index in range(1, len(time)):
        total.append(total[-1] + (current[index] + current[index - 1]) / 2 * (time[index] - time[index - 1]))
    return total


def gate_capacitance(table, tags=FOLLOWERS):
    """Charge drawn by G1 per volt over the range, and over each 50 mV step of it, in fF.

    Every step must draw charge, so a gate that draws none over a step fails rather than reads 0 fF.
    """
    time, level = table["time"], table["v(in)"]
    if any(later <= earlier for earlier, later in zip(level, level[1:])):
        raise MeasureError("the gate ramp does not rise")
    if level[0] > RANGE_V[0] or level[-1] < RANGE_V[1]:
        raise MeasureError(f"the gate ramp covers {level[0]} to {level[-1]} V, not {RANGE_V[0]} to {RANGE_V[1]} V")
    steps = round((RANGE_V[1] - RANGE_V[0]) / STEP_V)
    edges = [RANGE_V[0] + k * STEP_V for k in range(steps + 1)]
    figures = {}
    for tag in tags:
        held = charge(time, table[f"i(vg1_{tag})"])
        at = [interpolate(level, held, edge) for edge in edges]
        local = [(later - earlier) / STEP_V * 1e15 for earlier, later in zip(at, at[1:])]
        for edge, value in zip(edges, local):
            if value < 0:
                raise MeasureError(f"{tag}: G1 gives back charge as its voltage rises from {edge:.3g} V")
            if value == 0:
                raise MeasureError(f"{tag}: G1 draws no charge as its voltage rises from {edge:.3g} V")
        figures[f"cgate_ff_{tag}"] = (at[-1] - at[0]) / (RANGE_V[1] - RANGE_V[0]) * 1e15
        figures[f"cgate_min_ff_{tag}"] = min(local)
        figures[f"cgate_max_ff_{tag}"] = max(local)
    return figures


# entry point

def measure(kind, folder):
    folder = Path(folder)
    if kind == "offset":
        columns = [name for tag in PAIRS for name in offset_columns(tag)]
        return offsets(read_table(folder / OFFSET_FILE, "v-sweep", columns))
    if kind == "cgate":
        columns = ["v(in)"] + [f"i(vg1_{tag})" for tag in FOLLOWERS]
        return gate_capacitance(read_table(folder / CGATE_FILE, "time", columns))
    raise MeasureError(f"unknown measurement {kind}")


def main(arguments):
    return post.main("pair_post.py", arguments, measure, "offset|cgate [FOLDER]", count=1,
                     choices=("offset", "cgate"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
