# preamp layout

import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import add, bounds, box, label, mim, mos, render, tap, via  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "preamp.gds")
PLOT = os.path.join(ROOT, "doc", "plots", "preamp_layout.png")

STRIP = 0.29
DIFF_SPACE = 0.27
WIRE = 0.3
LEFT = 2.0

# floor plan, diffusion edges in um
SOURCE_TAPS = (20.0, 23.04, 26.75)
MIRROR_Y = 18.0
MIRROR_RIGHT = 44.3
PAIR_Y = 14.0
INPUT_Y = 9.5
TAIL_Y = 6.5
CASCODE_P_AT = (70.0, 15.7)
CASCODE_N_AT = (68.5, 10.0)
FEEDBACK_Y = 10.0
COMPENSATION_AT = (80.5, 5.7)
# Magic keeps other metal 3 1.34 um from a MIM
ISLAND_CLEARANCE = 2.0
HIGH_Y = 14.55
DEEP_WELL = (93.4, 4.7, 99.6, 14.3)

# device sizes, W per finger
SOURCE_W, SOURCE_L, SOURCE_SLOTS = 0.5, 8.0, 12
MIRROR_W, MIRROR_L = 1.0, 4.0
PAIR_W, PAIR_L = 0.5, 4.0
TAIL_W, TAIL_L = 1.0, 8.0
INPUT_W, INPUT_L, INPUT_FINGERS = 5.0, 0.5, 4
CASCODE_P_W, CASCODE_L = 4.0, 1.0
CASCODE_N_W = 2.0
SINK_W, SINK_L = 0.5, 16.0
FOLLOWER_W, FOLLOWER_L = 5.0, 1.0
COMPENSATION_SIZE = 11.0


def rect(cell, layer, x0, y0, x1, y1):
    return add(cell, layer, box(x0, y0, x1, y1))


def vertical(cell, layer, x, y0, y1, width=WIRE):
    return rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, layer, y, x0, x1, width=WIRE):
    return rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def extend(cell, strip, y):
    """Stretch a strip's metal 1 to height y."""
    return rect(cell, "met1", strip.x0, min(y, strip.y0), strip.x1, max(y, strip.y1))


def pitch(length):
    return STRIP + length


def width(fingers, length):
    return fingers * pitch(length) + STRIP


def tie_dummy(cell, dummy, y):
    """Join a dummy's strips and gate to a supply line at height y on metal 1."""
    gate = dummy.gates[0]
    for strip in dummy.strips:
        extend(cell, strip, gate.cy)
    rect(cell, "met1", dummy.strips[0].x0, min(gate.y0, y), dummy.strips[-1].x1, max(gate.y1, y))


def source_row(cell, y, gate, spare, active):
    """One row of the folding source between abutted dummies that share its end strips."""
    step = pitch(SOURCE_L)
    left = mos(cell, "pfet_01v8", SOURCE_W, SOURCE_L, spare, LEFT, y, gate=gate)
    main = mos(cell, "pfet_01v8", SOURCE_W, SOURCE_L, active, LEFT + spare * step, y, gate=gate)
    right = mos(cell, "pfet_01v8", SOURCE_W, SOURCE_L, spare, LEFT + (spare + active) * step, y, gate=gate)
    return main, (left, right)


def tie_spare(cell, dummies, supply_y, bar_y):
    """Put every strip of the end dummies on the supply tap and their gates on the outer strip."""
    left, right = dummies
    for dummy, outer in ((left, left.strips[0]), (right, right.strips[-1])):
        for strip in dummy.strips:
            extend(cell, strip, supply_y)
        extend(cell, outer, bar_y)
        gate = dummy.gates[0]
        rect(cell, "met1", min(outer.x0, gate.x0), gate.y0, max(outer.x1, gate.x1), gate.y1)


def bridge(cell, devices, layer, margin):
    """Cover a device and its dummies with one implant, so no narrow gap is left between them."""
    return add(cell, layer, bounds([device.diff for device in devices]).grow(margin))


def draw_source(cell):
    """Folding source XM2: 38 fingers of 0.5/8 in four rows, with dummies at the row ends."""
    print("preamp: folding source array")
    right = LEFT + width(SOURCE_SLOTS, SOURCE_L)
    taps = [tap(cell, "n", LEFT, y, right, y + 0.41) for y in SOURCE_TAPS]

    # Pair the first two rows on one gate bar
    first_y = SOURCE_TAPS[0] + 0.81
    third_y = SOURCE_TAPS[1] + 0.81
    plan = [(first_y, "top", 1, 10, 0, True), (first_y + 1.33, "bottom", 1, 10, 1, False),
            (third_y, "top", 1, 10, 1, True), (third_y + 2.0, "bottom", 2, 8, 2, True)]
    buses, bars = [], []
    for y, gate, spare, active, supply_index, own_bar in plan:
        main, dummies = source_row(cell, y, gate, spare, active)
        supply = taps[supply_index].metal
        tie_spare(cell, dummies, supply.cy, main.gates[0].cy)
        for strip in main.sources:
            extend(cell, strip, supply.cy)
        for strip in main.drains:
            via(cell, strip.cx, strip.cy, "met1", "met2")
        buses.append(horizontal(cell, "met2", main.diff.cy, main.drains[0].cx - 0.16,
                                main.drains[-1].cx + 0.16, 0.32))
        if own_bar:
            bars.append(main.gates[0])

    # Join the gate bars on the left in metal 2
    gate_x = LEFT - 1.05
    for bar in bars:
        via(cell, bar.x0 + 0.145, bar.cy, "met1", "met2")
        horizontal(cell, "met2", bar.cy, gate_x - 0.16, bar.x0 + 0.3, 0.32)
    gate_line = vertical(cell, "met2", gate_x, bars[0].cy - 0.16, bars[-1].cy + 0.16, 0.32)
    label(cell, "met2", "vbp_src", gate_x, gate_line.cy)

    # Join the supply taps on the right
    supply_x = right + 0.7
    for strip_tap in taps:
        rect(cell, "met1", strip_tap.metal.x0, strip_tap.metal.y0, supply_x + 0.15, strip_tap.metal.y1)
    add(cell, "nwell", box(LEFT - 0.4, SOURCE_TAPS[0] - 0.4, right + 0.4, SOURCE_TAPS[-1] + 0.81))
    return {"taps": taps, "buses": buses, "right": right, "supply_x": supply_x}


def draw_mirror(cell, source):
    """Krummenacher mirror XMP1-4 in one diffusion, with dummies."""
    print("preamp: krummenacher mirror row")
    y = MIRROR_Y

    # Align the in strip with the spine, which the pair and the input device hang from
    x = MIRROR_RIGHT - width(4, MIRROR_L)
    row = mos(cell, "pfet_01v8", MIRROR_W, MIRROR_L, 4, x, y, gate="bottom")
    left_x = x - DIFF_SPACE - width(1, MIRROR_L)
    dummies = [mos(cell, "pfet_01v8", MIRROR_W, MIRROR_L, 1, left_x, y, gate="top"),
               mos(cell, "pfet_01v8", MIRROR_W, MIRROR_L, 1, row.diff.x1 + DIFF_SPACE, y, gate="top")]
    bridge(cell, [row] + dummies, "psdm", 0.125)
    supply = source["taps"][0].metal
    for dummy in dummies:
        tie_dummy(cell, dummy, supply.cy)

    # Strips: mirror, vdda, two inner nodes, in
    mirror, vdda, _, _, input_strip = row.strips
    extend(cell, vdda, supply.cy)
    bar = row.gates[0]
    rect(cell, "met1", mirror.x0, bar.y0, bar.x0 + 0.2, bar.y1)
    extend(cell, mirror, bar.y0)
    via(cell, input_strip.cx, input_strip.cy, "met1", "met2")
    return {"row": row, "bar": bar, "input": input_strip}


def draw_cascode_p(cell, source):
    """PMOS cascode XM3 as one 4 um finger: fold, high."""
    print("preamp: pmos cascode")
    device = mos(cell, "pfet_01v8", CASCODE_P_W, CASCODE_L, 1, *CASCODE_P_AT, gate="bottom")
    fold, high = device.strips
    via(cell, fold.cx, device.diff.cy, "met1", "met2")
    vertical(cell, "met2", fold.cx, device.diff.cy, source["buses"][0].y1, 0.32)
    via(cell, high.cx, device.diff.cy, "met1", "met2")
    label(cell, "met1", "vbp_cas", device.gates[0].cx, device.gates[0].cy)

    # Well under the mirror row and the cascode
    add(cell, "nwell", box(LEFT - 0.4, MIRROR_Y - 1.0, device.diff.x1 + 0.5, 20.5))
    add(cell, "nwell", box(device.diff.x0 - 0.5, device.diff.y0 - 0.5, device.diff.x1 + 0.5, 20.5))
    return {"device": device, "high": high}


def draw_pair(cell, mirror):
    """Krummenacher pair XMK1 (A, gate fb) and XMK2 (B, gate vref) as ABBA, with dummies."""
    print("preamp: krummenacher pair ABBA")
    y = PAIR_Y
    x = mirror["input"].cx - STRIP / 2 - 2 * pitch(PAIR_L)
    first = mos(cell, "nfet_01v8", PAIR_W, PAIR_L, 1, x, y, gate="bottom")
    middle = mos(cell, "nfet_01v8", PAIR_W, PAIR_L, 2, x + pitch(PAIR_L), y, gate="top")
    last = mos(cell, "nfet_01v8", PAIR_W, PAIR_L, 1, x + 3 * pitch(PAIR_L), y, gate="bottom")
    strips = first.strips + middle.strips[1:] + last.strips[1:]
    dummy_width = width(1, PAIR_L)
    dummies = [mos(cell, "nfet_01v8", PAIR_W, PAIR_L, 1, x - DIFF_SPACE - dummy_width, y, gate="bottom"),
               mos(cell, "nfet_01v8", PAIR_W, PAIR_L, 1, last.diff.x1 + DIFF_SPACE, y, gate="top")]
    bridge(cell, [first, middle, last] + dummies, "nsdm", 0.125)

    # Tie the left dummy to its own tap
    bar_y = first.gates[0].cy
    left_tap = tap(cell, "p", dummies[0].diff.x0 - 0.4 - 0.41, y - 0.5, dummies[0].diff.x0 - 0.4, y + 1.0)
    dummy = dummies[0]
    for strip in dummy.strips:
        extend(cell, strip, bar_y - 0.145)
    gate = dummy.gates[0]
    rect(cell, "met1", left_tap.metal.x0, gate.y0, dummy.strips[-1].x1, gate.y1)

    # Join the A gates below for fb
    fb = rect(cell, "met1", first.gates[0].x0, first.gates[0].y0, last.gates[0].x1, first.gates[0].y1)
    label(cell, "met1", "fb", first.gates[0].cx, fb.cy)

    # Join the tail strips and the mirror strips above
    tail_y = y + PAIR_W + 1.0
    mirror_y = tail_y + 0.6
    for strip in (strips[1], strips[3]):
        extend(cell, strip, tail_y + 0.15)
    tail = horizontal(cell, "met1", tail_y, strips[1].x0, strips[3].x1)
    for strip in (strips[0], strips[4]):
        extend(cell, strip, mirror_y + 0.15)
    mirror_line = horizontal(cell, "met1", mirror_y, mirror["bar"].x0 + 3.0, strips[4].x1)
    vertical(cell, "met1", mirror["bar"].x0 + 3.15, mirror_line.y0, mirror["bar"].y1)

    # Take in from the centre strip and vref from the B gates
    via(cell, strips[2].cx, strips[2].cy, "met1", "met2")
    vref_gate = middle.gates[0]
    vref_x = middle.diff.x1 - STRIP - PAIR_L / 2
    via(cell, vref_x, vref_gate.cy, "met1", "met2")
    vref_line = horizontal(cell, "met2", vref_gate.cy, vref_x - 0.16, dummies[1].diff.x1, 0.32)
    label(cell, "met2", "vref", vref_line.x1 - 0.3, vref_line.cy)
    tail_via = via(cell, strips[1].cx, tail.cy, "met1", "met2")
    return {"strips": strips, "fb": fb, "tail": tail, "tail_via": tail_via, "left_tap": left_tap,
            "right_dummy": dummies[1], "y": y}


def draw_input(cell, pair, source, mirror):
    """Input device XM1, four 5/0.5 fingers between dummies."""
    print("preamp: input device")
    y = INPUT_Y
    dummy_width = width(1, INPUT_L)
    x = pair["right_dummy"].diff.x1 + 1.0 + dummy_width + DIFF_SPACE
    device = mos(cell, "nfet_01v8_lvt", INPUT_W, INPUT_L, INPUT_FINGERS, x, y, gate="bottom")
    dummies = [mos(cell, "nfet_01v8_lvt", INPUT_W, INPUT_L, 1, x - DIFF_SPACE - dummy_width, y, gate="top"),
               mos(cell, "nfet_01v8_lvt", INPUT_W, INPUT_L, 1, device.diff.x1 + DIFF_SPACE, y, gate="top")]
    bridge(cell, [device] + dummies, "nsdm", 0.125)
    bridge(cell, [device] + dummies, "lvtn", 0.18)

    # Tie these dummies and the pair's right dummy to one tap above
    ground = tap(cell, "p", pair["right_dummy"].diff.x0, y + INPUT_W + 0.9, dummies[1].diff.x1 + 0.8,
                 y + INPUT_W + 1.31)
    for dummy in dummies + [pair["right_dummy"]]:
        tie_dummy(cell, dummy, ground.metal.cy)
    for strip in device.sources:
        extend(cell, strip, ground.metal.cy)

    # Carry fold up to the source array
    top_bus = source["buses"][-1]
    for strip in device.drains:
        via(cell, strip.cx, strip.cy, "met1", "met2")
        vertical(cell, "met2", strip.cx, strip.cy, top_bus.y1, 0.32)

    # Bring in down the spine to the gate
    spine_x = mirror["input"].cx
    gate = device.gates[0]
    via(cell, gate.x0 + 0.145, gate.cy, "met1", "met2")
    horizontal(cell, "met2", gate.cy, spine_x - 0.16, gate.x0 + 0.3, 0.32)
    spine = vertical(cell, "met2", spine_x, gate.cy - 0.16, mirror["input"].cy + 0.16, 0.32)
    label(cell, "met2", "in", spine_x, pair["y"] + 2.2)
    return {"device": device, "ground": ground, "spine": spine}


def draw_feedback(cell, pair, spine):
    """Feedback capacitor XCF: top plate on in, plate on fb."""
    print("preamp: feedback capacitor")
    capacitor = mim(cell, spine.cx - 1.8 - 2.0, FEEDBACK_Y, 2.0, 2.0)
    island_y = capacitor.capm.cy
    rect(cell, "met4", capacitor.top.x0, island_y - 0.25, spine.cx + 0.25, island_y + 0.25)
    via(cell, spine.cx, island_y, "met2", "met4")

    # Strap the plate out to a stack down to fb
    stack_x = capacitor.plate.x0 - 1.2
    rect(cell, "met3", stack_x - 0.3, island_y - 0.3, capacitor.plate.x0 + 0.1, island_y + 0.3)
    via(cell, stack_x, island_y, "met1", "met3")
    vertical(cell, "met1", stack_x, island_y, pair["fb"].y1)
    return capacitor


def draw_tail(cell, pair, sinks):
    """Krummenacher tail XMT1-5, one series stack."""
    print("preamp: krummenacher tail stack")
    device = mos(cell, "nfet_01v8", TAIL_W, TAIL_L, 5, LEFT, TAIL_Y, gate="bottom")
    ground, drain = device.strips[0], device.strips[-1]
    extend(cell, ground, sinks["middle"].metal.cy)
    via(cell, drain.cx, drain.cy, "met1", "met2")
    tail_x = pair["tail_via"]["met2"].cx
    vertical(cell, "met2", tail_x, drain.cy - 0.16, pair["tail"].cy, 0.32)
    horizontal(cell, "met2", drain.cy, tail_x - 0.16, drain.cx + 0.16, 0.32)
    label(cell, "met1", "vbn_krum", device.gates[0].cx, device.gates[0].cy)
    return device


def draw_sinks(cell):
    """Sink units XM7A-D (out) and XM5A-D (sink) on one shared gate bar."""
    print("preamp: sink units")
    x = LEFT + width(SOURCE_SLOTS, SOURCE_L) - width(4, SINK_L)
    bottom = tap(cell, "p", LEFT, 0.3, LEFT + width(SOURCE_SLOTS, SOURCE_L), 0.71)
    follower_units = mos(cell, "nfet_01v8", SINK_W, SINK_L, 4, x, 1.11, gate="top")
    folded_units = mos(cell, "nfet_01v8", SINK_W, SINK_L, 4, x, 1.11 + 1.33, gate="bottom")
    middle = tap(cell, "p", LEFT, 3.34, LEFT + width(SOURCE_SLOTS, SOURCE_L), 3.75)

    # Sources down and up to the taps, drains on metal 2
    for strip in follower_units.sources:
        extend(cell, strip, bottom.metal.cy)
    for strip in folded_units.sources:
        extend(cell, strip, middle.metal.cy)
    lines = []
    for units in (follower_units, folded_units):
        for strip in units.drains:
            via(cell, strip.cx, strip.cy, "met1", "met2")
        lines.append(horizontal(cell, "met2", units.drains[0].cy, units.drains[0].cx - 0.16,
                                units.drains[-1].cx + 0.16, 0.32))
    out_line, sink_line = lines
    label(cell, "met1", "vbn_snk", follower_units.gates[0].cx, follower_units.gates[0].cy)
    label(cell, "met1", "vss", bottom.metal.x0 + 0.5, bottom.metal.cy)

    # Join the two ground taps on the left
    vertical(cell, "met1", LEFT + 1.0, bottom.metal.cy, middle.metal.cy)
    return {"bottom": bottom, "middle": middle, "out": out_line, "sink": sink_line}


def draw_cascode_n(cell, sinks):
    """NMOS cascode XM4: sink, high."""
    print("preamp: nmos cascode")
    device = mos(cell, "nfet_01v8", CASCODE_N_W, CASCODE_L, 1, *CASCODE_N_AT, gate="top")
    sink, high = device.strips
    via(cell, sink.cx, sink.cy, "met1", "met2")
    vertical(cell, "met2", sink.cx, sinks["sink"].y0, sink.cy, 0.32)
    via(cell, high.cx, high.cy, "met1", "met2")
    label(cell, "met1", "vbn_cas", device.gates[0].cx, device.gates[0].cy)
    return {"device": device, "high": high}


def draw_follower(cell, sinks, source):
    """Follower XM6 in its own p-well: deep n-well, n-well ring on vdda, p-well tied to out."""
    print("preamp: follower in isolated p-well")
    deep = box(*DEEP_WELL)
    hole = deep.grow(-1.2)
    outer = deep.grow(0.4)
    add(cell, "dnwell", deep)
    for part in (box(outer.x0, outer.y0, outer.x1, hole.y0), box(outer.x0, hole.y1, outer.x1, outer.y1),
                 box(outer.x0, outer.y0, hole.x0, outer.y1), box(hole.x1, outer.y0, outer.x1, outer.y1)):
        add(cell, "nwell", part)
    ring_tap = tap(cell, "n", hole.x1 + 0.55, hole.y0 + 0.1, hole.x1 + 0.96, hole.y1 - 0.1)

    # Device and body tap inside the hole
    y = hole.y0 + 0.6
    body = tap(cell, "p", hole.x0 + 0.6, y, hole.x0 + 1.01, y + FOLLOWER_W)
    device = mos(cell, "nfet_01v8_lvt", FOLLOWER_W, FOLLOWER_L, 1, body.outline.x1 + 0.3, y, gate="top")
    out, drain = device.strips
    rect(cell, "met1", drain.x0, drain.cy - 0.15, ring_tap.metal.x1, drain.cy + 0.15)
    join_y = y - 0.35
    extend(cell, out, join_y - 0.15)
    rect(cell, "met1", body.metal.x0, join_y - 0.2, out.x1, join_y + 0.2)
    extend(cell, body.metal, join_y)

    # Take out to the sink units on metal 2
    out_x = source["right"] - 1.0
    via(cell, body.metal.cx + 0.4, join_y, "met1", "met2")
    horizontal(cell, "met2", join_y, body.metal.cx + 0.24, out_x + 0.16, 0.32)
    out_line = vertical(cell, "met2", out_x, sinks["out"].y0, join_y + 0.16, 0.32)
    rect(cell, "met2", sinks["out"].x1 - 0.2, sinks["out"].y0, out_x + 0.16, sinks["out"].y1)
    label(cell, "met2", "out", out_x, (sinks["middle"].metal.y1 + join_y) / 2)

    # Tie the ring to the supply line
    supply_x = source["supply_x"]
    rect(cell, "met1", ring_tap.metal.x0, ring_tap.metal.y1 - 0.3, supply_x + 0.15, ring_tap.metal.y1)
    vertical(cell, "met1", supply_x, ring_tap.metal.y1 - 0.3, source["taps"][-1].metal.y1)
    label(cell, "met1", "vdda", supply_x, source["taps"][0].metal.cy)
    gate = device.gates[0]
    via(cell, gate.cx, gate.cy, "met1", "met2")
    return {"gate": gate}


def draw_compensation(cell, sinks):
    """Compensation capacitor XCC: top plate on high, plate on vss, over the high line."""
    print("preamp: compensation capacitor")
    capacitor = mim(cell, *COMPENSATION_AT, COMPENSATION_SIZE, COMPENSATION_SIZE)
    strap_x = capacitor.capm.cx
    rect(cell, "met3", strap_x - 0.5, sinks["middle"].metal.cy - 0.3, strap_x + 0.5, capacitor.plate.y0 + 0.1)
    via(cell, strap_x, sinks["middle"].metal.cy, "met1", "met3")

    # Strap the top plate left to an island clear of the plate
    island_y = HIGH_Y
    island_x = capacitor.capm.x0 - ISLAND_CLEARANCE
    rect(cell, "met4", island_x - 0.25, island_y - 0.25, capacitor.top.x0 + 0.1, island_y + 0.25)
    via(cell, island_x, island_y, "met2", "met4")
    return {"capacitor": capacitor, "island_y": island_y}


def draw_high(cell, cascode_p, cascode_n, follower, compensation):
    """Join high: both cascode drains, the follower gate and the compensation top plate."""
    y = compensation["island_y"]
    vertical(cell, "met2", cascode_p["high"].cx, y - 0.16, cascode_p["high"].cy, 0.32)
    vertical(cell, "met2", cascode_n["high"].cx, cascode_n["high"].cy, y + 0.16, 0.32)
    vertical(cell, "met2", follower["gate"].cx, follower["gate"].cy, y + 0.16, 0.32)
    horizontal(cell, "met2", y, cascode_n["high"].cx - 0.16, follower["gate"].cx + 0.16, 0.32)


def build():
    library = gdstk.Library("preamp")
    cell = library.new_cell("preamp")
    source = draw_source(cell)
    mirror = draw_mirror(cell, source)
    cascode_p = draw_cascode_p(cell, source)
    pair = draw_pair(cell, mirror)
    inputs = draw_input(cell, pair, source, mirror)
    draw_feedback(cell, pair, inputs["spine"])
    sinks = draw_sinks(cell)
    draw_tail(cell, pair, sinks)
    cascode_n = draw_cascode_n(cell, sinks)
    follower = draw_follower(cell, sinks, source)
    compensation = draw_compensation(cell, sinks)
    draw_high(cell, cascode_p, cascode_n, follower, compensation)

    # Tie the input device's ground tap down to the sink taps
    ground = inputs["ground"].metal
    vertical(cell, "met1", ground.x1 + 0.3, sinks["middle"].metal.y0, ground.y1)
    rect(cell, "met1", ground.x1 - 0.2, ground.y0, ground.x1 + 0.45, ground.y1)

    # Tie the pair's left dummy tap down on metal 2
    left = pair["left_tap"].metal
    via(cell, left.cx, left.cy, "met1", "met2")
    vertical(cell, "met2", left.cx, sinks["middle"].metal.cy, left.cy, 0.32)
    via(cell, left.cx, sinks["middle"].metal.cy, "met1", "met2")
    return library, cell


def main():
    parser = argparse.ArgumentParser(description="Draw the preamp layout")
    parser.add_argument("--png", action="store_true", help="also render doc/plots/preamp_layout.png")
    arguments = parser.parse_args()

    library, cell = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"preamp: wrote {os.path.relpath(GDS, ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if arguments.png:
        render(GDS, PLOT)
        print(f"preamp: wrote {os.path.relpath(PLOT, ROOT)}")


if __name__ == "__main__":
    main()
