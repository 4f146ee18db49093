"""ngspice deck of the four-stage multiplexed filter built from ideal parts.

Ideal switches, resistor, capacitors and followers, with explicit capacitors
at the op amp input S and at R's far end F, and the switch schedule of
timing.py. The cap switches PH1 to PH4 carry the model's switch resistance as
their on-resistance, and the output buffer's input capacitance sits on C4. The
output is the top plate of C4 (an ideal output buffer).
"""

from ..sim import ngspice
from . import timing, windows
from .zmodel import Filter

SWITCHES = ("SEL0", "SEL1", "SEL2", "SEL3", "PH1", "PH2", "PH3", "PH4")
TERMINALS = {"SEL0": ("vin", "s"), "SEL1": ("h1", "s"), "SEL2": ("h2", "s"), "SEL3": ("h3", "s"),
             "PH1": ("f", "h1"), "PH2": ("f", "h2"), "PH3": ("f", "h3"), "PH4": ("f", "h4")}
EDGE = 1e-9
VDD = 1.8
THRESHOLD = 0.9
RON = 1.0
PRESET_GATE = "v(gpreset)"


def gate(name):
    return f"v(g{name.lower()})"


def _vin(vin, step=None, tone=None):
    level, t_step, size = vin, None, 0.0
    if step is not None:
        t_step, size = step
    if tone is not None:
        amplitude, frequency, t_start = tone
        return f"SIN({level} {amplitude} {frequency} {t_start})"
    if t_step is None:
        return f"DC {level}"
    return f"PWL(0 {level} {t_step:.9g} {level} {t_step + EDGE:.9g} {level + size})"


def _pulses(filt, code, preset):
    # delay and flat top of each gate's PULSE
    result = {}
    for name, (rise, fall) in timing.edges(code, lead=filt.lead).items():
        result[name] = (preset + rise * filt.clock, (fall - rise) * filt.clock - EDGE)
    return result


def deck(filt: Filter, t_stop, code=None, mode="normal", vin=1.0, step=None, tone=None,
         preset=0.0, start=None, max_step=2e-6, reltol=1e-3, offset=0.0):
    """Deck text.

    mode is "normal" (schedule of `code`) or "calibration" (SEL0 and PH4 held
    on). A preset of that many seconds holds SEL0 and PH1 to PH4 on before the
    schedule starts. start sets every hold node (and S and F) to that voltage
    at time zero. step is (time, size) and tone is (amplitude, frequency,
    start time), both on VIN. offset is the selector follower's, in volts.
    """
    frame = filt.frame_clocks * filt.clock
    ron_cap = filt.r_switch if filt.r_switch > 0 else RON
    lines = [f"* ideal four-stage switched-resistor filter, {mode} mode",
             f".model swi sw vt={THRESHOLD} vh=0.01 ron={RON} roff=1e15",
             f".model swcap sw vt={THRESHOLD} vh=0.01 ron={ron_cap:.9g} roff=1e15",
             f"vvin vin 0 {_vin(vin, step, tone)}",
             "ebuf b os s 0 1",
             f"vos os 0 {offset:.9g}",
             f"rmain b f {filt.r:.9g}",
             f"cs s 0 {max(filt.c_s, 1e-18):.9g}",
             f"cfar f 0 {max(filt.c_far, 1e-18):.9g}"]
    for k, c in enumerate(filt.c, start=1):
        lines.append(f"c{k} h{k} 0 {c:.9g}")
    if filt.c_out:
        lines.append(f"cout h4 0 {filt.c_out:.9g}")

    if mode == "calibration":
        on = timing.calibration_levels()
        for name in SWITCHES:
            lines.append(f"v{name.lower()} g{name.lower()} 0 DC {VDD if on[name] else 0}")
    elif mode == "normal":
        for name, (delay, width) in _pulses(filt, code, preset).items():
            lines.append(f"v{name.lower()} g{name.lower()} 0 PULSE(0 {VDD} {delay:.9g} {EDGE} {EDGE} "
                         f"{width:.9g} {frame:.9g})")
    else:
        raise ValueError(f"mode must be 'normal' or 'calibration', not {mode!r}")

    for name in SWITCHES:
        a, b = TERMINALS[name]
        model = "swcap" if name.startswith("PH") else "swi"
        lines.append(f"s{name.lower()} {a} {b} g{name.lower()} 0 {model}")

    # preset switches in parallel, on until the schedule starts
    if preset > 0:
        levels = timing.reset_levels()
        lines.append(f"vpreset gpreset 0 PWL(0 {VDD} {preset - EDGE:.9g} {VDD} {preset:.9g} 0)")
        for name in SWITCHES:
            if levels[name]:
                a, b = TERMINALS[name]
                lines.append(f"sp{name.lower()} {a} {b} gpreset 0 swi")

    if start is not None:
        nodes = " ".join(f"v({node})={start}" for node in ("h1", "h2", "h3", "h4", "s", "f"))
        lines.append(f".ic {nodes}")
    lines.append(f".options reltol={reltol:g}")
    lines.append(f".tran {max_step:.9g} {t_stop:.9g} 0 {max_step:.9g}" + (" uic" if start is not None else ""))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def schedule(filt: Filter, t_stop, code=None, mode="normal", preset=0.0):
    """On-windows that every gate of the deck must show, as threshold crossings up to t_stop."""
    if mode == "calibration":
        on = timing.calibration_levels()
        result = {gate(name): [(0.0, t_stop)] if on[name] else [] for name in SWITCHES}
    elif mode == "normal":
        frame = filt.frame_clocks * filt.clock
        result = {gate(name): windows.pulse_schedule(0, VDD, delay, EDGE, EDGE, width, frame, t_stop, THRESHOLD)
                  for name, (delay, width) in _pulses(filt, code, preset).items()}
    else:
        raise ValueError(f"mode must be 'normal' or 'calibration', not {mode!r}")
    if preset > 0:
        result[PRESET_GATE] = [(0.0, preset - EDGE / 2)]
    return result


def simulate(filt: Filter, folder, vectors, t_stop, **options):
    """Run the deck and return its vectors, after every gate's on-windows are checked against the schedule."""
    selected = {name: options[name] for name in ("code", "mode", "preset") if name in options}
    planned = schedule(filt, t_stop, **selected)
    vectors = list(vectors)
    record = ngspice.run(deck(filt, t_stop, **options), folder, vectors + [v for v in planned if v not in vectors])
    for vector, expected in planned.items():
        windows.check(record["time"], record[vector], expected, THRESHOLD, name=vector)
    return {name: record[name] for name in ["time"] + vectors}
