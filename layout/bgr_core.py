"""Draws bgr_core from the kit's PCells into build/gds/bgr_core.gds (and doc/bgr_core.png with --png)."""

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0),
}
LABEL = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
METALS = ["m1", "m2", "m3", "m4"]
VIA, PAD = 0.19, 0.39

# npn array: Q1 32, Q2 4, Q3 2 and two dummies inside a ring of dummies, row 0 at the bottom
NPN_GRID = [
    "DDDDDDDDDD",
    "D11111111D",
    "D11211121D",
    "DD113311DD",
    "D12111211D",
    "D11111111D",
    "DDDDDDDDDD",
]
NPN = {"1": ("C1", "E1"), "2": ("C2", "X"), "3": ("C3", "X")}
NPN_PITCH_X, NPN_RING = 5.8, (-3.13, 3.58)  # neighbours share the PCell's substrate ring
CHANNEL = 6.0  # between the rings of two rows: three collector lanes and three emitter and base lanes
COLLECTOR_LANES = ["C1", "C2", "C3"]
EMITTER_LANES = ["VB", "X", "E1"]

# rppd chain from E1 to VSS: units between each node and the next
CHAIN = ["E1", "R_1", "R_2", "R_3", "R_4", "R_5", "X"] + [f"P_{n}" for n in range(1, 13)] + ["PQ"]
CHAIN += [f"L{n}" for n in range(11)] + ["VSS"]
UNITS = [1] * 19 + [4] + [2] * 7 + [4, 8, 16, 32]
RPPD_PITCH = 2.3  # bodies 0.3 um apart, where the implants merge

# mirror rows, common centroid about the middle finger; D is a dummy
MIRROR = "D221412111142222124211D"
MIRROR_NETS = {"1": ("M1", "PG"), "2": ("M2", "N2"), "4": ("M4", "VCASN")}
PMOS_PITCH = 7.04  # the implants of neighbouring fingers just touch

# NMOS cascodes: (source, drain, width)
CASCODES = {"1": ("C1", "PC", 6), "2": ("C2", "N2", 6), "3": ("C3", "IPTAT", 6), "B": ("VBG", "VCASN", 4)}
CASCODE_ROW = "D123B21D"
NMOS_PITCH = 4.0
NMOS_LANES = ["C1", "C2", "C3", "PC", "N2", "IPTAT", "VBG", "VCASN"]


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("bgr_core")
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))

    def place(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.CellInstArray(self.cells[key].cell_index(), db.Trans(um(x), um(y))))

    def via(self, x, y, lower, upper):
        """Vias from metal `lower` to `upper` (1 to 4), with pads on the metals in between."""
        for level in range(lower, upper):
            self.box(f"via{level}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            if level > lower:
                self.box(METALS[level - 1], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def strip_via(self, x, y, upper=2):
        """Via from a 0.16 um source or drain strip, which needs a wider Metal1 pad."""
        self.box("m1", x - 0.145, y - 0.195, x + 0.145, y + 0.195)
        self.via(x, y, 1, upper)

    def contacts(self, x1, y1, x2, y2):
        """A row or column of contacts along the middle of a box, 0.1 um in from its ends."""
        along_x = x2 - x1 > y2 - y1
        length = (x2 - x1) if along_x else (y2 - y1)
        count = int((length - 0.36) / 0.36) + 1
        start = (length - 0.16 - 0.36 * (count - 1)) / 2
        for n in range(count):
            at = start + 0.36 * n
            if along_x:
                cx, cy = x1 + at, (y1 + y2) / 2 - 0.08
            else:
                cx, cy = (x1 + x2) / 2 - 0.08, y1 + at
            self.box("cont", cx, cy, cx + 0.16, cy + 0.16)


def lanes(spans):
    """Greedy track assignment: {net: (x1, x2)} to {net: lane}, no two overlapping spans on one lane."""
    ends, found = [], {}
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1]):
        lane = next((n for n, end in enumerate(ends) if end < x1 - 1.0), len(ends))
        if lane == len(ends):
            ends.append(0)
        ends[lane], found[net] = x2, lane
    return found


def widen(spans, key, x):
    x1, x2 = spans.get(key, (x, x))
    spans[key] = [min(x1, x), max(x2, x)]


def spread(counts, length):
    """Positions 0..length-1 for groups of units, each group spread evenly."""
    slots = sorted(((n + 0.5) * length / count, group) for group, count in counts.items() for n in range(count))
    return [group for _, group in slots]


def resistor_order():
    """Unit list across the row: (bottom net, top net), R and R_PTAT in the middle, the ladder mirrored around them."""
    top = {net for n, net in enumerate(CHAIN) if n % 2 == 0}
    units = {}
    for n in range(len(UNITS)):
        a, b = CHAIN[n], CHAIN[n + 1]
        units[n] = (b, a) if a in top else (a, b)

    # middle: R at every fourth place, the quad at both ends and beside the centre
    core = [None] * 23
    for place, n in zip([1, 5, 9, 13, 17, 21], range(6)):
        core[place] = n
    for place in (0, 10, 12, 22):
        core[place] = 19
    rest = iter(range(6, 19))
    core = [n if n is not None else next(rest) for n in core]

    ladder = {n: UNITS[n] // 2 for n in range(20, 31)}
    left = spread(ladder, sum(ladder.values()))
    order = [None] + left + core + left[::-1] + [None]
    return [units[n] if n is not None else ("VSS", "VSS") for n in order]


def npn_width():
    return NPN_PITCH_X * len(NPN_GRID[0]) + 0.5


def trunk_places(x0):
    """Metal4 trunks right of the array, one per net."""
    return {net: x0 + npn_width() + 1.0 + n for n, net in enumerate(COLLECTOR_LANES + ["E1", "X", "VB"])}


def npn_array(d, x0, y0):
    """The npn array with its lanes; returns the lane heights of each net and the row centres."""
    rows = len(NPN_GRID)
    pitch_y = NPN_RING[1] - NPN_RING[0] + CHANNEL
    centres_y = [y0 - NPN_RING[0] + r * pitch_y for r in range(rows)]
    width = npn_width()
    spans = {}

    def lane_y(row, net):
        if net in COLLECTOR_LANES:
            return centres_y[row] + NPN_RING[1] + 0.7 + 0.8 * COLLECTOR_LANES.index(net)
        return centres_y[row] + NPN_RING[0] - 0.7 - 0.8 * EMITTER_LANES.index(net)

    for row, line in enumerate(NPN_GRID):
        cy = centres_y[row]
        for column, kind in enumerate(line):
            cx = x0 + 3.15 + NPN_PITCH_X * column
            d.place("npn13G2", {"Nx": 1}, cx, cy)
            if kind == "D":
                # dummy: collector, base and emitter to the ring
                d.box("m1", cx - 0.2, cy + 1.01, cx + 0.2, cy + 3.33)
                d.box("m1", cx - 0.2, cy - 2.88, cx + 0.2, cy - 1.02)
                d.box("m1", cx - 0.35, cy - 1.02, cx + 0.35, cy - 0.785)
                continue
            # collector up, emitter and base down, each on a Metal2 stub to its lane
            collector, emitter = NPN[kind]
            d.via(cx, cy + 1.13, 1, 2)
            d.via(cx - 0.7, cy - 1.155, 1, 2)
            for net, x, start, half in ((collector, cx, cy + 0.985, 0.2), (emitter, cx, cy - 0.5, 0.2),
                                        ("VB", cx - 0.7, cy - 1.01, 0.15)):
                y = lane_y(row, net)
                d.box("m2", x - half, start, x + half, y + (0.2 if y > start else -0.2))
                d.via(x, y, 2, 3)
                widen(spans, (row, net), x)

        # ring contacts and Metal1, so every ring is a substrate tie
        for yb in (cy + NPN_RING[0], cy + NPN_RING[1] - 0.5):
            d.box("m1", x0, yb, x0 + width, yb + 0.5)
            d.contacts(x0 + 0.1, yb, x0 + width - 0.1, yb + 0.5)
        for column in range(len(line) + 1):
            xb = x0 + NPN_PITCH_X * column
            d.box("m1", xb, cy + NPN_RING[0], xb + 0.5, cy + NPN_RING[1])
            d.contacts(xb, cy + NPN_RING[0] + 0.7, xb + 0.5, cy + NPN_RING[1] - 0.7)

    # rows joined at both ends
    top_y = centres_y[-1] + NPN_RING[1]
    d.box("m1", x0, y0, x0 + 0.5, top_y)
    d.box("m1", x0 + width - 0.5, y0, x0 + width, top_y)

    # lanes run right to a Metal4 trunk per net
    trunks = trunk_places(x0)
    reach = {}
    for (row, net), (x1, x2) in spans.items():
        y = lane_y(row, net)
        d.box("m3", x1 - 0.3, y - 0.2, trunks[net] + 0.25, y + 0.2)
        d.via(trunks[net], y, 3, 4)
        reach.setdefault(net, []).append(y)
    return reach, centres_y


def resistor_row(d, x0, y0, trunks):
    """The rppd row with its lanes above and below; returns the lane y of each net."""
    units = resistor_order()
    spans = ({}, {})
    for n, (bottom, top) in enumerate(units):
        x = x0 + RPPD_PITCH * n + 1.0
        widen(spans[0], bottom, x)
        if top != "VSS":
            widen(spans[1], top, x)
    for net in ("E1", "X"):
        spans[1][net][0] = trunks[net]
    spans[0]["VSS"][0] = x0 - 1.0
    lane = [lanes(spans[0]), lanes(spans[1])]
    lane_y = [{net: y0 - 1.25 - 0.8 * n for net, n in lane[0].items()},
              {net: y0 + 8.45 + 0.8 * n for net, n in lane[1].items()}]

    for n, (bottom, top) in enumerate(units):
        x = x0 + RPPD_PITCH * n
        d.place("rppd", {"w": 2e-6, "l": 7.2e-6, "b": 0}, x, y0)
        xc, y_bottom, y_top = x + 1.0, y0 - 0.28, y0 + 7.48
        d.via(xc, y_bottom, 1, 2)
        d.via(xc, y_top, 1, 2)
        y = lane_y[0][bottom]
        d.box("m2", xc - 0.15, y - 0.2, xc + 0.15, y_bottom + 0.2)
        d.via(xc, y, 2, 3)
        if top == "VSS":
            # dummy: both ends to ground
            d.box("m2", xc - 0.15, y_bottom, xc + 0.15, y_top + 0.2)
            continue
        y = lane_y[1][top]
        d.box("m2", xc - 0.15, y_top - 0.2, xc + 0.15, y + 0.2)
        d.via(xc, y, 2, 3)
    for side in (0, 1):
        for net, (x1, x2) in spans[side].items():
            y = lane_y[side][net]
            d.box("m3", x1 - 0.3, y - 0.2, x2 + 0.3, y + 0.2)
            if net.startswith("L"):
                d.label("m3", net, x2, y)
    return lane_y


def pmos_finger(d, x, y, length, pad_below):
    """One pmosHV finger, w 10 um, with its gate strapped by a row of contacts above or below.

    The offsets below and in the rows are those of the kit's PCells: Activ from x 0 to l + 0.68,
    source strip at x 0.07 to 0.23, drain strip 0.23 um in from the right, gate from x 0.34."""
    d.place("pmosHV", {"w": 10e-6, "l": length * 1e-6, "ng": 1}, x, y)
    y1, y2 = (y - 0.72, y - 0.18) if pad_below else (y + 10.18, y + 10.72)
    d.box("poly", x + 0.34, y1, x + 0.34 + length, y2)
    cy = y1 + 0.2 if pad_below else y2 - 0.2
    d.contacts(x + 0.34, cy - 0.08, x + 0.34 + length, cy + 0.08)
    return cy


def mirror_rows(d, x0, y0):
    """Mirror row A (l 6 um, gate PG) and cascode row B (l 2 um, gate PC) above it."""
    ya, yb = y0, y0 + 11.5
    lanes_a = {"VDDA": ya + 1.0, "M1": ya + 3.5, "M2": ya + 6.0, "M4": ya + 8.5}
    lanes_b = {"PG": yb + 2.0, "N2": yb + 5.0, "VCASN": yb + 8.0}
    count = len(MIRROR)
    for n, kind in enumerate(MIRROR):
        xa = x0 + PMOS_PITCH * n
        xb = xa + 6.38
        gate_a = pmos_finger(d, xa, ya, 6, True)
        gate_b = pmos_finger(d, xb, yb, 2, False)

        # drain of A to source of B
        d.box("m1", xa + 6.45, ya + 10, xa + 6.61, yb)
        if kind == "D":
            d.strip_via(xa + 0.15, lanes_a["VDDA"])
            d.strip_via(xa + 6.53, lanes_a["VDDA"])
            d.box("m1", xa + 0.07, gate_a - 0.14, xa + 6.34, gate_a + 0.14)
            d.box("m1", xa + 0.07, gate_a, xa + 0.23, ya + 0.2)
            d.box("m1", xb + 0.07, yb - 0.6, xb + 2.61, yb - 0.3)
            d.box("m1", xb + 0.07, yb - 0.6, xb + 0.23, yb + 0.2)
            d.box("m1", xb + 2.45, yb - 0.6, xb + 2.61, yb + 0.2)
            d.box("m1", xb + 0.34, gate_b - 0.14, xb + 2.61, gate_b + 0.14)
            d.box("m1", xb + 2.45, yb + 9.8, xb + 2.61, gate_b)
            continue
        middle, drain = MIRROR_NETS[kind]
        d.strip_via(xa + 0.15, lanes_a["VDDA"])
        d.strip_via(xa + 6.53, lanes_a[middle])
        d.strip_via(xb + 2.53, lanes_b[drain])

    # gate bars over the active fingers
    first, last = x0 + PMOS_PITCH, x0 + PMOS_PITCH * (count - 2)
    d.box("m1", first + 0.34, gate_a - 0.14, last + 6.34, gate_a + 0.14)
    d.box("m1", first + 6.38 + 0.34, gate_b - 0.14, last + 6.38 + 2.34, gate_b + 0.14)

    # lanes, and a well tie below and above the rows joined by a VDDA spine on the left
    x1, x2 = x0 - 2.0, x0 + PMOS_PITCH * (count - 1) + 6.38 + 2.68 + 2.0
    for net, y in list(lanes_a.items()) + list(lanes_b.items()):
        d.box("m2", x1 + 0.25 if net == "VDDA" else x0 - 0.8, y - 0.25, x2, y + 0.25)
    for y in (ya - 2.4, yb + 11.4):
        d.place("ntap1", {"w": (x2 - x1) * 1e-6, "l": 1e-6}, x1, y)
        d.via(x1 + 0.5, y + 0.5, 1, 2)
    d.box("m2", x1 + 0.25, ya - 2.1, x1 + 0.75, yb + 12.1)
    d.box("nwell", x1 - 0.8, ya - 3.2, x2 + 0.8, yb + 13.2)
    d.box("tgo", x1 - 0.8, ya - 3.2, x2 + 0.8, yb + 13.2)
    d.label("m2", "VDDA", x0, lanes_a["VDDA"])
    d.label("m2", "PG", x0, lanes_b["PG"])
    return lanes_a, lanes_b, (gate_a, gate_b)


def cascode_row(d, x0, y0):
    """NMOS collector cascodes, gates on VCASN, with a substrate tie below."""
    lane_y = {net: y0 + 0.5 + 0.7 * n for n, net in enumerate(NMOS_LANES)}
    gate = y0 + 6.52
    for n, kind in enumerate(CASCODE_ROW):
        x = x0 + NMOS_PITCH * n
        width = 6 if kind == "D" else CASCODES[kind][2]
        d.place("nmosHV", {"w": width * 1e-6, "l": 2e-6, "ng": 1}, x, y0 + 6 - width)
        d.box("poly", x + 0.34, y0 + 6.18, x + 2.34, y0 + 6.72)
        d.contacts(x + 0.34, gate - 0.08, x + 2.34, gate + 0.08)
        if kind == "D":
            d.box("m1", x + 0.07, y0 - 1.0, x + 0.23, y0 + 0.2)
            d.box("m1", x + 2.45, y0 - 1.0, x + 2.61, y0 + 0.2)
            d.box("m1", x + 0.07, gate - 0.14, x + 2.34, gate + 0.14)
            d.box("m1", x + 0.07, y0 + 5.8, x + 0.23, gate)
            continue
        source, drain, _ = CASCODES[kind]
        d.strip_via(x + 0.15, lane_y[source])
        d.strip_via(x + 2.53, lane_y[drain])
        if kind == "B":
            d.via(x + 1.34, gate, 1, 2)
            d.box("m2", x + 1.14, lane_y["VCASN"], x + 1.54, gate + 0.2)
    end = x0 + NMOS_PITCH * len(CASCODE_ROW)
    d.box("m1", x0 + NMOS_PITCH + 0.34, gate - 0.14, end - NMOS_PITCH - 4.0 + 2.34, gate + 0.14)
    d.place("ptap1", {"w": (end - x0) * 1e-6, "l": 1e-6}, x0, y0 - 1.7)
    d.box("tgo", x0 - 0.8, y0 - 2.5, end + 0.5, y0 + 7.4)
    return lane_y, end


def draw():
    d = Drawing()

    # resistor row at the bottom, npn array above it, MOS rows beside the array
    trunks = trunk_places(0.0)
    lanes_r = resistor_row(d, 1.0, 14.0, trunks)
    npn_y = max(lanes_r[1].values()) + 1.7
    reach, centres = npn_array(d, 0.0, npn_y)
    array_right = npn_width()

    # NMOS row on the band of npn row 1, so its collector lanes reach the trunks between channels
    nmos_x, nmos_y = array_right + 9.5, centres[1] - 2.6
    lane_n, nmos_end = cascode_row(d, nmos_x, nmos_y)

    # trunks from the array's lanes down to the resistor lanes and the cascode sources
    for net in trunks:
        ys = reach[net] + [lanes[net] for lanes in (lanes_r[1], lane_n) if net in lanes]
        d.box("m4", trunks[net] - 0.25, min(ys) - 0.25, trunks[net] + 0.25, max(ys) + 0.25)
        if net in lanes_r[1]:
            d.via(trunks[net], lanes_r[1][net], 3, 4)
        d.label("m4", net, trunks[net], max(ys))

    links = {net: nmos_end + 2.0 + n for n, net in enumerate(["PC", "N2", "VCASN", "PG"])}
    for net, y in lane_n.items():
        x1 = trunks[net] - 0.25 if net in trunks else nmos_x
        x2 = links.get(net, nmos_end) + 0.25
        d.box("m2", x1, y - 0.2, x2, y + 0.2)
        if net in trunks:
            d.via(trunks[net], y, 2, 4)
        if net in ("VBG", "IPTAT", "N2", "PC", "VCASN"):
            d.label("m2", net, nmos_x + 0.5, y)

    # substrate tie of the NMOS row to the array ring
    d.box("m1", array_right - 0.5, nmos_y - 1.55, nmos_x + 1.0, nmos_y - 0.95)

    lanes_a, lanes_b, gates = mirror_rows(d, nmos_x, nmos_y + 12.5)

    # links between the NMOS row and the mirror rows
    for net, x in links.items():
        if net == "PG":
            y1, y2 = gates[0], lanes_b["PG"]
            d.via(x, y1, 1, 4)
        else:
            y1 = lane_n[net]
            y2 = gates[1] if net == "PC" else lanes_b[net]
            d.via(x, y1, 2, 4)
        d.via(x, y2, 1 if net == "PC" else 2, 4)
        d.box("m4", x - 0.25, y1 - 0.25, x + 0.25, y2 + 0.25)

    # ground: the resistor row's bottom lane to the array ring
    y = lanes_r[0]["VSS"]
    d.box("m4", 0.0, y - 0.25, 0.5, npn_y + 0.5)
    d.via(0.25, y, 3, 4)
    d.via(0.25, npn_y + 0.25, 1, 4)
    d.label("m1", "VSS", 0.25, npn_y + 0.25)
    return d


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1200, 560)


def main():
    gds = "build/gds/bgr_core.gds"
    if sys.argv[1:2] == ["--png"]:
        picture(gds, sys.argv[2])
        return
    d = draw()
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    d.layout.write(gds)
    box = d.top.dbbox()
    print(f"wrote {gds}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
