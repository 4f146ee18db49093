from numbers import Integral

CLOCK_S = 200e-9
FRAME_CLOCKS = 1250
BASE = 49
CODE_BITS = 7
LEAD = 25

SIGNALS = ("SEL0", "SEL1", "SEL2", "SEL3", "PH1", "PH2", "PH3", "PH4")


def _is_int(value):
    return isinstance(value, Integral) and not isinstance(value, bool)


def on_clocks(code, base=BASE):
    if not _is_int(code) or not 0 <= code < 2**CODE_BITS:
        raise ValueError(f"code must be an integer in 0..{2**CODE_BITS - 1}, got {code!r}")
    if not _is_int(base) or base < 1:
        raise ValueError(f"base must be a positive integer, got {base!r}")
    return int(base) + int(code)


def windows(n_on, lead=LEAD):
    if not _is_int(n_on) or n_on < 1:
        raise ValueError(f"on-time must be a positive whole number of clocks, got {n_on!r}")
    if not _is_int(lead) or lead < 1:
        raise ValueError(f"lead must be a positive whole number of clocks, got {lead!r}")
    length = n_on + lead + 2
    if 4 * length > FRAME_CLOCKS:
        raise ValueError(f"four windows of {length} clocks exceed the {FRAME_CLOCKS}-clock frame")

    result = []
    for k in range(1, 5):
        start = (k - 1) * length
        ph_rise = start + lead
        ph_fall = ph_rise + n_on
        result.append({"stage": k, "sel": (start, ph_fall + 1), "ph": (ph_rise, ph_fall)})
    return result


def edges(code, base=BASE, lead=LEAD):
    result = {}
    for window in windows(on_clocks(code, base), lead):
        k = window["stage"]
        result[f"SEL{k - 1}"] = window["sel"]
        result[f"PH{k}"] = window["ph"]
    return {name: result[name] for name in SIGNALS}


def calibration_levels():
    return {name: name in ("SEL0", "PH4") for name in SIGNALS}


def reset_levels():
    return {name: name == "SEL0" or name.startswith("PH") for name in SIGNALS}
