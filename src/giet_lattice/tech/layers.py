"""SKY130 layers, as GDS layer and datatype pairs."""

DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "prBoundary": (235, 4),
}

# label and pin purposes of the routing layers
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# resistor layers: the marker over a poly resistor's body, and the xhigh_po implant, which the kit names
# without a purpose
RESISTOR = {("poly", "res"): (66, 13), ("urpm", "drawing"): (79, 20)}


def layermap():
    """Return the laygo2 layer map: name, purpose, GDS layer and datatype."""
    table = {}
    for name, (layer, datatype) in DRAWING.items():
        table.setdefault(name, {})["drawing"] = {"layer": layer, "datatype": datatype}
    for name, (layer, datatype) in LABEL.items():
        table[name]["label"] = {"layer": layer, "datatype": datatype}
    for name, (layer, datatype) in PIN.items():
        table[name]["pin"] = {"layer": layer, "datatype": datatype}
    for (name, purpose), (layer, datatype) in RESISTOR.items():
        table.setdefault(name, {})[purpose] = {"layer": layer, "datatype": datatype}
    return table


def gds_layer(name, purpose="drawing"):
    entry = layermap()[name][purpose]
    return entry["layer"], entry["datatype"]
