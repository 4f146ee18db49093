import cmath
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from giet_lattice.sim import post  # noqa: E402
from giet_lattice.sim.post import PostError, read_table, worst  # noqa: E402

LEVELS = ["0v75", "1v00", "1v25"]
COPIES = {
    "selector": [f"{load}_{level}" for load in ("switch", "open") for level in LEVELS],
    "buffer": [f"2p_{level}" for level in LEVELS],
}
VOLTAGE_FILE = "loop_voltage.dat"
CURRENT_FILE = "loop_current.dat"

# the gain is read at the first point, which must lie this low and show this little phase
LOWEST_HZ = 1.0
FLAT_DEG = 5.0


def loop_gain(out, inn, probe_current):
    """Loop gain from the two injections of Tian's method.

    Run 1 drives the probe voltage (INN minus OUT) and gives out and inn. Run 2 drives 1 A into OUT and
    gives the probe source's current, which ngspice counts from INN to OUT. The voltage and current
    ratios T_v = -out/inn and T_i = i_out/i_inn are combined as (T_v T_i - 1) / (T_v + T_i + 2).
    """
    into_inn = -probe_current
    t_v = -out / inn
    # multiplied through by into_inn, so that a probe that takes no current into INN gives T_v
    denominator = 1 + into_inn * (t_v + 1)
    if denominator == 0:
        raise PostError("the two injections give no loop gain")
    return (t_v * (1 - into_inn) - into_inn) / denominator


def unwrapped_degrees(values):
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360.0 * round((phases[-1] - phase) / 360.0)
        phases.append(phase)
    return phases


def margins(frequency, gain):
    """DC gain in dB, and the frequency and phase margin at every crossing of unity gain, lowest first."""
    if frequency[0] > LOWEST_HZ:
        raise PostError(f"the sweep starts at {frequency[0]:.3g} Hz, above {LOWEST_HZ:g} Hz")
    magnitude = [abs(value) for value in gain]
    if magnitude[0] <= 1:
        raise PostError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz")
    phase = unwrapped_degrees(gain)
    if abs(phase[0]) > FLAT_DEG:
        raise PostError(f"the loop gain's phase is {phase[0]:.3g} degrees at {frequency[0]:.3g} Hz, "
                         "so the loop is not negative feedback there")

    crossings = []
    for index in range(1, len(frequency)):
        low, high = magnitude[index - 1], magnitude[index]
        if (low >= 1) == (high >= 1):
            continue
        share = math.log(low) / (math.log(low) - math.log(high))
        log_f = math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1]))
        at = phase[index - 1] + share * (phase[index] - phase[index - 1])
        crossings.append((math.exp(log_f), 180.0 + at))
    if not crossings:
        raise PostError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    return 20 * math.log10(magnitude[0]), crossings


def measure(opamp, folder):
    """Figures of every copy of the op amp.

    A copy's phase margin is the least over its unity crossings, because a later crossing with less
    margin brings the loop as close to oscillation as the first one. Its unity frequency is the first
    (lowest) crossing.
    """
    tags = COPIES[opamp]
    voltages = read_table(folder / VOLTAGE_FILE, "frequency",
                          [f"v({node}_{tag})" for tag in tags for node in ("out", "inn")])
    currents = read_table(folder / CURRENT_FILE, "frequency", [f"i(vprobe_{tag})" for tag in tags])
    if voltages["frequency"] != currents["frequency"]:
        raise PostError("the two injections were not swept over the same frequencies")

    gains, phases, figures = {}, {}, {}
    for tag in tags:
        columns = [voltages[f"v(out_{tag})"], voltages[f"v(inn_{tag})"], currents[f"i(vprobe_{tag})"]]
        if not all(isinstance(value, complex) for column in columns for value in column):
            raise PostError(f"the copy {tag} was written without its imaginary parts")
        gain = [loop_gain(*point) for point in zip(*columns)]
        gain_db, crossings = margins(voltages["frequency"], gain)
        frequency, margin = min(crossings, key=lambda crossing: crossing[1])
        gains[tag], phases[tag] = gain_db, margin
        figures[f"gain_db_{tag}"] = gain_db
        figures[f"phase_margin_deg_{tag}"] = margin
        figures[f"unity_mhz_{tag}"] = crossings[0][0] / 1e6
        figures[f"crossings_{tag}"] = len(crossings)

    return {"gain_db": worst(gains, min)[1], "phase_margin_deg": worst(phases, min)[1], **figures}


def main(arguments):
    return post.main("loop_post.py", arguments, measure, f"{'|'.join(COPIES)} [FOLDER]", count=1, choices=COPIES)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
