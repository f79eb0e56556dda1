"""armos_fbsw: the reference steering pair, its gate drivers and the clocked dump regulator."""

from collections import defaultdict

import devices as dev

NAME = "armos_fbsw"

NFET, NLVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PLVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"

# Rows and the channel between them. NMOS are mirrored so that their pins face up into the channel.
NMOS_Y = 0.0
SLOT_0 = 2.3
PITCH = 0.85
PMOS_Y = SLOT_0 + 10 * PITCH + 1.95
VSSA_Y = -10.7
VDDA_Y = PMOS_Y + 7.1
WALL_X = 17.6
HOLD_CAP = (12, 12)

# Channel tracks on met3. Tracks on the same slot share it left and right of the ground wall.
# The hold node ROUT runs right of the wall between two ground tracks, and the
# switching gates QB, GSHUNT and GDUMP stay left of it. GSUM and GDUMP have no
# switching neighbour, because the charge per transition follows their slow rising edges.
SLOTS = {
    "TAILS": 0, "TAILR": 1, "GSHUNT": 2, "VCM": 2, "QB": 3, "VSSA_LOW": 3, "Q": 4, "ROUT": 4,
    "SUM": 5, "VSSA_HIGH": 5, "GSUM": 6, "RBAL": 6, "SHDRN": 7, "DUMP": 8, "RDIODE": 9, "GDUMP": 10, "RMID": 10,
}

DROP = 0.2       # met2 drop width
PAD = 0.185      # half the widest met2 pad on a drop
TRACK = 0.5      # as wide as a via2 landing, so that pads leave no notches


def net_of(track):
    return "VSSA" if track.startswith("VSSA") else track


class Channel:
    """Vertical met2 drops from device pins to met3 tracks, with a check that drops of different nets keep apart."""

    def __init__(self, cell):
        self.cell = cell
        self.spans = defaultdict(list)
        self.verticals = []

    def y(self, track):
        return SLOT_0 + SLOTS[track] * PITCH

    def drop(self, x, pins, track):
        """Via each met1 pin box at x down or up to the track."""
        low, high = dev.drop_to_track(self.cell, x, pins, self.y(track), DROP)
        self.spans[track].append(x)
        self.verticals.append((net_of(track), x, low, high))

    def vertical(self, net, x, low, high):
        self.verticals.append((net, x, low, high))

    def finish(self, extents=()):
        for track, x1, x2 in extents:
            self.spans[track] += [x1, x2]
        for track, xs in self.spans.items():
            y = self.y(track)
            dev.wire(self.cell, "met3", [(min(xs), y), (max(xs), y)], TRACK)
        self.check()

    def check(self):
        problems = []
        for index, (net, x, low, high) in enumerate(self.verticals):
            for other, x2, low2, high2 in self.verticals[index + 1:]:
                if net != other and abs(x - x2) < 2 * PAD + 0.15 and low < high2 + 0.5 and low2 < high + 0.5:
                    problems.append(f"{net} at x={x:.2f} and {other} at x={x2:.2f}")
        placed = defaultdict(list)
        for track, xs in self.spans.items():
            placed[SLOTS[track]].append((min(xs), max(xs), track))
        for slot, spans in placed.items():
            spans.sort()
            for (a1, a2, first), (b1, b2, second) in zip(spans, spans[1:]):
                if b1 < a2 + 1.0:
                    problems.append(f"tracks {first} and {second} overlap on slot {slot}")
        if problems:
            raise ValueError("channel: " + "; ".join(problems))


def extend(cell, placed, pin, x):
    """Carry a met1 bus sideways to x, for a drop beside a narrow device."""
    area = placed.box(pin)
    half = area.height() / 2
    y = area.center().y
    dev.rect(cell, "met1", dev.box(min(area.left, x - 0.2), y - half, max(area.right, x + 0.2), y + half))


def tie(cell, tap_box, rail_y, bus=None):
    """A tap to its supply rail in met1, and to a source bus at the same potential."""
    x = tap_box.center().x
    y = tap_box.top - 0.15 if rail_y > tap_box.top else tap_box.bottom + 0.15
    dev.wire(cell, "met1", [(x, y), (x, rail_y)], 0.23)
    if bus is not None:
        y_bus = bus.center().y
        dev.wire(cell, "met1", [(x, tap_box.center().y), (x, y_bus), (bus.left + 0.15, y_bus)], 0.23)


def draw(layout):
    cell = layout.create_cell(NAME)
    channel = Channel(cell)

    def nmos(x, model, w, l, **options):
        return dev.place(cell, dev.mosfet(layout, model, w, l, **options), x, NMOS_Y, mirror=True)

    def pmos(x, model, w, l, **options):
        return dev.place(cell, dev.mosfet(layout, model, w, l, well=False, **options), x, PMOS_Y)

    vssa_ties, vdda_ties = [], []

    # gate drivers: NMOS pull-down under its PMOS pull-up, pins aligned on the same drops
    # The input drops sit well left of the output drops, and the gate bars away from
    # the drain buses, to keep the driver's input-output coupling small.
    drivers = {}
    for index, (name, gate, out) in enumerate((("SUM", "Q", "GSUM"), ("SH", "QB", "GSHUNT"), ("DMP", "QB", "GDUMP"))):
        x = 1.2 + 3.2 * index
        down = nmos(x, NFET, 1, 0.15, gate_gap=0.6)
        up = pmos(x - 0.3, PFET, 0.42, 1, gate_gap=0.6)
        drivers[name] = (down, up)
        for placed in (down, up):
            extend(cell, placed, "g", x - 0.7)
            channel.drop(x - 0.7, [placed.box("g")], gate)
            channel.drop(x + 0.6, [placed.box("d")], out)
        vssa_ties.append((down.box("b"), down.box("s")))
        vdda_ties.append((up.box("b"), up.box("s")))
    driver_well = drivers["SUM"][1].active + drivers["DMP"][1].active

    # steering pair: common-centroid quad in its own n-well on IREF, tap between the two rows
    unit = dev.mosfet(layout, PLVT, 1.5, 0.35, body=None, well=False, gate_gap=0.6)
    columns = (10.8, 12.73)
    outer_y = PMOS_Y + 4.96
    quad = {}
    for column, x in enumerate(columns):
        quad["main", column] = dev.place(cell, unit, x, PMOS_Y)
        quad["outer", column] = dev.place(cell, unit, x, outer_y, mirror=True)
    nets = {0: ("SUM", "GSUM"), 1: ("DUMP", "GDUMP")}
    for column, x in enumerate(columns):
        drain, gate = nets[column]
        channel.drop(x + 0.1, [quad["main", column].box("g")], gate)
        channel.drop(x + 0.75, [quad["main", column].box("d")], drain)
        drain, gate = nets[1 - column]
        side = -1 if column == 0 else 1
        edge = x if column == 0 else x + 0.93
        for pin, track, offset in (("d", drain, 0.5), ("g", gate, 1.4)):
            riser = edge + side * offset
            extend(cell, quad["outer", column], pin, riser)
            channel.drop(riser, [quad["outer", column].box(pin)], track)
    source_top = quad["main", 0].box("s")
    middle = dev.box(columns[0], source_top.bottom, columns[1] + 0.93, quad["outer", 0].box("s").top)
    dev.rect(cell, "met1", middle)
    dev.tap(cell, dev.box(columns[0], source_top.top + 0.255, columns[1] + 0.93, source_top.top + 0.545), "n")
    dev.rect(cell, "nwell", dev.box(columns[0] - 0.18, PMOS_Y - 0.18, columns[1] + 0.93 + 0.18, outer_y + 0.18))
    dev.label(cell, "met1", middle.center().x, middle.center().y, "IREF")

    # tail switch: gate on QB, source carried right for its own drop
    tail_switch = nmos(10.4, NFET, 0.42, 0.15)
    channel.drop(10.5, [tail_switch.box("g")], "QB")
    channel.drop(11.05, [tail_switch.box("d")], "TAILR")
    extend(cell, tail_switch, "s", 11.75)
    channel.drop(11.75, [tail_switch.box("s")], "TAILS")
    vssa_ties.append((tail_switch.box("b"), None))

    # shunt enable in its own n-well on DUMP, reached through its tap
    enable = dev.place(cell, dev.mosfet(layout, PLVT, 2, 0.35), 16.3, PMOS_Y)
    tie(cell, enable.box("b"), enable.box("s").center().y, enable.box("s"))
    channel.drop(16.3 - 0.485, [enable.box("b")], "DUMP")
    channel.drop(16.4, [enable.box("g")], "GSHUNT")
    channel.drop(16.95, [enable.box("d")], "SHDRN")

    # kick cancel under the shunt enable: source and drain on GSHUNT, gate carried right past the wall to ROUT
    cancel = nmos(16.25, NFET, 2.5, 0.5, gate_gap=0.6)
    channel.drop(16.4, [cancel.box("s"), cancel.box("d")], "GSHUNT")
    extend(cell, cancel, "g", WALL_X + 0.6)
    channel.drop(WALL_X + 0.6, [cancel.box("g")], "ROUT")
    vssa_ties.append((cancel.box("b"), None))

    # shunt
    shunt = nmos(19.0, NFET, 2, 0.5, gate_gap=0.6)
    channel.drop(19.1, [shunt.box("g")], "ROUT")
    channel.drop(19.65, [shunt.box("d")], "SHDRN")
    vssa_ties.append((shunt.box("b"), shunt.box("s")))

    # tail, two units on VCM
    tails = []
    for x in (21.2, 32.7):
        tail = nmos(x, NLVT, 0.42, 10)
        channel.drop(x + 1.0, [tail.box("g")], "VCM")
        channel.drop(x + 2.0, [tail.box("d")], "TAILS")
        vssa_ties.append((tail.box("b"), tail.box("s")))
        tails.append(tail)

    # input pair: common-centroid quad, shared source bus between the rows
    pair_columns = (44.5, 50.48)
    pair = dev.mosfet(layout, NLVT, 4, 4, body="left"), dev.mosfet(layout, NLVT, 4, 4, body="right")
    main = [dev.place(cell, pair[column], x, NMOS_Y, mirror=True) for column, x in enumerate(pair_columns)]
    outer = [dev.place(cell, pair[column], x, NMOS_Y - 8.86) for column, x in enumerate(pair_columns)]
    # column 0 holds INN above INP, column 1 INP above INN
    plans = (
        [(main[0], "d", "ROUT", 0.3), (main[0], "g", "VCM", 1.1), (outer[0], "d", "RBAL", 2.1), (outer[0], "g", "DUMP", 2.9),
         (main[0], "s", "TAILR", 3.9)],
        [(main[1], "d", "RBAL", 0.3), (main[1], "g", "DUMP", 1.1), (outer[1], "d", "ROUT", 2.1), (outer[1], "g", "VCM", 2.9)],
    )
    for column, plan in enumerate(plans):
        for placed, pin, track, offset in plan:
            channel.drop(pair_columns[column] + offset, [placed.box(pin)], track)
    sources = main[0].box("s"), main[1].box("s")
    dev.rect(cell, "met1", dev.box(sources[0].right - 0.2, sources[0].bottom, sources[1].left + 0.2, sources[0].top))
    for column in range(2):
        vssa_ties.append((main[column].box("b"), None))
        vssa_ties.append((outer[column].box("b"), None))

    # clamp: PMOS in the VDDA well with its source on VSSA
    clamp = pmos(20.7, PFET, 0.42, 0.5)
    channel.drop(20.8, [clamp.box("g")], "VCM")
    channel.drop(21.35, [clamp.box("d")], "ROUT")
    extend(cell, clamp, "s", 22.2)
    channel.drop(22.2, [clamp.box("s")], "VSSA_HIGH")
    vdda_ties.append((clamp.box("b"), None))

    # load mirror
    diode = pmos(23.6, PLVT, 2, 2)
    channel.drop(23.9, [diode.box("d"), diode.box("g")], "RDIODE")
    vdda_ties.append((diode.box("b"), diode.box("s")))
    mirror_out = pmos(27.1, PLVT, 2, 2)
    channel.drop(27.4, [mirror_out.box("d")], "RMID")
    channel.drop(28.3, [mirror_out.box("g")], "RDIODE")
    vdda_ties.append((mirror_out.box("b"), mirror_out.box("s")))
    load_well = clamp.active + mirror_out.active

    # balance diode and cascode, each in its own n-well on its source
    balance = dev.place(cell, dev.mosfet(layout, PLVT, 4, 0.5), 32.1, PMOS_Y)
    tie(cell, balance.box("b"), balance.box("s").center().y, balance.box("s"))
    channel.drop(32.1 - 0.485, [balance.box("b")], "RDIODE")
    channel.drop(32.5, [balance.box("d"), balance.box("g")], "RBAL")
    cascode = dev.place(cell, dev.mosfet(layout, PLVT, 4, 0.5), 35.6, PMOS_Y)
    tie(cell, cascode.box("b"), cascode.box("s").center().y, cascode.box("s"))
    channel.drop(35.6 - 0.485, [cascode.box("b")], "RMID")
    channel.drop(35.7, [cascode.box("g")], "RBAL")
    channel.drop(36.45, [cascode.box("d")], "ROUT")

    # n-wells of the VDDA PMOS groups
    for area in (driver_well, load_well):
        dev.rect(cell, "nwell", dev.grow(area, 0.18))

    # supply rails and ties
    right = 58.0
    dev.wire(cell, "met1", [(-1.0, VSSA_Y), (right, VSSA_Y)], 0.6)
    dev.wire(cell, "met1", [(-1.0, VDDA_Y), (38.0, VDDA_Y)], 0.6)
    dev.label(cell, "met1", 0.0, VSSA_Y, "VSSA")
    dev.label(cell, "met1", 0.0, VDDA_Y, "VDDA")
    for tap_box, bus in vssa_ties:
        tie(cell, tap_box, VSSA_Y, bus)
    for tap_box, bus in vdda_ties:
        tie(cell, tap_box, VDDA_Y, bus)

    # ground wall between the switching gates and the hold node
    wall_top = VDDA_Y + 1.0
    dev.stack_at(cell, WALL_X, VSSA_Y, "met1", "met2")
    dev.wire(cell, "met2", [(WALL_X, VSSA_Y), (WALL_X, wall_top)], 0.3)
    channel.vertical("VSSA", WALL_X, VSSA_Y, wall_top)
    for track in ("VSSA_LOW", "VSSA_HIGH"):
        dev.stack_at(cell, WALL_X, channel.y(track), "met2", "met3")
        channel.spans[track].append(WALL_X)

    # hold capacitor on ROUT, its bottom plate joined to the ground tracks
    hold_cap = dev.place(cell, dev.cap_mim(layout, *HOLD_CAP), 60.0, -0.5)
    rout_end = 57.0
    channel.spans["ROUT"].append(rout_end)
    dev.stack_at(cell, rout_end, channel.y("ROUT"), "met3", "met4")
    dev.wire(cell, "met4", [(rout_end, channel.y("ROUT")), (hold_cap.box("top").left + 0.5, channel.y("ROUT"))], 0.5)
    plate_edge = hold_cap.bbox.left + 0.5
    channel.finish([("VSSA_LOW", WALL_X, plate_edge), ("VSSA_HIGH", WALL_X, plate_edge), ("Q", 0.5, 2.5)])

    # zero resistor above the PMOS row, ROUT end on the right
    resistor = dev.place(cell, dev.res_high_po(layout, 80), 65.0, VDDA_Y + 2.0, rotation=90)
    rout_pad, rz_pad = resistor.box("a").center(), resistor.box("b").center()
    dev.stack_at(cell, rout_pad.x, rout_pad.y, "met1", "met4")
    dev.wire(cell, "met4", [(rout_pad.x, hold_cap.box("top").top - 0.5), (rout_pad.x, rout_pad.y)], 0.5)

    # pole and dump capacitors in a row on one ground plate
    caps_y, link_y = 24.0, 23.0
    caps = [dev.place(cell, dev.cap_mim(layout, 22, 22), x, caps_y) for x in (-17.5, 7.5, 32.5, 57.5)]
    dev.rect(cell, "met3", dev.box(caps[0].bbox.left, caps_y - 0.2, caps[-1].bbox.right, caps_y + 22.2))
    dev.stack_at(cell, rz_pad.x, rz_pad.y, "met1", "met4")
    dev.wire(cell, "met4", [(rz_pad.x, rz_pad.y), (rz_pad.x, caps_y + 0.5)], 0.5)
    dev.wire(cell, "met4", [(rz_pad.x, link_y), (18.5, link_y), (18.5, caps_y + 0.5)], 0.5)
    dump_x = 43.5
    dev.wire(cell, "met4", [(dump_x, caps_y + 0.5), (dump_x, link_y), (68.5, link_y), (68.5, caps_y + 0.5)], 0.5)
    dev.wire(cell, "met4", [(dump_x, link_y), (dump_x, channel.y("DUMP"))], 0.5)
    dev.stack_at(cell, dump_x, channel.y("DUMP"), "met3", "met4")

    # the ground wall carries on to the capacitor plate between the second and third units
    dev.wire(cell, "met2", [(WALL_X, wall_top), (WALL_X, link_y - 0.2), (31.0, link_y - 0.2), (31.0, caps_y + 0.4)], 0.3)
    dev.stack_at(cell, 31.0, caps_y + 0.4, "met2", "met3")

    # ports on the tracks
    for track in ("Q", "QB", "SUM", "VCM"):
        xs = channel.spans[track]
        dev.label(cell, "met3", (min(xs) + max(xs)) / 2, channel.y(track), track)
    return cell
