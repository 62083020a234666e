# discriminator layout

import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import add, bounds, box, label, mos, tap, via  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "discriminator.gds")
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__tapvpwrvgnd_1")

PAIR_W, PAIR_L = 20.0, 1.0
MIRROR_W, MIRROR_L = 8.0, 4.0
UNIT_W, UNIT_L = 2.0, 2.0
GAIN_W, GAIN_L = 0.74, 1.0
STRIP = 0.29
DIFF_SPACE = 0.27


def even(value):
    """Round to 10 nm, so a tap's cut row centres on the 5 nm grid."""
    return round(value, 2)


def rect(cell, layer, x0, y0, x1, y1):
    return add(cell, layer, box(x0, y0, x1, y1))


def vertical(cell, layer, x, y0, y1, width):
    return rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, layer, y, x0, x1, width):
    return rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def tie_dummy(cell, dummy, outer, tap_metal):
    """Join a pair dummy's strips, bottom gate and the tap beside it on metal 1."""
    gate = dummy.gates[0]
    strips = dummy.strips
    tie = rect(cell, "met1", min(tap_metal.x0, gate.x0), gate.y0,
               max(tap_metal.x1, gate.x1), strips[outer].y0 + 0.1)
    rect(cell, "met1", min(tap_metal.x0, strips[0].x0), dummy.diff.cy - 0.15,
         max(tap_metal.x1, strips[1].x1), dummy.diff.cy + 0.15)
    return tie


def tie_top_gate(cell, device, outer):
    """Join a top gate bar to one outer strip on metal 1."""
    gate = device.gates[-1]
    strip = device.strips[outer]
    if strip.cx < gate.x0:
        rect(cell, "met1", strip.x0, gate.y0, gate.x0 + 0.1, gate.y1)
    else:
        rect(cell, "met1", gate.x1 - 0.1, gate.y0, strip.x1, gate.y1)
    rect(cell, "met1", strip.x0, strip.y1 - 0.1, strip.x1, gate.y1)


def load_kit_cells():
    kit = gdstk.read_gds(KIT_GDS)
    return {found.name: found for found in kit.cells if found.name in KIT_CELLS}


def build(kit):
    cell = gdstk.Cell("discriminator")

    # anchors
    pitch_pair = STRIP + PAIR_L
    pitch_unit = STRIP + UNIT_L
    pitch_mirror = STRIP + MIRROR_L
    pair_x, pair_y = 7.0, 4.5
    bias_x, bias_y = pair_x - 2.0, 0.7
    mirror_x, mirror_y = pair_x + 2 * pitch_pair - 2 * pitch_mirror, pair_y + PAIR_W + 1.5
    mirror_dummy_width = 2 * STRIP + MIRROR_L
    gain_x = mirror_x + 4 * pitch_mirror + STRIP + DIFF_SPACE + mirror_dummy_width + 1.0
    gain_y = mirror_y + 2.5
    left = even(mirror_x - DIFF_SPACE - mirror_dummy_width - 0.7)

    # bias row
    print("drawing tail and sink units with dummies")
    bias = mos(cell, "nfet_01v8", UNIT_W, UNIT_L, 6, bias_x, bias_y, gate="top")
    bias_dummies = [mos(cell, "nfet_01v8", UNIT_W, UNIT_L, 1, bias_x - pitch_unit, bias_y, gate="top"),
                    mos(cell, "nfet_01v8", UNIT_W, UNIT_L, 1, bias_x + 6 * pitch_unit, bias_y, gate="top")]

    # input pair, A B B A
    print("drawing input pair ABBA with dummies")
    pair_a1 = mos(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, 1, pair_x, pair_y, gate="top")
    pair_b = mos(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, 2, pair_x + pitch_pair, pair_y, gate="bottom")
    pair_a2 = mos(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, 1, pair_x + 3 * pitch_pair, pair_y, gate="top")
    pair = pair_a1.strips + pair_b.strips[1:] + pair_a2.strips[1:]
    dummy_width = 2 * STRIP + PAIR_L
    pair_dummies = [
        mos(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, 1, pair_x - DIFF_SPACE - dummy_width, pair_y, gate="bottom"),
        mos(cell, "nfet_01v8_lvt", PAIR_W, PAIR_L, 1, pair_a2.diff.x1 + DIFF_SPACE, pair_y, gate="bottom"),
    ]

    # Fill the implant gaps beside the pair, which are narrower than the implant spacing.
    for dummy in pair_dummies:
        gap = bounds([dummy.diff, pair_a1.diff if dummy.diff.x1 < pair_x else pair_a2.diff])
        rect(cell, "nsdm", gap.x0, gap.y0 - 0.125, gap.x1, gap.y1 + 0.125)

    # mirror, A B B A on one gate
    print("drawing mirror ABBA")
    mirror = mos(cell, "pfet_01v8", MIRROR_W, MIRROR_L, 4, mirror_x, mirror_y, gate="top")
    mirror_dummies = [
        mos(cell, "pfet_01v8", MIRROR_W, MIRROR_L, 1, mirror_x - DIFF_SPACE - mirror_dummy_width, mirror_y,
            gate="top"),
        mos(cell, "pfet_01v8", MIRROR_W, MIRROR_L, 1, mirror.diff.x1 + DIFF_SPACE, mirror_y, gate="top"),
    ]
    for dummy in mirror_dummies:
        gap = bounds([dummy.diff, mirror.diff])
        rect(cell, "psdm", gap.x0, gap.y0 - 0.125, gap.x1, gap.y1 + 0.125)

    # gain device
    print("drawing gain device")
    gain = mos(cell, "pfet_01v8", GAIN_W, GAIN_L, 1, gain_x, gain_y, gate="bottom")

    # inverter and its tap cell
    print("placing kit inverter")
    stage_x = gain.strips[1].cx
    inverter_x = even(pair_dummies[1].diff.x1 + DIFF_SPACE + 0.41 + 1.5)
    inverter_y = pair_y + 9.0
    cell.add(gdstk.Reference(kit["sky130_fd_sc_hd__inv_1"], (inverter_x, inverter_y)))
    cell.add(gdstk.Reference(kit["sky130_fd_sc_hd__tapvpwrvgnd_1"], (inverter_x + 1.38, inverter_y)))
    right = even(gain.diff.x1 + 1.0)

    # substrate taps
    print("drawing taps and wells")
    bottom = tap(cell, "p", left, 0.0, right, 0.41)
    column_low, column_high = pair_y - 0.56, pair_y + PAIR_W
    tap_left = tap(cell, "p", pair_dummies[0].diff.x0 - DIFF_SPACE - 0.41, column_low,
                   pair_dummies[0].diff.x0 - DIFF_SPACE, column_high)
    tap_right = tap(cell, "p", pair_dummies[1].diff.x1 + DIFF_SPACE, column_low,
                    pair_dummies[1].diff.x1 + DIFF_SPACE + 0.41, column_high)

    # n-well on vdda with its tap
    well_top = mirror_y + MIRROR_W + 1.0
    well_left = mirror_dummies[0].diff.x0
    top = tap(cell, "n", even(well_left - 0.3), well_top, even(gain.diff.x1 + 0.3), well_top + 0.41)
    rect(cell, "nwell", well_left - 0.5, mirror_y - 0.4, gain.diff.x1 + 0.5, well_top + 0.41 + 0.3)

    # vss: bias strips and dummies down to the substrate strip
    print("wiring vss")
    vss_strips = [bias.strips[index] for index in (0, 2, 4, 6)]
    vss_strips += [bias_dummies[0].strips[0], bias_dummies[1].strips[1]]
    for strip in vss_strips:
        rect(cell, "met1", strip.x0, bottom.metal.y0, strip.x1, strip.y0 + 0.1)
    tie_top_gate(cell, bias_dummies[0], 0)
    tie_top_gate(cell, bias_dummies[1], 1)
    ties = [tie_dummy(cell, pair_dummies[0], 0, tap_left.metal),
            tie_dummy(cell, pair_dummies[1], 1, tap_right.metal)]
    for tie, strip in zip(ties, (bias.strips[0], bias.strips[4])):
        via(cell, strip.cx, tie.y0 + 0.2, "met1", "met2")
        via(cell, strip.cx, bias_y + 1.5, "met1", "met2")
        vertical(cell, "met2", strip.cx, bias_y + 1.5, tie.y0 + 0.2, 0.32)

    # tail
    print("wiring tail")
    tail_low, tail_high = bias_y + 1.0, pair_y + 0.6
    for strip in (bias.strips[1], bias.strips[3]):
        via(cell, strip.cx, tail_low, "met1", "met2")
    horizontal(cell, "met2", tail_low, bias.strips[1].cx, bias.strips[3].cx, 0.32)
    for strip in (pair[1], pair[3]):
        via(cell, strip.cx, tail_high, "met1", "met2")
    horizontal(cell, "met2", tail_high, pair[1].cx, pair[3].cx, 0.32)
    tail_x = (pair[1].cx + pair[2].cx) / 2
    vertical(cell, "met2", tail_x, tail_low, tail_high, 0.32)

    # inputs
    print("wiring inp and vth")
    gate_a = [pair_a1.gates[-1], pair_a2.gates[-1]]
    for gate in gate_a:
        via(cell, gate.cx, gate.cy, "met1", "met2")
    inp = horizontal(cell, "met2", gate_a[0].cy, left, gate_a[1].cx, 0.32)
    label(cell, "met2", "inp", left + 0.2, inp.cy)
    gate_b = pair_b.gates[0]
    vth_y = pair_y - 0.9
    vertical(cell, "met1", pair[2].cx + 0.3, vth_y - 0.15, gate_b.y1, 0.3)
    vth = horizontal(cell, "met1", vth_y, left, pair[2].cx + 0.45, 0.3)
    label(cell, "met1", "vth", left + 0.2, vth.cy)
    label(cell, "met1", "vbn_disc", bias.gates[-1].cx, bias.gates[-1].cy)

    # mirror dummies to vdda
    for dummy, outer in zip(mirror_dummies, (0, 1)):
        tie_top_gate(cell, dummy, outer)
        for strip in dummy.strips:
            rect(cell, "met1", strip.x0, strip.y1 - 0.1, strip.x1, top.metal.y1)

    # trim_p: pair and mirror outer strips on one bus
    print("wiring trim_p and trim_n")
    trim_p_y = pair_y + PAIR_W + 1.0
    for strip in (pair[0], pair[4]):
        rect(cell, "met1", strip.x0, strip.y1 - 0.1, strip.x1, trim_p_y + 0.16)
        via(cell, strip.cx, trim_p_y, "met1", "met2")
    for strip in (mirror.strips[0], mirror.strips[4]):
        rect(cell, "met1", strip.x0, trim_p_y - 0.16, strip.x1, strip.y0 + 0.1)
        via(cell, strip.cx, trim_p_y, "met1", "met2")
    trim_p = horizontal(cell, "met2", trim_p_y, mirror.strips[0].cx, mirror.strips[4].cx, 0.32)
    label(cell, "met2", "trim_p", trim_p.x0 + 0.3, trim_p.cy)
    tie_top_gate(cell, mirror, 0)
    tie_top_gate(cell, mirror, 4)

    # trim_n: pair inner drain straight up to the mirror inner drain, then to the gain gate
    trim_n = rect(cell, "met1", pair[2].x0, pair[2].y1 - 0.1, pair[2].x1, mirror.strips[2].y0 + 0.1)
    label(cell, "met1", "trim_n", trim_n.cx, trim_n.cy)
    gain_gate = gain.gates[0]
    via(cell, mirror.strips[2].cx, gain_gate.cy, "met1", "met2")
    via(cell, gain_gate.cx, gain_gate.cy, "met1", "met2")
    horizontal(cell, "met2", gain_gate.cy, mirror.strips[2].cx, gain_gate.cx, 0.32)

    # vdda
    print("wiring vdda")
    vdda_y = mirror_y + 6.0
    for strip in (mirror.strips[1], mirror.strips[3]):
        via(cell, strip.cx, vdda_y, "met1", "met2")
    source = gain.strips[0]
    rect(cell, "met1", source.x0, source.y1 - 0.1, source.x1, vdda_y + 0.16)
    via(cell, source.cx, vdda_y, "met1", "met2")
    horizontal(cell, "met2", vdda_y, mirror.strips[1].cx, source.cx, 0.32)
    via(cell, source.cx, top.metal.cy, "met1", "met2")
    vertical(cell, "met2", source.cx, vdda_y, top.metal.cy, 0.32)
    label(cell, "met1", "vdda", top.metal.x0 + 0.3, top.metal.cy)

    # stage: sinks, gain drain and inverter input
    print("wiring stage and inverter")
    drain = gain.strips[1]
    via(cell, drain.cx, drain.cy, "met1", "met2")
    via(cell, bias.strips[5].cx, tail_low, "met1", "met2")
    horizontal(cell, "met2", tail_low, bias.strips[5].cx, stage_x, 0.32)
    vertical(cell, "met2", stage_x, tail_low, drain.cy, 0.32)
    pin_a = via(cell, inverter_x + 0.485, inverter_y + 1.195, "li", "met1")["met1"]
    via(cell, stage_x, pin_a.cy, "met1", "met2")
    horizontal(cell, "met1", pin_a.cy, pin_a.x0, stage_x, 0.29)

    # hit, vddd and the inverter ground
    pin_y = via(cell, inverter_x + 0.885, inverter_y + 1.9, "li", "met1")["met1"]
    hit = horizontal(cell, "met1", pin_y.cy, pin_y.x0, right, 0.29)
    label(cell, "met1", "hit", right - 0.2, hit.cy)
    vddd = horizontal(cell, "met1", inverter_y + 2.72, inverter_x, right, 0.48)
    label(cell, "met1", "vddd", right - 0.2, vddd.cy)
    horizontal(cell, "met1", inverter_y, tap_right.metal.x0, inverter_x + 1.84, 0.48)
    label(cell, "met1", "vss", bottom.metal.x0 + 0.3, bottom.metal.cy)

    return cell


def write_png(path):
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                                       "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 560, 800)


def main():
    parser = argparse.ArgumentParser(description="Draw the discriminator layout")
    parser.add_argument("--png", help="also write a picture of the layout to this file")
    arguments = parser.parse_args()

    # read the kit cells
    print("reading kit cells")
    kit = load_kit_cells()
    library = gdstk.Library("discriminator", unit=1e-6, precision=1e-9)
    library.add(build(kit), *kit.values())
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)
    print(f"wrote {os.path.relpath(GDS, ROOT)}")
    if arguments.png:
        write_png(arguments.png)
        print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
