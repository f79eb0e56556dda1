"""armos_bias: the beta-multiplier core with its start-up and enable gating, the VCM divider and its MIM array."""

from collections import defaultdict

import devices as dev

NAME = "armos_bias"

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# One met3 channel runs across the cell between the NMOS row (mirrored, pins up) and the PMOS row (pins down).
# The resistor rows sit over the PMOS row and drop through it to the channel. The MIM array stands right of
# everything, its shared met3 plate on VSSA.
NMOS_Y = 0.0
SLOT_0 = 2.3
PITCH = 0.85
SLOTS = ["IB_DRV", "IB_VI", "src", "vn", "vp", "kick", "enb", "ENA", "VSSA", "VCM", "dtop", "pu", "pm",
         "VCM_COMP", "VCM_DUMP"]
PMOS_Y = SLOT_0 + (len(SLOTS) - 1) * PITCH + 1.95
VSSA_RAIL = (-4.3, -3.7)
VDDA_RAIL = (PMOS_Y + 5.6, PMOS_Y + 6.2)

DROP = 0.2
PAD = 0.185
TRACK = 0.5
GAP = 1.2

# 1:8 core pair between the two output units: U is XMN1, N the eight XMN2, A and B drive IB_DRV and IB_VI
CORE_ROW = "DANNNNUNNNNBD"
CORE_PITCH = 3.6

# resistor rows, bodies starting at RES_Y
RES_Y = PMOS_Y + 9.85
RS_LENGTH = 47
RS_PITCH = 2.0
RS_ROW = ["D", "XRS1", "XRS2", "XRS3", "XRS4", "D"]
PIECE = 40
PIECES = 4
DIVIDER_PITCH = 1.2
# segment, net at its left end, net at its right end; the two legs share VCM in the middle
DIVIDER_ROW = [("XRT2", "VCM_COMP", "tc1"), ("XRT1", "tc1", "VCM"), ("XRD1", "dtop", "VCM"),
               ("XRD2", "VCM", "VSSA"), ("XRT3", "VCM", "td1"), ("XRT4", "td1", "VCM_DUMP")]

# MIM array, two columns by three rows: the taps' units in the bottom row, VCM's four above them
MIM_SIZE = 25
MIM_PITCH = 27.6
MIM_Y = VSSA_RAIL[0] + 0.2
MIM_ROWS, MIM_COLUMNS = 3, 2


class Channel:
    """Met2 drops from pins to the met3 tracks of the channel, with a check that drops of different nets that
    overlap in height keep a via landing and a met2 space apart."""

    def __init__(self, cell):
        self.cell = cell
        self.spans = defaultdict(list)
        self.verticals = []

    def y(self, net):
        return SLOT_0 + SLOTS.index(net) * PITCH

    def drop(self, x, pins, net):
        near = [x2 for other, x2, low, high in self.verticals if other == net and abs(x2 - x) < 0.7]
        x = near[0] if near else x
        low, high = dev.drop_to_track(self.cell, x, pins, self.y(net), DROP)
        self.spans[net].append(x)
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


def offsets(width, count):
    return [0.25 + index * 0.6 for index in range(count)] if width < 2 else [0.5 + index * 1.0 for index in range(count)]


def strap_nmos(cell, placed, grounded):
    """Tap down to the VSSA rail, and the source onto the tap where it is on VSSA."""
    source, body = placed.box("s"), placed.box("b")
    dev.rect(cell, "met1", dev.box(body.left, VSSA_RAIL[0], body.left + 0.6, body.top))
    if grounded:
        dev.rect(cell, "met1", dev.box(source.left, body.bottom, source.left + 0.3, source.top))


def strap_pmos(cell, placed, powered):
    """Tap up to the VDDA rail, and the source onto the tap where it is on VDDA."""
    source, body = placed.box("s"), placed.box("b")
    dev.rect(cell, "met1", dev.box(body.left, body.bottom, body.left + 0.6, VDDA_RAIL[1]))
    if powered:
        dev.rect(cell, "met1", dev.box(source.left, source.bottom, source.left + 0.3, body.top))


def short_dummy(cell, placed, side):
    """Gate, drain and source of a dummy joined at its outer edge."""
    gate, source = placed.box("g"), placed.box("s")
    x = source.left if side == "left" else source.right - 0.29
    dev.rect(cell, "met1", dev.box(x, min(gate.bottom, source.bottom), x + 0.29, max(gate.top, source.top)))


def draw_nmos(cell, layout, channel, x):
    plan = [
        ("XMIN1", 0.42, 0.5, 1, [("d", "enb"), ("g", "ENA")], True),
        ("XMC1", 0.42, 0.5, 1, [("d", "vn"), ("g", "enb")], True),
        ("XMS5", 0.42, 0.5, 1, [("d", "kick"), ("g", "enb")], True),
        ("XMD2", 0.42, 0.5, 1, [("d", "VCM"), ("g", "enb")], True),
        ("XMS3", 0.42, 4, 1, [("d", "vp"), ("g", "kick"), ("s", "vn")], False),
        ("XMS2", 8, 2, 4, [("d", "kick"), ("g", "vn"), ("s", "VSSA")], True),
    ]
    for name, w, l, nf, pins, grounded in plan:
        device = dev.mosfet(layout, NFET, w, l, nf=nf, body="top")
        placed = dev.place(cell, device, x, NMOS_Y, mirror=True)
        width = device.bbox.right - 0.125
        for offset, (pin, net) in zip(offsets(width, len(pins)), pins):
            channel.drop(x + offset, [placed.box(pin)], net)
        strap_nmos(cell, placed, grounded)
        x += width + GAP

    # core pair and output units on one gate line
    unit = dev.mosfet(layout, NFET, 2, 2, body="top")
    units = [dev.place(cell, unit, x + index * CORE_PITCH, NMOS_Y, mirror=True) for index in range(len(CORE_ROW))]
    real = [placed for kind, placed in zip(CORE_ROW, units) if kind != "D"]
    gate = real[0].box("g")
    gate_line = dev.rect(cell, "met1", dev.box(gate.left, gate.bottom, real[-1].box("g").right, gate.top))
    for index, (kind, placed) in enumerate(zip(CORE_ROW, units)):
        ux = x + index * CORE_PITCH
        if kind == "D":
            short_dummy(cell, placed, "left" if index == 0 else "right")
        elif kind == "N":
            channel.drop(ux + 0.5, [placed.box("d")], "vp")
            channel.drop(ux + 1.8, [placed.box("s")], "src")
        elif kind == "U":
            channel.drop(ux + 1.3, [placed.box("d"), gate_line], "vn")
        else:
            channel.drop(ux + 0.5, [placed.box("d")], "IB_DRV" if kind == "A" else "IB_VI")
        strap_nmos(cell, placed, kind != "N")
    right = units[-1].box("s").right
    dev.rect(cell, "met1", dev.box(0.0, VSSA_RAIL[0], right, VSSA_RAIL[1]))
    return right


def draw_pmos(cell, layout, channel, x0):
    plan = [
        ("XMIP1", 0.84, 0.5, [("d", "enb"), ("g", "ENA")], True),
        ("XMC2", 0.42, 0.5, [("d", "vp"), ("g", "ENA")], True),
        ("XMD1", 1, 0.5, [("d", "dtop"), ("g", "enb")], True),
        ("XMS4", 0.42, 0.5, [("d", "pu"), ("g", "enb")], True),
        ("XMS1b", 0.55, 20, [("d", "pm"), ("g", "VSSA"), ("s", "pu")], False),
        ("XMS1a", 0.55, 20, [("d", "kick"), ("g", "VSSA"), ("s", "pm")], False),
    ]
    x = x0
    placed_all = []
    for name, w, l, pins, powered in plan:
        device = dev.mosfet(layout, PFET, w, l, body="top", well=False)
        placed = dev.place(cell, device, x, PMOS_Y)
        width = device.bbox.right - 0.125
        for offset, (pin, net) in zip(offsets(width, len(pins)), pins):
            channel.drop(x + offset, [placed.box(pin)], net)
        strap_pmos(cell, placed, powered)
        placed_all.append(placed)
        x += width + GAP

    # mirror load between dummies: P is XMP1, the diode, and Q is XMP2
    unit = dev.mosfet(layout, PFET, 4, 2, body="top", well=False)
    row = "DPQD"
    units = [dev.place(cell, unit, x + index * CORE_PITCH, PMOS_Y) for index in range(len(row))]
    gate_line = dev.rect(cell, "met1", dev.box(units[1].box("g").left, units[1].box("g").bottom,
                                               units[2].box("g").right, units[1].box("g").top))
    for index, (kind, placed) in enumerate(zip(row, units)):
        ux = x + index * CORE_PITCH
        if kind == "D":
            short_dummy(cell, placed, "left" if index == 0 else "right")
        elif kind == "P":
            channel.drop(ux + 1.3, [placed.box("d"), gate_line], "vp")
        else:
            channel.drop(ux + 0.5, [placed.box("d")], "vn")
        strap_pmos(cell, placed, True)
        placed_all.append(placed)
    right = units[-1].box("s").right

    # rail and the shared n-well
    dev.rect(cell, "met1", dev.box(x0, VDDA_RAIL[0], right, VDDA_RAIL[1]))
    low = min(placed.active.bottom for placed in placed_all)
    high = max(placed.active.top for placed in placed_all)
    dev.rect(cell, "nwell", dev.box(x0 - 0.6, low - dev.WELL, right + 0.4, high + dev.WELL))
    return right


def implants(cell, placed):
    """Resistor implants over a whole row, whose segments sit closer than rpm's own spacing allows."""
    first, last = placed[0].bbox, placed[-1].bbox
    poly = dev.box(first.left, first.bottom, last.right, last.top)
    dev.rect(cell, "psdm", dev.grow(poly, 0.11))
    dev.rect(cell, "npc", dev.grow(poly, 0.095))
    dev.rect(cell, "rpm", dev.grow(poly, 0.3, 0.2))


def bar(cell, first, second):
    a, b = first.center(), second.center()
    dev.rect(cell, "met1", dev.box(a.x, a.y - 0.3, b.x, a.y + 0.3))


def short_resistor(cell, placed):
    bottom, top = placed.box("a"), placed.box("b")
    dev.rect(cell, "met1", dev.box(bottom.left, bottom.bottom, bottom.right, top.top))


def draw_rs(cell, layout, channel, x0):
    """Rs: four segments side by side between dummies, from src down to VSSA, both ends at the bottom."""
    segment = dev.resistor(layout, 0.69, RS_LENGTH, implants=False)
    placed = [dev.place(cell, segment, x0 + index * RS_PITCH, RES_Y) for index in range(len(RS_ROW))]
    implants(cell, placed)
    bar(cell, placed[1].box("b"), placed[2].box("b"))
    bar(cell, placed[2].box("a"), placed[3].box("a"))
    bar(cell, placed[3].box("b"), placed[4].box("b"))
    bar(cell, placed[4].box("a"), placed[5].box("a"))
    for index in (0, 5):
        short_resistor(cell, placed[index])
    channel.drop(placed[1].box("a").center().x, [placed[1].box("a")], "src")
    for index in (0, 5):
        channel.drop(placed[index].box("a").center().x, [placed[index].box("a")], "VSSA")
    return placed[-1].bbox.right


def draw_divider(cell, layout, channel, x0):
    """The divider legs and the taps' segments, each folded into pieces that run up and down so that both of a
    segment's ends sit at the bottom. Neighbouring ends of one net join on met1, and every other end drops
    to the channel."""
    piece = dev.resistor(layout, 0.35, PIECE, implants=False)
    count = 2 + PIECES * len(DIVIDER_ROW)
    placed = [dev.place(cell, piece, x0 + index * DIVIDER_PITCH, RES_Y) for index in range(count)]
    implants(cell, placed)

    ends = []
    for number, (name, left, right) in enumerate(DIVIDER_ROW):
        pieces = placed[1 + number * PIECES:1 + (number + 1) * PIECES]
        for index, (one, two) in enumerate(zip(pieces, pieces[1:])):
            end = "b" if index % 2 == 0 else "a"
            bar(cell, one.box(end), two.box(end))
        ends += [(left, pieces[0].box("a")), (right, pieces[-1].box("a"))]
    for index in (0, count - 1):
        short_resistor(cell, placed[index])
    ends = [("VSSA", placed[0].box("a"))] + ends + [("VSSA", placed[-1].box("a"))]

    groups = []
    for net, pin in ends:
        if groups and groups[-1][0] == net:
            bar(cell, groups[-1][1][-1], pin)
            groups[-1][1].append(pin)
        else:
            groups.append((net, [pin]))
    for net, pins in groups:
        if net in SLOTS:
            channel.drop(pins[0].center().x, [pins[0]], net)
    return placed[-1].bbox.right


def draw_mims(cell, layout, channel, x0):
    """Six units on one met3 plate (VSSA). VCM's four top plates join on met4 between the upper two rows, and
    VCM_DUMP's unit takes its riser between the lower two. VCM_COMP's unit is met right at its track."""
    unit = dev.cap_mim(layout, MIM_SIZE, MIM_SIZE)
    units = {(row, column): dev.place(cell, unit, x0 + column * MIM_PITCH, MIM_Y + row * MIM_PITCH)
             for row in range(MIM_ROWS) for column in range(MIM_COLUMNS)}
    dev.rect(cell, "met3", dev.box(x0 - 0.2, MIM_Y - 0.2, units[0, 1].box("bottom").right + 0.02,
                                   MIM_Y + (MIM_ROWS - 1) * MIM_PITCH + MIM_SIZE + 0.2))

    def tab(placed, y):
        top = placed.box("top")
        x = top.center().x
        reach = top.bottom + 1.0 if y < top.bottom else top.top - 1.0
        dev.rect(cell, "met4", dev.box(x - 1.0, min(y - 0.3, reach), x + 1.0, max(y + 0.3, reach)))
        return x

    # VCM: riser left of the array to the bridge between the upper rows
    vcm_x = x0 - 4.4
    bridge_y = MIM_Y + 2 * MIM_PITCH - (MIM_PITCH - MIM_SIZE) / 2
    tabs = [tab(units[row, column], bridge_y) for row in (1, 2) for column in (0, 1)]
    dev.stack_at(cell, vcm_x, channel.y("VCM"), "met3", "met4")
    dev.wire(cell, "met4", [(vcm_x, channel.y("VCM")), (vcm_x, bridge_y), (max(tabs), bridge_y)], 0.6)
    channel.spans["VCM"].append(vcm_x)

    # VCM_DUMP: riser to the gap between the lower rows, then over to the right unit
    dump_x = x0 - 3.2
    gap_y = MIM_Y + MIM_PITCH - (MIM_PITCH - MIM_SIZE) / 2
    dump_tab = tab(units[0, 1], gap_y)
    dev.stack_at(cell, dump_x, channel.y("VCM_DUMP"), "met3", "met4")
    dev.wire(cell, "met4", [(dump_x, channel.y("VCM_DUMP")), (dump_x, gap_y), (dump_tab, gap_y)], 0.6)
    channel.spans["VCM_DUMP"].append(dump_x)

    # VCM_COMP: straight into the left unit at its track's height. Its landing keeps the 1.34 um that
    # unrelated met3 needs from a capm.
    comp_x = x0 - 2.0
    comp_y = channel.y("VCM_COMP")
    dev.stack_at(cell, comp_x, comp_y, "met3", "met4")
    dev.rect(cell, "met4", dev.box(comp_x - 0.2, comp_y - 0.3, units[0, 0].box("top").left + 1.0, comp_y + 0.3))
    channel.spans["VCM_COMP"].append(comp_x)

    # VSSA: its track runs into the plate
    channel.spans["VSSA"].append(x0 + 0.5)
    return units[0, 1].box("bottom").right


def draw(layout):
    cell = layout.create_cell(NAME)
    channel = Channel(cell)

    nmos_right = draw_nmos(cell, layout, channel, 1.0)
    pmos_right = draw_pmos(cell, layout, channel, 1.0)
    # resistor rows placed so that their drops clear the PMOS row's
    rs_right = draw_rs(cell, layout, channel, 7.4)
    divider_right = draw_divider(cell, layout, channel, rs_right + 3.0)
    draw_mims(cell, layout, channel, max(nmos_right, pmos_right, divider_right) + 5.4)

    channel.finish()

    # ports
    dev.label(cell, "met1", 0.5, sum(VSSA_RAIL) / 2, "VSSA")
    dev.label(cell, "met1", 1.5, sum(VDDA_RAIL) / 2, "VDDA")
    for net in ("ENA", "IB_DRV", "IB_VI", "VCM", "VCM_COMP", "VCM_DUMP"):
        dev.label(cell, "met3", min(channel.spans[net]), channel.y(net), net)
    return cell
