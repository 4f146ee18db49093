"""Shared pieces of the primitive generators."""

from pathlib import Path

import laygo2.object as lobj
from laygo2.object.database import Design

from .. import gds
from ..tech import rules as r


def to_nm(name, value_um):
    """A length in um as whole nanometres on the manufacturing grid."""
    try:
        value = round(float(value_um) * 1000)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a length in um, not {value_um!r}") from None
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value_um!r}")
    if value % r.GRID or abs(value - float(value_um) * 1000) > 1e-6:
        raise ValueError(f"{name} {value_um} um is off the {r.GRID} nm grid")
    return value


def um(value_nm):
    """nm as a SPICE length in um, without trailing zeros."""
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


def new_design(name):
    return Design(name=name, libname="giet_lattice")


def add_shapes(design, shapes, prefix):
    """Copy a Shapes set into a design as plain rectangles and pins."""
    for k, (layer, box) in enumerate(shapes.rects):
        design.append(lobj.Rect(xy=box, layer=[layer, "drawing"], name=f"{prefix}_{layer}_{k}"))
    for key, (layer, box, net) in shapes.pins.items():
        design.append(lobj.Pin(xy=box, layer=[layer, "pin"], netname=net, name=f"{prefix}_{key}"))


def add_rect(design, layer, box):
    design.append(lobj.Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "drawing"]))


def add_pin(design, layer, box, net, key=None):
    design.append(lobj.Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "pin"],
                           netname=net, name=f"pin_{net}" + (f"_{key}" if key else "")))


def boundary(design, width, height):
    """prBoundary from the origin; both sides must be whole placement pitches."""
    for label, value in (("width", width), ("height", height)):
        if value <= 0 or value % r.PLACEMENT_PITCH:
            raise ValueError(f"boundary {label} {value} nm is not a whole number of "
                             f"{r.PLACEMENT_PITCH} nm pitches")
    design.append(lobj.Rect(xy=[[0, 0], [width, height]], layer=["prBoundary", "drawing"], name="boundary"))


def edge_pin(design, layer, net, side, center, extent, cell_size, key=None):
    """A pin box that touches the cell's side, centred on a track at center.

    extent is (depth into the cell, width across the track).
    """
    depth, across = extent
    width, height = cell_size
    half = across // 2
    boxes = {
        "left": (0, center - half, depth, center + half),
        "right": (width - depth, center - half, width, center + half),
        "bottom": (center - half, 0, center + half, depth),
        "top": (center - half, height - depth, center + half, height),
    }
    if side not in boxes:
        raise ValueError(f"side must be one of {', '.join(boxes)}, not {side!r}")
    add_pin(design, layer, boxes[side], net, key)
    return boxes[side]


def write(designs, subckt, build_dir, cellname):
    """Write CELL.gds and CELL.spice under build_dir; nothing is written on error."""
    build_dir = Path(build_dir)
    gds_path = build_dir / "gds" / f"{cellname}.gds"
    spice_path = build_dir / "spice" / f"{cellname}.spice"
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    spice_path.parent.mkdir(parents=True, exist_ok=True)
    gds.export(designs, gds_path)
    spice_path.write_text(subckt)
    return gds_path, spice_path
