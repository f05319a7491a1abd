import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "met4_label": (71, 5),
}

# contact and via rows: cut size, cut spacing
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2),
        "via3": (0.2, 0.2)}

SD = 0.29
WELL_MARGIN = 0.18
IMPLANT_MARGIN = 0.125

layout = db.Layout()
layout.dbu = 0.001


def snap(value):
    return round(value * 200) / 200


class Cell:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.name = name
        self.pins = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        index = layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        return (snap(x0), snap(y0), snap(x1), snap(y1))

    def cuts(self, layer, x0, y0, x1, y1):
        size, space = CUTS[layer]
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
        sy = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def label(self, layer, x, y, text):
        index = layout.layer(*LAYERS[layer + "_label"])
        self.cell.shapes(index).insert(db.DText(text, snap(x), snap(y)))
        self.pins.setdefault(text, (layer, snap(x), snap(y)))

    def place(self, other, x, y, mirror_x=False, mirror_y=False):
        if mirror_x and mirror_y:
            trans = db.DCplxTrans(1, 180, False, x, y)
        elif mirror_x:
            trans = db.DCplxTrans(1, 180, True, x, y)
        elif mirror_y:
            trans = db.DCplxTrans(1, 0, True, x, y)
        else:
            trans = db.DCplxTrans(1, 0, False, x, y)
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), trans))


class Mirror:
    """Draws through the mirror x -> width - x and hands back the shapes in the caller's coordinates."""

    def __init__(self, cell, width):
        self.cell = cell
        self.width = width

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.box(layer, self.width - x1, y0, self.width - x0, y1)
        return (snap(x0), snap(y0), snap(x1), snap(y1))

    def cuts(self, layer, x0, y0, x1, y1):
        self.cell.cuts(layer, self.width - x1, y0, self.width - x0, y1)


# contacts and vias

def via1(c, x, y):
    c.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    c.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    c.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(c, x, y):
    c.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    c.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(c, x, y):
    c.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    c.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(c, x, y, top):
    via1(c, x, y)
    if top >= 3:
        via2(c, x, y)
    if top >= 4:
        via3(c, x, y)


def wire(c, layer, points, width):
    """Manhattan wire through points, with square ends of half its width."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        c.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def centre(shape):
    """x of the middle of a shape (x0, y0, x1, y1)."""
    return (shape[0] + shape[2]) / 2


def li_met1(c, x0, y0, x1, y1):
    """li1 strip with mcons and met1 over it, both as long as the strip."""
    c.box("li", x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        c.cuts("mcon", x0 + 0.06, y0, x1 - 0.06, y1)
        c.box("met1", x0, y0 - 0.03, x1, y1 + 0.03)
    else:
        c.cuts("mcon", x0, y0 + 0.06, x1, y1 - 0.06)
        c.box("met1", x0 - 0.03, y0, x1 + 0.03, y1)


# devices

class Mos:
    pass


def flipped(c, y, height, flip):
    """box and cuts in coordinates from y upwards, or mirrored within height with flip."""

    def ys(v0, v1):
        return (y + v0, y + v1) if not flip else (y + height - v1, y + height - v0)

    def box(layer, x0, v0, x1, v1):
        y0, y1 = ys(v0, v1)
        return c.box(layer, x0, y0, x1, y1)

    def cuts(layer, x0, v0, x1, v1):
        y0, y1 = ys(v0, v1)
        c.cuts(layer, x0, y0, x1, y1)

    return box, cuts


def mos(c, x, y, kind, w, l, nf=1, join=True, flip=False):
    """Transistor of nf fingers on a diffusion from (x, y), gates vertical.

    Source columns are the even ones, drain columns the odd ones. The gates
    meet on a poly bar above the diffusion (below it with flip), brought out on
    met1. With join the sources meet on met1 beyond the diffusion on the other
    side and the drains on met2 across it.
    """
    finger = w / nf
    length = nf * l + (nf + 1) * SD

    box, cuts = flipped(c, y, finger, flip)

    box("diff", x, 0, x + length, finger)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    box(implant, x - IMPLANT_MARGIN, -IMPLANT_MARGIN, x + length + IMPLANT_MARGIN, finger + IMPLANT_MARGIN)
    if kind.endswith("lvt"):
        box("lvtn", x - 0.18, -0.18, x + length + 0.18, finger + 0.18)

    # gates and the poly bar
    gate_x = [x + SD + i * (l + SD) for i in range(nf)]
    bar = finger + 0.155
    for gx in gate_x:
        box("poly", gx, -0.13, gx + l, bar)
    bar_x0, bar_x1 = gate_x[0], gate_x[-1] + l
    if bar_x1 - bar_x0 < 0.4:
        middle = (bar_x0 + bar_x1) / 2
        bar_x0, bar_x1 = middle - 0.2, middle + 0.2
    box("poly", bar_x0, bar, bar_x1, bar + 0.33)
    cuts("licon", bar_x0 + 0.08, bar + 0.08, bar_x1 - 0.08, bar + 0.25)
    box("npc", bar_x0 - 0.05, bar - 0.02, bar_x1 + 0.05, bar + 0.35)
    box("li", bar_x0, bar + 0.08, bar_x1, bar + 0.25)
    cuts("mcon", bar_x0 + 0.06, bar + 0.08, bar_x1 - 0.06, bar + 0.25)
    gate = box("met1", bar_x0, bar + 0.05, bar_x1, bar + 0.28)

    # source and drain columns
    columns = []
    for i in range(nf + 1):
        cx = x + i * (l + SD) + SD / 2
        cuts("licon", cx - 0.085, 0.06, cx + 0.085, finger - 0.06)
        box("li", cx - 0.085, -0.02, cx + 0.085, finger + 0.02)
        cuts("mcon", cx - 0.085, 0.06, cx + 0.085, finger - 0.06)
        columns.append(box("met1", cx - 0.13, 0, cx + 0.13, finger))

    device = Mos()
    device.gate = gate
    device.columns = columns
    device.box = box("diff", x, 0, x + length, finger)
    device.source = columns[0]
    device.drain = columns[1]
    if join and nf > 1:
        sources = columns[0::2]
        for column in sources:
            box("met1", column[0], -0.56, column[2], 0)
        device.source = box("met1", sources[0][0], -0.56, sources[-1][2], -0.3)
        middle = y + finger / 2
        drains = columns[1::2]
        for column in drains:
            via1(c, centre(column), middle)
        device.drain = c.box("met2", drains[0][0] - 0.03, middle - 0.16, drains[-1][2] + 0.03, middle + 0.16)
    return device


def plain_mos(c, x, y, kind, w, l, reach=(0.13, 0.13)):
    """One finger from (x, y) whose gate is a bare poly strip reaching below and above the diffusion."""
    length = l + 2 * SD
    c.box("diff", x, y, x + length, y + w)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    c.box(implant, x - IMPLANT_MARGIN, y - IMPLANT_MARGIN, x + length + IMPLANT_MARGIN, y + w + IMPLANT_MARGIN)
    if kind.endswith("lvt"):
        c.box("lvtn", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)

    device = Mos()
    device.gate = c.box("poly", x + SD, y - reach[0], x + SD + l, y + w + reach[1])
    device.columns = []
    for cx in (x + SD / 2, x + SD + l + SD / 2):
        c.cuts("licon", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
        c.box("li", cx - 0.085, y - 0.02, cx + 0.085, y + w + 0.02)
        c.cuts("mcon", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
        device.columns.append(c.box("met1", cx - 0.13, y, cx + 0.13, y + w))
    device.box = (snap(x), snap(y), snap(x + length), snap(y + w))
    device.source, device.drain = device.columns
    return device


def poly_contact(c, x, y):
    """Poly pad centred on (x, y), contacted up to met1."""
    c.box("poly", x - 0.2, y - 0.165, x + 0.2, y + 0.165)
    c.box("npc", x - 0.25, y - 0.185, x + 0.25, y + 0.185)
    c.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    c.box("li", x - 0.2, y - 0.085, x + 0.2, y + 0.085)
    c.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return c.box("met1", x - 0.2, y - 0.115, x + 0.2, y + 0.115)


def tap(c, x0, y0, x1, y1, kind):
    """Substrate (kind p) or well (kind n) tap strip brought out on met1."""
    c.box("tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    c.box(implant, x0 - IMPLANT_MARGIN, y0 - IMPLANT_MARGIN, x1 + IMPLANT_MARGIN, y1 + IMPLANT_MARGIN)
    if x1 - x0 >= y1 - y0:
        c.cuts("licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
        c.box("li", x0 + 0.04, y0 + 0.06, x1 - 0.04, y1 - 0.06)
        c.cuts("mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
        return c.box("met1", x0, y0 + 0.015, x1, y1 - 0.015)
    c.cuts("licon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12)
    c.box("li", x0 + 0.06, y0 + 0.04, x1 - 0.06, y1 - 0.04)
    c.cuts("mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    return c.box("met1", x0 + 0.015, y0, x1 - 0.015, y1)


def resistor(c, x, y, w, l):
    """Vertical res_high_po strip, body from y to y + l; returns the met1 of both heads."""
    head = 2.08
    c.box("poly", x, y - head, x + w, y + l + head)
    c.box("polyres", x, y, x + w, y + l)
    c.box("psdm", x - 0.11, y - head - 0.11, x + w + 0.11, y + l + head + 0.11)
    c.box("npc", x - 0.095, y - head - 0.095, x + w + 0.095, y + l + head + 0.095)
    # as many 0.19 slots at 0.71 pitch as the kit's generator puts across the head
    slots = int((w + 0.36) / 0.71 + 1e-6)
    heads = []
    for y0, y1 in ((y - 2.0, y), (y + l, y + l + 2.0)):
        for k in range(slots):
            middle = x + w / 2 + (k - (slots - 1) / 2) * 0.71
            c.box("licon", middle - 0.095, y0, middle + 0.095, y1)
        c.box("li", x, y0 - 0.08, x + w, y1 + 0.08)
        c.cuts("mcon", x + 0.05, y0 + 0.01, x + w - 0.05, y1 - 0.02)
        heads.append(c.box("met1", x + 0.05, y0 - 0.055, x + w - 0.05, y1 + 0.05))
    return heads


def resistor_marks(c, x0, y0, x1, y1):
    """Resistor implant and marker over strips whose bodies span (x0, y0) to (x1, y1)."""
    c.box("psdm", x0 - 0.11, y0 - 2.19, x1 + 0.11, y1 + 2.19)
    c.box("rpm", x0 - 0.2, y0 - 2.28, x1 + 0.2, y1 + 2.28)


def chain(c, x, y, lengths, first=0):
    """Series strips of w = 0.35 from y upwards, joined at alternate ends starting with end first (0 bottom)."""
    heads = [resistor(c, x + k * 0.83, y, 0.35, length) for k, length in enumerate(lengths)]
    resistor_marks(c, x, y, x + (len(lengths) - 1) * 0.83 + 0.35, y + max(lengths))
    for k in range(len(lengths) - 1):
        side = (k + first) % 2
        one, other = heads[k][side], heads[k + 1][side]
        bar = one[1] if side == 0 else min(one[3], other[3]) - 0.3
        c.box("met1", one[0], bar, other[2], bar + 0.3)
    return heads


def mim(c, x, y, w, l):
    """cap_mim_m3_1 with CAPM from (x, y); returns (top plate on met4, bottom contact on met4)."""
    c.box("met3", x - 0.2, y - 0.2, x + w + 1.66, y + l + 0.2)
    c.box("capm", x, y, x + w, y + l)
    top = c.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    c.cuts("via3", x + 0.34, y + 0.34, x + w - 0.34, y + l - 0.34)
    bottom = c.box("met4", x + w + 1.16, y + 0.06, x + w + 1.64, y + l - 0.06)
    c.cuts("via3", x + w + 1.3, y + 0.2, x + w + 1.5, y + l - 0.2)
    return top, bottom


# cell registry: each level file marks its cells, and a parent builds its children once

CELLS = {}
built = {}


def drawn(function):
    CELLS[function.__name__] = function
    return function


def build(name):
    if name not in built:
        built[name] = CELLS[name]()
    return built[name]
