"""Current mirror: unit fingers in common-centroid rows, in a strapped guard ring.

Two fingers share each drain, so a row is a chain of drain groups, each
symmetric about its drain column, with the source columns between groups.
A mirror whose row would pass MAX_ROW is folded into the fewest rows that
keep each row, dummies included, within it. The rows sit at one pitch and
row R-1-k is row k reversed, with a middle row that is a palindrome, so the
centroid of every output is the reference's in both directions. Of two
rows the upper one is drawn upside down, so their gates meet on one IN
track and each row's buses lie between it and the ring, with no tap strip
between the rows. With a cascode each group is mirror, cascode, cascode,
mirror fingers in series on one diffusion, the inner nodes left
uncontacted.

The row is a template of its own rather than the nmos and pmos templates:
their gate contact sits one track left of column 0, over the neighbouring
finger, so a row-end dummy with its gate on the source rail cannot sit there.
The row is drawn in nm; the plan places it and its wires on 460 nm tracks.
"""

import itertools
from dataclasses import dataclass, field

from ..tech import load_grids
from ..tech import rules as r
from ..tech.templates import (GATE_CLEARANCE, Shapes, column_span, finger_pitch, flipped, gate_contact, stack,
                              template)
from . import guardring
from .common import boundary, edge_pin, new_design, to_nm, um, write

P = r.PLACEMENT_PITCH
KINDS = {"n": ("sky130_fd_pr__nfet_01v8", "nsdm", "ptap", "VSS"),
         "p": ("sky130_fd_pr__pfet_01v8", "psdm", "ntap", "VDD")}
SOURCE = "SOURCE"
BAR = r.LICON + 2 * r.LICON_POLY_ENCLOSE   # poly bar under a gate contact
BAR_REACH = r.LICON // 2 + r.LICON_POLY_ENCLOSE_DIR
# a bar that passes over fingers it does not join keeps poly.2 from their end caps
OVER_CLEARANCE = r.POLY_ENDCAP + r.POLY_SPACE + BAR // 2
CLEARANCE = guardring.MIN_CLEARANCE
RING_PORTS = ("bottom", "top")
PIN_DEPTH = P
MAX_NETS = 9
MAX_DUMMIES = 4
# diffusion length of a row, dummies included. At 210 um the selector's pmos mirror takes four groups a
# row with its dummies (207 um) and folds into five rows instead of seven.
MAX_ROW = 210_000
ROW_SPACE = 500     # least gap between the drawn extents of two rows


@dataclass
class Finger:
    role: str        # mirror, cascode or dummy
    net: str         # the unit's net, IN or OUTk; SOURCE for a dummy
    length: int
    left: int        # column centres either side, nm in the row
    right: int

    @property
    def center(self):
        return (self.left + self.right) // 2


@dataclass
class Column:
    x: int
    net: str         # SOURCE, IN, OUTk, or the inner node of a cascode chain
    contacted: bool


@dataclass
class Row:
    kind: str
    width: int
    fingers: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    cascode: bool = False
    taps: list = field(default_factory=list)    # x of each cascode gate contact, below a group's left inner node
    ends: list = field(default_factory=list)    # (outer column, its dummies) at each end

    def add(self, role, net, length, column_net, contacted=True):
        x = self.columns[-1].x
        self.fingers.append(Finger(role, net, length, x, x + finger_pitch(length)))
        self.columns.append(Column(x + finger_pitch(length), column_net, contacted))

    # contact heights above the diffusion's bottom, on met2 tracks
    def top_gate(self):
        clearance = OVER_CLEARANCE if self.cascode else GATE_CLEARANCE
        return -(-(self.width + clearance) // P) * P

    def cascode_gate(self):
        return -P * -(-OVER_CLEARANCE // P)

    def dummy_gate(self):
        return -P

    def gate_contacts(self):
        """x of each IN gate contact: over IN's drains, or over the outer mirror fingers of a row without them."""
        inputs = [c.x for c in self.columns if c.net == "IN"]
        if inputs:
            return inputs
        mirrors = [f for f in self.fingers if f.role == "mirror"]
        return [mirrors[0].center, mirrors[-1].center]


def net_names(count):
    return ["IN"] + [f"OUT{k}" for k in range(1, count)]


def whole(name, value, least, most=None):
    if not isinstance(value, int) or isinstance(value, bool) or value < least or (most and value > most):
        span = f"from {least} to {most}" if most else f"of at least {least}"
        raise ValueError(f"{name} must be a whole number {span}, not {value!r}")
    return value


def check(kind, ratio, width, length, fingers, cascode, cascode_length, dummies):
    if kind not in KINDS:
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if not isinstance(ratio, (list, tuple)) or not 2 <= len(ratio) <= MAX_NETS:
        raise ValueError(f"ratio must list the reference and 1 to {MAX_NETS - 1} outputs in whole units, "
                         f"not {ratio!r}")
    for count in ratio:
        whole("ratio entry", count, 1)
    whole("fingers", fingers, 1)
    whole("dummies", dummies, 0, MAX_DUMMIES)
    if not isinstance(cascode, bool):
        raise ValueError(f"cascode must be true or false, not {cascode!r}")
    width_nm, length_nm = to_nm("width", width), to_nm("length", length)
    cascode_nm = to_nm("cascode_length", length if cascode_length is None else cascode_length)
    if cascode_length is not None and not cascode:
        raise ValueError("cascode_length is given for a mirror without cascode")
    if width_nm < r.MOS_MIN_W:
        raise ValueError(f"width {width} um is below the kit's minimum of {r.MOS_MIN_W / 1000} um")
    for label, value in (("length", length_nm), ("cascode_length", cascode_nm)):
        if value < r.MOS_MIN_L:
            raise ValueError(f"{label} {value / 1000} um is below the kit's minimum of {r.MOS_MIN_L / 1000} um")
        if value % (2 * r.GRID):
            raise ValueError(f"{label} {value / 1000} um must be a multiple of {2 * r.GRID} nm")
    return width_nm, length_nm, cascode_nm


def arrange(ratio, fingers):
    """Net index of each drain group along the row, a palindrome.

    Each net's fingers (its units times fingers) must be even, and at most
    one net may have an odd number of groups; that net takes the middle of
    the row. So [1, 2], [1, 4] and [1, 2, 2] need 2 fingers a unit, [1, 1]
    and [2, 1, 1] need 4, and [4, 2] needs 1.
    """
    names = net_names(len(ratio))
    given = f"ratio {list(ratio)} at {fingers} finger{'s' if fingers > 1 else ''} a unit"
    counts = [units * fingers for units in ratio]
    odd = [names[k] for k, count in enumerate(counts) if count % 2]
    if odd:
        raise ValueError(f"{given} leaves {', '.join(odd)} an odd "
                         f"number of fingers; two fingers share each drain")
    groups = [count // 2 for count in counts]
    middle = [k for k, count in enumerate(groups) if count % 2]
    if len(middle) > 1:
        raise ValueError(f"{given} gives "
                         f"{', '.join(names[k] for k in middle)} an odd number of drain groups; "
                         f"only one can take the middle of the row")

    # each half spreads every net evenly, read from the middle outwards
    half = sorted(((j + 0.5) / (count // 2), k) for k, count in enumerate(groups) for j in range(count // 2))
    half = [k for _, k in half]
    return half[::-1] + middle + half


def counts_of(ratio, fingers):
    arrange(ratio, fingers)
    return [units * fingers // 2 for units in ratio]


def spread(counts, sides=None):
    """A row holding counts[k] groups of net k, each net spread evenly along it.

    Nets that tie for a place are ordered by sides[k], so equal-unit outputs can flank the others.
    """
    sides = sides or {}
    places = sorted(((j + 0.5) / count, sides.get(k, 0), k) for k, count in enumerate(counts) for j in range(count))
    return [k for _, _, k in places]


def palindrome(counts):
    middle = [k for k, count in enumerate(counts) if count % 2]
    half = spread([count // 2 for count in counts])
    return half[::-1] + middle + half


def matched_sets(ratio):
    """Outputs of equal units, as lists of net indices."""
    sets = {}
    for k, units in enumerate(ratio[1:], 1):
        sets.setdefault(units, []).append(k)
    return [members for members in sets.values() if len(members) > 1]


def split(ratio, groups, rows, capacity):
    """Net counts of each row for a point-symmetric fold, or None when the rows cannot hold them.

    Of the middle rows that fit, the one is taken that leaves the fewest output buses under any row, then
    the fewest rows where equal-unit outputs differ.
    """
    if rows % 2 == 0:
        return sides(ratio, groups, [0] * len(groups), rows // 2, capacity)
    choices = [range(count % 2, count + 1, 2) for count in groups]
    best, score = None, None
    for middle in itertools.product(*choices):
        if sum(middle) > capacity or not any(middle):
            continue
        table = sides(ratio, groups, list(middle), rows // 2, capacity)
        if table is None:
            continue
        buses = max(sum(1 for count in row[1:] if count) for row in table)
        uneven = sum(1 for row in table for members in matched_sets(ratio)
                     if len({row[k] for k in members}) > 1)
        if score is None or (buses, uneven) < score:
            best, score = table, (buses, uneven)
    return best


def sides(ratio, groups, middle, half, capacity):
    if half == 0:
        return [middle] if sum(middle) <= capacity else None
    if any(kept > count for kept, count in zip(middle, groups)):
        return None
    side = [(count - kept) // 2 for count, kept in zip(groups, middle)]

    # equal-unit outputs take their remainders in the same rows where they fit
    table = [[count // half for count in side] for _ in range(half)]
    load = [sum(row) for row in table]
    sets = matched_sets(ratio)
    taken = {k for members in sets for k in members}
    batches = sets + [[k] for k in range(len(groups)) if k not in taken]
    for members in sorted(batches, key=min):
        left = {k: side[k] % half for k in members}
        while any(left.values()):
            waiting = [k for k in members if left[k]]
            order = sorted(range(half), key=lambda row: (load[row], row))
            room = [row for row in order if load[row] + len(waiting) <= capacity
                    and all(table[row][k] == side[k] // half for k in waiting)]
            if room:
                for k in waiting:
                    table[room[0]][k] += 1
                    left[k] -= 1
                load[room[0]] += len(waiting)
                continue
            k = waiting[0]
            row = next((row for row in order if table[row][k] == side[k] // half), None)
            if row is None:
                return None
            table[row][k] += 1
            left[k] -= 1
            load[row] += 1
    if max(load) > capacity:
        return None
    return table + ([middle] if any(middle) else []) + table[::-1]


def fold(ratio, fingers, capacity):
    """Net index of each drain group along each row, bottom row first."""
    groups = counts_of(ratio, fingers)
    if sum(groups) <= capacity:
        return [arrange(ratio, fingers)]
    odd = any(count % 2 for count in groups)
    for rows in range(2, sum(groups) + 1):
        if odd and rows % 2 == 0:
            continue
        table = split(ratio, groups, rows, capacity)
        if table is None:
            continue
        sides = {}
        for members in matched_sets(ratio):
            sides.update({k: -1 if index < len(members) / 2 else 1 for index, k in enumerate(members)})
        sequences = [spread(counts, sides) for counts in table[:rows // 2]]
        middle = [palindrome(table[rows // 2])] if rows % 2 else []
        return sequences + middle + [sequence[::-1] for sequence in sequences[::-1]]
    raise ValueError(f"ratio {list(ratio)} does not fold into rows of {capacity} groups")


def row_length(count, length, cascode_length, cascode, dummies):
    """Diffusion length in nm of a row of count drain groups."""
    pitch = finger_pitch(length)
    group = 2 * pitch + (2 * finger_pitch(cascode_length) if cascode else 0)
    return 2 * dummies * pitch + count * group + pitch - length


def capacity(length, cascode_length, cascode, dummies):
    count = 0
    while row_length(count + 1, length, cascode_length, cascode, dummies) <= MAX_ROW:
        count += 1
    return max(count, 1)


def lay_row(kind, width, length, cascode_length, sequence, names, cascode, dummies):
    row = Row(kind, width, cascode=cascode)
    row.columns.append(Column(0, SOURCE, True))
    for _ in range(dummies):
        row.add("dummy", SOURCE, length, SOURCE)
    for index, k in enumerate(sequence):
        net = names[k]
        if cascode:
            row.add("mirror", net, length, f"mid{2 * index}", False)
            row.taps.append(row.columns[-1].x)
            row.add("cascode", net, cascode_length, net)
            row.add("cascode", net, cascode_length, f"mid{2 * index + 1}", False)
            row.add("mirror", net, length, SOURCE)
        else:
            row.add("mirror", net, length, net)
            row.add("mirror", net, length, SOURCE)
    for _ in range(dummies):
        row.add("dummy", SOURCE, length, SOURCE)
    if dummies:
        row.ends = [(row.columns[0], row.fingers[:dummies]), (row.columns[-1], row.fingers[-dummies:])]
    return row


# row template

def row_shapes(row):
    shapes = Shapes()
    w = row.width
    first, last = row.fingers[0], row.fingers[-1]
    x_left = first.left - (finger_pitch(first.length) - first.length) // 2
    x_right = last.right + (finger_pitch(last.length) - last.length) // 2

    # diffusion, implant and well
    _, implant, _, _ = KINDS[row.kind]
    shapes.add("diff", x_left, 0, x_right, w)
    shapes.add(implant, x_left - r.IMPLANT_ENCLOSE, -r.IMPLANT_ENCLOSE, x_right + r.IMPLANT_ENCLOSE,
               w + r.IMPLANT_ENCLOSE)
    if row.kind == "p":
        need = -(-(r.NWELL_WIDTH - w) // 2)
        grow = max(r.NWELL_ENCLOSE_PDIFF, -(-need // r.GRID) * r.GRID)
        shapes.add("nwell", x_left - r.NWELL_ENCLOSE_PDIFF, -grow, x_right + r.NWELL_ENCLOSE_PDIFF, w + grow)

    # fingers and their bars: mirror gates above, cascode and dummy gates below
    top, low_cascode, low_dummy = row.top_gate(), row.cascode_gate(), row.dummy_gate()
    reach = {"mirror": (-r.POLY_ENDCAP, top - BAR // 2), "cascode": (low_cascode + BAR // 2, w + r.POLY_ENDCAP),
             "dummy": (low_dummy + BAR // 2, w + r.POLY_ENDCAP)}
    for finger in row.fingers:
        half = finger.length // 2
        shapes.add("poly", finger.center - half, reach[finger.role][0], finger.center + half,
                   reach[finger.role][1])

    def bar(xs, y):
        shapes.add("poly", min(xs), y - BAR // 2, max(xs), y + BAR // 2)

    def edges(fingers):
        return [x for f in fingers for x in (f.center - f.length // 2, f.center + f.length // 2)]

    mirrors = [f for f in row.fingers if f.role == "mirror"]
    inputs = [c.x for c in row.columns if c.net == "IN"]
    bar(edges(mirrors) + [x + s * BAR_REACH for x in inputs for s in (-1, 1)], top)
    for k, x in enumerate(row.gate_contacts()):
        gate_contact(shapes, x, top, f"G{k}", "IN")
    if row.cascode:
        cascodes = [f for f in row.fingers if f.role == "cascode"]
        bar(edges(cascodes) + [x + s * BAR_REACH for x in row.taps for s in (-1, 1)], low_cascode)
        for k, x in enumerate(row.taps):
            gate_contact(shapes, x, low_cascode, f"GC{k}", "VCAS")

    # dummies: each end's bar contacted below its outer column, tied to that column on met1
    licons, mcons, low, high, column_bottom, column_top = column_span(w)
    for outer, dummies in row.ends:
        bar(edges(dummies) + [outer.x - BAR_REACH, outer.x + BAR_REACH], low_dummy)
        gate_contact(shapes, outer.x, low_dummy, met2=False)
        shapes.add("met1", outer.x - r.MET1_TRACK // 2, low_dummy, outer.x + r.MET1_TRACK // 2, column_bottom)

    # source and drain columns
    for index, column in enumerate(row.columns):
        if not column.contacted:
            continue
        x0 = column.x - r.LICON // 2
        for y in licons:
            shapes.add("licon1", x0, y, x0 + r.LICON, y + r.LICON)
        shapes.add("li1", x0, low - 85, x0 + r.LICON, high + 85)
        for y in mcons:
            shapes.add("mcon", x0, y, x0 + r.MCON, y + r.MCON)
        box = shapes.add("met1", column.x - r.MET1_TRACK // 2, column_bottom, column.x + r.MET1_TRACK // 2,
                         column_top)
        shapes.pin(f"C{index}", "met1", box, column.net)
    return shapes


def tap_shapes(kind, length):
    """A tap strip of the ring's kind, length long from x = 0 and centred on y = 0, strapped on met1."""
    shapes = Shapes()
    implant, _ = guardring.KINDS[kind]
    half = guardring.WIDTH // 2
    shapes.add("tap", 0, -half, length, half)
    shapes.add(implant, -r.IMPLANT_ENCLOSE, -half - r.IMPLANT_ENCLOSE, length + r.IMPLANT_ENCLOSE,
               half + r.IMPLANT_ENCLOSE)
    c = r.LICON // 2
    shapes.add("li1", 0, -c, length, c)
    for x in stack(length, r.LICON, r.LICON_SPACE, r.LICON_TAP_ENCLOSE_DIR):
        shapes.add("licon1", x, -c, x + r.LICON, c)
    for x in stack(length, r.MCON, r.MCON_SPACE, r.MET1_ENCLOSE_MCON_DIR):
        shapes.add("mcon", x, -c, x + r.MCON, c)
    shapes.add("met1", 0, -r.MET1_TRACK // 2, length, r.MET1_TRACK // 2)
    return shapes


# cell

@dataclass
class Placed:
    """A row with the tracks of its own wires, from the cell's origin."""
    row: Row
    x0: int                                  # track of the row's first column
    base: int                                # track of the diffusion's bottom
    gate: int                                # IN's track, through the mirror gate contacts
    buses: dict                              # track of each output's bus, and of VCAS
    supplies: list                           # tracks of the rail between buses and under the row
    flip: bool = False                       # drawn upside down, the diffusion hanging below base

    def x(self, column):
        return self.x0 + column.x // P

    def track(self, step):
        """Track of a height in the row's own tracks, up from the diffusion's bottom."""
        return self.base - step if self.flip else self.base + step

    def local(self, track):
        return self.base - track if self.flip else track - self.base

    @property
    def bottom(self):
        """The diffusion's bottom edge in nm."""
        return self.base * P - (self.row.width if self.flip else 0)


@dataclass
class Plan:
    """The placed rows and the tracks of everything around them, from the cell's origin."""
    placed: list                             # bottom row first
    ring: tuple                              # right and top tracks of the ring's centre line
    names: list
    channels: dict = field(default_factory=dict)   # track of each net's channel joining the rows

    @property
    def rows(self):
        return len(self.placed)

    def fingers(self):
        """Fingers with their gate centres (x) and the diffusion's bottom (y) in nm from the cell's origin."""
        return [(finger, place.x0 * P + finger.center, place.bottom)
                for place in self.placed for finger in place.row.fingers]

    @property
    def size(self):
        return (self.ring[0] + 1) * P, (self.ring[1] + 1) * P


def bus_order(counts, names, ratio, image):
    """Outputs of a row, the one with most groups nearest the diffusion; a point image swaps equal units."""
    present = sorted((k for k in range(1, len(counts)) if counts[k]), key=lambda k: (-counts[k], k))
    if image:
        for members in matched_sets(ratio):
            slots = [index for index, k in enumerate(present) if k in members]
            picked = [present[index] for index in slots]
            for index, k in zip(slots, picked[::-1]):
                present[index] = k
    return [names[k] for k in present]


def plan(kind, ratio, width, length, fingers=2, cascode=False, cascode_length=None, dummies=1):
    width_nm, length_nm, cascode_nm = check(kind, ratio, width, length, fingers, cascode, cascode_length,
                                            dummies)
    names = net_names(len(ratio))
    sequences = fold(ratio, fingers, capacity(length_nm, cascode_nm, cascode, dummies))
    count = len(sequences)
    rows = [lay_row(kind, width_nm, length_nm, cascode_nm, sequence, names, cascode, dummies)
            for sequence in sequences]
    boxes = [row_shapes(row).bbox() for row in rows]
    low = min(box[0][1] for box in boxes)
    high = max(box[1][1] for box in boxes)
    step_top = rows[0].top_gate() // P

    # tracks under each row, the buses with the rail between them and under them, and VCAS on its
    # contacts' track
    matched = {names[k] for members in matched_sets(ratio) for k in members}
    stacks = []
    for index, (row, sequence) in enumerate(zip(rows, sequences)):
        counts = [sequence.count(k) for k in range(len(ratio))]
        order = bus_order(counts, names, ratio, count > 1 and index >= count - count // 2)
        # a single row cannot swap its buses, so an equal-unit output nearest the row gets the rail above it too
        items = [SOURCE] if count == 1 and order and order[0] in matched else []
        for k, net in enumerate(order):
            items += ([SOURCE] if k else []) + [net]
        items.append(SOURCE)
        reserved = {-row.cascode_gate() // P} if cascode else set()
        steps = (step for step in itertools.count(1) if step not in reserved)
        stack = {"VCAS": [-row.cascode_gate() // P]} if cascode else {}
        for item in items:
            stack.setdefault(item, []).append(next(steps))
        stacks.append(stack)
    # two rows face each other
    facing = count == 2
    deepest = max(max(max(steps) for steps in stack.values()) for stack in stacks)
    if count > 1:
        # the rail under each row takes the deepest track, where its tap strip clears the row's own dummy
        # and cascode bars
        if not facing:
            deepest = max(deepest, 2 + (-rows[0].cascode_gate() // P if cascode else 1))
        for stack in stacks:
            stack[SOURCE][-1] = deepest
    # the p tap strip of an nmos mirror must keep licon.9's 235 nm from the gate contacts of the row below,
    # so it sits a track higher
    gap = 2 if kind == "n" and count > 1 else 1
    pitch = max(step_top + gap + deepest, -(-(high - low + ROW_SPACE) // P))

    # channels: IN and VCAS left of the rows, the outputs right of them with the rail between
    folded = count > 1
    left = ([] if facing else ["IN"]) + (["VCAS"] if cascode else []) if folded else []
    channels = {net: 2 + k for k, net in enumerate(left)}

    # the ring's centre line is track 1; its hole starts half a tap further in
    hole = P + guardring.WIDTH // 2 + CLEARANCE
    spans = [row.columns[-1].x for row in rows]
    widest = max(spans)
    x_first = max(-(-(hole - min(box[0][0] for box in boxes)) // P), 2 + len(left) + 1 if left else 0)
    bottom = max((max(steps) for steps in stacks[0].values()), default=0)
    base = max(2 + bottom, -(-(hole - low) // P))
    placed = []
    for index, (row, stack) in enumerate(zip(rows, stacks)):
        flip = facing and index == 1
        row_base = base + (2 * step_top if flip else index * pitch)
        sign = -1 if flip else 1
        buses = {net: row_base - sign * steps[0] for net, steps in stack.items() if net != SOURCE}
        supplies = [row_base - sign * step for step in stack.get(SOURCE, [])]
        placed.append(Placed(row, x_first + (widest - spans[index]) // 2 // P, row_base,
                             row_base + sign * step_top, buses, supplies, flip))

    last = x_first + widest // P
    right_edge = max(place.x0 * P + box[1][0] for place, box in zip(placed, boxes))
    right = -(-(right_edge + CLEARANCE + guardring.WIDTH // 2) // P)
    if folded:
        outputs = names[1:]
        for k, net in enumerate(outputs):
            channels[net] = last + 2 + 2 * k
        right = max(right, channels[outputs[-1]] + 1)
    top_row = placed[-1]
    if top_row.flip:
        top = max(-(-((top_row.base * P) - low + CLEARANCE + guardring.WIDTH // 2) // P),
                  max(top_row.supplies) + 1)
        return Plan(placed, (right, top), names, channels)
    top = -(-((top_row.base * P) + high + CLEARANCE + guardring.WIDTH // 2) // P)
    return Plan(placed, (right, max(top, top_row.gate + 2)), names, channels)


def cell_name(kind, ratio, width, length, fingers=2, cascode=False, cascode_length=None, dummies=1):
    text = lambda v: f"{v:g}".replace(".", "p")
    name = f"mirror_{kind}_r{'_'.join(str(units) for units in ratio)}_w{text(width)}_l{text(length)}_f{fingers}"
    if cascode:
        name += f"_c{text(length if cascode_length is None else cascode_length)}"
    if dummies != 1:
        name += f"_d{dummies}"
    return name


def dummy_devices(kind, ratio, width, length, fingers=2, cascode=False, cascode_length=None, dummies=1):
    """Dummy devices that the cell draws: its dummies at both ends of every row."""
    return 2 * dummies * plan(kind, ratio, width, length, fingers, cascode, cascode_length, dummies).rows


def generate(kind, ratio, width, length, fingers=2, cascode=False, cascode_length=None, dummies=1, name=None):
    """Designs (ring first, then the top cell) and the SPICE subcircuit."""
    layout = plan(kind, ratio, width, length, fingers, cascode, cascode_length, dummies)
    name = name or cell_name(kind, ratio, width, length, fingers, cascode, cascode_length, dummies)
    _, _, ring_kind, rail = KINDS[kind]
    grids = load_grids()
    route = grids["met1_met2"]
    design = new_design(name)
    cell = layout.size
    right, top = layout.ring
    channels = layout.channels

    # ring on the cell's boundary, the rail's pins on its ports
    ring, ports = guardring.ring_design(f"guardring_{ring_kind}_{name}", ring_kind, right - 1, top - 1,
                                        netname=rail, ports=RING_PORTS)
    guardring.place_ring(design, ring, (0, 0))
    for side, (box, _) in ports.items():
        along = (box[0][0] + box[1][0]) // 2
        edge_pin(design, "met1", rail, side, along, (PIN_DEPTH, r.MET1_TRACK), cell, side)

    def wire(x0, y0, x1, y1, vias=(False, False)):
        design.route(grid=route, mn=[[x0, y0], [x1, y1]], via_tag=list(vias))

    _, _, _, _, _, column_top = column_span(layout.placed[0].row.width)

    # a single row cannot swap its equal-unit outputs' tracks, so their buses start at the row's first
    # column and have equal lengths wherever their groups sit
    full = {layout.names[k] for members in matched_sets(ratio) for k in members} if layout.rows == 1 else set()
    reach = {}      # (row, net) -> tracks its bus must reach
    for index, place in enumerate(layout.placed):
        row = place.row
        draw = (lambda row=row: flipped(row_shapes(row))) if place.flip else (lambda row=row: row_shapes(row))
        row_template = template(f"{kind}mos_mirror_row{index}", draw)
        design.place(inst=row_template.generate(name=f"ROW{index}"), grid=grids["placement"],
                     mn=[place.x0, place.base])

        # sources down to the rail under the row, outputs down to their buses, IN up to the gate
        inside = place.track(max(1, column_top // P))
        for column in row.columns:
            if not column.contacted:
                continue
            x = place.x(column)
            if column.net == SOURCE:
                wire(x, place.supplies[-1], x, inside, (True, False))
            elif column.net == "IN":
                wire(x, place.base, x, place.gate)
            else:
                wire(x, place.buses[column.net], x, inside, (True, False))
                reach.setdefault((index, column.net), [place.x0] if column.net in full else []).append(x)
        # facing rows share one IN track, so its reach is kept under the first of them
        owner = next(k for k, other in enumerate(layout.placed) if other.gate == place.gate)
        reach.setdefault((owner, "IN"), []).extend(place.x0 + -(-x // P) for x in row.gate_contacts())
        if cascode:
            reach[(index, "VCAS")] = [place.x0 + x // P for x in row.taps]

        # a tap strip on the rail under each upper row keeps its diffusion within latch-up reach of a tap
        if index and not place.flip:
            length = row.columns[-1].x
            strip = template(f"{ring_kind}_mirror_tap{index}", lambda length=length: tap_shapes(ring_kind, length))
            design.place(inst=strip.generate(name=f"TAP{index}"), grid=grids["placement"],
                         mn=[place.x0, place.supplies[-1]])

        # the rail's tracks join the ring's sides
        for track in place.supplies:
            wire(1, track, right, track, (True, True))

    # buses, each joined to its net's channel; the lowest bus of each net carries its pin
    pinned = set()
    for (index, net), xs in reach.items():
        place = layout.placed[index]
        track = place.gate if net == "IN" else place.buses[net]
        inward = net in ("IN", "VCAS")
        first = net not in pinned
        pinned.add(net)
        if net in channels:
            if inward:
                wire(channels[net], track, max(xs), track, (True, False))
            else:
                wire(min(xs), track, channels[net], track, (False, True))
        if first:
            if inward:
                wire(0, track, max(xs), track)
            else:
                wire(min(xs), track, right + 1, track)
            side = "left" if inward else "right"
            edge_pin(design, "met2", net, side, track * P, (PIN_DEPTH, r.MET2_TRACK), cell)
        elif net not in channels:
            wire(min(xs), track, max(xs), track)
    for net, channel in channels.items():
        tracks = [layout.placed[index].gate if name == "IN" else layout.placed[index].buses[name]
                  for index, name in reach if name == net]
        wire(channel, min(tracks), channel, max(tracks))

    # the rail between output channels, from the ring's bottom to its top
    outputs = [channels[net] for net in layout.names[1:] if net in channels]
    for x in outputs[:-1]:
        wire(x + 1, 1, x + 1, top)

    boundary(design, *cell)
    return [ring, design], subckt(name, layout, kind, cascode)


def subckt(name, layout, kind, cascode):
    model, _, _, rail = KINDS[kind]
    ports = layout.names + (["VCAS"] if cascode else []) + [rail]
    lines = [f"* {name}: written by giet_lattice.primitives.mirror", f".subckt {name} {' '.join(ports)}"]
    counts = {"mirror": 0, "cascode": 0, "dummy": 0}
    for number, place in enumerate(layout.placed):
        row = place.row

        def net(column):
            if column.net == SOURCE:
                return rail
            # inner nodes of a cascode chain are named by row, so two rows' chains stay apart
            return column.net if column.contacted or layout.rows == 1 else f"{column.net}r{number}"

        for index, finger in enumerate(row.fingers):
            left, right = row.columns[index], row.columns[index + 1]
            if finger.role == "dummy":
                terminals = (rail, rail, rail)
            elif finger.role == "mirror":
                drain = left if right.net == SOURCE else right
                terminals = (net(drain), "IN", rail)
            else:
                drain, source = (left, right) if left.contacted else (right, left)
                terminals = (net(drain), "VCAS", net(source))
            prefix = {"mirror": "XM", "cascode": "XC", "dummy": "XD"}[finger.role]
            lines.append(f"{prefix}{counts[finger.role]} {' '.join(terminals)} {rail} {model} "
                         f"w={um(row.width)} l={um(finger.length)}")
            counts[finger.role] += 1
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(name, build_dir, kind, ratio, width, length, fingers=2, cascode=False, cascode_length=None, dummies=1):
    designs, text = generate(kind, ratio, width, length, fingers, cascode, cascode_length, dummies, name)
    return write(designs, text, build_dir, name)
