"""GDS export of laygo2 designs.

laygo2's own gdspy export writes integer nanometres as micrometres (its scale
argument is computed and then unused), drops instance transforms and puts pin
labels on layer 0. This writer keeps laygo2's objects and fixes all three: one
database unit is 1 nm, instances keep their orientation, and a pin becomes a
rectangle on the layer's pin purpose with its label on the label purpose.
"""

import gdspy
import numpy as np
import laygo2.object as lobj
import laygo2.util.transform as tf

from .tech import layers

UNIT = 1e-9
PRECISION = 1e-9

_ORIENTATION = {"R0": (0, False), "R90": (90, False), "R180": (180, False), "R270": (270, False),
                "MX": (0, True), "MY": (180, True)}


def _box(xy, offset, transform):
    corners = offset + np.dot(np.asarray(xy), tf.Mt(transform).T)
    low = corners.min(axis=0)
    high = corners.max(axis=0)
    return (float(low[0]), float(low[1])), (float(high[0]), float(high[1]))


def _rect(cell, rect, offset=np.array([0, 0]), transform="R0"):
    gds_layer, datatype = layers.gds_layer(*rect.layer)
    xy = np.sort(np.asarray(rect.xy), axis=0)
    xy = xy + np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])
    low, high = _box(xy, offset, transform)
    cell.add(gdspy.Rectangle(low, high, layer=gds_layer, datatype=datatype))


def _pin(cell, pin, offset=np.array([0, 0]), transform="R0"):
    name = pin.layer[0]
    low, high = _box(pin.xy, offset, transform)
    layer, datatype = layers.gds_layer(name, "pin")
    cell.add(gdspy.Rectangle(low, high, layer=layer, datatype=datatype))
    layer, datatype = layers.gds_layer(name, "label")
    center = ((low[0] + high[0]) / 2, (low[1] + high[1]) / 2)
    cell.add(gdspy.Label(pin.netname, center, "o", layer=layer, texttype=datatype))


def _virtual(cell, inst):
    members = [inst] if inst.shape is None else [inst[i, j] for i, j in np.ndindex(tuple(inst.shape))]
    for member in members:
        for element in inst.native_elements.values():
            if isinstance(element, lobj.Rect):
                _rect(cell, element, member.xy, member.transform)


def _fill(cell, design, cells):
    for obj in design.elements.values():
        if isinstance(obj, lobj.Pin):
            _pin(cell, obj)
        elif isinstance(obj, lobj.Rect):
            _rect(cell, obj)
        elif isinstance(obj, lobj.VirtualInstance):
            _virtual(cell, obj)
        elif isinstance(obj, lobj.Instance):
            if obj.cellname not in cells:
                raise KeyError(f"instance {obj.name} refers to {obj.cellname}, which is not exported")
            rotation, mirror = _ORIENTATION[obj.transform]
            cell.add(gdspy.CellReference(cells[obj.cellname], tuple(float(v) for v in obj.xy),
                                         rotation=rotation, x_reflection=mirror))


def export(designs, path):
    """Write laygo2 designs to one GDS file; subcells must come before their users."""
    library = gdspy.GdsLibrary(unit=UNIT, precision=PRECISION)
    cells = {}
    for design in designs:
        cell = gdspy.Cell(design.name, exclude_from_current=True)
        library.add(cell)
        _fill(cell, design, cells)
        cells[design.name] = cell
    library.write_gds(str(path))
    return path
