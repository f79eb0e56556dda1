"""armos_integ: folded-cascode integrator with its bias, the reset switch and the Cint array."""

from collections import defaultdict

import klayout.db as db

import devices as dev

NAME = "armos_integ"

NFET, NLVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PLVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"

PORTS = ["VDDA", "VSSA", "ENA", "IB_INT", "VCM", "SUM", "OUT", "INT_RST"]
SUPPLIES = {"VDDA": 1.0, "VSSA": 1.0}

# Wiring: each pin drops on met2 to its net's met3 track in the channel beside its row, and nets that
# more than one channel needs run up met2 spines left of the rows.
PITCH = 0.85
TRACK = 0.5
DROP = 0.2
COLUMN = 0.55
EDGE = 0.25
SLOT_GAP = 0.8
SPINE_PITCH = 0.9
SPINE = 0.4
ROW_GAP = 1.0
STRIP_GAP = 0.4

UNIT_CAP = 30
COMP_CAP = 8
RZ_LENGTH = 93
RZ_PITCH = 2.5
MIM_LANDING = -2.0
MIM_GAP = 3.5


def via1(cell, x, bar):
    """A via from a met1 bar to met2 at x. On a flat bar the met1 pad stays within its height, so that it leaves
    no notch."""
    y = bar.center().y
    if bar.width() > bar.height() >= 0.265:
        dev.rect(cell, "via", dev.box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
        dev.rect(cell, "met1", dev.box(x - 0.16, bar.bottom, x + 0.16, bar.top))
        dev.rect(cell, "met2", dev.box(x - 0.16, y - 0.16, x + 0.16, y + 0.16))
        return y
    if bar.height() > bar.width():
        y = bar.bottom + 0.3
    dev.stack_at(cell, x, y, "met1", "met2")
    return y


class Channel:
    """Met3 tracks beside one row. side is -1 for a channel below its pins and +1 for one above."""

    def __init__(self, cell, side):
        self.cell, self.side = cell, side
        self.drops = []
        self.order = []
        self.edge = None
        self.track_y = {}

    def drop(self, x, pins, net):
        """pins: (layer, box) on met1 or met2, all on one net, joined at x."""
        self.drops.append((dev.snap(x), pins, net))
        if net not in self.order:
            self.order.append(net)

    @property
    def nets(self):
        return set(self.order)

    def finish(self, edge, spines):
        """Tracks start PITCH away from edge, the outermost pin of the row."""
        self.order.sort(key=lambda net: (net not in SUPPLIES, net))
        for index, net in enumerate(self.order):
            self.track_y[net] = dev.snap(edge + self.side * (0.7 + index * PITCH))
        spans = defaultdict(list)
        verticals = []
        for x, pins, net in self.drops:
            y_track = self.track_y[net]
            ys = []
            for layer, area in pins:
                ys.append(via1(self.cell, x, area) if layer == "met1" else area.center().y)
            dev.stack_at(self.cell, x, y_track, "met2", "met3")
            low, high = min(ys + [y_track]), max(ys + [y_track])
            dev.wire(self.cell, "met2", [(x, low), (x, high)], DROP)
            spans[net].append(x)
            verticals.append((net, x, low, high))
        for net, xs in spans.items():
            if net in spines:
                xs.append(spines[net])
                dev.stack_at(self.cell, spines[net], self.track_y[net], "met2", "met3")
            dev.wire(self.cell, "met3", [(min(xs), self.track_y[net]), (max(xs), self.track_y[net])], TRACK)
        problems = []
        for index, (net, x, low, high) in enumerate(verticals):
            for other, x2, low2, high2 in verticals[index + 1:]:
                if net != other and abs(x - x2) < 0.5 and low < high2 + 0.5 and low2 < high + 0.5:
                    problems.append(f"{net} at x={x:.2f} and {other} at x={x2:.2f}")
        if problems:
            raise ValueError("channel: " + "; ".join(problems))


class Row:
    """A row of devices in slots from left to right, optionally with a second row mirrored above a shared tap strip.
    The lower row's pins drop into a channel below it, the upper row's into one above it."""

    def __init__(self, layout, name, left, supply=None, pmos=False):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.left, self.supply, self.pmos = left, supply, pmos
        self.lower = Channel(self.cell, -1)
        self.upper = Channel(self.cell, +1)
        self.plans = {"lower": [], "upper": []}
        self.placed = {}
        self.strip = None
        self.straps = []

    def add(self, half, name, model, w, l, nets, nf=1):
        """nets: drain, gate, source."""
        device = dev.mosfet(self.layout, model, w, l, nf, body=None, well=False)
        self.plans[half].append((name, device, nets))

    def gap(self, half, width):
        self.plans[half].append((None, width, None))

    @staticmethod
    def _finger(device):
        return device.pins["s"][1].bottom - dev.BUS_GAP

    def build(self):
        lower = [device for name, device, nets in self.plans["lower"] if name]
        upper = [device for name, device, nets in self.plans["upper"] if name]
        low_top = max(self._finger(device) for device in lower) + dev.BUS_GAP + 0.3
        strip_bottom = low_top + STRIP_GAP
        strip_top = strip_bottom + dev.TAP_WIDTH
        self.upper_y = strip_top + STRIP_GAP + 0.3 + dev.BUS_GAP + max((self._finger(d) for d in upper), default=0)
        right = self.left
        for half in ("lower", "upper"):
            x = self.left
            for name, device, nets in self.plans[half]:
                if name is None:
                    x += device
                    continue
                x = self._slot(half, x, name, device, nets) + SLOT_GAP
            right = max(right, x - SLOT_GAP)
        self.right = right
        strip = dev.box(self.left, strip_bottom, right, strip_top)
        self.strip = dev.tap(self.cell, strip, "n" if self.pmos else "p")
        for placed, half in self.straps:
            bus = placed.box("s")
            x = bus.center().x
            if half == "lower":
                dev.rect(self.cell, "met1", dev.box(x - 0.15, bus.top - 0.1, x + 0.15, self.strip.center().y))
            else:
                dev.rect(self.cell, "met1", dev.box(x - 0.15, self.strip.center().y, x + 0.15, bus.bottom + 0.1))
        if self.pmos:
            top = strip_top if not upper else self.upper_y
            dev.rect(self.cell, "nwell", dev.box(self.left - 0.4, -dev.WELL, right + 0.4, top + dev.WELL))

    def _slot(self, half, x, name, device, nets):
        drain, gate, source = nets
        strap = source == self.supply
        groups = []
        for pin, net in (("d", drain), ("g", gate), ("s", source)):
            if pin == "s" and strap:
                continue
            for group in groups:
                if group[0] == net:
                    group[1].append(pin)
                    break
            else:
                groups.append((net, [pin]))
        length = device.pins["s"][1].width()
        width = max(length + 0.2, 2 * EDGE + (len(groups) - 1) * COLUMN)
        origin = x + (width - length) / 2
        if half == "lower":
            placed = dev.place(self.cell, device, origin, 0.0)
        else:
            placed = dev.place(self.cell, device, origin, self.upper_y, mirror=True)
        self.placed[name] = placed
        for pin in ("d", "g", "s"):
            area = placed.box(pin)
            dev.rect(self.cell, "met1", dev.box(x, area.bottom, x + width, area.top))
        channel = self.lower if half == "lower" else self.upper
        if len(groups) == 1:
            columns = [x + width / 2]
        else:
            step = (width - 2 * EDGE) / (len(groups) - 1)
            columns = [x + EDGE + index * step for index in range(len(groups))]
        for column, (net, pins) in zip(columns, groups):
            boxes = [("met1", dev.box(x, placed.box(pin).bottom, x + width, placed.box(pin).top)) for pin in pins]
            channel.drop(column, boxes, net)
        if strap:
            self.straps.append((placed, half))
        return x + width

    def edges(self):
        """Outermost pin edges below and above, where the channels begin."""
        lower = [p for n, p in self.placed.items() if p.trans.is_mirror() is False]
        upper = [p for n, p in self.placed.items() if p.trans.is_mirror()]
        low = min((p.box("g").bottom for p in lower), default=0.0)
        high = max((p.box("g").top for p in upper), default=0.0)
        return low, high

    def nets(self):
        return self.lower.nets | self.upper.nets

    def finish(self, spines):
        low, high = self.edges()
        self.lower.finish(low, spines)
        if self.upper.drops:
            self.upper.finish(high, spines)


def mim_unit(row, x, w, top_net, bottom_net):
    """A MIM unit at x with both plates brought down on met4 below it. The landings keep 1.6 um from the met3
    plate, which every unrelated met3 must clear by 1.2 um (1.34 um from the capm)."""
    cell = row.cell
    unit = dev.place(cell, dev.cap_mim(row.layout, w, w), x, 0.0)
    for column, net, lane in ((x + 1.0, top_net, (x + 0.7, x + 1.3)), (x + w + 1.4, bottom_net, (x + w + 1.16, x + w + 1.64))):
        dev.rect(cell, "met4", dev.box(lane[0], MIM_LANDING - 0.2, lane[1], 1.0))
        pads = dev.stack_at(cell, column, MIM_LANDING, "met2", "met4")
        row.lower.drop(column, [("met2", pads["met2"])], net)
    return unit


def own_tap_mosfet(row, x, model, w, l, nets, body):
    """A MOSFET with its own body tap on the left, for the reset switch beside the Cint array."""
    cell = row.cell
    device = dev.mosfet(row.layout, model, w, l, 1, body="left")
    placed = dev.place(cell, device, x, 0.0)
    tap = placed.box("b")
    row.lower.drop(tap.center().x, [("met1", tap)], body)
    start = tap.center().x + 0.7
    right = start + 2 * COLUMN + EDGE
    for index, (pin, net) in enumerate(zip("dgs", nets)):
        area = placed.box(pin)
        bar = dev.box(placed.box("s").left, area.bottom, right, area.top)
        dev.rect(cell, "met1", bar)
        row.lower.drop(start + index * COLUMN, [("met1", bar)], net)
    return right


def draw(layout):
    top = layout.create_cell(NAME)
    spine_nets = ["VSSA", "VDDA"] + [net for net in PORTS if net not in SUPPLIES]
    left = 26.0

    # input pair quad, mirror and cascodes, tail and bias
    nrow = Row(layout, NAME + "_nmos", left, supply="VSSA")
    pair = {"A": ("fold_left", "SUM", "tail"), "B": ("fold_right", "VCM", "tail")}
    for half, order in (("lower", "BAAB"), ("upper", "ABBA")):
        for index, side in enumerate(order):
            device = "XM1" if side == "A" else "XM2"
            nrow.add(half, f"{device}_{half}{index}", NLVT, 5, 0.5, pair[side])
        nrow.gap(half, 1.0)
    cascodes = {"A": ("branch_left", "casc_n", "mirror_left"), "B": ("gate_n", "casc_n", "mirror_right")}
    for index, side in enumerate("ABBA"):
        nrow.add("lower", f"XM78_{index}", NLVT, 2, 0.5, cascodes[side])
    mirrors = {"A": ("mirror_left", "branch_left", "VSSA"), "B": ("mirror_right", "branch_left", "VSSA")}
    for index, side in enumerate("ABBA"):
        nrow.add("upper", f"XM910_{index}", NFET, 1, 0.5, mirrors[side])
    for half in ("lower", "upper"):
        nrow.gap(half, 1.0)
    nrow.add("lower", "XMT", NFET, 8, 2, ("tail", "IB_INT", "VSSA"), nf=4)
    nrow.add("lower", "XMB0", NFET, 2, 2, ("IB_INT", "IB_INT", "VSSA"))
    nrow.add("lower", "XMB1", NFET, 2, 2, ("bias_p", "IB_INT", "VSSA"))
    nrow.add("lower", "XMB3", NFET, 1, 2, ("casc_p", "IB_INT", "VSSA"))
    nrow.add("lower", "XMB7", NFET, 1, 2, ("class_p", "IB_INT", "VSSA"))
    nrow.add("lower", "XMD1", NFET, 0.42, 0.15, ("IB_INT", "disable", "VSSA"))
    nrow.add("lower", "XMEN", NFET, 0.42, 0.15, ("disable", "ENA", "VSSA"))
    nrow.add("lower", "XMRN", NFET, 0.42, 0.15, ("reset_bar", "INT_RST", "VSSA"))
    nrow.add("upper", "XMO2", NLVT, 8, 0.5, ("OUT", "gate_n", "VSSA"), nf=2)
    nrow.add("upper", "XMA2", NLVT, 1, 0.5, ("gate_p", "class_n", "gate_n"))
    nrow.add("upper", "XMS3", NLVT, 1, 0.5, ("class_n", "class_n", "stack_n"))
    nrow.add("upper", "XMS4", NLVT, 1, 0.5, ("stack_n", "stack_n", "VSSA"))
    nrow.add("upper", "XMB6", NLVT, 0.5, 2, ("casc_n", "casc_n", "VSSA"))
    for name, drain in (("XMD5", "casc_n"), ("XMD6", "class_n"), ("XMD7", "branch_left"), ("XMD8", "gate_p"),
                        ("XMD9", "gate_n")):
        nrow.add("upper", name, NFET, 0.42, 0.15, (drain, "disable", "VSSA"))
    nrow.build()

    # fold sources interdigitated under the pair, then the PMOS bias and output
    prow = Row(layout, NAME + "_pmos", left, supply="VDDA", pmos=True)
    folds = {"A": ("fold_left", "bias_p", "VDDA"), "B": ("fold_right", "bias_p", "VDDA")}
    for index, side in enumerate("ABBA"):
        prow.add("lower", f"XM34_{index}", PFET, 8, 2, folds[side])
    prow.gap("lower", 1.0)
    prow.add("lower", "XM5", PFET, 4, 0.5, ("branch_left", "casc_p", "fold_left"))
    prow.add("lower", "XM6", PFET, 4, 0.5, ("gate_p", "casc_p", "fold_right"))
    prow.add("lower", "XMB2", PFET, 4, 2, ("bias_p", "bias_p", "VDDA"))
    prow.add("lower", "XMB5", PFET, 2, 2, ("casc_n", "bias_p", "VDDA"))
    prow.add("lower", "XMB8", PFET, 2, 2, ("class_n", "bias_p", "VDDA"))
    prow.add("lower", "XMB4", PFET, 1, 2, ("casc_p", "casc_p", "VDDA"))
    prow.add("lower", "XMS1", PLVT, 0.5, 0.5, ("stack_p", "stack_p", "VDDA"))
    prow.add("lower", "XMS2", PLVT, 2, 0.5, ("class_p", "class_p", "stack_p"))
    prow.add("lower", "XMA1", PLVT, 2, 0.5, ("gate_n", "class_p", "gate_p"))
    prow.add("lower", "XMO1", PLVT, 3, 0.5, ("OUT", "gate_p", "VDDA"))
    prow.add("lower", "XMEP", PFET, 0.84, 0.5, ("disable", "ENA", "VDDA"))
    prow.add("lower", "XMRP", PFET, 0.84, 0.5, ("reset_bar", "INT_RST", "VDDA"))
    for name, drain in (("XMD2", "bias_p"), ("XMD3", "casc_p"), ("XMD4", "class_p")):
        prow.add("lower", name, PFET, 0.42, 0.5, (drain, "ENA", "VDDA"))
    prow.build()

    # nulling resistors, one above the other and offset so that their drops stay apart
    rrow_cell = layout.create_cell(NAME + "_res")
    rrow = type("ResRow", (), {})()
    rrow.cell, rrow.layout = rrow_cell, layout
    rrow.lower = Channel(rrow_cell, -1)
    resistor = dev.res_high_po(layout, RZ_LENGTH)
    right_end = left + RZ_LENGTH + 6.0
    resistors = {}
    for name, y, shift, far in (("XRZ2", 0.0, 3.0, "zero_n"), ("XRZ1", RZ_PITCH, 0.0, "zero_p")):
        placed = dev.place(rrow_cell, resistor, right_end - 3.0 + shift, y, rotation=90)
        resistors[name] = placed
        for pin, net in (("a", "OUT"), ("b", far)):
            area = placed.box(pin)
            rrow.lower.drop(area.center().x, [("met1", area)], net)
    body = resistors["XRZ1"].bbox + resistors["XRZ2"].bbox
    rrow.strip = dev.tap(rrow_cell, dev.box(body.left, body.top + 1.2, body.right, body.top + 1.2 + dev.TAP_WIDTH), "p")

    # reset switch beside the Cint array, then three of its units
    m1 = type("MimRow", (), {})()
    m1.cell, m1.layout = layout.create_cell(NAME + "_cint"), layout
    m1.lower = Channel(m1.cell, -1)
    x = own_tap_mosfet(m1, left + 0.9, PFET, 4, 0.5, ("OUT", "reset_bar", "SUM"), "VDDA") + 2.5
    x = own_tap_mosfet(m1, x, NLVT, 8, 0.5, ("OUT", "INT_RST", "SUM"), "VSSA") + 2.0
    columns = [x + index * (UNIT_CAP + MIM_GAP) for index in range(3)]
    for column in columns:
        mim_unit(m1, column, UNIT_CAP, "SUM", "OUT")

    # the other two units above, and the compensation capacitors over the third
    m2 = type("MimRow", (), {})()
    m2.cell, m2.layout = layout.create_cell(NAME + "_comp"), layout
    m2.lower = Channel(m2.cell, -1)
    for column in columns[:2]:
        mim_unit(m2, column, UNIT_CAP, "SUM", "OUT")
    x = columns[2] + 2.0
    for top_net, bottom_net in (("zero_p", "gate_p"), ("zero_n", "gate_n")):
        mim_unit(m2, x, COMP_CAP, top_net, bottom_net)
        x += COMP_CAP + 6.0

    # spines for nets that span channels
    channels = [rrow.lower, prow.lower, nrow.lower, nrow.upper, m1.lower, m2.lower]
    uses = defaultdict(int)
    for channel in channels:
        for net in channel.nets:
            uses[net] += 1
    spine_nets += sorted(net for net, count in uses.items() if count > 1 and net not in spine_nets)
    spines, x = {}, 1.0
    for net in spine_nets:
        width = SUPPLIES.get(net, SPINE)
        spines[net] = dev.snap(x + width / 2)
        x += width + SPINE_PITCH - SPINE
    if x > left - 1.0:
        raise ValueError(f"spines need {x:.1f} um, left of the rows is {left}")

    rrow.lower.finish(min(p.bbox.bottom for p in resistors.values()), spines)
    prow.finish(spines)
    nrow.finish(spines)
    m1.lower.finish(MIM_LANDING - 0.3, spines)
    m2.lower.finish(MIM_LANDING - 0.3, spines)

    # rows stacked upwards
    y = 0.0
    offsets = {}
    for name, cell in (("res", rrow_cell), ("pmos", prow.cell), ("nmos", nrow.cell), ("cint", m1.cell), ("comp", m2.cell)):
        area = cell.dbbox()
        offset = dev.snap(y - area.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, offset)))
        offsets[name] = offset
        y = offset + area.top + (MIM_GAP if name == "cint" else ROW_GAP)

    # spines and the tap strips on them
    reach = defaultdict(list)
    for name, channel in (("res", rrow.lower), ("pmos", prow.lower), ("nmos", nrow.lower), ("nmos", nrow.upper),
                          ("cint", m1.lower), ("comp", m2.lower)):
        for net, y_track in channel.track_y.items():
            if net in spines:
                reach[net].append(offsets[name] + y_track)
    for name, strip, net in (("res", rrow.strip, "VSSA"), ("pmos", prow.strip, "VDDA"), ("nmos", nrow.strip, "VSSA")):
        y_strip = offsets[name] + strip.center().y
        dev.rect(top, "met1", dev.box(spines[net], y_strip - strip.height() / 2, strip.left, y_strip + strip.height() / 2))
        dev.stack_at(top, spines[net], y_strip, "met1", "met2")
        reach[net].append(y_strip)
    bottom = min(min(ys) for ys in reach.values()) - 1.0
    for net in spine_nets:
        width = SUPPLIES.get(net, SPINE)
        ys = reach[net]
        low = bottom if net in PORTS else min(ys)
        dev.rect(top, "met2", dev.box(spines[net] - width / 2, low - 0.2, spines[net] + width / 2, max(ys) + 0.2))
        if net in PORTS:
            dev.label(top, "met2", spines[net], low + 0.3, net)
    return top
