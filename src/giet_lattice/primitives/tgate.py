"""Transmission gate: nfet_01v8 and pfet_01v8 in parallel, each in its own ring."""

import laygo2.object as lobj

from ..tech import load_grids, load_templates
from ..tech import rules as r
from ..tech.templates import SD
from .common import add_pin, add_rect, new_design, to_nm, um, write
from .guardring import MIN_CLEARANCE as RING_MARGIN
from .guardring import ring_design

DEVICE_GAP = 800      # diffusion to diffusion inside one ring
RING_WIDTH = 290
WELL_GAP = 500        # p-tap ring to the n-tap ring's nwell
BUS_GAP = 400         # ring or route to a met2 bus
INVERTER_W = (420, 840)


def _core(w, l, nf):
    """Extent of diffusion, poly, contacts and li1 of one device about its origin."""
    return [-485, -r.POLY_ENDCAP, nf * (l + SD) + SD, w + 520]


def _column_x(origin_x, l, column):
    return origin_x + column * (l + SD) + SD // 2


def _gate_x(origin_x):
    return origin_x - 300


class Device:
    def __init__(self, name, kind, w, l, nf, nets):
        self.name, self.kind, self.w, self.l, self.nf = name, kind, w, l, nf
        self.nets = nets          # net of each source and drain column
        self.origin = (0, -w)     # diffusion tops line up at y = 0

    def core(self):
        box = _core(self.w, self.l, self.nf)
        x, y = self.origin
        return [box[0] + x, box[1] + y, box[2] + x, box[3] + y]

    def column_x(self, column):
        return _column_x(self.origin[0], self.l, column)

    def column_bottom(self):
        return self.instance.pins["SD0"].xy[0][1]

    def column_top(self):
        return self.instance.pins["SD0"].xy[1][1]

    def gate_center(self):
        box = self.instance.pins["G"].xy
        return (box[0][0] + box[1][0]) // 2, (box[0][1] + box[1][1]) // 2


def _row(devices, left):
    x = left
    for device in devices:
        core = _core(device.w, device.l, device.nf)
        device.origin = (x - core[0], -device.w)
        x = device.origin[0] + core[2] + DEVICE_GAP + core[0]
    boxes = [d.core() for d in devices]
    return [min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes)]


def _grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def cell_name(wn, wp, l, nf, inverter):
    text = lambda v: f"{v:g}".replace(".", "p")
    return f"tgate_n{text(wn)}_p{text(wp)}_l{text(l)}_f{nf}" + ("_inv" if inverter else "")


def generate(wn, wp, l, nf=1, inverter=False, name=None):
    """Designs (rings first, then the top cell) and the SPICE subcircuit."""
    wn_nm, wp_nm, l_nm = to_nm("wn", wn), to_nm("wp", wp), to_nm("l", l)
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"nf (fingers) must be a whole number of at least 1, not {nf!r}")
    for label, total in (("wn", wn_nm), ("wp", wp_nm)):
        if total % (nf * r.GRID):
            raise ValueError(f"{label} {total / 1000} um does not split into {nf} fingers on the grid")
        if total // nf < r.MOS_MIN_W:
            raise ValueError(f"{label} {total / 1000} um gives fingers below the kit's "
                             f"minimum of {r.MOS_MIN_W / 1000} um")
    if l_nm < r.MOS_MIN_L:
        raise ValueError(f"l {l} um is below the kit's minimum of {r.MOS_MIN_L / 1000} um")
    name = name or cell_name(wn, wp, l, nf, inverter)

    templates = load_templates()
    grids = load_grids()
    route = grids["met1_met2"]
    design = new_design(name)

    ab = ["A" if k % 2 == 0 else "B" for k in range(nf + 1)]
    switch_n = Device("MN", "n", wn_nm // nf, l_nm, nf, ab)
    switch_p = Device("MP", "p", wp_nm // nf, l_nm, nf, ab)
    nmos, pmos = [switch_n], [switch_p]
    if inverter:
        inverter_n = Device("MIN", "n", INVERTER_W[0], r.MOS_MIN_L, 1, ["VSS", "ENB"])
        inverter_p = Device("MIP", "p", INVERTER_W[1], r.MOS_MIN_L, 1, ["ENB", "VDD"])
        nmos.append(inverter_n)
        pmos.insert(0, inverter_p)

    # placement in two rings
    n_core = _row(nmos, 0)
    n_hole = _grow(n_core, RING_MARGIN)
    p_left = n_hole[2] + RING_WIDTH + WELL_GAP + r.NWELL_ENCLOSE_NTAP + RING_WIDTH + RING_MARGIN
    p_core = _row(pmos, p_left)
    p_hole = _grow(p_core, RING_MARGIN)
    for device in nmos + pmos:
        template = templates["nmos" if device.kind == "n" else "pmos"]
        device.instance = template.generate(name=device.name,
                                            params={"w": device.w, "l": device.l, "nf": device.nf})
        design.place(inst=device.instance, grid=grids["placement"],
                     mn=[device.origin[0] // r.GRID, device.origin[1] // r.GRID])
    rings = []
    for kind, hole, net in (("ptap", n_hole, "VSS"), ("ntap", p_hole, "VDD")):
        ring, pad, _ = ring_design(f"guardring_{kind}_{name}", kind, hole, RING_WIDTH, net)
        design.append(lobj.Instance(libname="giet_lattice", cellname=ring.name,
                                    name="X" + ring.name, xy=[0, 0], transform="R0"))
        add_pin(design, "met1", (pad[0][0], pad[0][1], pad[1][0], pad[1][1]), net)
        rings.append(ring)

    def vertical(x, y0, y1, via_bottom=False, via_top=False):
        design.route(grid=route, mn=[[x // r.GRID, y0 // r.GRID], [x // r.GRID, y1 // r.GRID]],
                     via_tag=[via_bottom, via_top])

    def horizontal(x0, x1, y):
        design.route(grid=route, mn=[[x0 // r.GRID, y // r.GRID], [x1 // r.GRID, y // r.GRID]])

    # inverter output and its supply taps
    low = min(n_hole[1], p_hole[1]) - RING_WIDTH
    if inverter:
        enb_y = -max(INVERTER_W) - 400
        enb_columns = [inverter_n.column_x(1), inverter_p.column_x(0)]
        for device, x in zip((inverter_n, inverter_p), enb_columns):
            vertical(x, enb_y, device.column_bottom(), via_bottom=True)
        gate_x, gate_y = switch_p.gate_center()
        vertical(gate_x, enb_y, gate_y, via_bottom=True)
        horizontal(enb_columns[0], gate_x, enb_y)
        for device, column, hole in ((inverter_n, 0, n_hole), (inverter_p, 1, p_hole)):
            x = device.column_x(column)
            add_rect(design, "li1", (x - 85, hole[1] - RING_WIDTH // 2, x + 85, device.origin[1] + device.w // 2))
        low = min(low, enb_y - 145)

        # one enable line over the three gate pads
        first = nmos[0].gate_center()
        last = inverter_p.gate_center()
        add_rect(design, "met2", (first[0] - 160, first[1] - 145, last[0] + 160, last[1] + 145))

    # A and B buses
    a_y = max(n_hole[3], p_hole[3]) + RING_WIDTH + BUS_GAP + 145
    b_y = low - BUS_GAP - 145
    bus = {"A": [], "B": []}
    for device in (switch_n, switch_p):
        for column, net in enumerate(device.nets):
            x = device.column_x(column)
            if net == "A":
                vertical(x, device.column_top(), a_y, via_top=True)
            else:
                vertical(x, b_y, device.column_bottom(), via_bottom=True)
            bus[net].append(x)
    for net, y in (("A", a_y), ("B", b_y)):
        horizontal(min(bus[net]), max(bus[net]), y)
        x = min(bus[net])
        add_pin(design, "met2", (x - 160, y - 145, x + 160, y + 145), net)

    # gate ports
    ports = [("EN", switch_n)] + ([] if inverter else [("ENB", switch_p)])
    for net, device in ports:
        x, y = device.gate_center()
        add_pin(design, "met2", (x - 160, y - 145, x + 160, y + 145), net)

    return rings + [design], subckt(name, nmos + pmos, inverter)


def subckt(name, devices, inverter):
    ports = "A B EN VDD VSS" if inverter else "A B EN ENB VDD VSS"
    gates = {"MN": "EN", "MP": "ENB", "MIN": "EN", "MIP": "EN"}
    lines = [f"* {name}: written by giet_lattice.primitives.tgate", f".subckt {name} {ports}"]
    for device in devices:
        model = "sky130_fd_pr__nfet_01v8" if device.kind == "n" else "sky130_fd_pr__pfet_01v8"
        body = "VSS" if device.kind == "n" else "VDD"
        for finger in range(device.nf):
            drain, source = device.nets[finger], device.nets[finger + 1]
            lines.append(f"X{device.name}{finger} {drain} {gates[device.name]} {source} {body} {model} "
                         f"w={um(device.w)} l={um(device.l)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(name, build_dir, wn, wp, l, nf=1, inverter=False):
    designs, text = generate(wn, wp, l, nf, inverter, name)
    return write(designs, text, build_dir, name)
