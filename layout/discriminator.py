# discriminator layout

import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import STRIP, TAP_WIDTH, add, box, label, mim, mos, tap, via  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "discriminator.gds")
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__tapvpwrvgnd_1")

PAIR_W, PAIR_L = 20.0, 1.0
LOAD_W, LOAD_L = 2.5, 4.0
SINK_W, SINK_L = 1.5, 8.0
UNIT_W, UNIT_L = 2.0, 2.0
FILTER_SIZE = 10.0
DIFF_SPACE = 0.27

# Vertical plan from the bottom edge
TAIL_Y = 0.6
TAP_GAP = 0.9
BAND = 5.4
INVERTER_LIFT = 0.94

# Riser columns, each mirrored about the centre line
TRIM_N_X = 5.35
TRIM_P_X = 9.5
INVERTER_X = -0.485
RAIL_X = 1.1
HIT_X = 3.0
SIDE_X = 24.5


def rect(cell, layer, x0, y0, x1, y1):
    return add(cell, layer, box(x0, y0, x1, y1))


def vertical(cell, layer, x, y0, y1, width):
    return rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, layer, y, x0, x1, width):
    return rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def row_width(fingers, length):
    return fingers * (STRIP + length) + STRIP


def fill_gap(cell, layer, left, right):
    """Fill the implant between two diffusions closer than the implant spacing."""
    rect(cell, layer, left.x1, min(left.y0, right.y0) - 0.125, right.x0, max(left.y1, right.y1) + 0.125)


def tie_strip_to_gate(cell, device, strip):
    """Join a bottom gate bar to a strip beside its end on metal 1."""
    gate = device.gates[0]
    if strip.cx > gate.cx:
        rect(cell, "met1", gate.x1 - 0.1, gate.y0, strip.x1, gate.y1)
    else:
        rect(cell, "met1", strip.x0, gate.y0, gate.x0 + 0.1, gate.y1)
    rect(cell, "met1", strip.x0, gate.y0, strip.x1, strip.y0 + 0.1)


def tie_dummy(cell, dummy, y0, y1):
    """Cover a dummy's strips and gate pad with one metal 1 block from y0 to y1, where a tap is."""
    rect(cell, "met1", dummy.strips[0].x0, y0, dummy.strips[-1].x1, y1)


def turn(shape, x, y):
    """Turn a box a quarter clockwise about the origin and move it by (x, y)."""
    return box(shape.y0 + x, -shape.x1 + y, shape.y1 + x, -shape.x0 + y)


def draw_pair(reach):
    """Draw the input pair A B B A with its dummies and taps unturned, gates across the diffusion.

    The taps run from -reach to reach about the pair's middle, so that once turned they span the block.
    """
    cell = gdstk.Cell("pair")
    pitch = STRIP + PAIR_L
    a1 = mos(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, 1, 0.0, 0.0, gate="top")
    b = mos(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, 2, pitch, 0.0, gate="bottom")
    a2 = mos(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, 1, 3 * pitch, 0.0, gate="top")
    dummy_width = row_width(1, PAIR_L)
    dummies = [mos(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, 1, -DIFF_SPACE - dummy_width, 0.0, gate="bottom"),
               mos(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, 1, a2.diff.x1 + DIFF_SPACE, 0.0, gate="bottom")]
    fill_gap(cell, "nsdm", dummies[0].diff, a1.diff)
    fill_gap(cell, "nsdm", a2.diff, dummies[1].diff)

    # Draw a tap beyond each dummy
    low, high = PAIR_W / 2 - reach, PAIR_W / 2 + reach
    left = dummies[0].diff.x0 - DIFF_SPACE
    right = dummies[1].diff.x1 + DIFF_SPACE
    areas = [box(left - TAP_WIDTH, low, left, high), box(right, low, right + TAP_WIDTH, high)]
    taps = [tap(cell, "p", area.x0, area.y0, area.x1, area.y1) for area in areas]

    # Tie each dummy's strips and gate to its tap
    for dummy, side in zip(dummies, taps):
        gate = dummy.gates[0]
        outer = min(dummy.strips, key=lambda strip: abs(strip.cx - side.metal.cx))
        rect(cell, "met1", min(side.metal.x0, gate.x0), gate.y0, max(side.metal.x1, gate.x1), outer.y0 + 0.1)
        rect(cell, "met1", min(side.metal.x0, dummy.strips[0].x0), dummy.diff.cy - 0.15,
             max(side.metal.x1, dummy.strips[1].x1), dummy.diff.cy + 0.15)

    strips = a1.strips + b.strips[1:] + a2.strips[1:]
    return cell, {"strips": strips, "inp": [a1.gates[0], a2.gates[0]], "vth": b.gates[0], "taps": taps,
                  "areas": areas}


def place_turned(cell, source, x, y):
    """Copy every rectangle of source into cell, turned a quarter clockwise and moved by (x, y)."""
    for polygon in source.polygons:
        assert len(polygon.points) == 4, "only rectangles can be turned"
        (x0, y0), (x1, y1) = polygon.bounding_box()
        shape = turn(box(x0, y0, x1, y1), x, y)
        cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                                 layer=polygon.layer, datatype=polygon.datatype))


def load_kit_cells():
    kit = gdstk.read_gds(KIT_GDS)
    return {found.name: found for found in kit.cells if found.name in KIT_CELLS}


def build(kit):
    cell = gdstk.Cell("discriminator")

    # widths of the three rows, centred on x = 0
    load_segment = row_width(2, LOAD_L)
    load_middle = row_width(4, LOAD_L)
    load_dummy = row_width(1, LOAD_L)
    sink_segment = row_width(4, SINK_L)
    sink_dummy = row_width(1, SINK_L)
    edge = sink_segment / 2 + DIFF_SPACE + sink_dummy + 0.225
    tail_units = row_width(4, UNIT_L)

    # tail units in a row between dummies
    print("drawing tail units with dummies")
    tail_x = -tail_units / 2
    tail = mos(cell, "nfet_01v8", UNIT_W, UNIT_L, 4, tail_x, TAIL_Y, gate="bottom")
    tail_dummies = [mos(cell, "nfet_01v8", UNIT_W, UNIT_L, 1, tail_x - (STRIP + UNIT_L), TAIL_Y, gate="top"),
                    mos(cell, "nfet_01v8", UNIT_W, UNIT_L, 1, tail.diff.x1 - STRIP, TAIL_Y, gate="top")]

    # input pair, turned so that its fingers run across the block
    print("drawing input pair ABBA with dummies")
    pair_cell, pair = draw_pair(edge)
    low_tap = TAIL_Y + UNIT_W + TAP_GAP
    turn_x = -PAIR_W / 2
    turn_y = low_tap + pair["areas"][1].x1
    place_turned(cell, pair_cell, turn_x, turn_y)
    strips = [turn(strip, turn_x, turn_y) for strip in pair["strips"]]
    taps = [turn(side.metal, turn_x, turn_y) for side in pair["taps"]]
    top_tap, bottom_tap = taps
    inp_gates = [turn(gate, turn_x, turn_y) for gate in pair["inp"]]
    vth_gate = turn(pair["vth"], turn_x, turn_y)
    middle_y = strips[2].cy

    # current mirror of the output stage, XM13 XM14 XM14 XM13 between dummies
    print("drawing output mirror ABBA with dummies")
    sink_y = turn(pair["areas"][0], turn_x, turn_y).y1 + TAP_GAP
    sink = mos(cell, "nfet_01v8", SINK_W, SINK_L, 4, -sink_segment / 2, sink_y, gate="top")
    sink_dummies = [
        mos(cell, "nfet_01v8", SINK_W, SINK_L, 1, sink.diff.x0 - DIFF_SPACE - sink_dummy, sink_y, gate="bottom"),
        mos(cell, "nfet_01v8", SINK_W, SINK_L, 1, sink.diff.x1 + DIFF_SPACE, sink_y, gate="bottom"),
    ]
    for left, right in ((sink_dummies[0].diff, sink.diff), (sink.diff, sink_dummies[1].diff)):
        fill_gap(cell, "nsdm", left, right)

    # pfet loads and copies in one row: XM12 XM3 | XM4 XM11 XM11 XM4 | XM3 XM12
    print("drawing pfet row M P N O O N P M with dummies")
    load_y = sink.diff.y1 + BAND
    middle = mos(cell, "pfet_01v8", LOAD_W, LOAD_L, 4, -load_middle / 2, load_y, gate="bottom")
    right_x = middle.diff.x1 + DIFF_SPACE
    segments = [mos(cell, "pfet_01v8", LOAD_W, LOAD_L, 2, -right_x - load_segment, load_y, gate="bottom"),
                mos(cell, "pfet_01v8", LOAD_W, LOAD_L, 2, right_x, load_y, gate="bottom")]
    dummy_x = right_x + load_segment + DIFF_SPACE
    load_dummies = [mos(cell, "pfet_01v8", LOAD_W, LOAD_L, 1, -dummy_x - load_dummy, load_y, gate="top"),
                    mos(cell, "pfet_01v8", LOAD_W, LOAD_L, 1, dummy_x, load_y, gate="top")]
    row = [load_dummies[0], segments[0], middle, segments[1], load_dummies[1]]
    for left, right in zip(row, row[1:]):
        fill_gap(cell, "psdm", left.diff, right.diff)

    # n-well on vdda with its tap
    print("drawing taps and wells")
    well_tap = tap(cell, "n", load_dummies[0].diff.x0 - 0.2, middle.diff.y1 + TAP_GAP,
                   load_dummies[1].diff.x1 + 0.2, middle.diff.y1 + TAP_GAP + TAP_WIDTH)
    rect(cell, "nwell", well_tap.outline.x0, middle.diff.y0 - 0.18, well_tap.outline.x1, well_tap.outline.y1)

    # inverter and its tap cell in the band, input right over the decide line
    print("placing kit inverter")
    inverter_y = sink.diff.y1 + INVERTER_LIFT
    cell.add(gdstk.Reference(kit["sky130_fd_sc_hd__inv_1"], (INVERTER_X, inverter_y)))
    cell.add(gdstk.Reference(kit["sky130_fd_sc_hd__tapvpwrvgnd_1"], (INVERTER_X + 1.38, inverter_y)))

    # vss: tail, pair dummies, mirror sources and dummies down to the taps
    print("wiring vss")
    for strip in tail.strips[0::2] + [tail_dummies[0].strips[0], tail_dummies[1].strips[1]]:
        rect(cell, "met1", strip.x0, strip.y1 - 0.1, strip.x1, bottom_tap.cy)
    for dummy in tail_dummies:
        tie_dummy(cell, dummy, dummy.diff.y1 - 0.1, bottom_tap.cy)
    for strip in sink.strips[1::2]:
        rect(cell, "met1", strip.x0, top_tap.cy, strip.x1, strip.y0 + 0.1)
    for dummy in sink_dummies:
        tie_dummy(cell, dummy, top_tap.cy, dummy.diff.y0 + 0.1)
    for side in (-SIDE_X, SIDE_X):
        vertical(cell, "met1", side, bottom_tap.cy, top_tap.cy, 0.4)
    label(cell, "met1", "vss", bottom_tap.x0 + 0.3, bottom_tap.cy)

    # vdda: pfet sources and dummies up to the well tap
    print("wiring vdda")
    for strip in (segments[0].strips[1], middle.strips[1], middle.strips[3], segments[1].strips[1]):
        rect(cell, "met1", strip.x0, strip.y1 - 0.1, strip.x1, well_tap.metal.cy)
    for dummy in load_dummies:
        tie_dummy(cell, dummy, dummy.diff.y1 - 0.1, well_tap.metal.cy)
    label(cell, "met1", "vdda", well_tap.metal.x0 + 0.3, well_tap.metal.cy)

    # tail: unit drains up to both tail strips of the pair
    print("wiring tail")
    for drain in tail.strips[1::2]:
        via(cell, drain.cx, drain.y1 - 0.25, "met1", "met2")
        for strip in (strips[1], strips[3]):
            via(cell, drain.cx, strip.cy, "met1", "met2")
        vertical(cell, "met2", drain.cx, drain.y1 - 0.4, strips[1].cy + 0.15, 0.3)
    gate = tail.gates[0]
    rect(cell, "met1", -edge, gate.y0, gate.x0 + 0.1, gate.y1)
    label(cell, "met1", "vbn_disc", -edge + 0.3, gate.cy)

    # inputs: inp from the right to both A gates, vth from the left to the B gate bar
    print("wiring inp and vth")
    for gate in inp_gates:
        via(cell, gate.cx, gate.cy, "met1", "met2")
    inp_x = inp_gates[0].cx
    vertical(cell, "met2", inp_x, inp_gates[1].cy - 0.15, inp_gates[0].cy + 0.15, 0.3)
    inp = horizontal(cell, "met2", middle_y, inp_x, edge, 0.3)
    label(cell, "met2", "inp", edge - 0.3, inp.cy)
    via(cell, vth_gate.cx, vth_gate.cy, "met1", "met2")
    vth = horizontal(cell, "met2", vth_gate.cy, -edge, vth_gate.cx, 0.3)
    label(cell, "met2", "vth", -edge + 0.3, vth.cy)

    # filter capacitor over the pair, top plate trim_p and bottom plate trim_n
    print("drawing filter capacitor over the pair")
    capacitor = mim(cell, -FILTER_SIZE / 2, middle_y - FILTER_SIZE / 2, FILTER_SIZE, FILTER_SIZE)
    horizontal(cell, "met4", middle_y, -TRIM_P_X - 0.3, TRIM_P_X + 0.3, 0.8)

    # trim_n: middle pair drain, bottom plate and the middle pfet gate bar
    # Magic keeps via2 out of the capacitor, so the bottom plate reaches the risers on tabs.
    print("wiring trim_p and trim_n")
    bar_n = middle.gates[0]
    for sign in (-1, 1):
        x = sign * TRIM_N_X
        via(cell, x, middle_y, "met1", "met3")
        horizontal(cell, "met3", middle_y, min(x, sign * capacitor.capm.x1), max(x, sign * capacitor.capm.x1), 0.5)
        vertical(cell, "met2", x, middle_y - 0.15, bar_n.cy + 0.15, 0.3)
        via(cell, x, bar_n.cy, "met1", "met2")
    for drain in (middle.strips[0], middle.strips[4]):
        tie_strip_to_gate(cell, middle, drain)

    # trim_p: outer pair drains, top plate and the outer pfet gate bars
    for sign, segment in zip((-1, 1), segments):
        x = sign * TRIM_P_X
        bar_p = segment.gates[0]
        drain = segment.strips[2] if sign < 0 else segment.strips[0]
        tie_strip_to_gate(cell, segment, drain)
        rect(cell, "met1", min(drain.x0, x - 0.16), bar_p.cy - 0.16, max(drain.x1, x + 0.16), bar_p.cy + 0.16)
        for strip in (strips[0], strips[4]):
            via(cell, x, strip.cy, "met1", "met2")
        via(cell, x, middle_y, "met2", "met4")
        vertical(cell, "met2", x, strips[4].cy - 0.15, bar_p.cy + 0.15, 0.3)
        via(cell, x, bar_p.cy, "met1", "met2")
    band_y = (sink.gates[0].y1 + middle.gates[0].y0) / 2
    label(cell, "met2", "trim_p", -TRIM_P_X, band_y)
    label(cell, "met2", "trim_n", -TRIM_N_X, band_y)

    # mirror: each XM12 drain down to the end of the mirror gate bar, joined there by an XM13 drain
    print("wiring mirror and decide")
    bar_m = sink.gates[0]
    for copy, diode in ((segments[0].strips[0], sink.strips[0]), (segments[1].strips[2], sink.strips[4])):
        if diode.cx < 0:
            rect(cell, "met1", copy.cx - 0.15, bar_m.y0, bar_m.x0 + 0.1, bar_m.y1)
        else:
            rect(cell, "met1", bar_m.x1 - 0.1, bar_m.y0, copy.cx + 0.15, bar_m.y1)
        rect(cell, "met1", diode.x0, diode.y1 - 0.1, diode.x1, bar_m.y1)
        rect(cell, "met1", copy.cx - 0.15, bar_m.y0, copy.cx + 0.15, copy.y0 + 0.1)

    # decide: XM11 drain straight down to the XM14 drain, through the inverter input
    top = middle.strips[2]
    bottom = sink.strips[2]
    via(cell, top.cx, top.y0 + 0.25, "met1", "met2")
    via(cell, bottom.cx, bottom.y1 - 0.25, "met1", "met2")
    via(cell, INVERTER_X + 0.485, inverter_y + 1.195, "li", "met2")
    vertical(cell, "met2", top.cx, bottom.y1 - 0.4, top.y0 + 0.4, 0.3)

    # inverter rails, vss down to the pair tap, vddd and hit out on metal 3
    print("wiring inverter")
    right = INVERTER_X + 1.84
    horizontal(cell, "met1", inverter_y, INVERTER_X, right, 0.48)
    horizontal(cell, "met1", inverter_y + 2.72, INVERTER_X, right, 0.48)
    via(cell, RAIL_X, inverter_y, "met1", "met2")
    via(cell, RAIL_X, top_tap.cy, "met1", "met2")
    vertical(cell, "met2", RAIL_X, top_tap.cy, inverter_y, 0.3)
    via(cell, RAIL_X, inverter_y + 2.72, "met1", "met3")
    vddd = horizontal(cell, "met3", inverter_y + 2.72, RAIL_X, edge, 0.3)
    label(cell, "met3", "vddd", edge - 0.3, vddd.cy)
    pin_y = via(cell, INVERTER_X + 0.885, inverter_y + 1.9, "li", "met1")["met1"]
    horizontal(cell, "met1", pin_y.cy, pin_y.x0, HIT_X, 0.29)
    via(cell, HIT_X, pin_y.cy, "met1", "met3")
    hit = horizontal(cell, "met3", pin_y.cy, HIT_X, edge, 0.3)
    label(cell, "met3", "hit", edge - 0.3, hit.cy)

    return cell


def write_png(path):
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                                       "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    (x0, y0), (x1, y1) = gdstk.read_gds(GDS).top_level()[0].bounding_box()
    width = 1000
    view.save_image(path, width, max(200, int(width * (y1 - y0) / (x1 - x0)) + 40))


def main():
    parser = argparse.ArgumentParser(description="Draw the discriminator layout")
    parser.add_argument("--png", help="also write a picture of the layout to this file")
    arguments = parser.parse_args()

    # read the kit cells
    print("reading kit cells")
    kit = load_kit_cells()
    library = gdstk.Library("discriminator", unit=1e-6, precision=1e-9)
    cell = build(kit)
    library.add(cell, *kit.values())
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {os.path.relpath(GDS, ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
    if arguments.png:
        write_png(arguments.png)
        print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
