"""Draw every primitive cell listed in a parameter file.

    python -m giet_lattice.build cells/primitives.yaml build [CELL ...]
"""

import sys

import yaml

from .primitives import ccpair, guardring, mimarray, mirror, serpentine, tgate

GENERATORS = {"tgate": tgate.build, "guardring": guardring.build, "serpentine": serpentine.build,
              "mimarray": mimarray.build, "ccpair": ccpair.build, "mirror": mirror.build}


def load(path):
    with open(path) as stream:
        cells = yaml.safe_load(stream)
    if not isinstance(cells, dict) or not cells:
        raise ValueError(f"{path} lists no cells")
    return cells


def build(cells, build_dir, names=None):
    for name in names or cells:
        if name not in cells:
            raise KeyError(f"no cell {name} in the parameter file")
        params = dict(cells[name])
        primitive = params.pop("primitive", None)
        if primitive not in GENERATORS:
            raise ValueError(f"{name}: unknown primitive {primitive!r}")
        gds_path, spice_path = GENERATORS[primitive](name, build_dir, **params)
        print(f"{name}: {gds_path} {spice_path}")


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        build(load(argv[0]), argv[1], argv[2:])
    except (ValueError, KeyError, TypeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
