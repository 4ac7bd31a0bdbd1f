"""Layout of nitvox_icb: kit PCells placed and wired at hand-chosen coordinates (um)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (begin, db, finish, hwire, Mos, pcell, port, rect, ring, strip_via, tap, um,
    via1, via2, via_up, vwire)  # noqa: E402

layout, top = begin("nitvox_icb")


def divider_unit():
    """One divider PMOS with its own n-well tap beside the source (device along x)."""
    cell = layout.create_cell("nitvox_icb_div")
    device = layout.create_cell("pmosHV", "SG13_dev", {"w": "0.3u", "l": "5.6u", "ng": 1})
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    # n-well tap tied to the source
    rect("NWell", -2.22, -0.82, 6.9, 1.12, cell=cell)
    rect("Activ", -1.6, -0.2, -0.6, 0.5, cell=cell)
    for xc in (-1.32, -0.88):
        for yc in (-0.05, 0.35):
            rect("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08, cell=cell)
    rect("Metal1", -1.55, -0.25, 0.23, 0.55, cell=cell)
    # gate contact at the drain end, strapped to the drain
    rect("GatPoly", 5.64, 0.40, 5.94, 0.86, cell=cell)
    rect("Cont", 5.71, 0.63, 5.87, 0.79, cell=cell)
    rect("Metal1", 5.66, 0.58, 6.21, 0.84, cell=cell)
    rect("Metal1", 6.05, 0.0, 6.21, 0.84, cell=cell)
    return cell


# ---------------------------------------------------------------------------------------
# main channel, one Metal3 track a net
TRACK = {name: 51.0 + 1.2 * k for k, name in enumerate(
    ["VSS", "x", "y", "cs", "VF", "IB", "nc", "pcas"])}
track_span = {}


def to_track(net, x, y):
    """Metal2 from (x, y) to the net's track, with the via onto the track."""
    hwire("Metal2", x, TRACK[net], y, 0.4, net)
    via2(TRACK[net], y, net)
    low, high = track_span.get(net, (y, y))
    track_span[net] = (min(low, y), max(high, y))


TRACK_WIDTH = 0.6
HEIGHT = 78.5

# ---------------------------------------------------------------------------------------
# input pair, interdigitated A B B A with a dummy at each end, in one n-well on cs
px, py = 6.0, 41.5
unit_x = [0.0, 4.48, 12.34, 20.2, 28.06, 35.92]
roles = ["dummy", "inp", "inn", "inn", "inp", "dummy"]
pair = []
for ux, role in zip(unit_x, roles):
    if role == "dummy":
        pair.append((role, Mos("pmosHV", px + ux, py, 15, 3, 1)))
    else:
        pair.append((role, Mos("pmosHV", px + ux, py, 30, 3, 2)))
pair_centre = px + 19.8

bus_y = {"cs": py + 2.5, "x": py + 7.5, "y": py + 12.5}
mic_y = py + 15.42
vf_y = py - 0.75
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
        # gate bar on top, reached by the MIC bus
        fx1, fx2 = mos.fingers[0][0], mos.fingers[-1][1]
        rect("GatPoly", fx1, py + 15.10, fx2, py + 15.57)
        for a, b in mos.fingers:
            xc = (a + b) / 2
            rect("Cont", xc - 0.08, mic_y - 0.08, xc + 0.08, mic_y + 0.08)
        rect("Metal1", fx1 + 1.0, mic_y - 0.15, fx2 - 1.0, mic_y + 0.15, "MIC")
        via1((fx1 + fx2) / 2, mic_y, "MIC")
    else:
        _, cy = mos.gate_bar("bottom", "VF")
        xv = (mos.fingers[0][1] + mos.fingers[1][0]) / 2
        rect("Metal1", xv - 0.2, vf_y - 0.2, xv + 0.2, cy + 0.15, "VF")
        via1(xv, vf_y, "VF")

x_first, x_last = px + unit_x[1], px + unit_x[4] + 7.06
rect("Metal2", x_first + 3.53 - 0.2, mic_y - 0.2, x_last - 3.53 + 0.2, mic_y + 0.2, "MIC")
rect("Metal2", px + unit_x[2] + 3.53, vf_y - 0.2, px + unit_x[3] + 3.53, vf_y + 0.2, "VF")

# cs well, its tie ring, and the substrate ring around the whole input region
rect("NWell", px - 2.42, py - 2.42, px + 42.02, py + 17.62)
ring(px - 1.8, py - 1.8, px + 41.4, py + 17.0, 0.6, "cs", False)

# buses over the pair, out to the right through the rings
hwire("Metal2", px - 0.3, px + 41.4, bus_y["cs"], 0.6, "cs")
via1(px + 41.1, bus_y["cs"], "cs")
to_track("cs", px + 41.2, bus_y["cs"])
hwire("Metal2", px + 4.0, px + 38.0, bus_y["x"], 0.6, "x")
to_track("x", px + 37.8, bus_y["x"])
hwire("Metal2", px + 12.0, px + 38.0, bus_y["y"], 0.6, "y")
to_track("y", px + 37.8, bus_y["y"])
to_track("VF", px + unit_x[3] + 3.33, vf_y)

# ---------------------------------------------------------------------------------------
# divider row: upper (U) and lower (L) halves as U L L U L U U L about MIC
dy = py + 22.0
pitch = 4.0
cx = [pair_centre + (k - 3.5) * pitch for k in range(8)]
# device and the terminal at its lower end (R90 puts the source there)
order = [("xdiv3", "S"), ("xdiv7", "D"), ("xdiv8", "S"), ("xdiv4", "D"),
         ("xdiv5", "S"), ("xdiv1", "D"), ("xdiv2", "S"), ("xdiv6", "D")]
unit = divider_unit()
for k, (_, bottom) in enumerate(order):
    if bottom == "S":
        trans = db.Trans(1, False, um(cx[k] + 0.15), um(dy))
    else:
        trans = db.Trans(3, False, um(cx[k] - 0.15), um(dy + 6.28))
    top.insert(db.CellInstArray(unit.cell_index(), trans))

# stubs from each end to the links; a source end carries the well tap
nets_bottom = ["d2", "d7", "d7", "MIC", "MIC", "d1", "d1", "d6"]
nets_top = ["d3", "d6", "VSS", "d3", "d5", "VREF", "d2", "d5"]
link_y = dy - 3.0
bottom_end = {"S": dy - 1.2, "D": dy + 0.4}
top_start = {"S": dy + 5.9, "D": dy + 7.5}
for k in range(8):
    vwire("Metal1", cx[k], link_y - 0.25, bottom_end[order[k][1]], 0.4, nets_bottom[k])
# bottom links on Metal1, none of them crossing the middle
hwire("Metal1", cx[0] - 3.0, cx[0] + 0.2, link_y, 0.5, "d2")
hwire("Metal1", cx[1] - 0.2, cx[2] + 0.2, link_y, 0.5, "d7")
hwire("Metal1", cx[3] - 0.2, cx[4] + 0.2, link_y, 0.5, "MIC")
hwire("Metal1", cx[5] - 0.2, cx[6] + 0.2, link_y, 0.5, "d1")
hwire("Metal1", cx[7] - 0.2, cx[7] + 3.0, link_y, 0.5, "d6")

# MIC, one wire down to the pair's gate bus. It crosses only the pair's tie ring, which is
# on cs and follows MIC.
via1(pair_centre, link_y, "MIC")
vwire("Metal2", pair_centre, mic_y - 0.2, link_y + 0.2, 0.4, "MIC")

# Links that cross the middle run above the row, so that nothing crosses MIC below it.
t1, t2, t3 = dy + 9.6, dy + 10.8, dy + 12.0
top_end = {"d3": t1, "d5": t1, "d2": t2, "d6": t3, "VSS": None, "VREF": dy + 12.9}
for k in range(8):
    net = nets_top[k]
    end = top_end[net]
    if net == "VSS":
        vwire("Metal1", cx[k], top_start[order[k][1]], dy + 14.3, 0.4, net)
        continue
    vwire("Metal1", cx[k], top_start[order[k][1]], end + 0.25, 0.4, net)
    via1(cx[k], end, net)
hwire("Metal2", cx[0] - 0.2, cx[3] + 0.2, t1, 0.5, "d3")
hwire("Metal2", cx[4] - 0.2, cx[7] + 0.2, t1, 0.5, "d5")
hwire("Metal2", cx[0] - 3.2, cx[6] + 0.2, t2, 0.5, "d2")
hwire("Metal2", cx[1] - 0.2, cx[7] + 3.2, t3, 0.5, "d6")
vwire("Metal1", cx[0] - 3.0, link_y - 0.25, t2, 0.5, "d2")
via1(cx[0] - 3.0, t2, "d2")
vwire("Metal1", cx[7] + 3.0, link_y - 0.25, t3, 0.5, "d6")
via1(cx[7] + 3.0, t3, "d6")

# substrate ring around divider, MIC and pair
ring_x1, ring_x2 = px - 3.8, px + 43.5
ring_y1, ring_y2 = py - 3.8, dy + 14.7
ring(ring_x1, ring_y1, ring_x2, ring_y2, 0.7, "VSS", True)

# VREF leaves through the top of the ring on Metal2
vwire("Metal2", cx[5], dy + 12.7, HEIGHT, 0.5, "VREF")

# MIC port at the left edge on Metal2
hwire("Metal2", 0.0, x_first + 3.53, mic_y, 0.4, "MIC")
via1(ring_x2 - 0.35, py + 17.0, "VSS")
to_track("VSS", ring_x2 - 0.35, py + 17.0)

# ---------------------------------------------------------------------------------------
# NMOS mirror load, rows dummy A B B A dummy (A the diode), in its own substrate ring
mx, my = 4.0, 16.5
rows = ["dummy", "dio", "out", "out", "dio", "dummy"]
for k, role in enumerate(rows):
    ry0 = my + 3.0 * k
    Mos("nmosHV", mx, ry0, 2, 20, 1)
    left, right = mx + 0.15, mx + 20.53
    # gate pad above the row
    rect("GatPoly", mx + 10.19, ry0 + 1.9, mx + 10.49, ry0 + 2.6)
    rect("Cont", mx + 10.26, ry0 + 2.36, mx + 10.42, ry0 + 2.52)
    gate_net = "VSS" if role == "dummy" else "y"
    rect("Metal1", mx + 10.14, ry0 + 2.24, mx + 10.54, ry0 + 2.64, gate_net)
    # source to the ring
    rect("Metal1", mx - 1.2, ry0 + 0.6, left + 0.08, ry0 + 1.4, "VSS")
    if role == "dummy":
        rect("Metal1", left - 0.08, ry0 + 2.24, right + 0.08, ry0 + 2.64, "VSS")
        rect("Metal1", left - 0.08, ry0, left + 0.08, ry0 + 2.64, "VSS")
        rect("Metal1", right - 0.08, ry0, right + 0.08, ry0 + 2.64, "VSS")
    elif role == "dio":
        rect("Metal1", mx + 10.14, ry0 + 2.24, right + 0.08, ry0 + 2.64, "y")
        rect("Metal1", right - 0.08, ry0, right + 0.08, ry0 + 2.64, "y")
        via1(mx + 10.34, ry0 + 2.44, "y")
    else:
        via1(mx + 10.34, ry0 + 2.44, "y")
        rect("Metal1", right - 0.08, ry0 + 0.8, mx + 22.2, ry0 + 1.2, "x")
        via1(mx + 22.0, ry0 + 1.0, "x")
vwire("Metal2", mx + 10.34, my + 5.24, my + 18.4, 0.4, "y")
to_track("y", mx + 10.34, my + 18.2)
vwire("Metal2", mx + 22.0, my + 6.8, my + 10.2, 0.4, "x")
to_track("x", mx + 22.0, my + 8.5)
ring(mx - 1.8, my - 1.6, mx + 24.9, my + 19.0, 0.7, "VSS", True)
via1(mx + 24.55, my + 1.0, "VSS")
to_track("VSS", mx + 24.55, my + 1.0)

# ---------------------------------------------------------------------------------------
# second-stage driver and the NMOS bias pair, gates on top, sources down to the ring
nx, ny = 4.0, 4.0
drv = Mos("nmosHV", nx, ny, 20, 2, 4)
_, cy = drv.gate_bar("top", "x")
xg = sum(drv.fingers[1]) / 2
via1(xg, cy, "x")
for col in drv.cols[0::2]:
    rect("Metal1", col - 0.08, ny - 1.2, col + 0.08, ny, "VSS")
hwire("Metal2", drv.cols[1] - 0.2, drv.cols[3] + 0.2, ny + 2.5, 0.5, "VF")
for col in drv.cols[1::2]:
    strip_via(col, ny + 2.5, "VF")
vwire("Metal2", drv.cols[3], ny + 2.5, ny + 8.2, 0.4, "VF")
to_track("VF", drv.cols[3], ny + 8.0)
vwire("Metal2", xg, cy, ny + 9.2, 0.4, "x")
to_track("x", xg, ny + 9.0)

ncas = Mos("nmosHV", nx + 12.0, ny, 2, 4, 1)
ncasout = Mos("nmosHV", nx + 19.0, ny, 2, 4, 1)
for mos in (ncas, ncasout):
    mos.gate_bar("top", "nc")
    rect("Metal1", mos.cols[0] - 0.08, ny - 1.2, mos.cols[0] + 0.08, ny, "VSS")
ncy = ncas.top + 0.35
rect("Metal1", ncas.cols[1] - 0.08, ny, ncas.cols[1] + 0.08, ncy + 0.15, "nc")
rect("Metal1", ncas.fingers[0][0] + 1.5, ncy - 0.15, ncasout.fingers[0][0] + 2.5, ncy + 0.15, "nc")
via1(ncas.cols[1] - 1.0, ncy, "nc")
vwire("Metal2", ncas.cols[1] - 1.0, ncy, ny + 7.2, 0.4, "nc")
to_track("nc", ncas.cols[1] - 1.0, ny + 7.0)
strip_via(ncasout.cols[1], ny + 1.0, "pcas")
vwire("Metal2", ncasout.cols[1], ny + 1.0, ny + 6.2, 0.4, "pcas")
to_track("pcas", ncasout.cols[1], ny + 6.0)
ring(nx - 1.8, ny - 1.8, ncasout.x2 + 1.8, ny + 7.0, 0.7, "VSS", True)
via1(ncasout.x2 + 1.45, ny + 0.5, "VSS")
to_track("VSS", ncasout.x2 + 1.45, ny + 0.5)

# ---------------------------------------------------------------------------------------
# PMOS row in one VDD well: tail cascode, pcas diode, tail, IB diode, nc source, second stage
ry = 67.0
tailcas = Mos("pmosHV", 65.0, ry, 12, 1, 3)
pcas = Mos("pmosHV", 71.0, ry, 1, 2, 1)
tail = Mos("pmosHV", 75.5, ry, 12, 2, 3)
bias = Mos("pmosHV", 84.5, ry, 4, 2, 1)
casref = Mos("pmosHV", 88.7, ry, 4, 2, 1)
src = Mos("pmosHV", 93.0, ry, 60, 2, 15)
rail_y1, rail_y2 = ry + 5.2, ry + 5.88
WIDTH = src.x2 + 1.8

# gates, pcas on the left pair and IB on the rest
_, gy = tailcas.gate_bar("bottom", "pcas")
pcas.gate_bar("bottom", "pcas")
rect("Metal1", tailcas.fingers[0][0], gy - 0.15, pcas.cols[1] + 0.08, gy + 0.15, "pcas")
rect("Metal1", pcas.cols[1] - 0.08, gy, pcas.cols[1] + 0.08, ry, "pcas")
for mos in (tail, bias, casref, src):
    mos.gate_bar("bottom", "IB")
rect("Metal1", tail.fingers[0][0] + 0.5, gy - 0.15, src.fingers[-1][1] - 0.5, gy + 0.15, "IB")
rect("Metal1", bias.cols[1] - 0.08, gy, bias.cols[1] + 0.08, ry, "IB")
via1(tailcas.fingers[0][0] + 0.5, gy, "pcas")
vwire("Metal2", tailcas.fingers[0][0] + 0.5, ry - 2.2, gy, 0.4, "pcas")
to_track("pcas", tailcas.fingers[0][0] + 0.5, ry - 2.0)
via1(tail.fingers[0][0] + 0.8, gy, "IB")
vwire("Metal2", tail.fingers[0][0] + 0.8, ry - 3.2, gy, 0.4, "IB")
to_track("IB", tail.fingers[0][0] + 0.8, ry - 3.0)

# sources on VDD up to the well tie rail
for mos, cols in ((pcas, [0]), (tail, [0, 2]), (bias, [0]), (casref, [0]), (src, range(0, 16, 2))):
    for k in cols:
        col = mos.cols[k]
        rect("Metal1", col - 0.08, mos.top, col + 0.08, rail_y1 + 0.1, "VDD")

# tail and cascode on tm, cs and nc out to the left
hwire("Metal2", tailcas.cols[0] - 0.2, tail.cols[3] + 0.2, ry + 1.0, 0.5, "tm")
for col in (tailcas.cols[0], tailcas.cols[2], tail.cols[1], tail.cols[3]):
    strip_via(col, ry + 1.0, "tm")
for col in (tailcas.cols[1], tailcas.cols[3]):
    strip_via(col, ry + 3.0, "cs")
hwire("Metal2", tailcas.cols[1], tailcas.cols[3] + 0.2, ry + 3.0, 0.5, "cs")
to_track("cs", tailcas.cols[1], ry + 3.0)
strip_via(casref.cols[1], ry + 2.0, "nc")
to_track("nc", casref.cols[1], ry + 2.0)

# second stage drains on one bus, down to the Miller capacitor and across to the VF track
hwire("Metal2", src.cols[1] - 0.2, src.cols[15] + 0.2, ry + 2.0, 0.5, "VF")
for col in src.cols[1::2]:
    strip_via(col, ry + 2.0, "VF")
vf_x = src.cols[1]
via2(vf_x, ry + 2.0, "VF")
vwire("Metal3", vf_x, 60.0, ry + 2.0, 0.5, "VF")
via2(vf_x, 62.5, "VF")
to_track("VF", vf_x, 62.5)

# n-well and its VDD tie rail, out to the right edge
rect("NWell", 63.0, ry - 1.0, WIDTH - 0.5, ry + 6.5)
tap(63.7, rail_y1, WIDTH - 1.2, rail_y2, "VDD", False)
rect("Metal1", 63.75, rail_y1 + 0.05, WIDTH, rail_y2 - 0.05, "VDD")

# ---------------------------------------------------------------------------------------
# Miller capacitor, top plate (first terminal) on VF, and the nulling resistor beside it
cap_x, cap_y = 66.0, 4.0
pcell("cmim", cap_x, cap_y, w="51.6u", l="51.6u")
# top plate to VF through a TopVia1 onto a Metal5 island
rect("TopMetal1", vf_x - 1.0, cap_y + 50.0, vf_x + 1.0, 61.6)
rect("TopVia1", vf_x - 0.21, 60.5 - 0.21, vf_x + 0.21, 60.5 + 0.21)
rect("Metal5", vf_x - 0.6, 59.9, vf_x + 0.6, 61.1, "VF")
for cut in ("Via4", "Via3"):
    for dx in (-0.22, 0.22):
        rect(cut, vf_x + dx - 0.095, 60.5 - 0.095, vf_x + dx + 0.095, 60.5 + 0.095)
rect("Metal4", vf_x - 0.45, 60.05, vf_x + 0.45, 60.95, "VF")
rect("Metal3", vf_x - 0.45, 60.05, vf_x + 0.45, 60.95, "VF")
# bottom plate on cz, through a Metal5 tongue to the resistor
rect("Metal5", cap_x - 3.0, cap_y + 34.0, cap_x - 0.6, cap_y + 35.6, "cz")
via_up(cap_x - 2.2, cap_y + 34.8, "cz")
rz_x, rz_y = 62.6, 30.0
pcell("rppd", rz_x, rz_y, w="0.5u", l="7.6u", b=0)
rect("Metal1", rz_x + 0.02, rz_y + 7.73, cap_x - 1.75, rz_y + 8.03, "cz")
rect("Metal1", cap_x - 2.65, rz_y + 7.73, cap_x - 1.75, cap_y + 35.25, "cz")
via1(rz_x + 0.25, rz_y - 0.28, "x")
to_track("x", rz_x + 0.25, rz_y - 0.28)

# ---------------------------------------------------------------------------------------
# main channel tracks, with the ports that leave through the edges
track_span["VSS"] = (0.0, track_span["VSS"][1])
track_span["VF"] = (0.0, track_span["VF"][1])
track_span["IB"] = (track_span["IB"][0], HEIGHT)
for net, (low, high) in track_span.items():
    vwire("Metal3", TRACK[net], low - 0.3 if low > 0 else 0.0, high + 0.3 if high < HEIGHT else HEIGHT,
          TRACK_WIDTH, net)

# ---------------------------------------------------------------------------------------
# every device is a 3.3 V one, so one thick-oxide layer covers the block
rect("ThickGateOx", 0.0, 0.0, WIDTH, HEIGHT)

# ports at the edges


port("MIC", "Metal2", 0.0, mic_y - 0.2, 1.0, mic_y + 0.2)
port("VREF", "Metal2", cx[5] - 0.25, HEIGHT - 1.0, cx[5] + 0.25, HEIGHT)
port("VSS", "Metal3", TRACK["VSS"] - 0.3, 0.0, TRACK["VSS"] + 0.3, 1.0)
port("VF", "Metal3", TRACK["VF"] - 0.3, 0.0, TRACK["VF"] + 0.3, 1.0)
port("IB", "Metal3", TRACK["IB"] - 0.3, HEIGHT - 1.0, TRACK["IB"] + 0.3, HEIGHT)
port("VDD", "Metal1", WIDTH - 1.0, rail_y1 + 0.05, WIDTH, rail_y2 - 0.05)

finish(box=(-6.0, -3.0, WIDTH + 3.0, HEIGHT + 3.0), size=(900, 540))
