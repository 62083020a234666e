# Trim DAC layout

import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import STRIP, add, box, label, mos, mos_line, render, square, tap, via  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "trimdac.gds")
PLOT = os.path.join(ROOT, "doc", "plots", "trimdac_layout.png")

# Unit array
UNIT_W = 1.12
UNIT_L = 20.0
UNIT_WIDTH = 2 * (STRIP + UNIT_L) + STRIP
OUTER_GAP = 1.6
ROW_PITCH = UNIT_W + 2.4
ROW_TOP = UNIT_W + 2.25
TAP_SPACE = 0.4
TAP_AFTER = (4, 8, 12, 17)

# Steering switches, one pair a unit above its drain
# The pair packs inwards from the trim_n strip, which stays under its metal 3 line, so no strip carries
# spare diffusion. Its gate contacts move apart to keep poly and npc spacing at this short pitch.
SWITCH_W = 0.42
SWITCH_L = 0.15
SWITCH_PITCH = STRIP + SWITCH_L
HEAD_SHIFT = 0.13
SWITCH_Y = UNIT_W + 0.95
JOG_DROP = 0.3

# Trim and shield lines step by the pitch that the unit drains keep from the centre
LINE_PITCH = 0.79

# Vertical lines on metal 3, offsets from the array centre
TRIM_WIDTH = 0.3
SHIELD_WIDTH = 0.3
CODE_WIDTH = 0.3
CODE_FIRST = 3.8
CODE_PITCH = 0.8
SHIELD_INNER = LINE_PITCH
SHIELD_OUTER = 3.0

# Gate shields on met2 under each code bundle
GATE_SHIELD_INNER = 2.5
GATE_SHIELD_MARGIN = 1.5

# Common-centroid plan from the bottom row, left and right core columns ("d" is a dummy)
PLAN = ["44", "32", "44", "33", "44", "23", "44", "01",
        "1d", "44", "32", "44", "33", "44", "23", "44"]

# Code joins below the array and the inverters under them
JOIN_PITCH = 0.8
SLICE = 6.0
SLICE_OFFSET = 11.0


def check_plan():
    centre_row = (len(PLAN) - 1) / 2
    for bit in "1234":
        cells = [(column - 0.5, row - centre_row) for row, pair in enumerate(PLAN)
                 for column, name in enumerate(pair) if name == bit]
        assert len(cells) == 2 ** int(bit), f"bit {bit} has {len(cells)} units"
        assert abs(sum(c for c, _ in cells)) < 1e-9 and abs(sum(r for _, r in cells)) < 1e-9, f"bit {bit} off centre"


def code_order(bits):
    """Bundle lines from the centre outwards, each inverted code just inside its code, so the p-side stub ends first."""
    return [name for bit in bits for name in (f"code{bit}_bar", f"code{bit}")]


def side_bits(column):
    return sorted({pair[column] for pair in PLAN if pair[column] != "d"}, reverse=True)


def vertical(cell, layer, x, y0, y1, width):
    return add(cell, layer, box(x - width / 2, y0, x + width / 2, y1))


def horizontal(cell, layer, y, x0, x1, width):
    return add(cell, layer, box(x0, y - width / 2, x1, y + width / 2))


def tie(cell, unit):
    """Tie a dummy's strips and gate together on met1."""
    gate = unit.gates[0]
    for strip in unit.strips:
        add(cell, "met1", box(strip.x0, strip.y1 - 0.01, strip.x1, gate.y0 + 0.01))
    add(cell, "met1", box(unit.strips[0].x0, gate.y0, unit.strips[-1].x1, gate.y1))


def stack_rows():
    """Return the base of every array row and the bottom of every tap row."""
    taps, bases = [0.0], []
    y = 0.41 + TAP_SPACE
    for row in range(len(PLAN) + 2):
        bases.append(y)
        if row in TAP_AFTER:
            taps.append(y + ROW_TOP)
            y = taps[-1] + 0.41 + TAP_SPACE
        else:
            y += ROW_PITCH
    return bases, taps


def draw_array(cell):
    """Draw the unit array with its dummy ring, taps, vss and vbn buses. Returns the layout anchors."""
    left = 0.0
    core_left = left + UNIT_WIDTH + OUTER_GAP
    core_right = core_left + UNIT_WIDTH + 2 * LINE_PITCH - STRIP
    columns = [left, core_left, core_right, core_right + UNIT_WIDTH + OUTER_GAP]
    right = columns[-1] + UNIT_WIDTH
    centre = (core_left + UNIT_WIDTH + core_right) / 2
    bases, taps = stack_rows()
    tap_y = [bottom + 0.205 for bottom in taps]

    # Place two vss buses and the vbn bus in each outer gap
    vss_x = [UNIT_WIDTH - STRIP / 2, core_left + STRIP / 2,
             core_right + UNIT_WIDTH - STRIP / 2, columns[3] + STRIP / 2]
    vbn_x = [(UNIT_WIDTH + core_left) / 2, (core_right + UNIT_WIDTH + columns[3]) / 2]

    # Draw tap rows
    for bottom in taps:
        tap(cell, "p", left - 0.5, bottom, right + 0.5, bottom + 0.41)

    # Draw units
    units = {}
    rows = len(bases)
    for row, base in enumerate(bases):
        plan = PLAN[row - 1] if 0 < row < rows - 1 else "dd"
        names = ["d", plan[0], plan[1], "d"]
        for column, (x, name) in enumerate(zip(columns, names)):
            unit = mos(cell, "nfet_01v8", UNIT_W, UNIT_L, fingers=2, x=x, y=base, gate="top")
            outer = unit.strips[2] if column in (0, 2) else unit.strips[0]
            via(cell, outer.cx, base + 0.5, "met1", "met2")
            if name == "d":
                tie(cell, unit)
                continue
            units[(row, column)] = (name, unit)

            # Feed the gate from the vbn bus of its own side
            gate = unit.gates[0]
            bus = vbn_x[0] if column == 1 else vbn_x[1]
            near = gate.x0 if column == 1 else gate.x1
            add(cell, "met1", box(bus, gate.y0, near, gate.y1))
            via(cell, bus, gate.cy, "met1", "met2")

    # Run vss buses over the taps
    for x in vss_x:
        vertical(cell, "met2", x, tap_y[0] - 0.25, tap_y[-1] + 0.25, 0.5)
        for y in tap_y:
            via(cell, x, y, "met1", "met2")

    # Run vbn buses up to their join above the top tap
    join_y = tap_y[-1] + 0.7
    for x in vbn_x:
        vertical(cell, "met2", x, bases[1], join_y + 0.15, 0.4)
    horizontal(cell, "met2", join_y, vbn_x[0] - 0.2, vbn_x[1] + 0.2, 0.3)
    label(cell, "met2", "vbn_disc", centre, join_y)
    return {"bases": bases, "tap_y": tap_y, "centre": centre, "units": units}


def drop(cell, x, y, bottom):
    """Stack vias from bottom up to a trim line on metal 3 that passes over (x, y).

    The metal 3 pad stays at its enclosure, because the line meets the minimum area.
    """
    via(cell, x, y, bottom, "met2")
    add(cell, "via2", square(x, y, 0.2))
    add(cell, "met2", square(x, y, 0.37))
    add(cell, "met3", square(x, y, 0.33))


def switch_pair(cell, centre, sign, y):
    """Draw one unit's switch pair on the side of the centre line given by sign.

    Returns the trim_p, drain and trim_n strips and the n-side and p-side gates.
    """
    outer = 2 * LINE_PITCH
    strips = sorted(centre + sign * (outer - index * SWITCH_PITCH) for index in range(3))

    # Place each finger between two strips, the n-side contact outwards and the p-side one inwards
    fingers = []
    for index, shift in ((1, HEAD_SHIFT), (2, -HEAD_SHIFT)):
        inner = outer - index * SWITCH_PITCH + STRIP / 2
        edges = (centre + sign * inner, centre + sign * (inner + SWITCH_L))
        fingers.append((min(edges), SWITCH_L, centre + sign * (inner + SWITCH_L / 2 + shift)))
    line = mos_line(cell, "nfet_01v8", SWITCH_W, strips, fingers, y=y, gate="top",
                    li_only=(0, 1) if sign > 0 else (1, 2))
    trim_p, drain, trim_n = line.strips if sign > 0 else line.strips[::-1]
    gate_n, gate_p = line.gates
    return trim_p, drain, trim_n, gate_n, gate_p


def draw_switches(cell, anchors):
    """Draw each unit's switch pair above its drain and the trim, shield and code lines over the array."""
    centre, bases, tap_y = anchors["centre"], anchors["bases"], anchors["tap_y"]
    bundles = {1: code_order(side_bits(0)), 2: code_order(side_bits(1))}
    code_x = {}
    for column, sign in ((1, -1), (2, 1)):
        for index, name in enumerate(bundles[column]):
            code_x[(column, name)] = centre + sign * (CODE_FIRST + index * CODE_PITCH)
    reach = {key: -1e9 for key in code_x}
    trim_bottom = bases[1] + UNIT_W + 0.6
    trim_top = bases[-2] + SWITCH_Y + SWITCH_W

    # Draw switches and stubs row by row
    for row in range(1, len(bases) - 1):
        base = bases[row]
        y = base + SWITCH_Y
        for column, sign in ((1, -1), (2, 1)):
            # Shield the unit gates under the code bundle
            # Code lines over the gates would kick vbn_disc, which also biases the discriminator, at every code change.
            near = centre + sign * GATE_SHIELD_INNER
            far = centre + sign * (CODE_FIRST + (len(bundles[column]) - 1) * CODE_PITCH + GATE_SHIELD_MARGIN)
            add(cell, "met2", box(near, base - 0.25, far, base + UNIT_W + 1.45))
            via(cell, centre + sign * SHIELD_OUTER, base + 0.8, "met2", "met3")

            # Guard the gate stubs from the gate bar below
            add(cell, "met1", box(near, base + UNIT_W + 1.18, far, base + UNIT_W + 1.43))
            for x in (near + sign * 0.3, far - sign * 0.3):
                via(cell, x, base + UNIT_W + 1.305, "met1", "met2")

            if (row, column) not in anchors["units"]:
                continue
            bit, unit = anchors["units"][(row, column)]
            drain = unit.strips[2] if column == 1 else unit.strips[0]

            # Place the pair beside the unit drain
            trim_p_strip, drain_strip, trim_n_strip, gate_n, gate_p = switch_pair(cell, centre, sign, y)

            # Join the unit drain to the switches' drain strip on li, jogging under the trim_p strip
            # The drain strip carries no metal 1, which would couple it to the trim_n strip beside it.
            jog = y - JOG_DROP
            vertical(cell, "li", drain.cx, drain.y1 - 0.1, jog + 0.085, 0.17)
            horizontal(cell, "li", jog, min(drain.cx, drain_strip.cx) - 0.085,
                       max(drain.cx, drain_strip.cx) + 0.085, 0.17)
            vertical(cell, "li", drain_strip.cx, jog - 0.085, drain_strip.y0 + 0.1, 0.17)

            # Drop the trim lines onto their strips, trim_p through an li bridge to the centre line
            # A metal 1 bridge would couple trim_p to the trim_n strip, with no drain metal between them.
            drop(cell, trim_n_strip.cx, trim_n_strip.cy, "met1")
            horizontal(cell, "li", trim_p_strip.cy, centre, trim_p_strip.cx, 0.17)
            drop(cell, centre, trim_p_strip.cy, "li")

            # Take the n-side gate out on met1 and the p-side gate on met2
            target_n = code_x[(column, f"code{bit}")]
            target_p = code_x[(column, f"code{bit}_bar")]
            horizontal(cell, "met1", gate_n.cy, target_n, gate_n.cx, 0.23)
            via(cell, target_n, gate_n.cy, "met1", "met3")
            via(cell, gate_p.cx, gate_p.cy, "met1", "met2")
            horizontal(cell, "met2", gate_p.cy, target_p, gate_p.cx, 0.2)
            via(cell, target_p, gate_p.cy, "met2", "met3")
            for name in (f"code{bit}", f"code{bit}_bar"):
                reach[(column, name)] = max(reach[(column, name)], gate_n.cy)

    # Run trim lines and shields
    join_y = bases[0] + UNIT_W + 1.5
    for sign in (-1, 1):
        vertical(cell, "met3", centre + sign * 2 * LINE_PITCH, join_y, trim_top, TRIM_WIDTH)
        vertical(cell, "met3", centre + sign * SHIELD_INNER, trim_bottom, tap_y[-1] + 0.25, SHIELD_WIDTH)
        vertical(cell, "met3", centre + sign * SHIELD_OUTER, tap_y[0] - 0.25, tap_y[-1] + 0.25, SHIELD_WIDTH)
        for y in tap_y:
            via(cell, centre + sign * SHIELD_OUTER, y, "met1", "met3")
            if y > trim_bottom:
                via(cell, centre + sign * SHIELD_INNER, y, "met1", "met3")
    horizontal(cell, "met3", join_y, centre - 2 * LINE_PITCH - TRIM_WIDTH / 2,
               centre + 2 * LINE_PITCH + TRIM_WIDTH / 2, TRIM_WIDTH)
    label(cell, "met3", "trim_n", centre, join_y)
    vertical(cell, "met3", centre, trim_bottom, tap_y[-1] + 0.25, TRIM_WIDTH)
    label(cell, "met3", "trim_p", centre, tap_y[-1])
    return code_x, reach


def draw_periphery(cell, anchors, code_x, reach):
    """Draw the code inverters below the array and join every code line to both bundles."""
    centre, tap_y = anchors["centre"], anchors["tap_y"]
    names = [f"code{bit}{suffix}" for bit in range(4, -1, -1) for suffix in ("", "_bar")]
    join_y = {name: tap_y[0] - 1.0 - index * JOIN_PITCH for index, name in enumerate(names)}

    # Bring each bundle line down to its join
    for (column, name), x in code_x.items():
        vertical(cell, "met3", x, join_y[name] - 0.15, reach[(column, name)] + 0.25, CODE_WIDTH)
        via(cell, x, join_y[name], "met3", "met4")

    # Place one inverter a bit below the joins
    origin = centre + SLICE_OFFSET
    y0 = join_y[names[-1]] - 4.0
    end = origin + 5 * SLICE
    ptap = tap(cell, "p", origin - 1.5, y0 + 2.6, end + 0.5, y0 + 3.01)
    ntap = tap(cell, "n", origin - 0.5, y0 - 2.6, end + 0.5, y0 - 2.19)
    add(cell, "nwell", box(origin - 0.8, y0 - 2.85, end + 0.8, y0 - 0.65))
    risers = {}

    # Draw each slice
    # The inverter's pfet sits 0.83 um under its nfet, so their gate bars coincide in one poly contact.
    for index, bit in enumerate(range(4, -1, -1)):
        x = origin + index * SLICE
        inverter_n = mos(cell, "nfet_01v8", 0.42, 0.15, x=x + 1.0, y=y0, gate="bottom")
        inverter_p = mos(cell, "pfet_01v8", 0.84, 0.15, x=x + 1.0, y=y0 - 1.67, gate="top")

        # Supply the inverter
        source = inverter_n.strips[0]
        add(cell, "met1", box(source.x0, source.y1 - 0.01, source.x1, ptap.metal.cy))
        source = inverter_p.strips[0]
        add(cell, "met1", box(source.x0, ntap.metal.cy, source.x1, source.y0 + 0.01))

        # Route the code input from the bottom edge to the gate and up to its join
        gate = inverter_n.gates[0]
        add(cell, "met1", box(x + 0.4, gate.y0, gate.x1, gate.y1))
        via(cell, x + 0.4, gate.cy, "met1", "met2")
        bottom = y0 - 3.2
        vertical(cell, "met2", x + 0.4, bottom, join_y[f"code{bit}"], 0.3)
        label(cell, "met2", f"code{bit}", x + 0.4, bottom + 0.15)
        risers[f"code{bit}"] = x + 0.4

        # Join the drains and take the inverted code up to its join
        drain_n, drain_p = inverter_n.strips[1], inverter_p.strips[1]
        via(cell, drain_n.cx, drain_n.cy, "met1", "met2")
        via(cell, drain_p.cx, drain_p.cy, "met1", "met2")
        vertical(cell, "met2", drain_n.cx, drain_p.cy, join_y[f"code{bit}_bar"], 0.3)
        risers[f"code{bit}_bar"] = drain_n.cx

    # Join bundles and risers on met4
    for name, y in join_y.items():
        xs = [x for (column, line), x in code_x.items() if line == name] + [risers[name]]
        via(cell, risers[name], y, "met2", "met4")
        horizontal(cell, "met4", y, min(xs) - 0.15, max(xs) + 0.15, 0.3)

    # Tie the periphery ground to the array
    for x in (origin - 1.0, end - 0.3):
        add(cell, "met1", box(x - 0.2, ptap.metal.cy, x + 0.2, tap_y[0]))
    label(cell, "met1", "vddd", ntap.metal.x0 + 0.2, ntap.metal.cy)
    label(cell, "met1", "vss", ptap.metal.x0 + 0.2, ptap.metal.cy)


def main():
    parser = argparse.ArgumentParser(description="Draw the trim DAC")
    parser.add_argument("--png", action="store_true", help="also render doc/plots/trimdac_layout.png")
    arguments = parser.parse_args()

    check_plan()
    library = gdstk.Library("trimdac")
    cell = library.new_cell("trimdac")
    print("trimdac: unit array")
    anchors = draw_array(cell)
    print("trimdac: switches, trim lines and code bundles")
    code_x, reach = draw_switches(cell, anchors)
    print("trimdac: inverters and code joins")
    draw_periphery(cell, anchors, code_x, reach)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    outline = cell.bounding_box()
    print(f"trimdac: wrote {os.path.relpath(OUTPUT, ROOT)}, "
          f"{outline[1][0] - outline[0][0]:.1f} x {outline[1][1] - outline[0][1]:.1f} um")
    if arguments.png:
        render(OUTPUT, PLOT)
        print(f"trimdac: wrote {os.path.relpath(PLOT, ROOT)}")


if __name__ == "__main__":
    main()
