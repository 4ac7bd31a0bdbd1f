"""Layout of nitvox_s2d: kit PCells placed and wired at hand-chosen coordinates (um)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (begin, finish, hwire, pcell, port, rect, ring, strip_via, tap, via1, via2,  # noqa: E402
                     vwire)

layout, top = begin("nitvox_s2d")


def cut(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via_m3_m5(x, y, net):
    """Stacked Via3 and Via4 from a Metal3 track up to Metal5, two by two."""
    for metal in ("Metal3", "Metal4", "Metal5"):
        rect(metal, x - 0.45, y - 0.45, x + 0.45, y + 0.45, net)
    for layer in ("Via3", "Via4"):
        for dx in (-0.22, 0.22):
            for dy in (-0.22, 0.22):
                cut(layer, x + dx, y + dy, 0.095)


class Mos:
    """A kit MOS PCell with its fingers and source/drain columns in block coordinates."""

    def __init__(self, kind, x, y, w, l, ng=1):
        self.x, self.y, self.w, self.l, self.ng = x, y, w, l, ng
        pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        pitch = l + 0.38
        self.cols = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.fingers = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + l) for k in range(ng)]
        self.x2 = x + ng * pitch + 0.30
        self.top = y + round(w / ng, 3)

    def gate_bar(self, side, net):
        """Poly bar joining every finger beyond the diffusion, contacted, with Metal1 on it."""
        if side == "bottom":
            py1, py2, cy = self.y - 0.57, self.y - 0.10, self.y - 0.35
        else:
            py1, py2, cy = self.top + 0.10, self.top + 0.57, self.top + 0.35
        rect("GatPoly", self.fingers[0][0], py1, self.fingers[-1][1], py2)
        centres = [(a + b) / 2 for a, b in self.fingers]
        for xc in centres:
            cut("Cont", xc, cy, 0.08)
        rect("Metal1", min(centres) - 0.25, cy - 0.15, max(centres) + 0.25, cy + 0.15, net)
        self.bar_y = cy
        # contacted over a finger, clear of the source and drain strips
        self.bar_x = centres[len(centres) // 2]
        return cy

    def to_bar(self, k, net):
        """A column strapped in Metal1 to its own gate bar (diode or dummy)."""
        col = self.cols[k]
        rect("Metal1", col - 0.08, min(self.bar_y, self.y), col + 0.08,
             max(self.bar_y, self.top), net)
        rect("Metal1", min(col, self.bar_x) - 0.08, self.bar_y - 0.15,
             max(col, self.bar_x) + 0.08, self.bar_y + 0.15, net)

    def vias(self, columns, y, net):
        for k in columns:
            strip_via(self.cols[k], y, net)


# ---------------------------------------------------------------------------------------
# channel of Metal3 tracks between the devices and the capacitors, one a net
TRACK_NAMES = ["VSS", "CMS", "s12", "sdn", "sdp", "s13", "cm9", "cm10", "tail", "IB", "CMG",
               "VCM", "cmfb", "cmx", "dn", "dp", "ccp", "ccn", "SP", "SN", "OUTP", "OUTN"]
TRACK = {name: 118.4 + k for k, name in enumerate(TRACK_NAMES)}
track_span = {}


def lane(net, y, x1, x2=None):
    """A Metal2 lane from x1 to the net's track (or to x2), with the via onto the track."""
    end = TRACK[net] if x2 is None else x2
    hwire("Metal2", min(x1, end) - 0.2, max(x1, end) + 0.2, y, 0.4, net)
    if x2 is None:
        via2(TRACK[net], y, net)
        low, high = track_span.get(net, (y, y))
        track_span[net] = (min(low, y), max(high, y))


def to_stack(net, y):
    """Via stack from the net's track up to Metal5."""
    via_m3_m5(TRACK[net], y, net)
    low, high = track_span.get(net, (y, y))
    track_span[net] = (min(low, y), max(high, y))


# ---------------------------------------------------------------------------------------
# substrate ties: a ladder of p+ with rungs between the resistor, NMOS and pair regions
LADDER_X = (1.5, 116.2)
RUNGS = [1.0, 59.8, 83.6, 123.55]
for lx in LADDER_X:
    tap(lx, RUNGS[0], lx + 0.7, RUNGS[-1] + 0.7, "VSS", True)
for ry in RUNGS:
    tap(LADDER_X[0] + 0.7, ry, LADDER_X[1], ry + 0.7, "VSS", True)
    rect("Metal1", LADDER_X[0] + 0.05, ry + 0.05, LADDER_X[1] + 0.65, ry + 0.65, "VSS")
for vy in (30.0, 82.9, 100.0):
    via1(LADDER_X[1] + 0.35, vy, "VSS")
    lane("VSS", vy, LADDER_X[1] + 0.35)

# ---------------------------------------------------------------------------------------
# resistors: rppd segments in one row, bodies from YB up
YB = 8.3


def rppd(x, w, l):
    pcell("rppd", x, YB, w=f"{w}u", l=f"{l}u", b=0)


def head_y(l, side):
    return YB + l + 0.28 if side == "top" else YB - 0.28


def other(side):
    return "bottom" if side == "top" else "top"


def chain(xs, w, l, name, start="bottom"):
    """Equal segments in series, strapped alternately at their heads; returns both ends."""
    enter = start
    for j, x in enumerate(xs):
        rppd(x, w, l)
        if j + 1 < len(xs):
            leave = other(enter)
            hy = head_y(l, leave)
            rect("Metal1", x + 0.02, hy - 0.15, xs[j + 1] + w - 0.02, hy + 0.15, f"{name}_{j}")
            enter = leave
    return (xs[0] + w / 2, start), (xs[-1] + w / 2, other(enter))


def drop(end, l, y, net, via=True):
    """Metal1 from a resistor head to a lane (with its via) or into a substrate rung."""
    x, side = end
    hy = head_y(l, side)
    vwire("Metal1", x, min(hy, y) - 0.15, max(hy, y) + 0.15, 0.3, net)
    if via:
        via1(x, y, net)


def dummy(x, w, l):
    rppd(x, w, l)
    drop((x + w / 2, "bottom"), l, RUNGS[0] + 0.35, "VSS", via=False)
    drop((x + w / 2, "top"), l, RUNGS[1] + 0.35, "VSS", via=False)


# lanes under and over the row
BOTTOM = {"SP": 7.1, "SN": 6.2, "OUTP": 5.3, "OUTN": 4.4, "INP": 3.5, "INN": 2.6,
          "dp": 3.5, "dn": 2.6}
TOP = {name: 50.0 + 0.9 * k for k, name in enumerate(
    ["s12", "sdn", "sdp", "s13", "cm9", "cm10", "OUTP", "CMS", "OUTN", "ccp", "ccn"])}
TOP_INNER = {"fn": 50.0, "in": 50.9, "fp": 51.8, "ip": 52.7}

# The eight 50k units of Rin and Rf, five segments each, in the order
# Rin_p Rf_p Rin_n Rf_n Rf_n Rin_n Rf_p Rin_p, so that each resistor's centroid is the
# array's centre, with a dummy at each end.
UNIT_L = 38.87
ra_x = [3.7 + 1.35 * i for i in range(42)]
units = [("rip1", "INP", "ip"), ("rfp1", "SP", "fp"), ("rin1", "INN", "in"),
         ("rfn1", "SN", "fn"), ("rfn2", "OUTN", "fn"), ("rin2", "SN", "in"),
         ("rfp2", "OUTP", "fp"), ("rip2", "SP", "ip")]
dummy(ra_x[0], 1.0, UNIT_L)
dummy(ra_x[41], 1.0, UNIT_L)
bottom_ends, top_ends = {}, {}
for u, (name, low_net, high_net) in enumerate(units):
    start, end = chain(ra_x[1 + 5 * u:6 + 5 * u], 1.0, UNIT_L, name)
    drop(start, UNIT_L, BOTTOM[low_net], low_net)
    drop(end, UNIT_L, TOP_INNER[high_net], high_net)
    bottom_ends.setdefault(low_net, []).append(start[0])
    top_ends.setdefault(high_net, []).append(end[0])
for net, xs in top_ends.items():
    lane(net, TOP_INNER[net], min(xs), max(xs))
for net in ("INP", "INN"):
    lane(net, BOTTOM[net], 0.0, max(bottom_ends[net]))
for net in ("SP", "SN", "OUTP", "OUTN"):
    lane(net, BOTTOM[net], min(bottom_ends[net]))

# source degeneration, 40k of four segments each, load pair in the middle
DEG_L = 38.85
rb_x = [60.95 + 1.35 * i for i in range(18)]
dummy(rb_x[0], 1.0, DEG_L)
dummy(rb_x[17], 1.0, DEG_L)
for k, (name, net) in enumerate([("rs12", "s12"), ("rs3", "sdn"), ("rs4", "sdp"), ("rs13", "s13")]):
    start, end = chain(rb_x[1 + 4 * k:5 + 4 * k], 1.0, DEG_L, name, start="top")
    drop(start, DEG_L, TOP[net], net)
    lane(net, TOP[net], start[0])
    drop(end, DEG_L, RUNGS[1] + 0.35, "VSS", via=False)

# CM sense (250k, twelve segments a side) and the CMFB tail resistor
SENSE_L, TAIL_L = 40.5, 39.325
rc_x = [85.8 + 0.85 * i for i in range(25)]
rd_x = [107.6 + 0.85 * i for i in range(5)]
dummy(rc_x[0], 0.5, SENSE_L)
dummy(rd_x[4], 0.5, TAIL_L)
start, end = chain(rc_x[1:13], 0.5, SENSE_L, "rsp", start="top")
drop(start, SENSE_L, TOP["OUTP"], "OUTP")
lane("OUTP", TOP["OUTP"], start[0])
drop(end, SENSE_L, TOP["CMS"], "CMS")
cms_x = end[0]
start, end = chain(rc_x[13:25], 0.5, SENSE_L, "rsn", start="top")
drop(start, SENSE_L, TOP["CMS"], "CMS")
lane("CMS", TOP["CMS"], cms_x)
drop(end, SENSE_L, TOP["OUTN"], "OUTN")
lane("OUTN", TOP["OUTN"], end[0])
start, end = chain(rd_x[0:4], 0.5, TAIL_L, "rdeg", start="top")
drop(start, TAIL_L, TOP["cm9"], "cm9")
lane("cm9", TOP["cm9"], start[0])
drop(end, TAIL_L, TOP["cm10"], "cm10")
lane("cm10", TOP["cm10"], end[0])

# Miller nulling resistors, bottom end to the first-stage output
for x, low_net, high_net in ((112.4, "dp", "ccp"), (113.75, "dn", "ccn")):
    rppd(x, 1.0, 12.0)
    drop((x + 0.5, "bottom"), 12.0, BOTTOM[low_net], low_net)
    lane(low_net, BOTTOM[low_net], x + 0.5)
    drop((x + 0.5, "top"), 12.0, TOP[high_net], high_net)
    lane(high_net, TOP[high_net], x + 0.5)

# ---------------------------------------------------------------------------------------
# NMOS row: CMFB loads outside, first-stage loads inside, then the output devices and the
# CMFB pair in its own wells
Y2 = 62.2
R2 = {"s12": 0.8, "sdn": 1.7, "sdp": 2.6, "s13": 3.5, "VCM": 4.55, "CMG": 5.65, "dn": 7.65,
      "OUTN": 9.0, "cm9": 10.0, "OUTP": 11.0, "cm10": 12.0, "cmfb": 13.0, "dp": 14.35,
      "cmx": 15.3}
r2 = {net: Y2 + dy for net, dy in R2.items()}

loads = []
for k, (drain, source) in enumerate([("cmfb", "s12"), ("dn", "sdn"), ("dp", "sdp"),
                                     ("cmx", "s13")]):
    mos = Mos("nmosHV", 3.5 + 18.06 * k, Y2, 40, 8, 2)
    mos.gate_bar("top", "cmx" if drain == "cmx" else "cmfb")
    mos.vias([0, 2], r2[source], source)
    mos.vias([1], r2[drain], drain)
    lane(source, r2[source], mos.cols[0])
    loads.append(mos)
loads[0].to_bar(1, "cmfb")
loads[3].to_bar(1, "cmx")
rect("Metal1", loads[0].bar_x, loads[0].bar_y - 0.15, loads[2].bar_x, loads[0].bar_y + 0.15, "cmfb")
lane("cmfb", r2["cmfb"], loads[0].cols[1])
lane("cmx", r2["cmx"], loads[3].cols[1])
lane("dn", r2["dn"], loads[1].cols[1])
lane("dp", r2["dp"], loads[2].cols[1])

# output devices, sources down to the rung
m5 = Mos("nmosHV", 76.0, Y2 + 8.0, 6, 1, 1)
m5.gate_bar("top", "dp")
via1(m5.bar_x, m5.bar_y, "dp")
m5.vias([1], r2["OUTP"], "OUTP")
lane("OUTP", r2["OUTP"], m5.cols[1])
m6 = Mos("nmosHV", 79.0, Y2 + 8.0, 6, 1, 1)
m6.gate_bar("bottom", "dn")
via1(m6.bar_x, m6.bar_y, "dn")
m6.vias([1], r2["OUTN"], "OUTN")
lane("OUTN", r2["OUTN"], m6.cols[1])
for mos in (m5, m6):
    vwire("Metal1", mos.cols[0], RUNGS[1] + 0.35, mos.y + 0.1, 0.16, "VSS")

# CMFB pair, each in its own n-well tied to its source
for x, gate, drain, source in ((83.12, "CMG", "cmfb", "cm9"), (92.72, "VCM", "cmx", "cm10")):
    mos = Mos("pmosHV", x, Y2 + 6.0, 20, 2, 2)
    mos.gate_bar("bottom", gate)
    mos.vias([0, 2], r2[source], source)
    mos.vias([1], r2[drain], drain)
    tap(mos.x2 + 0.72, mos.y, mos.x2 + 1.32, mos.top, source, False)
    strip_via(mos.x2 + 1.02, r2[source], source)
    rect("NWell", x - 0.62, mos.y - 0.7, mos.x2 + 2.02, mos.top + 0.7)
    if gate == "CMG":
        via1(mos.bar_x, mos.bar_y, gate)
        lane(gate, mos.bar_y, mos.bar_x)
    else:
        vwire("Metal1", mos.bar_x, r2[gate] - 0.2, mos.bar_y, 0.3, gate)
        via1(mos.bar_x, r2[gate], gate)
        lane(gate, r2[gate], mos.bar_x)
    lane(source, r2[source], mos.cols[0])

# ---------------------------------------------------------------------------------------
# input pair: dummy A B B A dummy, A = xm1 (GP, dn) and B = xm2 (GN, dp), each half
# 125 um of four fingers, in one n-well on the tail
Y3 = 88.3
R3 = {"tail": Y3 + 6.0, "dn": Y3 + 14.0, "dp": Y3 + 22.0, "GP": Y3 - 0.35, "GN": Y3 - 1.25}
rect("NWell", 3.1, Y3 - 3.1, 111.94, Y3 + 34.35)
ring(3.8, Y3 - 2.4, 111.24, Y3 + 33.65, 0.6, "tail", False)
for side_x in (4.1, 110.94):
    via1(side_x, R3["tail"], "tail")
lane("tail", R3["tail"], 4.1)

x = 6.2
halves = {"A": [], "B": []}
for role in ("dummy", "A", "B", "B", "A", "dummy"):
    if role == "dummy":
        mos = Mos("pmosHV", x, Y3, 31.25, 5, 1)
        mos.gate_bar("bottom", "tail")
        mos.to_bar(0, "tail")
        mos.to_bar(1, "tail")
        mos.vias([0, 1], R3["tail"], "tail")
    else:
        gate, drain = ("GP", "dn") if role == "A" else ("GN", "dp")
        mos = Mos("pmosHV", x, Y3, 125, 5, 4)
        mos.gate_bar("bottom", gate)
        mos.vias([0, 2, 4], R3["tail"], "tail")
        mos.vias([1, 3], R3[drain], drain)
        if role == "B":
            vwire("Metal1", mos.bar_x, R3[gate] - 0.2, mos.bar_y, 0.3, gate)
        via1(mos.bar_x, R3[gate], gate)
        halves[role].append(mos)
    x = mos.x2 + 0.8
# The B lanes run as far as the A lanes, so that each pair of wires has one length.
for gate, drain in (("GP", "dn"), ("GN", "dp")):
    lane(gate, R3[gate], 0.0, halves["A"][-1].bar_x)
    lane(drain, R3[drain], halves["A"][0].cols[1])

# ---------------------------------------------------------------------------------------
# PMOS mirrors in one VDD well: tails below the VDD rail, output sources above it, gates on IB
Y4B, Y4A = 127.2, 134.28
rect("NWell", 3.2, Y4B - 1.0, 104.9, Y4A + 5.02)
tap(3.9, Y4B + 5.2, 104.2, Y4B + 5.88, "VDD", False)
rect("Metal1", 0.0, Y4B + 5.25, 3.95, Y4B + 5.83, "VDD")

row_b = []
for x, ng, net, dy in ((23.0, 6, "cm9", 0.8), (37.58 + 0.8, 12, "tail", 2.0),
                       (67.24 + 0.8, 6, "cm10", 3.2)):
    mos = Mos("pmosHV", x, Y4B, 4 * ng, 2, ng)
    mos.gate_bar("bottom", "IB")
    mos.vias(range(1, ng + 1, 2), Y4B + dy, net)
    lane(net, Y4B + dy, mos.cols[1])
    for k in range(0, ng + 1, 2):
        vwire("Metal1", mos.cols[k], mos.top - 0.1, Y4B + 5.3, 0.16, "VDD")
    row_b.append(mos)
rect("Metal1", row_b[0].bar_x, row_b[0].bar_y - 0.15, row_b[2].bar_x, row_b[0].bar_y + 0.15, "IB")
via1(row_b[2].bar_x, row_b[2].bar_y, "IB")
lane("IB", row_b[2].bar_y, row_b[2].bar_x)

row_a = []
for x, ng, net, dy in ((4.0, 20, "OUTP", 1.0), (52.7, 1, "IB", None), (56.18, 20, "OUTN", 3.0)):
    mos = Mos("pmosHV", x, Y4A, 4 * ng, 2, ng)
    mos.gate_bar("top", "IB")
    if dy is None:
        mos.to_bar(1, "IB")
    else:
        mos.vias(range(1, ng + 1, 2), Y4A + dy, net)
        lane(net, Y4A + dy, mos.cols[1])
    for k in range(0, ng + 1, 2):
        vwire("Metal1", mos.cols[k], Y4B + 5.8, mos.y + 0.1, 0.16, "VDD")
    row_a.append(mos)
rect("Metal1", row_a[0].bar_x, row_a[0].bar_y - 0.15, row_a[2].bar_x, row_a[0].bar_y + 0.15, "IB")
via1(row_a[2].bar_x, row_a[2].bar_y, "IB")
lane("IB", row_a[2].bar_y, row_a[2].bar_x)

# ---------------------------------------------------------------------------------------
# capacitors, mirrored about the middle: Miller P, feedforward P, feedforward N, Miller N.
# Each side's top plates are joined in TopMetal1 and brought down beside the channel.
XK = 141.5
caps = [("ccn", 40, XK, 1.0), ("cfn", 34, XK + 3.0, 43.6), ("cfp", 34, XK + 3.0, 80.2),
        ("ccp", 40, XK, 116.8)]
bottom_net = {"ccn": "ccn", "cfn": "SN", "cfp": "SP", "ccp": "ccp"}
for name, size, cx, cy in caps:
    pcell("cmim", cx, cy, w=f"{size}u", l=f"{size}u")
    net = bottom_net[name]
    ym = cy + size / 2
    rect("Metal5", TRACK[net] - 0.45, ym - 0.5, cx - 0.3, ym + 0.5, net)
    to_stack(net, ym)

for net, y1, y2 in (("OUTN", 39.4, 44.6), ("OUTP", 113.2, 118.4)):
    ym = (y1 + y2) / 2
    rect("TopMetal1", TRACK[net] - 1.0, y1, XK + 39.53, y2)
    cut("TopVia1", TRACK[net], ym, 0.21)
    rect("Metal5", TRACK[net] - 0.6, ym - 0.6, TRACK[net] + 0.6, ym + 0.6, net)
    to_stack(net, ym)

WIDTH = XK + 41.6
HEIGHT = 158.4

# ---------------------------------------------------------------------------------------
# tracks, with the ports that leave through the edges
to_bottom = {"VSS", "CMS", "SP", "SN"}
to_top = {"IB", "CMG", "VCM", "OUTP", "OUTN"}
for net, (low, high) in track_span.items():
    y1 = 0.0 if net in to_bottom else low - 0.3
    y2 = HEIGHT if net in to_top else high + 0.3
    vwire("Metal3", TRACK[net], y1, y2, 0.44, net)

# every device is a 3.3 V one, so one thick-oxide layer covers the block
rect("ThickGateOx", 0.0, 0.0, WIDTH, HEIGHT)


for net in ("INP", "INN"):
    port(net, "Metal2", 0.0, BOTTOM[net] - 0.2, 1.0, BOTTOM[net] + 0.2)
for net in ("GP", "GN"):
    port(net, "Metal2", 0.0, R3[net] - 0.2, 1.0, R3[net] + 0.2)
port("VDD", "Metal1", 0.0, Y4B + 5.25, 1.0, Y4B + 5.83)
for net in to_bottom:
    port(net, "Metal3", TRACK[net] - 0.22, 0.0, TRACK[net] + 0.22, 1.0)
for net in to_top:
    port(net, "Metal3", TRACK[net] - 0.22, HEIGHT - 1.0, TRACK[net] + 0.22, HEIGHT)

finish(box=(-3.0, -3.0, WIDTH + 3.0, HEIGHT + 3.0), size=(1100, 960))
