"""Array of sky130_fd_pr__cap_mim_m3_1 units in common-centroid groups, in a ring of dummies."""

from ..tech import rules as r
from .common import add_pin, add_rect, new_design, to_nm, um, write

MODEL = "sky130_fd_pr__cap_mim_m3_1"
MAX_UNIT = 20000

GAP = r.CAPM_SPACE
STUB_WIDTH = 600
STUB_OFFSET = 1000
BUS_WIDTH = 400
BUS_SPACE = 600
SPINE_WIDTH = 600
SPINE_SPACE_MIN = 600
SPINE_SPACE_MAX = 3000
CUT_PITCH = r.VIA3 + r.VIA3_SPACE
HALF_CUT = r.VIA3 // 2

# a dummy's strap reaches this far into its own top plate; spines keep a met4 space clear of it
STRAP_REACH = r.CAPM_ENCLOSE_VIA3 + r.VIA3 + r.MET4_ENCLOSE_VIA3
SPINE_MARGIN = STRAP_REACH + r.MET4_SPACE


def ports(groups):
    return ["C"] if groups == 1 else [f"C{k + 1}" for k in range(groups)]


def _whole(name, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, not {value!r}")
    return value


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


def smallest_unit(groups):
    spines = groups * SPINE_WIDTH + (groups - 1) * SPINE_SPACE_MIN + 2 * SPINE_MARGIN
    stubs = 2 * (STUB_OFFSET + HALF_CUT + r.CAPM_ENCLOSE_VIA3)
    return max(r.CAPM_WIDTH, spines, stubs)


class Array:
    """Placement of the units in layout rows (from the bottom) and columns (from the left).

    Rows share one met3 bottom plate in pairs, and a channel between two plates carries one met3 bus
    for each group that has units next to it. The channels lie symmetrically about the middle row, so
    that the units keep the point symmetry of the order. Magic extracts met4 over a plate as wiring
    to the bottom plate, so only short stubs cross the plates and the buses run where no met3 is.
    """

    def __init__(self, unit, rows, columns, groups):
        self.unit = to_nm("unit", unit)
        if self.unit > MAX_UNIT:
            raise ValueError(f"unit {unit} um is above the largest unit of {MAX_UNIT / 1000:g} um")
        self.rows, self.columns, self.groups = rows, columns, groups
        self.pattern = order(rows, columns, groups)
        if self.unit < smallest_unit(groups):
            raise ValueError(f"unit {unit} um is too small for the stubs and {groups} spines, "
                             f"at least {smallest_unit(groups) / 1000:g} um")
        self.total_rows = rows + 2
        self.total_columns = columns + 2
        self.pitch = self.unit + GAP

        # channels above these rows; with an odd count the middle row has one on either side
        last = self.total_rows - 2
        if self.total_rows % 2 == 0:
            above = set(range(1, last + 1, 2))
        else:
            middle = self.total_rows // 2
            above = set(range(1, middle, 2)) | {middle - 1}
            above |= {last - row for row in above}
        self.channels = sorted(above)

        users = [set() for _ in self.channels]
        for i, j, group in self.units():
            if group is not None:
                users[self.route(i, j)[0]].add(group)
        self.slots = []
        for index, present in enumerate(users):
            present = sorted(present)
            # rotate the bus order over the channels so that each group takes outer and inner slots
            # alike, which evens out the coupling between neighbouring buses
            shift = index * len(present) // len(self.channels)
            self.slots.append([present[(s + shift) % len(present)] for s in range(len(present))])
        buses = max(len(slots) for slots in self.slots)
        self.channel = 2 * r.CAPM_MET3_SPACE + buses * BUS_WIDTH + (buses - 1) * BUS_SPACE

        self.y = [0]
        for row in range(1, self.total_rows):
            gap = self.channel if row - 1 in self.channels else GAP
            self.y.append(self.y[-1] + self.unit + gap)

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

    def box(self, i, j):
        x, y = j * self.pitch, self.y[i]
        return (x, y, x + self.unit, y + self.unit)

    def units(self):
        for i in range(self.total_rows):
            for j in range(self.total_columns):
                yield i, j, self.group(i, j)

    def bus(self, channel, group):
        slot = self.slots[channel].index(group)
        top = self.y[self.channels[channel] + 1] - r.CAPM_MET3_SPACE - slot * (BUS_WIDTH + BUS_SPACE)
        return top - BUS_WIDTH, top

    def spine(self, group):
        # over the right column of dummies
        region = self.unit - 2 * SPINE_MARGIN
        space = SPINE_SPACE_MAX if self.groups == 1 else \
            min(SPINE_SPACE_MAX, r.snap((region - self.groups * SPINE_WIDTH) // (self.groups - 1)))
        used = self.groups * SPINE_WIDTH + (self.groups - 1) * space
        x = (self.total_columns - 1) * self.pitch + SPINE_MARGIN + r.snap((region - used) // 2)
        x += group * (SPINE_WIDTH + space)
        return x, x + SPINE_WIDTH


def _cut(design, x, y):
    add_rect(design, "via3", (x, y, x + r.VIA3, y + r.VIA3))


def _cut_pair(design, x, y_middle):
    """Two via3 cuts one above the other, centred on y_middle."""
    for y in (y_middle - HALF_CUT - CUT_PITCH // 2, y_middle - HALF_CUT + CUT_PITCH // 2):
        _cut(design, x, y)


def generate(unit, rows, columns, groups=1, name=None):
    """The top cell and its SPICE subcircuit."""
    array = Array(unit, rows, columns, groups)
    name = name or f"mim_{rows}x{columns}_g{groups}"
    design = new_design(name)
    u = array.unit
    enclose = r.MET3_ENCLOSE_CAPM
    right = (array.total_columns - 1) * array.pitch + u

    # bottom plates, one met3 sheet for each pair of rows
    starts = [0] + [row + 1 for row in array.channels]
    ends = [row for row in array.channels] + [array.total_rows - 1]
    for first, last in zip(starts, ends):
        add_rect(design, "met3", (-GAP, array.y[first] - enclose, right + enclose, array.y[last] + u + enclose))
    for i, j, _ in array.units():
        add_rect(design, "capm", array.box(i, j))

    # left spine, which joins the bottom plates through the sheet margin of every row
    margin_x = -GAP // 2 - HALF_CUT
    for i in range(array.total_rows):
        _cut_pair(design, margin_x, array.y[i] + r.snap(u // 2))
    add_rect(design, "met4", (margin_x - r.MET4_ENCLOSE_VIA3, 0, margin_x + r.VIA3 + r.MET4_ENCLOSE_VIA3,
                              array.y[-1] + u))
    add_pin(design, "met3", (-GAP + 100, 0, -GAP + 500, 400), "VSS")

    # dummies: top plate to the sheet in the gap on the left
    for i, j, group in array.units():
        if group is not None:
            continue
        x0, y0, _, _ = array.box(i, j)
        middle = y0 + r.snap(u // 2)
        gap_x = x0 - GAP // 2 - HALF_CUT
        _cut_pair(design, x0 + r.CAPM_ENCLOSE_VIA3, middle)
        if j > 0:
            _cut_pair(design, gap_x, middle)
        reach = CUT_PITCH // 2 + HALF_CUT + r.MET4_ENCLOSE_VIA3
        add_rect(design, "met4", (gap_x - r.MET4_ENCLOSE_VIA3, middle - reach, x0 + STRAP_REACH, middle + reach))

    # stubs from each unit's top plate to its group's bus in the nearest channel
    left_ends = {}
    for i, j, group in array.units():
        if group is None:
            continue
        x0, y0, x1, y1 = array.box(i, j)
        centre = x0 + r.snap(u // 2)
        channel, up = array.route(i, j)
        bus_bottom, bus_top = array.bus(channel, group)
        if up:
            x = centre + STUB_OFFSET
            inner = y1 - r.CAPM_ENCLOSE_VIA3 - 2 * r.VIA3 - r.VIA3_SPACE
            stub = (inner - r.MET4_ENCLOSE_VIA3, bus_top)
        else:
            x = centre - STUB_OFFSET
            inner = y0 + r.CAPM_ENCLOSE_VIA3
            stub = (bus_bottom, inner + 2 * r.VIA3 + r.VIA3_SPACE + r.MET4_ENCLOSE_VIA3)
        _cut(design, x - HALF_CUT, inner)
        _cut(design, x - HALF_CUT, inner + CUT_PITCH)
        _cut(design, x - HALF_CUT, bus_bottom + (BUS_WIDTH - r.VIA3) // 2)
        add_rect(design, "met4", (x - STUB_WIDTH // 2, stub[0], x + STUB_WIDTH // 2, stub[1]))
        left_ends[channel] = min(left_ends.get(channel, x), x - STUB_WIDTH // 2)

    # buses out to one met4 spine for each group; every bus of a channel runs from its first stub past
    # the last spine, and every spine over all channels, so that no group has more wire than another
    names = ports(groups)
    bus_right = max(array.spine(group)[1] for group in range(groups))
    buses = [(channel, group) for channel, slots in enumerate(array.slots) for group in slots]
    bottom = min(array.bus(*bus)[0] for bus in buses) - r.MET4_ENCLOSE_VIA3
    top = max(array.bus(*bus)[1] for bus in buses) + r.MET4_ENCLOSE_VIA3
    for channel, group in buses:
        bus_bottom, bus_top = array.bus(channel, group)
        spine_x0, spine_x1 = array.spine(group)
        add_rect(design, "met3", (left_ends[channel], bus_bottom, bus_right, bus_top))
        _cut(design, (spine_x0 + spine_x1) // 2 - HALF_CUT, bus_bottom + (BUS_WIDTH - r.VIA3) // 2)
    for group in range(groups):
        spine_x0, spine_x1 = array.spine(group)
        add_rect(design, "met4", (spine_x0, bottom, spine_x1, top))
        add_pin(design, "met4", (spine_x0, bottom, spine_x1, bottom + SPINE_WIDTH), names[group])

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
    dummies = sum(1 for _, _, group in array.units() if group is None)
    for k in range(dummies):
        lines.append(f"XD{k} VSS VSS {MODEL} w={size} l={size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(name, build_dir, unit, rows, columns, groups=1):
    designs, text = generate(unit, rows, columns, groups, name)
    return write(designs, text, build_dir, name)
