import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from giet_lattice.sim import post  # noqa: E402
from giet_lattice.sim.post import PostError, read_table, worst  # noqa: E402

CURRENTS = ["selector", "buffer"]
STARTUP_FILE = "startup.dat"

# the window at the record's end in which the started copy is compared with the steady one
WINDOW_S = 20e-6
# the steady copy may move by this share over the record, and the supply must be up by this share
STEADY_SHARE = 1e-3
SUPPLY_SHARE = 0.999
LEAST_CURRENT_A = 1e-9
# a current counts as started once it stays within this share of the steady copy's
STARTED_SHARE = 0.01


def current_columns(copy):
    return [f"i(v.xcopy_{copy}.vsense_{name})" for name in CURRENTS]


def steady_current(name, values):
    if min(values) < LEAST_CURRENT_A:
        raise PostError(f"the steady copy's {name} current falls to {min(values):.3g} A")
    if max(values) - min(values) > STEADY_SHARE * max(values):
        raise PostError(f"the steady copy's {name} current moves by {max(values) - min(values):.3g} A")
    return sum(values) / len(values)


def supply_up(time, ramp, steady):
    """Index of the first point at which the ramped supply has reached the steady one.

    The ramped supply must start below a tenth of the steady one. A supply already up at time zero
    gives both copies the same operating point, so the ramp was never simulated.
    """
    target = SUPPLY_SHARE * min(steady)
    up = [index for index, value in enumerate(ramp) if value >= target]
    if not up or ramp[0] > 0.1 * target:
        raise PostError("the ramped supply does not rise from zero to the steady one")
    if time[-1] - time[up[0]] < 2 * WINDOW_S:
        raise PostError(f"the record ends {(time[-1] - time[up[0]]) * 1e6:.3g} us after the supply is up")
    return up[0]


def measure(folder):
    columns = ["v(vdd_ramp)", "v(vdd_steady)"] + current_columns("ramp") + current_columns("steady")
    table = read_table(folder / STARTUP_FILE, "time", columns)
    time = table["time"]
    up = supply_up(time, table["v(vdd_ramp)"], table["v(vdd_steady)"])
    window = [index for index, moment in enumerate(time) if moment >= time[-1] - WINDOW_S]

    errors, figures = {}, {}
    for name, started, steady in zip(CURRENTS, current_columns("ramp"), current_columns("steady")):
        reference = steady_current(name, table[steady])
        error = [abs(table[started][index] / reference - 1) for index in range(len(time))]
        errors[name] = max(error[index] for index in window) * 100
        figures[f"{name}_ua"] = reference * 1e6
        figures[f"{name}_error_pct"] = errors[name]
        outside = [index for index in range(up, len(time)) if error[index] > STARTED_SHARE]
        if not outside:
            figures[f"{name}_startup_us"] = 0.0
        elif outside[-1] < len(time) - 1:
            figures[f"{name}_startup_us"] = (time[outside[-1] + 1] - time[up]) * 1e6
    return {"startup_error_pct": worst(errors, max)[1], **figures}


def main(arguments):
    return post.main("startup_post.py", arguments, measure, "[FOLDER]")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
