"""armos_channel: the seven drawn cells placed and wired as the analog macro."""

import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import devices as dev  # noqa: E402

NAME = "armos_channel"
BUILD = HERE.parent / "build" / "layout"

ORIENT = {"R0": db.DTrans(0, False), "MX": db.DTrans(0, True), "MY": db.DTrans(2, True), "R180": db.DTrans(2, False)}

# Floorplan
GAP = 6.0              # between neighbouring cells
GAP_INTEG = 16.0       # reference to integrator: the integrator's bias, enable and supply lines rise here
CHANNEL = 14.0         # between the rows: SUM, its shields, IREF and the reference input
LEFT, BOTTOM = 20.0, 20.0
RIGHT, TOP = 41.0, 30.0

# Supply rings: VSSA outer on met4, VDDA inner on met5, so that a strap of either crosses the other ring
RING = 5.0
RING_VSSA = 2.0        # outer edge of the VSSA ring from the macro edge
RING_VDDA = 9.0
TAP_SPACE = 1.5        # cell outline to its substrate tap ring
TAP_WIDTH = 0.6
RING_METAL = 2.0       # the tap ring's met1, which also carries the integrator's and reference's ground

SIGNAL = {"met4": 0.5, "met5": 2.01}     # met5 as wide as its via pads, which its minimum area sets
PAD_WIDTH = 3.0        # SNS and REXT carry the sensor current to the chip's pads

# Access points in each cell's own coordinates: a point on the labelled pin where the layers above it are clear.
# The nearest clear point to the one given is used, so a cell's redraw moves it only as far as it must.
ACCESS = {
    "armos_integ": {"SUM": (53.87, 50.0), "OUT": (107.25, 20.0), "IB_INT": (5.1, 19.6), "ENA": (4.2, 26.0),
                    "VCM": (6.0, 33.0), "INT_RST": (6.9, 40.0), "VDDA": (3.0, 54.0)},
    "armos_fbsw": {"SUM": (14.2, 6.55), "Q": (0.6, 5.7), "QB": (3.95, 4.85), "IREF": (11.0, 15.2),
                   "VCM": (37.05, 3.95), "VDDA": (1.9, 19.85), "VSSA": (50.0, -10.7)},
    "armos_chsel": {"SUM": (26.75, 0.58), "GATE": (19.25, 6.35), "SENSE": (14.0, 3.8), "SEL_EXT": (5.25, 8.05),
                    "SEL_OPEN": (12.25, 8.05), "SEL_SNS": (37.25, 8.05), "VDDA": (1.25, 13.3),
                    "VSSA": (42.25, -6.7)},
    "armos_vtoi": {"IPED": (24.62, 2.3), "IREF": (78.7, 12.5), "IB_INT": (49.25, 13.35), "ENA": (166.0, 4.85),
                   "VREF": (111.83, 8.25), "IB_VI": (154.48, 9.95), "VDDA": (148.7, 35.0),
                   "VSSA": (125.0, -8.0)},
    "armos_comp": {"INP": (0.0, 1.9), "INN": (2.3, 2.75), "CLK": (-13.85, 2.75), "ENA": (-12.55, 13.25),
                   "Q": (19.28, 1.9), "QB": (21.98, 2.75), "VDDA": (-12.0, 15.3), "VSSA": (-12.0, -5.0)},
    "armos_drive_amp": {"INP": (25.7, 14.2), "INN": (76.2, 13.35), "OUT": (140.7, 7.4), "IB_DRV": (107.3, 4.0),
                        "ENA": (104.0, 2.3), "VDDA": (140.7, -5.0), "VSSA": (5.7, -5.0)},
    "armos_bias": {"ENA": (4.1, 8.25), "IB_DRV": (30.7, 2.35), "IB_VI": (66.7, 3.15), "VCM": (40.0, 9.95),
                   "VCM_COMP": (52.0, 13.35), "VCM_DUMP": (64.0, 14.25), "VDDA": (20.0, 18.0), "VSSA": (2.0, -2.0)},
}

KEEP = {"met2": 0.2 + 0.14, "met3": 0.25 + 0.3, "met4": 0.25 + 0.3}
KEEP_VIA4 = 0.6 + 0.3


def outline(name):
    source = db.Layout()
    source.read(str(BUILD / f"{name}.gds"))
    return source.top_cell().dbbox()


class Macro:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(NAME)
        self.placed = {}
        self.metal = {}
        self.pins = []

    def place(self, name, orient, left=None, right=None, bottom=None, top=None):
        """Places a drawn cell by the edges of its drawn bounding box after orientation."""
        source = db.Layout()
        source.read(str(BUILD / f"{name}.gds"))
        cell = self.layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        turned = ORIENT[orient] * cell.dbbox()
        dx = left - turned.left if left is not None else right - turned.right
        dy = bottom - turned.bottom if bottom is not None else top - turned.top
        trans = db.DTrans(dev.snap(dx), dev.snap(dy)) * ORIENT[orient]
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.placed[name] = (cell, trans)
        self.metal[name] = self._regions(cell)
        return trans * cell.dbbox()

    def _regions(self, cell):
        regions = {}
        for metal in dev.METALS[1:5]:
            index = self.layout.find_layer(*dev.LAYERS[metal])
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            region.merge()
            regions[metal] = region
        return regions

    def box(self, name):
        cell, trans = self.placed[name]
        return trans * cell.dbbox()

    def pin(self, name, label):
        """The labelled pin's conductor and polygon, in the cell's coordinates."""
        cell = self.placed[name][0]
        for metal, (number, purpose) in dev.LABELS.items():
            index = self.layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text_string == label:
                    point = db.Point(shape.text_pos.x, shape.text_pos.y)
                    for polygon in self.metal[name][metal].each():
                        if polygon.inside(point):
                            return metal, polygon
        raise ValueError(f"{name}: no pin {label}")

    def _clear(self, name, metal, polygon, x, y, upper):
        to_dbu = lambda value: int(round(value / self.layout.dbu))  # noqa: E731
        margin = 0.1
        for dx in (-margin, margin):
            for dy in (-margin, margin):
                if not polygon.inside(db.Point(to_dbu(x + dx), to_dbu(y + dy))):
                    return False
        levels = dev.METALS[dev.METALS.index(metal) + 1:5]
        for level in levels:
            keep = KEEP_VIA4 if (level == "met4" and upper == "met5") else KEEP[level]
            area = db.Box(to_dbu(x - keep), to_dbu(y - keep), to_dbu(x + keep), to_dbu(y + keep))
            if not (self.metal[name][level] & db.Region(area)).is_empty():
                return False
        return True

    def access(self, name, label, upper):
        """The pin's nearest clear point to its listed one, with a via stack up to the given conductor.
        Returns the point in macro coordinates."""
        metal, polygon = self.pin(name, label)
        x0, y0 = ACCESS[name][label]
        best = None
        if self._clear(name, metal, polygon, x0, y0, upper):
            best = (x0, y0)
        else:
            step = 0.05
            bound = polygon.bbox().to_dtype(self.layout.dbu)
            for i in range(int(bound.width() / step) + 1):
                for j in range(int(bound.height() / step) + 1):
                    x, y = dev.snap(bound.left + i * step), dev.snap(bound.bottom + j * step)
                    distance = (x - x0) ** 2 + (y - y0) ** 2
                    if best is not None and distance >= (best[0] - x0) ** 2 + (best[1] - y0) ** 2:
                        continue
                    if self._clear(name, metal, polygon, x, y, upper):
                        best = (x, y)
        if best is None:
            raise ValueError(f"{name}.{label}: no clear access on {metal}")
        point = self.placed[name][1] * db.DPoint(*best)
        x, y = dev.snap(point.x), dev.snap(point.y)
        self.via(x, y, metal, upper)
        return x, y

    def via(self, x, y, lower, upper):
        """One cut a level, each pad only as large as its own cut needs, so that a column fits between the
        tracks of a cell. The lowest pad is wider along x, for via3's larger enclosure on one side."""
        levels = dev.METALS[dev.METALS.index(lower):dev.METALS.index(upper) + 1]
        for below, above in zip(levels, levels[1:]):
            size, _, under, over = dev.CUTS[dev.CUT_BETWEEN[below, above]]
            half = size / 2
            dev.rect(self.top, dev.CUT_BETWEEN[below, above], dev.box(x - half, y - half, x + half, y + half))
            wide = max(under, 0.09) if below == "met3" else under
            for metal, dx, dy in ((below, half + wide, half + under), (above, half + over, half + over)):
                pad = dev.box(x - dx, y - dy, x + dx, y + dy)
                dev.rect(self.top, metal, pad if metal == lower else dev._at_least(pad, metal))

    def wire(self, layer, points, width=None):
        dev.wire(self.top, layer, points, width or SIGNAL[layer])

    def label(self, layer, x, y, text):
        dev.label(self.top, layer, x, y, text)


def floorplan(macro):
    """Lower row: drive amplifier, selector, feedback switch and comparator. Upper row: V-to-I reference with
    the bias above it, and the integrator, whose SUM riser lines up with the feedback switch's SUM pin."""
    drive = macro.place("armos_drive_amp", "R0", left=LEFT, bottom=BOTTOM)
    row_top = drive.top
    chsel = macro.place("armos_chsel", "R0", left=drive.right + GAP, top=row_top)
    fbsw = macro.place("armos_fbsw", "R180", left=chsel.right + GAP, top=row_top)
    comp = macro.place("armos_comp", "MY", left=fbsw.right + GAP, top=row_top)

    upper = row_top + CHANNEL
    sum_x = (macro.placed["armos_fbsw"][1] * db.DPoint(*ACCESS["armos_fbsw"]["SUM"])).x
    integ_left = sum_x - (ACCESS["armos_integ"]["SUM"][0] - outline("armos_integ").left)
    integ = macro.place("armos_integ", "R0", left=integ_left, bottom=upper)
    vtoi = macro.place("armos_vtoi", "MY", right=integ.left - GAP_INTEG, bottom=upper)
    bias = macro.place("armos_bias", "R0", left=vtoi.left, bottom=vtoi.top + GAP)
    if vtoi.left < LEFT:
        raise ValueError(f"armos_vtoi starts at x = {vtoi.left:.2f}, inside the left margin")
    width = max(comp.right, integ.right) + RIGHT
    height = max(bias.top, integ.top) + TOP
    return db.DBox(0, 0, dev.snap(width), dev.snap(height))


def rings(macro, outline):
    """VSSA on met4 outside, VDDA on met5 inside. Returns the inner edge of the rings."""
    for net, metal, offset in (("VSSA", "met4", RING_VSSA), ("VDDA", "met5", RING_VDDA)):
        outer = dev.grow(outline, -offset)
        inner = dev.grow(outer, -RING)
        for side in (dev.box(outer.left, outer.bottom, outer.right, inner.bottom),
                     dev.box(outer.left, inner.top, outer.right, outer.top),
                     dev.box(outer.left, inner.bottom, inner.left, inner.top),
                     dev.box(inner.right, inner.bottom, outer.right, inner.top)):
            macro.pins.append((net, metal, side))
        region = db.Region(outer.to_itype(macro.layout.dbu)) - db.Region(inner.to_itype(macro.layout.dbu))
        macro.top.shapes(macro.layout.layer(*dev.LAYERS[metal])).insert(region)
    return dev.grow(outline, -(RING_VDDA + RING))


def tap_ring(macro, name):
    """A substrate tap around a cell, its met1 wide enough to carry the cell's ground."""
    around = dev.grow(macro.box(name), TAP_SPACE + TAP_WIDTH / 2)
    dev.tap_ring(macro.top, around, TAP_WIDTH, RING_METAL)
    return around


def edge_pin(macro, net, side, position, inside, outline, width=None):
    """A pin on met3 at the macro's edge, passing under both rings, and a stack up to met4 inside them."""
    width = width or 0.6
    half = width / 2
    depth = RING_VDDA + RING + 2.0
    if side == "bottom":
        area = dev.box(position - half, 0, position + half, depth)
        end = (position, depth - half)
        label = (position, 0.3)
    elif side == "right":
        area = dev.box(outline.right - depth, position - half, outline.right, position + half)
        end = (outline.right - depth + half, position)
        label = (outline.right - 0.3, position)
    else:
        raise ValueError(side)
    dev.rect(macro.top, "met3", area)
    macro.pins.append((net, "met3", area))
    stack = dev.box(end[0] - half, end[1] - half, end[0] + half, end[1] + half)
    dev.stack(macro.top, stack, "met3", "met4")
    macro.label("met3", *label, net)
    return end


def route(macro, outline, inner):
    top = macro.top
    box = macro.box
    integ, vtoi, bias = box("armos_integ"), box("armos_vtoi"), box("armos_bias")
    drive, chsel, fbsw, comp = box("armos_drive_amp"), box("armos_chsel"), box("armos_fbsw"), box("armos_comp")
    channel = (drive.top, integ.bottom)

    # SUM: one layer, met4, from the integrator's riser to the switch below it, and a trunk along the bottom of
    # the channel to the selector and the pedestal. Grounded met4 runs either side keep other wires off it.
    sum_integ = macro.access("armos_integ", "SUM", "met4")
    sum_fbsw = macro.access("armos_fbsw", "SUM", "met4")
    sum_chsel = macro.access("armos_chsel", "SUM", "met4")
    sum_vtoi = macro.access("armos_vtoi", "IPED", "met4")
    trunk_y = dev.snap(channel[0] + 4.0)
    macro.wire("met4", [sum_integ, (sum_integ[0], trunk_y), (sum_fbsw[0], trunk_y), sum_fbsw])
    macro.wire("met4", [sum_chsel, (sum_chsel[0], trunk_y), (sum_integ[0], trunk_y)])
    macro.wire("met4", [sum_vtoi, (sum_vtoi[0], trunk_y), (sum_chsel[0], trunk_y)])
    shield_low = dev.snap(trunk_y - 2.2)
    shield_high = dev.snap(trunk_y + 2.2)
    macro.wire("met4", [(sum_chsel[0] + 2.0, shield_low), (sum_integ[0] - 2.0, shield_low)], 0.8)
    macro.wire("met4", [(max(sum_chsel[0], sum_vtoi[0]) + 2.0, shield_high), (sum_integ[0] - 2.0, shield_high)], 0.8)
    macro.label("met4", sum_integ[0], trunk_y, "sum")

    # grounds: the integrator's and the reference's go to their tap rings, the switch's rail and both shields
    # join the integrator's ring through met3 under the trunk
    ring_integ = tap_ring(macro, "armos_integ")
    ring_vtoi = tap_ring(macro, "armos_vtoi")
    ring_drive = tap_ring(macro, "armos_drive_amp")
    vssa_fbsw = macro.access("armos_fbsw", "VSSA", "met3")
    top_y = ring_integ.bottom
    macro.wire("met3", [vssa_fbsw, (vssa_fbsw[0], top_y)], 0.6)
    macro.via(vssa_fbsw[0], top_y, "met1", "met3")
    for y in (shield_low, shield_high):
        macro.via(vssa_fbsw[0], y, "met3", "met4")
    integ_vssa = macro.pin("armos_integ", "VSSA")
    foot = macro.placed["armos_integ"][1] * integ_vssa[1].bbox().to_dtype(macro.layout.dbu)
    dev.rect(top, "met2", dev.box(foot.left, top_y, foot.right, foot.bottom + 0.5))
    macro.via(foot.center().x, top_y, "met1", "met2")
    x, y = macro.access("armos_vtoi", "VSSA", "met4")
    macro.wire("met4", [(x, y), (RING_VSSA + RING / 2, y)], 2.0)

    # supply straps
    ring_bottom, ring_right, ring_left, ring_top = inner.bottom, inner.right, inner.left, inner.top
    vssa_low = RING_VSSA + RING / 2
    vdda_low = RING_VDDA + RING / 2
    x, y = macro.access("armos_drive_amp", "VSSA", "met4")
    macro.wire("met4", [(x, y), (x, vssa_low)], 2.0)
    macro.via(x, ring_drive.bottom, "met1", "met4")
    x, y = macro.access("armos_drive_amp", "VDDA", "met5")
    macro.wire("met5", [(x, y), (x, vdda_low)], 2.0)
    x, y = macro.access("armos_chsel", "VSSA", "met4")
    macro.wire("met4", [(x, y), (x, vssa_low)], 1.0)
    x, y = macro.access("armos_chsel", "VDDA", "met5")
    macro.wire("met5", [(x, y), (x, vdda_low)], 1.6)
    x, y = macro.access("armos_fbsw", "VDDA", "met5")
    macro.wire("met5", [(x, y), (x, vdda_low)], 2.0)
    x, y = macro.access("armos_comp", "VSSA", "met4")
    macro.wire("met4", [(x, y), (outline.right - vssa_low, y)], 1.0)
    x, y = macro.access("armos_comp", "VDDA", "met4")
    turn = dev.snap(ring_right - 3.0)
    macro.wire("met4", [(x, y), (turn, y)], 1.0)
    macro.via(turn, y, "met4", "met5")
    macro.wire("met5", [(turn, y), (outline.right - vdda_low, y)], 1.6)
    corner = (dev.snap(ring_integ.right), dev.snap(ring_integ.bottom))
    macro.via(corner[0], corner[1], "met1", "met4")
    macro.wire("met4", [corner, (outline.right - vssa_low, corner[1])], 2.0)
    macro.via(ring_vtoi.left, dev.snap(vtoi.center().y), "met1", "met4")
    macro.wire("met4", [(ring_vtoi.left, dev.snap(vtoi.center().y)), (vssa_low, dev.snap(vtoi.center().y))], 2.0)
    x, y = macro.access("armos_bias", "VSSA", "met4")
    macro.wire("met4", [(x, y), (vssa_low, y)], 2.0)
    vdda_west = dev.snap(vtoi.left + 20.0)
    x, y = macro.access("armos_vtoi", "VDDA", "met5")
    bias_vdda = macro.access("armos_bias", "VDDA", "met5")
    macro.wire("met5", [(x, y), (vdda_west, y), (vdda_west, outline.top - vdda_low)], 2.0)
    macro.wire("met5", [bias_vdda, (vdda_west, bias_vdda[1])], 2.0)

    # the integrator's lines rise in the gap west of it, one track each
    gap = (vtoi.right, integ.left)
    vdda_x = dev.snap(gap[0] + 1.6)
    hop_x = dev.snap(vdda_x + 3.6)
    tracks = {"ENA": dev.snap(hop_x + 2.0), "VCM": dev.snap(hop_x + 4.0), "INT_RST": dev.snap(hop_x + 6.0)}
    x, y = macro.access("armos_integ", "VDDA", "met5")
    macro.wire("met5", [(x, y), (vdda_x, y), (vdda_x, outline.top - vdda_low)], 1.6)
    integ_pins = {net: macro.access("armos_integ", net, "met4") for net in tracks}
    for net, (x, y) in integ_pins.items():
        macro.wire("met4", [(x, y), (tracks[net], y)])

    # bias outputs: the integrator's VCM, the comparator's and the dump regulator's each run alone
    # VCM_COMP keeps 6.8 um from VCM_DUMP, which runs beside it from the bias to the corridor
    corridor = [dev.snap(max(integ.right, comp.right) + 3.0 + offset) for offset in (0.0, 8.8, 12.6, 16.4)]
    # The three leave the bias on lines 3.8 um apart, each passing under the pads of those east of it.
    vcm = macro.access("armos_bias", "VCM", "met5")
    west_hop = dev.snap(gap[0] - 2.0)
    vcm_y = dev.snap(vcm[1] - 3.15)
    macro.wire("met5", [vcm, (vcm[0], vcm_y), (west_hop, vcm_y)])
    macro.via(west_hop, vcm_y, "met4", "met5")
    macro.wire("met4", [(west_hop, vcm_y), (hop_x, vcm_y)])
    macro.via(hop_x, vcm_y, "met4", "met5")
    macro.wire("met5", [(hop_x, vcm_y), (tracks["VCM"], vcm_y)])
    macro.via(tracks["VCM"], vcm_y, "met4", "met5")
    macro.wire("met4", [(tracks["VCM"], vcm_y), (tracks["VCM"], integ_pins["VCM"][1])])
    macro.label("met4", tracks["VCM"], vcm_y, "vcm")
    # The comparator's and the regulator's lines pass above the integrator rather than over Cint, whose top
    # plate is SUM: across it they coupled 15 fF into SUM.
    for net, column, lift, rise, over in (("VCM_COMP", 0, 3.8, 12.0, 4.0), ("VCM_DUMP", 1, 10.75, 3.0, 13.0)):
        start = macro.access("armos_bias", net, "met5")
        y = dev.snap(vcm_y + lift)
        macro.wire("met5", [start, (start[0], y), (west_hop, y)])
        macro.via(west_hop, y, "met4", "met5")
        macro.wire("met4", [(west_hop, y), (hop_x, y)])
        macro.via(hop_x, y, "met4", "met5")
        x, above = dev.snap(integ.left + rise), dev.snap(integ.top + over)
        macro.wire("met5", [(hop_x, y), (x, y), (x, above), (corridor[column], above)])
        macro.label("met5", corridor[column], above, net.lower())
    vcm_comp_y = dev.snap(integ.top + 4.0)
    vcm_dump_y = dev.snap(integ.top + 13.0)
    inn = macro.access("armos_comp", "INN", "met4")
    low = dev.snap(comp.bottom + 4.3)
    macro.wire("met5", [(corridor[0], vcm_comp_y), (corridor[0], low)])
    macro.via(corridor[0], low, "met4", "met5")
    macro.wire("met4", [(corridor[0], low), (inn[0], low), inn])
    dump = macro.access("armos_fbsw", "VCM", "met4")
    below = dev.snap(fbsw.bottom - 5.0)
    between = dev.snap((fbsw.right + comp.left) / 2)
    entry = dev.snap(dump[1] - 4.2)
    macro.wire("met5", [(corridor[1], vcm_dump_y), (corridor[1], below)])
    macro.via(corridor[1], below, "met4", "met5")
    macro.wire("met4", [(corridor[1], below), (between, below), (between, entry), (dump[0], entry), dump])

    # bias currents
    ib_vi = macro.access("armos_bias", "IB_VI", "met5")
    ib_vi_end = macro.access("armos_vtoi", "IB_VI", "met5")
    cross = dev.snap((vtoi.top + bias.bottom) / 2)
    macro.wire("met5", [ib_vi, (ib_vi[0], cross)])
    macro.via(ib_vi[0], cross, "met4", "met5")
    macro.wire("met4", [(ib_vi[0], cross), (ib_vi_end[0], cross)])
    macro.via(ib_vi_end[0], cross, "met4", "met5")
    macro.wire("met5", [(ib_vi_end[0], cross), ib_vi_end])
    ib_drv = macro.access("armos_bias", "IB_DRV", "met5")
    ib_drv_end = macro.access("armos_drive_amp", "IB_DRV", "met4")
    macro.wire("met5", [ib_drv, (ib_drv[0], ib_drv_end[1])])
    macro.via(ib_drv[0], ib_drv_end[1], "met4", "met5")
    macro.wire("met4", [(ib_drv[0], ib_drv_end[1]), ib_drv_end])
    ib_int = macro.access("armos_integ", "IB_INT", "met5")
    ib_int_end = macro.access("armos_vtoi", "IB_INT", "met4")
    hop = dev.snap(vdda_x + 3.6)
    macro.wire("met5", [ib_int, (hop, ib_int[1])])
    macro.via(hop, ib_int[1], "met4", "met5")
    macro.wire("met4", [(hop, ib_int[1]), (ib_int_end[0], ib_int[1]), ib_int_end])
    iref = macro.access("armos_vtoi", "IREF", "met5")
    iref_end = macro.access("armos_fbsw", "IREF", "met5")
    iref_y = dev.snap(channel[1] - 3.2)
    macro.wire("met5", [iref, (iref[0], iref_y), (iref_end[0], iref_y), iref_end])
    macro.label("met5", iref[0], iref_y, "iref")

    # reference input: up from the bottom edge to the amplifier, then along the channel to the V-to-I
    vref_amp = macro.access("armos_drive_amp", "INP", "met5")
    vref_vtoi = macro.access("armos_vtoi", "VREF", "met5")
    start = edge_pin(macro, "VREF", "bottom", vref_amp[0], inner, outline)
    lift = dev.snap(start[1] + 3.0)
    macro.wire("met4", [start, (start[0], lift)])
    macro.via(start[0], lift, "met4", "met5")
    vref_y = dev.snap(channel[1] - 6.4)
    macro.wire("met5", [(start[0], lift), vref_amp, (vref_amp[0], vref_y)])
    macro.via(vref_amp[0], vref_y, "met4", "met5")
    macro.wire("met4", [(vref_amp[0], vref_y), (vref_vtoi[0], vref_y)])
    macro.via(vref_vtoi[0], vref_y, "met4", "met5")
    macro.wire("met5", [(vref_vtoi[0], vref_y), vref_vtoi])

    # drive loop: GATE and SENSE cross to the selector on met4 at its top
    gate = macro.access("armos_drive_amp", "OUT", "met4")
    gate_end = macro.access("armos_chsel", "GATE", "met4")
    gate_x = dev.snap(drive.right + GAP / 2 - 1.0)
    macro.wire("met4", [gate, (gate_x, gate[1]), (gate_x, gate_end[1]), gate_end])
    macro.label("met4", gate_x, gate_end[1], "gate")
    sense = macro.access("armos_drive_amp", "INN", "met5")
    sense_end = macro.access("armos_chsel", "SENSE", "met4")
    sense_x = dev.snap(gate_x + 2.0)
    sense_y = dev.snap(drive.top - 15.0)
    macro.wire("met5", [sense, (sense[0], sense_y), (sense_x, sense_y), (sense_x, sense_end[1])])
    macro.via(sense_x, sense_end[1], "met4", "met5")
    macro.wire("met4", [(sense_x, sense_end[1]), sense_end])
    macro.label("met4", sense_x + 1.0, sense_end[1], "sense")

    # integrator output to the comparator
    out = macro.access("armos_integ", "OUT", "met5")
    inp = macro.access("armos_comp", "INP", "met4")
    drop = dev.snap(channel[0] - 6.0)
    macro.wire("met5", [out, (out[0], drop)])
    macro.via(out[0], drop, "met4", "met5")
    macro.wire("met4", [(out[0], drop), (inp[0], drop), inp])
    macro.label("met4", out[0], drop, "out")

    # Q and QB: from the comparator's west side straight into the switch's corner, away from SUM
    q = macro.access("armos_comp", "Q", "met4")
    qb = macro.access("armos_comp", "QB", "met4")
    q_end = macro.access("armos_fbsw", "Q", "met4")
    qb_end = macro.access("armos_fbsw", "QB", "met4")
    q_y = dev.snap(q[1] - 1.5)
    qb_y = dev.snap(qb[1] + 2.2)
    macro.wire("met4", [q, (q[0], q_y), (q_end[0], q_y), q_end])
    macro.wire("met4", [qb, (qb[0], qb_y), (qb_end[0], qb_y), qb_end])
    macro.label("met4", qb_end[0], qb_y, "qb")

    # selects and pads straight down from the selector to the bottom edge
    for net in ("SEL_EXT", "SEL_OPEN", "SEL_SNS"):
        x, y = macro.access("armos_chsel", net, "met5")
        end = edge_pin(macro, net, "bottom", x, inner, outline)
        lift = dev.snap(end[1] + 3.0)
        macro.wire("met4", [end, (x, lift)])
        macro.via(x, lift, "met4", "met5")
        macro.wire("met5", [(x, lift), (x, y)])
    for net in ("SNS", "REXT"):
        metal, polygon = macro.pin("armos_chsel", net)
        pad = macro.placed["armos_chsel"][1] * polygon.bbox().to_dtype(macro.layout.dbu)
        dev.stack(top, dev.grow(pad, -0.2), "met3", "met4")
        x = dev.snap(pad.center().x)
        end = edge_pin(macro, net, "bottom", x, inner, outline, PAD_WIDTH)
        macro.wire("met4", [end, (x, pad.center().y)], PAD_WIDTH)

    # clock, Q, enable and reset at the east edge, on the sequencer's side
    clk = macro.access("armos_comp", "CLK", "met4")
    end = edge_pin(macro, "CLK", "right", clk[1], inner, outline)
    macro.wire("met4", [clk, end])
    q_pin = dev.snap(comp.bottom - 4.0)
    end = edge_pin(macro, "Q", "right", q_pin, inner, outline)
    macro.wire("met4", [(q[0], q_y), (q[0], q_pin), end])

    ena_y = dev.snap(outline.top - TOP + 6.0)
    rst_y = dev.snap(ena_y - 3.2)
    ena_pin_y = dev.snap(integ.bottom + 14.0)
    rst_pin_y = dev.snap(ena_pin_y + 20.0)
    x, y = integ_pins["INT_RST"]
    macro.wire("met4", [(tracks["INT_RST"], y), (tracks["INT_RST"], rst_y)])
    macro.via(tracks["INT_RST"], rst_y, "met4", "met5")
    macro.wire("met5", [(tracks["INT_RST"], rst_y), (corridor[2], rst_y), (corridor[2], rst_pin_y)])
    macro.via(corridor[2], rst_pin_y, "met4", "met5")
    end = edge_pin(macro, "INT_RST", "right", rst_pin_y, inner, outline)
    macro.wire("met4", [(corridor[2], rst_pin_y), end])

    # enable: east pin, up the corridor, west along the top, down the west side to the amplifier
    end = edge_pin(macro, "ENA", "right", ena_pin_y, inner, outline)
    comp_ena = macro.access("armos_comp", "ENA", "met4")
    macro.wire("met4", [end, (corridor[3], ena_pin_y)])
    macro.via(corridor[3], ena_pin_y, "met4", "met5")
    macro.via(corridor[3], ena_y, "met4", "met5")
    macro.via(corridor[3], comp_ena[1], "met4", "met5")
    macro.wire("met5", [(corridor[3], comp_ena[1]), (corridor[3], ena_y)])
    macro.wire("met4", [(corridor[3], comp_ena[1]), comp_ena])
    west = dev.snap(ring_left + 3.0)
    macro.wire("met4", [(corridor[3], ena_y), (west, ena_y)])
    x, y = integ_pins["ENA"]
    macro.wire("met4", [(tracks["ENA"], y), (tracks["ENA"], ena_y)])
    bias_ena = macro.access("armos_bias", "ENA", "met5")
    macro.via(bias_ena[0], ena_y, "met4", "met5")
    macro.wire("met5", [bias_ena, (bias_ena[0], ena_y)])
    macro.via(west, ena_y, "met4", "met5")
    drive_ena = macro.access("armos_drive_amp", "ENA", "met4")
    vtoi_ena = macro.access("armos_vtoi", "ENA", "met4")
    for target in (drive_ena, vtoi_ena):
        macro.via(west, target[1], "met4", "met5")
        macro.wire("met4", [(west, target[1]), target])
    macro.wire("met5", [(west, ena_y), (west, drive_ena[1])])
    macro.label("met5", west, ena_y, "ENA")

    # supply pins on the rings at the bottom edge
    vdda_pin = dev.snap(comp.left)
    tab = dev.rect(top, "met5", dev.box(vdda_pin - 5.0, 0, vdda_pin + 5.0, RING_VDDA + 1.0))
    macro.pins.append(("VDDA", "met5", tab))
    macro.label("met5", vdda_pin, 0.5, "VDDA")
    vssa_pin = dev.snap(comp.left + 16.0)
    tab = dev.rect(top, "met4", dev.box(vssa_pin - 5.0, 0, vssa_pin + 5.0, RING_VSSA + 1.0))
    macro.pins.append(("VSSA", "met4", tab))
    macro.label("met4", vssa_pin, 0.5, "VSSA")


PORTS = {"VDDA": ("INOUT", "POWER"), "VSSA": ("INOUT", "GROUND"), "ENA": ("INPUT", "SIGNAL"),
         "CLK": ("INPUT", "CLOCK"), "VREF": ("INPUT", "ANALOG"), "SNS": ("INOUT", "ANALOG"),
         "REXT": ("INOUT", "ANALOG"), "SEL_OPEN": ("INPUT", "SIGNAL"), "SEL_EXT": ("INPUT", "SIGNAL"),
         "SEL_SNS": ("INPUT", "SIGNAL"), "INT_RST": ("INPUT", "SIGNAL"), "Q": ("OUTPUT", "SIGNAL")}
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}


def abstract(macro, outline, inner):
    """The LEF: pins at the edge and on the rings, and every layer obstructed inside them, met4 from the VSSA
    ring in, where the ground straps cross the VDDA ring."""
    def rect(area):
        return f"RECT {area.left:.3f} {area.bottom:.3f} {area.right:.3f} {area.top:.3f} ;"

    lines = ["# Generated by layout/macro.py", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {NAME}", "  CLASS BLOCK ;", f"  FOREIGN {NAME} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;", "  SYMMETRY X Y ;"]
    for net, (direction, use) in PORTS.items():
        shapes = [(metal, area) for name, metal, area in macro.pins if name == net]
        if not shapes:
            raise ValueError(f"{NAME}: no pin shape for {net}")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in sorted({metal for metal, _ in shapes}):
            lines.append(f"      LAYER {LEF_LAYERS[metal]} ;")
            lines += [f"        {rect(area)}" for layer, area in shapes if layer == metal]
        lines += ["    END", f"  END {net}"]
    blocked = dev.grow(inner, -0.01)
    lines.append("  OBS")
    for metal in ("li", "met1", "met2"):
        lines += [f"    LAYER {LEF_LAYERS[metal]} ;", f"      {rect(outline)}"]
    inside_vssa = dev.grow(outline, -(RING_VSSA + RING + 0.01))
    for metal, area in (("met3", blocked), ("met4", inside_vssa), ("met5", blocked)):
        lines += [f"    LAYER {LEF_LAYERS[metal]} ;", f"      {rect(area)}"]
    lines += ["  END", f"END {NAME}", "", "END LIBRARY", ""]
    (BUILD / f"{NAME}.lef").write_text("\n".join(lines))


def schematic():
    """The macro's netlist for LVS: the seven cells and the channel that wires them, in one file."""
    cells = HERE.parent / "cells"
    parts = [f"* Generated by layout/macro.py from cells/: the seven cells and {NAME}\n"]
    for name in ("armos_bias", "armos_vtoi", "armos_drive_amp", "armos_chsel", "armos_integ", "armos_comp",
                 "armos_fbsw", NAME):
        parts.append((cells / f"{name}.sp").read_text())
    (BUILD / f"{NAME}.sp").write_text("\n".join(parts))


def main():
    macro = Macro()
    outline = floorplan(macro)
    inner = rings(macro, outline)
    route(macro, outline, inner)
    dev.rect(macro.top, "boundary", outline)
    BUILD.mkdir(parents=True, exist_ok=True)
    macro.layout.write(str(BUILD / f"{NAME}.gds"))
    abstract(macro, outline, inner)
    schematic()
    print(f"wrote build/layout/{NAME}.gds and .lef, {outline.width():.2f} x {outline.height():.2f} um")


if __name__ == "__main__":
    main()
