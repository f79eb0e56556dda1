"""armos_vtoi: the V-to-I reference amplifier, Rref and Rcas, the cascoded PMOS mirror and the pedestal sink."""

from collections import defaultdict

import devices as dev

NAME = "armos_vtoi"

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"

# The main channel runs across the cell between the NMOS row (mirrored, pins up) and the PMOS blocks above it.
NMOS_Y = 0.0
SLOT_0 = 2.3
PITCH = 0.85
SLOTS = ["IPED", "PGATE", "ENB", "ENA", "NLOAD", "FGATE", "VFB", "VREF", "TAIL", "IB_VI", "XCAS", "MGATE", "IREF", "IB_INT"]
PMOS_Y = SLOT_0 + (len(SLOTS) - 1) * PITCH + 1.95
VSSA_Y = NMOS_Y - 5.7

DROP = 0.2
PAD = 0.185
TRACK = 0.5

# Mirror array: two row pairs, each a row of main devices over a row of cascodes. A is the input, B the IREF copy,
# C the IB_INT unit, P the pedestal copy and D a dummy. Each row reads the same from either end.
MIRROR_X = 2.0
COLUMN = 9.25
MAIN_LENGTH = 8.58
CASCODE_OFFSET = 1.75
ROWS = ["DBABAPABABD", "DABABCBABAD"]   # lower pair first
GROUPS = {"A": ("NIN", "MGATE"), "B": ("NREF", "IREF"), "C": ("NINT", "IB_INT"), "P": ("NPED", "PGATE")}
TIE_RISE = 9.0          # cascode origin to main origin
PAIR_RISE = 17.8        # one row pair to the next
TIES = {"NIN": 7.25, "NREF": 8.05}      # tracks that join a group's internal nodes, above the cascode origin
# offsets in a column: long drop of the upper pair, jumper, drop of the lower pair, gate-line drops
LONG, JUMP, SHORT, GATE = 1.0, 2.0, 2.6, 3.6

# Input pair quad: the lower row drops straight to the channel, the upper row's drops pass through the lower row.
# It starts 7 um past the mirror array, where its drops clear the resistor row's MGATE and XCAS drops.
QUAD_X = 110.88
SEGMENT = 10.2
QUAD = ["PNNP", "NPPN"]     # lower row first
QUAD_RISE = 8.2

RES_PITCH = 2.92
RES_WIDTH = 1.41
RES_LENGTH = 14.3
RES_ROW = ["D", "R1", "C1", "C2", "R2", "R3", "C3", "C4", "R4", "D"]


class Channel:
    """Vertical met2 drops from pins to met3 tracks of the main channel. Drops of different nets are checked
    for clearance, since the upper rows' drops share columns with the lower rows'."""

    def __init__(self, cell):
        self.cell = cell
        self.spans = defaultdict(list)
        self.verticals = []

    def y(self, net):
        return SLOT_0 + SLOTS.index(net) * PITCH

    def drop(self, x, pins, net):
        low, high = dev.drop_to_track(self.cell, x, pins, self.y(net), DROP)
        self.spans[net].append(x)
        self.verticals.append((net, x, low, high))

    def vertical(self, net, x, low, high):
        self.verticals.append((net, x, low, high))

    def finish(self):
        for net, xs in self.spans.items():
            dev.wire(self.cell, "met3", [(min(xs), self.y(net)), (max(xs), self.y(net))], TRACK)
        problems = []
        for index, (net, x, low, high) in enumerate(self.verticals):
            for other, x2, low2, high2 in self.verticals[index + 1:]:
                if net != other and abs(x - x2) < 2 * PAD + 0.15 and low < high2 + 0.5 and low2 < high + 0.5:
                    problems.append(f"{net} at x={x:.2f} and {other} at x={x2:.2f}")
        if problems:
            raise ValueError("channel: " + "; ".join(problems))


def extend(cell, area, x):
    """Carry a met1 bus sideways to x."""
    dev.rect(cell, "met1", dev.box(min(area.left, x - 0.2), area.bottom, max(area.right, x + 0.2), area.top))


def tap_row(cell, x1, x2, y, kind):
    """A tap strip whose met1 is centred on y."""
    return dev.tap(cell, dev.box(x1, y - dev.TAP_WIDTH / 2, x2, y + dev.TAP_WIDTH / 2), kind)


def draw_mirror(cell, layout, channel):
    main = dev.mosfet(layout, PLVT, 6, 8, body=None, well=False)
    cascode = dev.mosfet(layout, PLVT, 6, 0.5, body=None, well=False)
    main_small = dev.mosfet(layout, PLVT, 0.6, 8, body=None, well=False)
    cascode_small = dev.mosfet(layout, PLVT, 0.6, 0.5, body=None, well=False)
    columns = len(ROWS[0])
    left = MIRROR_X - 0.8
    right = MIRROR_X + (columns - 1) * COLUMN + MAIN_LENGTH + 0.8
    rails = []
    for pair, pattern in enumerate(ROWS):
        cascode_y = PMOS_Y + pair * PAIR_RISE
        main_y = cascode_y + TIE_RISE
        tie_y = cascode_y + 7.22
        ties = {net: cascode_y + offset for net, offset in TIES.items()}
        placed = []
        for column, kind in enumerate(pattern):
            x = MIRROR_X + column * COLUMN
            # the pedestal units keep their source buses in line with the others
            if kind == "P":
                upper = dev.place(cell, main_small, x, main_y + 5.4)
                lower = dev.place(cell, cascode_small, x + CASCODE_OFFSET, cascode_y + 5.4)
            else:
                upper = dev.place(cell, main, x, main_y)
                lower = dev.place(cell, cascode, x + CASCODE_OFFSET, cascode_y)
            placed.append((kind, x, upper, lower))

        # gate lines, source rail and the tap strips
        real = [item for item in placed if item[0] != "D"]
        first, last = real[0], real[-1]
        gate_line = dev.rect(cell, "met1", dev.box(first[1], main_y - 1.06, last[1] + MAIN_LENGTH, main_y - 0.77))
        cascode_line = dev.rect(cell, "met1", dev.box(first[1] + CASCODE_OFFSET, cascode_y - 1.06,
                                                      last[1] + CASCODE_OFFSET + 1.08, cascode_y - 0.77))
        rail = dev.rect(cell, "met1", dev.box(left, main_y + 6.28, right, main_y + 6.58))
        top_tap = tap_row(cell, left + 0.2, right - 0.2, main_y + 7.05, "n")
        dev.rect(cell, "met1", dev.box(left, rail.bottom, right, top_tap.top))
        rails.append(rail)
        tie_tap = tap_row(cell, left, right, tie_y, "n")
        dev.rect(cell, "met1", dev.box(left - 0.15, tie_tap.bottom, right + 0.15, tie_tap.top))

        for kind, x, upper, lower in placed:
            if kind == "D":
                side = left if x < MIRROR_X + COLUMN else right
                for area in (upper.box("d"), upper.box("g"), lower.box("s"), lower.box("d"), lower.box("g")):
                    extend(cell, area, side)
                continue
            internal, output = GROUPS[kind]
            if kind == "P":
                dev.rect(cell, "met1", dev.box(x + 0.2, gate_line.bottom, x + 0.49, upper.box("g").top))
                cascode_gate = lower.box("g")
                dev.rect(cell, "met1", dev.box(cascode_gate.left, cascode_line.bottom, cascode_gate.left + 0.29, cascode_gate.top))

            # main drain to cascode source, tied to the group's track
            drain, source = upper.box("d"), lower.box("s")
            dev.via_on_bus(cell, x + JUMP, drain)
            dev.via_on_bus(cell, x + JUMP, source)
            dev.wire(cell, "met2", [(x + JUMP, source.center().y), (x + JUMP, drain.center().y)], DROP)
            channel.vertical(internal, x + JUMP, source.center().y, drain.center().y)
            if internal in ties:
                dev.stack_at(cell, x + JUMP, ties[internal], "met2", "met3")

            # cascode drain down to the main channel
            out = lower.box("d")
            if pair == 0:
                channel.drop(x + SHORT, [out], output)
            else:
                extend(cell, out, x + LONG)
                channel.drop(x + LONG, [dev.box(x + LONG - 0.2, out.bottom, x + LONG + 0.2, out.top)], output)

        for net, y in ties.items():
            xs = [x + JUMP for kind, x, _, _ in real if GROUPS[kind][0] == net]
            dev.wire(cell, "met3", [(left - 0.6 if net == "NIN" else min(xs), y),
                                    (right + 0.6 if net == "NREF" else max(xs), y)], TRACK)

        # gate lines to the channel, from columns of their own
        gate_column, cascode_column = (3, 4) if pair == 0 else (1, 2)
        channel.drop(MIRROR_X + gate_column * COLUMN + GATE, [gate_line], "MGATE")
        channel.drop(MIRROR_X + cascode_column * COLUMN + GATE, [cascode_line], "XCAS")

        # dummies: every terminal on VDDA through a strip at the array's edge
        bottom = cascode_y - 1.06
        for x in (left, right):
            dev.rect(cell, "met1", dev.box(x - 0.15, bottom if pair == 0 else bottom - 1.0, x + 0.15, rail.top))

    # internal nodes of the two pairs joined at the sides
    for net, x in (("NIN", left - 0.6), ("NREF", right + 0.6)):
        low, high = PMOS_Y + TIES[net], PMOS_Y + PAIR_RISE + TIES[net]
        for y in (low, high):
            dev.stack_at(cell, x, y, "met2", "met3")
        dev.wire(cell, "met2", [(x, low), (x, high)], 0.3)
    return rails, left, right, PMOS_Y + PAIR_RISE + TIE_RISE + 7.6


def draw_quad(cell, layout, channel, x0):
    segment = dev.mosfet(layout, PFET, 20, 2, nf=4, body=None, well=False)
    nets = {"P": ("NLOAD", "VREF"), "N": ("FGATE", "VFB")}
    rows = []
    for row, pattern in enumerate(QUAD):
        y = PMOS_Y + row * QUAD_RISE
        rows.append([dev.place(cell, segment, x0 + column * SEGMENT, y) for column in range(len(pattern))])
    length = segment.bbox.right - 0.125
    for row, pattern in enumerate(QUAD):
        for column, kind in enumerate(pattern):
            placed = rows[row][column]
            drain, gate = nets[kind]
            x = x0 + column * SEGMENT
            offsets = (1.0, 2.0) if row == 0 else (3.5, 4.5)
            channel.drop(x + offsets[0], [placed.box("g")], gate)
            channel.drop(x + offsets[1], [placed.box("d")], drain)
        sources = [placed.box("s") for placed in rows[row]]
        dev.rect(cell, "met1", dev.box(x0 - 0.95, sources[0].bottom, sources[-1].right, sources[0].top))
    # tail strip on the left
    strip_x = x0 - 0.8
    low, high = rows[0][0].box("s"), rows[1][0].box("s")
    dev.rect(cell, "met1", dev.box(strip_x - 0.15, low.bottom, strip_x + 0.15, high.top))
    channel.drop(strip_x, [dev.box(strip_x - 0.15, low.bottom, strip_x + 0.15, low.top)], "TAIL")
    right = x0 + (len(QUAD[0]) - 1) * SEGMENT + length
    # n-taps between the rows and above, tied on the right
    middle = tap_row(cell, x0, right, PMOS_Y + 6.2, "n")
    top = tap_row(cell, x0, right, PMOS_Y + QUAD_RISE + 6.2, "n")
    strip = dev.rect(cell, "met1", dev.box(right + 0.5, PMOS_Y + 2.0, right + 0.8, top.top))
    for area in (middle, top):
        dev.rect(cell, "met1", dev.box(area.right - 0.3, area.bottom, strip.right, area.top))
    return right, top, strip


def draw_bias(cell, layout, channel, x0, strip):
    """Bias diode, tail halves and the PMOS switches, source buses level with each other."""
    plan = [
        ("XMB_T1", PLVT, 2, 2, [("d", "TAIL"), ("g", "IB_VI")]),
        ("XMB_D", PLVT, 2, 2, [("dg", "IB_VI")]),
        ("XMB_T2", PLVT, 2, 2, [("d", "TAIL"), ("g", "IB_VI")]),
        ("XMX_BIAS", PFET, 0.42, 0.5, [("d", "IB_VI"), ("g", "ENA")]),
        ("XMX_MIR", PFET, 0.42, 0.5, [("d", "MGATE"), ("g", "ENA")]),
        ("XMEN_P", PFET, 0.42, 0.5, [("d", "ENB"), ("g", "ENA")]),
    ]
    level = PMOS_Y + 2.58
    x = x0
    sources = []
    for name, model, w, l, pins in plan:
        device = dev.mosfet(layout, model, w, l, body=None, well=False)
        top = device.pins["s"][1].top
        placed = dev.place(cell, device, x, level - top)
        width = device.bbox.right - 0.125
        for index, (pin, net) in enumerate(pins):
            offset = 0.25 + index * 0.6 if width < 2 else 0.5 + index * 1.2
            boxes = [placed.box("d"), placed.box("g")] if pin == "dg" else [placed.box(pin)]
            channel.drop(x + offset, boxes, net)
        sources.append(placed.box("s"))
        x += width + 0.9
    rail = dev.rect(cell, "met1", dev.box(strip.left, level - 0.3, sources[-1].right, level))
    tap = tap_row(cell, x0, sources[-1].right, level + 0.55, "n")
    dev.rect(cell, "met1", dev.box(strip.left, rail.bottom, sources[-1].right, tap.top))
    return sources[-1].right


def draw_nmos(cell, layout, channel, x0):
    """NMOS row, mirrored so that its pins face the channel. Bodies tap below the source bus."""
    plan = [
        ("XMEN_N", NFET, 0.42, 0.5, 1, [("d", "ENB"), ("g", "ENA")], True),
        ("XMX_PED", NFET, 0.42, 0.5, 1, [("d", "PGATE"), ("g", "ENB")], True),
        ("XMP_D1", NFET, 1, 8, 1, [("dg", "PGATE")], True),
        ("XMP_D2", NFET, 1, 8, 1, [("dg", "PGATE")], True),
        ("XMP_O", NFET, 1, 8, 1, [("d", "IPED"), ("g", "PGATE")], True),
        ("XMP_D3", NFET, 1, 8, 1, [("dg", "PGATE")], True),
        ("XMP_D4", NFET, 1, 8, 1, [("dg", "PGATE")], True),
        ("XMA_LD", NFET, 3, 20, 1, [("dg", "NLOAD")], True),
        ("XMA_LO", NFET, 3, 20, 1, [("d", "FGATE"), ("g", "NLOAD")], True),
        ("XMX_FG", NFET, 0.42, 0.5, 1, [("d", "FGATE"), ("g", "ENB")], True),
        ("XMF", NFET, 8, 1, 2, [("d", "XCAS"), ("g", "FGATE"), ("s", "VFB")], False),
    ]
    # shifted to keep their drops clear of the quad's
    shifts = {"XMX_FG": 0.6}
    x = x0
    for name, model, w, l, nf, pins, grounded in plan:
        x += shifts.get(name, 0.0)
        device = dev.mosfet(layout, model, w, l, nf=nf, body="top")
        placed = dev.place(cell, device, x, NMOS_Y, mirror=True)
        width = device.bbox.right - 0.125
        for index, (pin, net) in enumerate(pins):
            offset = 0.25 + index * 0.6 if width < 2 else 0.5 + index * 1.0
            boxes = [placed.box("d"), placed.box("g")] if pin == "dg" else [placed.box(pin)]
            channel.drop(x + offset, boxes, net)
        body = placed.box("b")
        # narrow straps, because a plate over 3 um wide needs 0.28 um to the drain stripes
        for left in {body.left, max(body.left, body.right - 0.6)}:
            dev.rect(cell, "met1", dev.box(left, VSSA_Y, left + 0.6, body.top))
        if grounded:
            source = placed.box("s")
            dev.rect(cell, "met1", dev.box(source.left, source.bottom, source.right, body.top))
        x += width + 0.9
    return x


def draw_resistors(cell, layout, channel, x0):
    unit = dev.resistor(layout, RES_WIDTH, RES_LENGTH)
    # the row's upper ends stay a contact's length under the channel
    y = SLOT_0 - 1.0 - 2.28 - RES_LENGTH
    placed = {}
    for index, name in enumerate(RES_ROW):
        x = x0 + index * RES_PITCH
        placed[name if name != "D" else f"D{index}"] = dev.place(cell, unit, x, y)

    def pin(name, end):
        return placed[name].box(end)

    def join(layer, first, second):
        a, b = first.center(), second.center()
        if layer == "met1":
            dev.rect(cell, "met1", dev.box(a.x, a.y - 0.3, b.x, a.y + 0.3))
            return
        for point in (a, b):
            dev.stack_at(cell, point.x, point.y, "met1", "met2")
        dev.wire(cell, "met2", [(a.x, a.y), (b.x, b.y)], 0.3)

    # Rref: VFB at R1's top, down R1, up R2, down R3, up R4 to VSSA; Rcas likewise from MGATE to XCAS
    join("met2", pin("R1", "a"), pin("R2", "a"))
    join("met1", pin("R2", "b"), pin("R3", "b"))
    join("met2", pin("R3", "a"), pin("R4", "a"))
    join("met1", pin("C1", "a"), pin("C2", "a"))
    join("met2", pin("C2", "b"), pin("C3", "b"))
    join("met1", pin("C3", "a"), pin("C4", "a"))
    channel.drop(pin("R1", "b").center().x, [pin("R1", "b")], "VFB")
    channel.drop(pin("C1", "b").center().x, [pin("C1", "b")], "MGATE")
    channel.drop(pin("C4", "b").center().x, [pin("C4", "b")], "XCAS")

    # dummies and R4's ground end on met1 straps down to the VSSA rail, p-taps on both sides
    join("met1", pin("R4", "b"), pin("D9", "b"))
    for name in ("D0", "D9"):
        top, bottom = pin(name, "b"), pin(name, "a")
        dev.rect(cell, "met1", dev.box(top.left, bottom.bottom, top.right, top.top))
    for x in (x0 - 1.6, x0 + (len(RES_ROW) - 1) * RES_PITCH + 1.6):
        tap = dev.tap(cell, dev.box(x - 0.145, y - 2.0, x + 0.145, y + RES_LENGTH + 1.93), "p")
        dev.rect(cell, "met1", dev.box(tap.left, VSSA_Y - 0.3, tap.right, tap.top))
        side = pin("D0", "b") if x < x0 else pin("D9", "b")
        dev.rect(cell, "met1", dev.box(min(tap.left, side.left), side.bottom, max(tap.right, side.right), side.bottom + 0.6))
    return x0 + (len(RES_ROW) - 1) * RES_PITCH + 1.9


def draw(layout):
    cell = layout.create_cell(NAME)
    channel = Channel(cell)

    rails, mirror_left, mirror_right, mirror_top = draw_mirror(cell, layout, channel)
    quad_x = QUAD_X
    quad_right, quad_top, quad_strip = draw_quad(cell, layout, channel, quad_x)
    bias_right = draw_bias(cell, layout, channel, quad_right + 1.8, quad_strip)

    # n-well over the mirror, and over the quad and the bias row
    dev.rect(cell, "nwell", dev.box(mirror_left - 1.0, PMOS_Y - 0.4, mirror_right + 1.0, mirror_top))
    dev.rect(cell, "nwell", dev.box(mirror_right + 0.5, PMOS_Y - 0.4, bias_right + 0.5, quad_top.top + 0.3))

    # the lower mirror rail carries VDDA to the quad
    lower_rail = rails[0]
    dev.rect(cell, "met1", dev.box(lower_rail.right - 0.3, lower_rail.bottom, quad_strip.right, lower_rail.top))
    dev.rect(cell, "met1", dev.box(quad_strip.left, quad_top.bottom, quad_strip.right, lower_rail.top))

    nmos_right = draw_nmos(cell, layout, channel, mirror_left)
    res_right = draw_resistors(cell, layout, channel, nmos_right + 1.5)

    # compensation capacitor above the quad: top plate FGATE, bottom plate VSSA
    cap = dev.place(cell, dev.cap_mim(layout, 19, 19), quad_x + 1.0, lower_rail.top + 1.5)
    fgate_x = cap.box("top").left + 2.0
    channel.spans["FGATE"].append(fgate_x)
    dev.stack_at(cell, fgate_x, channel.y("FGATE"), "met3", "met4")
    dev.wire(cell, "met4", [(fgate_x, channel.y("FGATE")), (fgate_x, cap.box("top").bottom + 0.5)], 0.6)
    plate = cap.box("bottom")
    ground_x = plate.center().x
    dev.wire(cell, "met4", [(ground_x, plate.top - 0.5), (ground_x, VSSA_Y)], 0.48)
    dev.stack_at(cell, ground_x, VSSA_Y, "met1", "met4")
    # the VSSA rail runs on to the capacitor's strap, which lies past the resistors since the mirror grew
    dev.wire(cell, "met1", [(mirror_left - 1.0, VSSA_Y), (max(res_right, ground_x + 0.5), VSSA_Y)], 0.6)

    channel.finish()

    # ports
    dev.label(cell, "met1", mirror_left, rails[1].center().y, "VDDA")
    dev.label(cell, "met1", mirror_left - 0.5, VSSA_Y, "VSSA")
    for net in ("ENA", "VREF", "IB_VI", "IREF", "IPED", "IB_INT"):
        xs = channel.spans[net]
        dev.label(cell, "met3", min(xs), channel.y(net), net)
    return cell
