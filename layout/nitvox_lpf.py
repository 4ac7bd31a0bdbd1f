"""Layout of nitvox_lpf: kit PCells placed and wired at hand-chosen coordinates (um)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (begin, finish, hwire, Mos, pcell, port, rect, ring, strip_via, tap, via1,
    via2, vwire)  # noqa: E402

layout, top = begin("nitvox_lpf")


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def stack(x, y, net, low="Metal1", high="Metal5"):
    """Stacked vias from metal low up to metal high, two by two."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(METALS[level], x - 0.45, y - 0.45, x + 0.45, y + 0.45, net)
    for level in range(first, last):
        for dx in (-0.22, 0.22):
            for dy in (-0.22, 0.22):
                rect(CUTS[level], x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)


def top_via(x, y, net):
    """TopVia1 from a TopMetal1 wire onto a Metal5 island."""
    rect("TopMetal1", x - 1.0, y - 1.0, x + 1.0, y + 1.0, net)
    rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("Metal5", x - 0.6, y - 0.6, x + 0.6, y + 0.6, net)


# ---------------------------------------------------------------------------------------
# channel between the transistors and the capacitor array, one Metal3 track a net
TRACK = {"VSS": 56.5, "OUT": 57.5, "inp": 58.5, "mid": 59.5, "A": 60.5, "B": 61.5}
CAP_Y = 64.0
RES_X = 186.5
RES_PITCH = 1.5
WIDTH = 235.5
HEIGHT = 189.0

# x of the Metal4 risers from the transistors up to the channel
X_INP, X_OUT, X_VSS = 31.0, 47.0, 52.65

# ---------------------------------------------------------------------------------------
# NMOS mirror load, dummy A B B A dummy (A the diode), and the output driver, in one
# substrate ring
ny = 5.0
mirror = []
for mx, role in zip([5.0, 11.0, 17.0, 23.0, 29.0, 35.0], ["dummy", "A", "B", "B", "A", "dummy"]):
    mirror.append((role, Mos("nmosHV", mx, ny, 10, 4, 1)))
d1_y, d2_y = ny + 7.0, ny + 3.0
for role, mos in mirror:
    source, drain = mos.cols
    rect("Metal1", source - 0.08, 2.5, source + 0.08, ny, "VSS")
    if role == "dummy":
        _, cy = mos.gate_bar("top", "VSS")
        rect("Metal1", drain - 0.08, 2.5, drain + 0.08, ny, "VSS")
        for col in mos.cols:
            rect("Metal1", col - 0.08, mos.top, col + 0.08, cy + 0.15, "VSS")
        rect("Metal1", source - 0.08, cy - 0.15, drain + 0.08, cy + 0.15, "VSS")
        continue
    _, cy = mos.gate_bar("top", "d1")
    strip_via(drain, d1_y if role == "A" else d2_y, "d1" if role == "A" else "d2")
gate_y = cy
rect("Metal1", mirror[1][1].fingers[0][0], gate_y - 0.15, mirror[4][1].fingers[0][1], gate_y + 0.15, "d1")
# diode: gate line down to the A drains
via1(20.0, gate_y, "d1")
vwire("Metal2", 20.0, d1_y, gate_y, 0.4, "d1")
hwire("Metal2", mirror[1][1].cols[1] - 0.2, mirror[4][1].cols[1] + 0.2, d1_y, 0.5, "d1")
hwire("Metal2", mirror[2][1].cols[1] - 0.2, 41.2, d2_y, 0.5, "d2")

# output driver, 40u/1u as four fingers
drv = Mos("nmosHV", 44.0, ny, 40, 1, 4)
_, cy = drv.gate_bar("top", "d2")
for col in drv.cols[0::2]:
    rect("Metal1", col - 0.08, 2.5, col + 0.08, ny, "VSS")
for col in drv.cols[1::2]:
    strip_via(col, ny + 5.0, "OUT")
hwire("Metal2", drv.cols[1] - 0.2, drv.cols[3] + 0.2, ny + 5.0, 0.5, "OUT")
xg = (drv.fingers[0][0] + drv.fingers[0][1]) / 2
via1(xg, cy, "d2")
hwire("Metal2", 41.0 - 0.2, xg, cy, 0.4, "d2")
D2_Y = 20.6
vwire("Metal2", 41.0, d2_y - 0.25, D2_Y + 0.2, 0.4, "d2")

ring(2.0, 2.0, 53.0, 19.0, 0.7, "VSS", True)

# ---------------------------------------------------------------------------------------
# input pair, interdigitated A B B A with a dummy at each end, in one n-well on the tail
px, py = 6.0, 23.5
unit_x = [0.0, 4.0, 15.0, 26.0, 37.0, 48.0]
roles = ["dummy", "inp", "FB", "FB", "inp", "dummy"]
pair = []
for ux, role in zip(unit_x, roles):
    if role == "dummy":
        pair.append((role, Mos("pmosHV", px + ux, py, 10, 2, 1)))
    else:
        pair.append((role, Mos("pmosHV", px + ux, py, 40, 2, 4)))
bus_y = {"tail": py + 2.0, "d2": py + 5.0, "d1": py + 8.0}
inp_y = py + 10.35
fb_y = py - 0.75
for role, mos in pair:
    if role == "dummy":
        _, cy = mos.gate_bar("bottom", "tail")
        for xc in mos.cols:
            rect("Metal1", xc - 0.08, cy - 0.15, xc + 0.08, py, "tail")
            strip_via(xc, bus_y["tail"], "tail")
        rect("Metal1", mos.cols[0] - 0.08, cy - 0.15, mos.cols[-1] + 0.08, cy + 0.15, "tail")
        continue
    drain = "d2" if role == "inp" else "d1"
    for col in mos.cols[0::2]:
        strip_via(col, bus_y["tail"], "tail")
    for col in mos.cols[1::2]:
        strip_via(col, bus_y[drain], drain)
    if role == "inp":
        _, cy = mos.gate_bar("top", "inp")
        via1(sum(mos.fingers[1]) / 2, cy, "inp")
    else:
        _, cy = mos.gate_bar("bottom", "FB")
        xv = (mos.fingers[1][1] + mos.fingers[2][0]) / 2
        rect("Metal1", xv - 0.2, fb_y - 0.2, xv + 0.2, cy + 0.15, "FB")
        via1(xv, fb_y, "FB")
pair_x2 = px + unit_x[-1] + 2.68
hwire("Metal2", px - 0.3, pair_x2 + 1.8, bus_y["tail"], 0.6, "tail")
hwire("Metal2", px + unit_x[1], px + unit_x[4] + 9.82, bus_y["d2"], 0.6, "d2")
hwire("Metal2", px + unit_x[2], px + unit_x[3] + 9.82, bus_y["d1"], 0.6, "d1")
hwire("Metal2", px + unit_x[1] + 3.0, px + unit_x[4] + 6.0, inp_y, 0.4, "inp")
hwire("Metal2", 0.0, px + unit_x[3] + 6.0, fb_y, 0.4, "FB")

# tail well and its tie ring
rect("NWell", px - 2.42, py - 2.42, pair_x2 + 2.42, py + 12.82)
ring(px - 1.8, py - 1.8, pair_x2 + 1.8, py + 12.2, 0.6, "tail", False)
via1(pair_x2 + 1.5, bus_y["tail"], "tail")

# mirror and driver up to the pair on Metal3
X_D1, X_D2, X_TAIL = 30.0, 38.0, 12.0
via2(X_D1, d1_y, "d1")
via2(X_D1, bus_y["d1"], "d1")
vwire("Metal3", X_D1, d1_y, bus_y["d1"], 0.4, "d1")
via2(X_D2, d2_y, "d2")
via2(X_D2, bus_y["d2"], "d2")
vwire("Metal3", X_D2, d2_y, bus_y["d2"], 0.4, "d2")

# ---------------------------------------------------------------------------------------
# PMOS row in one VDD well: IB diode, tail source (10 units), output source (35 units)
ry = 40.0
bias = Mos("pmosHV", 4.0, ry, 4, 2, 1)
tail = Mos("pmosHV", 9.0, ry, 40, 2, 10)
src = Mos("pmosHV", 36.0, ry, 140, 2, 35)
rail_y1, rail_y2 = ry + 5.2, ry + 5.88
_, gy = bias.gate_bar("bottom", "IB")
for mos in (tail, src):
    mos.gate_bar("bottom", "IB")
rect("Metal1", bias.fingers[0][0], gy - 0.15, src.fingers[-1][1] - 0.5, gy + 0.15, "IB")
rect("Metal1", bias.cols[1] - 0.08, gy, bias.cols[1] + 0.08, ry, "IB")
for mos, cols in ((bias, [0]), (tail, range(0, 11, 2)), (src, range(0, 36, 2))):
    for k in cols:
        col = mos.cols[k]
        rect("Metal1", col - 0.08, mos.top, col + 0.08, rail_y1 + 0.1, "VDD")
for col in tail.cols[1::2]:
    strip_via(col, ry + 1.0, "tail")
hwire("Metal2", tail.cols[1] - 0.2, tail.cols[9] + 0.2, ry + 1.0, 0.5, "tail")
for col in src.cols[1::2]:
    strip_via(col, ry + 2.0, "OUT")
hwire("Metal2", src.cols[1] - 0.2, src.cols[35] + 0.2, ry + 2.0, 0.5, "OUT")
rect("NWell", 2.0, ry - 1.0, src.x2 + 1.5, ry + 6.5)
tap(2.7, rail_y1, src.x2 + 0.8, rail_y2, "VDD", False)
rect("Metal1", 0.0, rail_y1 + 0.05, 2.75, rail_y2 - 0.05, "VDD")
via1(bias.fingers[0][0] + 0.2, gy, "IB")
hwire("Metal2", 0.0, bias.fingers[0][0] + 0.2, gy, 0.4, "IB")

# tail from the pair up to its source
via2(X_TAIL, bus_y["tail"], "tail")
via2(X_TAIL, ry + 1.0, "tail")
vwire("Metal3", X_TAIL, bus_y["tail"], ry + 1.0, 0.4, "tail")

# ---------------------------------------------------------------------------------------
# Miller capacitor, top plate (first terminal) on OUT, and the nulling resistor beside it
cc_x, cc_y = 128.0, 2.5
pcell("cmim", cc_x, cc_y, w="51.6u", l="51.6u")
rz_x, rz_y = 112.0, 9.0
pcell("rppd", rz_x, rz_y, w="1u", l="11.4u", b=0)
# d2 end on top, to the driver's gate line
via1(rz_x + 0.5, rz_y + 11.4 + 0.215, "d2")
hwire("Metal2", 41.0 - 0.2, rz_x + 0.7, D2_Y, 0.4, "d2")
vwire("Metal2", rz_x + 0.5, D2_Y, rz_y + 11.4 + 0.215, 0.4, "d2")
# cc end below, through a Metal5 tongue to the bottom plate
rect("Metal1", rz_x + 0.05, rz_y - 3.0, rz_x + 0.95, rz_y - 0.2, "cc")
stack(rz_x + 0.5, rz_y - 2.5, "cc")
rect("Metal5", rz_x + 0.05, rz_y - 3.0, cc_x, rz_y - 2.0, "cc")

# ---------------------------------------------------------------------------------------
# capacitor array: C1's four units (top plate mid, bottom plate OUT) at the corners, C2's
# two (inp over VSS) in the middle column
CAP_W = 56.2
cols_x = [4.0, 64.2, 124.4]
rows_y = [CAP_Y, CAP_Y + 60.2]
col_net = [("mid", "OUT"), ("inp", "VSS"), ("mid", "OUT")]
for cx, (top_net, bottom_net) in zip(cols_x, col_net):
    for ry_ in rows_y:
        pcell("cmim", cx, ry_, w="56.2u", l="56.2u")
    # join the two rows of a column, plates and top plates
    rect("Metal5", cx - 0.6, rows_y[0] + CAP_W, cx + CAP_W + 0.6, rows_y[1], bottom_net)
    rect("TopMetal1", cx + CAP_W / 2 - 2.0, rows_y[0] + CAP_W - 1.0,
         cx + CAP_W / 2 + 2.0, rows_y[1] + 1.0, top_net)


def plate_tongue(x, net):
    """Metal5 from a bottom-row plate down to the net's track, then down to Metal3."""
    rect("Metal5", x - 0.6, TRACK[net] - 0.6, x + 0.6, CAP_Y - 0.3, net)
    stack(x, TRACK[net], net, "Metal3", "Metal5")


def top_stub(x, net, y_from):
    """TopMetal1 from a top plate to the net's track, then down to Metal3."""
    rect("TopMetal1", x - 1.0, min(y_from, TRACK[net]), x + 1.0, max(y_from, TRACK[net]), net)
    top_via(x, TRACK[net], net)
    stack(x, TRACK[net], net, "Metal3", "Metal5")


top_stub(20.0, "mid", CAP_Y + 1.0)
plate_tongue(44.0, "OUT")
top_stub(80.0, "inp", CAP_Y + 1.0)
plate_tongue(104.0, "VSS")
top_stub(140.0, "mid", CAP_Y + 1.0)
plate_tongue(164.0, "OUT")
# the Miller capacitor's top plate joins the same OUT stack
rect("TopMetal1", 163.0, cc_y + 50.0, 165.0, TRACK["OUT"], "OUT")
top_via(164.0, TRACK["OUT"], "OUT")

# ---------------------------------------------------------------------------------------
# resistor array: eight 250k units, each four equal segments in a serpentine, R1 and R2
# interleaved (1d 2d 2c 1c 1b 2b 2a 1a) so that a gradient moves both strings alike
SEG_L = 492.1 / 4
units = [("r1d", "mid", "r1c"), ("r2d", "inp", "r2c"), ("r2c", "r2c", "r2b"), ("r1c", "r1c", "r1b"),
         ("r1b", "r1b", "r1a"), ("r2b", "r2b", "r2a"), ("r2a", "r2a", "mid"), ("r1a", "r1a", "IN")]
seg_top = CAP_Y + SEG_L
head_lo, head_hi = CAP_Y - 0.43, seg_top + 0.43
terminals = {}
for k, (_, left_net, right_net) in enumerate(units):
    xs = [RES_X + RES_PITCH * (4 * k + j) for j in range(4)]
    for x in xs:
        pcell("rppd", x, CAP_Y, w="0.5u", l=f"{SEG_L:.4f}u", b=0)
    # serpentine: top, bottom, top
    for a, b, lo, hi in ((xs[0], xs[1], seg_top, head_hi), (xs[1], xs[2], head_lo, CAP_Y),
                         (xs[2], xs[3], seg_top, head_hi)):
        rect("Metal1", a + 0.02, lo, b + 0.48, hi, f"{units[k][0]}_{a}")
    terminals.setdefault(left_net, []).append(xs[0] + 0.25)
    terminals.setdefault(right_net, []).append(xs[3] + 0.25)

res_track = {"mid": "mid", "inp": "inp", "r1a": "A", "r1b": "A", "r1c": "A", "IN": "A",
             "r2a": "B", "r2b": "B", "r2c": "B"}
for net, xs in terminals.items():
    y = TRACK[res_track[net]]
    for x in xs:
        via1(x, CAP_Y - 0.215, net)
        vwire("Metal2", x, y, CAP_Y - 0.215, 0.4, net)
        via2(x, y, net)
    if net in ("mid", "inp", "IN"):
        continue
    hwire("Metal3", min(xs) - 0.2, max(xs) + 0.2, y, 0.4, net)
hwire("Metal3", terminals["IN"][0] - 0.2, WIDTH, TRACK["A"], 0.4, "IN")

# ---------------------------------------------------------------------------------------
# channel tracks and the Metal4 risers from the transistors
hwire("Metal3", 19.55, max(terminals["mid"]) + 0.2, TRACK["mid"], 0.4, "mid")
hwire("Metal3", X_INP - 0.45, max(terminals["inp"]) + 0.2, TRACK["inp"], 0.4, "inp")
hwire("Metal3", 0.0, 164.45, TRACK["OUT"], 0.4, "OUT")
hwire("Metal3", X_VSS - 0.45, 104.45, TRACK["VSS"], 0.4, "VSS")

stack(X_INP, inp_y, "inp", "Metal2", "Metal4")
vwire("Metal4", X_INP, inp_y, TRACK["inp"], 0.6, "inp")
stack(X_INP, TRACK["inp"], "inp", "Metal3", "Metal4")

stack(X_OUT, ny + 5.0, "OUT", "Metal2", "Metal4")
stack(X_OUT, ry + 2.0, "OUT", "Metal2", "Metal4")
vwire("Metal4", X_OUT, ny + 5.0, TRACK["OUT"], 0.6, "OUT")
stack(X_OUT, TRACK["OUT"], "OUT", "Metal3", "Metal4")

stack(X_VSS, ny + 5.0, "VSS", "Metal1", "Metal4")
vwire("Metal4", X_VSS, ny + 5.0, TRACK["VSS"], 0.6, "VSS")
stack(X_VSS, TRACK["VSS"], "VSS", "Metal3", "Metal4")

# ---------------------------------------------------------------------------------------
# every device is a 3.3 V one, so one thick-oxide layer covers the block
rect("ThickGateOx", 0.0, 0.0, WIDTH, HEIGHT)


rect("Metal1", 10.0, 0.0, 11.0, 2.6, "VSS")
port("VSS", "Metal1", 10.0, 0.0, 11.0, 1.0)
port("VDD", "Metal1", 0.0, rail_y1 + 0.05, 1.0, rail_y2 - 0.05)
port("IB", "Metal2", 0.0, gy - 0.2, 1.0, gy + 0.2)
port("FB", "Metal2", 0.0, fb_y - 0.2, 1.0, fb_y + 0.2)
port("OUT", "Metal3", 0.0, TRACK["OUT"] - 0.2, 1.0, TRACK["OUT"] + 0.2)
port("IN", "Metal3", WIDTH - 1.0, TRACK["A"] - 0.2, WIDTH, TRACK["A"] + 0.2)

finish(box=(-3.0, -3.0, WIDTH + 3.0, HEIGHT + 3.0), size=(900, 740))
