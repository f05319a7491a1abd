from devices import Cell, drawn, mos, resistor, resistor_marks, snap, stack, tap, via1, via2, via3, wire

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
