# Trim DAC layout

import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (CONTACT, MCON_SPACE, STRIP, add, bounds, box, centers, implants, label,  # noqa: E402
                     mos, mos_line, render, square, tap, via)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "trimdac.gds")
PLOT = os.path.join(ROOT, "doc", "plots", "trimdac_layout.png")

# Unit stripes
# UNIT_L sets the unit current and must equal unit_length in cells/trimdac.spice.
UNIT_L = 6.2
UNIT_W = 0.6
SEGMENTS = 3
SLOT = 1.6
TAP_SPACE = 0.4
PLATE_CONTACT = 0.5

# Tap islands between the stripes at every series node
# A stripe is longer than the 15 um that Magic's latch-up rule allows between n-diffusion and a p-tap.
ISLAND = 0.41
ISLAND_GAP = 0.8

# Steering switches, one pair above each unit drain
SWITCH_W = 0.42
SWITCH_L = 0.15
SWITCH_PITCH = STRIP + SWITCH_L
HEAD_SHIFT = 0.13
BAND_GAP = 0.9

# Trim lines on met2 between the unit drains and the switches, with a vss shield between them
TRIM_P_DROP = 0.25
SHIELD_DROP = 0.67
TRIM_N_DROP = 1.09
TRIM_WIDTH = 0.2

# Code lines on met3 above the switch tap row
CODE_SPACE = 0.5
CODE_PITCH = 0.65
CODE_WIDTH = 0.34
RISER_WIDTH = 0.2

# Inverter slices above the code lines, two slots wide, with their risers midway between the gate risers
SLICE_SLOTS = 2

# Common-centroid plan from left to right ("d" is a dummy)
PLAN = "d" + "4342434143424340" + "d434243414342434" + "d"


def check_plan():
    core = PLAN[1:-1]
    centre = (len(core) - 1) / 2
    for bit in "1234":
        slots = [index for index, name in enumerate(core) if name == bit]
        assert len(slots) == 2 ** int(bit), f"bit {bit} has {len(slots)} units"
        assert abs(sum(slot - centre for slot in slots)) < 1e-9, f"bit {bit} off centre"
    assert core.count("0") == 1 and PLAN.count("d") == 3


def vertical(cell, layer, x, y0, y1, width):
    return add(cell, layer, box(x - width / 2, y0, x + width / 2, y1))


def horizontal(cell, layer, y, x0, x1, width):
    return add(cell, layer, box(x0, y - width / 2, x1, y + width / 2))


def land(cell, x, y):
    """Land a met2 riser on a met3 line that passes over (x, y), with the narrow met2 enclosure across the riser."""
    add(cell, "via2", square(x, y, 0.2))
    add(cell, "met2", box(x - 0.14, y - 0.185, x + 0.14, y + 0.185))


def contact_row(cell, x, y, metal):
    """Contact a stripe across its width at height y; returns the li and, with metal, the met1."""
    cuts = [add(cell, "licon", square(cx, y, CONTACT))
            for cx in centers(x - UNIT_W / 2 + 0.04, x + UNIT_W / 2 - 0.04, CONTACT, CONTACT)]
    li = add(cell, "li", bounds(cuts).grow(0.08, 0))
    if not metal:
        return li, None
    mcons = [add(cell, "mcon", square(cx, li.cy, CONTACT)) for cx in centers(li.x0, li.x1, CONTACT, MCON_SPACE)]
    return li, add(cell, "met1", bounds(mcons).grow(0.06, 0.03))


def draw_array(cell):
    """Draw the unit stripes under their gate plates, the taps and the vbn_disc contacts. Returns the anchors."""
    xs = [PLATE_CONTACT + 0.7 + index * SLOT for index in range(len(PLAN))]
    left, right = xs[0] - UNIT_W / 2, xs[-1] + UNIT_W / 2
    heights = [STRIP] + [ISLAND_GAP] * (SEGMENTS - 1) + [STRIP]
    strips = [0.41 + TAP_SPACE + sum(heights[:level]) + level * UNIT_L for level in range(SEGMENTS + 1)]
    middles = [y + height / 2 for y, height in zip(strips, heights)]
    top = strips[-1] + STRIP

    # Draw stripes with a contact row at each end and series node
    drains = {}
    for index, (x, name) in enumerate(zip(xs, PLAN)):
        implants(cell, "nfet_01v8", add(cell, "diff", box(x - UNIT_W / 2, strips[0], x + UNIT_W / 2, top)))
        rows = [contact_row(cell, x, y, metal=level == 0)[0] for level, y in enumerate(middles)]
        if name == "d":
            # Tie a dummy's rows to its source on li, which shorts its devices
            vertical(cell, "li", x, rows[0].y0, rows[-1].y1, 0.17)
        else:
            drains[index] = rows[-1]

    # Draw one gate plate a segment across every stripe
    contact_x = left - PLATE_CONTACT
    plates = [add(cell, "poly", box(contact_x - 0.165, y + height, right + 0.13, y + height + UNIT_L))
              for y, height in zip(strips[:-1], heights)]

    # Contact the plates at the left end
    for plate in plates:
        cuts = [add(cell, "licon", square(contact_x, cy, CONTACT))
                for cy in centers(plate.y0 + 0.3, plate.y1 - 0.3, CONTACT, 0.5)]
        add(cell, "npc", bounds(cuts).grow(0.1))
        add(cell, "li", bounds(cuts).grow(0.08))
        for cut in cuts:
            add(cell, "mcon", cut)
    bus = add(cell, "met1", box(contact_x - 0.145, plates[0].y0 + 0.2, contact_x + 0.145, plates[-1].y1 - 0.2))
    label(cell, "met1", "vbn_disc", contact_x, bus.cy)

    # Tie the sources to the bottom tap row
    bottom = tap(cell, "p", left, 0.0, right, 0.41)
    add(cell, "met1", box(left + 0.1, bottom.metal.y0, right - 0.1, strips[0] + STRIP - 0.03))
    label(cell, "met1", "vss", xs[1], bottom.metal.cy)

    # Place tap islands between the stripes at each series node
    for y in middles[1:-1]:
        islands = [tap(cell, "p", x + SLOT / 2 - ISLAND / 2, y - ISLAND / 2, x + SLOT / 2 + ISLAND / 2, y + ISLAND / 2)
                   for x in xs]
        horizontal(cell, "met1", y, islands[0].metal.x0, right + 1.1, 0.29)
    return {"xs": xs, "top": top, "drains": drains, "right": right, "bottom": bottom}


def draw_switches(cell, anchors):
    """Draw each unit's switch pair above its drain, the trim lines under the pairs and a tap row over them."""
    xs, drains, right = anchors["xs"], anchors["drains"], anchors["right"]
    band = anchors["top"] + BAND_GAP
    trim_p_y, trim_n_y = band - TRIM_P_DROP, band - TRIM_N_DROP
    heads = {}

    # Draw one pair a unit, its trim_p strip on the left and its trim_n strip on the right
    for index, drain in drains.items():
        x = xs[index]
        fingers = [(x - SWITCH_PITCH + STRIP / 2, SWITCH_L, x - SWITCH_PITCH / 2 - HEAD_SHIFT),
                   (x + STRIP / 2, SWITCH_L, x + SWITCH_PITCH / 2 + HEAD_SHIFT)]
        line = mos_line(cell, "nfet_01v8", SWITCH_W, [x - SWITCH_PITCH, x, x + SWITCH_PITCH], fingers,
                        y=band, gate="top", li_only=(1,))
        trim_p_strip, drain_strip, trim_n_strip = line.strips
        heads[index] = line.gates

        # Join the unit drain to the pair's drain strip on li
        vertical(cell, "li", x, drain.y0, drain_strip.y0 + 0.1, 0.17)

        # Drop the trim strips to their lines
        for strip, y in ((trim_p_strip, trim_p_y), (trim_n_strip, trim_n_y)):
            add(cell, "met1", box(strip.x0, y, strip.x1, strip.y0 + 0.01))
            via(cell, strip.cx, y, "met1", "met2")

    # Cover the band and the stripe ends with one implant, since they sit closer than the implant spacing
    add(cell, "nsdm", box(xs[0] - UNIT_W / 2 - 0.125, anchors["top"], right + 0.125, band + SWITCH_W + 0.125))

    # Run the trim lines and their shield out to the right edge
    first = xs[min(drains)] - SWITCH_PITCH - 0.16
    horizontal(cell, "met2", trim_p_y, first, right + 1.4, TRIM_WIDTH)
    horizontal(cell, "met2", trim_n_y, first, right + 1.4, TRIM_WIDTH)
    horizontal(cell, "met2", band - SHIELD_DROP, first, right + 1.0, TRIM_WIDTH)
    via(cell, right + 0.9, band - SHIELD_DROP, "met1", "met2")
    label(cell, "met2", "trim_p", right + 1.2, trim_p_y)
    label(cell, "met2", "trim_n", right + 1.2, trim_n_y)

    # Tap the switches from a row above their gate contacts
    head_top = max(gate.y1 for pair in heads.values() for gate in pair)
    upper = tap(cell, "p", xs[0] - UNIT_W / 2, head_top + 0.35, right, head_top + 0.76)
    return heads, upper


def draw_codes(cell, anchors, heads, upper):
    """Draw the code lines, the inverter slices above them, and the risers from every switch gate."""
    xs = anchors["xs"]
    names = [f"code{bit}{suffix}" for bit in range(4, -1, -1) for suffix in ("_bar", "")]
    line_y = {name: upper.metal.y1 + CODE_SPACE + index * CODE_PITCH for index, name in enumerate(names)}
    reach = {name: [] for name in names}

    # Raise every switch gate to its code line
    for index, (gate_p, gate_n) in heads.items():
        bit = PLAN[index]
        for gate, name in ((gate_p, f"code{bit}_bar"), (gate_n, f"code{bit}")):
            via(cell, gate.cx, gate.cy, "met1", "met2")
            vertical(cell, "met2", gate.cx, gate.cy, line_y[name] + 0.1, RISER_WIDTH)
            land(cell, gate.cx, line_y[name])
            reach[name].append(gate.cx)

    # Place the slices above the code lines, the last one over the last unit
    last = max(heads)
    inputs = [xs[last - SLICE_SLOTS * (4 - index) - 1] + SLOT / 2 for index in range(5)]
    left, right = inputs[0] - 0.5, inputs[-1] + SLICE_SLOTS * SLOT - 0.2
    base = max(line_y.values()) + 0.6
    nfet_y = base + 0.91
    pfet_y = nfet_y + 1.25
    ptap = tap(cell, "p", left, base, right, base + 0.41)
    ntap = tap(cell, "n", left, pfet_y + 1.44, right, pfet_y + 1.85)
    add(cell, "nwell", box(left - 0.2, pfet_y - 0.2, right + 0.2, ntap.outline.y1))
    top = ntap.outline.y1 + 0.3

    # Draw each slice
    # The pfet sits 0.83 um above the nfet, so their gate bars coincide in one poly contact.
    for bit, x in zip(range(4, -1, -1), inputs):
        inverter_n = mos(cell, "nfet_01v8", 0.42, 0.15, x=x + 0.6, y=nfet_y, gate="top")
        inverter_p = mos(cell, "pfet_01v8", 0.84, 0.15, x=x + 0.6, y=pfet_y, gate="bottom")

        # Supply the inverter
        source = inverter_n.strips[0]
        add(cell, "met1", box(source.x0, ptap.metal.cy, source.x1, source.y0 + 0.01))
        source = inverter_p.strips[0]
        add(cell, "met1", box(source.x0, source.y1 - 0.01, source.x1, ntap.metal.cy))

        # Route the code input from the top edge to the gate and down to its line
        gate = inverter_n.gates[0]
        add(cell, "met1", box(x, gate.y0, gate.x1, gate.y1))
        via(cell, x, gate.cy, "met1", "met2")
        vertical(cell, "met2", x, line_y[f"code{bit}"] - 0.1, top, RISER_WIDTH)
        land(cell, x, line_y[f"code{bit}"])
        label(cell, "met2", f"code{bit}", x, top - 0.15)
        reach[f"code{bit}"].append(x)

        # Join the drains and take the inverted code down to its line, one slot to the right
        drain_n, drain_p = inverter_n.strips[1], inverter_p.strips[1]
        output = x + SLOT
        via(cell, drain_n.cx, drain_n.cy, "met1", "met2")
        via(cell, drain_p.cx, drain_p.cy, "met1", "met2")
        vertical(cell, "met2", drain_n.cx, drain_n.cy - 0.16, drain_p.cy, 0.3)
        horizontal(cell, "met2", drain_n.cy, drain_n.cx, output + 0.1, 0.3)
        vertical(cell, "met2", output, line_y[f"code{bit}_bar"] - 0.1, drain_n.cy, RISER_WIDTH)
        land(cell, output, line_y[f"code{bit}_bar"])
        reach[f"code{bit}_bar"].append(output)

    # Run each code line over its risers
    for name, y in line_y.items():
        horizontal(cell, "met3", y, min(reach[name]) - 0.2, max(reach[name]) + 0.2, CODE_WIDTH)

    # Shield the code lines from the array with a vss plate on met1
    # Without it their fringe reaches the gate plates, and every code edge kicks vbn_disc.
    add(cell, "met1", box(upper.metal.x0, upper.metal.y0, anchors["right"] + 0.1, ptap.metal.y0 - 0.3))

    # Tie the tap rows together at the right edge
    x = anchors["right"] + 0.9
    add(cell, "met1", box(x - 0.2, anchors["bottom"].metal.y0, x + 0.2, ptap.metal.y1))
    for row in (anchors["bottom"], upper, ptap):
        add(cell, "met1", box(row.metal.x1 - 0.1, row.metal.y0, x + 0.2, row.metal.y1))
    label(cell, "met1", "vddd", ntap.metal.x0 + 0.2, ntap.metal.cy)


def main():
    parser = argparse.ArgumentParser(description="Draw the trim DAC")
    parser.add_argument("--png", action="store_true", help="also render doc/plots/trimdac_layout.png")
    parser.add_argument("--out", default=OUTPUT, help="GDS file to write (default build/gds/trimdac.gds)")
    arguments = parser.parse_args()

    check_plan()
    library = gdstk.Library("trimdac")
    cell = library.new_cell("trimdac")
    print("trimdac: unit stripes and gate plates")
    anchors = draw_array(cell)
    print("trimdac: switches and trim lines")
    heads, upper = draw_switches(cell, anchors)
    print("trimdac: code lines and inverters")
    draw_codes(cell, anchors, heads, upper)

    output = os.path.abspath(arguments.out)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"trimdac: wrote {os.path.relpath(output, ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um "
          f"({(x1 - x0) * (y1 - y0):.0f} um2)")
    if arguments.png:
        render(output, PLOT)
        print(f"trimdac: wrote {os.path.relpath(PLOT, ROOT)}")


if __name__ == "__main__":
    main()
