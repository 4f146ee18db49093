from dataclasses import dataclass
from pathlib import Path


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    transistors: str
    temperature_c: float
    res: str
    cap: str


CORNERS = {
    "tt": Corner("tt", 27.0, "nom", "nom"),
    "ss_hot_rcmin": Corner("ss", 85.0, "low", "low"),
    "ss_cold_rcmax": Corner("ss", -40.0, "high", "high"),
    "ff_hot_rcmin": Corner("ff", 85.0, "low", "low"),
    "ff_cold_rcmax": Corner("ff", -40.0, "high", "high"),
}
TYPICAL = "tt"
SUPPLY_V = 1.8

# signoff's names for the res and cap corners, and the kit's
SIGNOFF_LEVELS = {"typ": "nom", "nom": "nom", "low": "low", "high": "high"}

# the combined library's rescap folders
RESCAP = {"nom": "typical", "low": "low", "high": "high"}


def level(name):
    """The kit's res or cap corner for signoff's name of it."""
    if name not in SIGNOFF_LEVELS:
        raise CornerError(f"unknown res or cap corner {name!r}")
    return SIGNOFF_LEVELS[name]


def header(combined, name, supply=SUPPLY_V):
    """Model lines of one corner from the combined library, with its temperature and supply."""
    if name not in CORNERS:
        raise CornerError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})")
    corner = CORNERS[name]
    combined = Path(combined)
    rescap = f"rescap/res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}"
    parts = [f"continuous/parameters_fet_{corner.transistors}.spice",
             f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice"]
    parts += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    parts += [f"corners/{corner.transistors}.spice", f"corners/{corner.transistors}/specialized_cells.spice",
              f"{rescap}.spice", f"{rescap}__lin.spice"]
    missing = [part for part in parts if not (combined / part).is_file()]
    if missing:
        raise CornerError(f"the kit has no {', '.join(missing)} for corner {name}")
    lines = [f".param {parameter}" for parameter in
             ("mc_mm_switch=0", "mc_pr_switch=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {combined / part}" for part in parts]
    lines += [f".temp {corner.temperature_c:g}", f".param vdd={supply:g}"]
    return "\n".join(lines) + "\n"
