"""armos_chsel: the three channel cascodes with their gate switches, pull-downs, Kelvin sense switches and select inverters."""

from collections import defaultdict

import devices as dev

NAME = "armos_chsel"

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# The NMOS row is mirrored so that its pins face up into the channel, and the PMOS pairs above face down.
# The select logic of the external channel sits at the left end, the open channel's next to it and the
# sensor's right of the cascodes. The cascodes keep the same order, so the open cascode is the middle one.
NMOS_Y = 0.0
SLOT_0 = 2.1
PITCH = 0.85
SLOTS = {
    "REXT": 0, "SNS": 0, "open": 1, "SENSE": 2, "gate_ext": 3, "gate_sns": 3, "gate_open": 4, "GATE": 5,
    "ext_b": 6, "open_b": 6, "sns_b": 6, "SEL_EXT": 7, "SEL_OPEN": 7, "SEL_SNS": 7,
}
PMOS_Y = SLOT_0 + 7 * PITCH + 1.95
VDDA_Y = PMOS_Y + 3.3
VSSA_Y = NMOS_Y - 6.7
PAD_Y = VSSA_Y - 1.4

DROP = 0.2
PAD = 0.185
TRACK = 0.5

# Select logic of one channel, left to right on the NMOS row: inverter, pull-down, gate switch, sense switch.
# The inverter's PMOS sits over its NMOS and the gate switch's PMOS over the pull-down, so the drops of each
# column share a net. Drops sit at these offsets from a device's origin.
GATE_DROP, DRAIN_DROP, SIDE_DROP = 0.2, 0.88, 1.63
LOGIC_PITCH = (2.3, 2.3, 2.7, 2.7)
CHANNELS = {
    "ext": ("SEL_EXT", "ext_b", "gate_ext", "REXT"),
    "open": ("SEL_OPEN", "open_b", "gate_open", "open"),
    "sns": ("SEL_SNS", "sns_b", "gate_sns", "SNS"),
}

# Cascodes: nfet_01v8 W = 10 L = 1 as two 5 um fingers with SUM on the middle stripe, a body tap on the left
# of each and one more right of the last, so that all three see the same neighbours.
CASCODE_PITCH = 3.84
STRAP = 2.0


class Channel:
    """Met2 drops from pins to the met3 tracks between the rows, checked for clearance between nets."""

    def __init__(self, cell):
        self.cell = cell
        self.spans = defaultdict(list)
        self.verticals = []

    def y(self, net):
        return SLOT_0 + SLOTS[net] * PITCH

    def drop(self, x, pins, net):
        low, high = dev.drop_to_track(self.cell, x, pins, self.y(net), DROP)
        self.spans[net].append(x)
        self.verticals.append((net, x, low, high))

    def riser(self, x, low, net):
        """A met2 riser from a via made elsewhere at (x, low) up to the net's track."""
        dev.stack_at(self.cell, x, self.y(net), "met2", "met3")
        dev.wire(self.cell, "met2", [(x, low), (x, self.y(net))], DROP)
        self.spans[net].append(x)
        self.verticals.append((net, x, low, self.y(net)))

    def finish(self):
        for net, xs in self.spans.items():
            dev.wire(self.cell, "met3", [(min(xs), self.y(net)), (max(xs), self.y(net))], TRACK)
        problems = []
        for index, (net, x, low, high) in enumerate(self.verticals):
            for other, x2, low2, high2 in self.verticals[index + 1:]:
                if net != other and abs(x - x2) < 2 * PAD + 0.15 and low < high2 + 0.5 and low2 < high + 0.5:
                    problems.append(f"{net} at x={x:.2f} and {other} at x={x2:.2f}")
        tracks = defaultdict(list)
        for net, xs in self.spans.items():
            tracks[SLOTS[net]].append((min(xs), max(xs), net))
        for slot, spans in tracks.items():
            spans.sort()
            for (a1, a2, first), (b1, b2, second) in zip(spans, spans[1:]):
                if b1 < a2 + 1.0:
                    problems.append(f"tracks {first} and {second} overlap on slot {slot}")
        if problems:
            raise ValueError("channel: " + "; ".join(problems))


def extend(cell, area, x):
    """Carry a met1 bus sideways to x, for a drop beside the device."""
    dev.rect(cell, "met1", dev.box(min(area.left, x - 0.2), area.bottom, max(area.right, x + 0.2), area.top))


def tie(cell, tap_box, rail_y, bus=None):
    """A tap to its supply rail in met1, and to a source bus on the same supply."""
    x = tap_box.center().x
    y = tap_box.top - 0.15 if rail_y > tap_box.top else tap_box.bottom + 0.15
    dev.wire(cell, "met1", [(x, y), (x, rail_y)], 0.23)
    if bus is not None:
        y_bus = bus.center().y
        dev.wire(cell, "met1", [(x, tap_box.center().y), (x, y_bus), (bus.left + 0.15, y_bus)], 0.23)


def draw_logic(cell, layout, channel, x, nets):
    """One channel's select inverter, pull-down, gate switches and sense switch from x. Returns the next free x."""
    select, select_b, gate, pad = nets

    def nmos(x, w):
        return dev.place(cell, dev.mosfet(layout, NFET, w, 0.5), x, NMOS_Y, mirror=True)

    def pmos(x, w):
        return dev.place(cell, dev.mosfet(layout, PFET, w, 0.5, well=False), x, PMOS_Y)

    columns = [x]
    for step in LOGIC_PITCH:
        columns.append(columns[-1] + step)
    inverter_x, pulldown_x, switch_x, sense_x, end = columns

    # inverter
    inverter_n, inverter_p = nmos(inverter_x, 0.42), pmos(inverter_x, 0.84)
    for placed, rail_y in ((inverter_n, VSSA_Y), (inverter_p, VDDA_Y)):
        channel.drop(inverter_x + GATE_DROP, [placed.box("g")], select)
        channel.drop(inverter_x + DRAIN_DROP, [placed.box("d")], select_b)
        tie(cell, placed.box("b"), rail_y, placed.box("s"))

    # pull-down under the PMOS gate switch, whose source bus is carried right to GATE
    pulldown, switch_p = nmos(pulldown_x, 0.42), pmos(pulldown_x, 2)
    for placed in (pulldown, switch_p):
        channel.drop(pulldown_x + GATE_DROP, [placed.box("g")], select_b)
        channel.drop(pulldown_x + DRAIN_DROP, [placed.box("d")], gate)
    tie(cell, pulldown.box("b"), VSSA_Y, pulldown.box("s"))
    tie(cell, switch_p.box("b"), VDDA_Y)
    extend(cell, switch_p.box("s"), pulldown_x + SIDE_DROP)
    channel.drop(pulldown_x + SIDE_DROP, [switch_p.box("s")], "GATE")

    # NMOS gate switch and Kelvin sense switch, each with its source bus carried right to a drop
    for placed_x, near, far in ((switch_x, "GATE", gate), (sense_x, "SENSE", pad)):
        placed = nmos(placed_x, 1)
        channel.drop(placed_x + GATE_DROP, [placed.box("g")], select)
        channel.drop(placed_x + DRAIN_DROP, [placed.box("d")], near)
        extend(cell, placed.box("s"), placed_x + SIDE_DROP)
        channel.drop(placed_x + SIDE_DROP, [placed.box("s")], far)
        tie(cell, placed.box("b"), VSSA_Y)

    # one n-well over the PMOS pair
    dev.rect(cell, "nwell", dev.grow(inverter_p.active + switch_p.active, dev.WELL))
    return end


def draw_cascodes(cell, layout, channel, x0):
    """The three cascodes side by side, SUM joined over their drains, each pad on a wide strap down to the
    cell's lower edge with its Kelvin riser leaving from the strap's far end. Returns the right edge."""
    unit = dev.mosfet(layout, NFET, 10, 1, nf=2, body="left", bus=0.5, gate_gap=0.6)
    placed = {}
    for index, name in enumerate(("ext", "open", "sns")):
        placed[name] = dev.place(cell, unit, x0 + index * CASCODE_PITCH, NMOS_Y, mirror=True)
    active = placed["sns"].active
    tap_x = active.right + dev.TAP_GAP
    right_tap = dev.tap(cell, dev.box(tap_x, active.bottom, tap_x + dev.TAP_WIDTH, active.top), "p")
    tie(cell, right_tap, VSSA_Y)

    # SUM over the drain buses
    centres = []
    for name, cascode in placed.items():
        drain = cascode.box("d")
        centre = drain.center().x
        dev.stack_at(cell, centre, drain.center().y, "met1", "met3", nx=2)
        centres.append(centre)
        tie(cell, cascode.box("b"), VSSA_Y)
    sum_y = placed["ext"].box("d").center().y
    dev.wire(cell, "met3", [(min(centres), sum_y), (max(centres), sum_y)], 0.5)
    dev.label(cell, "met3", centres[1], sum_y, "SUM")

    for name, cascode in placed.items():
        gate, pad = CHANNELS[name][2:]
        left = cascode.box("g").left
        channel.drop(left + 0.6, [cascode.box("g")], gate)
        kelvin_x = cascode.box("b").center().x
        source = cascode.box("s")
        if name == "open":
            # the open node stays small: its riser leaves from the source bus
            dev.via_on_bus(cell, left + 0.3, source)
            dev.wire(cell, "met2", [(left + 0.3, source.center().y), (kelvin_x, source.center().y)], DROP)
            channel.riser(kelvin_x, source.center().y, pad)
            continue
        centre = source.center().x
        dev.stack(cell, dev.box(source.left + 0.3, source.bottom, source.right - 0.3, source.top), "met1", "met3")
        dev.rect(cell, "met3", dev.box(centre - STRAP / 2, PAD_Y - 0.5, centre + STRAP / 2, source.top))
        dev.rect(cell, "met3", dev.box(kelvin_x - 0.3, PAD_Y - 0.5, centre, PAD_Y + 0.5))
        dev.stack_at(cell, kelvin_x, PAD_Y, "met2", "met3")
        channel.riser(kelvin_x, PAD_Y, pad)
        dev.label(cell, "met3", centre, PAD_Y, pad)
    return right_tap.right


def draw(layout):
    cell = layout.create_cell(NAME)
    channel = Channel(cell)

    x = draw_logic(cell, layout, channel, 1.0, CHANNELS["ext"])
    x = draw_logic(cell, layout, channel, x, CHANNELS["open"])
    x = draw_cascodes(cell, layout, channel, x + 0.5)
    right = draw_logic(cell, layout, channel, x + 1.5, CHANNELS["sns"]) - 0.5
    channel.finish()

    # supply rails
    dev.wire(cell, "met1", [(0.0, VSSA_Y), (right, VSSA_Y)], 0.6)
    dev.wire(cell, "met1", [(0.0, VDDA_Y), (right, VDDA_Y)], 0.6)
    dev.label(cell, "met1", 0.5, VSSA_Y, "VSSA")
    dev.label(cell, "met1", 0.5, VDDA_Y, "VDDA")

    # ports on the tracks
    for net in ("GATE", "SENSE", "SEL_EXT", "SEL_OPEN", "SEL_SNS"):
        xs = channel.spans[net]
        dev.label(cell, "met3", (min(xs) + max(xs)) / 2, channel.y(net), net)
    return cell
