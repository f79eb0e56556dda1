"""armos_drive_amp: the sensor-drive Miller amplifier with its degenerated input pair, stacked load, bias row and Cc."""

from collections import defaultdict

import devices as dev

NAME = "armos_drive_amp"

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# One met3 channel runs across the cell. Below it the NMOS and the bias PMOS are mirrored so that their pins
# face up; above it the input pair and the degeneration resistors face down. Cc and the nulling resistor sit
# over the pair, clear of the channel.
SLOT_0 = 2.3
PITCH = 0.85
SLOTS = ["ENA", "enable_b", "IB_DRV", "stage1_low", "diode_low", "VSSA", "OUT", "VDDA", "tail", "diode", "stage1",
         "source_n", "source_p", "INN", "INP"]
TOP_Y = SLOT_0 + (len(SLOTS) - 1) * PITCH + 1.95
RAIL = (-10.0, -9.4)

DROP = 0.2
PAD = 0.185
TRACK = 0.5

# input pair: A is XM1 (INP), B is XM2 (INN), D a dummy; every unit has an n-well of its own
PAIR_X = 1.5
PAIR_PITCH = 9.2
PAIR_ROW = "DABBABAABD"
PAIR_NETS = {"A": ("stage1", "INP", "source_p"), "B": ("diode", "INN", "source_n")}

# degeneration: eight segments a side, ABBA, each chain entering and leaving at the bottom
RS_X = 96.5
RS_PITCH = 2.4
RS_LENGTH = 43.125
RS_Y = TOP_Y + 1.2
RS_ROW = "D" + "ABBA" * 4 + "D"

# load mirror: upper halves in the row next to the channel, lower halves under them
LOAD_X = 1.0
LOAD_PITCH = 22.0
LOAD_ROWS = ["4334", "4334"]
LOWER_Y = -4.8

# bias row: O drives OUT, T the tail, D is the diode XMBD
BIAS_ROW = "OTOOTDOOTO"
BIAS_PITCH = 3.6

# Cc over the pair, and the nulling resistor between them
MIM_SIZE = 25
MIM_PITCH = MIM_SIZE + 2.6
MIM_X = 11.8
MIM_Y = TOP_Y + 20.0
RZ_Y = TOP_Y + 17.6
RZ_LENGTH = 50
GAP_STAGE1 = 92.3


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
        # Two landings of one net a little apart merge into an oversized via2, so the later drop takes the
        # earlier one's column.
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


def draw_pair(cell, layout, channel):
    unit = dev.mosfet(layout, PFET, 15, 6, body="left")
    length = unit.pins["s"][1].width()
    for index, kind in enumerate(PAIR_ROW):
        x = PAIR_X + index * PAIR_PITCH
        placed = dev.place(cell, unit, x, TOP_Y)
        source, tap = placed.box("s"), placed.box("b")
        dev.rect(cell, "met1", dev.box(tap.left, tap.top - 0.3, source.left + 0.26, source.top))
        if kind == "D":
            dev.rect(cell, "met1", dev.box(x + length - 0.29, placed.box("g").bottom, x + length, source.top))
            channel.drop(x + 3.0, [placed.box("d")], "VDDA")
            continue
        drain, gate, source_net = PAIR_NETS[kind]
        channel.drop(x + 1.0, [placed.box("g")], gate)
        channel.drop(x + 3.0, [placed.box("d")], drain)
        channel.drop(x + 5.2, [source], source_net)


def draw_degeneration(cell, layout, channel):
    segment = dev.resistor(layout, 1.41, RS_LENGTH, implants=False)
    placed = [dev.place(cell, segment, RS_X + index * RS_PITCH, RS_Y) for index in range(len(RS_ROW))]

    # implants over the whole row
    first, last = placed[0].bbox, placed[-1].bbox
    poly = dev.box(first.left, first.bottom, last.right, last.top)
    dev.rect(cell, "psdm", dev.grow(poly, 0.11))
    dev.rect(cell, "npc", dev.grow(poly, 0.095))
    dev.rect(cell, "rpm", dev.grow(poly, 0.3, 0.2))

    # Each chain runs up its first segment and alternates from there. Neighbours of one chain join on met1,
    # and the jumps over the other chain's pair go on met2.
    chains = {"A": [], "B": []}
    for index, kind in enumerate(RS_ROW):
        if kind in chains:
            chains[kind].append(index)
    for kind, indices in chains.items():
        for step, (one, two) in enumerate(zip(indices, indices[1:])):
            end = "b" if step % 2 == 0 else "a"
            a, b = placed[one].box(end).center(), placed[two].box(end).center()
            if two - one == 1:
                dev.rect(cell, "met1", dev.box(a.x, a.y - 0.3, b.x, a.y + 0.3))
            else:
                for point in (a, b):
                    dev.stack_at(cell, point.x, point.y, "met1", "met2")
                dev.wire(cell, "met2", [(a.x, a.y), (b.x, b.y)], 0.3)
    channel.drop(placed[chains["A"][0]].box("a").center().x, [placed[chains["A"][0]].box("a")], "source_p")
    channel.drop(placed[chains["B"][0]].box("a").center().x, [placed[chains["B"][0]].box("a")], "source_n")
    ends = [placed[chains[kind][-1]].box("a") for kind in "AB"]
    dev.rect(cell, "met1", dev.box(min(e.center().x for e in ends), ends[0].center().y - 0.3,
                                   max(e.center().x for e in ends), ends[0].center().y + 0.3))
    channel.drop(ends[0].center().x, [ends[0]], "tail")

    # dummies strapped end to end onto VSSA
    for index in (0, len(RS_ROW) - 1):
        bottom, top = placed[index].box("a"), placed[index].box("b")
        dev.rect(cell, "met1", dev.box(bottom.left, bottom.bottom, bottom.right, top.top))
        channel.drop(bottom.center().x, [bottom], "VSSA")


def draw_load(cell, layout, channel):
    unit = dev.mosfet(layout, NFET, 2, 20, body="top")
    length = unit.pins["s"][1].width()
    rows = []
    for row, pattern in enumerate(LOAD_ROWS):
        y = 0.0 if row == 0 else LOWER_Y
        rows.append([dev.place(cell, unit, LOAD_X + column * LOAD_PITCH, y, mirror=True)
                     for column in range(len(pattern))])
    for column, kind in enumerate(LOAD_ROWS[0]):
        x = LOAD_X + column * LOAD_PITCH
        upper, lower = rows[0][column], rows[1][column]
        middle = "diode_low" if kind == "3" else "stage1_low"
        if kind == "3":
            channel.drop(x + 6.0, [upper.box("d"), upper.box("g"), lower.box("g")], "diode")
        else:
            channel.drop(x + 2.0, [upper.box("d")], "stage1")
            channel.drop(x + 6.0, [upper.box("g"), lower.box("g")], "diode")
        channel.drop(x + 10.0, [upper.box("s"), lower.box("d")], middle)

        # lower sources onto their tap, and both taps down to the rail beside the column
        source, body = lower.box("s"), lower.box("b")
        dev.rect(cell, "met1", dev.box(source.left, body.bottom, source.left + 0.6, source.top))
        dev.rect(cell, "met1", dev.box(source.right - 0.6, body.bottom, source.right, source.top))
        strap = x + length + 0.5
        for placed in (upper, lower):
            body = placed.box("b")
            dev.rect(cell, "met1", dev.box(body.left, body.bottom, strap + 0.3, body.top))
        dev.rect(cell, "met1", dev.box(strap, RAIL[0], strap + 0.3, upper.box("b").top))
        dev.rect(cell, "met1", dev.box(x, RAIL[0], x + 0.6, lower.box("b").top))
    return LOAD_X + (len(LOAD_ROWS[0]) - 1) * LOAD_PITCH + length + 0.8


def draw_switches(cell, layout, channel, x):
    """Second-stage NMOS, the clamps and the inverter's NMOS, mirrored, with sources and bodies on VSSA."""
    plan = [
        ("XMOFFX", 0.42, 0.5, [("d", "stage1"), ("g", "enable_b")]),
        ("XM5", 2, 5, [("g", "stage1"), ("d", "OUT"), ("s", "VSSA")]),
        ("XMOFFO", 0.84, 0.5, [("d", "OUT"), ("g", "enable_b")]),
        ("XMENN", 0.42, 0.5, [("d", "enable_b"), ("g", "ENA")]),
    ]
    for name, w, l, pins in plan:
        device = dev.mosfet(layout, NFET, w, l, body="top")
        placed = dev.place(cell, device, x, 0.0, mirror=True)
        width = device.bbox.right - 0.125
        for index, (pin, net) in enumerate(pins):
            offset = 0.25 + index * 0.6 if width < 2 else 0.5 + index * 1.5
            channel.drop(x + offset, [placed.box(pin)], net)
        source, body = placed.box("s"), placed.box("b")
        dev.rect(cell, "met1", dev.box(source.left, body.bottom, source.left + 0.3, source.top))
        dev.rect(cell, "met1", dev.box(body.left, RAIL[0], body.left + 0.6, body.top))
        x += width + 1.2
    return x


def draw_bias(cell, layout, channel, x0):
    """Enable PMOS, then the IB_DRV mirror units with one gate line, in one n-well over a VDDA rail."""
    small = dev.mosfet(layout, PFET, 0.84, 0.5, body="top", well=False)
    unit = dev.mosfet(layout, PFET, 8, 2, body="top", well=False)
    x = x0
    sources = []
    for pins in ([("d", "enable_b"), ("g", "ENA")], [("d", "IB_DRV"), ("g", "ENA")]):
        placed = dev.place(cell, small, x, 0.0, mirror=True)
        for index, (pin, net) in enumerate(pins):
            channel.drop(x + 0.25 + index * 0.6, [placed.box(pin)], net)
        sources.append(placed)
        x += small.bbox.right - 0.125 + 1.6
    units = []
    for index, kind in enumerate(BIAS_ROW):
        placed = dev.place(cell, unit, x + index * BIAS_PITCH, 0.0, mirror=True)
        units.append((kind, placed))
        sources.append(placed)
    gate_line = dev.rect(cell, "met1", dev.box(units[0][1].box("g").left, units[0][1].box("g").bottom,
                                               units[-1][1].box("g").right, units[0][1].box("g").top))
    for index, (kind, placed) in enumerate(units):
        drain = placed.box("d")
        ux = x + index * BIAS_PITCH
        if kind == "D":
            dev.rect(cell, "met1", dev.box(drain.left, drain.bottom, drain.left + 0.4, gate_line.top))
            channel.drop(ux + 1.3, [gate_line], "IB_DRV")
        else:
            channel.drop(ux + 1.3, [drain], "OUT" if kind == "O" else "tail")
    channel.drop(x + 0.45, [units[0][1].box("s")], "VDDA")
    right = units[-1][1].box("s").right

    # sources onto the taps, taps onto the rail, and the shared n-well
    for placed in sources:
        source, body = placed.box("s"), placed.box("b")
        dev.rect(cell, "met1", dev.box(source.left, body.bottom, source.left + 0.3, source.top))
        dev.rect(cell, "met1", dev.box(body.left, RAIL[0], body.left + 0.3, body.top))
    dev.rect(cell, "met1", dev.box(x0, RAIL[0], right, RAIL[1]))
    low = min(placed.active.bottom for placed in sources)
    high = max(placed.active.top for placed in sources)
    dev.rect(cell, "nwell", dev.box(x0 - 0.6, low - dev.WELL, right + 0.4, high + dev.WELL))
    return right


def draw_compensation(cell, layout, channel):
    """Three Cc units on one met3 plate (OUT), their top plates joined below them on met4 (null_node), and Rz
    under that bridge."""
    unit = dev.cap_mim(layout, MIM_SIZE, MIM_SIZE)
    caps = [dev.place(cell, unit, MIM_X + index * MIM_PITCH, MIM_Y) for index in range(3)]
    dev.rect(cell, "met3", dev.box(MIM_X - 0.2, MIM_Y - 0.2, caps[-1].box("bottom").right + 0.02, MIM_Y + MIM_SIZE + 0.2))

    bridge_y = MIM_Y - 0.7
    tabs = []
    for placed in caps:
        top = placed.box("top")
        x = top.center().x
        dev.rect(cell, "met4", dev.box(x - 1.0, bridge_y - 0.3, x + 1.0, top.bottom + 1.0))
        tabs.append(x)

    # Rz runs from the bridge to the gap right of the pair, where stage1 drops to the channel
    rz = dev.place(cell, dev.resistor(layout, 0.35, RZ_LENGTH), GAP_STAGE1 - RZ_LENGTH - 1.0, RZ_Y, rotation=270)
    null_end, stage1_end = rz.box("a"), rz.box("b")
    null_x = null_end.center().x
    dev.stack_at(cell, null_x, RZ_Y, "met1", "met4")
    dev.wire(cell, "met4", [(null_x, RZ_Y), (null_x, bridge_y)], 0.6)
    dev.wire(cell, "met4", [(min(tabs + [null_x]), bridge_y), (max(tabs + [null_x]), bridge_y)], 0.6)
    channel.drop(GAP_STAGE1, [stage1_end], "stage1")

    # OUT leaves the plate through the last unit's strip, straight down to its track
    strip = caps[-1].box("bottom")
    dev.wire(cell, "met4", [(strip.center().x, strip.top - 0.3), (strip.center().x, channel.y("OUT"))], strip.width())
    dev.stack_at(cell, strip.center().x, channel.y("OUT"), "met3", "met4")
    channel.spans["OUT"].append(strip.center().x)


def draw(layout):
    cell = layout.create_cell(NAME)
    channel = Channel(cell)

    draw_pair(cell, layout, channel)
    draw_degeneration(cell, layout, channel)
    draw_compensation(cell, layout, channel)

    load_right = draw_load(cell, layout, channel)
    switches_right = draw_switches(cell, layout, channel, load_right + 1.0)
    bias_right = draw_bias(cell, layout, channel, switches_right + 1.4)
    dev.rect(cell, "met1", dev.box(LOAD_X, RAIL[0], switches_right - 1.0, RAIL[1]))

    channel.finish()

    # ports
    dev.label(cell, "met1", LOAD_X + 0.3, sum(RAIL) / 2, "VSSA")
    dev.label(cell, "met1", bias_right - 0.3, sum(RAIL) / 2, "VDDA")
    for net in ("ENA", "IB_DRV", "INP", "INN", "OUT"):
        dev.label(cell, "met3", min(channel.spans[net]), channel.y(net), net)
    return cell
