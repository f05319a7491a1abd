from devices import Cell, SD, centre, drawn, mos, plain_mos, poly_contact, snap, tap, via1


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


class ClockMirror:
    """Draws through the mirror about the cell's axis and hands back shapes in the caller's coordinates."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.box(layer, 2 * CLOCK_AXIS - x1, y0, 2 * CLOCK_AXIS - x0, y1)
        return (snap(x0), snap(y0), snap(x1), snap(y1))

    def cuts(self, layer, x0, y0, x1, y1):
        self.cell.cuts(layer, 2 * CLOCK_AXIS - x1, y0, 2 * CLOCK_AXIS - x0, y1)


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
    phb = branch(ClockMirror(c), "phb")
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
