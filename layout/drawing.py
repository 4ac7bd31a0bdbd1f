"""Kit PCells and the wiring primitives that the layout scripts place at hand-chosen coordinates (um)."""

import argparse
import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", kit)
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python/pycell4klayout-api/source/python"))

import klayout.db as db
import pya  # noqa: F401  (the kit's PCell library needs it loaded)
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
top = None

# routing shapes with their nets, for the short check before writing
netted = []


def begin(name):
    """The block's top cell, into which every primitive below draws."""
    global top
    top = layout.create_cell(name)
    return layout, top


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2, net=None, cell=None):
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    (cell or top).shapes(index[layer]).insert(box)
    if net is not None and layer.startswith(("Metal", "TopMetal")):
        netted.append((layer, box, net))
    return box


def hwire(layer, x1, x2, y, width, net):
    return rect(layer, x1, y - width / 2, x2, y + width / 2, net)


def vwire(layer, x, y1, y2, width, net):
    return rect(layer, x - width / 2, y1, x + width / 2, y2, net)


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    trans = db.Trans(rotation, False, um(x), um(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    return cell


def via1(x, y, net):
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def via2(x, y, net):
    rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    rect("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def via_up(x, y, net, top_metal="Metal5", low="Metal1"):
    """Stacked vias from low up to top_metal, two by two."""
    cuts = ["Via1", "Via2", "Via3", "Via4"]
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    first, last = metals.index(low), metals.index(top_metal)
    for level in range(first, last + 1):
        rect(metals[level], x - 0.45, y - 0.45, x + 0.45, y + 0.45, net)
    for level in range(first, last):
        for dx in (-0.22, 0.22):
            for dy in (-0.22, 0.22):
                rect(cuts[level], x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)


def strip_via(x, y, net):
    """Via1 on a 0.16 um source or drain strip, with the strip widened under it."""
    rect("Metal1", x - 0.13, y - 0.25, x + 0.13, y + 0.25, net)
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def contacts_along(x1, y1, x2, y2, pitch=0.5):
    """Contacts centred in a box, one row or column along its long side."""
    size = 0.16
    if x2 - x1 >= y2 - y1:
        count = max(1, int((x2 - x1 - 0.14 - size) / pitch) + 1)
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        yc = (y1 + y2) / 2
        for i in range(count):
            xc = start + i * pitch
            rect("Cont", xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)
    else:
        count = max(1, int((y2 - y1 - 0.14 - size) / pitch) + 1)
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        xc = (x1 + x2) / 2
        for i in range(count):
            yc = start + i * pitch
            rect("Cont", xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def tap(x1, y1, x2, y2, net, ptype):
    """A contacted diffusion strip: p+ for the substrate, n+ inside an n-well."""
    rect("Activ", x1, y1, x2, y2)
    if ptype:
        rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    contacts_along(x1, y1, x2, y2)
    inset = 0.05
    if x2 - x1 >= y2 - y1:
        rect("Metal1", x1 + inset, y1 + 0.05, x2 - inset, y2 - 0.05, net)
    else:
        rect("Metal1", x1 + 0.05, y1 + inset, x2 - 0.05, y2 - inset, net)


def ring(x1, y1, x2, y2, width, net, ptype):
    """A closed tie ring; (x1, y1, x2, y2) is its outer edge."""
    tap(x1, y1, x2, y1 + width, net, ptype)
    tap(x1, y2 - width, x2, y2, net, ptype)
    tap(x1, y1 + width, x1 + width, y2 - width, net, ptype)
    tap(x2 - width, y1 + width, x2, y2 - width, net, ptype)
    # corners, contacted by the horizontal sides
    rect("Metal1", x1 + 0.05, y1 + 0.05, x1 + width - 0.05, y2 - 0.05, net)
    rect("Metal1", x2 - width + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05, net)


class Mos:
    """A kit MOS PCell with its fingers and source/drain columns in block coordinates."""

    def __init__(self, kind, x, y, w, l, ng=1):
        self.x, self.y, self.w, self.l, self.ng = x, y, w, l, ng
        pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        pitch = l + 0.38
        self.cols = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.fingers = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + l) for k in range(ng)]
        self.x2 = x + ng * pitch + 0.30
        self.top = y + w / ng

    def gate_bar(self, side, net):
        """Poly bar joining every finger beyond the diffusion, contacted, with Metal1 on it."""
        if side == "bottom":
            py1, py2, cy = self.y - 0.57, self.y - 0.10, self.y - 0.35
        else:
            py1, py2, cy = self.top + 0.10, self.top + 0.57, self.top + 0.35
        fx1, fx2 = self.fingers[0][0], self.fingers[-1][1]
        rect("GatPoly", fx1, py1, fx2, py2)
        centres = [(a + b) / 2 for a, b in self.fingers]
        for xc in centres:
            rect("Cont", xc - 0.08, cy - 0.08, xc + 0.08, cy + 0.08)
        mx1, mx2 = min(centres) - 0.25, max(centres) + 0.25
        return rect("Metal1", mx1, cy - 0.15, mx2, cy + 0.15, net), cy

    def bus(self, cols, y, net, width=0.5):
        """Metal2 across the given columns at y, with a via on each."""
        xs = [self.cols[k] for k in cols]
        hwire("Metal2", min(xs) - 0.2, max(xs) + 0.2, y, width, net)
        for x in xs:
            strip_via(x, y, net)


def port(name, layer, x1, y1, x2, y2):
    """A labelled pin shape on metal, in the top cell."""
    box = rect(layer, x1, y1, x2, y2, name)
    top.shapes(layout.layer(*PIN[layer])).insert(box)
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(box.center())))


def check_shorts(reach=0.29):
    """Routing shapes of different nets on one metal must keep reach (um) apart."""
    by_layer = {}
    for layer, box, net in netted:
        by_layer.setdefault(layer, []).append((box, net))
    bad = 0
    for layer, items in by_layer.items():
        items.sort(key=lambda item: item[0].left)
        for i, (a, na) in enumerate(items):
            grown = a.enlarged(um(reach), um(reach))
            for b, nb in items[i + 1:]:
                if b.left > grown.right:
                    break
                if na != nb and grown.overlaps(b):
                    print(f"short risk on {layer}: {na} {a} and {nb} {b}")
                    bad += 1
    return bad


def picture(gds, png, box, size):
    """A small PNG of the drawing with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(kit, "tech/sg13g2.lyp"))
    hidden = {(44, 0), (51, 0), (52, 0), (40, 0), (63, 0), (128, 0), (111, 0), (28, 0), (32, 0)}
    item = view.begin_layers()
    while not item.at_end():
        node = item.current()
        node.visible = (node.source_layer, node.source_datatype) not in hidden
        item.next()
    view.max_hier()
    view.zoom_box(db.DBox(*box))
    view.save_image(png, *size)


def finish(box, size, reach=0.29):
    """Check for shorts, then write the GDS named on the command line (and a picture with --png)."""
    parser = argparse.ArgumentParser(description=f"Write the {top.name} layout.")
    parser.add_argument("gds", help="GDS to write")
    parser.add_argument("--png", help="also write a picture of it")
    args = parser.parse_args()
    if check_shorts(reach):
        sys.exit("nets too close; not written")
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    layout.write(args.gds)
    if args.png:
        picture(args.gds, args.png, box, size)
