import math

from devices import (Cell, IMPLANT_MARGIN, SD, build, centre, chain, drawn, flipped, mim, mos, resistor,
                     resistor_marks, stack, tap, via1, via2, via3, wire)


@drawn
def chopper():
    c = Cell("chopper")
    width = 9.33
    tracks = {"ph": 0.9, "phb": 1.45, "in": 3.2, "outa": 3.7, "outb": 4.2, "phb_top": 6.1, "ph_top": 6.65}
    yn, yp = 2.2, 4.7

    # transmission gates a, c, d, b: nmos gate, pmos gate, left and right terminal
    gates = [("ph", "phb", "ina", "outa"), ("phb", "ph", "ina", "outb"),
             ("phb", "ph", "outa", "inb"), ("ph", "phb", "outb", "inb")]
    ends = {}
    for k, (ngate, pgate, left, right) in enumerate(gates):
        x = 1.3 + 2 * k
        n = mos(c, x, yn, "nfet", 0.5, 0.15, flip=True)
        p = mos(c, x, yp, "pfet", 0.5, 0.15)
        for column, net in zip(n.columns, (left, right)):
            cx = centre(column)
            c.box("met1", column[0], yn + 0.5, column[2], yp)
            track = tracks["in"] if net.startswith("in") else tracks[net]
            via1(c, cx, track)
            ends.setdefault(net, []).append(cx)
        for device, net, track in ((n, ngate, tracks[ngate]), (p, pgate, tracks[pgate + "_top"])):
            cx = centre(device.gate)
            c.box("met1", cx - 0.13, min(device.gate[1], track), cx + 0.13, max(device.gate[3], track))
            via1(c, cx, track)

    # signal tracks
    for net, xs in ends.items():
        y = tracks["in"] if net.startswith("in") else tracks[net]
        c.box("met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)
        c.label("met2", (min(xs) + max(xs)) / 2, y, net)

    # phase lines, both up each side
    for net, x in (("ph", 0.2), ("phb", 0.7), ("phb", width - 0.7), ("ph", width - 0.2)):
        c.box("met1", x - 0.13, tracks[net] - 0.16, x + 0.13, tracks[net + "_top"] + 0.16)
        via1(c, x, tracks[net])
        via1(c, x, tracks[net + "_top"])
    for net in ("ph", "phb"):
        for key in (net, net + "_top"):
            c.box("met2", 0.04, tracks[key] - 0.16, width - 0.04, tracks[key] + 0.16)
        c.label("met2", width / 2, tracks[net], net)

    # body ties and well
    tap(c, 0.4, 0, width - 0.4, 0.29, "p")
    c.label("met1", width / 2, 0.145, "vss")
    c.box("nwell", 0, yp - 0.18 - 0.5, width, 7.67)
    tap(c, 0.4, 7.2, width - 0.4, 7.49, "n")
    c.label("met1", width / 2, 7.345, "vdd")
    return c


def aux_ota_group(c, x, y, finger, flip):
    """One group of the input quad: 16 fingers between two dummies, l = 1."""

    box, cuts = flipped(c, y, finger, flip)

    length = 18 + 19 * SD
    box("diff", x, 0, x + length, finger)
    box("psdm", x - IMPLANT_MARGIN, -IMPLANT_MARGIN, x + length + IMPLANT_MARGIN, finger + IMPLANT_MARGIN)
    box("lvtn", x - 0.18, -0.18, x + length + 0.18, finger + 0.18)

    # gates, one poly bar for the 16 fingers and one for each dummy
    bar = finger + 0.155
    gate_x = [x + SD + i * (1 + SD) for i in range(18)]
    for gx in gate_x:
        box("poly", gx, -0.13, gx + 1, bar)
    box("npc", gate_x[0] - 0.05, bar - 0.02, gate_x[-1] + 1.05, bar + 0.35)
    bars = []
    for first, last in ((0, 0), (1, 16), (17, 17)):
        x0, x1 = gate_x[first], gate_x[last] + 1
        box("poly", x0, bar, x1, bar + 0.33)
        cuts("licon", x0 + 0.08, bar + 0.08, x1 - 0.08, bar + 0.25)
        box("li", x0, bar + 0.08, x1, bar + 0.25)
        cuts("mcon", x0 + 0.06, bar + 0.08, x1 - 0.06, bar + 0.25)
        bars.append(box("met1", x0, bar + 0.05, x1, bar + 0.28))

    # source and drain columns
    columns = []
    for j in range(19):
        cx = x + j * (1 + SD) + SD / 2
        cuts("licon", cx - 0.085, 0.06, cx + 0.085, finger - 0.06)
        box("li", cx - 0.085, -0.02, cx + 0.085, finger + 0.02)
        cuts("mcon", cx - 0.085, 0.06, cx + 0.085, finger - 0.06)
        columns.append(box("met1", cx - 0.13, 0, cx + 0.13, finger))

    # sources and dummies to the tail bus beyond the diffusion
    for j in [0] + list(range(1, 19, 2)) + [18]:
        box("met1", columns[j][0], -0.56, columns[j][2], 0)
    for j, finger_x in ((0, gate_x[0] + 1), (18, gate_x[-1])):
        box("met1", columns[j][0], finger, columns[j][2], bar + 0.28)
        box("met1", min(columns[j][0], finger_x), bar + 0.05, max(columns[j][2], finger_x), bar + 0.28)
    return columns, bars[1]


@drawn
def aux_ota():
    c = Cell("aux_ota")
    width, height = 126.8, 88.7
    tracks = {}

    def channel(name, **nets):
        for net, y in nets.items():
            tracks[name, net] = [y, math.inf, -math.inf]

    def reach(name, net, x, via=True):
        entry = tracks[name, net]
        entry[1], entry[2] = min(entry[1], x), max(entry[2], x)
        if via:
            via1(c, x, entry[0])
        return entry[0]

    def drop(name, net, shape, x=None):
        x = centre(shape) if x is None else x
        y = tracks[name, net][0]
        c.box("met1", x - 0.13, min(y, shape[1]), x + 0.13, max(y, shape[3]))
        reach(name, net, x)

    def riser(net, x, stops, y0=None, y1=None):
        ys = [tracks[name, net][0] for name in stops] + [y for y in (y0, y1) if y is not None]
        for name in stops:
            reach(name, net, x)
        c.box("met1", x - 0.13, min(ys), x + 0.13, max(ys))

    def diode(device, flip=False):
        gate, drain = device.gate, device.columns[1]
        if flip:
            c.box("met1", gate[2] - 0.3, gate[1], drain[2], drain[1] + 0.3)
        else:
            c.box("met1", gate[2] - 0.3, drain[3] - 0.3, drain[2], gate[3])

    def hop(shape, y0, y1):
        x = centre(shape)
        via1(c, x, y0)
        c.box("met2", x - 0.16, min(y0, y1) - 0.16, x + 0.16, max(y0, y1) + 0.16)
        return x

    def strap(x, y0, y1, kind):
        # the strip stops short of the rail to keep the two contact rows apart, and plain tap and met1 join them
        rail = (0.3, 0.7) if kind == "p" else (height - 0.9, height - 0.4)
        c.box("tap", x, rail[0], x + 0.29, rail[1])
        c.box("psdm" if kind == "p" else "nsdm", x - 0.125, rail[0], x + 0.415, rail[1])
        c.box("met1", x + 0.015, rail[0] - 0.3, x + 0.275, rail[1] + 0.3)
        return tap(c, x, y0, x + 0.29, y1, kind)

    # met2 tracks, the height of each net in each channel
    channel("b0", nb=0.85, pb=1.35)
    channel("divider", ref=2.0)
    channel("c1", nb=10.6, cmi=11.1)
    channel("t3", vss=22.5, fold_a=23.0, fold_b=23.5)
    channel("shield", vss=24.0)
    channel("re", cm_dump=34.5, ref=35.0, cmo=35.5)
    channel("out", outn=43.95, outp=44.75)
    channel("v", vdd=53.1, pcas=53.6, pb=54.1)
    channel("w", nb=60.4, refd=60.9)
    channel("m", ib=65.7, vdd=66.2)
    channel("x", vss=70.7, pcas=71.2)
    channel("t", ib=84.4, nb=84.9, ncas=85.4, refd=85.9, cm_sa=86.4, cm_sb=86.9)

    # rails
    tap(c, 0.125, 0.125, width - 0.125, 0.415, "p")
    c.box("met1", 0, 0, width, 0.54)
    c.label("met1", 0.6, 0.27, "vss")
    c.box("nwell", 0, height - 0.9, width, height)
    tap(c, 0.18, height - 0.47, width - 0.18, height - 0.18, "n")
    c.box("met1", 0, height - 0.6, width, height)
    c.label("met1", 0.6, height - 0.3, "vdd")
    rail_vdd = height - 0.6

    # input quad: A B over B A, each row split by a well tap
    # The mid-row taps keep every diffusion within 15 um of a tap (Magic LU.2 and LU.3). The dummies are
    # shorted to the tail, so LVS drops them.
    finger, x0, yb0 = 18.75, 2.8, 24.4
    yb1 = yb0 + finger
    yt0 = yb1 + 2.4
    yt1 = yt0 + finger
    group = 18 + 19 * SD
    length = 2 * group + 0.89
    rows = []
    for y, flip in ((yb0, False), (yt0, True)):
        rows.append([aux_ota_group(c, x, y, finger, flip) for x in (x0, x0 + group + 0.89)])
        tap(c, x0 + group + 0.3, y, x0 + group + 0.59, y + finger, "n")
    c.box("met1", x0 + 0.015, yb0 - 0.56, x0 + length - 0.015, yb0 - 0.3)
    c.box("met1", x0 + 0.015, yt1 + 0.3, x0 + length - 0.015, yt1 + 0.56)
    for group_index, j in ((0, 0), (1, 18)):
        column = rows[0][group_index][0][j]
        c.box("met1", column[0], yb1, column[2], yt0)
    tap(c, x0 - 0.7, yb0, x0 - 0.41, yt1, "n")
    tap(c, x0 + length + 0.41, yb0, x0 + length + 0.7, yt1, "n")
    c.box("nwell", x0 - 0.88, yb0 - 0.18, x0 + length + 0.88, yt1 + 0.18)

    # gate lines: each input reaches one bar from above and one from below
    middle = (yb1 + yt0) / 2
    y_inp, y_inn = middle + 0.4, middle - 0.4
    (_, bottom_a), (_, bottom_b) = rows[0]
    (_, top_a), (_, top_b) = rows[1]
    centres = [centre(top_a), centre(top_b)]
    for bar, x, y in ((top_a, centres[0] - 1, y_inp), (top_b, centres[1] - 1, y_inn),
                      (bottom_a, centres[0] + 1, y_inn), (bottom_b, centres[1] + 1, y_inp)):
        c.box("met1", x - 0.13, min(y, bar[1]), x + 0.13, max(y, bar[3]))
        via1(c, x, y)
    for net, y in (("inp", y_inp), ("inn", y_inn)):
        c.box("met2", 0, y - 0.16, centres[1] + 1.16, y + 0.16)
        c.box("met2", 0, y - 0.25, 0.5, y + 0.25)
        c.label("met2", 0.25, y, net)

    # drains out to the fold lines at both sides
    centre_x = x0 + length / 2
    fold_x = {"left_outer": 1.1, "left_inner": 1.7, "right_inner": 2 * centre_x - 1.7,
              "right_outer": 2 * centre_x - 1.1}
    sides = ((("fold_b", "left_inner"), ("fold_a", "right_inner")),
             (("fold_a", "left_outer"), ("fold_b", "right_outer")))
    for row, y_row, row_sides in zip(rows, (yb0, yt0), sides):
        y = y_row + finger / 2
        for (columns, _), (net, side) in zip(row, row_sides):
            xs = [centre(columns[j]) for j in range(2, 17, 2)] + [fold_x[side]]
            for x in xs:
                via1(c, x, y)
            c.box("met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)
    # The left inner riser runs up to the cascode height like the right one, so fold_a and fold_b
    # carry the same metal beside the quad taps.
    fold_y = 40.2
    for net, side, y in (("fold_a", "left_outer", yt0 + finger / 2), ("fold_b", "left_inner", fold_y),
                         ("fold_a", "right_inner", fold_y), ("fold_b", "right_outer", yt0 + finger / 2)):
        riser(net, fold_x[side], ["t3"], y1=y)

    # folding sinks under the quad, drains towards the centre strap
    for k, net in enumerate(("fold_a", "fold_b")):
        device = mos(c, centre_x - 21.38 + k * 22.18, 2.1, "nfet", 20, 20, flip=True)
        drain, source = device.columns[1 - k], device.columns[k]
        drop("b0", "nb", device.gate)
        drop("t3", "vss", source)
        drop("t3", net, drain)
    for x in (0.2, centre_x - 0.145, centre_x + 22.045):
        strap(x, 0.6, 22.66, "p")
        reach("t3", "vss", x + 0.145)

    # fold tracks of one length between two vss tracks
    c.box("met1", 0.215, 22.5, 0.475, tracks["shield", "vss"][0])
    reach("shield", "vss", 0.345)
    reach("t3", "fold_a", 96.015, via=False)
    reach("t3", "fold_b", fold_x["left_outer"], via=False)

    # tail and bias mirror of pfet units, gates on one plate between the rows
    units_low = ["ib", "tail", "ib", "tail", "tail", "tail", "ib", "tail", "ib"]
    units_high = ["ib", "nb", "ncas", "refd", "refd", "refd", "cm_sa", "cm_sb"]
    y_low, y_high = 66.6, 76.0
    low_x = [2.265 + 5.08 * k for k in range(5)] + [28.355 + 5.08 * k for k in range(4)]
    for x, net in zip(low_x, units_low):
        device = mos(c, x, y_low, "pfet", 8, 4)
        drop("m", "vdd", device.columns[0])
        if net == "tail":
            drain = device.columns[1]
            c.box("met1", drain[0], yt1 + 0.3, drain[2], drain[3])
        else:
            drop("m", net, device.columns[1])
    for k, net in enumerate(units_high):
        device = mos(c, 2.265 + 5.08 * k, y_high, "pfet", 8, 4, flip=True)
        source = device.columns[0]
        c.box("met1", source[0], source[1], source[2], rail_vdd)
        drop("t", net, device.columns[1])
    for x_first, x_last in ((low_x[0], low_x[4]), (low_x[5], low_x[8])):
        c.box("psdm", x_first - 0.125, y_low - 0.125, x_last + 4.705, y_low + 8.125)
    c.box("psdm", 2.14, y_high - 0.125, 2.265 + 7 * 5.08 + 4.705, y_high + 8.125)
    c.box("met1", 1.07, y_low + 8.205, low_x[8] + 4.29, y_high - 0.205)
    riser("ib", 1.2, ["m", "t"])
    strap(0.2, y_low, height - 0.8, "n")
    c.box("met1", 0.215, tracks["m", "vdd"][0], 0.475, y_low)
    reach("m", "vdd", 0.345)
    for x in (27.615, 48.625):
        well_tap = tap(c, x, y_low, x + 0.29, y_low + 8, "n")
        drop("m", "vdd", well_tap)
    c.box("nwell", 0, y_low - 0.18, 49.1, height)

    # right of the quad: bias nmos at the bottom, output branch in the middle
    xr = 53.4
    second = xr + 22.18
    bias_nb = mos(c, xr, 1.8, "nfet", 8, 20)
    diode(bias_nb)
    bias_pb = mos(c, second, 1.8, "nfet", 8, 20)
    for device, net in ((bias_nb, "nb"), (bias_pb, "pb")):
        source = device.columns[0]
        c.box("met1", source[0], 0.27, source[2], source[3])
        drop("b0", net, device.columns[1])
    drop("c1", "nb", bias_pb.gate)
    for x, net in ((xr, "fold_a"), (second, "fold_b")):
        device = mos(c, x, 11.4, "nfet", 8, 20, flip=True)
        drop("c1", "cmi", device.gate)
        drop("t3", "vss", device.columns[0])
        drop("t3", net, device.columns[1])
    for x, net, drop_x in ((xr, "cm_dump", 70.0), (second, "cmo", 90.0)):
        device = mos(c, x, 27.0, "nfet", 8, 20)
        diode(device)
        drop("t3", "vss", device.columns[0])
        drop("re", net, device.gate, x=drop_x)
    strap_x = second + 21.0
    strap(xr + 21.235, 0.6, 35.0, "p")
    reach("shield", "vss", xr + 21.38)
    strap(strap_x, 0.6, 68.5, "p")
    c.box("met1", strap_x + 0.015, 68.3, strap_x + 0.275, tracks["x", "vss"][0])
    strap_x += 0.145
    for name in ("t3", "shield", "x"):
        reach(name, "vss", strap_x)

    # Output branch. The outn half is drawn below the cell's mid-height and reflected above it with
    # the partner nets, so both outputs meet the same neighbours. A line that crosses between the
    # halves reaches as far past outn as past outp, out to Magic's 8 um coupling halo. The re and v
    # tracks lie just beyond that halo, so they need no mirror image.
    axis = height / 2
    row_y = 38.2
    bar_y = row_y + 4.32
    halo = height - tracks["v", "vdd"][0]
    body_x = {"cm_sb": 80.9, "cm_sa": 81.8}

    def half(upper):
        out, body = ("outp", "cm_sa") if upper else ("outn", "cm_sb")

        def my(y):
            return height - y if upper else y

        def box(layer, x0, y0, x1, y1):
            return c.box(layer, x0, my(y0), x1, my(y1))

        def place(x, kind, l):
            return mos(c, x, height - row_y - 4 if upper else row_y, kind, 4, l, flip=upper)

        def strip(x, kind):
            y0, y1 = sorted((my(row_y), my(row_y + 4)))
            return tap(c, x, y0, x + 0.29, y1, kind)

        # nfet cascode beside the substrate tap
        nfet_cascode = place(55.5, "nfet", 1)
        riser_x = fold_x["right_outer" if upper else "right_inner"]
        source_x = centre(nfet_cascode.columns[0])
        via1(c, riser_x, my(fold_y))
        via1(c, source_x, my(fold_y))
        box("met2", riser_x - 0.16, fold_y - 0.16, source_x + 0.16, fold_y + 0.16)
        reach("out", out, hop(nfet_cascode.columns[1], my(fold_y), tracks["out", out][0]), via=False)

        # pfet cascode and source in a vdd well, taps beside the source
        box("nwell", 57.45, row_y - 0.18, 77.77, row_y + 4.18)
        pfet_cascode = place(57.8, "pfet_lvt", 1)
        box("met1", nfet_cascode.columns[1][0], row_y - 0.45, pfet_cascode.columns[0][2], row_y)
        source = place(60.3, "pfet", 16)
        for column in (pfet_cascode.columns[1], source.columns[0]):
            via1(c, centre(column), my(fold_y))
        box("met2", centre(pfet_cascode.columns[1]) - 0.16, fold_y - 0.16, centre(source.columns[0]) + 0.16,
            fold_y + 0.16)
        for x in (59.7, 77.3):
            strip(x, "n")
            box("met1", x + 0.015, halo, x + 0.275, axis)
        box("met1", 59.715, row_y - 0.7, 77.575, row_y - 0.44)
        box("met1", source.columns[1][0], row_y - 0.7, source.columns[1][2], row_y)

        # common-mode sense pair in its own well, body tap between the two
        box("nwell", 79.1, row_y - 0.18, 83.81, row_y + 4.18)
        sense = place(79.3, "pfet_lvt", 1)
        strip(81.31, "n")
        reference = place(82.03, "pfet_lvt", 1)
        box("met1", sense.columns[1][0], row_y - 0.45, reference.columns[0][2], row_y)
        stack(c, body_x[body], my(row_y - 0.225), 3)
        gate_x = centre(sense.gate)
        box("met1", gate_x - 0.13, row_y + 4.205, gate_x + 0.13, tracks["out", "outn"][0])
        via1(c, gate_x, my(tracks["out", "outn"][0]))

        # Contacts for the met3 lines between the halves. The ref contact sits off the middle of its
        # gate to keep its met3 clear of the cmo line.
        gates = {"ncas": centre(nfet_cascode.gate), "pcas": centre(pfet_cascode.gate), "pb": 68.6,
                 "ref": reference.gate[0] + 0.23}
        drains = {"cm_dump": centre(sense.columns[0]), "cmo": centre(reference.columns[1])}
        for x in gates.values():
            stack(c, x, my(bar_y), 3)
        for x in drains.values():
            stack(c, x, my(row_y + 0.8), 3)
        return {**gates, **drains}

    half(True)
    shared = half(False)
    tap(c, 54.6, row_y, 54.89, 72.6, "p")
    c.box("met1", 54.615, halo, 54.875, row_y)
    reach("x", "vss", 54.745)

    # shared nets between the halves and on to the bias, on met3
    y_diodes, y_sink, y_ncas = 55.1, 62.0, 72.1
    lines = {"ncas": (halo, 85.4), "pcas": (halo, 71.2), "pb": (halo, y_diodes + 4.32),
             "cm_sb": (halo, 86.9), "cm_sa": (halo, 86.4)}
    for net in ("ref", "cm_dump", "cmo"):
        y = tracks["re", net][0]
        lines[net] = (y, height - y)
    for net, (y0, y1) in lines.items():
        x = {**shared, **body_x}[net]
        c.box("met3", x - 0.15, y0, x + 0.15, y1)
    for name, net in (("t", "ncas"), ("v", "pcas"), ("x", "pcas"), ("t", "cm_sb"), ("t", "cm_sa"),
                      ("re", "ref"), ("re", "cm_dump"), ("re", "cmo")):
        x = {**shared, **body_x}[net]
        via2(c, x, reach(name, net, x, via=False))

    # bias diodes and the pcas sink above the branch
    c.box("nwell", 59.5, y_diodes - 0.18, 87.1, y_diodes + 4.18)
    for x in (59.7, 77.3):
        well_tap = tap(c, x, y_diodes, x + 0.29, y_diodes + 4, "n")
        drop("v", "vdd", well_tap)
    pb_diode = mos(c, 60.3, y_diodes, "pfet", 4, 16)
    diode(pb_diode)
    drop("v", "vdd", pb_diode.columns[0])
    drop("v", "pb", pb_diode.columns[1])
    stack(c, shared["pb"], y_diodes + 4.32, 3)
    pcas_diode = mos(c, 78.3, y_diodes, "pfet_lvt", 1, 8)
    diode(pcas_diode)
    drop("v", "vdd", pcas_diode.columns[0])
    drop("v", "pcas", pcas_diode.columns[1])
    pcas_sink = mos(c, 56.0, y_sink, "nfet", 8, 20, flip=True)
    drop("w", "nb", pcas_sink.gate)
    drop("x", "vss", pcas_sink.columns[0])
    drop("x", "pcas", pcas_sink.columns[1])
    refd_diode = mos(c, 78.5, y_sink, "nfet", 4, 16, flip=True)
    diode(refd_diode, flip=True)
    drop("w", "refd", refd_diode.gate)
    drop("x", "vss", refd_diode.columns[0])
    drop("x", "vss", tap(c, 77.0, y_sink, 77.29, y_ncas + 2, "p"))
    ncas_diode = mos(c, 55.6, y_ncas, "nfet", 2, 20)
    diode(ncas_diode)
    c.box("met1", 54.615, y_ncas, ncas_diode.columns[0][2], y_ncas + 0.3)
    stack(c, shared["ncas"], y_ncas + 2.32, 3)

    # risers between the devices and the resistors
    x = strap_x + 0.5
    riser("nb", x, ["b0", "c1", "w", "t"])
    riser("pb", x + 0.5, ["b0", "v"])
    for net, dx, stops in (("ib", 1.1, ["t"]), ("cmo", 1.8, ["re"]), ("cmi", 2.5, ["c1"])):
        via1(c, x + dx, 0.85)
        c.box("met2", x + dx - 0.16, 0, x + dx + 0.16, 1.01)
        c.box("met2", x + dx - 0.25, 0, x + dx + 0.25, 0.5)
        c.label("met2", x + dx, 0.25, net)
        riser(net, x + dx, stops, y0=0.85)
    refd_x = x + 3.0
    riser("refd", refd_x, ["w", "t"], y0=halo)
    riser("vdd", x + 3.5, ["v"], y1=rail_vdd + 0.2)
    riser("ref", x + 4.0, ["divider", "re"])

    # reference divider, refd at the top of the first strip, ref at the fifth, vss at the last
    rx = x + 7.15
    heads = chain(c, rx, 3.15, [38] * 5 + [37.5] * 16, 0)
    # refd reaches the divider under the outputs, and an open stub over them mirrors it
    for y in (41.6, height - 41.6):
        via1(c, refd_x, y)
        c.box("met2", refd_x - 0.16, y - 0.16, rx + 0.335, y + 0.16)
    via1(c, rx + 0.175, 41.6)
    ref_x = rx + 4 * 0.83 + 0.175
    reach("divider", "ref", ref_x)
    last = heads[20][0]
    c.box("met1", last[0], 0, last[2], last[3])

    # well filter resistor, vdd at the top of the last strip, well at the first
    heads = chain(c, rx, 48.0, [37.035] * 27, 1)
    last = heads[26][1]
    c.box("met1", last[0], last[1], last[2], height - 0.3)

    # well capacitor over the bottom nmos, joined on met4 to the quad's tap and to the filter
    top_plate, _ = mim(c, strap_x - 32.945, 0.8, 32, 32)
    stack(c, x0 + length + 0.555, 30.0, 4)
    wire(c, "met4", [(x0 + length + 0.555, 30.0), (top_plate[0] + 0.5, 30.0)], 0.5)
    stack(c, rx + 0.175, 47.85, 4)
    wire(c, "met4", [(rx + 0.175, 47.85), (rx + 0.175, 34.0), (top_plate[2] - 0.6, 34.0),
                     (top_plate[2] - 0.6, top_plate[3] - 0.5)], 0.5)
    via1(c, strap_x, 15.4)
    via2(c, strap_x, 15.4)

    # reference capacitor over the divider
    cap_x = rx + 8.0
    top_plate, _ = mim(c, cap_x, 4.5, 10, 10)
    via2(c, ref_x, 2.0)
    via3(c, ref_x, 2.0)
    c.box("met4", ref_x - 0.25, 1.75, cap_x + 0.6, 2.25)
    c.box("met4", cap_x + 0.2, 1.75, cap_x + 0.6, top_plate[1] + 0.3)
    c.box("met3", cap_x + 11.0, 0, cap_x + 11.66, 4.5)
    via1(c, cap_x + 11.33, 0.27)
    via2(c, cap_x + 11.33, 0.27)

    # outputs on the right edge
    for net in ("outp", "outn"):
        y = tracks["out", net][0]
        reach("out", net, width - 0.16, via=False)
        c.box("met2", width - 0.5, y - 0.25, width, y + 0.25)
        c.label("met2", width - 0.25, y, net)

    # horizontal tracks
    for y, x0, x1 in tracks.values():
        if x1 >= x0:
            c.box("met2", x0 - 0.16, y - 0.16, x1 + 0.16, y + 0.16)
    return c


def integrator_track(c, y, x0, x1):
    return c.box("met2", x0, y - 0.2, x1, y + 0.2)


def integrator_riser(c, x, y0, y1):
    return c.box("met1", x - 0.15, min(y0, y1), x + 0.15, max(y0, y1))


def integrator_join(c, first, second):
    """met1 across two resistor heads at the same height."""
    c.box("met1", first[0], max(first[1], second[1]), second[2], min(first[3], second[3]))


@drawn
def ripple_integrator():
    c = Cell("ripple_integrator")
    width = 180.0
    ax = 3.6
    gap = 2.0
    lines = {net: width - 0.6 - 0.8 * k for k, net in enumerate(("outp", "outn", "nb", "refd", "cm_dump", "cmo"))}
    reach = {net: [] for net in lines}

    # nmos: sinks in two abba rows around a substrate tap, diodes to their right
    # The sink rows are split around the tap because LU.2 wants every n diffusion within 15 um of a p tap.
    y_n = 2.2
    sink = mos(c, ax, y_n, "nfet", 60, 20, nf=4, join=False, flip=True)
    y_tap = sink.box[3] + 0.4
    tap(c, ax, y_tap, sink.box[2], y_tap + 0.42, "p")
    control = mos(c, ax, y_tap + 0.82, "nfet_lvt", 40, 20, nf=4, join=False)
    x = sink.box[2] + gap
    d1 = mos(c, x, y_n, "nfet_lvt", 20, 20)
    d2 = mos(c, d1.box[2] - SD, y_n, "nfet_lvt", 20, 20)
    c.box("npc", d1.gate[0] - 0.05, d1.gate[1] - 0.07, d2.gate[2] + 0.05, d1.gate[3] + 0.07)
    y_diode_tap = d1.gate[3] + 0.465
    tap(c, d1.box[0], y_diode_tap, d2.box[2] + gap / 2, y_diode_tap + 0.42, "p")
    x = d2.box[2] + gap
    b2 = mos(c, x, y_n, "nfet", 10, 20)
    x = b2.box[2] + gap
    rd = mos(c, x, y_n, "nfet", 4, 16)

    # sources and substrate taps to vss
    for column in (sink.columns[1], sink.columns[3]):
        c.box("met1", column[0], column[3], column[2], y_tap + 0.2)
    for column in (control.columns[1], control.columns[3]):
        c.box("met1", column[0], y_tap + 0.2, column[2], column[1])
    for column in (d1.columns[1], b2.columns[0], rd.columns[0]):
        c.box("met1", column[0], 0.8, column[2], column[1])
    x_vss = 2.0
    integrator_riser(c, x_vss, 0.8, y_tap + 0.42)
    c.box("met1", x_vss - 0.15, y_tap + 0.015, ax + 0.5, y_tap + 0.405)
    integrator_riser(c, d2.box[2] + gap / 2, 0.8, y_diode_tap + 0.42)

    # diodes: drain column up and across to the gate bar
    for device, column in ((b2, b2.columns[1]), (d1, d1.columns[0]), (d2, d2.columns[1]), (rd, rd.columns[1])):
        c.box("met1", column[0], column[3], column[2], device.gate[3])
        c.box("met1", min(column[0], device.gate[2] - 0.3), device.gate[1],
              max(column[2], device.gate[0] + 0.3), device.gate[3])

    # bottom pins
    x_cmi = sink.box[2] + gap / 2
    x_cmo = lines["cmo"] - 1.9
    x_ib = 0.6
    for net, xp in (("ib", x_ib), ("cmi", x_cmi), ("cmo", x_cmo)):
        c.box("met2", xp - 0.3, 0, xp + 0.3, 1.31)
        c.label("met2", xp, 0.3, net)
        via1(c, xp, 1.15)
    integrator_riser(c, x_cmi, 1.0, control.gate[3])
    c.box("met1", control.gate[2] - 0.3, control.gate[1], x_cmi + 0.15, control.gate[3])

    # nmos tracks to the right-hand lines
    x_nb = ax - 0.6
    nmos_tracks = [("refd", y_n + 1.0, [rd.columns[1]]), ("cmo", y_n + 1.8, [d2.columns[1]]),
                   ("cm_dump", y_n + 2.6, [d1.columns[0]]), ("outp", y_n + 3.4, [sink.columns[2]]),
                   ("outn", y_n + 4.2, [sink.columns[0], sink.columns[4]]), ("nb", y_n + 5.0, [b2.columns[1]]),
                   ("outp", control.box[3] - 3.4, [control.columns[2]]),
                   ("outn", control.box[3] - 2.4, [control.columns[0], control.columns[4]])]
    for net, y, columns in nmos_tracks:
        xs = [centre(column) for column in columns]
        if net == "nb":
            xs.append(x_nb)
        if net == "cmo":
            xs.append(x_cmo)
        for xc in xs:
            via1(c, xc, y)
        integrator_track(c, y, min(xs) - 0.16, lines[net] + 0.16)
        reach[net].append(y)
    integrator_riser(c, x_cmo, 1.0, y_n + 1.8)
    integrator_riser(c, x_nb, sink.gate[1], y_n + 5.0)
    c.box("met1", x_nb - 0.15, sink.gate[1], sink.gate[0] + 0.3, sink.gate[3])

    # cm3: units 31.5 um square in two rows, a b b a over b a a b, all drawn the same way
    side, pitch_x, pitch_y = 31.5, 34.6, 33.1
    lower_tracks = [control.gate[3] + 1.05 + 0.8 * k for k in range(4)][::-1]
    ay = lower_tracks[0] + 1.7
    capm_top = ay + pitch_y + side
    upper_tracks = [capm_top + 1.7 + 0.8 * k for k in range(4)]
    x_inp, x_inn = 1.6, 2.4
    array_right = ax + 3 * pitch_x + side + 1.66
    x_null = {"null_a": array_right + 1.0, "null_b": array_right + 1.8}
    order = {0: "BAAB", 1: "ABBA"}
    nets = {"A": ("inn", "null_a"), "B": ("inp", "null_b")}
    upper = {"inn": upper_tracks[0], "inp": upper_tracks[1], "null_a": upper_tracks[2], "null_b": upper_tracks[3]}
    lower = {"inp": lower_tracks[0], "inn": lower_tracks[1], "null_b": lower_tracks[2], "null_a": lower_tracks[3]}
    taps = {}
    for row in (0, 1):
        tracks = upper if row else lower
        for column, name in enumerate(order[row]):
            x, y = ax + column * pitch_x, ay + row * pitch_y
            mim(c, x, y, side, side)
            top_net, bottom_net = nets[name]
            # top plate out on met4, bottom plate on met3, away from the other row
            xt, xb = x + side / 2, x + side + 1.18
            yt, yb = tracks[top_net], tracks[bottom_net]
            if row:
                c.box("met4", xt - 0.5, y + side - 0.195, xt + 0.5, yt + 0.25)
                c.box("met3", xb - 0.48, y + side + 0.2, xb + 0.48, yb + 0.25)
            else:
                c.box("met4", xt - 0.5, yt - 0.25, xt + 0.5, y + 0.195)
                c.box("met3", xb - 0.48, yb - 0.25, xb + 0.48, y - 0.2)
            via3(c, xt, yt)
            via2(c, xt, yt)
            via2(c, xb, yb)
            taps.setdefault((row, top_net), []).append(xt)
            taps.setdefault((row, bottom_net), []).append(xb)

    # cm3 tracks, inputs to the left and nulling nodes to the right
    for row in (0, 1):
        tracks = upper if row else lower
        for net, y in tracks.items():
            xs = taps[(row, net)]
            if net.startswith("in"):
                line = x_inp if net == "inp" else x_inn
                integrator_track(c, y, line - 0.2, max(xs) + 0.25)
            else:
                line = x_null[net]
                integrator_track(c, y, min(xs) - 0.25, line + 0.2)
            via1(c, line, y)
    for net, line in (("inp", x_inp), ("inn", x_inn)):
        integrator_riser(c, line, lower[net] - 0.2, upper[net] + 0.2)
    for net, line in x_null.items():
        integrator_riser(c, line, lower[net] - 0.2, upper[net] + 0.2)

    # input pair: abba units of two fingers, gates down to the cm3 tracks
    y_pcas = upper_tracks[-1] + 0.8
    y_p = y_pcas + 1.2
    y_drain = {"A": y_p + 3.0, "B": y_p + 3.8}
    y_out = {"outn": y_p + 4.6, "outp": y_p + 5.4}
    y_tail = y_p + 12.96
    drains = {"A": [], "B": []}
    x = ax
    for name in "ABBA" * 4:
        unit = mos(c, x, y_p, "pfet_lvt", 25, 2, nf=2, join=False, flip=True)
        xg = centre(unit.gate)
        y = upper["inp" if name == "A" else "inn"]
        integrator_riser(c, xg, y, unit.gate[3])
        via1(c, xg, y)
        for column in (unit.columns[0], unit.columns[2]):
            c.box("met1", column[0], column[3], column[2], y_tail)
        xd = centre(unit.columns[1])
        via1(c, xd, y_drain[name])
        drains[name].append(xd)
        x = unit.box[2] - SD
    pair_right = x + SD
    c.box("npc", ax + SD - 0.05, y_p - 0.505, pair_right - SD + 0.05, y_p - 0.135)
    c.box("met1", ax, y_tail - 0.16, pair_right, y_tail + 0.16)

    # cascodes side by side
    x = pair_right + 1.0
    outputs = {}
    for name, net in (("A", "outn"), ("B", "outp")):
        cascode = mos(c, x, y_p, "pfet_lvt", 50, 0.5, nf=4, join=False, flip=True)
        for column in cascode.columns[0::2]:
            via1(c, centre(column), y_drain[name])
            drains[name].append(centre(column))
        outputs[net] = [centre(column) for column in cascode.columns[1::2]]
        for xo in outputs[net]:
            via1(c, xo, y_out[net])
        xg = centre(cascode.gate)
        integrator_riser(c, xg, y_pcas, cascode.gate[3])
        via1(c, xg, y_pcas)
        outputs.setdefault("pcas", []).append(xg)
        x = cascode.box[2] + 1.0
    for name, xs in drains.items():
        integrator_track(c, y_drain[name], min(xs) - 0.16, max(xs) + 0.16)
    for net in ("outn", "outp"):
        integrator_track(c, y_out[net], min(outputs[net]) - 0.16, lines[net] + 0.16)
        reach[net].append(y_out[net])

    # pmos bias row under the vdd rail, gates on ib
    y_b = y_p + 14.7
    height = math.ceil((y_b + 9.6) * 100) / 100
    middle = height / 2
    x = ax
    row = []
    for net, fingers in (("tail", 10), ("ib", 5), ("refd", 3), ("nb", 1),
                         ("cm_s1", 1), ("cm_s2", 1), ("cm_s3", 1), ("cm_s4", 1)):
        device = mos(c, x, y_b, "pfet", 8 * fingers, 4, nf=fingers, flip=True)
        if fingers == 1:
            c.box("met1", device.columns[0][0], device.columns[0][3], device.columns[0][2], y_b + 8.3)
            via1(c, centre(device.columns[1]), y_b + 4)
        row.append((net, device))
        x = device.box[2] + 1.0
    row_right = x - 1.0
    c.box("met1", ax, y_b + 8.3, row_right + 0.6, height)
    c.box("met1", row[0][1].gate[0], row[0][1].gate[1], row[-1][1].gate[2], row[0][1].gate[3])
    y_bar = (row[0][1].gate[1] + row[0][1].gate[3]) / 2

    # n tap between the pair and the bias row, tied up to the rail (LU.3 reach over the pair)
    tap(c, ax, y_p + 13.45, row_right + 0.6, y_p + 13.87, "n")
    integrator_riser(c, row_right + 0.45, y_p + 13.6, y_b + 8.4)
    c.box("nwell", ax - 0.4, y_p - 0.18, row_right + 1.0, height)

    # bias drains: tail onto the pair, ib onto the gates, the rest to tracks
    bias_tracks = {"refd": y_p + 7.0, "nb": y_p + 7.8, "cm_s1": y_p + 8.6, "cm_s2": y_p + 9.4,
                   "cm_s3": y_p + 10.2, "cm_s4": y_p + 11.0}
    ends = {}
    for net, device in row:
        xs = [centre(column) for column in device.columns[1::2]]
        if net != "tail":
            xs = xs[:1]
        y = {"tail": y_tail, "ib": y_bar}.get(net, bias_tracks.get(net))
        for xd in xs:
            c.box("met2", xd - 0.16, y, xd + 0.16, y_b + 4)
            if net in ("tail", "ib"):
                via1(c, xd, y)
        ends[net] = xs[0]
    integrator_riser(c, x_ib, 1.0, y_bar + 0.115)
    c.box("met1", x_ib - 0.15, row[0][1].gate[1], row[0][1].gate[0] + 0.3, row[0][1].gate[3])

    # resistors: nulling pair beside cm3, divider and degeneration strips in one array
    x_rn = array_right + 3.0
    y_rn = (ay + capm_top) / 2 - 23
    nulling = {}
    for k, net in enumerate(("null_a", "null_b")):
        nulling[net] = resistor(c, x_rn + 2.0 * k, y_rn, 1.41, 46)
    resistor_marks(c, x_rn, y_rn, x_rn + 3.41, y_rn + 46)
    x_block = x_rn + 4.8
    y_rt = y_pcas - 5.0
    groups = {}
    count = 0
    for name, strips, length, entry in (("xr3", 10, 45, 0), ("xr2", 1, 50, 1), ("xr1", 6, 47.5, 1),
                                        ("xrd1", 6, 50, 1), ("xrd2", 6, 50, 1)):
        group = [resistor(c, x_block + 0.83 * (count + k), y_rt - length, 0.35, length) for k in range(strips)]
        for k in range(strips - 1):
            end = (k + 1 + entry) % 2
            integrator_join(c, group[k][end], group[k + 1][end])
        groups[name] = group
        count += strips
    block_right = x_block + 0.83 * (count - 1) + 0.35
    resistor_marks(c, x_block, y_rt - 50, block_right, y_rt)

    # divider ends: ref joins xr2 and xr1 at the top, pcas meets xr3 at the bottom
    xr1, xr2, xr3 = groups["xr1"], groups["xr2"], groups["xr3"]
    integrator_join(c, xr2[0][1], xr1[0][1])
    pcas_heads = [xr3[-1][0], xr2[0][0]]
    pcas_vias = [(centre(head), head[3] - 0.4) for head in pcas_heads]
    for xv, yv in pcas_vias:
        via1(c, xv, yv)
    c.box("met2", pcas_vias[0][0] - 0.16, min(v[1] for v in pcas_vias) - 0.16,
          pcas_vias[1][0] + 0.16, max(v[1] for v in pcas_vias) + 0.16)
    x_pcas = pcas_vias[0][0]
    c.box("met2", x_pcas - 0.16, pcas_vias[0][1], x_pcas + 0.16, y_pcas)
    integrator_track(c, y_pcas, min(outputs["pcas"]) - 0.16, x_pcas + 0.16)
    x_ref = centre(xr1[0][1])
    y_ref = xr1[0][1][3] - 0.4
    via1(c, x_ref, y_ref)
    refd_head = xr1[-1][1]
    via1(c, centre(refd_head), y_ref)
    integrator_track(c, y_ref, centre(refd_head) - 0.16, lines["refd"] + 0.16)
    reach["refd"].append(y_ref)

    # xcr below the strips, bottom plate to vss on its left
    x_c = x_ref - 5
    y_c = control.box[3] + 1.6
    mim(c, x_c, y_c, 10, 10)
    x_tie = x_c - 1.2
    c.box("met3", x_tie - 0.25, y_c + 0.2, x_c, y_c + 1.8)
    stack(c, x_tie, y_c + 1.0, 3)
    y_island = y_c + 11.7
    c.box("met4", x_ref - 0.5, y_c + 9.805, x_ref + 0.5, y_island + 0.25)
    via3(c, x_ref, y_island)
    via2(c, x_ref, y_island)
    c.box("met2", x_ref - 0.16, y_island, x_ref + 0.16, y_ref)

    # vss up to the xcr plate and the foot of xr3
    vss_head = xr3[0][0]
    y_jog = min(head[0][1] for head in xr2 + groups["xrd1"]) - 0.5
    integrator_riser(c, x_tie, 0.8, y_jog + 0.15)
    c.box("met1", centre(vss_head) - 0.15, y_jog - 0.15, x_tie + 0.15, y_jog + 0.15)
    integrator_riser(c, centre(vss_head), y_jog - 0.15, vss_head[1] + 0.3)

    # nulling resistors: bottom heads to the null lines, top heads across to the outputs
    for k, net in enumerate(("null_a", "null_b")):
        head = nulling[net][0]
        y = head[1] + 0.5 + 0.9 * k
        via1(c, centre(head), y)
        integrator_track(c, y, x_null[net] - 0.16, centre(head) + 0.16)
        via1(c, x_null[net], y)
    x_turn = block_right + 0.6
    for k, net in enumerate(("outp", "outn")):
        head = nulling["null_a" if net == "outp" else "null_b"][1]
        y = head[1] + 1.0 + 2.0 * (1 - k)
        c.box("met1", head[0], head[1], head[2], y + 0.15)
        c.box("met1", head[0], y - 0.15, x_turn + 0.16, y + 0.15)
        via1(c, x_turn, y)
        integrator_track(c, y, x_turn - 0.16, lines[net] + 0.16)
        reach[net].append(y)

    # common-mode sensing: four small wells in the order xms1 xms2 xms4 xms3
    y_s = y_p + 12.5
    x_first = x_ref - 7.145
    wells = {}
    for k, (net, gate, drain) in enumerate((("cm_s1", "outp", "cm_dump"), ("cm_s2", "ref", "cmo"),
                                            ("cm_s4", "ref", "cmo"), ("cm_s3", "outn", "cm_dump"))):
        xw = x_first + 4.0 * k
        tap(c, xw, y_s, xw + 0.29, y_s + 4, "n")
        sense = mos(c, xw + 0.71, y_s, "pfet_lvt", 4, 1, flip=True)
        c.box("met1", xw + 0.2, y_s + 1.0, xw + 0.8, y_s + 3.0)
        c.box("nwell", xw - 0.18, y_s - 0.18, xw + 2.47, y_s + 4.18)
        wells[net] = (xw + 0.145, sense, gate, drain)

    # sensing connections
    drain_tracks = {"cm_dump": y_p + 17.5, "cmo": y_p + 18.3}
    drain_xs = {"cm_dump": [], "cmo": []}
    source_xs = {}
    ref_gates = []
    y_ref_gate = y_s - 0.32
    for net, (xt, sense, gate, drain) in wells.items():
        y = bias_tracks[net]
        integrator_riser(c, xt, y, y_s + 0.5)
        via1(c, xt, y)
        source_xs[net] = [xt]
        xg = centre(sense.gate)
        if gate == "ref":
            via1(c, xg, y_ref_gate)
            ref_gates.append(xg)
        else:
            integrator_riser(c, xg, y_out[gate], sense.gate[3])
            via1(c, xg, y_out[gate])
        xd = centre(sense.columns[1])
        integrator_riser(c, xd, sense.columns[1][3] - 0.5, drain_tracks[drain])
        via1(c, xd, drain_tracks[drain])
        drain_xs[drain].append(xd)
    c.box("met2", min(ref_gates) - 0.16, y_ref_gate - 0.16, max(ref_gates) + 0.16, y_ref_gate + 0.16)
    integrator_riser(c, x_ref, y_ref, y_ref_gate)
    via1(c, x_ref, y_ref_gate)
    for net, xs in drain_xs.items():
        integrator_track(c, drain_tracks[net], min(xs) - 0.16, lines[net] + 0.16)
        reach[net].append(drain_tracks[net])

    # degeneration resistor ends up to the cm_s tracks
    xrd1, xrd2 = groups["xrd1"], groups["xrd2"]
    for net, head in (("cm_s1", xrd1[0][1]), ("cm_s2", xrd1[-1][1]), ("cm_s3", xrd2[0][1]), ("cm_s4", xrd2[-1][1])):
        xh = centre(head)
        integrator_riser(c, xh, head[3] - 0.5, bias_tracks[net])
        via1(c, xh, bias_tracks[net])
        source_xs[net].append(xh)
    for net, xs in source_xs.items():
        integrator_track(c, bias_tracks[net], ends[net] - 0.16, max(xs) + 0.16)
    for net in ("refd", "nb"):
        integrator_track(c, bias_tracks[net], ends[net] - 0.16, lines[net] + 0.16)
        reach[net].append(bias_tracks[net])

    # input pins on the left, output pins on the right
    for net, y in (("inp", middle + 0.45), ("inn", middle - 0.45)):
        line = x_inp if net == "inp" else x_inn
        c.box("met2", 0, y - 0.3, 0.6, y + 0.3)
        c.box("met2", 0, y - 0.2, line, y + 0.2)
        via1(c, line, y)
        c.label("met2", 0.3, y, net)
    for net, y in (("outp", middle + 0.45), ("outn", middle - 0.45)):
        c.box("met2", width - 0.6, y - 0.3, width, y + 0.3)
        c.box("met2", lines[net], y - 0.2, width, y + 0.2)
        c.label("met2", width - 0.3, y, net)
        reach[net].append(y)

    # right-hand lines
    for net, ys in reach.items():
        for y in ys:
            via1(c, lines[net], y)
        integrator_riser(c, lines[net], min(ys) - 0.16, max(ys) + 0.16)

    # supply rails
    tap(c, 0.2, 0.2, width - 0.2, 0.62, "p")
    c.box("met1", 0, 0, width, 0.8)
    c.label("met1", width / 2, 0.4, "vss")
    c.box("nwell", 0, height - 1.0, width, height)
    tap(c, 0.2, height - 0.62, width - 0.2, height - 0.2, "n")
    c.box("met1", 0, height - 0.8, width, height)
    c.label("met1", width / 2, height - 0.4, "vdd")
    return c


@drawn
def aux_path():
    c = Cell("aux_path")
    chop, ota, integrator = build("chopper"), build("aux_ota"), build("ripple_integrator")
    ota_w, ota_h = ota.cell.dbbox().right, ota.cell.dbbox().top
    int_w, int_h = integrator.cell.dbbox().right, integrator.cell.dbbox().top
    chop_w = chop.cell.dbbox().right
    gap, left, floor = 8.0, 8.0, 5.0

    def pin_y(cell, name):
        return cell.pins[name][2]

    # one centre line through both choppers and the signal pins of both leaves
    ota_mid = (pin_y(ota, "inp") + pin_y(ota, "inn")) / 2
    int_mid = (pin_y(integrator, "inp") + pin_y(integrator, "inn")) / 2
    centre_y = max(floor + ota_mid, floor + int_mid, floor + 3.95)
    chop_y = centre_y - 3.95
    ota_x, ota_y = left + chop_w + gap, centre_y - ota_mid
    mirror_x = ota_x + ota_w + gap + chop_w
    int_x, int_y = mirror_x + gap, centre_y - int_mid
    c.place(chop, left, chop_y)
    c.place(ota, ota_x, ota_y)
    c.place(chop, mirror_x, chop_y, mirror_x=True)
    c.place(integrator, int_x, int_y)
    width = int_x + int_w
    top = max(ota_y + ota_h, int_y + int_h) + 1.0

    def at(cell_x, local_x, mirrored=False):
        return cell_x - local_x if mirrored else cell_x + local_x

    def riser(x, y, last):
        """via stack from a met2 track up to last (3 or 4)"""
        via2(c, x, y)
        if last == 4:
            via3(c, x, y)

    def jogged(layer, start, end, turn_x, clear_y):
        """start at a chopper track, leave it at clear_y, turn at turn_x, end at a leaf pin"""
        wire(c, layer, [start, (start[0], clear_y), (turn_x, clear_y), (turn_x, end[1]), end], 0.4)

    # input chopper into the aux inputs, inp upper, inn lower
    ota_inp, ota_inn = ota_y + pin_y(ota, "inp"), ota_y + pin_y(ota, "inn")
    for local, track, pin, clear, turn in ((5.2, 3.7, ota_inp, max(ota_inp, chop_y + 5.0), ota_x - 1.2),
                                           (7.2, 4.2, ota_inn, min(ota_inn, chop_y + 2.9), ota_x - 2.2)):
        start = (at(left, local), chop_y + track)
        riser(*start, 3)
        jogged("met3", start, (ota_x + 0.25, pin), turn, clear)
        via2(c, ota_x + 0.25, pin)

    # aux outputs into the output chopper, outp to its ina, outn to its inb
    ota_outp, ota_outn = ota_y + pin_y(ota, "outp"), ota_y + pin_y(ota, "outn")
    for local, pin, clear, turn in ((1.5, ota_outp, max(ota_outp, chop_y + 5.0), ota_x + ota_w + 1.2),
                                    (6.0, ota_outn, min(ota_outn, chop_y + 1.9), ota_x + ota_w + 2.2)):
        start = (at(mirror_x, local, True), chop_y + 3.2)
        riser(*start, 3)
        jogged("met3", start, (ota_x + ota_w - 0.25, pin), turn, clear)
        via2(c, ota_x + ota_w - 0.25, pin)

    # output chopper into the integrator, on met4 over the chopper
    int_inp, int_inn = int_y + pin_y(integrator, "inp"), int_y + pin_y(integrator, "inn")
    for local, track, pin, clear, turn, net in (
            (4.0, 3.7, int_inp, max(int_inp, chop_y + 5.2), int_x - 1.2, "int_inp"),
            (7.0, 4.2, int_inn, min(int_inn, chop_y + 2.7), int_x - 2.2, "int_inn")):
        start = (at(mirror_x, local, True), chop_y + track)
        riser(*start, 4)
        jogged("met4", start, (int_x + 0.25, pin), turn, clear)
        via3(c, int_x + 0.25, pin)
        via2(c, int_x + 0.25, pin)
        c.label("met4", turn, clear, net)

    # path inputs out to the left edge on met4
    for local, net, y in ((1.6, "inp", chop_y + 3.2), (6.0, "inn", chop_y - 1.5)):
        start = (at(left, local), chop_y + 3.2)
        riser(*start, 4)
        wire(c, "met4", [start, (start[0], y), (0.25, y)], 0.4)
        c.label("met4", 0.25, y, net)

    # phase lines, mirror images under the aux_ota: bus, its height, the chopper track taken at each end
    tracks = {"ph": 0.9, "phb": 1.45}
    for local, net, y, ends in ((0.2, "ph", 2.0, ("ph", "ph")), (1.3, "phb", 2.9, ("phb", "phb"))):
        for x, phase in zip((at(left, local), at(mirror_x, local, True)), ends):
            riser(x, chop_y + tracks[phase], 3)
            wire(c, "met3", [(x, chop_y + tracks[phase]), (x, y)], 0.4)
        wire(c, "met3", [(at(left, local), y), (at(mirror_x, local, True), y)], 0.4)
        c.label("met3", (at(left, local) + at(mirror_x, local, True)) / 2, y, net)

    # bias and common-mode pins down to the bottom edge
    for leaf, x0, y0, suffix in ((ota, ota_x, ota_y, "aux"), (integrator, int_x, int_y, "int")):
        for name in ("ib", "cmo", "cmi"):
            x = x0 + leaf.pins[name][1]
            c.box("met2", x - 0.25, 0, x + 0.25, y0 + 0.5)
            net = f"ib_{suffix}" if name == "ib" else f"{suffix}_{name}"
            c.label("met2", x, 0.25, net)

    # integrator outputs
    for name in ("outp", "outn"):
        y = int_y + pin_y(integrator, name)
        c.box("met2", width - 0.5, y - 0.25, width, y + 0.25)
        c.label("met2", width - 0.25, y, f"int_{name}")

    # supply rails and straps to each leaf's own rails
    c.box("met1", 0, 0, width, 1.0)
    c.box("met1", 0, top, width, top + 1.0)
    c.label("met1", 0.5, 0.5, "vss")
    c.label("met1", 0.5, top + 0.5, "vdd")
    for x, bottom, rail_top in ((left + chop_w / 2, chop_y, chop_y + 7.49),
                                (mirror_x - chop_w / 2, chop_y, chop_y + 7.49),
                                (ota_x + 1.0, ota_y, ota_y + ota_h), (ota_x + ota_w - 1.0, ota_y, ota_y + ota_h),
                                (int_x + 1.0, int_y, int_y + int_h), (int_x + int_w - 1.0, int_y, int_y + int_h)):
        c.box("met1", x - 0.5, 0.5, x + 0.5, bottom + 0.29)
        c.box("met1", x - 0.5, rail_top - 0.29, x + 0.5, top + 0.5)
    return c
