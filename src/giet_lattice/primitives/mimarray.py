"""Array of sky130_fd_pr__cap_mim_m3_1 units in common-centroid groups, in a ring of dummies."""

from itertools import combinations, permutations

from ..tech import load_grids, load_templates
from ..tech import rules as r
from ..tech.grids import routing_grid
from ..tech.templates import Shapes, template, via3_shapes
from .common import boundary, edge_pin, new_design, to_nm, um, write

MODEL = "sky130_fd_pr__cap_mim_m3_1"
MAX_UNIT = 20000

PITCH = r.PLACEMENT_PITCH
TRACK = r.MET3_PITCH
LINE = r.MET3_TRACK
WIRE = r.MET4_TRACK
MARGIN = PITCH                          # boundary to the first plate

# channel lines keep capm.11 to the plates; the sheets reach exactly capm.2b from the outer lines
PLATE_TO_LINE = r.CAPM_MET3_SPACE
SHEET_TO_LINE = r.BOTTOM_PLATE_SPACE

# two via3 cuts side by side, and their met4 landing
PAIR_HALF = r.VIA3 + r.VIA3_SPACE // 2
LANDING_HALF = PAIR_HALF + r.MET4_ENCLOSE_VIA3
CUT_INSET = r.CAPM_ENCLOSE_VIA3 + PAIR_HALF      # plate edge to a cut pair's centre, along the pair
ROW_INSET = r.CAPM_ENCLOSE_VIA3 + r.VIA3 // 2     # plate edge to a cut pair's centre, across it

# a dummy's tie to its sheet reaches this far into its own plate
TIE_REACH = r.CAPM_ENCLOSE_VIA3 + r.VIA3 + r.MET4_ENCLOSE_VIA3

# pins and the met5 cover
PIN_WIDTH = 1200                                   # via4.1 + 2 via4.4 is 1.18 um
PIN_DEPTH = 2 * TRACK
VIA4_MET4_HALF = r.VIA4 // 2 + r.MET4_ENCLOSE_VIA4
VIA4_MET5_HALF = r.VIA4 // 2 + r.MET5_ENCLOSE_VIA4
EDGE_TO_COVER = r.MET5_SPACE // 2
COVER_BOTTOM = PIN_DEPTH // 2 + r.MET5_WIDTH // 2 + r.MET5_SPACE   # clear of a via4 landing on a pin

# spine lines are this many tracks apart when they fit over the right column, else the fewer
SPINE_STEPS = (3, 2)


def ports(groups):
    return ["C"] if groups == 1 else [f"C{k + 1}" for k in range(groups)]


def _whole(name, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, not {value!r}")
    return value


def _up(value, step):
    return -(-value // step) * step


def _candidate(rows, columns, groups, step):
    # a unit and its point mirror share a group, so every centroid is the array's centre
    count = rows * columns
    grid = [[0] * columns for _ in range(rows)]
    for index in range(count // 2):
        row, column = divmod(index, columns)
        group = (column + step * row) % groups
        grid[row][column] = group
        mirror = count - 1 - index
        grid[mirror // columns][mirror % columns] = group
    return grid


def _score(grid, groups):
    rows, columns = len(grid), len(grid[0])
    lines = [list(row) for row in grid] + [list(column) for column in zip(*grid)]
    imbalance = 0
    for line in lines:
        counts = [line.count(g) for g in range(groups)]
        imbalance += max(counts) - min(counts)
    neighbours = sum(grid[i][j] == grid[i][j + 1] for i in range(rows) for j in range(columns - 1))
    neighbours += sum(grid[i][j] == grid[i + 1][j] for i in range(rows - 1) for j in range(columns))
    middle_row, middle_column = (rows - 1) / 2, (columns - 1) / 2
    moments = [0.0] * groups
    for i in range(rows):
        for j in range(columns):
            moments[grid[i][j]] += (i - middle_row) ** 2 + (j - middle_column) ** 2
    return imbalance, neighbours, max(moments) - min(moments)


def order(rows, columns, groups):
    """Group of every unit, row 0 at the top.

    Each candidate steps the groups along the rows and shifts them from row to row. Of those that split
    the units evenly, the one kept has the most even rows and columns, then the fewest neighbours of one
    group, then the closest second moments about the centre.
    """
    rows, columns, groups = _whole("rows", rows), _whole("columns", columns), _whole("groups", groups)
    count = rows * columns
    if groups == 1:
        return [[0] * columns for _ in range(rows)]
    if count % (2 * groups):
        raise ValueError(f"groups: {groups} groups cannot share {rows} x {columns} units in "
                         f"common-centroid order, which needs the units in mirror pairs and "
                         f"rows x columns a multiple of {2 * groups}")
    best = None
    for step in range(groups):
        grid = _candidate(rows, columns, groups, step)
        if any(sum(row.count(g) for row in grid) != count // groups for g in range(groups)):
            continue
        score = _score(grid, groups)
        if best is None or score < best[0]:
            best = (score, grid)
    if best is None:
        # reading order always splits evenly
        grid = [[0] * columns for _ in range(rows)]
        for index in range(count // 2):
            mirror = count - 1 - index
            grid[index // columns][index % columns] = index % groups
            grid[mirror // columns][mirror % columns] = index % groups
        return grid
    return best[1]


def _vss_track():
    """Track of the VSS spine over the left column, clear of the cover's edge and inside the plates."""
    return -(-max(MARGIN + CUT_INSET, EDGE_TO_COVER + VIA4_MET5_HALF) // TRACK)


def smallest_unit(groups):
    """Side of the smallest unit: three stub tracks inside a plate, and the VSS spine beside a dummy's tie.

    The spines need no room of their own, because the right column widens to hold them.
    """
    _whole("groups", groups)
    spine = _vss_track() * TRACK + PIN_WIDTH // 2 + r.MET4_SPACE + TIE_REACH - MARGIN
    return max(r.CAPM_WIDTH, 2 * CUT_INSET + 3 * TRACK, spine)


def _swapped(order, a, b):
    order = list(order)
    order[a], order[b] = order[b], order[a]
    return order


def _tracks_inside(low, high):
    return range(-(-low // TRACK), high // TRACK + 1)


class Array:
    """Placement and tracks of the units, rows from the bottom and columns from the left.

    Rows share one met3 bottom plate in pairs, and a channel between two plates carries one met3 bus
    for each group that has units next to it, with a VSS shield between neighbouring buses. The
    channels lie symmetrically about the middle row, so that the units keep the point symmetry of the
    order. Magic extracts met4 over a plate as wiring to the bottom plate and leaves out its coupling to
    the top plate, so only a unit's own stub crosses its plate, and the buses run where no met3 is.
    """

    def __init__(self, unit, rows, columns, groups):
        self.unit = to_nm("unit", unit)
        if self.unit > MAX_UNIT:
            raise ValueError(f"unit {unit} um is above the largest unit of {MAX_UNIT / 1000:g} um")
        self.rows, self.columns, self.groups = rows, columns, groups
        self.pattern = order(rows, columns, groups)
        if self.unit < smallest_unit(groups):
            raise ValueError(f"unit {unit} um is too small for its stubs, "
                             f"at least {smallest_unit(groups) / 1000:g} um")
        self.total_rows = rows + 2
        self.total_columns = columns + 2
        self.pitch = _up(self.unit + r.CAPM_SPACE, PITCH)
        self.gap = self.pitch - self.unit

        # channels above these rows; with an odd count the middle row has one on either side
        last = self.total_rows - 2
        if self.total_rows % 2 == 0:
            above = set(range(1, last + 1, 2))
        else:
            middle = self.total_rows // 2
            above = set(range(1, middle, 2)) | {middle - 1}
            above |= {last - row for row in above}
        self.channels = sorted(above)

        # stubs of each group up to each channel from below, and down to it from above
        self.stubs_up = [[0] * groups for _ in self.channels]
        self.stubs_down = [[0] * groups for _ in self.channels]
        for i, j, group in self.units():
            if group is not None:
                channel, up = self.route(i, j)
                (self.stubs_up if up else self.stubs_down)[channel][group] += 1
        self.slots = self._bus_order()

        self._columns()
        self._rows()

    def _bus_order(self):
        """Bus order of every channel, from the bottom.

        It starts from the order turned by one slot a channel and takes, one channel at a time, the
        order that gives every group as many outer slots, then as many crossings of a stub over a
        line, then as many turns in each slot as every other group.
        """
        present = [[g for g in range(self.groups) if self.stubs_up[c][g] + self.stubs_down[c][g]]
                   for c in range(len(self.channels))]
        slots = []
        for index, groups in enumerate(present):
            shift = index * len(groups) // len(present)
            slots.append([groups[(s + shift) % len(groups)] for s in range(len(groups))])
        best = self._imbalance(slots)

        def orders(channel):
            if len(present[channel]) <= 4:
                return [list(p) for p in permutations(present[channel])]
            return [_swapped(slots[channel], a, b) for a, b in combinations(range(len(present[channel])), 2)]

        # one channel at a time, then two together where one alone gains nothing
        for _ in range(len(present) * 4):
            improved = False
            for channel in range(len(present)):
                for candidate in orders(channel):
                    trial = slots[:channel] + [candidate] + slots[channel + 1:]
                    score = self._imbalance(trial)
                    if score < best:
                        best, slots, improved = score, trial, True
            if not improved:
                for first, second in combinations(range(len(present)), 2):
                    for one in orders(first):
                        for other in orders(second):
                            trial = list(slots)
                            trial[first], trial[second] = one, other
                            score = self._imbalance(trial)
                            if score < best:
                                best, slots, improved = score, trial, True
            if not improved:
                break
        return slots

    def _imbalance(self, slots):
        kinds = [dict() for _ in range(self.groups)]
        turns = [[0] * self.groups for _ in range(max(len(order) for order in slots))]
        crossings = [0] * self.groups
        for channel, order in enumerate(slots):
            up, down = self.stubs_up[channel], self.stubs_down[channel]
            last = len(order) - 1
            for s, group in enumerate(order):
                kind = min(s, last - s)
                kinds[group][kind] = kinds[group].get(kind, 0) + 1
                turns[s][group] += 1
                # own stubs over the lines on their way, and other groups' stubs over this bus
                crossings[group] += 2 * s * up[group] + 2 * (last - s) * down[group]
                crossings[group] += sum(up[h] for h in order[s + 1:]) + sum(down[h] for h in order[:s])
        every = {kind for counts in kinds for kind in counts}
        outer = sum(max(c.get(k, 0) for c in kinds) - min(c.get(k, 0) for c in kinds) for k in every)
        return (outer, max(crossings) - min(crossings), sum(max(row) - min(row) for row in turns), slots)

    def _columns(self):
        u = self.unit
        self.x = [MARGIN + j * self.pitch for j in range(self.total_columns)]

        self.vss_track = _vss_track()

        # group spines between VSS lines over the right column, which widens where they do not fit
        right = self.x[-1]
        first = -(-(right + TIE_REACH + r.MET4_SPACE + LANDING_HALF) // TRACK)
        count = 1 if self.groups == 1 else 2 * self.groups + 1
        for step in SPINE_STEPS:
            lines = [first + k * step for k in range(count)]
            if lines[-1] * TRACK + LANDING_HALF <= right + u:
                break
        self.spine_lines = lines
        self.right_width = max(u, r.snap(lines[-1] * TRACK + LANDING_HALF - right + r.GRID - 1))
        if self.groups == 1:
            self.shield_tracks, self.spine_tracks = [], lines
        else:
            self.shield_tracks, self.spine_tracks = lines[0::2], lines[1::2]

        # stubs: down from a plate above a channel one track left of the middle, up one track right
        self.stub_tracks = {}
        for j in range(1, self.total_columns - 1):
            inside = _tracks_inside(self.x[j] + CUT_INSET, self.x[j] + u - CUT_INSET)
            middle = round((self.x[j] + u / 2) / TRACK)
            middle = min(max(middle, inside[0] + 1), inside[-1] - 1)
            self.stub_tracks[j] = (middle - 1, middle + 1)

    def _rows(self):
        u = self.unit
        self.y = [MARGIN]
        self.first_line = []
        for row in range(1, self.total_rows):
            if row - 1 in self.channels:
                lines = self.lines(len(self.first_line))
                first = -(-(self.y[-1] + u + PLATE_TO_LINE + LINE // 2) // TRACK)
                self.first_line.append(first)
                self.y.append(_up((first + lines - 1) * TRACK + LINE // 2 + PLATE_TO_LINE, PITCH))
            else:
                self.y.append(self.y[-1] + self.pitch)

        # tracks from a channel's outer line to the cuts on a plate, enough for the channel nearest its plates
        self.reach = 0
        for channel, row in enumerate(self.channels):
            first, last = self.first_line[channel], self.first_line[channel] + self.lines(channel) - 1
            below = first * TRACK - (self.y[row] + u - ROW_INSET)
            above = (self.y[row + 1] + ROW_INSET) - last * TRACK
            self.reach = max(self.reach, -(-below // TRACK), -(-above // TRACK))

    def lines(self, channel):
        return 2 * len(self.slots[channel]) - 1

    def width(self, j):
        return self.right_width if j == self.total_columns - 1 else self.unit

    def group(self, i, j):
        """Group of the unit in layout row i and column j, None for a dummy."""
        row, column = self.rows - i, j - 1
        if 0 <= row < self.rows and 0 <= column < self.columns:
            return self.pattern[row][column]
        return None

    def route(self, i, j):
        """Channel of an active unit, and whether its stub goes up to it."""
        up, down = i in self.channels, i - 1 in self.channels
        if up and down:
            centre = (self.total_rows - 1) / 2
            up = i < centre or (i == centre and 2 * j >= self.total_columns)
        return self.channels.index(i if up else i - 1), up

    def units(self):
        for i in range(self.total_rows):
            for j in range(self.total_columns):
                yield i, j, self.group(i, j)

    def bus_track(self, channel, group):
        return self.first_line[channel] + 2 * self.slots[channel].index(group)

    def shield_track_rows(self, channel):
        return [self.first_line[channel] + 2 * s + 1 for s in range(len(self.slots[channel]) - 1)]

    def plate_track(self, i, up):
        """met3 track of the cuts that take a unit's stub, the same number of tracks from every channel."""
        if up:
            return self.first_line[self.channels.index(i)] - self.reach
        channel = self.channels.index(i - 1)
        return self.first_line[channel] + self.lines(channel) - 1 + self.reach

    def middle_track(self, i):
        inside = _tracks_inside(self.y[i] + ROW_INSET, self.y[i] + self.unit - ROW_INSET)
        middle = round((self.y[i] + self.unit / 2) / TRACK)
        return min(max(middle, inside[0]), inside[-1])

    def sheets(self):
        """Row span and met3 extent of each bottom plate."""
        u, enclose = self.unit, r.MET3_ENCLOSE_CAPM
        starts = [0] + [row + 1 for row in self.channels]
        ends = list(self.channels) + [self.total_rows - 1]
        left = self.x[0] - enclose
        right = self.x[-1] + self.right_width + enclose
        result = []
        for index, (first, last) in enumerate(zip(starts, ends)):
            bottom = self.y[first] - enclose
            top = self.y[last] + u + enclose
            if index > 0:
                channel = index - 1
                bottom = (self.first_line[channel] + self.lines(channel) - 1) * TRACK + LINE // 2 + SHEET_TO_LINE
            if index < len(self.channels):
                top = self.first_line[index] * TRACK - LINE // 2 - SHEET_TO_LINE
            result.append((first, last, (left, bottom, right, top)))
        return result

    def size(self):
        width = _up(self.x[-1] + self.right_width + EDGE_TO_COVER, PITCH)
        height = _up(self.y[-1] + self.unit + EDGE_TO_COVER, PITCH)
        return width, height


# templates of the array's own shapes

def _moved(source, target, dx, dy):
    for layer, ((x0, y0), (x1, y1)) in source.rects:
        target.add(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def plate_shapes(width, height, tie=None, gap=0):
    """A unit's top plate; a dummy's is tied through its own met4 strap to the sheet in the gap beside it."""
    shapes = Shapes()
    shapes.add("capm", 0, 0, width, height)
    if tie:
        # the cuts in the gap sit where a neighbour tied from the other side puts its own
        middle = r.snap(height // 2)
        if tie == "left":
            inner, outer = ROW_INSET, -r.snap(gap // 2)
        else:
            inner, outer = width - ROW_INSET, width + gap - r.snap(gap // 2)
        for x in (inner, outer):
            _moved(via3_shapes(2, "y"), shapes, x, middle)
        reach = r.VIA3 // 2 + r.MET4_ENCLOSE_VIA3
        shapes.add("met4", min(inner, outer) - reach, middle - LANDING_HALF,
                   max(inner, outer) + reach, middle + LANDING_HALF)
    return shapes


def box_shapes(layer, box):
    shapes = Shapes()
    shapes.add(layer, *box)
    return shapes


def via4_shapes():
    shapes = Shapes()
    half = r.VIA4 // 2
    shapes.add("via4", -half, -half, half, half)
    shapes.add("met4", -VIA4_MET4_HALF, -VIA4_MET4_HALF, VIA4_MET4_HALF, VIA4_MET4_HALF)
    shapes.add("met5", -VIA4_MET5_HALF, -VIA4_MET5_HALF, VIA4_MET5_HALF, VIA4_MET5_HALF)
    return shapes


TEMPLATES = {
    "mim_plate": template("mim_plate", plate_shapes),
    "mim_sheet": template("mim_sheet", lambda box: box_shapes("met3", box)),
    "mim_cover": template("mim_cover", lambda box: box_shapes("met5", box)),
    "via4": template("via4", via4_shapes),
}


def generate(unit, rows, columns, groups=1, name=None, cover=False):
    """The top cell and its SPICE subcircuit."""
    if not isinstance(cover, bool):
        raise ValueError(f"cover must be true or false, not {cover!r}")
    array = Array(unit, rows, columns, groups)
    name = name or f"mim_{rows}x{columns}_g{groups}"
    design = new_design(name)
    grids = load_grids()
    placement = grids["placement"]
    via3_pair = load_templates()["via3_2x"]
    hold = routing_grid("mim_hold", "met4", "met3", r.MET4_PITCH, r.MET3_PITCH, WIRE, LINE, via3_pair)
    wide = routing_grid("mim_wide", "met4", "met3", r.MET4_PITCH, r.MET3_PITCH, PIN_WIDTH, LINE, via3_pair)
    lift = routing_grid("mim_lift", "met4", "met3", r.MET4_PITCH, r.MET3_PITCH, PIN_WIDTH, LINE,
                        TEMPLATES["via4"])
    u = array.unit
    width, height = array.size()
    names = ports(groups)

    # bottom plates
    for index, (_, _, box) in enumerate(array.sheets()):
        design.place(inst=TEMPLATES["mim_sheet"].generate(name=f"SHEET{index}", params={"box": box}),
                     grid=placement, mn=[0, 0])

    # units, and dummies tied to their sheets
    for i, j, group in array.units():
        params = {"width": array.width(j), "height": u}
        if group is None:
            params.update(tie="right" if j == 0 else "left", gap=array.gap)
        plate = TEMPLATES["mim_plate"].generate(name=f"P{i}_{j}", params=params)
        design.place(inst=plate, grid=placement, mn=[array.x[j] // PITCH, array.y[i] // PITCH])

    # stubs, each with two cuts on its plate and two on its bus
    for i, j, group in array.units():
        if group is None:
            continue
        channel, up = array.route(i, j)
        track = array.stub_tracks[j][1 if up else 0]
        design.route(grid=hold, mn=[[track, array.plate_track(i, up)], [track, array.bus_track(channel, group)]],
                     via_tag=[True, True])

    # buses and shields; every bus of every channel has the same span, so no group has more wire
    stubs = [track for pair in array.stub_tracks.values() for track in pair]
    bus_left = min(stubs)
    line_right = array.spine_lines[-1]
    top_line = array.first_line[-1] + array.lines(len(array.channels) - 1) - 1
    for channel, slots in enumerate(array.slots):
        for group in slots:
            track = array.bus_track(channel, group)
            design.route(grid=hold, mn=[[bus_left, track], [line_right, track]])
            design.via(grid=hold, mn=[array.spine_tracks[group], track])
        for track in array.shield_track_rows(channel):
            design.route(grid=hold, mn=[[array.vss_track, track], [line_right, track]])
            for column in [array.vss_track] + array.shield_tracks:
                design.via(grid=hold, mn=[column, track])

    # spines down to their pins on the bottom edge, with VSS lines between them above the pins
    for group, track in enumerate(array.spine_tracks):
        design.route(grid=hold, mn=[[track, top_line], [track, 0]])
        design.route(grid=wide, mn=[[track, 0], [track, PIN_DEPTH // TRACK]])
        edge_pin(design, "met4", names[group], "bottom", track * TRACK, (PIN_DEPTH, PIN_WIDTH), (width, height))
    for track in array.shield_tracks:
        design.route(grid=hold, mn=[[track, top_line], [track, PIN_DEPTH // TRACK]])

    # VSS spine over the left column: the column's dummies, the shields, the cover and two pins
    dummy_rows = [array.middle_track(i) for i in range(array.total_rows)]
    design.route(grid=wide, mn=[[array.vss_track, 0], [array.vss_track, dummy_rows[-1]]])
    for track in dummy_rows:
        design.via(grid=hold, mn=[array.vss_track, track])
    edge_pin(design, "met4", "VSS", "bottom", array.vss_track * TRACK, (PIN_DEPTH, PIN_WIDTH),
             (width, height), "bottom")
    side = dummy_rows[array.total_rows // 2]
    design.route(grid=hold, mn=[[0, side], [1, side]])
    edge_pin(design, "met3", "VSS", "left", side * TRACK, (TRACK, LINE), (width, height), "left")

    # Magic leaves out the coupling of a top plate to the cover over it, roughly 20 aF/um2 across the
    # 1.6 um from capm to met5, so the cover adds more to every group than the extracted netlist holds
    if cover:
        top = array.y[-1] + u
        box = (EDGE_TO_COVER, COVER_BOTTOM, array.x[-1] + array.right_width, top)
        design.place(inst=TEMPLATES["mim_cover"].generate(name="COVER", params={"box": box}),
                     grid=placement, mn=[0, 0])
        for track in dummy_rows:
            lifted = track - 2
            if COVER_BOTTOM + VIA4_MET5_HALF <= lifted * TRACK <= top - VIA4_MET5_HALF:
                design.via(grid=lift, mn=[array.vss_track, lifted])

    boundary(design, width, height)
    return [design], subckt(name, array)


def subckt(name, array):
    names = ports(array.groups)
    size = um(array.unit)
    lines = [f"* {name}: written by giet_lattice.primitives.mimarray",
             f".subckt {name} {' '.join(names)} VSS"]
    counts = [0] * array.groups
    for row in range(array.rows):
        for column in range(array.columns):
            group = array.pattern[row][column]
            lines.append(f"X{names[group]}_{counts[group]} {names[group]} VSS {MODEL} w={size} l={size}")
            counts[group] += 1
    dummies = [um(array.width(j)) for _, j, group in array.units() if group is None]
    for k, width in enumerate(dummies):
        lines.append(f"XD{k} VSS VSS {MODEL} w={width} l={size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(name, build_dir, unit, rows, columns, groups=1, cover=False):
    designs, text = generate(unit, rows, columns, groups, name, cover)
    return write(designs, text, build_dir, name)
