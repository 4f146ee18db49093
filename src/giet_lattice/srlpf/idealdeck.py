"""ngspice deck of the four-stage multiplexed filter built from ideal parts.

Ideal switches, resistor, capacitors and followers, with explicit capacitors
at the op amp input S and at R's far end F, and the switch schedule of
timing.py. The output is the top plate of C4 (an ideal output buffer).
"""

from . import timing
from .zmodel import Filter

SWITCHES = ("SEL0", "SEL1", "SEL2", "SEL3", "PH1", "PH2", "PH3", "PH4")
TERMINALS = {"SEL0": ("vin", "s"), "SEL1": ("h1", "s"), "SEL2": ("h2", "s"), "SEL3": ("h3", "s"),
             "PH1": ("f", "h1"), "PH2": ("f", "h2"), "PH3": ("f", "h3"), "PH4": ("f", "h4")}
EDGE = 1e-9
VDD = 1.8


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


def deck(filt: Filter, t_stop, code=None, mode="normal", vin=1.0, step=None, tone=None,
         preset=0.0, start=None, max_step=2e-6, reltol=1e-3):
    """Deck text.

    mode is "normal" (schedule of `code`) or "calibration" (SEL0 and PH4 held
    on). A preset of that many seconds holds SEL0 and PH1 to PH4 on before the
    schedule starts. start sets every hold node (and S and F) to that voltage
    at time zero. step is (time, size) and tone is (amplitude, frequency,
    start time), both on VIN.
    """
    frame = filt.frame_clocks * filt.clock
    lines = [f"* ideal four-stage switched-resistor filter, {mode} mode",
             ".model swi sw vt=0.9 vh=0.01 ron=1 roff=1e15",
             f"vvin vin 0 {_vin(vin, step, tone)}",
             "ebuf b 0 s 0 1",
             f"rmain b f {filt.r + filt.r_switch:.9g}",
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
        edges = timing.edges(code, lead=filt.lead)
        for name in SWITCHES:
            rise, fall = edges[name]
            delay = preset + rise * filt.clock
            width = (fall - rise) * filt.clock - EDGE
            lines.append(f"v{name.lower()} g{name.lower()} 0 PULSE(0 {VDD} {delay:.9g} {EDGE} {EDGE} "
                         f"{width:.9g} {frame:.9g})")
    else:
        raise ValueError(f"mode must be 'normal' or 'calibration', not {mode!r}")

    for name in SWITCHES:
        a, b = TERMINALS[name]
        lines.append(f"s{name.lower()} {a} {b} g{name.lower()} 0 swi")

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
