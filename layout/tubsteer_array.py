#!/usr/bin/env python3
import itertools
import sys
from pathlib import Path

import klayout.db as db

CELL = "tubsteer_array"
COLUMNS = ROWS = 35
CENTRE = 17
UNARY = 15
UNARY_UNITS = 64
BITS = 6
REPLICA_UNITS = 32
INNER_DUMMIES = 34
RADIUS_TOLERANCE = 0.04
BOWL = 0.01
RUN_PAIRS = 8

# lengths in nm, the database unit
SITE_WIDTH = 20000
SITE_HEIGHT = 4000

UNARY_NETS = [f"u{source}" for source in range(UNARY)]
BINARY_NETS = [f"b{bit}" for bit in range(BITS)]
NETS = UNARY_NETS + BINARY_NETS + ["rep"]
UNITS = {**dict.fromkeys(UNARY_NETS, UNARY_UNITS), **{f"b{bit}": 2 ** bit for bit in range(BITS)}, "rep": REPLICA_UNITS}
DUMMY = "dummy"

# nearest the drain first. Each pair of unary neighbours holds no column in
# common, so no two unary tracks run side by side, and a lighter net follows each
# pair. The trunks follow the same order outward from the array.
SLOTS = ["u0", "u14", "b5", "u1", "u10", "b2", "u3", "u9", "b4", "u4", "u7", "b0", "u5", "u13", "b3",
         "u6", "u11", "rep", "u8", "u12", "b1", "u2"]
TRACK_FIRST = 18400
TRACK_PITCH = 715
TRACK_WIDTH = 200
PAD_WIDTH = 260
TRUNK_FIRST = -1500
TRUNK_PITCH = 1600
TRUNK_WIDTH = 1000

# the rail is full width only where the vss and vbn stacks land, to keep it
# narrow under the bit-line tracks
RAIL_WIDTH = 700
RAIL_NARROW = (200, 500)
RAIL_NECK = 5500
VBN_LINE = (3190, 3480)
JOG = (1750, 2110)
STRAP_COLUMNS = list(range(0, COLUMNS, 2))
STRAP_X = (800, 3600)
# odd columns, which hold no vss stack, so the tracks can reach down to x = 3.4 um
VBN_COLUMNS = [11, 23]
VBN_X = (1640, 2640)
BUS_WIDTH = 5000
BUS_BOTTOM = -37000
BUS_TOP = ROWS * SITE_HEIGHT + 1000

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met3.label": (70, 5), "met4.label": (71, 5), "boundary": (235, 4),
}


class PlacementError(Exception):
    pass


# placement

def core(column, row):
    return 1 <= column <= COLUMNS - 2 and 1 <= row <= ROWS - 2


def mirror(site):
    column, row = site
    return 2 * CENTRE - column, 2 * CENTRE - row


def offset_um(site):
    column, row = site
    return (column - CENTRE) * SITE_WIDTH / 1000, (row - CENTRE) * SITE_HEIGHT / 1000


def pair_counts():
    counts = {net: units // 2 for net, units in UNITS.items() if net != "b0"}
    counts[DUMMY] = INNER_DUMMIES // 2
    return counts


def groups_of_sites():
    """Core sites in groups mirrored about both axes, nearest the centre first.

    A group is four sites (two pairs through the centre), or two on an axis.
    """
    groups = []
    for across in range(CENTRE):
        for up in range(CENTRE):
            if across == up == 0:
                continue
            corners = {(CENTRE + sx * across, CENTRE + sy * up) for sx in (1, -1) for sy in (1, -1)}
            x, y = offset_um((CENTRE + across, CENTRE + up))
            groups.append((x * x + y * y, up, across, sorted(corners)))
    return [sites for *_, sites in sorted(groups)]


def moments(sites):
    return sum(offset_um(site)[0] ** 2 for site in sites), sum(offset_um(site)[1] ** 2 for site in sites)


def deal(groups, counts):
    """The net of each group, by error diffusion: each group of sites goes to the net
    furthest behind its share.

    A net with an odd number of pairs left needs one of the two-site groups on the
    axes, so a deal that would leave too few of those is skipped.
    """
    total = sum(len(sites) // 2 for sites in groups)
    if sum(counts.values()) != total:
        raise PlacementError(f"{sum(counts.values())} pairs dealt to {total} pair sites")
    dealt = dict.fromkeys(counts, 0)
    on_axes = sum(1 for sites in groups if len(sites) == 2)
    owners = []
    step = 0
    for sites in groups:
        size = len(sites) // 2
        step += size
        on_axes -= size == 1

        def feasible(name):
            left = {other: counts[other] - dealt[other] - (size if other == name else 0) for other in counts}
            return left[name] >= 0 and sum(count % 2 for count in left.values()) <= on_axes

        name = max(filter(feasible, counts), key=lambda other: (counts[other] * step / total - dealt[other], counts[other]))
        dealt[name] += size
        owners.append(name)
    return owners


def unary_runs(groups):
    """The unary sources' groups in runs of RUN_PAIRS pairs, column pair by column
    pair outward and rows outward within a column pair.

    A run that a group of four would overfill takes the next two-site group instead.
    """
    def across_up(sites):
        column, row = max(sites)
        return column - CENTRE, row - CENTRE

    waiting = sorted(groups, key=across_up)
    runs = []
    while waiting:
        run, pairs = [], 0
        while pairs < RUN_PAIRS:
            index = 0 if pairs + len(waiting[0]) // 2 <= RUN_PAIRS else \
                next(index for index, sites in enumerate(waiting) if len(sites) == 2)
            sites = waiting.pop(index)
            run += sites
            pairs += len(sites) // 2
        runs.append(run)
    return runs


def split_unary(runs):
    """The unary source of each run, so that the sources' sums of x2 and of y2 agree.

    Runs are dealt largest x2 first to the source with the least x2 so far. Then one
    or two runs of a source are exchanged for as many of another while that narrows
    the spread, each axis taken relative to its mean.
    """
    moment = [moments(run) for run in runs]
    scale = [sum(values[axis] for values in moment) / UNARY for axis in (0, 1)]
    moment = [(x2 / scale[0], y2 / scale[1]) for x2, y2 in moment]
    share = len(runs) // UNARY
    held = [[] for _ in range(UNARY)]
    for index in sorted(range(len(runs)), key=lambda index: (-moment[index][0], index)):
        source = min((source for source in range(UNARY) if len(held[source]) < share),
                     key=lambda source: (sum(moment[run][0] for run in held[source]), source))
        held[source].append(index)

    def cost(runs_held):
        return sum((sum(moment[run][axis] for run in runs_held) - 1) ** 2 for axis in (0, 1))

    while True:
        best, move = 1e-12, None
        for one in range(UNARY):
            for two in range(one + 1, UNARY):
                before = cost(held[one]) + cost(held[two])
                for size in (1, 2):
                    for given in itertools.combinations(held[one], size):
                        for taken in itertools.combinations(held[two], size):
                            kept_one = [run for run in held[one] if run not in given] + list(taken)
                            kept_two = [run for run in held[two] if run not in taken] + list(given)
                            gain = before - cost(kept_one) - cost(kept_two)
                            if gain > best:
                                best, move = gain, (one, two, kept_one, kept_two)
        if move is None:
            break
        one, two, held[one], held[two] = move

    sources = [None] * len(runs)
    for source, runs_held in enumerate(held):
        for run in runs_held:
            sources[run] = UNARY_NETS[source]
    return sources


def placement():
    """Site (column, row) to net: u0 to u14, b0 to b5, rep or dummy.

    The deal spreads every net over every radius. The unary sources then share out
    the sites that they were dealt again, in runs that keep each source to a few
    columns, which shortens their bit lines.
    """
    groups = groups_of_sites()
    owners = deal(groups, pair_counts())
    assignment = {(CENTRE, CENTRE): "b0"}
    for sites, name in zip(groups, owners):
        for site in sites:
            assignment[site] = name

    runs = unary_runs([sites for sites, name in zip(groups, owners) if name in UNARY_NETS])
    for run, net in zip(runs, split_unary(runs)):
        for site in run:
            assignment[site] = net
    for column in range(COLUMNS):
        for row in range(ROWS):
            if not core(column, row):
                assignment[(column, row)] = DUMMY
    return assignment


def units(assignment, net):
    return [site for site, name in assignment.items() if name == net]


def check_placement(assignment):
    """Raise PlacementError unless every count, centroid, mirror pair and unary radius is right."""
    every = {(column, row) for column in range(COLUMNS) for row in range(ROWS)}
    if set(assignment) != every:
        raise PlacementError(f"{len(every - set(assignment))} sites empty, {len(set(assignment) - every)} off the grid")
    if assignment[(CENTRE, CENTRE)] != "b0":
        raise PlacementError("the centre site does not hold bit 0")

    for net, count in UNITS.items():
        if len(units(assignment, net)) != count:
            raise PlacementError(f"{net} has {len(units(assignment, net))} units, not {count}")
    ring = [site for site in every if not core(*site)]
    if any(assignment[site] != DUMMY for site in ring):
        raise PlacementError("a ring site holds a unit")
    if len(ring) != 4 * (COLUMNS - 1):
        raise PlacementError(f"{len(ring)} ring sites")
    inner = [site for site in units(assignment, DUMMY) if core(*site)]
    if len(inner) != INNER_DUMMIES:
        raise PlacementError(f"{len(inner)} inner dummies, not {INNER_DUMMIES}")

    for site, net in assignment.items():
        column, row = site
        for image, through in ((mirror(site), "the centre"), ((2 * CENTRE - column, row), "the vertical axis")):
            if site != (CENTRE, CENTRE) and assignment[image] != net:
                raise PlacementError(f"{net} at {site} has {assignment[image]} as its mirror about {through}")
    for net in NETS:
        x, y = statistics(assignment, net)[1:3]
        if abs(x) > 1e-9 or abs(y) > 1e-9:
            raise PlacementError(f"the centroid of {net} is off the centre by ({x}, {y}) um")
    whole = mean_radius2(assignment)
    for net in UNARY_NETS:
        radius2 = statistics(assignment, net)[3]
        if abs(radius2 / whole - 1) > RADIUS_TOLERANCE:
            raise PlacementError(f"the mean squared radius of {net} is {radius2:.0f} um2, against {whole:.0f} um2 for all units")


def bowl_errors(assignment, net):
    """Error of a net in LSB, (x, y), under a quadratic bowl that changes the unit
    current by BOWL at the core's edge along x, or along y, against the mean unit of
    the 1023 array units."""
    array_units = [offset_um(site) for site, name in assignment.items() if name in UNARY_NETS + BINARY_NETS]
    offsets = [offset_um(site) for site in units(assignment, net)]
    edges = ((CENTRE - 1) * SITE_WIDTH / 1000, (CENTRE - 1) * SITE_HEIGHT / 1000)
    errors = []
    for axis, edge in enumerate(edges):
        mean = sum(offset[axis] ** 2 for offset in array_units) / len(array_units)
        errors.append(sum(BOWL * (offset[axis] ** 2 - mean) / edge ** 2 for offset in offsets))
    return tuple(errors)


def mean_radius2(assignment):
    """Mean squared radius (um2) of every unit that is not a dummy."""
    offsets = [offset_um(site) for site, net in assignment.items() if net != DUMMY]
    return sum(x * x + y * y for x, y in offsets) / len(offsets)


def statistics(assignment, net):
    """Units, centroid x and y (um, from the centre) and mean squared radius (um2)."""
    sites = units(assignment, net)
    offsets = [offset_um(site) for site in sites]
    count = len(offsets)
    x = sum(dx for dx, _ in offsets) / count
    y = sum(dy for _, dy in offsets) / count
    radius2 = sum(dx * dx + dy * dy for dx, dy in offsets) / count
    return count, x, y, radius2


# drawing

def track_x(net):
    return TRACK_FIRST - SLOTS.index(net) * TRACK_PITCH


def trunk_y(net):
    return TRUNK_FIRST - SLOTS.index(net) * TRUNK_PITCH


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(db.Box(x0, y0, x1, y1))

    def square(self, name, x, y, size):
        half = size // 2
        self.box(name, x - half, y - half, x + half, y + half)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(db.Text(text, x, y))


def draw_site(drawing, dummy):
    # substrate tap under the vss rail
    drawing.box("tap", 200, 170, 19800, 530)
    drawing.box("psdm", 0, 45, SITE_WIDTH, 690)
    drawing.box("li", 200, 170, 19800, 530)
    for x in range(350, 19400, 500):
        drawing.box("licon", x, 265, x + 170, 435)
        drawing.box("mcon", x, 265, x + 170, 435)
    drawing.box("met1", 0, 0, RAIL_NECK, RAIL_WIDTH)
    drawing.box("met1", RAIL_NECK, RAIL_NARROW[0], SITE_WIDTH, RAIL_NARROW[1])

    # device, W 2.2 um, L 18 um
    drawing.box("diff", 715, 850, 19285, 3050)
    drawing.box("nsdm", 590, 690, 19410, 3175)
    drawing.box("poly", 1000, 720, 19000, 3500)
    for y in range(1015, 2900, 340):
        drawing.box("licon", 775, y, 945, y + 170)
        drawing.box("licon", 19055, y, 19225, y + 170)

    # gate contacts along the poly head
    for x in range(1200, 18400, 1000):
        drawing.box("licon", x, 3250, x + 170, 3420)
    drawing.box("npc", 1100, 3150, 18470, 3520)
    drawing.box("met1", 0, VBN_LINE[0], SITE_WIDTH, VBN_LINE[1])

    if dummy:
        drawing.box("li", 715, 170, 985, 3460)
        drawing.box("li", 19015, 935, 19285, 3460)
        drawing.box("li", 715, 3210, 19285, 3460)
        return

    drawing.box("li", 715, 170, 985, 2965)
    drawing.box("li", 19015, 935, 19285, 2965)
    drawing.box("li", 1120, 3210, 18450, 3460)
    for x in range(1700, 18000, 4000):
        drawing.box("mcon", x, 3250, x + 170, 3420)
    drawing.box("mcon", 19055, 1845, 19225, 2015)
    drawing.box("met1", 18995, JOG[0], 19285, JOG[1])


def draw_vss_stack(drawing, x, y):
    for via_y in (190, 510):
        for via_x in range(1600, 2900, 320):
            drawing.square("via1", x + via_x, y + via_y, 150)
    drawing.box("met2", x + 1440, y + 30, x + 3040, y + 670)
    drawing.box("met3", x + 1440, y + 100, x + 3040, y + 600)
    for via_x in range(1650, 2900, 400):
        drawing.square("via2", x + via_x, y + 350, 200)
        drawing.square("via3", x + via_x, y + 350, 200)


def draw_vbn_stack(drawing, x, y):
    middle = (VBN_LINE[0] + VBN_LINE[1]) // 2
    for via_x in (200, 800):
        drawing.square("via1", x + VBN_X[0] + via_x, y + middle, 150)
    for via_x in (300, 700):
        drawing.square("via2", x + VBN_X[0] + via_x, y + middle, 200)
    drawing.box("met2", x + VBN_X[0], y + VBN_LINE[0], x + VBN_X[1], y + VBN_LINE[1])


def draw_drain(drawing, site, net):
    x, y = site[0] * SITE_WIDTH, site[1] * SITE_HEIGHT
    across = x + track_x(net)
    drawing.box("met1", across - 160, y + JOG[0], x + 19285, y + JOG[1])
    drawing.box("met2", across - PAD_WIDTH // 2, y + JOG[0], across + PAD_WIDTH // 2, y + JOG[1])
    drawing.square("via1", across, y + (JOG[0] + JOG[1]) // 2, 150)


def draw(assignment):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top)
    sites = {}
    for name, dummy in (("unit", False), ("dummy", True)):
        cell = layout.create_cell(f"{CELL}_{name}")
        draw_site(Drawing(layout, cell), dummy)
        sites[name] = cell

    height = ROWS * SITE_HEIGHT
    width = COLUMNS * SITE_WIDTH
    for (column, row), net in assignment.items():
        x, y = column * SITE_WIDTH, row * SITE_HEIGHT
        cell = sites["dummy" if net == DUMMY else "unit"]
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        if net != DUMMY:
            draw_drain(drawing, (column, row), net)

    # bit lines: a track in each column down to the net's trunk
    for net in NETS:
        columns = sorted({column for (column, _), name in assignment.items() if name == net})
        trunk = trunk_y(net)
        for column in columns:
            top_row = max(row for (other, row), name in assignment.items() if name == net and other == column)
            across = column * SITE_WIDTH + track_x(net)
            half = TRACK_WIDTH // 2
            drawing.box("met2", across - half, trunk - 200, across + half, top_row * SITE_HEIGHT + JOG[1])
            drawing.box("met2", across - 190, trunk - 200, across + 190, trunk + 200)
            drawing.square("via2", across, trunk, 200)
        left = columns[0] * SITE_WIDTH + track_x(net) - 2000
        right = columns[-1] * SITE_WIDTH + track_x(net) + 2000
        drawing.box("met3", left, trunk - TRUNK_WIDTH // 2, right, trunk + TRUNK_WIDTH // 2)
        drawing.label("met3.label", net, left + 500, trunk)

    # vss mesh: rails, straps, buses
    for column in STRAP_COLUMNS:
        x = column * SITE_WIDTH
        for row in range(ROWS):
            draw_vss_stack(drawing, x, row * SITE_HEIGHT)
        drawing.box("met4", x + STRAP_X[0], BUS_BOTTOM - BUS_WIDTH, x + STRAP_X[1], BUS_TOP + BUS_WIDTH)
    drawing.box("met4", 0, BUS_BOTTOM - BUS_WIDTH, width, BUS_BOTTOM)
    drawing.box("met4", 0, BUS_TOP, width, BUS_TOP + BUS_WIDTH)
    drawing.label("met4.label", "vss", width // 2, BUS_TOP + BUS_WIDTH // 2)

    # vbn straps
    for column in VBN_COLUMNS:
        x = column * SITE_WIDTH
        for row in range(ROWS):
            draw_vbn_stack(drawing, x, row * SITE_HEIGHT)
        drawing.box("met3", x + VBN_X[0], 0, x + VBN_X[1], height)
    drawing.label("met3.label", "vbn", VBN_COLUMNS[0] * SITE_WIDTH + sum(VBN_X) // 2, height // 2)

    drawing.box("boundary", 0, BUS_BOTTOM - BUS_WIDTH, width, BUS_TOP + BUS_WIDTH)
    return layout


def report(assignment):
    print(f"{'net':5} {'units':>5} {'columns':>7} {'x um':>9} {'y um':>9} {'mean r2 um2':>12} {'bowl x LSB':>10} {'bowl y LSB':>10}")
    for net in NETS + [DUMMY]:
        count, x, y, radius2 = statistics(assignment, net)
        columns = len({column for column, _ in units(assignment, net)})
        bowls = "".join(f" {error:10.4f}" for error in bowl_errors(assignment, net)) if net != DUMMY else ""
        print(f"{net:5} {count:5d} {columns:7d} {x:9.4f} {y:9.4f} {radius2:12.1f}{bowls}")
    print(f"mean squared radius of all units but the dummies {mean_radius2(assignment):.1f} um2")


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tubsteer_array.gds")
    assignment = placement()
    check_placement(assignment)
    report(assignment)
    output.parent.mkdir(parents=True, exist_ok=True)
    draw(assignment).write(str(output))
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
