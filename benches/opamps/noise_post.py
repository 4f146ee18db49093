import sys

from opamp_data import TableError, print_figures, read_table, run_folder

OPAMPS = ["selector", "buffer"]
POINTS = {"1hz": 1.0, "10hz": 10.0, "1khz": 1e3, "100khz": 1e5}
# a decade sweep reaches each decade to rounding, not exactly
FREQUENCY_SHARE = 1e-6


def density_at(frequency, density, target):
    matches = [index for index, value in enumerate(frequency) if abs(value / target - 1) <= FREQUENCY_SHARE]
    if len(matches) != 1:
        raise TableError(f"the sweep holds {len(matches)} points at {target:g} Hz")
    value = density[matches[0]]
    if not value > 0:
        raise TableError(f"the noise density at {target:g} Hz is {value:.3g}")
    return value


def measure(folder):
    figures = {}
    for opamp in OPAMPS:
        table = read_table(folder / f"noise_{opamp}.dat", "frequency", ["inoise_spectrum"])
        density = table["inoise_spectrum"]
        if any(isinstance(value, complex) for value in density):
            raise TableError(f"noise_{opamp}.dat holds a complex spectrum")
        for name, target in POINTS.items():
            figures[f"{opamp}_nv_{name}"] = density_at(table["frequency"], density, target) * 1e9
    return figures


def main(arguments):
    if len(arguments) > 1:
        print("usage: noise_post.py [FOLDER]", file=sys.stderr)
        return 2
    try:
        print_figures(measure(run_folder(arguments, "noise_post.py")))
    except TableError as error:
        print(f"noise_post.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
