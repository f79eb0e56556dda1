"""Write armos_top: the routed armos_seq beside the analog macro armos_channel, wired at the top."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from devices import LABELS, LAYERS, METALS, box, grow, snap, stack_at, tap_ring  # noqa: E402

ROOT = HERE.parent
MACRO_GDS = ROOT / "build/layout/armos_channel.gds"
SEQ_GDS = ROOT / "build/flow/results/sky130hd/armos_seq/base/6_final.gds"
OUT = ROOT / "build/layout/armos_top.gds"

LAYER = dict(LAYERS, subcut=(81, 53))
METAL_NAME = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}

CHANNEL_PORTS = "VDDA VSSA ENA CLK VREF SNS REXT SEL_OPEN SEL_EXT SEL_SNS INT_RST Q".split()

# Nets between the sequencer and the macro; CLK also leaves the top
LINKS = ["ENA", "INT_RST", "SEL_OPEN", "SEL_EXT", "SEL_SNS", "CLK", "Q"]
MACRO_PORTS = ["VDDA", "VSSA", "VREF", "SNS", "REXT"]
SUPPLIES = {"VDDA", "VSSA"}
SEQ_SUPPLIES = {"VDD": "VDDD", "VSS": "VSSD"}

WIDTH = {"met2": 0.2, "met3": 0.3, "met4": 0.3, "met5": 1.6}
PITCH = 1.2         # routing tracks around the blocks
BASE = 5.0          # first track out from a block's outline
MARGIN = 3.0        # outermost track to the edge of armos_top
GUARD = 2.0         # macro outline to the substrate tap ring
GUARD_WIDTH = 0.5
STEP_OUT = 0.6      # where a met3 pin of the macro turns up to met4

# Verticals run on met2 (or met4, met5) and horizontals on met3 (or met4, met5), each net on its own track, so
# wires of different nets only ever cross on different layers.
VERTICAL = {"met2": "met2", "met3": "met4", "met4": "met4", "met5": "met5"}
HORIZONTAL = {"met2": "met3", "met3": "met3", "met4": "met4", "met5": "met5"}


class Pin:
    """A port on a block's outline: its side, the extent of its metal along that side and its pin shape."""

    def __init__(self, name, metal, side, area, solid):
        self.name, self.metal, self.side, self.area, self.solid = name, metal, side, area, solid

    @property
    def along(self):
        return self.area.center().x if self.side in ("bottom", "top") else self.area.center().y

    @property
    def width(self):
        return self.area.width() if self.side in ("bottom", "top") else self.area.height()

    def moved(self, trans, outline):
        area = trans * self.area
        return Pin(self.name, self.metal, side_of(area, outline), area, trans * self.solid)


def side_of(area, outline):
    touching = {"left": abs(area.left - outline.left), "right": abs(area.right - outline.right),
                "bottom": abs(area.bottom - outline.bottom), "top": abs(area.top - outline.top)}
    return min(touching, key=touching.get)


def draw(cell, layer, area):
    cell.shapes(cell.layout().layer(*LAYER[layer])).insert(area)
    return area


def text(cell, layer, x, y, name):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.DText(name, snap(x), snap(y)))


def segment(cell, layer, start, end, width, flush=(False, False)):
    """A straight wire from start to end, carried half a width past each end that is not flush."""
    half = width / 2
    (low, low_flush), (high, high_flush) = sorted([(start, flush[0]), (end, flush[1])])
    before, after = (0 if low_flush else half), (0 if high_flush else half)
    if start[0] == end[0]:
        return draw(cell, layer, box(low[0] - half, low[1] - before, low[0] + half, high[1] + after))
    return draw(cell, layer, box(low[0] - before, low[1] - half, high[0] + after, low[1] + half))


def via(cell, x, y, first, second, span=0.0, vertical=True):
    """Cuts from one metal to another at a point, in a row across a wire of the given width."""
    lower, upper = sorted([first, second], key=METALS.index)
    if lower == upper:
        return
    count = max(1, int(span / (1.6 if upper == "met5" else 0.4)))
    stack_at(cell, x, y, lower, upper, *((count, 1) if vertical else (1, count)))


def outline_of(cell):
    boundary = cell.layout().find_layer(*LAYER["boundary"])
    shapes = [] if boundary is None else list(cell.shapes(boundary).each())
    return shapes[0].dbbox() if len(shapes) == 1 else cell.dbbox()


def read_pins(cell, outline, numbers):
    """{name: Pin} for each label on one of the given metals whose shape reaches the outline, and {name: DBox} for
    the other labels, unless their net has a pin too."""
    layout, dbu = cell.layout(), cell.layout().dbu
    rim = db.Region(outline.to_itype(dbu)) - db.Region(outline.enlarged(-0.3, -0.3).to_itype(dbu))
    edge, inner = {}, {}
    for number in numbers:
        labels = layout.find_layer(number, 5)
        if labels is None:
            continue
        metal, pin_shapes = db.Region(), db.Region()
        for datatype in (20, 16):
            index = layout.find_layer(number, datatype)
            if index is not None:
                metal += db.Region(cell.begin_shapes_rec(index))
                if datatype == 16:
                    pin_shapes += db.Region(cell.begin_shapes_rec(index))
        metal.merge()
        for shape in cell.shapes(labels).each(db.Shapes.STexts):
            name, at = shape.text.string, shape.text.trans.disp
            spot = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
            owner = metal.interacting(spot)
            if owner.is_empty():
                raise SystemExit(f"top: label {name} of {cell.name} lies on no {METAL_NAME[number]}")
            reach = owner & rim
            if reach.is_empty():
                inner[name] = owner.bbox().to_dtype(dbu)
                continue
            if name in edge:
                raise SystemExit(f"top: {cell.name} has two edge pins {name}")
            # A routed block's pin may be drawn in the pin purpose alone, which not every reader takes for metal.
            area = reach.bbox().to_dtype(dbu)
            solid = pin_shapes.interacting(spot)
            solid = solid.bbox().to_dtype(dbu) if not solid.is_empty() else area
            edge[name] = Pin(name, METAL_NAME[number], side_of(area, outline), area, solid)
    return edge, {name: area for name, area in inner.items() if name not in edge}


def rtl_ports():
    """The bit-level port names of armos_seq in its RTL."""
    source = (ROOT / "rtl/armos_seq.sv").read_text()
    header = source[source.index("module armos_seq"):]
    header = header[:header.index(");")]
    names = []
    for bits, name in re.findall(r"(?:input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header):
        names += [f"{name}[{i}]" for i in range(int(bits) + 1)] if bits else [name]
    return names


def load(layout, path):
    """Read a GDS into layout and return its one top cell."""
    if not Path(path).exists():
        raise SystemExit(f"top: {path} is missing")

    # KLayout merges cells of the same name, so two blocks may share none.
    incoming = db.Layout()
    incoming.read(str(path))
    shared = {cell.name for cell in incoming.each_cell()} & {cell.name for cell in layout.each_cell()}
    if shared:
        raise SystemExit(f"top: {path} has cells named as in a block read before: {sorted(shared)[:5]}")
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(str(path))
    tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
    if len(tops) != 1:
        raise SystemExit(f"top: {path} has {len(tops)} top cells")
    return tops[0]


def guard_ring(cell, inner):
    """A p+ substrate tap ring just outside an area, contacted up to met1 along each side. Returns its outer edge."""
    tap_ring(cell, grow(inner, GUARD_WIDTH / 2), GUARD_WIDTH, GUARD_WIDTH)
    return grow(inner, GUARD_WIDTH)


def keep_out(cell, blocks, allowed):
    """Clip the cell's own wiring to outside the blocks, but for the allowed boxes (the blocks' own pin metal).
    Wires are carried half a width past their ends, which would otherwise reach into a block."""
    layout = cell.layout()
    inside = db.Region()
    for area in blocks:
        inside += db.Region(area.to_itype(layout.dbu))
    let_in = db.Region()
    for area in allowed:
        let_in += db.Region(area.to_itype(layout.dbu))
    for name in ("li", "met1", "met2", "met3", "met4", "met5", "mcon", "via", "via2", "via3", "via4"):
        index = layout.find_layer(*LAYER[name])
        if index is None:
            continue
        drawn = db.Region(cell.shapes(index))
        cell.shapes(index).clear()
        cell.shapes(index).insert((drawn - inside) + (drawn & let_in))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--macro", default=str(MACRO_GDS))
    parser.add_argument("--seq", default=str(SEQ_GDS))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    macro = load(layout, args.macro)
    seq = load(layout, args.seq)
    if macro.name != "armos_channel" or seq.name != "armos_seq":
        raise SystemExit(f"top: expected armos_channel and armos_seq, read {macro.name} and {seq.name}")
    top = layout.create_cell("armos_top")

    # pins of both blocks
    macro_outline, seq_outline = outline_of(macro), outline_of(seq)
    macro_pins, _ = read_pins(macro, macro_outline, (70, 71, 72))
    if sorted(macro_pins) != sorted(CHANNEL_PORTS):
        raise SystemExit(f"top: armos_channel's edge pins are {sorted(macro_pins)}, not its ports {CHANNEL_PORTS}")
    seq_pins, seq_inner = read_pins(seq, seq_outline, (69, 70, 72))
    supplies = {name: seq_inner.pop(name) for name in SEQ_SUPPLIES if name in seq_inner}
    if seq_inner or set(supplies) != set(SEQ_SUPPLIES):
        raise SystemExit(f"top: armos_seq's pins inside its outline are {sorted(seq_inner) + sorted(supplies)}")
    if sorted(seq_pins) != sorted(rtl_ports()):
        raise SystemExit(f"top: armos_seq's edge pins {sorted(seq_pins)} differ from its RTL's {sorted(rtl_ports())}")

    # The macro goes left of the sequencer, mirrored if that turns more of its links, and none of its ports, to the
    # gap. A supply never faces the gap.
    def misplaced(trans):
        outline = trans * macro_outline
        moved = [pin.moved(trans, outline) for pin in macro_pins.values()]
        return sum(100 if pin.name in SUPPLIES and pin.side == "right" else
                   1 if (pin.name in LINKS) != (pin.side == "right") and pin.side in ("left", "right") else 0
                   for pin in moved)

    turn = min([db.DCplxTrans(), db.DCplxTrans(1, 180, True, 0, 0)], key=misplaced)
    if misplaced(turn) >= 100:
        raise SystemExit("top: a supply pin of armos_channel faces the sequencer however the macro is turned")

    gap_ports = [name for name, pin in seq_pins.items() if pin.side == "left" and name not in LINKS]
    gap_ports += [name for name in MACRO_PORTS if macro_pins[name].moved(turn, turn * macro_outline).side == "right"]
    ring = LINKS + gap_ports
    span = snap(BASE + len(ring) * PITCH + MARGIN)

    # placement: bottoms aligned above a channel of tracks, the gap shared by both blocks' tracks
    turned = turn * macro_outline
    macro_trans = db.DCplxTrans(1, 0, False, span - turned.left, span - turned.bottom) * turn
    macro_box = macro_trans * macro_outline
    seq_trans = db.DCplxTrans(1, 0, False, macro_box.right + 2 * span - seq_outline.left, span - seq_outline.bottom)
    seq_box = seq_trans * seq_outline
    for cell, trans in ((macro, macro_trans), (seq, seq_trans)):
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
    edge = box(0, 0, seq_box.right + span, max(macro_box.top, seq_box.top) + span)
    draw(top, "boundary", edge)

    pins = {("macro", name): pin.moved(macro_trans, macro_box) for name, pin in macro_pins.items()}
    pins.update({("seq", name): pin.moved(seq_trans, seq_box) for name, pin in seq_pins.items()})
    blocks = {"macro": macro_box, "seq": seq_box}

    # Guard ring on the macro side of the gap, tied to VSSA where the VSSA wire crosses it. Its edges sit on a 10 nm
    # grid, so that every contact row is centred on the 5 nm grid and keeps its size.
    around = grow(macro_box, GUARD)
    guard_inner = db.DBox(*(round(value * 100 + sign * 0.5) / 100 for value, sign in
                            ((around.left, -1), (around.bottom, -1), (around.right, 1), (around.top, 1))))
    guard_outer = guard_ring(top, guard_inner)

    def out_from(block, side, distance):
        area = blocks[block]
        return {"left": area.left - distance, "right": area.right + distance,
                "bottom": area.bottom - distance, "top": area.top + distance}[side]

    def point(pin, distance, block):
        level = out_from(block, pin.side, distance)
        return (snap(pin.along), level) if pin.side in ("bottom", "top") else (level, snap(pin.along))

    def leave(block, pin, distance, width):
        """Wire from a pin straight out to a distance from its block. Returns the end and the layer it is on."""
        vertical = pin.side in ("bottom", "top")
        layer = (VERTICAL if vertical else HORIZONTAL)[pin.metal]
        start = point(pin, 0, block)
        draw(top, pin.metal, pin.solid)
        if layer == pin.metal:
            segment(top, layer, start, point(pin, distance, block), width, (True, False))
        else:
            turn_at = point(pin, STEP_OUT, block)
            segment(top, pin.metal, start, turn_at, max(width, WIDTH[pin.metal]), (True, False))
            via(top, *turn_at, pin.metal, layer, width, vertical)
            segment(top, layer, turn_at, point(pin, distance, block), width)
        if block == "macro" and pin.name == "VSSA":
            via(top, *point(pin, GUARD + GUARD_WIDTH / 2, block), "met1", layer, width, vertical)
        return point(pin, distance, block), layer

    def width_of(block, pin):
        """A port of the macro keeps its pin's width, up to 10 um; the sequencer's take the narrowest wire."""
        layer = (VERTICAL if pin.side in ("bottom", "top") else HORIZONTAL)[pin.metal]
        return max(WIDTH[layer], snap(min(pin.width, 10.0))) if block == "macro" else WIDTH[layer]

    def to_edge(start, layer, side, width, name):
        """Wire from a point straight out to armos_top's edge, labelled there."""
        x, y = start
        end = {"left": (edge.left, y), "right": (edge.right, y), "bottom": (x, edge.bottom), "top": (x, edge.top)}[side]
        segment(top, layer, start, end, width, (False, True))
        inward = {"left": (0.1, 0), "right": (-0.1, 0), "bottom": (0, 0.1), "top": (0, -0.1)}[side]
        text(top, layer, end[0] + inward[0], end[1] + inward[1], name)

    # ring nets: out to the net's own track, around the block to the channel below, and along it
    channel_y = min(macro_box.bottom, seq_box.bottom)
    for index, name in enumerate(ring):
        offset = snap(BASE + index * PITCH)
        track = snap(channel_y - offset)
        drops = []
        for block in ("macro", "seq"):
            pin = pins.get((block, name))
            if pin is None:
                continue
            area = blocks[block]
            toward_gap = "right" if block == "macro" else "left"
            if pin.side == "bottom":
                end, layer = leave(block, pin, area.bottom - track, WIDTH[VERTICAL[pin.metal]])
                drops.append((end[0], layer))
                continue
            if pin.side == "top":
                corner_from, layer = leave(block, pin, offset, WIDTH[VERTICAL[pin.metal]])
                via(top, *corner_from, layer, "met3")
                x = out_from(block, toward_gap, offset)
                segment(top, "met3", corner_from, (x, corner_from[1]), WIDTH["met3"])
                via(top, x, corner_from[1], "met3", "met2")
                start = (x, corner_from[1])
            else:
                start, layer = leave(block, pin, offset, WIDTH[HORIZONTAL[pin.metal]])
                via(top, *start, layer, "met2", vertical=False)
            segment(top, "met2", start, (start[0], track), WIDTH["met2"])
            drops.append((start[0], "met2"))
        if not drops:
            raise SystemExit(f"top: net {name} has no pin")
        for x, layer in drops:
            if len(drops) > 1:
                via(top, x, track, layer, "met3")
        if len(drops) > 1:
            segment(top, "met3", (min(x for x, _ in drops), track), (max(x for x, _ in drops), track), WIDTH["met3"])
        if name in LINKS and len(drops) != 2:
            raise SystemExit(f"top: net {name} joins {len(drops)} pins")
        if name == "CLK" or name in gap_ports:
            x, layer = drops[-1]
            to_edge((x, track), layer, "bottom", WIDTH[layer], name)

    # ports straight out to armos_top's edge
    for (block, name), pin in pins.items():
        if name in ring:
            continue
        width = width_of(block, pin)
        start, layer = leave(block, pin, STEP_OUT + 1.0, width)
        to_edge(start, layer, pin.side, width, name)

    # sequencer supplies: its labelled met5 straps carried out to the right edge
    allowed = [pin.solid for pin in pins.values()]
    for name, strap in supplies.items():
        strap = seq_trans * strap
        allowed.append(draw(top, "met5", box(strap.right - 0.5, strap.bottom, edge.right, strap.top)))
        text(top, "met5", edge.right - 0.5, strap.center().y, SEQ_SUPPLIES[name])
    keep_out(top, [macro_box, seq_box], allowed)

    # The sequencer's substrate is marked apart (81/53), so LVS keeps VSSD off VSSA. The substrate still joins them
    # through its resistance, and the guard ring takes up the sequencer's substrate current before the macro does.
    draw(top, "subcut", grow(seq_box, 1.0))
    if grow(seq_box, 1.0).overlaps(guard_outer):
        raise SystemExit("top: the sequencer's substrate mark reaches the guard ring")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"wrote {out} ({edge.width():.2f} um by {edge.height():.2f} um)")


if __name__ == "__main__":
    main()
