import klayout.db as db

from floorplan import BOUNDARY_Y, CROSSINGS

LIBRARY = "SG13_dev"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
PSD = (14, 0)
METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
LABEL_DATATYPE = 25

# Gate bars sit 0.18 um out from the active, which is where the PCell's poly ends.
BAR_START = 0.18
BAR_HEIGHT = 0.36
TRACK_OFFSET = 1.2
TRACK_PITCH = 0.7
ROW_GAP = 2 * TRACK_OFFSET

# Trunks on Metal3, one x a net and side
TRUNKS = {
    "tail": [(-15.5, 1.0), (15.5, 1.0)],
    "foldp": [(-17.5, 1.0)],
    "foldn": [(17.5, 1.0)],
    "OUTP": [(-20.0, 1.0)],
    "OUTN": [(20.0, 1.0)],
    "srcp": [(-23.0, 1.0)],
    "srcn": [(23.0, 1.0)],
    "CMC": [(0.0, 1.0)],
    "vbp": [(40.0, 0.6)],
    "vbpc": [(42.0, 0.6)],
    "vbnc": [(44.0, 0.6)],
    "vbn": [(46.0, 0.6)],
    "vbcm": [(48.0, 0.6)],
    "VSS": [(-60.0, 4.0), (60.0, 4.0)],
    "VDD": [(-70.0, 4.0), (70.0, 4.0)],
}
TOP_LABELS = ["vbp", "vbpc", "vbnc", "vbn", "vbcm"]
PARTNERS = {"foldp": "foldn", "foldn": "foldp", "srcp": "srcn", "srcn": "srcp", "OUTP": "OUTN", "OUTN": "OUTP"}


def snap(value, grid):
    return round(value / grid) * grid


class Half:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.pcells = {}
        self.buses = []
        self.trunk_spans = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value, 0.005) for value in (x1, y1, x2, y2))
        self.cell.shapes(self.layer(spec)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def metal(self, name, x1, y1, x2, y2):
        self.rect((METAL[name], 0), x1, y1, x2, y2)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, LIBRARY, params)
        return self.pcells[key]

    def place(self, pcell, x, y, flip=False):
        if flip:
            width = pcell.dbbox_per_layer(self.layer(ACTIV)).right
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + width, y))
        else:
            trans = db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return trans

    def via(self, x, y, bottom, top, columns=1, rows=1):
        x, y = snap(x, 0.01), snap(y, 0.01)
        stack = self.pcell("via_stack", b_layer=bottom, t_layer=top,
                           vn_columns=columns, vn_rows=rows)
        self.place(stack, x, y)

        # Intermediate pads of a stack are below the minimum metal area.
        names = list(METAL)
        for name in names[names.index(bottom) + 1 if bottom in names else 1:names.index(top)]:
            if name in ("Metal2", "Metal3", "Metal4"):
                self.metal(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def bus(self, net, y, width, xs, trunk=True):
        self.buses.append((net, y, width, list(xs), trunk))

    # DEVICES

    def device(self, kind, w, l, ng, x, y, flip=False):
        """Places one MOS PCell and returns its strips, gate fingers and active box."""
        pcell = self.pcell(kind, w=w * 1e-6, l=l * 1e-6, ng=ng)
        trans = self.place(pcell, x, y, flip)
        strips = sorted((s.dbbox() for s in pcell.shapes(self.layer((8, 0))).each()),
                        key=lambda box: box.left)
        fingers = sorted((s.dbbox() for s in pcell.shapes(self.layer(GATPOLY)).each()),
                         key=lambda box: box.left)
        active = pcell.dbbox_per_layer(self.layer(ACTIV)).transformed(trans)
        return {
            "strips": [box.transformed(trans) for box in strips],
            "fingers": [box.transformed(trans) for box in fingers],
            "active": active,
        }

    def gate_bar(self, fingers, edge, side):
        """Joins the fingers with a poly bar beyond the active and returns the contact points."""
        y1 = edge + side * BAR_START
        y2 = edge + side * (BAR_START + BAR_HEIGHT)
        self.rect(GATPOLY, min(f.left for f in fingers), y1, max(f.right for f in fingers), y2)
        y = edge + side * (BAR_START + BAR_HEIGHT / 2)
        points = []
        for finger in fingers:
            x = finger.center().x
            self.via(x, y, "GatPoly", "Metal1")
            points.append((x, y))
        return points

    def gate_to_track(self, points, y_track):
        for x, y in points:
            self.metal("Metal1", x - 0.13, y, x + 0.13, y_track)
            self.via(x, y_track, "Metal1", "Metal2")
        return [x for x, _ in points]

    def tie_gate_to_strip(self, device, points, edge, side):
        """Shorts a dummy's gate to its first strip."""
        strip = device["strips"][0]
        x_gate = points[-1][0]
        self.metal("Metal1", strip.left, edge - side * 0.3, x_gate + 0.13,
                   edge + side * (BAR_START + BAR_HEIGHT / 2 + 0.08))

    def row(self, kind, l, w, ng, y0, pattern, nets, buses, gap=0.8, x_center=0.0):
        """Draws a row of instances centred on x_center.

        pattern holds one key an instance into nets, which maps it to (gate, source, drain,
        gate side), with side +1 for a bar above the row, -1 below and 0 for a dummy. A dummy
        is one finger of the unit. buses lists the nets whose Metal2 buses run over the
        active, from the bottom up.
        """
        def size(key):
            return (w / ng, 1) if nets[key][3] == 0 else (w, ng)

        def extent(key):
            pcell = self.pcell(kind, w=size(key)[0] * 1e-6, l=l * 1e-6, ng=size(key)[1])
            return pcell.dbbox_per_layer(self.layer(ACTIV)).right

        total = sum(extent(key) for key in pattern) + (len(pattern) - 1) * gap
        x = x_center - total / 2
        height = w / ng
        strips = {}
        gates = {}
        for key in pattern:
            gate, source, drain, side = nets[key]
            width = extent(key)
            finger_width, fingers = size(key)
            device = self.device(kind, finger_width, l, fingers, x, y0)
            for index, strip in enumerate(device["strips"]):
                net = source if index % 2 == 0 else drain
                strips.setdefault(net, []).append(strip.center().x)
            edge = y0 + height if side >= 0 else y0
            points = self.gate_bar(device["fingers"], edge, side if side else 1)
            if side == 0:
                self.tie_gate_to_strip(device, points, edge, 1)
            else:
                gates.setdefault((gate, side), []).extend(points)
            x += width + gap

        self.rect(THICK_OXIDE, x_center - total / 2 - 0.7, y0 - 0.7,
                  x_center + total / 2 + 0.7, y0 + height + 0.7)

        band = height / len(buses)
        bus_width = snap(min(band - 0.5, 3.0), 0.02)
        rows = max(1, int((bus_width - 0.1 + 0.22) / 0.41))
        # Each bus also spans the mirror image of its partner's bus. A net whose units sit at the
        # ends of a common-centroid row then has no longer bus than its partner.
        for index, net in enumerate(buses):
            y = snap(y0 + band * (index + 0.5), 0.01)
            for xs in strips.get(net, []):
                self.via(xs, y, "Metal1", "Metal2", rows=rows)
            partner = strips.get(PARTNERS.get(net, net), [])
            self.bus(net, y, bus_width, strips[net] + [2 * x_center - x for x in partner])

        for (gate, side), points in gates.items():
            edge = y0 + height if side > 0 else y0
            y_track = edge + side * TRACK_OFFSET
            xs = self.gate_to_track(points, y_track)
            self.bus(gate, y_track, 0.4, xs)

    # TIES

    def tap_strip(self, kind, net, x1, x2, y, trunk=True):
        """A horizontal tie of 1 um with a Metal2 bus over it."""
        self.place(self.pcell(kind, w=(x2 - x1) * 1e-6, l=1e-6), x1, y)
        xs = []
        x = x1 + 0.6
        while x < x2 - 0.5:
            self.via(x, y + 0.5, "Metal1", "Metal2", rows=2)
            xs.append(x)
            x += 2.0
        self.bus(net, y + 0.5, 0.6, xs, trunk)

    def tap_column(self, x, y1, y2):
        self.place(self.pcell("ptap1", w=1e-6, l=(y2 - y1) * 1e-6), x, y1)

    # WIRING

    def finish(self, y_top):
        for net, y, width, xs, trunk in self.buses:
            points = list(xs)
            trunks = TRUNKS.get(net, []) if trunk else []
            points += [x for x, _ in trunks]
            pad = 0.35 if trunks else 0.15
            self.metal("Metal2", min(points) - pad, y - width / 2, max(points) + pad, y + width / 2)
            for x, trunk_width in trunks:
                # Large via arrays take the wider array spacing of 0.29 um.
                columns = max(1, int((trunk_width - 0.1 + 0.29) / 0.48))
                rows = max(1, int((width - 0.1 + 0.29) / 0.48))
                self.via(x, y, "Metal2", "Metal3", columns=columns, rows=rows)
                span = self.trunk_spans.setdefault((net, x), [y, y])
                span[0] = min(span[0], y - width / 2)
                span[1] = max(span[1], y + width / 2)

        for net in TOP_LABELS + ["VSS", "VDD"]:
            for x, _ in TRUNKS[net]:
                self.trunk_spans[(net, x)][1] = y_top
        for net in ["VSS", "VDD"]:
            for x, _ in TRUNKS[net]:
                self.trunk_spans[(net, x)][0] = 1.5

        for (net, x), (y1, y2) in self.trunk_spans.items():
            width = dict(TRUNKS[net])[x]
            self.metal("Metal3", x - width / 2, y1, x + width / 2, y2)

        for net in TOP_LABELS:
            x = TRUNKS[net][0][0]
            text = db.DText(net, db.DTrans(db.DVector(x, y_top - 0.5)))
            self.cell.shapes(self.layout.layer(METAL["Metal3"], LABEL_DATATYPE)).insert(text)

    def extend_trunk(self, net, x, y1, y2):
        span = self.trunk_spans.setdefault((net, x), [y1, y2])
        span[0] = min(span[0], y1)
        span[1] = max(span[1], y2)


def crossings():
    table = {}
    for net, x, layer, width in CROSSINGS:
        table.setdefault(net, []).append((x, layer, width))
    return table


def draw(layout, cell):
    half = Half(layout, cell)
    cross = crossings()
    y = BOUNDARY_Y

    # CROSSING WIRES
    # The Metal2 supplies change to Metal3 rails just above the keep-out, so the Metal2 buses of
    # the rows can pass under the VSS rail to reach VDD.
    for net in ["VSS", "VDD"]:
        for x, layer, width in cross[net]:
            if layer == "TopMetal1":
                continue
            half.metal(layer, x - width / 2, y, x + width / 2, y + 4.3)
            half.via(x, y + 2.5, "Metal2", "Metal3", columns=8, rows=4)
    phase_lines = {}
    for net in ["vcm", "p1", "p1b", "p2", "p2b"]:
        x, layer, width = cross[net][0]
        half.metal(layer, x - width / 2, y, x + width / 2, y + 2.4)
        half.via(x, y + 2.1, "Metal2", "Metal4")
        phase_lines[net] = x
    for net in ["OUTP", "OUTN"]:
        x, layer, width = cross[net][0]
        half.extend_trunk(net, x, y, y + 4.0)

    # RING, BOTTOM EDGE
    ring_x = 38.0
    half.tap_strip("ptap1", "VSS", -ring_x, ring_x, 3.5)

    # INPUT PAIR
    # Two rows, ABBA BAAB over its P/N swap, in a well of its own tied to the tail. The end
    # dummies have gate, source and drain on the tail and are dropped by LVS. XN gates meet below
    # each row and XP gates above it, which gives each X one outer and one middle track, each
    # beside the drain bus of its own side.
    well_y1 = 5.5
    half.tap_strip("ntap1", "tail", -14.2, 14.2, 6.0)
    pair = {
        "A": ("XN", "tail", "foldp", -1),
        "B": ("XP", "tail", "foldn", 1),
        "D": ("tail", "tail", "tail", 0),
    }
    y_row1 = 9.5
    half.row("pmosHV", 0.5, 20.0, 2, y_row1, "DABBABAABD", pair, ["foldp", "tail", "foldn"])
    y_row2 = y_row1 + 10.0 + ROW_GAP + 0.8
    half.row("pmosHV", 0.5, 20.0, 2, y_row2, "DBAABABBAD", pair, ["foldp", "tail", "foldn"])
    y_tap = y_row2 + 10.0 + TRACK_OFFSET + 1.2
    half.tap_strip("ntap1", "tail", -14.2, 14.2, y_tap)
    half.rect(NWELL, -14.6, well_y1, 14.6, y_tap + 1.24)

    # XP and XN come up in TopMetal1 beside the pair and stop at its gate tracks. Both risers
    # reach the top track and pass over the same buses.
    top = y_row2 + 10.0 + TRACK_OFFSET
    stops = {"XN": [y_row1 - TRACK_OFFSET, y_row2 - TRACK_OFFSET],
             "XP": [y_row1 + 10.0 + TRACK_OFFSET, top]}
    for net in ("XN", "XP"):
        x, layer, width = cross[net][0]
        half.metal(layer, x - width / 2, y, x + width / 2, top + 0.82)
        for stop in stops[net]:
            half.via(x, stop, "Metal2", "TopMetal1", columns=2, rows=1)
            half.bus(net, stop, 0.4, [x], trunk=False)
    for x, layer, width in cross["VSS"]:
        if layer == "TopMetal1":
            half.metal(layer, x - width / 2, y, x + width / 2, top + 0.82)

    # TAIL, PMOS SOURCES AND CASCODES
    # One well on VDD. The 30 um rows take a tie above and below for LU.a.
    well_y1 = y_tap + 3.5
    half.tap_strip("ntap1", "VDD", -26.0, 26.0, well_y1 + 0.5)
    y_tail = well_y1 + 3.0
    half.row("pmosHV", 6.0, 240.0, 8, y_tail, "T", {"T": ("vbp", "VDD", "tail", 1)},
             ["VDD", "tail"])
    y_tap = y_tail + 30.0 + TRACK_OFFSET + 1.0
    half.tap_strip("ntap1", "VDD", -26.0, 26.0, y_tap)
    y_src = y_tap + 1.0 + TRACK_OFFSET + 1.0
    half.row("pmosHV", 6.0, 30.0, 1, y_src, "DABBAD",
             {"A": ("vbp", "VDD", "srcp", -1), "B": ("vbp", "VDD", "srcn", -1),
              "D": ("VDD", "VDD", "VDD", 0)},
             ["srcp", "VDD", "srcn"])
    y_tap = y_src + 30.0 + 1.0
    half.tap_strip("ntap1", "VDD", -26.0, 26.0, y_tap)
    y_casc = y_tap + 1.0 + TRACK_OFFSET + 1.0
    half.row("pmosHV", 1.0, 20.0, 2, y_casc, "EABBAABBAF",
             {"A": ("vbpc", "srcp", "OUTP", -1), "B": ("vbpc", "srcn", "OUTN", -1),
              "E": ("srcp", "srcp", "srcp", 0), "F": ("srcn", "srcn", "srcn", 0)},
             ["srcp", "OUTP", "OUTN", "srcn"])
    well_y2 = y_casc + 10.0 + 1.0
    half.rect(NWELL, -26.5, well_y1, 26.5, well_y2)

    # NMOS CASCODES AND SINKS
    # Every row holds one unit of each sink half, and the two vbn halves share their centroid,
    # as do the two CMC halves. The middle row is turned over to share a CMC track with the row
    # below and a vbn track with the row above.
    y_tap = well_y2 + 2.0
    half.tap_strip("ptap1", "VSS", -ring_x + 1.5, ring_x - 1.5, y_tap)
    y_ncasc = y_tap + 1.0 + TRACK_OFFSET + 1.0
    half.row("nmosHV", 2.0, 20.0, 2, y_ncasc, "EABBAABBAF",
             {"A": ("vbnc", "foldp", "OUTP", -1), "B": ("vbnc", "foldn", "OUTN", -1),
              "E": ("foldp", "foldp", "foldp", 0), "F": ("foldn", "foldn", "foldn", 0)},
             ["foldp", "OUTP", "OUTN", "foldn"])
    sinks = {
        "P": ("vbn", "VSS", "foldp", -1),
        "N": ("vbn", "VSS", "foldn", -1),
        "p": ("CMC", "VSS", "foldp", 1),
        "n": ("CMC", "VSS", "foldn", 1),
        "Q": ("vbn", "VSS", "foldp", 1),
        "M": ("vbn", "VSS", "foldn", 1),
        "q": ("CMC", "VSS", "foldp", -1),
        "m": ("CMC", "VSS", "foldn", -1),
        "D": ("VSS", "VSS", "VSS", 0),
    }
    y_sink = y_ncasc + 10.0 + ROW_GAP
    for pattern, buses in (("DPNpnD", ["foldp", "VSS", "foldn"]), ("DmQMqD", ["foldn", "VSS", "foldp"]),
                           ("DpNnPD", ["foldp", "VSS", "foldn"])):
        half.row("nmosHV", 6.0, 6.0, 2, y_sink, pattern, sinks, buses)
        y_sink += 3.0 + ROW_GAP
    y_sink -= 3.0 + ROW_GAP

    # RING, TOP EDGE AND SIDES
    ring_top = y_sink + 3.0 + 2.0
    half.tap_strip("ptap1", "VSS", -ring_x, ring_x, ring_top)
    # Active bridges close the ring in diffusion at its corners.
    for x in [-ring_x, ring_x - 1.0]:
        half.tap_column(x, 5.0, ring_top - 0.5)
        for y1, y2 in ((4.5, 5.0), (ring_top - 0.5, ring_top)):
            half.rect(ACTIV, x, y1, x + 1.0, y2)
            half.rect(PSD, x - 0.03, y1 - 0.03, x + 1.03, y2 + 0.03)
        half.metal("Metal1", x + 0.08, 3.6, x + 0.92, ring_top + 0.9)

    # CMFB SWITCHES
    # Eight sw_tg, mirrored, S1 and S2 at the ends and S4 beside the CMC trunk. NMOS gates run
    # to four phase tracks below, PMOS gates to four above, and sources and drains meet on six
    # tracks between the two rows.
    y_n = ring_top + 1.0 + TRACK_OFFSET + 3 * TRACK_PITCH + 1.2
    n_tracks = {net: y_n - TRACK_OFFSET - k * TRACK_PITCH
                for k, net in enumerate(["p1", "p2", "p1b", "p2b"])}
    middle = ["bot", "top", "vcm", "vbcm", "out", "CMC"]
    m_tracks = {name: y_n + 1.4 + 0.8 * k for k, name in enumerate(middle)}
    y_p = m_tracks["CMC"] + 1.6
    p_tracks = {net: y_p + 1.2 + TRACK_OFFSET + k * TRACK_PITCH
                for k, net in enumerate(["p1b", "p2b", "p1", "p2"])}
    switches = [
        ("vcm", "top", "p1", "p1b"),
        ("vbcm", "bot", "p1", "p1b"),
        ("out", "top", "p2", "p2b"),
        ("CMC", "bot", "p2", "p2b"),
    ]
    side_nets = {
        -1: {"out": "OUTP", "top": "csp_top", "bot": "csp_bot"},
        1: {"out": "OUTN", "top": "csn_top", "bot": "csn_bot"},
    }
    track_xs = {}
    gate_xs = {}
    for side in [-1, 1]:
        for k, (a, b, en, enb) in enumerate(switches):
            right = 0.7 + 2.86 + 4.2 * (3 - k)
            x = -right if side < 0 else right - 2.86
            flip = side > 0
            xd = x + 1.73 if not flip else x
            xm = x if not flip else x + 1.73
            mn = half.device("nmosHV", 0.6, 0.45, 1, xm, y_n, flip)
            dn = half.device("nmosHV", 0.3, 0.45, 1, xd, y_n, flip)
            mp = half.device("pmosHV", 1.2, 0.4, 1, xm, y_p, flip)
            dp = half.device("pmosHV", 0.6, 0.4, 1, xd, y_p, flip)
            net_a = side_nets[side].get(a, a)
            net_b = side_nets[side][b]
            for device, nets, up in [(mn, (a, b), True), (dn, (b, b), True),
                                     (mp, (a, b), False), (dp, (b, b), False)]:
                for index, strip in enumerate(device["strips"]):
                    name = nets[index % 2]
                    y_track = m_tracks[name]
                    edge = device["active"].top if up else device["active"].bottom
                    half.metal("Metal1", strip.left, edge, strip.right, y_track)
                    net = net_a if name == a else net_b
                    xs = track_xs.setdefault((name, net), [])
                    # An NMOS and a PMOS strip of one net overlap here and share one via.
                    if all(abs(strip.center().x - other) > 0.45 for other in xs):
                        half.via(strip.center().x, y_track, "Metal1", "Metal2")
                        xs.append(strip.center().x)
            for device, gate in [(mn, en), (dn, enb)]:
                points = half.gate_bar(device["fingers"], y_n, -1)
                gate_xs.setdefault(("n", gate), []).extend(
                    half.gate_to_track(points, n_tracks[gate]))
            for device, gate in [(mp, enb), (dp, en)]:
                edge = device["active"].top
                points = half.gate_bar(device["fingers"], edge, 1)
                gate_xs.setdefault(("p", gate), []).extend(
                    half.gate_to_track(points, p_tracks[gate]))

    half.rect(THICK_OXIDE, -17.0, y_n - 0.7, 17.0, y_n + 1.3)
    half.rect(THICK_OXIDE, -17.0, y_p - 0.7, 17.0, y_p + 1.9)
    half.rect((14, 0), -16.4, y_p - 0.4, 16.4, y_p + 1.6)

    # Each phase track crosses the OUTP trunk on its way to the phase lines, so it runs on past
    # the OUTN trunk too and the two outputs take the same kick.
    x_mirror = cross["OUTN"][0][0] + 0.6
    for (row, gate), xs in gate_xs.items():
        tracks = n_tracks if row == "n" else p_tracks
        x_line = phase_lines[gate]
        half.via(x_line, tracks[gate], "Metal2", "Metal4")
        half.bus(gate, tracks[gate], 0.3, xs + [x_line, x_mirror], trunk=False)
    for gate, x_line in phase_lines.items():
        if gate == "vcm":
            continue
        half.metal("Metal4", x_line - 0.3, y + 1.9, x_line + 0.3, p_tracks[gate] + 0.2)

    x_vcm = phase_lines["vcm"]
    half.via(x_vcm, m_tracks["vcm"], "Metal2", "Metal4")
    half.metal("Metal4", x_vcm - 0.5, y + 1.9, x_vcm + 0.5, m_tracks["vcm"] + 0.2)

    # CMFB CAPACITORS
    # Top plates on TopMetal1 and bottom plates on Metal5 leave each plate as a tab to the south
    # and drop to the switch tracks in one via stack.
    y_cap = p_tracks["p2"] + 0.2 + 4.5
    cap_tabs = []
    for side in [-1, 1]:
        nets = side_nets[side]
        for size, x_center, top, bottom in [
            (11.5, 23.25, (nets["out"], 20.0), ("CMC", 26.0)),
            (8.1, 9.95, (nets["top"], 12.0), (nets["bot"], 8.0)),
        ]:
            x1 = side * x_center - size / 2
            half.place(half.pcell("cmim", w=size * 1e-6, l=size * 1e-6), x1, y_cap)
            cap_tabs.append((top[0], side * top[1], "TopMetal1"))
            cap_tabs.append((bottom[0], side * bottom[1], "Metal5"))
    y_tab = y_cap - 2.2
    for net, x, layer in cap_tabs:
        if net in ("OUTP", "OUTN"):
            half.metal(layer, x - 0.82, y_tab - 0.82, x + 0.82, y_cap + 1.0)
            half.via(x, y_tab, "Metal3", "TopMetal1", columns=2, rows=2)
            half.extend_trunk(net, x, y, y_tab + 0.4)
            continue
        name = {"CMC": "CMC"}.get(net, "top" if net.endswith("top") else "bot")
        y_track = m_tracks[name]
        if layer == "TopMetal1":
            half.metal(layer, x - 0.82, y_track - 0.82, x + 0.82, y_cap + 1.0)
        else:
            half.metal(layer, x - 0.5, y_track, x + 0.5, y_cap)
        half.via(x, y_track, "Metal2", layer, columns=1 if layer == "Metal5" else 2)
        track_xs.setdefault((name, net), []).append(x)

    # The vcm and vbcm buses run on to the mirror image of their far end and cross both output
    # trunks.
    for (name, net), xs in track_xs.items():
        trunk = net in ("OUTP", "OUTN", "CMC", "vbcm")
        if net == "vcm":
            xs = xs + [x_vcm, -x_vcm]
        elif net == "vbcm":
            xs = xs + [-TRUNKS["vbcm"][0][0]]
        half.bus(net, m_tracks[name], 0.4, xs, trunk)

    # SWITCH TIES
    half.tap_strip("ntap1", "VDD", -20.0, 20.0, p_tracks["p2"] + 1.0)
    half.rect(NWELL, -20.5, y_p - 0.9, 20.5, p_tracks["p2"] + 2.24)

    y_top = y_cap + 11.5 + 2.0
    half.finish(y_top)
    return db.DBox(-72.0, BOUNDARY_Y, 72.0, y_top)
