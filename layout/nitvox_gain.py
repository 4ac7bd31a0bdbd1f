"""Layout of nitvox_gain: kit PCells placed and wired at hand-chosen coordinates (um)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (begin, finish, hwire, Mos, pcell, port, rect, ring, strip_via, tap, via1,
    via2, via_up, vwire)  # noqa: E402

layout, top = begin("nitvox_gain")


# ---------------------------------------------------------------------------------------
# floorplan: the PMOS mirror row at the bottom, then the input and CMFB pairs, a routing
# channel, the NMOS row, and the resistor arrays at the top with the Miller capacitors over
# the side columns. The P half sits left of the centre line and the N half right of it,
# mirrored.
WIDTH = 136.0
XC = WIDTH / 2


def mirror(x):
    return 2 * XC - x


# channel: one Metal2 track a net; every terminal reaches its track on its own Metal3 drop
CHANNEL = ["VSS", "IB", "CMS", "OUTP", "OUTN", "dp", "dn", "sdp", "sdn", "s12", "s13",
           "cmfb", "cmx", "cm9", "cm10", "tail", "VCM", "CMG"]
PAIRS = [("OUTP", "OUTN"), ("dp", "dn"), ("sdp", "sdn"), ("s12", "s13"), ("cmfb", "cmx"),
         ("cm9", "cm10")]
CH0 = 53.0
TRACK = {net: CH0 + k for k, net in enumerate(CHANNEL)}
track_span = {}
drops = []


def drop(net, x, y):
    """Via2 at (x, y) on Metal2, and a Metal3 drop from there to the net's channel track."""
    via2(x, y, net)
    ty = TRACK[net]
    via2(x, ty, net)
    vwire("Metal3", x, min(y, ty) - 0.2, max(y, ty) + 0.2, 0.4, net)
    drops.append((net, x))
    low, high = track_span.get(net, (x, x))
    track_span[net] = (min(low, x), max(high, x))


def drop1(net, x, y):
    """A drop that starts on Metal1."""
    via1(x, y, net)
    drop(net, x, y)


# ---------------------------------------------------------------------------------------
# PMOS mirror row in one VDD well, gates on IB along the top, sources down to the tie rail
PY = 5.2
RAIL = (3.12, 3.82)
row = [("xmsp", 180, 18, "OUTP"), ("xmcm9", 20, 2, "cm9"), ("xmtail", 80, 8, "tail"),
       ("xmb", 4, 1, "IB"), ("xmcm10", 20, 2, "cm10"), ("xmsn", 180, 18, "OUTN")]
span = sum(ng * 2.38 + 0.30 for _, _, ng, _ in row) + 1.2 * (len(row) - 1)
x = XC - span / 2
row_x1 = x
mirrors = {}
for name, w, ng, net in row:
    mos = Mos("pmosHV", x, PY, w, 2, ng)
    mirrors[name] = mos
    mos.gate_bar("top", "IB")
    for col in mos.cols[0::2]:
        rect("Metal1", col - 0.08, RAIL[1] - 0.1, col + 0.08, PY, "VDD")
    if name == "xmb":
        # diode: drain up through its own bar to the IB bus
        rect("Metal1", mos.fingers[0][0] + 0.7, PY + 4.2, mos.cols[1] + 0.08, PY + 4.5, "IB")
        rect("Metal1", mos.cols[1] - 0.08, PY + 4.0, mos.cols[1] + 0.08, PY + 10.5, "IB")
    else:
        mos.bus(range(1, ng + 1, 2), PY + 5.0, net)
    x = mos.x2 + 1.2
row_x2 = x - 1.2
gate_y = PY + 10.35
rect("Metal1", mirrors["xmsp"].fingers[0][0], gate_y - 0.15, mirrors["xmsn"].fingers[-1][1],
     gate_y + 0.15, "IB")

drop("OUTP", mirrors["xmsp"].cols[9], PY + 5.0)
drop("cm9", mirrors["xmcm9"].cols[1], PY + 5.0)
drop("tail", mirrors["xmtail"].cols[3], PY + 5.0)
drop("tail", mirrors["xmtail"].cols[7], PY + 5.0)
drop("cm10", mirrors["xmcm10"].cols[1], PY + 5.0)
drop("OUTN", mirrors["xmsn"].cols[9], PY + 5.0)
drop1("IB", mirrors["xmb"].cols[1] + 1.0, gate_y)

rect("NWell", row_x1 - 1.0, 2.5, row_x2 + 1.0, 16.6)
tap(row_x1 - 0.3, RAIL[0], row_x2 + 0.3, RAIL[1], "VDD", False)
rect("Metal1", 0.0, RAIL[0] + 0.05, row_x1, RAIL[1] - 0.05, "VDD")

# ---------------------------------------------------------------------------------------
# input pair, A B B A with a dummy at each end, in one n-well on the tail; A is xm1 (GP,
# drain dn) and B is xm2 (GN, drain dp), so both centroids sit on the centre line
py = 24.0
units = [("dummy", 3.68), ("A", 17.2), ("B", 17.2), ("B", 17.2), ("A", 17.2), ("dummy", 3.68)]
pair_width = sum(width for _, width in units) + 0.8 * (len(units) - 1)
px = XC - pair_width / 2
bus_y = {"tail": py + 3.0, "dn": py + 10.0, "dp": py + 17.0}
gp_y = py - 1.4
x = px
pair = []
for role, width in units:
    if role == "dummy":
        mos = Mos("pmosHV", x, py, 20, 3, 1)
        _, cy = mos.gate_bar("bottom", "tail")
        for col in mos.cols:
            rect("Metal1", col - 0.08, cy - 0.15, col + 0.08, py, "tail")
            strip_via(col, bus_y["tail"], "tail")
        rect("Metal1", mos.cols[0] - 0.08, cy - 0.15, mos.cols[-1] + 0.08, cy + 0.15, "tail")
    else:
        mos = Mos("pmosHV", x, py, 100, 3, 5)
        drain = "dn" if role == "A" else "dp"
        mos.bus([0, 2, 4], bus_y["tail"], "tail")
        mos.bus([1, 3, 5], bus_y[drain], drain)
        _, cy = mos.gate_bar("bottom", "GP" if role == "A" else "GN")
        if role == "A":
            xs = (mos.fingers[2][0] + mos.fingers[2][1]) / 2
            vwire("Metal1", xs, gp_y - 0.2, cy, 0.4, "GP")
            via1(xs, gp_y, "GP")
    pair.append((role, mos))
    x = mos.x2 + 0.8

# gate links: B bars joined on Metal1 across the middle, A bars on Metal2 below them
b1, b2 = pair[2][1], pair[3][1]
rect("Metal1", sum(b1.fingers[-1]) / 2, py - 0.5, sum(b2.fingers[0]) / 2, py - 0.2, "GN")
a1, a2 = pair[1][1], pair[4][1]
hwire("Metal2", sum(a1.fingers[2]) / 2 - 0.2, sum(a2.fingers[2]) / 2 + 0.2, gp_y, 0.4, "GP")

# buses across the pair, tail out to its tie ring
hwire("Metal2", px - 1.5, pair[-1][1].x2, bus_y["tail"], 0.5, "tail")
hwire("Metal2", a1.cols[1] - 0.2, a2.cols[5] + 0.2, bus_y["dn"], 0.5, "dn")
hwire("Metal2", b1.cols[1] - 0.2, b2.cols[5] + 0.2, bus_y["dp"], 0.5, "dp")
via1(px - 1.5, bus_y["tail"], "tail")

rect("NWell", px - 2.42, py - 3.42, px + pair_width + 2.42, py + 22.22)
ring(px - 1.8, py - 2.8, px + pair_width + 1.8, py + 21.6, 0.6, "tail", False)

drop("tail", px + 10.0, bus_y["tail"])
drop("tail", px + pair_width - 10.0, bus_y["tail"])
drop("dn", a1.cols[3], bus_y["dn"])
drop("dn", a2.cols[1], bus_y["dn"])
drop("dp", b1.cols[3] + 1.2, bus_y["dp"])
drop("dp", b2.cols[3] - 1.2, bus_y["dp"])

# GP and GN rise side by side to the top edge, past the channel and the arrays
GP_X, GN_X = XC - 3.0, XC + 3.0
via2(GP_X, gp_y, "GP")
via1(GN_X, py - 0.35, "GN")
via2(GN_X, py - 0.35, "GN")

# ---------------------------------------------------------------------------------------
# CMFB pair, each device in its own well tied to its source: xm9 (CMG) left, xm10 (VCM) right
for side in ("P", "N"):
    source, gate, drain = ("cm9", "CMG", "cmfb") if side == "P" else ("cm10", "VCM", "cmx")
    cx = 10.0 if side == "P" else mirror(10.0 + 5.06)
    cy0 = py + 4.0
    mos = Mos("pmosHV", cx, cy0, 20, 2, 2)
    _, gy = mos.gate_bar("bottom", gate)
    for col in (mos.cols[0], mos.cols[2]):
        rect("Metal1", col - 0.08, cy0 + 10.0, col + 0.08, cy0 + 11.6, source)
    strip_via(mos.cols[1], cy0 + 5.0, drain)
    rect("NWell", cx - 2.42, cy0 - 2.42, mos.x2 + 2.42, cy0 + 12.62)
    ring(cx - 1.8, cy0 - 1.8, mos.x2 + 1.8, cy0 + 12.0, 0.6, source, False)
    if side == "P":
        via1(mos.fingers[0][0] - 0.3, gy - 0.3, gate)
        rect("Metal1", mos.fingers[0][0] - 0.5, gy - 0.15, mos.fingers[0][1], gy + 0.15, gate)
        drop(gate, mos.fingers[0][0] - 0.3, gy - 0.3)
        drop(drain, mos.cols[1], cy0 + 5.0)
        drop1(source, mos.x2 + 1.5, cy0 + 11.7)
    else:
        via1(mos.fingers[-1][1] + 0.3, gy - 0.3, gate)
        rect("Metal1", mos.fingers[-1][0], gy - 0.15, mos.fingers[-1][1] + 0.5, gy + 0.15, gate)
        drop(gate, mos.fingers[-1][1] + 0.3, gy - 0.3)
        drop(drain, mos.cols[1], cy0 + 5.0)
        drop1(source, cx - 1.5, cy0 + 11.7)

# substrate ring around the pair row
ring(1.0, 18.5, WIDTH - 1.0, 48.5, 0.7, "VSS", True)
drop1("VSS", 2.5, 48.15)
drop1("VSS", WIDTH - 2.5, 48.15)

# ---------------------------------------------------------------------------------------
# NMOS row: output drivers, CMFB diodes and first-stage loads, mirrored about the centre
ny = 77.0
order = [("xm5", 20, 1, 2), ("xm12", 40, 8, 2), ("xm4", 80, 8, 4)]
widths = [ng * (l + 0.38) + 0.30 for _, _, l, ng in order]
x = XC - 1.0 - sum(widths) - 1.5 * 2
nmos = {}
for (name, w, l, ng), width in zip(order, widths):
    nmos[name] = Mos("nmosHV", x, ny, w, l, ng)
    partner = {"xm5": "xm6", "xm12": "xm13", "xm4": "xm3"}[name]
    nmos[partner] = Mos("nmosHV", mirror(x + width), ny, w, l, ng)
    x += width + 1.5

for side in ("P", "N"):
    drv, dio, load = ("xm5", "xm12", "xm4") if side == "P" else ("xm6", "xm13", "xm3")
    out, d_in, d_own = ("OUTP", "dp", "dp") if side == "P" else ("OUTN", "dn", "dn")
    s_load, s_dio, g_dio = ("sdp", "s12", "cmfb") if side == "P" else ("sdn", "s13", "cmx")
    m = (lambda x: x) if side == "P" else mirror
    # driver: sources to the ring, drain down to the channel, gate from the outer end
    mos = nmos[drv]
    for col in (mos.cols[0], mos.cols[2]):
        rect("Metal1", col - 0.08, ny - 2.15, col + 0.08, ny, "VSS")
    strip_via(mos.cols[1], ny + 5.0, out)
    drop(out, mos.cols[1], ny + 5.0)
    _, gy = mos.gate_bar("top", d_in)
    outer = min(mos.fingers[0][0], mos.fingers[-1][1]) if side == "P" else max(mos.fingers[-1][1], mos.fingers[0][0])
    gx = m(m(outer) - 1.2)
    rect("Metal1", gx, gy - 0.15, (mos.fingers[0][0] + mos.fingers[0][1]) / 2, gy + 0.15, d_in)
    drop1(d_in, gx, gy)
    # diode: drain column up to its own gate bar
    mos = nmos[dio]
    mos.bus([0, 2], ny + 5.0, s_dio)
    drop(s_dio, mos.cols[0] if side == "P" else mos.cols[2], ny + 5.0)
    _, gy = mos.gate_bar("top", g_dio)
    rect("Metal1", mos.cols[1] - 0.08, ny + 19.0, mos.cols[1] + 0.08, gy + 0.15, g_dio)
    if side == "N":
        drop1("cmx", mos.cols[1] + 3.0, gy)
    # load
    mos = nmos[load]
    mos.bus([0, 2, 4], ny + 5.0, s_load)
    mos.bus([1, 3], ny + 14.0, d_own)
    drop(s_load, mos.cols[4] if side == "P" else mos.cols[0], ny + 5.0)
    drop(d_own, mos.cols[1] if side == "P" else mos.cols[3], ny + 14.0)
    mos.gate_bar("top", "cmfb")

# one cmfb bar from the xm12 diode across both loads
gy = ny + 20.35
rect("Metal1", nmos["xm12"].cols[1] - 0.08, gy - 0.15, nmos["xm3"].fingers[-1][1] - 2.0, gy + 0.15, "cmfb")
drop1("cmfb", XC, gy)

ring(1.0, ny - 2.5, WIDTH - 1.0, ny + 22.2, 0.7, "VSS", True)
drop1("VSS", 2.5, ny - 2.15)
drop1("VSS", WIDTH - 2.5, ny - 2.15)

# ---------------------------------------------------------------------------------------
# feedback array: Rin of both sides at the centre, the twelve Rf units of each side at
# mirrored places about it, a dummy at each end and the 400 Ohm segments beyond them.
# Slot 14 holds xrip and slot 15 xrin; P units fill the even slots left of them and the odd
# ones right, N units the rest, so each side's Rf centroid falls on its own Rin.
RY = 106.0
UNIT_L = 77.57
PITCH = 2.0


def slot_x(slot):
    return XC + (slot - 14.5) * PITCH


P_STRING = [16, 18, 20, 22, 24, 26, 12, 10, 8, 6, 4, 2]
N_STRING = [13, 11, 9, 7, 5, 3, 17, 19, 21, 23, 25, 27]
RF_SLOTS = P_STRING + N_STRING
TOP_HEAD = RY + UNIT_L + 0.28
BOTTOM_HEAD = RY - 0.28
T1, T2, T3, T4 = RY + 79.2, RY + 80.4, RY + 81.6, RY + 82.8
B1, B2, B3 = RY - 1.6, RY - 2.8, RY - 4.0


def place_unit(slot):
    pcell("rppd", slot_x(slot) - 0.5, RY, w="1u", l=f"{UNIT_L}u", b=0)


def head_link(slot_a, slot_b, end, track, net):
    """Metal1 stubs from two heads to a Metal2 track, and the track between them."""
    head = TOP_HEAD if end == "top" else BOTTOM_HEAD
    for slot in (slot_a, slot_b):
        vwire("Metal1", slot_x(slot), min(head, track) - 0.2, max(head, track) + 0.2, 0.4, net)
        via1(slot_x(slot), track, net)
    hwire("Metal2", min(slot_x(slot_a), slot_x(slot_b)) - 0.2,
          max(slot_x(slot_a), slot_x(slot_b)) + 0.2, track, 0.4, net)


for slot in [14, 15] + RF_SLOTS:
    place_unit(slot)


def string(slots, sum_net, sum_slot, side):
    """Serpentine through the units: top links on one track, bottom links on another."""
    top_track, bottom_track, return_track = (T1, B1, T3) if side == "P" else (T2, B2, T4)
    prefix = "fp" if side == "P" else "fn"
    head_link(sum_slot, slots[0], "top", top_track, sum_net)
    end = "bottom"
    for k in range(len(slots) - 1):
        net = f"{prefix}{k + 1}"
        track = bottom_track if end == "bottom" else (return_track if k == 5 else top_track)
        head_link(slots[k], slots[k + 1], end, track, net)
        end = "top" if end == "bottom" else "bottom"
    return end


string(P_STRING, "SUMP", 14, "P")
string(N_STRING, "SUMN", 15, "N")

# 400 Ohm segments beside the outer dummies, top ends on the last units of their strings
for side in ("P", "N"):
    slot = 0 if side == "P" else 29
    last = P_STRING[-1] if side == "P" else N_STRING[-1]
    out, net = ("OUTP", "fp12") if side == "P" else ("OUTN", "fn12")
    pcell("rppd", slot_x(slot) - 0.5, RY + UNIT_L - 1.28, w="1u", l="1.28u", b=0)
    head_link(last, slot, "top", T1 if side == "P" else T2, net)
    vwire("Metal1", slot_x(slot), B3 - 0.2, RY + UNIT_L - 1.28 - 0.13, 0.4, out)
    drop1(out, slot_x(slot), B3)

# dummies, both ends to the substrate ring
ARRAY_RING = (slot_x(0) - 2.5, RY - 5.5, slot_x(29) + 2.5, RY + 85.0)
for slot in (1, 28):
    place_unit(slot)
    vwire("Metal1", slot_x(slot), ARRAY_RING[1] + 0.35, BOTTOM_HEAD, 0.4, "VSS")
    vwire("Metal1", slot_x(slot), TOP_HEAD, ARRAY_RING[3] - 0.35, 0.4, "VSS")
ring(*ARRAY_RING, 0.7, "VSS", True)
drop1("VSS", ARRAY_RING[0] + 0.35, ARRAY_RING[1] + 0.35)
drop1("VSS", ARRAY_RING[2] - 0.35, ARRAY_RING[1] + 0.35)

# input ends: down to B3, a short jog out, then up to the top edge beside SUMP and SUMN
HEIGHT = ARRAY_RING[3] + 1.0
for slot, net, x_out in ((14, "INP", XC - 2.0), (15, "INN", XC + 2.0)):
    vwire("Metal1", slot_x(slot), B3 - 0.2, BOTTOM_HEAD + 0.2, 0.4, net)
    via1(slot_x(slot), B3, net)
    hwire("Metal2", min(slot_x(slot), x_out) - 0.2, max(slot_x(slot), x_out) + 0.2, B3, 0.4, net)
    via2(x_out, B3, net)
    vwire("Metal3", x_out, B3 - 0.2, HEIGHT, 0.4, net)

# summing nodes leave as an equal pair toward the DAC's edge
via2(slot_x(14), T1, "SUMP")
vwire("Metal3", slot_x(14), T1 - 0.2, HEIGHT, 0.4, "SUMP")
via2(slot_x(15), T2, "SUMN")
vwire("Metal3", slot_x(15), T1 - 0.2, HEIGHT, 0.4, "SUMN")
vwire("Metal3", GP_X, gp_y - 0.2, HEIGHT, 0.4, "GP")
vwire("Metal3", GN_X, gp_y - 0.2, HEIGHT, 0.4, "GN")

# ---------------------------------------------------------------------------------------
# CM sense, source degeneration, CMFB and nulling resistors: straight segments in series, in
# two columns outside the array ring. Every series group has an even count, so both ends sit
# at the bottom and drop to the channel. A nulling resistor's top end rises to the Miller
# capacitor's bottom plate above it.
AUX = {
    "P": [("xrsp", 6, 0.5, 81.0, "OUTP", "CMS"), ("xrs4", 2, 1.0, 46.55, "sdp", "VSS"),
          ("xrdeg", 4, 0.5, 78.725, "cm9", "cm10"), ("xrs12", 4, 1.0, 46.65, "s12", "VSS")],
    "N": [("xrsn", 6, 0.5, 81.0, "OUTN", "CMS"), ("xrs3", 2, 1.0, 46.55, "sdn", "VSS"),
          ("xrs13", 4, 1.0, 46.65, "s13", "VSS")],
}
AUX["P"].append(("xrzp", 1, 1.0, 11.4, "dp", "ccp"))
AUX["N"] += [None] * 4 + [("xrzn", 1, 1.0, 11.4, "dn", "ccn")]
# ends whose straight drop would meet the NMOS row's own drops move sideways first
JOGS = {("xrdeg", 1): (7.0, RY - 3.0), ("xrs12", 0): (8.0, RY - 4.0), ("xrzp", 0): (5.0, RY - 3.0),
        ("xrs3", 1): (mirror(6.5), RY - 3.0), ("xrs13", 1): (mirror(7.5), RY - 4.0),
        ("xrzn", 0): (mirror(5.0), RY - 3.0)}
for side, groups in AUX.items():
    m = (lambda x: x) if side == "P" else mirror
    j = 0
    for group in groups:
        if group is None:
            j += 1
            continue
        name, count, w, length, end_a, end_b = group
        xs = [m(34.0 - 2.0 * (j + k)) for k in range(count)]
        for k, xk in enumerate(xs):
            pcell("rppd", xk - w / 2, RY, w=f"{w}u", l=f"{length}u", b=0)
        top_head, bottom_head = RY + length + 0.28, RY - 0.28
        for k in range(count - 1):
            head = top_head if k % 2 == 0 else bottom_head
            net = f"{name}_{k}"
            rect("Metal1", min(xs[k], xs[k + 1]) - w / 2 + 0.02, head - 0.15,
                 max(xs[k], xs[k + 1]) + w / 2 - 0.02, head + 0.15, net)
        if count == 1:
            vwire("Metal1", xs[0], top_head - 0.2, RY + 16.0, 0.4, end_b)
            via_up(xs[0], RY + 16.0, end_b)
        ends = ((xs[0], end_a),) if count == 1 else ((xs[0], end_a), (xs[-1], end_b))
        for end, (xk, net) in enumerate(ends):
            if (name, end) in JOGS:
                x_drop, y_jog = JOGS[(name, end)]
                vwire("Metal1", xk, y_jog - 0.2, bottom_head, 0.4, net)
                via1(xk, y_jog, net)
                hwire("Metal2", min(xk, x_drop) - 0.2, max(xk, x_drop) + 0.2, y_jog, 0.4, net)
                drop(net, x_drop, y_jog)
            else:
                vwire("Metal1", xk, RY - 2.2, bottom_head, 0.4, net)
                drop1(net, xk, RY - 2.0)
        j += count

# ---------------------------------------------------------------------------------------
# Miller capacitors, each two equal 2 pF units stacked over its side column. The plates of
# the two units are strapped, the bottom plate meets the nulling resistor's stack, and the top
# plate leaves through a TopMetal1 tongue above onto a Metal5 island.
CAP = 36.47
for side in ("P", "N"):
    out, cc = ("OUTP", "ccp") if side == "P" else ("OUTN", "ccn")
    m = (lambda x: x) if side == "P" else mirror
    cap_x = 0.6 if side == "P" else mirror(0.6 + CAP)
    lower, upper = RY + 1.0, RY + 39.5
    for cap_y in (lower, upper):
        pcell("cmim", cap_x, cap_y, w=f"{CAP}u", l=f"{CAP}u")
    rect("Metal5", cap_x - 0.6, lower + CAP, cap_x + CAP + 0.6, upper, cc)
    rect("TopMetal1", cap_x + 2.0, lower + CAP - 1.0, cap_x + CAP - 2.0, upper + 1.0)

    tx = m(29.0)
    top_y = upper + CAP
    rect("TopMetal1", tx - 1.0, top_y - 1.6, tx + 1.0, top_y + 6.0)
    rect("TopVia1", tx - 0.21, top_y + 4.9 - 0.21, tx + 0.21, top_y + 4.9 + 0.21)
    rect("Metal5", tx - 0.6, top_y + 4.3, tx + 0.6, top_y + 5.5, out)
    for cut in ("Via4", "Via3"):
        for dx in (-0.22, 0.22):
            rect(cut, tx + dx - 0.095, top_y + 4.9 - 0.095, tx + dx + 0.095, top_y + 4.9 + 0.095)
    rect("Metal4", tx - 0.45, top_y + 4.45, tx + 0.45, top_y + 5.35, out)
    rect("Metal3", tx - 0.45, top_y + 4.45, tx + 0.45, top_y + 5.35, out)
    drop(out, tx, top_y + 4.9)

# ---------------------------------------------------------------------------------------
# channel tracks, with the ports that leave through the side edges
LEFT_PORTS = ["VSS", "OUTP", "CMS", "IB"]
RIGHT_PORTS = ["OUTN", "VCM", "CMG"]
for net in LEFT_PORTS:
    track_span[net] = (0.0, track_span[net][1])
for net in RIGHT_PORTS:
    track_span[net] = (track_span[net][0], WIDTH)
# each pair of tracks spans the same length, mirrored
for a, b in PAIRS:
    (a1, a2), (b1, b2) = track_span[a], track_span[b]
    track_span[a] = (min(a1, mirror(b2)), max(a2, mirror(b1)))
    track_span[b] = (min(b1, mirror(a2)), max(b2, mirror(a1)))
for net, (low, high) in track_span.items():
    x1 = low if low == 0.0 else low - 0.2
    x2 = high if high == WIDTH else high + 0.2
    hwire("Metal2", x1, x2, TRACK[net], 0.4, net)

# every device is a 3.3 V one, so one thick-oxide layer covers the block
rect("ThickGateOx", 0.0, 0.0, WIDTH, HEIGHT)


for net in LEFT_PORTS:
    port(net, "Metal2", 0.0, TRACK[net] - 0.2, 1.0, TRACK[net] + 0.2)
for net in RIGHT_PORTS:
    port(net, "Metal2", WIDTH - 1.0, TRACK[net] - 0.2, WIDTH, TRACK[net] + 0.2)
for net, x in (("GP", GP_X), ("INP", XC - 2.0), ("SUMP", slot_x(14)),
               ("SUMN", slot_x(15)), ("INN", XC + 2.0), ("GN", GN_X)):
    port(net, "Metal3", x - 0.2, HEIGHT - 1.0, x + 0.2, HEIGHT)
port("VDD", "Metal1", 0.0, RAIL[0] + 0.05, 1.0, RAIL[1] - 0.05)

finish(box=(-4.0, -3.0, WIDTH + 4.0, HEIGHT + 3.0), size=(600, int(600 * (HEIGHT + 6.0) / (WIDTH + 8.0))))
