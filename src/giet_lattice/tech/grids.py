"""Placement and routing grids of the SKY130 setup.

Devices, rings and cells are placed on a 460 nm grid, the met1 and met2
track pitch, so a device's source and drain columns and every cell's pins
land on routing tracks. Each routing grid pairs a vertical and a horizontal
layer at the pitches of rules.py, with a track wide enough to take the via
above it.
"""

from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from . import rules as r
from .templates import load_templates

# vertical layer, horizontal layer, their pitches and widths, and the via at a crossing
ROUTING = {
    "li1_met1": ("li1", "met1", r.LI1_PITCH, r.MET1_PITCH, r.LI1_TRACK, r.MET1_TRACK, "mcon"),
    "met1_met2": ("met1", "met2", r.MET1_PITCH, r.MET2_PITCH, r.MET1_TRACK, r.MET2_TRACK, "via1"),
    "met4_met3": ("met4", "met3", r.MET4_PITCH, r.MET3_PITCH, r.MET4_TRACK, r.MET3_TRACK, "via3"),
}


def axis(name, pitch):
    return OneDimGrid(name=name, scope=[0, pitch], elements=[0])


def routing_grid(name, vlayer, hlayer, vpitch, hpitch, vwidth, hwidth, via):
    """A routing grid; a generator may make one with wider tracks at the same pitches.

    Wires end on the track point itself, so a wire run to a cell's edge stops
    there, and a via's landing covers the end of a wire that turns.
    """
    return RoutingGrid(
        name=name, vgrid=axis(name + "_x", vpitch), hgrid=axis(name + "_y", hpitch),
        vwidth=CM([vwidth]), hwidth=CM([hwidth]),
        vextension=CM([0]), hextension=CM([0]),
        vextension0=CM([vwidth // 2]), hextension0=CM([hwidth // 2]),
        vlayer=CM([[vlayer, "drawing"]], dtype=object), hlayer=CM([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]], dtype=object), pin_hlayer=CM([[hlayer, "pin"]], dtype=object),
        viamap=CMA(elements=[[via]], dtype=object),
        xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object),
        primary_grid="horizontal")


def load_grids(templates=None):
    templates = templates or load_templates()
    grids = {"placement": PlacementGrid(name="placement", vgrid=axis("placement_x", r.PLACEMENT_PITCH),
                                        hgrid=axis("placement_y", r.PLACEMENT_PITCH))}
    for name, (vlayer, hlayer, vpitch, hpitch, vwidth, hwidth, via) in ROUTING.items():
        grids[name] = routing_grid(name, vlayer, hlayer, vpitch, hpitch, vwidth, hwidth, templates[via])
    return grids
