"""Draws bgr_core from the kit's PCells into build/gds/bgr_core.gds (and doc/bgr_core.png with --png)."""

import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# R and the fixed part of R_PTAT, every one the rppd unit: a change of count is one edit here
R_UNITS = 7     # RR, E1 to X in series
RP_UNITS = 13   # RP, X to PQ in series
RPH_UNITS = 4   # RPH, PQ to PH in parallel
RPQ_UNITS = 8   # RPQ, PH to L0 in parallel

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0),
}
LABEL = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
METALS = ["m1", "m2", "m3", "m4"]
VIA, PAD = 0.19, 0.39
VIA_PITCH, VIA_MARGIN = 0.5, 0.07  # 0.31 um apart: arrays over 3 x 3 need 0.29

# npn array: Q1 144, Q2 12, Q3 6 (common centroid, point symmetric about the middle) inside a
# ring of dummies, row 0 at the bottom; each npn13G2 instance is one Nx=1 unit
NPN_GRID = [
    "DDDDDDDDDDDDDDDDDDDD",
    "D111121111111121111D",
    "D111311111111111111D",
    "D121111112111311211D",
    "D111111113111111111D",
    "D111112111111211111D",
    "D111111111311111111D",
    "D112113111211111121D",
    "D111111111111113111D",
    "D111121111111121111D",
    "DDDDDDDDDDDDDDDDDDDD",
]
NPN = {"1": ("C1", "E1"), "2": ("C2", "X"), "3": ("C3", "X")}
NPN_PITCH_X, NPN_RING = 5.8, (-3.13, 3.58)  # neighbours share the PCell's substrate ring
CHANNEL = 7.0  # between the rings of two rows: collector lanes above a row, base and emitter lanes below the next
COLLECTOR_LANES = ["C1", "C2", "C3"]
# base and emitter lanes: distance below the ring and width; the emitter lanes are wide
EMITTER_LANES = {"VB": (0.7, 0.4), "X": (1.8, 1.2), "E1": (3.3, 1.2)}
TRUNK_WIDTH = {"E1": 4.0, "X": 4.0}  # Metal4 trunks right of the array; the others 0.5 um

RPPD = {"w": 2e-6, "l": 7.2e-6, "b": 0}
RPPD_PITCH = 2.3  # bodies 0.3 um apart, where the implants merge
LANE_WIDTH, LANE_PITCH = 1.0, 1.5  # Metal3 lanes of the resistor row

# ladder: segment k shorts Lk to L(k+1) through MSk; (resistor units, switch fingers), each finger 9 um
# wide; a thermometer segment is one unit beside two in series (A, B0, B1), a binary one units in parallel
SEGMENTS = [("therm", 3, 5)] * 7 + [("bits", 3, 10), ("bits", 6, 20), ("bits", 12, 40), ("bits", 24, 80)]
FINGER_PITCH = 0.83  # nmosHV l 0.45 um: source and drain strips 0.16 um wide at x 0.07 + 0.83 n
TILE_GAP = 2.6
# tile heights, from the switch's Activ at 0: buses on Metal2 over the fingers, resistor bodies from 11 um
LOWER_BUS, UPPER_BUS = (0.3, 3.9), (5.1, 8.7)
RES_Y, PLATE_TOP, TOP_STRAP = 11.0, 10.2, (17.9, 19.9)
PTAP_Y = -3.0  # substrate tie row under the gate straps
LADDER_Y = 4.0  # the tiles' origin above the cell's lower edge, where the gate lines end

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
        self.layout.technology_name = "sg13g2"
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

    def vias(self, x1, y1, x2, y2, lower, upper):
        """Via arrays filling a box from metal `lower` to `upper`, with the metals in between drawn over it."""
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        nx = max(1, int((x2 - x1 - 2 * VIA_MARGIN - VIA) / VIA_PITCH + 1e-9) + 1)
        ny = max(1, int((y2 - y1 - 2 * VIA_MARGIN - VIA) / VIA_PITCH + 1e-9) + 1)
        xs = [(x1 + x2) / 2 + (n - (nx - 1) / 2) * VIA_PITCH for n in range(nx)]
        ys = [(y1 + y2) / 2 + (n - (ny - 1) / 2) * VIA_PITCH for n in range(ny)]
        for level in range(lower, upper):
            if level > lower:
                self.box(METALS[level - 1], x1, y1, x2, y2)
            for x in xs:
                for y in ys:
                    x0, y0 = round(x - VIA / 2, 3), round(y - VIA / 2, 3)
                    self.box(f"via{level}", x0, y0, x0 + VIA, y0 + VIA)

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
        lane = next((n for n, end in enumerate(ends) if end < x1 - 2.0), len(ends))
        if lane == len(ends):
            ends.append(0)
        ends[lane], found[net] = x2, lane
    return found


def widen(spans, key, x):
    x1, x2 = spans.get(key, (x, x))
    spans[key] = [min(x1, x), max(x2, x)]


def npn_width():
    return NPN_PITCH_X * len(NPN_GRID[0]) + 0.5


def npn_centres(y0):
    pitch_y = NPN_RING[1] - NPN_RING[0] + CHANNEL
    return [y0 - NPN_RING[0] + r * pitch_y for r in range(len(NPN_GRID))]


def npn_lane(cy, net):
    """Lane centre and width of a net beside the array row centred at cy."""
    if net in COLLECTOR_LANES:
        return cy + NPN_RING[1] + 0.7 + 0.8 * COLLECTOR_LANES.index(net), 0.4
    below, width = EMITTER_LANES[net]
    return cy + NPN_RING[0] - below, width


def npn_array(d, x0, y0, trunks):
    """The npn array with its lanes to the trunks; returns the lane heights of each net and the row centres."""
    centres_y = npn_centres(y0)
    width = npn_width()
    spans = {}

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
                y, _ = npn_lane(cy, net)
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

    # lanes run right to a Metal4 trunk per net, joined by via arrays
    reach = {}
    for (row, net), (x1, x2) in spans.items():
        y, w = npn_lane(centres_y[row], net)
        tx, tw = trunks[net]
        d.box("m3", x1 - 0.3, y - w / 2, tx + tw / 2, y + w / 2)
        d.vias(tx - tw / 2, y - w / 2, tx + tw / 2, y + w / 2, 3, 4)
        reach.setdefault(net, []).append(y)
    return reach, centres_y


def matched_slots():
    """Slots of the row's units, R and R_PTAT interleaved about the middle: {group: [slots]}.

    R spreads evenly and mirrored; RPQ and RPH take mirrored pairs of the free slots, an odd
    unit the free slot nearest the middle; RP takes the rest."""
    count = R_UNITS + RP_UNITS + RPH_UNITS + RPQ_UNITS
    centre = (count - 1) / 2
    taken = set()
    groups = {}

    def mirrored(n, pick):
        slots = []
        for p in pick(n // 2):
            slots += [p, count - 1 - p]
        if n % 2:
            slots.append(min((s for s in range(count) if s not in taken and s not in slots),
                             key=lambda s: (abs(s - centre), s)))
        taken.update(slots)
        return sorted(slots)

    def even(half):
        return [int(math.floor(centre + (i - (2 * half - 1) / 2) * count / (2 * half) + 0.5)) for i in range(half)]

    def pairs(half):
        free = [s for s in range(count) if s < count - 1 - s and s not in taken and count - 1 - s not in taken]
        return [free[int(round((j + 0.5) * len(free) / half - 0.5))] for j in range(half)] if half else []

    groups["RR"] = mirrored(R_UNITS, even)
    groups["RPQ"] = mirrored(RPQ_UNITS, pairs)
    groups["RPH"] = mirrored(RPH_UNITS, pairs)
    groups["RP"] = [s for s in range(count) if s not in taken]
    return groups, count


def matched_units():
    """The row's units in slot order: (slot, name, bottom net, top net), and the slots of RR0 and the X point."""
    groups, count = matched_slots()
    centre = (count - 1) / 2
    rr = groups["RR"]
    # R's last unit nearest the middle, RP0 beside it: the X point; RR0 the next R unit on the other side
    last = min(rr, key=lambda s: (abs(s - centre), -s))
    first_rp = min(groups["RP"], key=lambda s: (abs(s - last), s))
    left = sorted((s for s in rr if s < last), reverse=True)
    right = sorted((s for s in rr if s > last), reverse=True)
    if first_rp < last:
        left, right = sorted((s for s in rr if s > last)), sorted((s for s in rr if s < last))
    order_r = left + right + [last]
    order_p, todo = [first_rp], set(groups["RP"]) - {first_rp}
    while todo:
        nearest = min(todo, key=lambda s: (abs(s - order_p[-1]), s))
        order_p.append(nearest)
        todo.discard(nearest)

    chain = ["E1"] + [f"R{n}" for n in range(1, R_UNITS)] + ["X"]
    chain += [f"P{n}" for n in range(1, RP_UNITS)] + ["PQ", "PH", "L0"]
    # nodes alternate between the upper and lower ends, X at the upper one
    top = {net for n, net in enumerate(chain) if n % 2 == R_UNITS % 2}

    def ends(a, b):
        return (b, a) if a in top else (a, b)

    units = []
    for n, slot in enumerate(order_r):
        units.append((slot, f"RR{n}") + ends(chain[n], chain[n + 1]))
    for n, slot in enumerate(order_p):
        units.append((slot, f"RP{n}") + ends(chain[R_UNITS + n], chain[R_UNITS + n + 1]))
    for n, slot in enumerate(groups["RPH"]):
        units.append((slot, f"RPH{n}") + ends("PQ", "PH"))
    for n, slot in enumerate(groups["RPQ"]):
        units.append((slot, f"RPQ{n}") + ends("PH", "L0"))
    if first_rp + last < 2 * order_r[0]:
        # mirrored, so that the X point lies right of E1 as the trunks do
        units = [(count - 1 - unit[0],) + unit[1:] for unit in units]
        return sorted(units), count, count - 1 - order_r[0], (count - 1 - last, count - 1 - first_rp)
    units.sort()
    return units, count, order_r[0], (last, first_rp)


def centroids():
    """Each group's centroid in the row, in unit pitches from the middle (0 for a common centroid)."""
    units, count, _, _ = matched_units()
    groups = {}
    for slot, name, _, _ in units:
        groups.setdefault(name.rstrip("0123456789"), []).append(slot)
    return {name: sum(slots) / len(slots) - (count - 1) / 2 for name, slots in groups.items()}


def head_pads(d, xc, y, lower=1, upper=2):
    """Three vias on an rppd head (Metal1 1.96 x 0.3 um) under a Metal2 pad 1.3 um wide."""
    d.box("m2", xc - 0.65, y - 0.2, xc + 0.65, y + 0.2)
    for dx in (-0.5, 0.0, 0.5):
        d.via(xc + dx, y, lower, upper)


def resistor_row(d, x0, y0, l0_x):
    """The matched rppd row: R and R_PTAT's fixed part with a dummy at each end, lanes above and below.

    E1 and the X point (R's lower end beside R_PTAT's upper end) are left for the trunks; L0 runs
    right to l0_x. Returns the x of E1 and of the X point, the lower end of their landings, the L0 lane and the row's right end."""
    units, count, e1_slot, x_slots = matched_units()

    def centre(slot):
        return x0 + RPPD_PITCH * (slot + 1) + 1.0

    y_bottom, y_top = y0 - 0.28, y0 + 7.48
    spans = ({}, {})
    for slot, _, bottom, top in units:
        widen(spans[0], bottom, centre(slot))
        widen(spans[1], top, centre(slot))
    for side in spans:
        side.pop("E1", None)
        side.pop("X", None)
    side_l0 = 0 if "L0" in spans[0] else 1
    widen(spans[side_l0], "L0", l0_x)
    lane = [lanes(spans[0]), lanes(spans[1])]
    lane_y = [{net: y0 - 1.4 - LANE_PITCH * n for net, n in lane[0].items()},
              {net: y0 + 8.7 + LANE_PITCH * n for net, n in lane[1].items()}]

    for slot in (-1, count):
        # dummy: both ends joined, on a net of its own
        x = x0 + RPPD_PITCH * (slot + 1)
        d.place("rppd", RPPD, x, y0)
        head_pads(d, x + 1.0, y_bottom)
        head_pads(d, x + 1.0, y_top)
        d.box("m2", x + 0.7, y_bottom, x + 1.3, y_top)
    for slot, _, bottom, top in units:
        xc = centre(slot)
        d.place("rppd", RPPD, xc - 1.0, y0)
        head_pads(d, xc, y_bottom)
        head_pads(d, xc, y_top)
        for side, net, y_head in ((0, bottom, y_bottom), (1, top, y_top)):
            if net not in lane_y[side]:
                continue
            # a stub as wide as the pad and four vias: each via is 9 Ohm in the extraction
            y = lane_y[side][net]
            d.box("m2", xc - 0.65, y_head, xc + 0.65, y + (-0.5 if side == 0 else 0.5))
            d.vias(xc - 0.65, y - 0.5, xc + 0.65, y + 0.5, 2, 3)
    for side in (0, 1):
        for net, (x1, x2) in spans[side].items():
            y = lane_y[side][net]
            d.box("m3", x1 - 0.65, y - LANE_WIDTH / 2, x2 + 0.65, y + LANE_WIDTH / 2)

    # E1 at RR0's end, the X point over the upper ends of R's last unit and RP0, with via arrays to Metal4
    ends_at = {net: side for slot, _, bottom, top in units for side, net in ((0, bottom), (1, top))}
    e1_x = centre(e1_slot)
    xp = (centre(x_slots[0]) + centre(x_slots[1])) / 2
    span = abs(centre(x_slots[0]) - centre(x_slots[1])) / 2 + 0.65
    landing = {}
    for net, x, half in (("E1", e1_x, 0.65), ("X", xp, span)):
        y1, y2 = (y_top - 0.8, y_top + 0.25) if ends_at[net] else (y_bottom - 0.25, y_bottom + 0.8)
        d.box("m2", x - half, y1, x + half, y2)
        d.vias(x - half, y1, x + half, y2, 2, 4)
        landing[net] = y1
    return e1_x, xp, landing, (side_l0, lane_y[side_l0]["L0"]), x0 + RPPD_PITCH * (count + 2)


def tile_width(units, fingers):
    return max(RPPD_PITCH * units - 0.3, FINGER_PITCH * fingers + 0.3)


def ladder_places(x0):
    """Tiles left to right from segment 10 (next to VSS) to segment 0 (at L0): {k: (x, width)} and the right end."""
    places, x = {}, x0
    for k in reversed(range(len(SEGMENTS))):
        width = tile_width(*SEGMENTS[k][1:])
        places[k] = (x, width)
        x += width + TILE_GAP
    return places, x - TILE_GAP


def node(k):
    return "VSS" if k == len(SEGMENTS) else f"L{k}"


def ladder(d, x0, y0, bottom, drop_x):
    """The trim ladder: each segment's resistors above its switch, on Metal2 plates and Metal3 straps.

    Segment k's switch has its drains (Lk) on a lower Metal2 bus, joined by Metal3 columns over the
    resistor bodies to the strap on their upper ends, and its sources (L(k+1)) on an upper bus that
    runs on as the plate under their lower ends. The plate of segment k meets the lower bus of
    segment k+1 in the gap between the two tiles. Gate lines run down to the cell's lower edge."""
    places, right = ladder_places(x0)
    for k, (tx, tw) in places.items():
        kind, units, fingers = SEGMENTS[k]
        upper, lower = node(k), node(k + 1)

        # switch, centred under the resistors, its gates strapped below
        sw = FINGER_PITCH * fingers + 0.3
        xs = tx + (tw - sw) / 2
        d.place("nmosHV", {"w": 9e-6 * fingers, "l": 0.45e-6, "ng": fingers}, xs, y0)
        gate_end = xs + 0.34 + FINGER_PITCH * (fingers - 1) + 0.45
        d.box("poly", xs + 0.34, y0 - 0.72, gate_end, y0 - 0.18)
        d.contacts(xs + 0.34, y0 - 0.6, gate_end, y0 - 0.44)
        d.box("m1", xs + 0.34, y0 - 0.66, gate_end, y0 - 0.38)
        gx = xs + sw / 2
        d.box("m1", gx - 0.2, y0 - 0.715, gx + 0.2, y0 - 0.325)
        d.via(gx, y0 - 0.52, 1, 2)
        d.box("m2", gx - 0.25, bottom, gx + 0.25, y0 - 0.32)
        d.label("m2", f"G{k}", gx, bottom + 0.3)
        for n in range(fingers + 1):
            sx = xs + 0.15 + FINGER_PITCH * n
            y1, y2 = LOWER_BUS if n % 2 else UPPER_BUS
            d.box("m1", sx - 0.145, y0 + y1, sx + 0.145, y0 + y2)
            d.vias(sx - 0.145, y0 + y1, sx + 0.145, y0 + y2, 1, 2)

        # buses: the lower one runs right into the gap to the plate of segment k-1, or for segment 0
        # to the drop from L0, so that L0 too comes in at the switch and the resistors' strap
        reach = tx + tw + TILE_GAP - 0.4 if k > 0 else drop_x + 1.0
        d.box("m2", tx, y0 + LOWER_BUS[0], reach, y0 + LOWER_BUS[1])
        d.box("m2", tx - TILE_GAP + 0.4, y0 + UPPER_BUS[0], tx + tw, y0 + PLATE_TOP)
        d.box("m2", tx - TILE_GAP + 0.4, y0 + (PTAP_Y if k == len(SEGMENTS) - 1 else LOWER_BUS[0]),
              tx - 0.4, y0 + PLATE_TOP)

        # resistors: A (upper to lower) beside B0 (LMk to lower) and B1 (upper to LMk), or all in parallel
        rx = tx + (tw - (RPPD_PITCH * units - 0.3)) / 2
        ends = [(upper, lower)] * units
        if kind == "therm":
            ends = [(upper, lower), (f"LM{k}", lower), (upper, f"LM{k}")]
        yb, yt = y0 + RES_Y - 0.28, y0 + RES_Y + 7.48
        centres = []
        for n, (top, low) in enumerate(ends):
            ux = rx + RPPD_PITCH * n + 1.0
            centres.append(ux)
            d.place("rppd", RPPD, ux - 1.0, y0 + RES_Y)
            head_pads(d, ux, yb)
            head_pads(d, ux, yt)
            if low == lower:
                d.box("m2", ux - 0.65, y0 + PLATE_TOP - 0.1, ux + 0.65, yb)
            if top == upper:
                for dx in (-0.5, 0.0, 0.5):
                    d.via(ux + dx, yt, 2, 3)
        if kind == "therm":
            # LMk: B1's lower end up the gap to B0's upper end
            b1 = centres[2]
            d.box("m2", b1 - 1.3, yb - 0.2, b1 - 0.65, yb + 0.2)
            d.box("m2", b1 - 1.3, yb - 0.2, b1 - 1.0, yt + 0.2)
            d.box("m2", b1 - 1.65, yt - 0.2, b1 - 1.0, yt + 0.2)

        # Metal3: the strap over the upper ends and columns down to the lower bus
        d.box("m3", tx, y0 + TOP_STRAP[0], tx + tw, y0 + TOP_STRAP[1])
        columns = [(ux, 1.2) for ux in centres]
        margin = (tw - (RPPD_PITCH * units - 0.3)) / 2
        if margin >= 2.0:
            width = min(margin - 1.0, 3.0)
            columns += [(tx + margin / 2, width), (tx + tw - margin / 2, width)]
        for cx, width in columns:
            d.box("m3", cx - width / 2, y0 + LOWER_BUS[0], cx + width / 2, y0 + TOP_STRAP[1])
            d.vias(cx - width / 2, y0 + LOWER_BUS[0], cx + width / 2, y0 + LOWER_BUS[1], 2, 3)

    # thick gate oxide over the switches, and the substrate tie under them
    left = x0 - TILE_GAP + 0.4
    d.box("tgo", x0 - 1.0, y0 - 1.2, right + 1.0, y0 + 9.6)
    d.place("ptap1", {"w": round(right - left + 1.5, 2) * 1e-6, "l": 1e-6}, left - 0.5, y0 + PTAP_Y)
    d.vias(left, y0 + PTAP_Y + 0.1, x0 - 0.4, y0 + PTAP_Y + 0.9, 1, 2)
    d.label("m2", "VSS", (left + x0 - 0.4) / 2, y0 + 7.0)

    # L0: tile 0's lower bus to a Metal4 drop on its right
    d.vias(drop_x - 1.0, y0 + LOWER_BUS[0], drop_x + 1.0, y0 + LOWER_BUS[1], 2, 4)
    return right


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




def trunk_places(e1_x, x_point):
    """Metal4 trunks right of the array, one per net: {net: (x, width)}. E1 and X land on the resistor row."""
    trunks = {"E1": (e1_x, TRUNK_WIDTH["E1"]), "X": (x_point, TRUNK_WIDTH["X"])}
    x = e1_x + TRUNK_WIDTH["E1"] / 2 + 0.75
    if x + 4.0 > x_point - TRUNK_WIDTH["X"] / 2 - 0.5:
        x = x_point + TRUNK_WIDTH["X"] / 2 + 0.75
    for net in COLLECTOR_LANES + ["VB"]:
        trunks[net] = (x, 0.5)
        x += 1.0
    return trunks


def draw():
    d = Drawing()
    array_right = npn_width()

    # the ladder along the lower edge, segment 0 at its right end under the resistor row's L0
    places, ladder_right = ladder_places(0.0)
    drop_x = ladder_right + 2.0

    # the matched resistor row below the array's right edge, R's upper end under the E1 trunk
    units, count, e1_slot, _ = matched_units()
    e1_x = array_right + 1.0 + TRUNK_WIDTH["E1"] / 2
    row_x = e1_x - 1.0 - RPPD_PITCH * (e1_slot + 1)
    row_y = 100.0
    e1_x, x_point, landing, (l0_side, l0_y), row_right = resistor_row(d, row_x, row_y, drop_x + 0.4)
    trunks = trunk_places(e1_x, x_point)

    # the ladder under the row's lowest lane, the array over its highest
    shapes = d.top.shapes(d.layout.layer(*LAYERS["m3"]))
    region = db.Region(shapes)
    lowest = region.bbox().bottom * 0.001
    highest = region.bbox().top * 0.001
    ladder_y = lowest - 0.6 - TOP_STRAP[1]
    bottom = ladder_y - LADDER_Y
    ladder(d, 0.0, ladder_y, bottom, drop_x)
    d.box("m4", drop_x - 1.0, ladder_y + LOWER_BUS[0], drop_x + 1.0, l0_y + LANE_WIDTH / 2)
    d.vias(drop_x - 1.0, l0_y - LANE_WIDTH / 2, drop_x + 1.0, l0_y + LANE_WIDTH / 2, 3, 4)

    npn_y = highest + 1.7
    reach, centres = npn_array(d, 0.0, npn_y, trunks)

    # NMOS row on the band of npn row 1, so its collector lanes reach the trunks between channels
    nmos_x = max(x + w / 2 for x, w in trunks.values()) + 3.0
    nmos_y = centres[1] - 2.6
    lane_n, nmos_end = cascode_row(d, nmos_x, nmos_y)

    # trunks from the array's lanes down to the resistor row and the cascode sources
    for net, (x, w) in trunks.items():
        ys = reach[net] + ([lane_n[net]] if net in lane_n else [])
        low = landing[net] if net in landing else min(ys) - 0.6
        d.box("m4", x - w / 2, low, x + w / 2, max(ys) + 0.6)
        d.label("m4", net, x, max(ys))

    links = {net: nmos_end + 2.0 + n for n, net in enumerate(["PC", "N2", "VCASN", "PG"])}
    for net, y in lane_n.items():
        x1 = trunks[net][0] - 0.25 if net in trunks else nmos_x
        x2 = links.get(net, nmos_end) + 0.25
        d.box("m2", x1, y - 0.2, x2, y + 0.2)
        if net in trunks:
            d.via(trunks[net][0], y, 2, 4)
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

    # ground: the ladder's substrate tie and VSS plate up the left edge to the array ring
    left = -TILE_GAP + 0.4
    d.box("m2", left, ladder_y + PTAP_Y, -0.4, npn_y + 0.5)
    d.box("m1", left, npn_y - 1.0, 0.5, npn_y + 0.5)
    d.vias(left, npn_y - 1.0, -0.4, npn_y + 0.5, 1, 2)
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
