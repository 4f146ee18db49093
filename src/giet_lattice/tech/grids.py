"""Placement and routing grids of the SKY130 setup.

Both grids step by the 5 nm manufacturing grid, so a primitive places and
routes at any legal coordinate. A routing grid sets the width, end extension
and via of each layer.
"""

from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from . import rules as r
from .templates import load_templates


def _axis(name):
    return OneDimGrid(name=name, scope=[0, r.GRID], elements=[0])


def _routing(name, vlayer, hlayer, vwidth, hwidth, via):
    return RoutingGrid(
        name=name, vgrid=_axis(name + "_x"), hgrid=_axis(name + "_y"),
        vwidth=CM([vwidth]), hwidth=CM([hwidth]),
        vextension=CM([vwidth // 2]), hextension=CM([hwidth // 2]),
        vextension0=CM([vwidth // 2]), hextension0=CM([hwidth // 2]),
        vlayer=CM([[vlayer, "drawing"]], dtype=object), hlayer=CM([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]], dtype=object), pin_hlayer=CM([[hlayer, "pin"]], dtype=object),
        viamap=CMA(elements=[[via]], dtype=object),
        xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object),
        primary_grid="horizontal")


def load_grids():
    templates = load_templates()
    return {
        "placement": PlacementGrid(name="placement", vgrid=_axis("px"), hgrid=_axis("py")),
        "li1_met1": _routing("li1_met1", "li1", "met1", r.LI_WIDTH, 230, templates["mcon"]),
        "met1_met2": _routing("met1_met2", "met1", "met2", 230, 290, templates["via1"]),
    }
