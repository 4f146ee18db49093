import argparse
import os
import sys
import time
from pathlib import Path

from ..sim import ngspice
from . import timing, windows

ROOT = Path(__file__).resolve().parents[3]
ANALOG = ROOT / "cells" / "srlpf4_analog.spice"
CELLS = {"switch": "tgate_n5_p5_l0p15_f2", "selector": "tgate_n2_p2_l0p15_f2_inv",
         "resistor": "serpentine_w0p35_s40_l29p53", "hold": "mim_8x10_g4"}
SWITCHES = ("SEL0", "SEL1", "SEL2", "SEL3", "PH1", "PH2", "PH3", "PH4")
# selector switches take S on A; cap switches take R's far end F on A, so B is on the hold capacitor
TERMINALS = {"SEL0": ("s", "vin"), "SEL1": ("s", "h1"), "SEL2": ("s", "h2"), "SEL3": ("s", "h3"),
             "PH1": ("f", "h1"), "PH2": ("f", "h2"), "PH3": ("f", "h3"), "PH4": ("f", "h4")}
VDD = 1.8
EDGE = 1e-9
PRESET = 20e-6
# the schedule starts two clocks after the preset ends, so SEL0's first window stands apart from it
GAP = 2 * timing.CLOCK_S
THRESHOLD = VDD / 2
IBIAS = 1e-6
C_LOAD = 2e-12
FRAME_S = timing.FRAME_CLOCKS * timing.CLOCK_S


def library(corner="tt"):
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice"), corner


def includes(build=ROOT / "build"):
    files = [Path(build, "spice", f"{cell}.spice") for cell in CELLS.values()] + [ANALOG]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing subcircuits: {', '.join(missing)} (run make gds)")
    return files


def drives(code, preset=PRESET):
    """Delay and flat top of each gate's PULSE, after the preset."""
    return {name: (preset + GAP + rise * timing.CLOCK_S, (fall - rise) * timing.CLOCK_S - EDGE)
            for name, (rise, fall) in timing.edges(code).items()}


def deck(code, t_stop, vin=1.0, step=None, noise=None, corner="tt", build=ROOT / "build", max_step=None):
    """Deck text; step is (time, size) on VIN and noise the trnoise step on VIN, both optional."""
    lib, section = library(corner)
    lines = [f"* srlpf4 on the schematic, code {code}", f".lib {lib} {section}"]
    lines += [f".include {path}" for path in includes(build)]
    lines += [f"vvdd vdd 0 {VDD}", "vvss vss 0 0", f"ibias vdd ibias {IBIAS:g}"]

    # input
    source = f"DC {vin}"
    if step is not None:
        t_step, size = step
        source = f"PWL(0 {vin} {t_step:.9g} {vin} {t_step + EDGE:.9g} {vin + size})"
    if noise is not None:
        lines.append(f"vnoise vin vin_dc TRNOISE(1u {noise:.9g} 0 0)")
        lines.append(f"vvin vin_dc 0 {source}")
    else:
        lines.append(f"vvin vin 0 {source}")

    # the filter
    lines += ["xbias ibias ibsel ibbuf vdd vss srlpf4_bias",
              "xsel s b b ibsel vdd vss srlpf4_selector",
              f"xr b f vss {CELLS['resistor']}",
              f"xhold h1 h2 h3 h4 vss {CELLS['hold']}",
              "xbuf h4 vout vout ibbuf vdd vss srlpf4_buffer",
              f"cload vout 0 {C_LOAD:g}"]
    preset_on = timing.reset_levels()
    for name, (delay, width) in drives(code).items():
        low = name.lower()
        a, b = TERMINALS[name]
        preset = f"PWL(0 {VDD} {PRESET - EDGE:.9g} {VDD} {PRESET:.9g} 0)" if preset_on[name] else "DC 0"
        lines.append(f"vpre_{low} g{low} g{low}_sched {preset}")
        lines.append(f"v{low} g{low}_sched 0 PULSE(0 {VDD} {delay:.9g} {EDGE} {EDGE} {width:.9g} {FRAME_S:.9g})")
        if name.startswith("SEL"):
            lines.append(f"x{low} {a} {b} g{low} vdd vss {CELLS['selector']}")
        else:
            # the complement falls while the gate is on; during the preset it is held low too
            inverse = f"PWL(0 {-VDD} {PRESET - EDGE:.9g} {-VDD} {PRESET:.9g} 0)" if preset_on[name] else "DC 0"
            lines.append(f"vpreb_{low} g{low}b g{low}b_sched {inverse}")
            lines.append(f"vb{low} g{low}b_sched 0 PULSE({VDD} 0 {delay:.9g} {EDGE} {EDGE} {width:.9g} {FRAME_S:.9g})")
            lines.append(f"x{low} {a} {b} g{low} g{low}b vdd vss {CELLS['switch']}")
    step_limit = max_step or 2e-6
    lines += [".options reltol=1e-3", f".tran {step_limit:.9g} {t_stop:.9g} 0 {step_limit:.9g}", ".end"]
    return "\n".join(lines) + "\n"


def schedule(code, t_stop):
    """On-windows of every gate, preset included, as threshold crossings up to t_stop."""
    preset_on = timing.reset_levels()
    result = {}
    for name, (delay, width) in drives(code).items():
        planned = windows.pulse_schedule(0, VDD, delay, EDGE, EDGE, width, FRAME_S, t_stop, THRESHOLD)
        if preset_on[name]:
            planned = [(0.0, PRESET - EDGE / 2)] + list(planned)
        result[f"v(g{name.lower()})"] = planned
    return result


def simulate(code, t_stop, folder, vectors=("v(vout)",), **options):
    """Run the deck, check every gate's windows, and return the vectors, the wall time and the time points."""
    planned = schedule(code, t_stop)
    wanted = list(vectors) + [v for v in planned if v not in vectors]
    start = time.monotonic()
    record = ngspice.run(deck(code, t_stop, **options), folder, wanted)
    seconds = time.monotonic() - start
    for vector, expected in planned.items():
        windows.check(record["time"], record[vector], expected, THRESHOLD, name=vector)
    return {name: record[name] for name in ["time"] + list(vectors)}, seconds, len(record["time"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m giet_lattice.srlpf.blockdeck")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--code", type=int, default=100 - timing.BASE)
    parser.add_argument("--stop", type=float, default=40e-3)
    parser.add_argument("--noise", type=float, default=None)
    arguments = parser.parse_args(argv)
    _, seconds, points = simulate(arguments.code, arguments.stop, arguments.folder, noise=arguments.noise)
    print(f"stop = {arguments.stop:g} s, code = {arguments.code}, noise step = {arguments.noise}, "
          f"points = {points}, wall = {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
