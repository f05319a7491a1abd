from devices import (Cell, Mirror, SD, build, centre, drawn, mos, plain_mos, poly_contact, resistor, resistor_marks,
                     snap, stack, tap, via1, via2, via3, wire)

GAIN_W = 2.85
GAIN_PITCH = 3.33
GAIN_R1, GAIN_R2 = 701.11, 679.91
GAIN_SEGMENTS = (5.66, 12.46, 26.05, 53.23, 107.595)

# rows from the bottom: R1 in upper case, R2 in lower case, d a dummy. The twin in leg b of leg a's
# strip in row r lies in row 37 - r, and each resistor's strips average to the middle of the array.
GAIN_ORDER = "dAbBaAbbaBaBaABbaaABbbaABbAbAbaaBbAaBd"

GAIN_X_BODY = 21.5       # left end of the R1 bodies
GAIN_TRACK = 2.4         # leg b's wiring is leg a's mirror image moved left by this much
GAIN_X_INPUT = 30.0      # inm pin line, over the R1 bodies clear of the tracks
GAIN_MARGIN = 20.42      # trim block and rail beyond each end of the array
GAIN_BUFFER_PITCH = 3.0


class GainFrame:
    """Draws through a reflection of the plane and hands shapes back in the caller's coordinates.

    across swaps x and y, which lays the vertical strips of devices.resistor along x; axis mirrors y
    about that height and shift then moves x.
    """

    def __init__(self, target, across=False, axis=None, shift=0.0):
        self.target, self.across, self.axis, self.shift = target, across, axis, shift

    def point(self, x, y):
        x, y = snap(x), snap(y)
        if self.across:
            x, y = y, x
        if self.axis is not None:
            y = 2 * self.axis - y
        return x + self.shift, y

    def box(self, layer, x0, y0, x1, y1):
        (a0, b0), (a1, b1) = self.point(x0, y0), self.point(x1, y1)
        self.target.box(layer, a0, b0, a1, b1)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        return (snap(x0), snap(y0), snap(x1), snap(y1))

    def cuts(self, layer, x0, y0, x1, y1):
        (a0, b0), (a1, b1) = self.point(x0, y0), self.point(x1, y1)
        self.target.cuts(layer, min(a0, a1), min(b0, b1), max(a0, a1), max(b0, b1))


def gain_strip(c, x, y, length):
    """res_high_po strip along x, body from x to x + length, bottom edge at y; returns the met1 of both heads."""
    heads = resistor(GainFrame(c, across=True), y, x, GAIN_W, length)
    return [(y0, x0, y1, x1) for x0, y0, x1, y1 in heads]


def gain_marks(c, x0, y0, x1, y1):
    resistor_marks(GainFrame(c, across=True), y0, x0, y1, x1)


def gain_rows(y0):
    """bottom edge, body ends and role of every strip of the array"""
    r2a = [row for row, letter in enumerate(GAIN_ORDER) if letter == "a"]
    # each chain runs from its tap_a5 end to out
    chains = [r2a[:5], r2a[:4:-1]]
    rows = []
    for row, letter in enumerate(GAIN_ORDER):
        length = GAIN_R2 if letter in "ab" else GAIN_R1
        start = GAIN_X_BODY + (GAIN_R1 - length) / 2
        role = None
        if letter == "A":
            role = ("input", "sense")
        for chain in chains:
            if row in chain:
                k = chain.index(row)
                role = ("tap" if k == 0 else "jumper", "out" if k == 4 else "jumper")
        rows.append((y0 + row * GAIN_PITCH, start, start + length, role))
    return rows, chains


def gain_leg(f, rows, chains, axis):
    """Stubs, tracks, trim segments and switches of leg a; through the mirror frame, those of leg b."""
    array_top = rows[-1][0] + GAIN_W

    # tracks as (x, width); the wide ones carry R1's current
    x_left = GAIN_X_BODY - 3.58
    x_right = GAIN_X_BODY + GAIN_R1 + 5.98
    left = {"input": (x_left, 2.0), "jumper": (x_left - 4.1, 0.6), "tap": (x_left - 5.3, 0.6)}
    right = {"sense": (x_right, 2.0), "jumper": (x_right + 4.4, 0.6), "out": (x_right + 4.4, 0.6)}

    # stubs from the heads to the tracks; the head ends stay put while the frame moves the tracks
    ends = {}
    for y, start, end, role in rows:
        if role is None:
            continue
        for side, net in zip((0, 1), role):
            x_track, width = (left if side == 0 else right)[net]
            x_head = (start - 1.0 if side == 0 else end + 1.0) - f.shift
            outer = x_track - width / 2 if side == 0 else x_track + width / 2
            f.box("met1", outer, y + 0.05, x_head, y + GAIN_W - 0.05)
            f.cuts("via1", x_track - width / 2 + 0.15, y + 0.3, x_track + width / 2 - 0.15, y + 2.55)
            ends.setdefault((side, net), []).append(y)

    def track(place, y0, y1):
        x, width = place
        f.box("met2", x - width / 2, y0, x + width / 2, y1)

    def riser(place):
        x, width = place
        for layer in ("met3", "met4"):
            f.box(layer, x - width / 2, axis - 1.6, x + width / 2, axis + 1.6)
        for layer in ("via2", "via3"):
            f.cuts(layer, x - width / 2 + 0.1, axis - 1.5, x + width / 2 - 0.1, axis + 1.5)

    # jumpers of the two chains share one track at each end
    row_y = {row: rows[row][0] for row in range(len(rows))}
    for chain in chains:
        ys = [row_y[row] for row in chain]
        for k in range(4):
            x = left["jumper"] if k % 2 else right["jumper"]
            track(x, min(ys[k], ys[k + 1]) + 0.2, max(ys[k], ys[k + 1]) + 2.65)

    # out meets both chain ends at the axis, where leg b's vref meets its own at the mirrored rows
    outs = [row_y[chain[-1]] for chain in chains]
    track(right["out"], min(outs) + 0.2, max(max(outs) + 2.65, axis + 1.6))
    senses = ends[1, "sense"]
    track(right["sense"], min(senses) + 0.2, max(senses) + 2.65)
    riser(right["sense"])
    riser(right["out"])

    # trim segments: two strips a bit, bits in series along x above the array
    y_low, y_high = array_top + 1.98, array_top + 1.98 + GAIN_PITCH
    x = GAIN_X_BODY - 2.08
    starts, bodies = [], []
    for length in GAIN_SEGMENTS:
        starts.append(x)
        bodies.append((x + 2.08, x + 2.08 + length))
        for y in (y_low, y_high):
            gain_strip(f, x + 2.08, y, length)
        # bit 0 is shorter than its switch, so the next bit waits for the switch's end
        x = max(x + 4.16 + length, x + 11.2) + 0.48
    gain_marks(f, bodies[0][0], y_low, bodies[-1][1], y_high + GAIN_W)

    # junctions: heads joined along each row, the rows joined by a narrow bar
    edges = [bodies[0][0] - 2.055] + [body[1] - 0.05 for body in bodies]
    far = [body[0] + 0.05 for body in bodies] + [bodies[-1][1] + 2.055]
    for x0, x1 in zip(edges, far):
        for y in (y_low, y_high):
            f.box("met1", x0, y + 0.05, x1, y + GAIN_W - 0.05)
        f.box("met1", x0, y_low + 1.0, x0 + 0.8, y_high + 1.0)
    y_head = y_high + GAIN_W / 2

    # switches over their bits: drains on the near junction, sources on the far one
    y_switch = y_high + GAIN_W + 1.06
    gates = []
    for k, s in enumerate(starts):
        switch = mos(f, s, y_switch, "nfet", 120, 0.15, nf=24)
        f.box("met2", s + 0.7, y_high + 0.6, s + 1.3, y_switch + 2.66)
        f.cuts("via1", s + 0.8, y_high + 0.6, s + 1.2, y_high + 2.3)
        f.box("met1", s + 0.015, y_switch - 0.9, s + 10.835, y_switch - 0.3)
        f.cuts("via1", s + 9.6, y_switch - 0.8, s + 10.7, y_switch - 0.4)
        x_far = bodies[k][1] + 0.3
        f.box("met2", s + 9.5, y_switch - 0.9, max(x_far + 1.5, s + 10.85), y_switch + 1.0)
        f.box("met2", x_far, y_high + 0.6, x_far + 1.5, y_switch + 1.0)
        f.cuts("via1", x_far + 0.1, y_high + 0.7, x_far + 1.4, y_high + 2.3)
        gates.append((switch.gate[0] + switch.gate[2]) / 2)

    # gate lines above the switches, from the buffers' risers at the left
    y_lines = [y_switch + 6.0 + 0.8 * k for k in range(5)]
    for k, (x_gate, y) in enumerate(zip(gates, y_lines)):
        via1(f, x_gate, y_switch + 5.32)
        f.box("met2", x_gate - 0.2, y_switch + 5.16, x_gate + 0.2, y)
        via2(f, x_gate, y)
        f.box("met3", 5.0 + k - 0.25, y - 0.2, x_gate + 0.2, y + 0.2)

    # inm: its track up into the first junction, the pin riser on the first drain
    inputs = ends[0, "input"]
    track(left["input"], min(inputs) + 0.2, y_low + 2.3)
    f.box("met2", left["input"][0], y_low + 0.6, starts[0] + 1.3, y_low + 2.3)
    f.cuts("via1", starts[0] + 0.3, y_low + 0.7, starts[0] + 1.2, y_low + 2.2)
    via2(f, starts[0] + 1.0, y_head)
    via3(f, starts[0] + 1.0, y_head)
    f.box("met4", starts[0] + 0.75, y_head - 0.3, GAIN_X_INPUT + 0.3, y_head + 0.3)

    # tap_a5: from the last junction back along the gap over the dummy to its track
    y_channel = array_top + 0.99
    x_last = bodies[-1][1] + 1.0
    x_tap = left["tap"][0]
    taps = ends[0, "tap"]
    track(left["tap"], min(taps) + 0.2, y_channel + 0.5)
    via2(f, x_tap, y_channel)
    wire(f, "met3", [(x_tap, y_channel), (x_last, y_channel), (x_last, y_low + GAIN_W / 2)], 1.0)
    stack(f, x_last, y_low + GAIN_W / 2, 3)
    return {"lines": y_lines, "pin": y_head, "sense": right["sense"][0], "out": right["out"][0]}


def gain_buffers(c, axis):
    """five inverters in a column on the axis; returns the height of each output"""
    outputs = []
    y_first = axis - 2 * GAIN_BUFFER_PITCH - 0.65
    y_last = y_first + 4 * GAIN_BUFFER_PITCH
    tap(c, 0.35, y_first - 0.3, 0.64, y_last + 1.6, "n")
    c.box("met1", 0, y_first - 0.3, 0.625, y_last + 1.6)
    c.box("nwell", 0.17, y_first - 0.48, 1.96, y_last + 1.78)
    tap(c, 3.44, y_first - 0.3, 3.73, y_last + 1.6, "p")
    for k in range(5):
        y = y_first + k * GAIN_BUFFER_PITCH
        mos(c, 1.05, y, "pfet", 0.84, 0.15)
        mos(c, 2.30, y + 0.42, "nfet", 0.42, 0.15)

        # gates, drains and sources
        c.box("met1", 1.215, y + 1.045, 2.865, y + 1.275)
        c.box("met1", 1.505, y + 0.47, 2.575, y + 0.79)
        c.box("met1", 0.365, y + 0.1, 1.325, y + 0.74)
        c.box("met1", 2.755, y + 0.42, 3.44, y + 0.84)

        # g on met2 from the left edge, bypass on met3 out to the right
        via1(c, 1.7, y + 1.16)
        c.box("met2", 0, y + 1.0, 1.7, y + 1.32)
        c.label("met2", 0.25, y + 1.16, f"g{k}")
        stack(c, 2.15, y + 0.63, 3)
        outputs.append(y + 0.63)
    c.label("met1", 0.3, axis, "vdd")
    return outputs


@drawn
def gain_network():
    c = Cell("gain_network")
    rows, chains = gain_rows(GAIN_MARGIN)
    axis = GAIN_MARGIN + (rows[-1][0] - rows[0][0] + GAIN_W) / 2
    height = 2 * axis
    width = GAIN_X_BODY + GAIN_R1 + 12.9

    # the array
    for y, start, end, _ in rows:
        gain_strip(c, start, y, end - start)
    gain_marks(c, GAIN_X_BODY, rows[0][0], GAIN_X_BODY + GAIN_R1, rows[-1][0] + GAIN_W)

    # both legs
    legs = [gain_leg(GainFrame(c), rows, chains, axis),
            gain_leg(GainFrame(c, axis=axis, shift=-GAIN_TRACK), rows, chains, axis)]
    lines = legs[0]["lines"]

    # rails and vss columns at both sides; the dummies tie to the columns
    for y0, y1 in ((0, 1.0), (height - 1.0, height)):
        c.box("met1", 0, y0, width, y1)
        tap(c, 0.5, y0 + 0.29, width - 0.5, y1 - 0.29, "p")
    x_vss = (3.44, width - 1.5)
    for x in x_vss:
        c.box("met1", x, 0, x + 1.0, height)
    for y, start, end, _ in (rows[0], rows[-1]):
        c.box("met1", x_vss[0], y + 0.05, start - 1.0, y + GAIN_W - 0.05)
        c.box("met1", end + 1.0, y + 0.05, x_vss[1] + 1.0, y + GAIN_W - 0.05)
    c.label("met1", width / 2, height - 0.5, "vss")

    # trim word buffers and their risers to both legs' gate lines
    for k, y in enumerate(gain_buffers(c, axis)):
        x = 5.0 + k
        c.box("met2", x - 0.2, 2 * axis - lines[k], x + 0.2, lines[k])
        for y_via in (lines[k], 2 * axis - lines[k], y):
            via2(c, x, y_via)
        c.box("met3", 2.15, y - 0.2, x, y + 0.2)

    # inputs down from the first junctions; inp runs on up beside inm so that both carry the same metal
    y_pin = legs[0]["pin"]
    for net, x, y in (("inm", GAIN_X_INPUT, y_pin + 0.3), ("inp", GAIN_X_INPUT - GAIN_TRACK, y_pin - 1.0)):
        c.box("met4", x - 0.3, 0, x + 0.3, y)
        c.label("met4", x, 0.3, net)

    # out and vref down from the axis, sense_n and sense_p up from it, equal for both legs
    x_out, x_sense = legs[0]["out"], legs[0]["sense"]
    for net, x, half, y0, y1 in (("out", x_out, 0.5, 0, axis), ("vref", x_out - GAIN_TRACK, 0.5, 0, axis),
                                 ("sense_n", x_sense, 1.0, axis, height),
                                 ("sense_p", x_sense - GAIN_TRACK, 1.0, axis, height)):
        c.box("met4", x - half, y0, x + half, y1)
        c.label("met4", x, 0.3 if y0 == 0 else height - 0.3, net)
    return c


BIAS_PITCH = 3.0
BIAS_L = 2.0
BIAS_X_ROW = 1.4           # left edge of the first dummy
BIAS_Y_TOP = 9.5           # top of every diffusion, so the gate bars line up
BIAS_RAIL = 0.8
BIAS_WIDTH = 2 * BIAS_X_ROW + 6 * BIAS_PITCH + BIAS_L + 2 * SD
BIAS_HEIGHT = BIAS_Y_TOP + 2.7

# row from the left: width and output of each device, None for a dummy
BIAS_ROW = [(4, None), (4, "ib_aux"), (4, "ib_int"), (8, "ibias"), (4, "ib_cor"), (4, "ib_main"), (4, None)]


def bias_ring(c, width, top):
    """p tap round the row, bottom strip under the vss rail; the sides stop short of the strips so the contact rows
    stay apart, and plain tap joins them."""
    tap(c, 0.2, 0.2, width - 0.2, 0.62, "p")
    tap(c, 0.2, top - 0.42, width - 0.2, top, "p")
    for x0 in (0.2, width - 0.62):
        tap(c, x0, 1.0, x0 + 0.42, top - 0.8, "p")
        for y0, y1 in ((0.62, 1.0), (top - 0.8, top - 0.42)):
            c.box("tap", x0, y0, x0 + 0.42, y1)
            c.box("psdm", x0 - 0.125, y0, x0 + 0.545, y1)
        c.box("met1", x0 + 0.015, 0, x0 + 0.405, top - 0.015)


@drawn
def bias():
    c = Cell("bias")
    width, height, top = BIAS_WIDTH, BIAS_HEIGHT, BIAS_Y_TOP

    # rails and ring
    bias_ring(c, width, top + 1.32)
    c.box("met1", 0, 0, width, BIAS_RAIL)
    c.label("met1", 0.6, BIAS_RAIL / 2, "vss")
    c.box("met1", 0, height - BIAS_RAIL, width, height)
    c.label("met1", 0.6, height - BIAS_RAIL / 2, "vdd")

    # matched row, diode in the middle and each sink's drain towards it
    gates = []
    for k, (w, net) in enumerate(BIAS_ROW):
        device = mos(c, BIAS_X_ROW + k * BIAS_PITCH, top - w, "nfet", w, BIAS_L)
        source, drain = device.columns if k <= 3 else device.columns[::-1]
        c.box("met1", source[0], BIAS_RAIL / 2, source[2], source[3])
        if net is None:
            c.box("met1", drain[0], BIAS_RAIL / 2, drain[2], drain[3])
            c.box("met1", device.box[0], top - 0.3, device.box[2], device.gate[3])
            continue
        gates.append(device.gate)
        if net == "ibias":
            c.box("met1", device.gate[2] - 0.3, drain[3] - 0.3, drain[2], device.gate[3])

        # outputs up to the top edge
        x = centre(drain)
        via1(c, x, top - 2)
        c.box("met2", x - 0.2, top - 2.16, x + 0.2, height)
        c.label("met2", x, height - 0.25, net)

    # one gate line over the row, one implant under it
    c.box("met1", gates[0][0], gates[0][1], gates[-1][2], gates[0][3])
    c.box("nsdm", BIAS_X_ROW - 0.125, top - 8.125, width - BIAS_X_ROW + 0.125, top + 0.125)
    return c


CLOCK_RAIL = 0.8
CLOCK_Y_N = 3.2            # top of every nmos diffusion
CLOCK_Y_P = 6.1            # bottom of every pmos diffusion
CLOCK_HEIGHT = 12.2
CLOCK_PITCH = 1.2
CLOCK_L = 0.15
CLOCK_DRAIN = SD + CLOCK_L + SD / 2    # drain strip from a column's left edge
CLOCK_GATE = 0.1                      # gate contact, likewise
CLOCK_AXIS = 6.4
CLOCK_WIDTH = 2 * CLOCK_AXIS
CLOCK_X_OUTPUT = CLOCK_AXIS - 1.4      # last stage of each branch, beside the input inverter on the axis

# met2 tracks between the rows; the first-stage outputs share one height, and clk enters below the rest
CLOCK_TRACKS = {"first": 3.65, "clkb": 4.15, "second": 4.65, "cross_ph": 5.65, "cross_phb": 5.15}


def strip_tap(h, x, y):
    h.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    via1(h, x, y)


def join_columns(h, n, p, column):
    x = centre(n.columns[column])
    h.box("li", x - 0.085, CLOCK_Y_N, x + 0.085, CLOCK_Y_P)
    return x


def inverter(h, x, wn, wp, gate_y, drain_ys):
    """nmos under pmos on one gate strip; gate contacted on the source side, drains joined on li."""
    n = plain_mos(h, x, CLOCK_Y_N - wn, "nfet", wn, CLOCK_L, reach=(0.13, CLOCK_Y_P - CLOCK_Y_N))
    p = plain_mos(h, x, CLOCK_Y_P, "pfet", wp, CLOCK_L)
    h.box("met1", n.source[0], CLOCK_RAIL / 2, n.source[2], n.source[1])
    h.box("met1", p.source[0], p.source[3], p.source[2], CLOCK_HEIGHT - CLOCK_RAIL / 2)
    drain_x = join_columns(h, n, p, 1)
    for y in drain_ys:
        strip_tap(h, drain_x, y)

    # the contact sits off the gate so its li clears the drain strip
    h.box("poly", x + CLOCK_GATE - 0.2, gate_y - 0.165, x + SD + CLOCK_L, gate_y + 0.165)
    poly_contact(h, x + CLOCK_GATE, gate_y)
    via1(h, x + CLOCK_GATE, gate_y)
    return n, p


def transmission_gate(h, x, wn, wp):
    """clkb on the outer columns, phb1 on the inner ones; nmos gate to vdd and pmos gate to vss at the outer edge."""
    n = plain_mos(h, x, CLOCK_Y_N - wn, "nfet", wn, CLOCK_L, reach=(0.45, 0.13))
    p = plain_mos(h, x, CLOCK_Y_P, "pfet", wp, CLOCK_L, reach=(0.13, 0.45))
    strip_tap(h, join_columns(h, n, p, 0), CLOCK_TRACKS["clkb"])
    strip_tap(h, join_columns(h, n, p, 1), CLOCK_TRACKS["first"])

    gate_x = centre(n.gate)
    y_n, y_p = CLOCK_Y_N - wn - 0.45, CLOCK_Y_P + wp + 0.45
    poly_contact(h, gate_x, y_n)
    poly_contact(h, gate_x, y_p)
    vdd_x, vss_x = x - 0.45, x - 1.0
    h.box("met1", vdd_x, y_n - 0.115, gate_x, y_n + 0.115)
    via1(h, vdd_x, y_n)
    h.box("met2", vdd_x - 0.15, y_n, vdd_x + 0.15, CLOCK_HEIGHT - CLOCK_RAIL / 2)
    via1(h, vdd_x, CLOCK_HEIGHT - CLOCK_RAIL / 2)
    h.box("met1", vss_x - 0.15, y_p - 0.115, gate_x, y_p + 0.115)
    h.box("met1", vss_x - 0.15, CLOCK_RAIL / 2, vss_x + 0.15, y_p + 0.115)


def clock_track(h, y, x0, x1):
    h.box("met2", min(x0, x1) - 0.15, y - 0.15, max(x0, x1) + 0.15, y + 0.15)


def branch(h, phase):
    """One phase from its first stage at the outer edge in to its output stage; the phb branch is drawn through the
    mirror. Returns the x of the outer clkb contact and of the aligner's gate and drain."""
    first, second = CLOCK_TRACKS["first"], CLOCK_TRACKS["second"]
    x_first, x_relay, x_aligner, x_output = (CLOCK_X_OUTPUT - k * CLOCK_PITCH for k in (3, 2, 1, 0))
    gate_y = CLOCK_TRACKS["cross_phb" if phase == "ph" else "cross_ph"]
    drain_y = CLOCK_TRACKS["cross_ph" if phase == "ph" else "cross_phb"]

    if phase == "ph":
        inverter(h, x_first, 1, 2, CLOCK_TRACKS["clkb"], [first])
        clkb_x = x_first + CLOCK_GATE
    else:
        transmission_gate(h, x_first, 1, 2)
        clkb_x = x_first + SD / 2
    inverter(h, x_relay, 1, 2, first, [second])
    inverter(h, x_aligner, 1, 2, gate_y, [second, drain_y])
    _, p = inverter(h, x_output, 2, 5, second, [])
    clock_track(h, first, x_first + CLOCK_DRAIN, x_relay + CLOCK_GATE)
    clock_track(h, second, x_relay + CLOCK_DRAIN, x_output + CLOCK_GATE)

    # output up to the top edge
    x = centre(p.drain)
    via1(h, x, CLOCK_Y_P + 4.6)
    h.box("met2", x - 0.2, CLOCK_Y_P + 4.44, x + 0.2, CLOCK_HEIGHT)
    return {"clkb": clkb_x, "gate": x_aligner + CLOCK_GATE, "drain": x_aligner + CLOCK_DRAIN, "out": x}


@drawn
def clock_driver():
    c = Cell("clock_driver")
    width, height = CLOCK_WIDTH, CLOCK_HEIGHT

    def mirror(x):
        return 2 * CLOCK_AXIS - x

    # rails
    tap(c, 0.2, 0.2, width - 0.2, 0.62, "p")
    c.box("met1", 0, 0, width, CLOCK_RAIL)
    c.label("met1", 0.6, CLOCK_RAIL / 2, "vss")
    c.box("nwell", 0, CLOCK_Y_P - 0.5, width, height)
    tap(c, 0.2, height - 0.62, width - 0.2, height - 0.2, "n")
    c.box("met1", 0, height - CLOCK_RAIL, width, height)
    c.label("met1", 0.6, height - CLOCK_RAIL / 2, "vdd")

    # the two branches as mirror images, the input inverter between their output stages
    ph = branch(c, "ph")
    phb = branch(Mirror(c, 2 * CLOCK_AXIS), "phb")
    x_input = CLOCK_AXIS - SD - CLOCK_L / 2
    inverter(c, x_input, 0.5, 1.5, CLOCK_TRACKS["first"], [CLOCK_TRACKS["clkb"]])
    clock_track(c, CLOCK_TRACKS["clkb"], ph["clkb"], mirror(phb["clkb"]))

    # implants of each row in one piece
    x_outer = CLOCK_X_OUTPUT - 3 * CLOCK_PITCH - 0.125
    c.box("nsdm", x_outer, CLOCK_Y_N - 2.125, mirror(x_outer), CLOCK_Y_N + 0.125)
    c.box("psdm", x_outer, CLOCK_Y_P - 0.125, mirror(x_outer), CLOCK_Y_P + 5.125)

    # edge aligners, each gate across to the other branch's drain
    clock_track(c, CLOCK_TRACKS["cross_phb"], ph["gate"], mirror(phb["drain"]))
    clock_track(c, CLOCK_TRACKS["cross_ph"], mirror(phb["gate"]), ph["drain"])

    # ports
    x_clk = x_input + CLOCK_GATE
    c.box("met2", x_clk - 0.2, 0, x_clk + 0.2, CLOCK_TRACKS["first"])
    c.label("met2", x_clk, 0.25, "clk")
    c.label("met2", ph["out"], height - 0.25, "ph")
    c.label("met2", mirror(phb["out"]), height - 0.25, "phb")
    return c


MACRO_RING = 5.0           # vss on met1 and vdd on met3, one over the other round the edge
MACRO_GAP = 2.0
MACRO_ROW = 7.0            # bottom of bias and clock_driver
MACRO_UNDER = 4.6          # from their tops to the opamp, room for three bias tracks
MACRO_CHANNEL = 14.0       # from the opamp's top to the gain network
MACRO_JOG = 1.5            # input jogs below the gain network
MACRO_INPUT = 0.6

# heights above the bias top, and above the opamp top in the channel
MACRO_UNDER_TRACKS = {"ibias": 0.45, "ib_main": 1.2, "ib_cor": 2.0, "ib_int": 2.8, "phase": 2.3}
MACRO_CHANNEL_TRACKS = {"ib_cor": 5.0, "ib_main": 6.0, "vref": 7.0, "out": 9.0}


def via_block(c, x0, y0, x1, y1, low, high):
    """met`low` up to met`high` over a box, with every cut between"""
    for level in range(low, high + 1):
        c.box(f"met{level}", x0, y0, x1, y1)
    for level in range(low, high):
        c.cuts("via1" if level == 1 else f"via{level}", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


@drawn
def saar_sense():
    c = Cell("saar_sense")
    op, gain, bias_cell, clock = (build(name) for name in ("opamp", "gain_network", "bias", "clock_driver"))
    op_w, op_h = op.cell.dbbox().right, op.cell.dbbox().top
    gain_w, gain_h = gain.cell.dbbox().right, gain.cell.dbbox().top
    bias_w = bias_cell.cell.dbbox().right
    clock_w = clock.cell.dbbox().right
    ring = MACRO_RING

    def at(cell, name):
        return cell.pins[name][1], cell.pins[name][2]

    # rows from the bottom: bias and clock driver, opamp, channel, gain network
    row = MACRO_ROW
    under = row + max(bias_cell.cell.dbbox().top, clock.cell.dbbox().top)
    oy = under + MACRO_UNDER
    op_top = oy + op_h
    gy = op_top + MACRO_CHANNEL
    gx = ring + MACRO_GAP
    width = gx + gain_w + MACRO_GAP + ring
    height = gy + gain_h + MACRO_GAP + ring

    # the input pair is each other's image about a 45 degree line, so the opamp sits as far right of the
    # gain network's inputs as the pair drops to it
    spread = (at(op, "inp")[1] - at(op, "inn")[1]) / 2
    axis = gx + (at(gain, "inp")[0] + at(gain, "inm")[0]) / 2
    x_inp, x_inm = axis - spread, axis + spread
    y_jog = gy - MACRO_JOG
    y_inp, y_inn = oy + at(op, "inp")[1], oy + at(op, "inn")[1]
    ox = x_inp + y_jog - y_inn

    cx = ox + (at(op, "ph")[0] + at(op, "phb")[0]) / 2 - (at(clock, "ph")[0] + at(clock, "phb")[0]) / 2
    bx = ox + at(op, "ib_aux")[0] - at(bias_cell, "ib_aux")[0]
    c.place(gain, gx, gy)
    c.place(op, ox, oy)
    c.place(clock, cx, row)
    c.place(bias_cell, bx, row)

    def op_pin(name):
        return ox + at(op, name)[0]

    def bias_pin(name):
        return bx + at(bias_cell, name)[0]

    # supply ring
    for layer in ("met1", "met3"):
        for box in ((0, 0, width, ring), (0, height - ring, width, height), (0, 0, ring, height),
                    (width - ring, 0, width, height)):
            c.box(layer, *box)
    c.label("met1", width / 2, 0.5, "vss")
    c.label("met3", width / 2, height - 0.5, "vdd")

    # inputs: met4 down and met3 across, each changing layer as far from its corner as the other
    x_pin_p, x_pin_m = gx + at(gain, "inp")[0], gx + at(gain, "inm")[0]
    wire(c, "met4", [(x_pin_p, gy), (x_pin_p, y_jog), (x_inp, y_jog), (x_inp, y_inp), (x_inp + spread, y_inp)],
         MACRO_INPUT)
    via3(c, x_inp + spread, y_inp)
    wire(c, "met3", [(x_inp + spread, y_inp), (ox + 0.25, y_inp)], MACRO_INPUT)
    wire(c, "met4", [(x_pin_m, gy), (x_pin_m, y_jog), (x_inm, y_jog), (x_inm, y_inn + spread)], MACRO_INPUT)
    via3(c, x_inm, y_inn + spread)
    wire(c, "met3", [(x_inm, y_inn + spread), (x_inm, y_inn), (ox + 0.25, y_inn)], MACRO_INPUT)
    for y in (y_inp, y_inn):
        via3(c, ox + 0.25, y)

    # phases as mirror images about the clock driver's axis
    y_phase = under + MACRO_UNDER_TRACKS["phase"]
    for net, top in (("ph", 3), ("phb", 4)):
        x = op_pin(net)
        wire(c, "met2", [(cx + at(clock, net)[0], under), (cx + at(clock, net)[0], y_phase), (x, y_phase)], 0.4)
        via2(c, x, y_phase)
        if top == 4:
            via3(c, x, y_phase)
        wire(c, f"met{top}", [(x, y_phase), (x, oy + 0.5)], 0.4)

    # bias lines: ib_aux and ib_int straight up, ib_cor and ib_main round the opamp's right side
    tracks = {net: under + y for net, y in MACRO_UNDER_TRACKS.items()}
    channel = {net: op_top + y for net, y in MACRO_CHANNEL_TRACKS.items()}
    x_right = ox + op_w + 2.0
    wire(c, "met2", [(bias_pin("ib_aux"), under), (op_pin("ib_aux"), oy + 0.3)], 0.4)
    wire(c, "met2", [(bias_pin("ib_int"), under), (bias_pin("ib_int"), tracks["ib_int"]),
                     (op_pin("ib_int"), tracks["ib_int"]), (op_pin("ib_int"), oy + 0.3)], 0.4)
    for net, x_up in (("ib_cor", x_right), ("ib_main", x_right + 1.0)):
        wire(c, "met2", [(bias_pin(net), under), (bias_pin(net), tracks[net]), (x_up, tracks[net]),
                         (x_up, channel[net]), (op_pin(net), channel[net]), (op_pin(net), op_top - 0.3)], 0.4)

    # ibias hops the ib_cor and ib_main risers on met3, then down past the bias to the bottom edge
    x_ibias = bx + bias_w + 1.1
    c.box("met2", bias_pin("ibias") - 0.2, under - 0.2, bias_pin("ibias") + 0.2, tracks["ibias"])
    via2(c, bias_pin("ibias"), tracks["ibias"])
    wire(c, "met3", [(bias_pin("ibias"), tracks["ibias"]), (x_ibias, tracks["ibias"])], 0.4)
    via2(c, x_ibias, tracks["ibias"])
    wire(c, "met2", [(x_ibias, tracks["ibias"]), (x_ibias, 0.2)], 0.4)
    c.label("met2", x_ibias, 0.25, "ibias")

    # common-mode ties of the opamp
    x0, x1 = op_pin("aux_cmo"), op_pin("aux_cmi")
    c.box("met2", min(x0, x1) - 0.25, oy - 0.6, max(x0, x1) + 0.25, oy + 0.25)
    x0, x1 = sorted((op_pin("int_cmo"), op_pin("int_cmi")))
    for x in (x0, x1):
        c.box("met2", x - 0.25, oy - 1.4, x + 0.25, oy + 0.25)
    c.box("met2", x0 - 0.25, oy - 1.4, x1 + 0.25, oy - 1.0)

    # out: up from the opamp to met4, along the channel to the gain network and on to the right edge
    x_out = op_pin("out")
    c.box("met2", x_out - 1.0, op_top - 0.3, x_out + 1.0, op_top + 2.4)
    via_block(c, x_out - 1.0, op_top + 0.3, x_out + 1.0, op_top + 2.3, 2, 4)
    y_out = channel["out"]
    c.box("met4", x_out - 1.0, op_top + 0.3, x_out + 1.0, y_out + 1.0)
    c.box("met4", x_out - 1.0, y_out - 1.0, width, y_out + 1.0)
    x_gain_out = gx + at(gain, "out")[0]
    c.box("met4", x_gain_out - 0.5, y_out, x_gain_out + 0.5, gy + 0.5)
    c.label("met4", width - 0.3, y_out, "out")

    # vref drops under out on met2 to the right edge
    x_vref = gx + at(gain, "vref")[0]
    c.box("met4", x_vref - 0.5, gy - 1.2, x_vref + 0.5, gy + 0.5)
    via3(c, x_vref, gy - 0.8)
    via2(c, x_vref, gy - 0.8)
    wire(c, "met2", [(x_vref, gy - 0.8), (x_vref, channel["vref"]), (width - 0.25, channel["vref"])], 0.5)
    c.label("met2", width - 0.3, channel["vref"], "vref")

    # sense inputs straight up to the top edge
    for net in ("sense_p", "sense_n"):
        x = gx + at(gain, net)[0]
        c.box("met4", x - 1.0, gy + gain_h - 0.5, x + 1.0, height)
        c.label("met4", x, height - 0.3, net)

    # trim word and clock on the left edge
    for k in range(5):
        y = gy + at(gain, f"g{k}")[1]
        c.box("met2", 0, y - 0.16, gx + 0.5, y + 0.16)
        c.label("met2", 0.25, y, f"g{k}")
    x_clk = cx + at(clock, "clk")[0]
    y_clk = (ring + row) / 2
    wire(c, "met2", [(x_clk, row), (x_clk, y_clk), (0.2, y_clk)], 0.4)
    c.label("met2", 0.25, y_clk, "clk")

    # vss ties: gain network top and right, opamp bottom either side of the drivers, bias and clock rails
    c.box("met1", gx, gy + gain_h - 0.5, gx + gain_w, height - ring + 0.1)
    c.box("met1", gx + gain_w - 1.5, gy, width - ring + 0.1, gy + gain_h)
    for x0, x1 in ((10.0, 80.0), (300.0, 360.0)):
        c.box("met1", ox + x0, ring - 0.1, ox + x1, oy + 0.9)
    for x, w in ((cx, clock_w), (bx, bias_w)):
        c.box("met1", x, ring - 0.1, x + w, row + 0.4)

    # vdd ties: the gain network's buffer column between the trim lines, the opamp's top bus through the
    # channel, and the two driver rails joined and taken down to the ring
    for k in range(4):
        y = gy + at(gain, f"g{k}")[1] + 1.5
        via1(c, gx + 0.3, y)
        via2(c, gx + 0.3, y)
        c.box("met3", 0, y - 0.25, gx + 0.55, y + 0.25)
    # Narrow fingers reach the opamp's bus: met1 over 3 um wide needs 0.28 um of space, which the bus's
    # neighbours inside the opamp do not have.
    for k in range(4):
        c.box("met1", x_out + 3.0 + 8.0 * k, op_top - 0.5, x_out + 5.5 + 8.0 * k, op_top + 1.0)
    c.box("met1", x_out + 3.0, op_top + 0.5, width - ring - 1.3, op_top + 3.3)
    via_block(c, width - ring - 4.3, op_top + 0.5, width - ring - 1.3, op_top + 3.3, 1, 3)
    c.box("met3", width - ring - 4.3, op_top + 0.5, width, op_top + 3.3)
    rail = row + clock.cell.dbbox().top
    c.box("met1", cx - 3.0, rail - 0.8, bx + bias_w, rail)
    via_block(c, cx - 3.0, rail - 3.2, cx - 0.6, rail, 1, 3)
    c.box("met3", cx - 3.0, 0, cx - 0.6, rail)
    return c
