import itertools
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "scripts")]
import gen_cap_array  # noqa: E402
from floorplan import BOUNDARY_Y, CROSSINGS, KEEPOUT_DEVICE, KEEPOUT_METAL  # noqa: E402

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "ThickGateOx": 44, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
LABEL_DATATYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# via layer, cut size, pad below, pad above
VIAS = [("Via1", 0.19, 0.40, 0.40), ("Via2", 0.19, 0.40, 0.40), ("Via3", 0.19, 0.40, 0.40),
        ("Via4", 0.19, 0.40, 0.40), ("TopVia1", 0.42, 0.62, 1.64), ("TopVia2", 0.90, 1.90, 2.00)]
DEVICE_LAYERS = ["Activ", "GatPoly", "Cont", "pSD", "NWell", "ThickGateOx"]
GRID = 0.005


def refuse(text):
    raise SystemExit(f"cap_switches: the placement table cannot be drawn: {text}")


# ARRAY
PITCH = 18.0         # room for a 2 um TopMetal1 bus between plates at 1.7 um on each side
TOP_HALF = 6.30      # TopMetal1 plate of a full unit, about its centre
M5_HALF = 7.03       # Metal5 bottom plate of a full unit
ARRAY_TOP = -26.0
UNITS = gen_cap_array.units()
ROWS = 1 + max(unit.row for unit in UNITS)
COLUMNS = 1 + max(unit.column for unit in UNITS)
HALF = COLUMNS // 2  # columns below HALF form the P half, on the left
CENTRE_ROW = (ROWS - 1) / 2
ARRAY_BOTTOM = ARRAY_TOP - ROWS * PITCH
ACTIVE = [unit for unit in UNITS if unit.kind != "D"]
X_NETS = ("XN", "XP")  # the P half's own summing node first
TRACK_OFFSETS = {1: [0.0], 2: [-3.0, 3.0], 3: [-1.6, 0.0, 1.6], 4: [-2.4, -0.8, 0.8, 2.4]}
DROP_X = 4.0         # centre-gap drops, from the axis
GAP_TRACK_X = 0.9    # centre-gap tracks, the P half's net on the left


def xc(column):
    return (column - (COLUMNS - 1) / 2) * PITCH


def yr(row):
    return ARRAY_TOP - (row + 0.5) * PITCH


def channel(column):
    return xc(column) + PITCH / 2


def twin(kind):
    return kind[:-1] + {"p": "n", "n": "p"}.get(kind[-1], kind[-1])


def net_twins():
    """Each net against its mirror image: the plates of a kind against those of its twin."""
    twins = {"OUTP": "OUTN", "OUTN": "OUTP", "INP": "INN", "INN": "INP"}
    for kind, plates in gen_cap_array.PLATES.items():
        for net, other in zip(plates, gen_cap_array.PLATES[twin(kind)]):
            if twins.setdefault(net, other) != other:
                refuse(f"{net} mirrors both {twins[net]} and {other}")
    return twins


TWINS = net_twins()
P_NETS = {net for kind, plates in gen_cap_array.PLATES.items() if kind.endswith("p") for net in plates}


def mirrored(net):
    return TWINS.get(net, net)


def floor(net):
    """The lower corridor of the pair that net belongs to, where the tracks of both nets end."""
    return min(Y_CORRIDOR[net], Y_CORRIDOR[mirrored(net)])


# TOP REGION
Y_VDD, Y_VSS, Y_OUT = -2.2, -4.6, -6.5
Y_BUS = {"p2b": -7.7, "p2": -9.1, "p1b": -10.5, "p1": -11.9, "vcm": -13.5}
Y_Z = -15.3
Y_UPPER, Y_SHIELD, Y_LOWER = -17.7, -21.35, -25.0   # the two X lines above the ring and their shield
Y_HOP = ARRAY_TOP - 2.65
X_CROSS = next(x for net, x, _, _ in CROSSINGS if net == "XP")
TWIST = 9.0
TRIM = 1.8            # XN's lower line runs on past its last channel to match XP's crossing
SHIELD_END = 12.0
PLANE_X = 81.0

# SWITCH COLUMNS
# Written for the P side (x < 0). The N side is its mirror image with the nets renamed.
# Local x runs from the substrate-tie rail (0) toward the array.
COLUMN_X = -93.4
N_MAIN, N_DUMMY, P_DUMMY, P_MAIN = 2.0, 4.0, 7.0, 9.0
VSS_RAIL, VDD_RAIL = (0.08, 0.92), (11.58, 12.42)
NWELL_BAND, OXIDE_BAND = (6.2, 13.0), (1.6, 10.75)
# The sel32 lines share the p1 tracks' x below the last p1 switch.
OUTER = {"OUTP": -1.1, "vcm": -2.3, "INP": -3.5, "p1": -4.7, "p1b": -5.9, "p2": -7.1, "p2b": -8.3,
         "p1e": -9.5, "p1eb": -10.7, "rng": -11.9, "rngb": -13.1, "sel32": -4.7, "sel32b": -5.9}
INNER = {"XN": 14.4, "AP": 14.4, "ZP": 17.4, "AN": 17.4, "YP": 20.4, "F8P": 21.6, "F32P": 22.8}
SHIELDS = (15.9, 18.9)
Y_SHIELD_TIE = -19.8   # between the XN drop and the column's ring
RING = (0.0, 13.8)     # local x of the two tie columns of the ring

Switch = namedtuple("Switch", "name a b en enb wn wp y0")
SWITCHES = [
    Switch("XS3P", "OUTP", "XN", "p1e", "p1eb", 1.0, 2.0, -28.6),
    Switch("XRGP", "XN", "ZP", "rng", "rngb", 2.0, 4.0, -40.0),
    Switch("XRVP", "vcm", "ZP", "rngb", "rng", 1.0, 2.0, -50.0),
    Switch("XS5P", "OUTP", "YP", "p2", "p2b", 2.0, 4.0, -70.0),
    Switch("XS4P", "vcm", "YP", "p1", "p1b", 2.0, 4.0, -80.3),
    Switch("XS1P", "INP", "AP", "p1", "p1b", 4.0, 8.0, -94.6),
    Switch("XS2", "AP", "AN", "p2", "p2b", 2.0, 4.0, -104.9),
    Switch("XF8P", "YP", "F8P", "sel32b", "sel32", 4.0, 8.0, -119.2),
    Switch("XF8VP", "vcm", "F8P", "sel32", "sel32b", 1.0, 2.0, -127.5),
    Switch("XF32P", "YP", "F32P", "sel32", "sel32b", 1.0, 2.0, -135.8),
    Switch("XF32VP", "vcm", "F32P", "sel32b", "sel32", 1.0, 2.0, -144.1),
]
Side = namedtuple("Side", "sign names switches")
SIDES = [Side(1, {}, SWITCHES), Side(-1, TWINS, SWITCHES)]


def column_name(net):
    """The name under which the switch columns take a net of the array, or None."""
    for name in (net, mirrored(net)):
        if name in INNER:
            return name
    return None


# BOTTOM REGION
# Every corridor bus lies between two VSS lines, and the last of these keeps the ports apart.
# The corridors are stacked by the x of their switch-column tracks, the one nearest the array on
# top, so a corridor crosses no column track on its way. The tracks of both nets of a pair run
# down to the pair's lower corridor and match their mirror images in length.
def corridor_order():
    nets = {unit.bottom for unit in ACTIVE}
    for net in nets:
        if column_name(net) is None:
            refuse(f"no switch column takes the bottom-plate net {net}")

    def depth(net):
        return -max(INNER[column_name(net)], INNER[column_name(mirrored(net))]), net not in P_NETS
    return sorted(nets, key=depth)


Y_CORRIDOR = {net: ARRAY_BOTTOM - 1.0 - 2.0 * k for k, net in enumerate(corridor_order())}
Y_CORRIDOR_SHIELDS = [ARRAY_BOTTOM - 2.0 * k for k in range(len(Y_CORRIDOR) + 1)]
CORRIDOR_SHIELD_X = -(COLUMN_X + max(INNER.values()) + 1.0)

# The range lines are static, so they lie next to the corridors and the p1e pair beyond them.
Y_PORT = {net: min(Y_CORRIDOR_SHIELDS) - 1.4 - 1.2 * k
          for k, net in enumerate(["rng", "rngb", "sel32", "sel32b", "p1eb", "p1e"])}
Y_VDD_LOW = min(Y_PORT.values()) - 1.4
Y_EDGE = Y_VDD_LOW - 1.0


class Pen:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.pcells = {}

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYERS[name], datatype)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, layer, y, x1, x2, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, bottom, top):
        for level in range(METALS.index(bottom), METALS.index(top)):
            cut, size, below, above = VIAS[level]
            self.square(cut, x, y, size)
            self.square(METALS[level], x, y, below)
            self.square(METALS[level + 1], x, y, above)

    def pcell(self, pcell, params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(pcell, "SG13_dev", params)
        return self.pcells[key]

    def place(self, pcell, params, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(self.pcell(pcell, params).cell_index(), trans))

    def plate(self, unit):
        """Half sizes (x, y) of the TopMetal1 and Metal5 plates of a unit's cmim."""
        cell = self.pcell("cmim", cmim_params(unit))
        boxes = [cell.dbbox_per_layer(self.layer(name)) for name in ("TopMetal1", "Metal5")]
        return [(box.width() / 2, box.height() / 2) for box in boxes]


def label(cell, layer, text, x, y):
    """Port text on the label datatype of a metal, at a point on a drawn shape of that metal."""
    index = cell.layout().layer(LAYERS[layer], LABEL_DATATYPE)
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def draw(layout, cell):
    check_table()
    pen = Pen(layout, cell)
    draw_array(pen)
    draw_top_plates(pen)
    draw_top_region(pen)
    for side in SIDES:
        draw_column(pen, side)
    draw_bottom_region(pen)
    check_keepout(pen)


# ARRAY

def reach(x, y, dx, dy, near, far, half):
    """Box from near to far along the direction (dx, dy) from (x, y), and half its width across it."""
    return x + dx * near - dy * half, y + dy * near - dx * half, x + dx * far + dy * half, y + dy * far + dx * half


def unit_at(row, column, net):
    unit = next(u for u in UNITS if (u.row, u.column) == (row, column))
    if unit.top != net:
        raise ValueError(f"cap_switches: the top plate at r{row}c{column} is {unit.top}, the wiring expects {net}")
    return unit


def cmim_params(unit):
    return {"w": unit.width * 1e-6, "l": unit.length * 1e-6}


def check_table():
    """The drawing's own limits on the placement table."""
    cells = {(unit.row, unit.column): unit for unit in UNITS}
    for unit in UNITS:
        where = unit.row, COLUMNS - 1 - unit.column
        other = cells.get(where)
        if other is None or other.kind != twin(unit.kind) or other[-2:] != unit[-2:]:
            refuse(f"{unit.name} has no mirror image {twin(unit.kind)} of its size at r{where[0]}c{where[1]}")

    # Interior dummies reach the ring through other dummies.
    dummies = {cell for cell, unit in cells.items() if unit.kind == "D"}
    reached = {(row, column) for row, column in dummies if row in (0, ROWS - 1) or column in (0, COLUMNS - 1)}
    frontier = list(reached)
    while frontier:
        row, column = frontier.pop()
        for cell in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
            if cell in dummies and cell not in reached:
                reached.add(cell)
                frontier.append(cell)
    if dummies - reached:
        refuse(f"the dummies at {sorted(dummies - reached)} touch no other dummy on the way to the ring")

    for unit in ACTIVE:
        if unit.top not in X_NETS and unit.column not in (HALF - 1, HALF):
            refuse(f"{unit.name} has its top plate on {unit.top}, which only the centre columns can take")


def bottom_tracks(taps):
    """Metal4 track x for each (column, net) that some bottom plate taps.

    The N half takes the offsets of the P half's mirror image, so each track has its twin.
    """
    order = list(Y_CORRIDOR)
    tracks = {}
    for column in {column for column, _, _ in taps}:
        left = column < HALF
        nets = sorted({net for c, _, net in taps if c == column},
                      key=lambda net: order.index(net if left else mirrored(net)))
        if len(nets) not in TRACK_OFFSETS:
            refuse(f"column {column} needs {len(nets)} bottom-plate tracks and takes at most {max(TRACK_OFFSETS)}")
        for net, offset in zip(nets, TRACK_OFFSETS[len(nets)]):
            tracks[column, net] = xc(column) + (offset if left else -offset)
    return tracks


def bottom_taps():
    """(column, row, net) of every active bottom plate, one line a unit."""
    taps = []
    for unit in UNITS:
        if unit.kind != "D":
            taps.append((unit.column, unit.row, unit.bottom))
    return taps


def draw_array(pen):
    for unit in UNITS:
        x = round((xc(unit.column) - unit.width / 2) / GRID) * GRID
        y = round((yr(unit.row) - unit.length / 2) / GRID) * GRID
        pen.place("cmim", cmim_params(unit), x, y)

    # BOTTOM PLATES
    # Each plate is tapped onto the Metal4 track of its net under its column. Every track that
    # passes a small unit or ends in it stays under that unit's Metal5, which shields it from the
    # X plate and its strap.
    taps = bottom_taps()
    tracks = bottom_tracks(taps)
    for column, row, net in taps:
        for step in range(-4, 5):
            pen.square("Via4", tracks[column, net], yr(row) + 0.8 * step, 0.19)
    for (column, net), x in tracks.items():
        rows = [row for c, row, n in taps if (c, n) == (column, net)]
        for unit in ACTIVE:
            (_, _), (m5_x, m5_y) = pen.plate(unit)
            if unit.column == column and unit.row >= min(rows) and abs(x - xc(column)) + 0.5 > m5_x - 0.25:
                refuse(f"the {net} track of column {column} leaves the Metal5 of {unit.name}")
            if (unit.column, unit.bottom) == (column, net) and m5_y < 0.8 * 4 + 0.4:
                refuse(f"{unit.name} is too short for its taps")
        pen.vline("Metal4", x, floor(net) - 0.3, yr(min(rows)) + 3.5, 1.0)
        pen.via(x, Y_CORRIDOR[net], "Metal3", "Metal4")

    # DUMMY RING
    # Metal5 fills the gaps between the dummies, so the X risers between them run over VSS.
    ring = {(unit.row, unit.column) for unit in UNITS if unit.kind == "D"}
    for row, column in ring:
        if (row, column + 1) in ring:
            pen.box("Metal5", xc(column) + M5_HALF, yr(row) - M5_HALF, xc(column + 1) - M5_HALF, yr(row) + M5_HALF)
        if (row + 1, column) in ring:
            pen.box("Metal5", xc(column) - M5_HALF, yr(row + 1) + M5_HALF, xc(column) + M5_HALF, yr(row) - M5_HALF)
        # Each dummy's top plate drops to its Metal5 through a tab, outward on the sides and
        # downward elsewhere, where the channels carry the X risers.
        dx, dy = (-1, 0) if column == 0 else (1, 0) if column == COLUMNS - 1 else (0, -1)
        x, y = xc(column), yr(row)
        pen.box("TopMetal1", *reach(x, y, dx, dy, TOP_HALF - 1.0, TOP_HALF + 2.43, 1.0))
        pen.box("Metal5", *reach(x, y, dx, dy, M5_HALF - 0.1, TOP_HALF + 2.11, 0.5))
        pen.square("TopVia1", x + dx * (TOP_HALF + 1.8), y + dy * (TOP_HALF + 1.8), 0.42)

    # Two straps tie the ring to the VSS plane above it.
    for x in (xc(0), xc(COLUMNS - 1)):
        pen.box("Metal5", x - 1.0, yr(0) + M5_HALF, x + 1.0, ARRAY_TOP - 1.2)


def channel_buses():
    """The X net of each channel of the P half, or None: the fewest buses that reach every X plate.

    Channel k lies between columns k and k + 1. The centre gap takes no X bus.
    """
    plates = [unit for unit in ACTIVE if unit.column < HALF and unit.top in X_NETS]
    best = None
    for choice in itertools.product((None,) + X_NETS, repeat=HALF - 1):
        if all(unit.top in choice[unit.column - 1:unit.column + 1] for unit in plates):
            count = sum(net is not None for net in choice)
            if best is None or count < best[0]:
                best = count, choice
    if best is None:
        refuse("the X plates of a half cannot all sit beside a channel of their own net")
    if X_NETS[1] not in best[1]:
        refuse(f"the P half has no channel of {X_NETS[1]} to end its lower X line")
    return best[1]


def bus_of(unit, buses):
    """The channel whose bus a P-half X plate joins, the left one if both carry its net."""
    return unit.column - 1 if buses[unit.column - 1] == unit.top else unit.column


def gap_tracks():
    """x of the centre-gap track of each net that the top plates beside the gap carry."""
    nets = {unit.top for unit in ACTIVE if unit.top not in X_NETS}
    own = [net for net in nets if net in INNER]
    if len(own) != 1 or nets != {own[0], mirrored(own[0])}:
        refuse(f"the centre gap carries one net a side, not {sorted(nets)}")
    return {own[0]: -GAP_TRACK_X, mirrored(own[0]): GAP_TRACK_X}


def gap_drops():
    """(unit, direction) of each centre-gap plate of the P half, +1 for a drop into the gap above.

    A plate drops away from the centre row if it can, and each gap between rows takes one drop.
    """
    taken, drops = set(), []
    for unit in sorted(ACTIVE, key=lambda unit: abs(unit.row - CENTRE_ROW), reverse=True):
        if unit.top in X_NETS or unit.column >= HALF:
            continue
        for direction in ((1, -1) if unit.row < CENTRE_ROW else (-1, 1)):
            gap = unit.row - 1 if direction > 0 else unit.row
            if gap not in taken:
                taken.add(gap)
                drops.append((unit, direction))
                break
        else:
            refuse(f"{unit.name} finds no free gap between rows for its drop")
    return drops


def draw_top_plates(pen):
    tm1 = "TopMetal1"

    # X BUSES IN THE CHANNELS
    # The P half is drawn and mirrored with the nets swapped. A plate joins the bus of its net
    # in the channel beside it, the left one if both carry it.
    buses = channel_buses()
    for sign in (-1, 1):
        for left, base in enumerate(buses):
            if base is None:
                continue
            channel_index = left if sign < 0 else COLUMNS - 2 - left
            net = base if sign < 0 else mirrored(base)
            x = channel(channel_index)
            plates = [unit for unit in ACTIVE
                      if unit.column < HALF and unit.top == base and bus_of(unit, buses) == left]
            joined = [unit_at(unit.row, unit.column if sign < 0 else COLUMNS - 1 - unit.column, net)
                      for unit in plates]
            for unit in joined:
                (top_x, _), _ = pen.plate(unit)
                plate = xc(unit.column) + (top_x - 1.0 if unit.column <= channel_index else 1.0 - top_x)
                pen.box(tm1, plate, yr(unit.row) - 2.0, x, yr(unit.row) + 2.0)
            bottom = min(yr(unit.row) for unit in joined) - 2.0
            if net == X_NETS[0 if sign < 0 else 1]:
                # The bus of the upper line hops the lower line and the shield in TopMetal2.
                pen.vline(tm1, x, bottom, Y_HOP + 0.95, 2.0)
                pen.vline("TopMetal2", x, Y_HOP - 0.95, Y_UPPER + 0.95, 2.0)
                pen.square("TopVia2", x, Y_HOP, 0.9)
                pen.square("TopVia2", x, Y_UPPER, 0.9)
            else:
                pen.vline(tm1, x, bottom, Y_LOWER + 1.0, 2.0)

    # X LINES ABOVE THE RING
    # Each half has its own X on the upper line and the other X on the lower line, with a VSS
    # shield between. Each X leaves its crossing wire down a TopMetal2 riser, and the two meet
    # only where the XN riser passes over the TopMetal1 jog of XP.
    drop = -(COLUMN_X + INNER[X_NETS[0]])
    lower_end = -channel(buses.index(X_NETS[1]))
    for sign in (-1, 1):
        pen.hline(tm1, Y_UPPER, sign * (drop + 0.82), sign * (X_CROSS - 1.0), 2.0)
        pen.hline(tm1, Y_LOWER, sign * (lower_end + 1.0 + (TRIM if sign > 0 else 0.0)), sign * (TWIST - 1.0), 2.0)
        pen.hline(tm1, Y_SHIELD, sign * (drop + 0.82), sign * SHIELD_END, 2.0)
        for x in (sign * 30.0, sign * 60.0):
            pen.via(x, Y_SHIELD, "Metal5", "TopMetal1")
    pen.vline("TopMetal2", X_CROSS, Y_SHIELD - 0.95, Y_UPPER + 0.95, 2.0)
    pen.hline(tm1, Y_SHIELD, -TWIST - 1.0, X_CROSS + 1.0, 2.0)
    pen.vline(tm1, -TWIST, Y_LOWER, Y_SHIELD, 2.0)
    pen.vline("TopMetal2", -X_CROSS, Y_LOWER - 0.95, Y_UPPER + 0.95, 2.0)
    pen.hline(tm1, Y_LOWER, -X_CROSS - 1.0, TWIST, 2.0)
    for x, y in ((X_CROSS, Y_UPPER), (X_CROSS, Y_SHIELD), (-X_CROSS, Y_UPPER), (-X_CROSS, Y_LOWER)):
        pen.square("TopVia2", x, y, 0.9)

    # CENTRE-GAP PLATES
    # Each plate beside the centre gap drops through a tab and a Metal5 island into a gap between
    # rows, to the Metal4 track of its net in the centre gap, which climbs to the Z buses. A drop
    # to the track across the axis crosses the other track in Metal3, the N half 0.6 um lower.
    tracks = gap_tracks()
    lows = {}
    for base, direction in gap_drops():
        for sign in (-1, 1):
            column = base.column if sign < 0 else COLUMNS - 1 - base.column
            net = base.top if sign < 0 else mirrored(base.top)
            unit = unit_at(base.row, column, net)
            (top_x, top_y), _ = pen.plate(unit)
            x = sign * DROP_X
            if not abs(xc(column)) - top_x + 1.0 <= DROP_X <= abs(xc(column)) + top_x - 1.0:
                refuse(f"the drop of {unit.name} misses its plate")
            y = yr(unit.row) + direction * PITCH / 2
            pen.box(tm1, x - 1.0, yr(unit.row) + direction * (top_y - 1.0), x + 1.0, y + direction * 0.63)
            if (tracks[net] > 0) != (x > 0):
                step = y - (0.6 if sign > 0 else 0.0)
                pen.via(x, y, "Metal3", "TopMetal1")
                pen.vline("Metal3", x, step - 0.15, y, 0.3)
                pen.hline("Metal3", step, x, tracks[net], 0.3)
                pen.via(tracks[net], step, "Metal3", "Metal4")
            else:
                step = y
                pen.via(x, y, "Metal4", "TopMetal1")
                pen.hline("Metal4", y, x, tracks[net], 0.6)
            lows[net] = min(lows.get(net, step), step)
    for net, x in tracks.items():
        pen.vline("Metal4", x, lows[net] - 0.3, Y_Z + 0.3, 0.6)


# TOP REGION

def draw_top_region(pen):
    # CROSSING WIRES AND THEIR BUSES
    ends = {"XN": Y_UPPER, "XP": Y_UPPER, "OUTP": Y_OUT - 0.5, "OUTN": Y_OUT - 0.5,
            "VSS": Y_VSS - 1.0, "VDD": Y_VDD - 1.0, **{net: y for net, y in Y_BUS.items()}}
    for net, x, layer, width in CROSSINGS:
        if layer == "TopMetal1" and net == "VSS":
            continue
        pen.vline(layer, x, ends[net], BOUNDARY_Y, width)
        sign = -1 if x < 0 else 1
        if net in Y_BUS:
            pen.via(x, Y_BUS[net], "Metal2", "Metal4")
            # A stub at the mirror image of the crossing passes the OUTN line as the crossing
            # passes the OUTP line.
            pen.vline(layer, -x, Y_BUS[net], Y_VSS - 1.25, width)
            pen.via(-x, Y_BUS[net], "Metal2", "Metal4")
        elif net in ("OUTP", "OUTN"):
            pen.hline("Metal3", Y_OUT, x, sign * -(COLUMN_X + OUTER["OUTP"] - 0.2), 1.0)
        elif net == "VDD":
            pen.hline("Metal2", Y_VDD, x, sign * -(COLUMN_X + VDD_RAIL[0] - 0.1), 2.0)
        elif net == "VSS":
            pen.hline("Metal2", Y_VSS, x, sign * -(COLUMN_X + VSS_RAIL[0] - 0.1), 2.0)
            pen.via(x, Y_VSS, "Metal2", "Metal5")

    for net, y in Y_BUS.items():
        x = -(COLUMN_X + OUTER[net])
        pen.hline("Metal4", y, -x - 0.3, x + 0.3, 1.0 if net == "vcm" else 0.6)
    for net, x in gap_tracks().items():
        sign = 1 if x > 0 else -1
        pen.hline("Metal4", Y_Z, x - sign * 0.3, -sign * (COLUMN_X + INNER[column_name(net)] - 0.2), 0.6)

    # VSS PLANE
    # Metal5 under the X lines shields them from every bus of this region.
    drop = COLUMN_X + INNER["XN"]
    plane = region(-PLANE_X, ARRAY_TOP - 1.32, PLANE_X, -KEEPOUT_METAL)
    for x in (drop, -drop):
        plane -= region(x - 0.91, Y_UPPER - 0.91, x + 0.91, Y_UPPER + 0.91)
    pen.cell.shapes(pen.layer("Metal5")).insert(plane)

    # X drops into the switch columns
    for x in (drop, -drop):
        pen.via(x, Y_UPPER, "Metal3", "TopMetal1")

    # TopMetal1 VSS shields beside the X crossings, on up to the input pair
    for net, x, layer, width in CROSSINGS:
        if layer == "TopMetal1" and net == "VSS":
            low = Y_UPPER - 1.0 if x == 0.0 else Y_UPPER + 2.7
            pen.vline(layer, x, low, BOUNDARY_Y, width)
            pen.via(x, low + 1.2 if x == 0.0 else low + 1.0, "Metal5", "TopMetal1")


# SWITCH COLUMNS

def draw_column(pen, side):
    def gx(local):
        return side.sign * (COLUMN_X + local)

    def name(net):
        return side.names.get(net, net)

    def hline(layer, y, local1, local2, width):
        pen.hline(layer, y, gx(local1), gx(local2), width)

    def vline(layer, local, y1, y2, width):
        pen.vline(layer, gx(local), y1, y2, width)

    def box(layer, local1, y1, local2, y2):
        pen.box(layer, gx(local1), y1, gx(local2), y2)

    points = defaultdict(list)
    for switch in side.switches:
        draw_switch(pen, side, gx, box, hline, switch, points)

    # TRACKS
    # Nets that share an x must not overlap in height.
    gap_nets = set(gap_tracks()) & set(INNER)
    sources = {"OUTP": Y_OUT, "INP": Y_EDGE, "XN": Y_UPPER, **dict.fromkeys(gap_nets, Y_Z), **Y_BUS, **Y_PORT}
    spans = defaultdict(list)
    for net, ys in points.items():
        local = OUTER.get(net, INNER.get(net))
        real = name(net)
        if real in Y_CORRIDOR:
            source = low = Y_CORRIDOR[real]
            if INNER.get(mirrored(net), local) < local:
                # The inner track of a pair passes the outer track's corridor in Metal4.
                step = max(Y_CORRIDOR[real], Y_CORRIDOR[mirrored(real)]) + 1.0
                vline("Metal4", local, floor(real) - 0.3, step + 0.3, 0.6)
                pen.via(gx(local), step, "Metal3", "Metal4")
                pen.via(gx(local), source, "Metal3", "Metal4")
                source = step
                low = min(ys + [step])
            else:
                low = min(ys + [floor(real)])
        else:
            source = sources[net]
            low = min(ys + [source])
        high = max(ys + [source])
        vline("Metal3", local, low - 0.2, high + 0.2, 0.4)
        spans[local].append((low - 0.2, high + 0.2, net))
        if net in Y_BUS or net in Y_PORT or net in gap_nets:
            pen.via(gx(local), source, "Metal3", "Metal4")
        if net == "INP":
            label(pen.cell, "Metal3", name(net), gx(local), Y_EDGE)
    for local, parts in spans.items():
        parts.sort()
        for (_, high, first), (low, _, second) in zip(parts, parts[1:]):
            if low - high < 0.3:
                raise ValueError(f"cap_switches: the {first} and {second} tracks meet at local x {local}")

    # SUPPLIES
    bottom = min(s.y0 for s in side.switches) - 1.5
    for local in SHIELDS:
        vline("Metal3", local, ARRAY_BOTTOM, Y_SHIELD_TIE + 0.3, 0.4)
        pen.via(gx(local), Y_SHIELD_TIE, "Metal2", "Metal3")
    hline("Metal2", Y_SHIELD_TIE, VSS_RAIL[0], SHIELDS[1] + 0.2, 0.4)
    pen.via(gx(0.5), Y_SHIELD_TIE, "Metal1", "Metal2")
    highest = max(s.y0 + max(s.wn, s.wp) for s in side.switches) + 3.5
    box("NWell", NWELL_BAND[0], bottom, NWELL_BAND[1], highest)
    box("ThickGateOx", OXIDE_BAND[0], bottom, OXIDE_BAND[1], highest)

    # TIE RING
    # Substrate ties around the column, closed in diffusion by active bridges at the corners.
    low, high = bottom - 2.0, highest + 1.0
    for local in RING:
        pen.place("ptap1", {"w": 1e-6, "l": (high - low - 2.0) * 1e-6}, gx(local), low + 1.5, side.sign < 0)
    for y in (low, high):
        pen.place("ptap1", {"w": (RING[1] + 1.0 - RING[0]) * 1e-6, "l": 1e-6}, gx(RING[0]), y, side.sign < 0)
    for local in RING:
        for y1, y2 in ((low + 1.0, low + 1.5), (high - 0.5, high)):
            box("Activ", local, y1, local + 1.0, y2)
            box("pSD", local - 0.03, y1 - 0.03, local + 1.03, y2 + 0.03)
    box("Metal1", VSS_RAIL[0], low, VSS_RAIL[1], Y_VSS + 0.3)
    pen.via(gx(0.5), Y_VSS, "Metal1", "Metal2")

    # VDD RAIL
    # The rail changes to Metal2 where it passes the ring's edges.
    box("Metal1", VDD_RAIL[0], Y_VDD_LOW - 0.4, VDD_RAIL[1], low - 0.2)
    box("Metal1", VDD_RAIL[0], low + 1.5, VDD_RAIL[1], high - 0.5)
    box("Metal1", VDD_RAIL[0], high + 1.2, VDD_RAIL[1], Y_VDD + 0.3)
    for y1, y2 in ((low - 0.5, low + 1.8), (high - 0.8, high + 1.5)):
        vline("Metal2", 12.0, y1 - 0.2, y2 + 0.2, 0.4)
        pen.via(gx(12.0), y1, "Metal1", "Metal2")
        pen.via(gx(12.0), y2, "Metal1", "Metal2")
    pen.via(gx(12.0), Y_VDD, "Metal1", "Metal2")
    pen.via(gx(12.0), Y_VDD_LOW, "Metal1", "Metal2")


def draw_switch(pen, side, gx, box, hline, switch, points):
    """One sw_tg: main pair and half-size dummies, A to the outside of the row, B to the array side."""
    y0, height = switch.y0, max(switch.wn, switch.wp)
    y_a, y_en, y_enb = y0 + height + 1.0, y0 + height + 1.7, y0 + height + 2.4
    devices = [(N_MAIN, "nmosHV", switch.wn, 0.45, y_en), (N_DUMMY, "nmosHV", switch.wn / 2, 0.45, y_enb),
               (P_DUMMY, "pmosHV", switch.wp / 2, 0.40, y_en), (P_MAIN, "pmosHV", switch.wp, 0.40, y_enb)]
    for left, pcell, width, length, y_gate in devices:
        right = left + 0.68 + length
        pen.place(pcell, {"w": width * 1e-6, "l": length * 1e-6, "ng": 1}, gx(left), y0, side.sign < 0)

        # Gate contact above the tallest device of the row
        gate = left + 0.34 + length / 2
        box("GatPoly", left + 0.34, y0 + width, left + 0.34 + length, y0 + height + 0.53)
        box("Cont", gate - 0.08, y0 + height + 0.30, gate + 0.08, y0 + height + 0.46)
        box("Metal1", gate - 0.08, y0 + height + 0.25, gate + 0.08, y_gate + 0.145)
        box("Metal1", gate - 0.13, y_gate - 0.145, gate + 0.13, y_gate + 0.145)
        pen.square("Via1", gx(gate), y_gate, 0.19)

        # Side B strips reach down to the B bar
        strips = [(left + 0.07, left + 0.23), (right - 0.23, right - 0.07)]
        for strip in (strips if left in (N_DUMMY, P_DUMMY) else strips[1:] if left == N_MAIN else strips[:1]):
            box("Metal1", strip[0], y0 - 0.75, strip[1], y0)
    box("Metal1", N_MAIN + 0.90, y0 - 0.75, P_MAIN + 0.23, y0 - 0.45)
    pen.square("Via1", gx(P_MAIN - 0.46), y0 - 0.6, 0.19)

    # Side A strips climb to the A bar
    for strip, pad, via in (((N_MAIN + 0.07, N_MAIN + 0.23), (1.99, 2.25), 2.12),
                            ((P_MAIN + 0.85, P_MAIN + 1.01), (9.85, 10.11), 9.98)):
        box("Metal1", strip[0], y0, strip[1], y_a + 0.145)
        box("Metal1", pad[0], y_a - 0.145, pad[1], y_a + 0.145)
        pen.square("Via1", gx(via), y_a, 0.19)

    # TAPS
    y_tap = y0 + height / 2 - 0.5
    pen.place("ntap1", {"w": 1e-6, "l": 1e-6}, gx(11.5), y_tap, side.sign < 0)

    # LINES TO THE TRACKS
    tracks = {**OUTER, **INNER}
    lines = [(switch.a, y_a, 1.9, 10.2), (switch.b, y0 - 0.6, 8.35, 8.35),
             (switch.en, y_en, 2.4, 7.74), (switch.enb, y_enb, 4.4, 9.74)]
    for net, y, low, high in lines:
        local = tracks[net]
        hline("Metal2", y, min(low, local - 0.2), max(high, local + 0.2), 0.3)
        pen.square("Via2", gx(local), y, 0.19)
        points[net].append(y)


# BOTTOM REGION

def draw_bottom_region(pen):
    # CORRIDOR BUSES
    # Each runs from the bottom-plate tracks to the column tracks of its net.
    ends = defaultdict(list)
    for side in SIDES:
        for net, local in INNER.items():
            real = side.names.get(net, net)
            if real in Y_CORRIDOR and any(net in (s.a, s.b) for s in side.switches):
                ends[real].append(side.sign * (COLUMN_X + local))
    for (column, net), x in bottom_tracks(bottom_taps()).items():
        ends[net].append(x)
    for net, xs in ends.items():
        if len(xs) < 2:
            refuse(f"the {net} corridor has nothing to join")
        pen.hline("Metal3", Y_CORRIDOR[net], min(xs) - 0.5, max(xs) + 0.5, 0.6)

    # CORRIDOR SHIELDS
    # VSS lines in Metal3 under a Metal5 plane, tied at the channel centres, where no track runs.
    for y in Y_CORRIDOR_SHIELDS:
        pen.hline("Metal3", y, -CORRIDOR_SHIELD_X, CORRIDOR_SHIELD_X, 0.4)
        for column in range(COLUMNS - 1):
            pen.via(channel(column), y, "Metal3", "Metal5")
    pen.box("Metal5", -PLANE_X, yr(ROWS - 1) - M5_HALF, PLANE_X, min(Y_CORRIDOR_SHIELDS) - 0.5)

    # PORT BUSES
    for net, y in Y_PORT.items():
        x = -(COLUMN_X + OUTER[net])
        pen.hline("Metal4", y, -x - 0.3, x + 0.3, 0.6)
        label(pen.cell, "Metal4", net, 0.0, y)
    pen.hline("Metal2", Y_VDD_LOW, COLUMN_X + 12.0, -(COLUMN_X + 12.0), 0.8)


def region(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(0.001))


def check_keepout(pen):
    """Only the crossing wires come near the boundary, and nothing passes it."""
    for layer, margin in [(m, KEEPOUT_METAL) for m in METALS] + [(d, KEEPOUT_DEVICE) for d in DEVICE_LAYERS]:
        crossings = db.Region()
        for _, x, wire_layer, width in CROSSINGS:
            if wire_layer == layer:
                crossings += region(x - width / 2, BOUNDARY_Y - margin, x + width / 2, BOUNDARY_Y)
        shapes = db.Region(pen.cell.begin_shapes_rec(pen.layer(layer)))
        near = shapes & region(-1e4, BOUNDARY_Y - margin + 0.001, 1e4, BOUNDARY_Y)
        above = shapes & region(-1e4, BOUNDARY_Y + 0.001, 1e4, 1e4)
        if not (near - crossings).is_empty() or not above.is_empty():
            raise ValueError(f"cap_switches: {layer} comes within {margin} um of the boundary")
