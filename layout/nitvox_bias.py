"""Layout of nitvox_bias: kit PCells placed and wired at hand-chosen coordinates (um)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (begin, finish, hwire, Mos, pcell, port, rect, ring, strip_via, tap, via1,
    via2, via_up, vwire)  # noqa: E402

layout, top = begin("nitvox_bias")


def via12(x, y, net):
    """Via1 and Via2 stacked, Metal1 to Metal3."""
    via1(x, y, net)
    via2(x, y, net)


def top_plate_down(x, y, net):
    """TopVia1 from a top plate's tongue onto a Metal5 island, then down to Metal3."""
    rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("Metal5", x - 0.6, y - 0.6, x + 0.6, y + 0.6, net)
    for cut in ("Via4", "Via3"):
        for dx in (-0.22, 0.22):
            rect(cut, x + dx - 0.095, y - 0.095, x + dx + 0.095, y + 0.095)
    rect("Metal4", x - 0.45, y - 0.45, x + 0.45, y + 0.45, net)
    rect("Metal3", x - 0.45, y - 0.45, x + 0.45, y + 0.45, net)


WIDTH = 172.0
HEIGHT = 147.5

# ---------------------------------------------------------------------------------------
# capacitors along the bottom: the tap filter, then the Miller capacitor as two 4 pF units
# whose bottom plates abut and whose top plates are bridged
pcell("cmim", 1.0, 1.0, w="57.7u", l="57.7u")
pcell("cmim", 64.0, 1.0, w="51.6u", l="51.6u")
pcell("cmim", 117.4, 1.0, w="51.6u", l="51.6u")
rect("Metal5", 116.0, 20.0, 117.0, 30.0, "cz")
rect("TopMetal1", 115.0, 20.0, 118.0, 30.0)

# tap filter top plate up to the tap, bottom plate to VSS
rect("TopMetal1", 28.0, 50.0, 30.0, 63.5)
top_plate_down(29.0, 62.5, "tap")
rect("Metal5", 45.0, 58.0, 47.0, 63.0, "VSS")
via_up(46.0, 62.3, "VSS")
vwire("Metal1", 46.0, 62.0, 68.7, 0.5, "VSS")

# Miller top plates to VCM, bottom plates to the nulling resistor
rect("TopMetal1", 100.0, 50.0, 102.0, 57.5)
top_plate_down(101.0, 56.5, "VCM")
rect("Metal5", 96.4, 52.0, 98.1, 58.0, "cz")
via_up(97.25, 57.2, "cz")

# nulling resistor between cz and x
rz_x, rz_y = 97.0, 62.5
pcell("rppd", rz_x, rz_y, w="0.5u", l="7.6u", b=0)
vwire("Metal1", rz_x + 0.25, 57.2, rz_y - 0.2, 0.3, "cz")
via1(rz_x + 0.25, rz_y + 7.9, "x")

# ---------------------------------------------------------------------------------------
# VREF/2 divider: eight 12.5 kOhm units and a dummy at each end, upper (U) and lower (L)
# halves as U L L U L U U L so both halves share one centroid and the tap stays at VREF/2
res_y = 72.0
res_len = 48.0
res_x = {k: 6.0 + 2.5 * (k + 1) for k in range(-1, 9)}
for k, x in res_x.items():
    pcell("rppd", x, res_y, w="1u", l="48u", b=0)
bottom_head = res_y - 0.28
top_head = res_y + res_len + 0.28

# unit by position: chain index i joins n(i-1) to n(i); odd units run down, even units up
chain = ["VREF", "r1", "r2", "r3", "tap", "r5", "r6", "r7", "VSS"]
order = [1, 5, 6, 2, 7, 3, 4, 8]
ends = {}
for pos, i in enumerate(order):
    upper, lower = (chain[i - 1], chain[i]) if i % 2 else (chain[i], chain[i - 1])
    ends[pos] = (upper, lower)

# bottom links: r5 and r3 join neighbours at the heads, r1 and r7 on one Metal2 track
for a, b in ((1, 2), (5, 6)):
    hwire("Metal1", res_x[a] + 0.02, res_x[b] + 0.98, bottom_head, 0.3, ends[a][1])
track_bottom = 69.0
for net in ("r1", "r7"):
    spots = [pos for pos in range(8) if ends[pos][1] == net]
    for pos in spots:
        vwire("Metal1", res_x[pos] + 0.5, track_bottom - 0.2, bottom_head, 0.3, net)
        via1(res_x[pos] + 0.5, track_bottom, net)
    hwire("Metal2", res_x[min(spots)] + 0.3, res_x[max(spots)] + 0.7, track_bottom, 0.4, net)

# top tracks: tap, r6 and r2; VREF out to the left edge, VSS onto the dummies' track
track_top = {"tap": 122.5, "r6": 123.5, "r2": 124.5, "VSS": 125.7, "VREF": 127.5}
for pos in range(8):
    net = ends[pos][0]
    vwire("Metal1", res_x[pos] + 0.5, top_head - 0.15, track_top[net] + 0.2, 0.3, net)
    via1(res_x[pos] + 0.5, track_top[net], net)
for net in ("tap", "r6", "r2"):
    spots = [pos for pos in range(8) if ends[pos][0] == net]
    hwire("Metal2", res_x[min(spots)] + 0.3, res_x[max(spots)] + 0.7, track_top[net], 0.4, net)
hwire("Metal2", 0.0, res_x[0] + 0.7, track_top["VREF"], 0.4, "VREF")

# dummies: both heads on VSS through a Metal1 strap beside the body
for k, side in ((-1, -0.9), (8, 1.3)):
    xs = res_x[k] + side
    vwire("Metal1", xs, bottom_head - 0.15, top_head + 0.15, 0.3, "VSS")
    hwire("Metal1", min(xs, res_x[k] + 0.02), max(xs, res_x[k] + 0.98), bottom_head, 0.3, "VSS")
    hwire("Metal1", min(xs, res_x[k] + 0.02), max(xs, res_x[k] + 0.98), top_head, 0.3, "VSS")
    vwire("Metal1", res_x[k] + 0.5, top_head, track_top["VSS"] + 0.2, 0.3, "VSS")
    via1(res_x[k] + 0.5, track_top["VSS"], "VSS")
hwire("Metal2", res_x[-1] + 0.3, res_x[8] + 0.7, track_top["VSS"], 0.4, "VSS")

# tap: the filter capacitor comes up on Metal3, the track runs on to the pair's gates
vwire("Metal3", 29.0, 62.5, track_top["tap"], 0.5, "tap")
via2(29.0, track_top["tap"], "tap")

# ---------------------------------------------------------------------------------------
# VCM buffer input pair, A B B A with a dummy at each end, in one n-well on cs
px, py = 44.0, 72.08
# a cs tie strip down the middle gap keeps every finger within the latch-up tie distance
unit_x = [0.0, 4.48, 12.34, 21.8, 29.66, 37.52]
span = 43.0
roles = ["dummy", "inp", "inn", "inn", "inp", "dummy"]
pair = []
for ux, role in zip(unit_x, roles):
    if role == "dummy":
        pair.append((role, Mos("pmosHV", px + ux, py, 50, 3, 1)))
    else:
        pair.append((role, Mos("pmosHV", px + ux, py, 100, 3, 2)))

bus_y = {"cs": py + 5.0, "x": py + 20.0, "y": py + 35.0}
tap_y = track_top["tap"]
fb_y = py - 0.75
for role, mos in pair:
    if role == "dummy":
        _, cy = mos.gate_bar("bottom", "cs")
        for xc in mos.cols:
            rect("Metal1", xc - 0.08, cy - 0.15, xc + 0.08, py, "cs")
            strip_via(xc, bus_y["cs"], "cs")
        rect("Metal1", mos.cols[0] - 0.08, cy - 0.15, mos.cols[-1] + 0.08, cy + 0.15, "cs")
        continue
    drain = "x" if role == "inp" else "y"
    strip_via(mos.cols[0], bus_y["cs"], "cs")
    strip_via(mos.cols[2], bus_y["cs"], "cs")
    strip_via(mos.cols[1], bus_y[drain], drain)
    if role == "inp":
        fx1, fx2 = mos.fingers[0][0], mos.fingers[-1][1]
        rect("GatPoly", fx1, mos.top + 0.10, fx2, mos.top + 0.57)
        for a, b in mos.fingers:
            xc = (a + b) / 2
            rect("Cont", xc - 0.08, tap_y - 0.08, xc + 0.08, tap_y + 0.08)
        rect("Metal1", fx1 + 1.0, tap_y - 0.15, fx2 - 1.0, tap_y + 0.15, "tap")
        via1((fx1 + fx2) / 2, tap_y, "tap")
    else:
        _, cy = mos.gate_bar("bottom", "VCMFB")
        xv = (mos.fingers[0][1] + mos.fingers[1][0]) / 2
        rect("Metal1", xv - 0.2, fb_y - 0.2, xv + 0.2, cy + 0.15, "VCMFB")
        via1(xv, fb_y, "VCMFB")

# tap from the divider to the inp gates
hwire("Metal2", res_x[1] + 0.3, px + unit_x[4] + 3.73, tap_y, 0.4, "tap")

# well, its cs tie ring, and the substrate ring
rect("NWell", px - 2.42, py - 2.42, px + span + 0.62, py + 52.62)
ring(px - 1.8, py - 1.8, px + span, py + 52.0, 0.6, "cs", False)
tap(px + 20.3, py - 1.2, px + 20.9, py + 51.4, "cs", False)
rect("Metal1", px + 20.35, py - 1.6, px + 20.85, py + 51.8, "cs")
ring(px - 3.8, py - 3.8, px + span + 2.1, py + 54.2, 0.7, "VSS", True)
pair_ring_right = px + span + 2.1

# buses over the pair, out to the channel on the right
TRACK = {"cs": 90.8, "x": 92.0, "y": 93.2, "pb": 94.4, "vcn": 95.6}
track_span = {}


def to_track(net, x, y):
    """Metal2 from (x, y) to the net's channel track, with the via onto the track."""
    hwire("Metal2", min(x, TRACK[net]), max(x, TRACK[net]), y, 0.4, net)
    via2(TRACK[net], y, net)
    low, high = track_span.get(net, (y, y))
    track_span[net] = (min(low, y), max(high, y))


hwire("Metal2", px - 0.3, px + span, bus_y["cs"], 0.6, "cs")
via1(px + span - 0.3, bus_y["cs"], "cs")
to_track("cs", px + span - 0.2, bus_y["cs"])
hwire("Metal2", px + 4.0, px + span - 3.4, bus_y["x"], 0.6, "x")
to_track("x", px + span - 3.6, bus_y["x"])
hwire("Metal2", px + 12.0, px + span - 3.4, bus_y["y"], 0.6, "y")
to_track("y", px + span - 3.6, bus_y["y"])
hwire("Metal2", px + unit_x[2] + 3.33, WIDTH, fb_y, 0.4, "VCMFB")
to_track("x", rz_x + 0.25, rz_y + 7.9)

# ---------------------------------------------------------------------------------------
# NMOS row in its own substrate ring: mirror load side by side, second-stage driver, and
# the weak diode that sets the cascode gate
ny = 84.0
loaddio = Mos("nmosHV", 101.0, ny, 4, 20, 1)
loadout = Mos("nmosHV", 123.5, ny, 4, 20, 1)
drv = Mos("nmosHV", 147.0, ny, 20, 2, 4)
cndio = Mos("nmosHV", 159.5, ny, 1, 9, 1)

for mos in (loaddio, loadout):
    mos.gate_bar("top", "y")
    rect("Metal1", mos.cols[0] - 0.08, 80.1, mos.cols[0] + 0.08, ny, "VSS")
gy = loaddio.top + 0.35
hwire("Metal1", sum(loaddio.fingers[0]) / 2, sum(loadout.fingers[0]) / 2, gy, 0.3, "y")
rect("Metal1", loaddio.cols[1] - 0.08, ny, loaddio.cols[1] + 0.08, gy, "y")
via1(sum(loaddio.fingers[0]) / 2, gy, "y")
to_track("y", sum(loaddio.fingers[0]) / 2, gy)
strip_via(loadout.cols[1], ny + 2.0, "x")
to_track("x", loadout.cols[1], ny + 2.0)

# driver: gate on x through the load's drain, drains on VCM, sources to the ring
_, dgy = drv.gate_bar("top", "x")
hwire("Metal1", loadout.cols[1] - 0.08, sum(drv.fingers[0]) / 2, dgy, 0.3, "x")
rect("Metal1", loadout.cols[1] - 0.08, ny, loadout.cols[1] + 0.08, dgy, "x")
for col in drv.cols[0::2]:
    rect("Metal1", col - 0.08, 80.1, col + 0.08, ny, "VSS")
for col in drv.cols[1::2]:
    strip_via(col, ny + 1.0, "VCM")
hwire("Metal2", drv.cols[1] - 0.2, drv.cols[3] + 0.2, ny + 1.0, 0.4, "VCM")
via2(drv.cols[3], ny + 1.0, "VCM")
vwire("Metal3", drv.cols[3], 74.0, ny + 1.0, 0.5, "VCM")
via2(drv.cols[3], 74.0, "VCM")

# cascode-gate diode
_, cgy = cndio.gate_bar("top", "vcn")
rect("Metal1", cndio.cols[1] - 0.08, ny, cndio.cols[1] + 0.08, cgy + 0.15, "vcn")
hwire("Metal1", sum(cndio.fingers[0]) / 2, cndio.cols[1] + 0.08, cgy, 0.3, "vcn")
rect("Metal1", cndio.cols[0] - 0.08, 80.1, cndio.cols[0] + 0.08, ny, "VSS")
via1(sum(cndio.fingers[0]) / 2, cgy, "vcn")
vwire("Metal2", sum(cndio.fingers[0]) / 2, cgy, 96.0, 0.4, "vcn")
to_track("vcn", sum(cndio.fingers[0]) / 2, 96.0)

ring(98.0, 79.8, WIDTH - 1.0, 101.0, 0.7, "VSS", True)
hwire("Metal1", pair_ring_right - 0.35, 98.35, 81.0, 0.6, "VSS")

# VCM port line
hwire("Metal2", 100.8, WIDTH, 74.0, 0.4, "VCM")

# ---------------------------------------------------------------------------------------
# PMOS row in one VDD well: second-stage source, buffer tail, cascode-gate feed, pb diode
ry = 112.0
src = Mos("pmosHV", 100.0, ry, 60, 2, 15)
tail = Mos("pmosHV", 138.0, ry, 24, 2, 6)
pcn = Mos("pmosHV", 154.5, ry, 4, 2, 1)
pdio = Mos("pmosHV", 158.5, ry, 4, 2, 1)
rail_y1, rail_y2 = ry + 5.2, ry + 5.88

for mos in (src, tail, pcn, pdio):
    mos.gate_bar("bottom", "pb")
pgy = ry - 0.35
rect("Metal1", src.fingers[0][0], pgy - 0.15, pdio.cols[1] + 0.08, pgy + 0.15, "pb")
rect("Metal1", pdio.cols[1] - 0.08, pgy, pdio.cols[1] + 0.08, ry, "pb")
via1(src.fingers[0][0] + 0.5, pgy, "pb")
to_track("pb", src.fingers[0][0] + 0.5, pgy)

for mos in (src, tail, pcn, pdio):
    for col in mos.cols[0::2]:
        rect("Metal1", col - 0.08, mos.top, col + 0.08, rail_y1 + 0.1, "VDD")

hwire("Metal2", src.cols[1] - 0.2, src.cols[15] + 0.2, ry + 2.0, 0.5, "VCM")
hwire("Metal2", 100.6, src.cols[1], ry + 2.0, 0.4, "VCM")
for col in src.cols[1::2]:
    strip_via(col, ry + 2.0, "VCM")
via2(101.0, ry + 2.0, "VCM")
vwire("Metal3", 101.0, 56.5, ry + 2.0, 0.5, "VCM")
via2(101.0, 74.0, "VCM")

for col in tail.cols[1::2]:
    strip_via(col, ry + 1.0, "cs")
hwire("Metal2", tail.cols[1] - 0.2, tail.cols[5] + 0.2, ry + 1.0, 0.4, "cs")
to_track("cs", tail.cols[1], ry + 1.0)
strip_via(pcn.cols[1], ry + 3.0, "vcn")
to_track("vcn", pcn.cols[1], ry + 3.0)

rect("NWell", 98.6, ry - 1.0, WIDTH - 1.5, ry + 6.5)
tap(99.3, rail_y1, WIDTH - 2.2, rail_y2, "VDD", False)
rect("Metal1", 99.35, rail_y1 + 0.05, WIDTH, rail_y2 - 0.05, "VDD")

# ---------------------------------------------------------------------------------------
# IBIAS mirrors: sinks in one row with a dummy at each end, the reference in the middle,
# and their cascodes in a row above, each on its sink's drain
n1y, n2y = 131.5, 139.5
sinks = ["dummy", "icb", "s2d", "gain", "ref", "feed", "lpfp", "lpfn", "dac", "dummy"]
outputs = {"icb": "IBICB", "s2d": "IBS2D", "gain": "IBGAIN", "lpfp": "IBLPFP", "lpfn": "IBLPFN",
           "dac": "IBDAC", "ref": "IBIAS"}
tap(4.0, 129.0, 118.0, 129.7, "VSS", True)
vwire("Metal1", res_x[-1] + 0.5, track_top["VSS"], 129.1, 0.3, "VSS")
vwire("Metal1", px, 125.5, 129.1, 0.5, "VSS")

n1_gate_y = n1y + 4.0 + 0.35
n2_gate_y = n2y + 4.0 + 0.35
for k, role in enumerate(sinks):
    x = 8.0 + 11.0 * k
    sink = Mos("nmosHV", x, n1y, 4, 8, 1)
    _, cy = sink.gate_bar("top", "VSS" if role == "dummy" else "IBIAS")
    xg = sum(sink.fingers[0]) / 2
    rect("Metal1", sink.cols[0] - 0.08, 129.5, sink.cols[0] + 0.08, n1y, "VSS")
    if role == "dummy":
        rect("Metal1", sink.cols[0] - 0.08, n1y, sink.cols[0] + 0.08, cy + 0.15, "VSS")
        rect("Metal1", sink.cols[1] - 0.08, n1y, sink.cols[1] + 0.08, cy + 0.15, "VSS")
        hwire("Metal1", sink.cols[0] - 0.08, sink.cols[1] + 0.08, cy, 0.3, "VSS")
        continue
    via1(xg, cy, "IBIAS")
    drain = "pb" if role == "feed" else "n" + role
    if role == "feed":
        vwire("Metal1", sink.cols[1], n1y, 137.7, 0.16, drain)
        via1(sink.cols[1], 137.5, drain)
        to_track("pb", sink.cols[1], 137.5)
        continue
    vwire("Metal1", sink.cols[1], n1y, n2y, 0.16, drain)
    cascode = Mos("nmosHV", x + 8.38, n2y, 4, 1, 1)
    _, ccy = cascode.gate_bar("top", "vcn")
    via1(sum(cascode.fingers[0]) / 2, ccy, "vcn")
    out = outputs[role]
    vwire("Metal1", cascode.cols[1], n2y, HEIGHT, 0.16, out)
    if role == "ref":
        via12(cascode.cols[1], 145.8, "IBIAS")
        vwire("Metal3", cascode.cols[1], n1_gate_y, 145.8, 0.5, "IBIAS")
        via2(cascode.cols[1], n1_gate_y, "IBIAS")
    port(out, "Metal1", cascode.cols[1] - 0.2, HEIGHT - 1.0, cascode.cols[1] + 0.2, HEIGHT)
hwire("Metal2", 8.0 + 11.0 + 4.0, 8.0 + 88.0 + 5.0, n1_gate_y, 0.4, "IBIAS")
hwire("Metal2", 8.0 + 11.0 + 8.38, 8.0 + 88.0 + 10.0, n2_gate_y, 0.4, "vcn")
via2(TRACK["vcn"], n2_gate_y, "vcn")
track_span["vcn"] = (track_span["vcn"][0], n2_gate_y)

# channel tracks
for net, (low, high) in track_span.items():
    vwire("Metal3", TRACK[net], low - 0.3, high + 0.3, 0.6, net)

# ---------------------------------------------------------------------------------------
rect("ThickGateOx", 0.0, 0.0, WIDTH, HEIGHT)

port("VREF", "Metal2", 0.0, track_top["VREF"] - 0.2, 1.0, track_top["VREF"] + 0.2)
port("VSS", "Metal1", 4.0, 129.05, 5.0, 129.65)
port("VDD", "Metal1", WIDTH - 1.0, rail_y1 + 0.05, WIDTH, rail_y2 - 0.05)
port("VCM", "Metal2", WIDTH - 1.0, 73.8, WIDTH, 74.2)
port("VCMFB", "Metal2", WIDTH - 1.0, fb_y - 0.2, WIDTH, fb_y + 0.2)

finish(box=(-3.0, -3.0, WIDTH + 3.0, HEIGHT + 3.0), size=(1000, 860), reach=0.15)
