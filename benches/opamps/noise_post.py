import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from giet_lattice.sim import post  # noqa: E402
from giet_lattice.sim.post import PostError, read_table  # noqa: E402

OPAMPS = ["selector", "buffer"]
POINTS = {"1hz": 1.0, "10hz": 10.0, "1khz": 1e3, "100khz": 1e5}
# a decade sweep reaches each decade to rounding, not exactly
FREQUENCY_SHARE = 1e-6


def density_at(frequency, density, target):
    matches = [index for index, value in enumerate(frequency) if abs(value / target - 1) <= FREQUENCY_SHARE]
    if len(matches) != 1:
        raise PostError(f"the sweep holds {len(matches)} points at {target:g} Hz")
    value = density[matches[0]]
    if not value > 0:
        raise PostError(f"the noise density at {target:g} Hz is {value:.3g}")
    return value


def measure(folder):
    figures = {}
    for opamp in OPAMPS:
        table = read_table(folder / f"noise_{opamp}.dat", "frequency", ["inoise_spectrum"])
        density = table["inoise_spectrum"]
        if any(isinstance(value, complex) for value in density):
            raise PostError(f"noise_{opamp}.dat holds a complex spectrum")
        for name, target in POINTS.items():
            figures[f"{opamp}_nv_{name}"] = density_at(table["frequency"], density, target) * 1e9
    return figures


def main(arguments):
    return post.main("noise_post.py", arguments, measure, "[FOLDER]")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
