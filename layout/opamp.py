import math

from devices import (CUTS, Cell, IMPLANT_MARGIN, Mirror, SD, build, centre, chain, drawn, flipped, mim, mos, snap, tap,
                     via1, via2, via3, wire)


CORRECTION_WIDTH = 36.0
CORRECTION_HEIGHT = 67.5
CORRECTION_AXIS = CORRECTION_WIDTH / 2

# degeneration: 4 x 10 strips of 33 um (330 um each), pitch 0.83, centred on the axis
CORRECTION_STRIP_L, CORRECTION_STRIPS, CORRECTION_PITCH = 33.0, 40, 0.83
CORRECTION_Y_RES = 3.5
CORRECTION_X_RES = CORRECTION_AXIS - ((CORRECTION_STRIPS - 1) * CORRECTION_PITCH + 0.35) / 2

# output channel: vss shield, outp, outn, vss shield (met2)
CORRECTION_Y_SHIELD = (50.5, 52.9)
CORRECTION_Y_OUT = {"outp": 51.3, "outn": 52.1}
# input tracks (met3)
CORRECTION_Y_IN = {"inn": 65.2, "inp": 66.1}

# device row
CORRECTION_Y_PAIR = 54.0     # xm1 / xm2 diffusion, 10 um tall, gate bar above
CORRECTION_Y_BIAS = 58.0     # xmtp / xmpd / xmtn diffusion, 4 um tall, gate bar below
CORRECTION_Y_LINK = 60.0     # met2 from xmtp's drain to xm1's source
CORRECTION_X_TAP = CORRECTION_X_RES + 0.175 - 0.145   # xm1's well tap right above the first strip, whose top head is source_p
CORRECTION_X_TAIL = CORRECTION_AXIS - 8.305            # xmtp's diffusion
CORRECTION_X_VSS = 0.6                      # shield riser from the vss rail

CORRECTION_NETS = {False: {"source": "source_p", "out": "outn", "in": "inp"},
        True: {"source": "source_n", "out": "outp", "in": "inn"}}


def half(c, mirrored):
    """xm1, xmtp, their well and wiring (or xm2 and xmtn through the mirror); returns the x of its drain and gate risers in the cell."""
    h = Mirror(c, CORRECTION_WIDTH) if mirrored else c
    nets = CORRECTION_NETS[mirrored]

    # the pair transistor in its own well, tapped on the outer side and tied to its source
    well_tap = tap(h, CORRECTION_X_TAP, CORRECTION_Y_PAIR, CORRECTION_X_TAP + 0.29, CORRECTION_Y_PAIR + 10, "n")
    x_diff = CORRECTION_X_TAP + 0.7
    pair = mos(h, x_diff, CORRECTION_Y_PAIR, "pfet_lvt", 10, 1)
    source, drain = pair.columns
    h.box("met1", well_tap[0], CORRECTION_Y_PAIR, source[2], CORRECTION_Y_PAIR + 10)
    h.box("nwell", CORRECTION_X_TAP - 0.18, CORRECTION_Y_PAIR - 0.18, pair.box[2] + 0.18, CORRECTION_Y_PAIR + 10.18)

    # source up from the top head of the outer strip
    head_x = CORRECTION_X_RES + 0.175
    h.box("met1", head_x - 0.13, CORRECTION_Y_RES + CORRECTION_STRIP_L + 1.8, head_x + 0.13, CORRECTION_Y_PAIR)

    # drain down through the output channel to the lower output track, via on its own track
    x_drain = (drain[0] + drain[2]) / 2
    y_low = min(CORRECTION_Y_OUT.values())
    h.box("met1", drain[0], y_low - 0.16, drain[2], CORRECTION_Y_PAIR)
    for y in CORRECTION_Y_OUT.values():
        h.box("met1", x_drain - 0.16, y - 0.16, x_drain + 0.16, y + 0.16)
    via1(h, x_drain, CORRECTION_Y_OUT[nets["out"]])

    # gate up to the upper input track, vias on its own track
    x_gate = (pair.gate[0] + pair.gate[2]) / 2
    y_high = max(CORRECTION_Y_IN.values())
    h.box("met1", x_gate - 0.13, pair.gate[1], x_gate + 0.13, y_high + 0.16)
    for y in CORRECTION_Y_IN.values():
        h.box("met1", x_gate - 0.16, y - 0.16, x_gate + 0.16, y + 0.16)
    via1(h, x_gate, CORRECTION_Y_IN[nets["in"]])
    via2(h, x_gate, CORRECTION_Y_IN[nets["in"]])

    # tail: drain on the outer column across to the pair's source, source up to the rail, gate on ib
    tail = mos(h, CORRECTION_X_TAIL, CORRECTION_Y_BIAS, "pfet", 4, 2, flip=True)
    tail_drain, tail_source = tail.columns
    h.box("met1", tail_source[0], CORRECTION_Y_BIAS + 4, tail_source[2], CORRECTION_HEIGHT - 0.4)
    x_link = [(source[0] + source[2]) / 2, (tail_drain[0] + tail_drain[2]) / 2]
    for x in x_link:
        via1(h, x, CORRECTION_Y_LINK)
    h.box("met2", x_link[0] - 0.16, CORRECTION_Y_LINK - 0.16, x_link[1] + 0.16, CORRECTION_Y_LINK + 0.16)
    h.box("met1", tail.gate[0], tail.gate[1], CORRECTION_AXIS, tail.gate[3])

    # vss riser at the edge for the shields
    h.box("met1", CORRECTION_X_VSS - 0.15, 0.4, CORRECTION_X_VSS + 0.15, max(CORRECTION_Y_SHIELD) + 0.16)
    for y in CORRECTION_Y_SHIELD:
        via1(h, CORRECTION_X_VSS, y)

    actual = (lambda x: CORRECTION_WIDTH - x) if mirrored else (lambda x: x)
    return {"drain": actual(x_drain), "gate": actual(x_gate)}


@drawn
def correction_stage():
    c = Cell("correction_stage")

    # rails
    tap(c, 0.2, 0.2, CORRECTION_WIDTH - 0.2, 0.62, "p")
    c.box("met1", 0, 0, CORRECTION_WIDTH, 0.8)
    c.label("met1", CORRECTION_AXIS, 0.4, "vss")
    c.box("nwell", 0, CORRECTION_HEIGHT - 1.0, CORRECTION_WIDTH, CORRECTION_HEIGHT)
    tap(c, 0.2, CORRECTION_HEIGHT - 0.62, CORRECTION_WIDTH - 0.2, CORRECTION_HEIGHT - 0.2, "n")
    c.box("met1", 0, CORRECTION_HEIGHT - 0.8, CORRECTION_WIDTH, CORRECTION_HEIGHT)
    c.label("met1", CORRECTION_AXIS, CORRECTION_HEIGHT - 0.4, "vdd")

    # degeneration chain, source_p at the top of the outer left strip and source_n at the outer right;
    # strips 9-10 (mid_a), 19-20 (mid_b, on the axis) and 29-30 (mid_c) are joined at the top
    chain(c, CORRECTION_X_RES, CORRECTION_Y_RES, [CORRECTION_STRIP_L] * CORRECTION_STRIPS, 0)

    taps = {False: half(c, False), True: half(c, True)}

    # bias diode on the axis: four fingers S D S D S, drains down to the gate bar and up to the ib pin
    x_bias = CORRECTION_AXIS - (4 * 2 + 5 * SD) / 2
    bias = mos(c, x_bias, CORRECTION_Y_BIAS, "pfet", 16, 2, nf=4, flip=True)
    for column in bias.columns[1::2]:
        c.box("met1", column[0], bias.gate[1], column[2], CORRECTION_Y_BIAS)
    for column in bias.columns[0::2]:
        c.box("met1", column[0], CORRECTION_Y_BIAS + 4, column[2], CORRECTION_HEIGHT - 0.4)
    c.box("met2", CORRECTION_AXIS - 0.16, CORRECTION_Y_LINK, CORRECTION_AXIS + 0.16, CORRECTION_HEIGHT)
    c.box("met2", CORRECTION_AXIS - 0.25, CORRECTION_HEIGHT - 0.5, CORRECTION_AXIS + 0.25, CORRECTION_HEIGHT)
    c.label("met2", CORRECTION_AXIS, CORRECTION_HEIGHT - 0.25, "ib")
    c.box("nwell", CORRECTION_AXIS - 9.0, CORRECTION_Y_BIAS - 0.7, CORRECTION_AXIS + 9.0, CORRECTION_HEIGHT)

    # output channel: both tracks from the left edge out past the right-hand drain, shields beside them
    x_end = max(taps[False]["drain"], taps[True]["drain"]) + 0.16
    for net, y in CORRECTION_Y_OUT.items():
        c.box("met2", 0, y - 0.16, x_end, y + 0.16)
        c.box("met2", 0, y - 0.25, 0.5, y + 0.25)
        c.label("met2", 0.25, y, net)
    for y in CORRECTION_Y_SHIELD:
        c.box("met2", CORRECTION_X_VSS - 0.16, y - 0.16, CORRECTION_WIDTH - CORRECTION_X_VSS + 0.16, y + 0.16)

    # input tracks on met3: from the right edge out past the left-hand gate
    x_start = min(taps[False]["gate"], taps[True]["gate"]) - 0.25
    for net, y in CORRECTION_Y_IN.items():
        c.box("met3", x_start, y - 0.2, CORRECTION_WIDTH, y + 0.2)
        c.box("met3", CORRECTION_WIDTH - 0.5, y - 0.25, CORRECTION_WIDTH, y + 0.25)
        c.label("met3", CORRECTION_WIDTH - 0.25, y, net)
    return c


MAIN_WIDTH, MAIN_HEIGHT = 93.0, 62.0
MAIN_AXIS = MAIN_WIDTH / 2

# heights of rows and met2 tracks
MAIN_Y_NB, MAIN_Y_NCAS, MAIN_Y_VBN = 1.5, 2.2, 2.9
MAIN_Y_N = 4.0
MAIN_Y_SHIELD, MAIN_Y_LOWER, MAIN_Y_UPPER = 8.8, 9.6, 10.4
MAIN_Y_PAIR_BOTTOM, MAIN_Y_PAIR_TOP, MAIN_PAIR_FINGER = 11.8, 19.6, 5.0
MAIN_Y_INN, MAIN_Y_INP = 17.9, 18.7
MAIN_Y_GP, MAIN_Y_GN = 21.2, 22.0
MAIN_Y_FOLD = 25.4
MAIN_Y_VDD_SHIELD, MAIN_Y_SOURCE = 26.2, 27.0
MAIN_Y_P = 27.8
MAIN_Y_B = 43.4
MAIN_PMOS_TRACKS = {"node_a": 36.9, "pcas": 37.7, "vbp": 38.5, "ib": 39.3, "vdd": 40.1, "nb": 40.9, "ncas": 41.7,
               "vbn": 42.5}
MAIN_NMOS_TRACKS = {"nb": MAIN_Y_NB, "ncas": MAIN_Y_NCAS, "vbn": MAIN_Y_VBN}


class Half:
    """One side of the core, drawn in offsets from the axis and mirrored for the left side."""

    def __init__(self, c, sign):
        self.c, self.sign = c, sign

    def x(self, u):
        return MAIN_AXIS + self.sign * u

    def box(self, layer, u0, y0, u1, y1):
        self.c.box(layer, self.x(u0), y0, self.x(u1), y1)
        u0, u1 = sorted((u0, u1))
        y0, y1 = sorted((y0, y1))
        return (snap(u0), snap(y0), snap(u1), snap(y1))

    def cuts(self, layer, u0, y0, u1, y1):
        x0, x1 = sorted((self.x(u0), self.x(u1)))
        self.c.cuts(layer, x0, y0, x1, y1)


class Tracks:
    """Horizontal met2 tracks that grow to the vias placed on them."""

    def __init__(self, c, heights):
        self.c = c
        self.spans = {net: [y, math.inf, -math.inf] for net, y in heights.items()}

    def reach(self, net, x, via=True):
        span = self.spans[net]
        span[1], span[2] = min(span[1], x), max(span[2], x)
        if via:
            via1(self.c, x, span[0])
        return span[0]

    def draw(self):
        for y, x0, x1 in self.spans.values():
            if x1 >= x0:
                self.c.box("met2", x0 - 0.16, y - 0.16, x1 + 0.16, y + 0.16)


def column_to(h, column, y):
    """met1 from a source or drain column to height y, with a via1 there."""
    h.box("met1", column[0], min(y, column[1]), column[2], max(y, column[3]))
    via1(h, centre(column), y)


def diode(c, device, flip=False):
    gate, drain = device.gate, device.columns[1]
    if flip:
        c.box("met1", gate[2] - 0.3, gate[1], drain[2], drain[1] + 0.3)
    else:
        c.box("met1", gate[2] - 0.3, drain[3] - 0.3, drain[2], gate[3])


def stub(c, x, y0, y1):
    c.box("met1", x - 0.13, min(y0, y1), x + 0.13, max(y0, y1))


def pair_row(c, y, flip):
    """Seven gates of l = 1: dummy, two of the left device, dummy, two of the right device, dummy."""
    box, cuts = flipped(c, y, MAIN_PAIR_FINGER, flip)
    x0 = MAIN_AXIS - (7 + 8 * SD) / 2
    length = 7 + 8 * SD
    finger = MAIN_PAIR_FINGER
    box("diff", x0, 0, x0 + length, finger)
    box("psdm", x0 - IMPLANT_MARGIN, -IMPLANT_MARGIN, x0 + length + IMPLANT_MARGIN, finger + IMPLANT_MARGIN)
    box("lvtn", x0 - 0.18, -0.18, x0 + length + 0.18, finger + 0.18)

    bar = finger + 0.155
    gate_x = [x0 + SD + i * (1 + SD) for i in range(7)]
    for gx in gate_x:
        box("poly", gx, -0.13, gx + 1, bar)
    box("npc", gate_x[0] - 0.05, bar - 0.02, gate_x[-1] + 1.05, bar + 0.35)
    bars = []
    for first, last in ((0, 0), (1, 2), (3, 3), (4, 5), (6, 6)):
        bx0, bx1 = gate_x[first], gate_x[last] + 1
        box("poly", bx0, bar, bx1, bar + 0.33)
        cuts("licon", bx0 + 0.08, bar + 0.08, bx1 - 0.08, bar + 0.25)
        box("li", bx0, bar + 0.08, bx1, bar + 0.25)
        cuts("mcon", bx0 + 0.06, bar + 0.08, bx1 - 0.06, bar + 0.25)
        bars.append(box("met1", bx0, bar + 0.05, bx1, bar + 0.28))

    columns = []
    for j in range(8):
        cx = x0 + j * (1 + SD) + SD / 2
        cuts("licon", cx - 0.085, 0.06, cx + 0.085, finger - 0.06)
        box("li", cx - 0.085, -0.02, cx + 0.085, finger + 0.02)
        cuts("mcon", cx - 0.085, 0.06, cx + 0.085, finger - 0.06)
        columns.append(box("met1", cx - 0.13, 0, cx + 0.13, finger))

    # outer dummies onto the outer tail columns
    for j, pad_x in ((0, gate_x[0] + 1), (7, gate_x[-1])):
        box("met1", columns[j][0], finger, columns[j][2], bar + 0.28)
        box("met1", min(columns[j][0], pad_x), bar + 0.05, max(columns[j][2], pad_x), bar + 0.28)

    # tail columns and the axis strap on one met2 bus across the row
    middle = y + finger / 2
    for j in (0, 1, 3, 4, 6, 7):
        via1(c, centre(columns[j]), middle)
    via1(c, MAIN_AXIS, middle)
    c.box("met2", columns[0][0] - 0.03, middle - 0.16, columns[7][2] + 0.03, middle + 0.16)
    return bars[1], bars[3], columns[2], columns[5]


def core_half(c, sign, tracks, pmos):
    """Folding sink, cascodes, mirror and the floating pair of one side; the left side is the mirror image."""
    h = Half(c, sign)
    if sign > 0:
        fold, low, high = "fold_b", "gn", "gp"
    else:
        fold, low, high = "fold_a", "node_b", "node_a"

    # folding sink and nmos cascode
    sink = mos(h, 0.6, MAIN_Y_N, "nfet", 8, 2, nf=2, join=False, flip=True)
    for column in (sink.columns[0], sink.columns[2]):
        column_to(h, column, MAIN_Y_SHIELD)
    column_to(h, sink.columns[1], MAIN_Y_LOWER)
    cascode = mos(h, 23.5, MAIN_Y_N, "nfet", 4, 0.5, flip=True)
    column_to(h, cascode.columns[0], MAIN_Y_LOWER)
    control_n = mos(h, 25.25, MAIN_Y_N, "nfet", 2, 0.5, flip=True)
    low_u, high_u = centre(control_n.columns[0]), centre(control_n.columns[1])
    via1(h, centre(cascode.columns[1]), 5.0)
    via1(h, low_u, 5.0)
    h.box("met2", centre(cascode.columns[1]) - 0.16, 4.84, low_u + 0.16, 5.16)
    for device, net in ((cascode, "ncas"), (control_n, "vbn")):
        xg = centre(device.gate)
        stub(h, xg, device.gate[3], MAIN_NMOS_TRACKS[net])
        tracks.reach(net, h.x(xg))

    # vss strap to the shield
    h.box("met1", 6.05, 1.0, 6.35, MAIN_Y_SHIELD)
    via1(h, 6.2, MAIN_Y_SHIELD)

    # fold riser from the top fold track to the lower track, and the fold tracks of this side
    h.box("met1", 6.615, MAIN_Y_LOWER, 6.875, MAIN_Y_FOLD)
    via1(h, 6.745, MAIN_Y_LOWER)
    via1(h, 6.745, MAIN_Y_FOLD)
    h.box("met2", 1.935 - 0.16, MAIN_Y_FOLD - 0.16, 6.745 + 0.16, MAIN_Y_FOLD + 0.16)

    # the left ends stop short of the edge, which carries only the inputs
    end = MAIN_AXIS if sign > 0 else MAIN_AXIS - 0.6
    for y in (MAIN_Y_LOWER, MAIN_Y_UPPER):
        h.box("met2", 0.9, y - 0.16, end, y + 0.16)
        if sign > 0:
            h.box("met2", MAIN_AXIS - 0.6, y - 0.25, MAIN_AXIS, y + 0.25)

    # well tap of the input pair, up to the capacitor's top plate on met4
    tap(h, 5.07, MAIN_Y_PAIR_BOTTOM, 5.36, MAIN_Y_PAIR_TOP + MAIN_PAIR_FINGER, "n")
    via1(h, 5.215, 24.1)
    via2(h, 5.215, 24.1)
    via3(h, 5.215, 24.1)
    h.box("met4", 4.965, 23.85, 5.465, 28.9)

    # pmos mirror, cascode and the floating pfet
    mirror = mos(h, 3.55, MAIN_Y_P, "pfet_lvt", 48, 2, nf=6, join=False)
    for k, column in enumerate(mirror.columns):
        column_to(h, column, MAIN_Y_VDD_SHIELD if k % 2 == 0 else MAIN_Y_SOURCE)
    cascode_p = mos(h, 18.69, MAIN_Y_P, "pfet_lvt", 32, 1, nf=4, join=False)
    for k, column in enumerate(cascode_p.columns):
        column_to(h, column, MAIN_Y_SOURCE if k % 2 == 0 else MAIN_Y_FOLD)
    h.box("met2", centre(mirror.columns[1]) - 0.16, MAIN_Y_SOURCE - 0.16, centre(cascode_p.columns[4]) + 0.16,
          MAIN_Y_SOURCE + 0.16)
    h.box("met2", centre(cascode_p.columns[1]) - 0.16, MAIN_Y_FOLD - 0.16, high_u + 0.16, MAIN_Y_FOLD + 0.16)
    via1(h, high_u, MAIN_Y_FOLD)
    control_p = mos(h, 25.25, MAIN_Y_P, "pfet_lvt", 4, 0.5)
    for u in (low_u, high_u):
        h.box("met1", u - 0.13, MAIN_Y_N + 2, u + 0.13, MAIN_Y_P)
    for device, net in ((mirror, "node_a"), (cascode_p, "pcas"), (control_p, "vbp")):
        xg = centre(device.gate)
        stub(h, xg, device.gate[1], MAIN_PMOS_TRACKS[net])
        pmos.reach(net, h.x(xg))
    for u in (2.85, 17.99, 24.55):
        well_tap = tap(h, u, MAIN_Y_P, u + 0.29, MAIN_Y_P + 8, "n")
        column_to(h, well_tap, MAIN_Y_VDD_SHIELD)

    # vdd strap from the shield to the rail
    h.box("met1", 27.55, MAIN_Y_VDD_SHIELD, 27.85, MAIN_HEIGHT - 1.0)
    via1(h, 27.7, MAIN_Y_VDD_SHIELD)
    pmos.reach("vdd", h.x(27.7))
    return {fold: h.x(6.745), low: h.x(low_u), high: h.x(high_u)}


@drawn
def main_stage():
    c = Cell("main_stage")
    tracks = Tracks(c, MAIN_NMOS_TRACKS)
    pmos = Tracks(c, MAIN_PMOS_TRACKS)

    # rails
    tap(c, 0.2, 0.2, MAIN_WIDTH - 0.2, 0.62, "p")
    c.box("met1", 0, 0, MAIN_WIDTH, 1.0)
    c.label("met1", 0.6, 0.5, "vss")
    c.box("nwell", 0, MAIN_HEIGHT - 1.2, MAIN_WIDTH, MAIN_HEIGHT)
    tap(c, 0.2, MAIN_HEIGHT - 0.62, MAIN_WIDTH - 0.2, MAIN_HEIGHT - 0.2, "n")
    c.box("met1", 0, MAIN_HEIGHT - 1.0, MAIN_WIDTH, MAIN_HEIGHT)
    c.label("met1", 0.6, MAIN_HEIGHT - 0.5, "vdd")

    # mirrored core
    lines = {}
    for sign in (1, -1):
        lines.update(core_half(c, sign, tracks, pmos))

    # folding sinks share one gate bar across the axis
    c.box("met1", MAIN_AXIS - 0.89, MAIN_Y_N - 0.435, MAIN_AXIS + 0.89, MAIN_Y_N - 0.205)
    stub(c, MAIN_AXIS, MAIN_Y_N - 0.205, MAIN_Y_NB)
    tracks.reach("nb", MAIN_AXIS)

    # shields either side of the fold tracks' crossing, whole width so both folds see the same
    c.box("met2", 0.6, MAIN_Y_SHIELD - 0.16, MAIN_WIDTH - 0.6, MAIN_Y_SHIELD + 0.16)
    c.box("met2", MAIN_AXIS - 27.85, MAIN_Y_VDD_SHIELD - 0.16, MAIN_AXIS + 27.85, MAIN_Y_VDD_SHIELD + 0.16)

    # The fold tracks swap over at the axis, so each fold owns the upper track on one side and the lower
    # on the other. The two jumpers are mirror images, one on met1 and one on met3.
    wire(c, "met1", [(MAIN_AXIS - 0.9, MAIN_Y_LOWER), (MAIN_AXIS, MAIN_Y_LOWER), (MAIN_AXIS, MAIN_Y_UPPER), (MAIN_AXIS + 0.9, MAIN_Y_UPPER)], 0.3)
    via1(c, MAIN_AXIS - 0.9, MAIN_Y_LOWER)
    via1(c, MAIN_AXIS + 0.9, MAIN_Y_UPPER)
    wire(c, "met3", [(MAIN_AXIS - 0.9, MAIN_Y_UPPER), (MAIN_AXIS, MAIN_Y_UPPER), (MAIN_AXIS, MAIN_Y_LOWER), (MAIN_AXIS + 0.9, MAIN_Y_LOWER)], 0.3)
    via2(c, MAIN_AXIS - 0.9, MAIN_Y_UPPER)
    via2(c, MAIN_AXIS + 0.9, MAIN_Y_LOWER)

    # input pair: fold_a fingers top left and bottom right, fold_b fingers top right and bottom left
    bottom_left, bottom_right, bottom_a, bottom_b = pair_row(c, MAIN_Y_PAIR_BOTTOM, False)
    top_left, top_right, top_a, top_b = pair_row(c, MAIN_Y_PAIR_TOP, True)
    for column in (bottom_a, bottom_b):
        c.box("met1", column[0], MAIN_Y_UPPER, column[2], column[1])
        via1(c, centre(column), MAIN_Y_UPPER)
    for column in (top_a, top_b):
        c.box("met1", column[0], column[3], column[2], MAIN_Y_FOLD)
        via1(c, centre(column), MAIN_Y_FOLD)
    for bar, dx, y in ((bottom_left, 0.5, MAIN_Y_INP), (bottom_right, -0.5, MAIN_Y_INN), (top_left, -0.5, MAIN_Y_INN),
                       (top_right, 0.5, MAIN_Y_INP)):
        x = centre(bar) + dx
        stub(c, x, (bar[1] + bar[3]) / 2, y)
        via1(c, x, y)
    c.box("nwell", MAIN_AXIS - 5.55, MAIN_Y_PAIR_BOTTOM - 0.3, MAIN_AXIS + 5.55, MAIN_Y_PAIR_TOP + MAIN_PAIR_FINGER + 0.3)

    # tail source on the axis, its drain down a strap through both rows
    tail = mos(c, MAIN_AXIS - 2.435, MAIN_Y_P, "pfet", 8, 2, nf=2, join=False)
    for column in (tail.columns[0], tail.columns[2]):
        column_to(c, column, MAIN_Y_VDD_SHIELD)
    c.box("met1", MAIN_AXIS - 0.15, MAIN_Y_PAIR_BOTTOM + MAIN_PAIR_FINGER / 2 - 0.16, MAIN_AXIS + 0.15, MAIN_Y_P)
    stub(c, MAIN_AXIS, tail.gate[1], MAIN_PMOS_TRACKS["ib"])
    pmos.reach("ib", MAIN_AXIS)

    # inputs from the left edge, carried past both fold risers and the output lines
    for net, y in (("inp", MAIN_Y_INP), ("inn", MAIN_Y_INN)):
        c.box("met2", 0, y - 0.16, MAIN_AXIS + 26.6, y + 0.16)
        c.box("met2", 0, y - 0.25, 0.6, y + 0.25)
        c.label("met2", 0.25, y, net)

    # node_a up to the mirror gates
    x_node = MAIN_AXIS - 26.9
    c.box("met2", x_node - 0.16, MAIN_Y_FOLD - 0.16, lines["node_a"], MAIN_Y_FOLD + 0.16)
    via1(c, x_node, MAIN_Y_FOLD)
    c.box("met1", x_node - 0.15, MAIN_Y_FOLD, x_node + 0.15, MAIN_PMOS_TRACKS["node_a"])
    pmos.reach("node_a", x_node)

    # class-AB outputs and folding nodes on the right edge
    for net, y in (("gp", MAIN_Y_GP), ("gn", MAIN_Y_GN)):
        via1(c, lines[net], y)
        c.box("met2", lines[net] - 0.16, y - 0.16, MAIN_WIDTH, y + 0.16)
        c.box("met2", MAIN_WIDTH - 0.6, y - 0.25, MAIN_WIDTH, y + 0.25)
        c.label("met2", MAIN_WIDTH - 0.25, y, net)
    c.label("met2", MAIN_WIDTH - 0.25, MAIN_Y_UPPER, "fold_a")
    c.label("met2", MAIN_WIDTH - 0.25, MAIN_Y_LOWER, "fold_b")

    # nmos bias beside the sinks: ncas and vbn references on the left, the nb diode on the right
    def at(u):
        return MAIN_AXIS + u

    ncas_diode = mos(c, at(-15.0), MAIN_Y_N, "nfet", 0.42, 5, flip=True)
    diode(c, ncas_diode, flip=True)
    vbn_diode = mos(c, at(-18.0), MAIN_Y_N, "nfet", 2, 0.5, flip=True)
    diode(c, vbn_diode, flip=True)
    rep_n = mos(c, at(-20.0), MAIN_Y_N, "nfet", 0.625, 0.5, flip=True)
    diode(c, rep_n, flip=True)
    nb_diode = mos(c, at(8.5), MAIN_Y_N, "nfet", 4, 2, flip=True)
    diode(c, nb_diode, flip=True)
    for device in (ncas_diode, rep_n, nb_diode):
        column_to(c, device.columns[0], MAIN_Y_SHIELD)
    y_rep = MAIN_Y_N + 0.31
    for column in (rep_n.columns[1], vbn_diode.columns[0]):
        via1(c, centre(column), y_rep)
    c.box("met2", centre(rep_n.columns[1]) - 0.16, y_rep - 0.16, centre(vbn_diode.columns[0]) + 0.16, y_rep + 0.16)
    for device, net in ((ncas_diode, "ncas"), (vbn_diode, "vbn"), (nb_diode, "nb")):
        xg = centre(device.gate)
        stub(c, xg, device.gate[3], MAIN_NMOS_TRACKS[net])
        tracks.reach(net, xg)

    # pcas and vbp sinks in the right margin, their drains straight up to the pmos tracks
    for u, net in ((31.5, "pcas"), (35.0, "vbp")):
        device = mos(c, at(u), MAIN_Y_N, "nfet", 2, 2, flip=True)
        column_to(c, device.columns[0], MAIN_Y_SHIELD)
        drain = device.columns[1]
        c.box("met1", drain[0], drain[3], drain[2], MAIN_PMOS_TRACKS[net])
        pmos.reach(net, centre(drain))
        xg = centre(device.gate)
        stub(c, xg, device.gate[3], MAIN_Y_NB)
        tracks.reach("nb", xg)

    # bias lines between the nmos tracks and the pmos tracks
    for u, net in ((28.6, "nb"), (29.6, "ncas"), (30.6, "vbn")):
        x = at(u)
        c.box("met1", x - 0.15, MAIN_NMOS_TRACKS[net], x + 0.15, MAIN_PMOS_TRACKS[net])
        tracks.reach(net, x)
        pmos.reach(net, x)

    # pmos bias row under the capacitor, gates on ib above it
    y_b = MAIN_Y_B
    row = {}
    for name, u, kind, w, l, nf in (("xmpd", -25.3, "pfet", 16, 2, 4), ("xmnbp", -14.85, "pfet", 8, 2, 2),
                                    ("xmcnp", -8.98, "pfet", 4, 2, 1), ("xmrnp", -5.4, "pfet", 4, 2, 1),
                                    ("xmcpd", -1.3, "pfet_lvt", 2.4, 2, 1), ("xmrp1", 2.3, "pfet_lvt", 3.75, 1, 1),
                                    ("xmrp2", 4.9, "pfet_lvt", 4, 0.5, 1)):
        row[name] = mos(c, at(u), y_b, kind, w, l, nf=nf, join=False)
    drains = {"xmpd": "ib", "xmnbp": "nb", "xmcnp": "ncas", "xmrnp": "vbn", "xmcpd": "pcas", "xmrp2": "vbp"}
    for name, device in row.items():
        for k, column in enumerate(device.columns):
            if k % 2 == 0 and name != "xmrp2":
                column_to(c, column, MAIN_PMOS_TRACKS["vdd"])
                pmos.reach("vdd", centre(column), via=False)
            elif k % 2 == 1 and name in drains:
                column_to(c, column, MAIN_PMOS_TRACKS[drains[name]])
                pmos.reach(drains[name], centre(column), via=False)
    for name in ("xmcpd", "xmrp1", "xmrp2"):
        diode(c, row[name])
    bridge = (row["xmrp1"].columns[1], row["xmrp2"].columns[0])
    c.box("met1", bridge[0][0], y_b - 0.45, bridge[1][2], y_b)
    for u in (-26.0, -2.4, 6.4):
        well_tap = tap(c, at(u), y_b, at(u) + 0.29, y_b + 4, "n")
        column_to(c, well_tap, MAIN_PMOS_TRACKS["vdd"])
        pmos.reach("vdd", centre(well_tap), via=False)
    gates = row["xmpd"].gate
    c.box("met1", x_node - 0.15, gates[1], row["xmrnp"].gate[2], gates[3])
    c.box("met1", x_node - 0.15, MAIN_PMOS_TRACKS["ib"], x_node + 0.15, gates[3])
    pmos.reach("ib", x_node)
    c.box("nwell", at(-27.0), MAIN_Y_P - 0.9, at(27.0), MAIN_HEIGHT)

    # ib from the top edge onto the gate strip
    x_ib = at(-20.0)
    via1(c, x_ib, (gates[1] + gates[3]) / 2)
    c.box("met2", x_ib - 0.25, gates[1] - 0.05, x_ib + 0.25, MAIN_HEIGHT)
    c.label("met2", x_ib, MAIN_HEIGHT - 0.25, "ib")

    # well filter: 20 strips of 50 um in series, vdd at the first and the well at the last
    heads = chain(c, 1.3, 5.5, [50.0] * 20)
    first, last = heads[0][1], heads[-1][1]
    c.box("met1", first[0], first[1], first[2], MAIN_HEIGHT - 1.0)

    # well capacitor over the pmos, its top plate joined to the pair taps and the filter
    top_plate, _ = mim(c, MAIN_AXIS - 16.0, 28.4, 32, 32)
    x_well, y_well = centre(last), 56.5
    via1(c, x_well, y_well)
    via2(c, x_well, y_well)
    via3(c, x_well, y_well)
    c.box("met4", x_well - 0.25, y_well - 0.25, top_plate[0] + 0.5, y_well + 0.25)

    # capacitor bottom plate down to the vss shield on met3, one strap each side of the axis
    for x_plate in (MAIN_AXIS - 15.95, MAIN_AXIS + 15.95):
        c.box("met3", x_plate - 0.25, MAIN_Y_SHIELD, x_plate + 0.25, 28.4)
        via2(c, x_plate, MAIN_Y_SHIELD)

    tracks.draw()
    pmos.draw()
    return c


OUTPUT_WIDTH, OUTPUT_HEIGHT = 56.0, 62.0
OUTPUT_AXIS = OUTPUT_WIDTH / 2
OUTPUT_RAIL = 2.5          # both rails and the vss frame straps, met1
OUTPUT_FRAME_TOP = 33.9    # bottom of the frame's top strap


def cut_array(c, layer, x0, y0, x1, y1, margin=0.1):
    """as many cuts as fit in a box, kept margin inside it"""
    size, _ = CUTS[layer]
    if x1 - x0 - 2 * margin >= size and y1 - y0 - 2 * margin >= size:
        c.cuts(layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


class Mirrored:
    """Draws each shape and its image about the cell's vertical axis."""

    def __init__(self, c, axis):
        self.c, self.axis = c, axis

    def image(self, x):
        return 2 * self.axis - x

    def box(self, layer, x0, y0, x1, y1):
        self.c.box(layer, x0, y0, x1, y1)
        self.c.box(layer, self.image(x1), y0, self.image(x0), y1)

    def cuts(self, layer, x0, y0, x1, y1):
        self.c.cuts(layer, x0, y0, x1, y1)
        self.c.cuts(layer, self.image(x1), y0, self.image(x0), y1)


def mim_right(draw, x, y, w, l):
    """cap_mim_m3_1 with CAPM from (x, y), contact on the right, drawn through draw.box / draw.cuts
    (the kit generator's geometry, as devices.mim)."""
    draw.box("met3", x - 0.2, y - 0.2, x + w + 1.66, y + l + 0.2)
    draw.box("capm", x, y, x + w, y + l)
    draw.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    draw.cuts("via3", x + 0.34, y + 0.34, x + w - 0.34, y + l - 0.34)
    draw.box("met4", x + w + 1.16, y + 0.06, x + w + 1.64, y + l - 0.06)
    draw.cuts("via3", x + w + 1.3, y + 0.2, x + w + 1.5, y + l - 0.2)
    return (x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)


def strap_vias(c, x0, y0, x1, y1, top):
    """met1 up to met`top` over a box, with an array of every cut between"""
    c.box("met2", x0, y0, x1, y1)
    cut_array(c, "via1", x0, y0, x1, y1)
    if top >= 3:
        c.box("met3", x0, y0, x1, y1)
        cut_array(c, "via2", x0, y0, x1, y1)


@drawn
def output_stage():
    c = Cell("output_stage")
    W, H = OUTPUT_WIDTH, OUTPUT_HEIGHT

    # vss: bottom rail and a frame around the CM2 pair, symmetric about the axis
    c.box("met1", 0, 0, W, OUTPUT_RAIL)
    tap(c, 0.3, 0.4, W - 0.3, OUTPUT_RAIL - 0.4, "p")
    c.label("met1", 1.25, OUTPUT_RAIL / 2, "vss")
    frame_top = OUTPUT_FRAME_TOP + OUTPUT_RAIL
    c.box("met1", 0, 0, OUTPUT_RAIL, frame_top)
    c.box("met1", W - OUTPUT_RAIL, 0, W, frame_top)
    c.box("met1", 0, OUTPUT_FRAME_TOP, W, frame_top)
    tap(c, 0.3, OUTPUT_FRAME_TOP + 0.4, W - 0.3, frame_top - 0.4, "p")

    # vdd rail along the top, n tap in a well strip
    c.box("met1", 0, H - OUTPUT_RAIL, W, H)
    c.box("nwell", 0, H - OUTPUT_RAIL - 0.5, W, H)
    tap(c, 0.3, H - OUTPUT_RAIL + 0.4, W - 0.3, H - 0.4, "n")
    c.label("met1", 1.25, H - OUTPUT_RAIL / 2, "vdd")

    # CM2 and its twin: xcm2b drawn on the right, xcm2a its mirror image on the left
    side2 = 21.94
    m = Mirrored(c, OUTPUT_AXIS)
    x2, y2 = OUTPUT_AXIS + 0.8, 4.0
    top_b = mim_right(m, x2, y2, side2, side2)
    plate_right = x2 + side2 + 1.66
    # nest_b and nest_a: met4 tab off the middle of each top plate, down to met2 pins on the bottom edge
    x_nest = centre(top_b)
    y_nest = y2 - 1.7   # its met3 1.2 from the bottom plate, 1.34 from CAPM
    m.box("met4", x_nest - 0.5, y_nest - 0.25, x_nest + 0.5, top_b[1] + 0.3)
    m.box("via3", x_nest - 0.1, y_nest - 0.1, x_nest + 0.1, y_nest + 0.1)
    m.box("met3", x_nest - 0.25, y_nest - 0.25, x_nest + 0.25, y_nest + 0.25)
    m.box("via2", x_nest - 0.1, y_nest - 0.1, x_nest + 0.1, y_nest + 0.1)
    m.box("met2", x_nest - 0.25, 0, x_nest + 0.25, y_nest + 0.25)
    c.label("met2", 2 * OUTPUT_AXIS - x_nest, 0.25, "nest_a")
    c.label("met2", x_nest, 0.25, "nest_b")
    # bottom plates: a met3 riser off the outer top corner of each, up to the frame's top strap;
    # the twin's (vss) drops into the strap there, CM2's (out) carries on up to CM1's bottom plates
    riser = (plate_right - 1.4, y2 + side2, plate_right)
    m.box("met3", riser[0], riser[1], riser[2], frame_top - 0.2)
    strap_vias(c, riser[0], OUTPUT_FRAME_TOP + 0.2, riser[2], frame_top - 0.2, 3)

    # CM1: xcmp and xcmn side by side, contacts to the right, bottom plates on one met3 sheet
    side1 = 11.55
    y1 = 46.5
    x_cmp, x_cmn = 4.0, 17.8
    top_p = mim_right(c, x_cmp, y1, side1, side1)
    top_n = mim_right(c, x_cmn, y1, side1, side1)
    c.box("met3", x_cmp + side1 + 1.66, y1 - 0.2, x_cmn - 0.2, y1 + side1 + 0.2)
    # CM2's out riser up into the sheet
    x_riser_a = 2 * OUTPUT_AXIS - riser[2], 2 * OUTPUT_AXIS - riser[0]
    c.box("met3", x_riser_a[0], frame_top - 0.2, x_riser_a[1], y1 + 0.5)

    # xmn under xmp on the right
    xp0, yp0, finger_p, nf_p = 38.0, 45.0, 12.0, 10
    xn0, yn0, finger_n, nf_n = 44.0, frame_top + 0.9, 5.0, 4
    xmp = mos(c, xp0, yp0, "pfet_lvt", finger_p * nf_p, 1.0, nf=nf_p, join=False, flip=True)
    xmn = mos(c, xn0, yn0, "nfet", finger_n * nf_n, 0.5, nf=nf_n, join=False)

    # xmp: well taps beside it, sources up into the vdd rail on a solid met1 block
    tap_l = (xp0 - 0.69, xp0 - 0.4)
    tap_r = (xmp.box[2] + 0.4, xmp.box[2] + 0.69)
    for x0, x1 in (tap_l, tap_r):
        tap(c, x0, yp0, x1, yp0 + finger_p, "n")
        c.box("met1", x0 + 0.015, yp0 + finger_p - 0.1, x1 - 0.015, H - OUTPUT_RAIL + 0.1)
    c.box("nwell", tap_l[0] - 0.18, yp0 - 0.18, tap_r[1] + 0.18, H)
    block_y = yp0 + finger_p + 0.4
    for column in xmp.columns[0::2]:
        c.box("met1", column[0], column[3] - 0.1, column[2], block_y + 0.1)
    c.box("met1", tap_l[0], block_y, tap_r[1], H - OUTPUT_RAIL + 0.1)

    # xmp drains: a via1 column down each drain, one met2 plate over the device
    plate_p = c.box("met2", xp0, yp0 + 0.3, xmp.box[2], yp0 + finger_p - 0.3)
    for column in xmp.columns[1::2]:
        c.cuts("via1", centre(column) - 0.075, yp0 + 0.35, centre(column) + 0.075, yp0 + finger_p - 0.35)

    # xmn: sources down into the frame's top strap, drains on a met2 plate joined up to xmp's
    for column in xmn.columns[0::2]:
        c.box("met1", column[0], frame_top - 0.1, column[2], column[1] + 0.1)
    c.box("met1", xn0, frame_top - 0.1, xmn.box[2], yn0 - 0.3)
    plate_n = c.box("met2", xn0 - 0.1, yn0 + 0.2, xmn.box[2] + 0.1, yn0 + finger_n - 0.3)
    for column in xmn.columns[1::2]:
        c.cuts("via1", centre(column) - 0.075, yn0 + 0.35, centre(column) + 0.075, yn0 + finger_n - 0.45)
    c.box("met2", xn0 + 1.0, plate_n[3] - 0.1, plate_n[2], plate_p[1] + 0.1)

    # out: CM1's sheet to xmp's drain plate on met3 with a via2 array, and a wide met2 stub to the top
    link_x1 = centre(plate_p)
    c.box("met3", x_cmn + side1 + 1.0, y1 + 1.0, link_x1, y1 + side1 - 1.0)
    cut_array(c, "via2", xp0 + 0.2, max(y1 + 1.0, plate_p[1]), link_x1, min(y1 + side1 - 1.0, plate_p[3]))
    stub = (centre(plate_p) - 1.5, centre(plate_p) + 1.5)
    c.box("met2", stub[0], plate_p[3] - 0.1, stub[1], H)
    c.label("met2", centre(plate_p), H - 0.5, "out")

    # gates: gp and gn tracks from the left edge, below CM1, to the gate bars
    y_gp = (xmp.gate[1] + xmp.gate[3]) / 2
    y_gn = (xmn.gate[1] + xmn.gate[3]) / 2
    x_gp = xmp.gate[0] + 0.3
    x_gn = xmn.gate[0] + 0.2
    for net, y, x_end, plate in (("gp", y_gp, x_gp, top_p), ("gn", y_gn, x_gn, top_n)):
        via1(c, x_end, y)
        c.box("met2", 0, y - 0.2, x_end + 0.16, y + 0.2)
        c.box("met2", 0, y - 0.25, 0.6, y + 0.25)
        c.label("met2", 0.3, y, net)
        # top plate down to its track at the same place on both capacitors
        xt = centre(plate)
        c.box("met4", xt - 0.5, y - 0.25, xt + 0.5, plate[1] + 0.3)
        via3(c, xt, y)
        via2(c, xt, y)
    return c


@drawn
def opamp():
    c = Cell("opamp")
    path, main, output, correction = (build(name) for name in
                                      ("aux_path", "main_stage", "output_stage", "correction_stage"))
    path_w, path_h = path.cell.dbbox().right, path.cell.dbbox().top
    main_w, main_h = main.cell.dbbox().right, main.cell.dbbox().top
    output_w = output.cell.dbbox().right
    correction_w, correction_h = correction.cell.dbbox().right, correction.cell.dbbox().top

    # aux_path below, the main path in one row above it across a routing channel
    margin, channel, gap = 6.0, 8.0, 8.0
    row = path_h + channel
    path_x = margin
    main_x = margin
    # the output stage is centred on the two integrator inputs inside aux_path, so the nested
    # miller lines drop to them as mirror images
    int_inn_x, int_inp_x = path_x + 162.46, path_x + 176.26
    axis = (int_inn_x + int_inp_x) / 2
    output_x = axis - output_w / 2
    correction_x = output_x + output_w + gap
    right = path_x + path_w
    top = row + max(main_h, correction_h)
    c.place(path, path_x, 0)
    c.place(main, main_x, row)
    c.place(output, output_x, row)
    c.place(correction, correction_x, row)

    def pin(cell, x, y, name):
        return x + cell.pins[name][1], y + cell.pins[name][2]

    def line(layer, points, width=0.4):
        wire(c, layer, points, width)

    # inputs: aux_path pins on met4, main_stage pins on met2, risers on met3 in the left margin
    for net, riser_x in (("inp", 3.0), ("inn", 1.5)):
        px, py = pin(path, path_x, 0, net)
        mx, my = pin(main, main_x, row, net)
        line("met4", [(0.2, py), (px, py)])
        via3(c, riser_x, py)
        line("met3", [(riser_x, py), (riser_x, my)])
        via3(c, riser_x, my)
        line("met4", [(riser_x, my), (mx + 0.4, my)])
        via3(c, mx + 0.4, my)
        via2(c, mx + 0.4, my)
        c.label("met4", 0.25, py, net)

    # folding nodes: down the gap beside main_stage, across the channel on met3 between two vss
    # shields, and up the gap beside correction_stage; the two routes are drawn as one pair
    shield_low, fold_b_y, fold_a_y, shield_high = path_h + 2.0, path_h + 3.0, path_h + 4.0, path_h + 5.0
    main_right = main_x + main_w
    for net, down_x, track_y, up_x, target in (("fold_a", main_right + 3.0, fold_a_y, correction_x - 2.0, "outp"),
                                               ("fold_b", main_right + 2.0, fold_b_y, correction_x - 3.0, "outn")):
        mx, my = pin(main, main_x, row, net)
        cx, cy = pin(correction, correction_x, row, target)
        line("met2", [(mx, my), (down_x, my), (down_x, track_y)])
        via2(c, down_x, track_y)
        line("met3", [(down_x, track_y), (up_x, track_y)])
        via2(c, up_x, track_y)
        line("met2", [(up_x, track_y), (up_x, cy), (cx, cy)])
    for y in (shield_low, shield_high):
        line("met3", [(main_right + 1.0, y), (correction_x - 1.0, y)])
        for x in (main_right + 1.0, correction_x - 1.0):
            via2(c, x, y)
            via1(c, x, y)
            line("met1", [(x, y), (x, row + 0.5)], 0.5)

    # class-ab control: gp and gn risers on met3 beside the folding routes
    for net, riser_x in (("gp", main_right + 6.0), ("gn", main_right + 7.5)):
        mx, my = pin(main, main_x, row, net)
        ox, oy = pin(output, output_x, row, net)
        line("met2", [(mx, my), (riser_x, my)])
        via2(c, riser_x, my)
        line("met3", [(riser_x, my), (riser_x, oy)])
        via2(c, riser_x, oy)
        line("met2", [(riser_x, oy), (ox, oy)])

    # nested miller capacitor and its twin onto the integrator inputs, mirror images about the axis
    jog_y = path_h + 1.2
    for net, target_x, target_y in (("nest_a", int_inn_x, 69.755), ("nest_b", int_inp_x, 70.755)):
        ox, oy = pin(output, output_x, row, net)
        line("met2", [(ox, row + 0.5), (ox, jog_y)], 0.5)
        via2(c, ox, jog_y)
        via3(c, ox, jog_y)
        line("met4", [(ox, jog_y), (target_x, jog_y), (target_x, target_y)])

    # integrator outputs up the right margin into correction_stage
    for net, target, riser_x in (("int_outn", "inn", right + 1.5), ("int_outp", "inp", right + 3.0)):
        px, py = pin(path, path_x, 0, net)
        cx, cy = pin(correction, correction_x, row, target)
        line("met2", [(px, py), (riser_x, py)])
        via2(c, riser_x, py)
        line("met3", [(riser_x, py), (riser_x, cy), (cx, cy)])

    # ports at the edges
    for cell, x, y, net, name in ((main, main_x, row, "ib", "ib_main"), (correction, correction_x, row, "ib", "ib_cor"),
                                  (output, output_x, row, "out", "out")):
        px, py = pin(cell, x, y, net)
        width = 2.0 if name == "out" else 0.5
        line("met2", [(px, py), (px, top - width / 2)], width)
        c.label("met2", px, top - 0.25, name)
    for net in ("ib_aux", "aux_cmo", "aux_cmi", "ib_int", "int_cmo", "int_cmi"):
        px, py = pin(path, path_x, 0, net)
        c.box("met2", px - 0.25, 0, px + 0.25, 0.5)
        c.label("met2", px, 0.25, net)
    phase_x = path_x + 88.73
    line("met3", [(phase_x, 2.0), (phase_x, 0.2)])
    c.label("met3", phase_x, 0.25, "ph")
    via3(c, phase_x + 2.0, 2.9)
    line("met4", [(phase_x + 2.0, 2.9), (phase_x + 2.0, 0.2)])
    c.label("met4", phase_x + 2.0, 0.25, "phb")

    # supplies: vss from the aux_path rail up the right edge to a bus under the row, vdd from the
    # aux_path rail up the left margin to a bus over the row
    strap = right + 5.0
    c.box("met1", path_x, 0, strap, 1.0)
    c.box("met1", strap - 1.0, 0, strap, row + 1.0)
    c.box("met1", main_x, row, strap, row + 1.0)
    c.label("met1", strap - 0.5, 0.5, "vss")
    c.box("met1", 3.8, path_h - 1.0, path_x + 1.0, path_h)
    c.box("met1", 3.8, path_h - 1.0, 5.3, top)
    c.box("met1", 3.8, top - 1.0, correction_x + correction_w, top)
    c.box("met1", main_x, row + main_h - 1.0, main_x + main_w, top)
    c.box("met1", output_x, row + main_h - 1.0, output_x + output_w, top)
    c.label("met1", 4.55, top - 0.5, "vdd")
    return c
