"""Transmission gate: nfet_01v8 and pfet_01v8 in parallel, each in its own strapped ring.

Coordinates below are indices of the 460 nm tracks. Both buses run under
the devices, so no signal wire passes the gates.
"""

import itertools

from ..tech import load_grids, load_templates
from ..tech import rules as r
from ..tech.templates import finger_pitch, gate_track, mos_shapes
from . import guardring
from .common import boundary, edge_pin, new_design, to_nm, um, write

P = r.PLACEMENT_PITCH
INVERTER_W = (420, 840)
B_ROW = 2           # first track inside the ring's bottom side
A_ROW = 4           # a via1_2y here keeps clear of the B bus; the switches' diffusion starts here too
TOP_ABOVE_GATE = 2  # licon.9 keeps the NMOS gate contact two tracks from the p-tap ring's top side
NMOS_GATE_GAP = 2   # ring side to the first gate; licon.9 keeps the gate contact off the p-tap's psdm
PMOS_GATE_GAP = 1
DEVICE_GAP = 2      # last column to the next device's gate, or to the ring side
PIN_DEPTH = P
RING_PORTS = {"ptap": ("left", "bottom"), "ntap": ("right", "top")}


class Device:
    def __init__(self, name, kind, w, l, nf, nets, gate_net, mirror=False):
        self.name, self.kind, self.w, self.l, self.nf = name, kind, w, l, nf
        self.nets = nets          # net of each source and drain column
        self.gate_net = gate_net
        self.mirror = mirror      # mirrored: columns run leftwards and the gate contact is on the right
        self.pitch = finger_pitch(l) // P
        self.gate_rows = gate_track(w) // P
        self.column_top = mos_shapes(kind, w, l, nf).pins["SD0"][1][1][1]
        self.x = self.row = None  # track of column 0 and of the diffusion's bottom

    def column(self, k):
        return self.x + (-k if self.mirror else k) * self.pitch

    def gate(self):
        return self.x + (1 if self.mirror else -1)

    def inside_row(self):
        """Highest track within the column, or the first above it when the column holds none."""
        return self.row + max(1, self.column_top // P)


def lay_out(devices, side, first_gap):
    """Place a left-to-right row of devices in a ring whose left side is on track side; returns its right side."""
    gate = side + first_gap
    for device in devices:
        if device.mirror:
            device.x = gate + 1 + device.nf * device.pitch
            right = device.gate() + PMOS_GATE_GAP
        else:
            device.x = gate + 1
            right = device.column(device.nf) + DEVICE_GAP
        gate = right
    return right


def cell_name(wn, wp, l, nf, inverter):
    text = lambda v: f"{v:g}".replace(".", "p")
    return f"tgate_n{text(wn)}_p{text(wp)}_l{text(l)}_f{nf}" + ("_inv" if inverter else "")


def check(wn, wp, l, nf):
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
    if l_nm % (2 * r.GRID):
        raise ValueError(f"l {l} um must be a multiple of {2 * r.GRID} nm")
    return wn_nm, wp_nm, l_nm


def generate(wn, wp, l, nf=1, inverter=False, name=None):
    """Designs (rings first, then the top cell) and the SPICE subcircuit."""
    wn_nm, wp_nm, l_nm = check(wn, wp, l, nf)
    name = name or cell_name(wn, wp, l, nf, inverter)
    templates = load_templates()
    grids = load_grids()
    route = grids["met1_met2"]
    design = new_design(name)

    # devices, the inverter's beside the switch it drives
    ab = ["A" if k % 2 == 0 else "B" for k in range(nf + 1)]
    switch_n = Device("MN", "n", wn_nm // nf, l_nm, nf, ab, "EN")
    switch_p = Device("MP", "p", wp_nm // nf, l_nm, nf, ab, "ENB", mirror=not inverter)
    nmos, pmos = [switch_n], [switch_p]
    if inverter:
        inverter_n = Device("MIN", "n", INVERTER_W[0], r.MOS_MIN_L, 1, ["VSS", "ENB"], "EN")
        inverter_p = Device("MIP", "p", INVERTER_W[1], r.MOS_MIN_L, 1, ["ENB", "VDD"], "EN")
        nmos.insert(0, inverter_n)
        pmos.insert(0, inverter_p)
    devices = nmos + pmos

    # rows: the switches on the A bus, and every gate that EN reaches on one track
    on_en = [device for device in devices if device.gate_net == "EN"]
    gate_row = A_ROW + max(device.gate_rows for device in on_en)
    for device in devices:
        device.row = gate_row - device.gate_rows if device in on_en else A_ROW
    top_gate = max(device.row + device.gate_rows for device in devices)
    rows = top_gate + TOP_ABOVE_GATE - 1
    n_right = lay_out(nmos, 1, NMOS_GATE_GAP)
    p_origin = n_right + 1
    p_right = lay_out(pmos, p_origin + 1, PMOS_GATE_GAP)
    cell = ((p_right + 1) * P, (rows + 2) * P)

    # rings side by side, their boundaries the cell's; supply pins on their ports
    rings = []
    for kind, net, origin, right in (("ptap", "VSS", 0, n_right), ("ntap", "VDD", p_origin, p_right)):
        sides = RING_PORTS[kind]
        ring, ports = guardring.ring_design(f"guardring_{kind}_{name}", kind, right - origin - 1, rows,
                                            netname=net, ports=sides)
        guardring.place_ring(design, ring, (origin * P, 0))
        for side, (box, _) in ports.items():
            if side in ("left", "right"):
                along = (box[0][1] + box[1][1]) // 2
            else:
                along = origin * P + (box[0][0] + box[1][0]) // 2
            edge_pin(design, "met1", net, side, along, (PIN_DEPTH, r.MET1_TRACK), cell, side)
        rings.append(ring)

    for device in devices:
        template = templates["nmos" if device.kind == "n" else "pmos"]
        instance = template.generate(name=device.name, params={"w": device.w, "l": device.l, "nf": device.nf},
                                     transform="MY" if device.mirror else "R0")
        design.place(inst=instance, grid=grids["placement"], mn=[device.x, device.row])

    names = itertools.count()

    def wire(x0, y0, x1, y1, vias=(False, False)):
        design.route(grid=route, mn=[[x0, y0], [x1, y1]], via_tag=list(vias))

    # A and B buses, two cuts at every column; B columns cross the A bus
    bus = {"A": [], "B": []}
    for device in (switch_n, switch_p):
        for k, net in enumerate(device.nets):
            x = device.column(k)
            row, via = (A_ROW, "via1_2y") if net == "A" else (B_ROW, "via1_2x")
            wire(x, row, x, device.inside_row())
            design.place(inst=templates[via].generate(name=f"V{next(names)}"), grid=grids["placement"], mn=[x, row])
            bus[net].append(x)
    wire(0, A_ROW, max(bus["A"]), A_ROW)
    wire(min(bus["B"]), B_ROW, p_right + 1, B_ROW)
    edge_pin(design, "met2", "A", "left", A_ROW * P, (PIN_DEPTH, r.MET2_TRACK), cell)
    edge_pin(design, "met2", "B", "right", B_ROW * P, (PIN_DEPTH, r.MET2_TRACK), cell)

    # enables
    if inverter:
        # EN along the gate row to every gate but MP's; ENB one track over the gates from the inverter's drains
        wire(0, gate_row, inverter_p.gate(), gate_row)
        enb_row = top_gate + 1
        for device, k in ((inverter_n, 1), (inverter_p, 0)):
            wire(device.column(k), device.row, device.column(k), enb_row, (False, True))
        mp_gate_row = switch_p.row + switch_p.gate_rows
        wire(switch_p.gate(), mp_gate_row, switch_p.gate(), enb_row, (False, True))
        wire(inverter_n.column(1), enb_row, switch_p.gate(), enb_row)

        # inverter sources straight down to the rings' bottom straps
        for device, k in ((inverter_n, 0), (inverter_p, 1)):
            wire(device.column(k), 1, device.column(k), device.inside_row())
    else:
        enb_row = switch_p.row + switch_p.gate_rows
        wire(0, gate_row, switch_n.gate(), gate_row)
        wire(switch_p.gate(), enb_row, p_right + 1, enb_row)
        edge_pin(design, "met2", "ENB", "right", enb_row * P, (PIN_DEPTH, r.MET2_TRACK), cell)
    edge_pin(design, "met2", "EN", "left", gate_row * P, (PIN_DEPTH, r.MET2_TRACK), cell)

    boundary(design, *cell)
    return rings + [design], subckt(name, devices, inverter)


def subckt(name, devices, inverter):
    ports = "A B EN VDD VSS" if inverter else "A B EN ENB VDD VSS"
    lines = [f"* {name}: written by giet_lattice.primitives.tgate", f".subckt {name} {ports}"]
    for device in sorted(devices, key=lambda d: ["MN", "MIN", "MIP", "MP"].index(d.name)):
        model = "sky130_fd_pr__nfet_01v8" if device.kind == "n" else "sky130_fd_pr__pfet_01v8"
        body = "VSS" if device.kind == "n" else "VDD"
        for finger in range(device.nf):
            drain, source = device.nets[finger], device.nets[finger + 1]
            lines.append(f"X{device.name}{finger} {drain} {device.gate_net} {source} {body} {model} "
                         f"w={um(device.w)} l={um(device.l)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(name, build_dir, wn, wp, l, nf=1, inverter=False):
    designs, text = generate(wn, wp, l, nf, inverter, name)
    return write(designs, text, build_dir, name)
