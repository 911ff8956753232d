# ==============================================================================
# ramp_array.py    gdstk layout of the current array
# ==============================================================================
import argparse
import sys

import gdstk
import numpy

LAYER = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":  (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "npc":  (95, 20), "nsdm": (93, 44),
    "psdm":  (94, 20), "via2":  (69, 44), "met3": (70, 20),
    "label1": (68, 5), "label2": (69, 5), "label3": (70, 5),
}

# ------------------------------------------------------------------------------
# Cell grid
# ------------------------------------------------------------------------------
WIDTH      = 10.92
HEIGHT     = 8.24
SOURCE_L   = 2.0
SERIES_GAP = 0.21
COLUMNS    = 10
ROWS       = 10

# NMOS line and the tracks below it. The bias lines lie between two vss
# shields under a vss plate on metal 2, and the on inputs run on metal 3,
# because the outputs and the inputs would otherwise kick vbn and vbc at
# every step.
Y_NMOS   = 4.32
Y_JUMP   = 4.02
Y_ON     = 3.62
Y_SHIELD = (3.15, 1.80)
Y_VBC    = 2.70
Y_VBN    = 2.25
Y_OUTP   = 1.35
Y_OUTN   = 0.90
Y_VSS    = 0.35
TRACK    = 0.23
STRAP    = 0.14
SHIELD   = 0.26
RAIL     = 0.36

# driver gate wiring and PMOS row
Y_GATE_TOP = Y_NMOS + 0.42 + 0.275
Y_PLATE    = Y_ON + 0.63
Y_ONB      = Y_GATE_TOP + 0.44
Y_PMOS     = Y_ONB + 0.33
PMOS_W     = 1.26
Y_NTAP     = Y_PMOS + PMOS_W + 0.30
Y_VDD      = Y_NTAP + 0.205

# Device columns, and one metal 3 track for each row's on input. The tracks
# start at the left edge so that the on line on metal 1 ends short of the
# common-source jump.
X_DRIVER   = 0.30
X_STEER    = 4.51
X_STACK    = 6.70
NAND_L     = 0.4
ON_TRACKS  = [0.45 + 0.62 * k for k in range(8)]


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(min(x0, x1), 3), round(min(y0, y1), 3)),
                             (round(max(x0, x1), 3), round(max(y0, y1), 3)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def mcon(cell, x, y, long_x=True):
    square(cell, "mcon", x, y, 0.085)
    if long_x:
        box(cell, "met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)
    else:
        box(cell, "met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def input_via(cell, x, y):
    square(cell, "via", x, y, 0.075)
    square(cell, "via2", x, y, 0.10)
    box(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    square(cell, "met3", x, y, 0.165)


def poly_contact(cell, x, y, long_x=False):
    square(cell, "poly", x, y, 0.165)
    square(cell, "licon", x, y, 0.085)
    square(cell, "npc", x, y, 0.185)
    if long_x:
        box(cell, "li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    else:
        box(cell, "li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)


# ------------------------------------------------------------------------------
# Transistor strip
# ------------------------------------------------------------------------------
def strip(cell, x0, y0, width, parts):
    """One diffusion strip from ("c",) contacted regions, ("n",) bare ones and
    ("g", length) gates. Returns the contact centres and the gate spans."""
    contacts, gates, x = [], [], x0
    for index, part in enumerate(parts):
        if part[0] == "g":
            box(cell, "poly", x, y0 - 0.13, x + part[1], y0 + width + 0.13)
            gates.append((x, x + part[1]))
            x += part[1]
            continue
        if part[0] == "n":
            x += SERIES_GAP
            continue
        length = 0.29 if index in (0, len(parts) - 1) else 0.34
        centre = x + length / 2
        square(cell, "licon", centre, y0 + width / 2, 0.085)
        box(cell, "li", centre - 0.085, y0 + width / 2 - 0.17, centre + 0.085, y0 + width / 2 + 0.17)
        contacts.append(centre)
        x += length
    box(cell, "diff", x0, y0, x, y0 + width)
    return contacts, gates, x


def column(cell, x, y_from, y_to):
    box(cell, "li", x - 0.085, y_from, x + 0.085, y_to)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer][0], texttype=LAYER[layer][1]))


# ------------------------------------------------------------------------------
# Sites
# ------------------------------------------------------------------------------
def site_frame(cell, width):
    # substrate tap under the vss rail
    box(cell, "tap", 0.20, Y_VSS - 0.205, width - 0.20, Y_VSS + 0.205)
    box(cell, "psdm", 0, Y_VSS - 0.33, width, Y_VSS + 0.33)
    box(cell, "li", 0.20, Y_VSS - 0.15, width - 0.20, Y_VSS + 0.15)
    box(cell, "met1", 0, Y_VSS - RAIL / 2, width, Y_VSS + RAIL / 2)

    # vss shields beside the bias lines and a vss plate over them
    for y in Y_SHIELD:
        box(cell, "met1", 0, y - SHIELD / 2, width, y + SHIELD / 2)
    box(cell, "met2", 0, Y_SHIELD[1] - SHIELD / 2, width, Y_SHIELD[0] + SHIELD / 2)
    for x in numpy.arange(0.60, width - 0.5, 1.20):
        for y in Y_SHIELD:
            square(cell, "via", x, y, 0.075)

    # well tap under the vdd rail
    box(cell, "tap", 0.20, Y_NTAP, width - 0.20, Y_NTAP + 0.41)
    box(cell, "nsdm", 0, Y_PMOS + PMOS_W + 0.125, width, Y_NTAP + 0.535)
    box(cell, "nwell", 0, Y_PMOS - 0.18, width, Y_NTAP + 0.59)
    box(cell, "li", 0.20, Y_VDD - 0.15, width - 0.20, Y_VDD + 0.15)
    box(cell, "met1", 0, Y_VDD - RAIL / 2, width, Y_VDD + RAIL / 2)

    # tap contacts up to the rails
    for x in numpy.arange(0.60, width - 0.5, 0.60):
        for y in (Y_VSS, Y_VDD):
            square(cell, "licon", x, y, 0.085)
            square(cell, "mcon", x, y, 0.085)

    # implants run through every site
    box(cell, "nsdm", 0, Y_NMOS - 0.125, width, Y_NMOS + 0.42 + 0.125)
    box(cell, "psdm", 0, Y_PMOS - 0.125, width, Y_PMOS + PMOS_W + 0.125)


def steering_and_stack(cell, sources, tie=False):
    y_mid = Y_NMOS + 0.21
    steer, steer_gates, _ = strip(cell, X_STEER, Y_NMOS, 0.42,
                                  [("c",), ("g", 0.5), ("c",), ("g", 0.5), ("c",)])

    # The cascode source (x) is contacted in every cell, although only the
    # dummies wire it, so that units and dummies have the same diffusion.
    # Longer sources are unit sources in series, as in the schematic.
    stack_parts = [("c",), ("g", 1.0), ("c",)] + [("g", SOURCE_L), ("n",)] * (sources - 1) + [("g", SOURCE_L), ("c",)]
    stack, stack_gates, stack_end = strip(cell, X_STACK, Y_NMOS, 0.42, stack_parts)

    # switch gates above, cascode and source gates below
    y_pad = Y_NMOS - 0.275
    for left, right in steer_gates:
        poly_contact(cell, (left + right) / 2, Y_GATE_TOP)
    for left, right in stack_gates:
        box(cell, "poly", left, y_pad - 0.165, right, Y_NMOS)
    cascode = sum(stack_gates[0]) / 2
    source = sum(stack_gates[1]) / 2
    box(cell, "poly", stack_gates[1][0], y_pad - 0.165, stack_gates[-1][1], y_pad + 0.165)
    poly_contact(cell, cascode, y_pad)
    poly_contact(cell, source, y_pad)

    # a dummy ties every terminal to vss under one plate
    if tie:
        box(cell, "li", X_STEER + 0.06, y_pad - 0.17, stack_end - 0.06, Y_GATE_TOP + 0.17)
        column(cell, stack[-1], Y_VSS, y_pad)
        for y in Y_SHIELD:
            mcon(cell, stack[-1], y)
        return

    # drains, bias gates and the tail node on their tracks
    outn, cs_steer, outp = steer
    column(cell, outn, Y_OUTN - 0.085, y_mid)
    column(cell, outp, Y_OUTP - 0.085, y_mid)
    column(cell, cs_steer, Y_JUMP - 0.085, y_mid)
    column(cell, stack[0], Y_JUMP - 0.085, y_mid)
    column(cell, cascode, Y_VBC - 0.085, y_pad)
    column(cell, source, Y_VBN - 0.085, y_pad)
    column(cell, stack[-1], Y_VSS, y_mid)
    for y in Y_SHIELD:
        mcon(cell, stack[-1], y)
    mcon(cell, outn, Y_OUTN)
    mcon(cell, outp, Y_OUTP)
    mcon(cell, cascode, Y_VBC)
    mcon(cell, source, Y_VBN)
    mcon(cell, cs_steer, Y_JUMP)
    mcon(cell, stack[0], Y_JUMP)
    box(cell, "met1", cs_steer - 0.145, Y_JUMP - TRACK / 2, stack[0] + 0.145, Y_JUMP + TRACK / 2)
    return steer_gates


def snap(x):
    return round(x * 200) / 200


def driver(cell, steer_gates):
    # NMOS: input inverter and the onb stack, then the ondrv stack
    y_mid = Y_NMOS + 0.21
    y_pad = Y_NMOS - 0.275
    nmos, first_gates, first_end = strip(cell, X_DRIVER, Y_NMOS, 0.42,
                                         [("c",), ("g", 0.15), ("c",), ("g", NAND_L), ("n",), ("g", NAND_L), ("c",)])
    onbar_x, vss_left, onb_n = nmos
    nmos, second_gates, _ = strip(cell, first_end + 0.27, Y_NMOS, 0.42,
                                  [("c",), ("g", NAND_L), ("n",), ("g", NAND_L), ("c",)])
    ondrv_n, vss_right = nmos
    gates = [sum(gate) / 2 for gate in first_gates + second_gates]
    on_first, ondrv_gate, on_second, onbar_gate, onb_gate = gates

    # PMOS above on the same gate columns, at minimum length
    y_pmid = Y_PMOS + PMOS_W / 2
    pmos_end = gates[-1] + 0.075 + 0.29
    box(cell, "diff", X_DRIVER, Y_PMOS, pmos_end, Y_PMOS + PMOS_W)
    vdd = [snap((gates[0] + gates[1]) / 2), snap((gates[2] + gates[3]) / 2), pmos_end - 0.145]
    onb_p = snap((gates[1] + gates[2]) / 2)
    ondrv_p = snap((gates[3] + gates[4]) / 2)
    for x in [onbar_x, onb_p, ondrv_p] + vdd:
        square(cell, "licon", x, y_pmid, 0.085)
        box(cell, "li", x - 0.085, y_pmid - 0.17, x + 0.085, y_pmid + 0.17)
    for gate in gates:
        box(cell, "poly", gate - 0.075, Y_NMOS + 0.42, gate + 0.075, Y_PMOS + PMOS_W + 0.13)

    # both on gates down to the on track, the first under the onbar drain
    on_pad = onbar_x
    box(cell, "poly", on_pad - 0.165, y_pad - 0.165, first_gates[0][1], y_pad + 0.165)
    poly_contact(cell, on_pad, y_pad, long_x=True)
    on_pad_second = snap(on_second + 0.035)
    poly_contact(cell, on_pad_second, y_pad, long_x=True)
    for x in (on_pad, on_pad_second):
        column(cell, x, Y_ON - 0.085, y_pad)
        mcon(cell, x, Y_ON)
    box(cell, "met1", X_DRIVER + 0.2, Y_ON - TRACK / 2, ON_TRACKS[-1] + 0.16, Y_ON + TRACK / 2)

    # supplies
    for x in (vss_left, vss_right):
        column(cell, x, Y_VSS, y_mid)
    for x in vdd:
        column(cell, x, y_pmid, Y_VDD)

    # onbar to its NAND gate on metal 1, over the NMOS
    onbar_pad = snap(onbar_gate - 0.02)
    column(cell, onbar_x, y_mid, y_pmid)
    poly_contact(cell, onbar_pad, y_pad)
    mcon(cell, onbar_x, y_mid)
    mcon(cell, onbar_pad, y_pad, long_x=False)
    box(cell, "met1", onbar_x, y_mid - 0.085, onbar_pad + 0.085, y_mid + 0.085)
    box(cell, "met1", onbar_pad - 0.085, y_pad, onbar_pad + 0.085, y_mid + 0.085)

    # onb to its PMOS drain, the ondrv stack and the OUTP switch
    switch_onb = sum(steer_gates[1]) / 2
    column(cell, onb_n, y_mid, Y_ONB + 0.085)
    box(cell, "li", onb_p - 0.085, Y_ONB - 0.085, switch_onb + 0.085, Y_ONB + 0.085)
    column(cell, onb_p, Y_ONB, y_pmid)
    poly_contact(cell, onb_gate, Y_ONB)
    column(cell, switch_onb, Y_GATE_TOP, Y_ONB)

    # ondrv to the OUTN switch, its PMOS drain and the onb stack on metal 1
    ondrv_pad = snap(ondrv_gate - 0.02)
    switch_ondrv = sum(steer_gates[0]) / 2
    column(cell, ondrv_n, y_mid, Y_GATE_TOP + 0.085)
    box(cell, "li", ondrv_n - 0.085, Y_GATE_TOP - 0.085, switch_ondrv, Y_GATE_TOP + 0.085)
    poly_contact(cell, ondrv_pad, Y_GATE_TOP)
    mcon(cell, ondrv_pad, Y_GATE_TOP)
    mcon(cell, ondrv_n, Y_GATE_TOP)
    mcon(cell, ondrv_p, Y_GATE_TOP, long_x=False)
    mcon(cell, ondrv_p, y_pmid, long_x=False)
    box(cell, "met1", ondrv_pad, Y_GATE_TOP - 0.085, ondrv_p, Y_GATE_TOP + 0.085)
    box(cell, "met1", ondrv_p - 0.13, Y_GATE_TOP, ondrv_p + 0.13, y_pmid)


def current_cell(name, sources):
    cell = gdstk.Cell(name)
    width = WIDTH + (sources - 1) * (SOURCE_L + SERIES_GAP)
    site_frame(cell, width)
    driver(cell, steering_and_stack(cell, sources))

    # The on inputs of lower rows cross a unit on metal 3. A vdd plate on
    # metal 2 keeps them off the driver, the switch gates and the common source.
    box(cell, "met2", 0, Y_PLATE, X_STACK + 0.45, Y_VDD + RAIL / 2)
    for x in numpy.arange(0.60, X_STACK + 0.3, 0.60):
        square(cell, "via", x, Y_VDD, 0.075)
    return cell, width


def dummy_cell():
    cell = gdstk.Cell("ramp_dummy")
    site_frame(cell, WIDTH)
    steering_and_stack(cell, 1, tie=True)
    return cell


# ------------------------------------------------------------------------------
# Cell order
# ------------------------------------------------------------------------------
def walks(order):
    """Running sum of the unit errors along the ring, one column for each of
    the x and y gradients. order[p] is the (column, row) site of ring
    position p, both from 0 to 7."""
    error = numpy.array(order, dtype=float) - 3.5
    return numpy.vstack((numpy.zeros(2), numpy.cumsum(error, axis=0)))


def merit(order):
    """Largest end-point INL over the 64 rotations, in LSB for a unit
    gradient of one LSB per pitch. Every end point of a rotation is a point
    of the cyclic walk, so the worst INL is its span."""
    walk = walks(order)
    return (walk.max(axis=0) - walk.min(axis=0)).max()


def cost(order):
    """The merit, plus the smaller span and the walk's energy so that pair
    swaps still find a way down across the merit's plateaus."""
    walk = walks(order)
    span = walk.max(axis=0) - walk.min(axis=0)
    return span.max() + 0.1 * span.min() + 1e-3 * (walk ** 2).sum()


def choose_order(restarts=4, trials=20000):
    sites = [(column, row) for row in range(8) for column in range(8)]
    best = None
    for seed in range(1, restarts + 1):
        generator = numpy.random.default_rng(seed)
        order = [sites[k] for k in generator.permutation(64)]
        current = cost(order)
        for _ in range(trials):
            a, b = generator.integers(0, 64, 2)
            order[a], order[b] = order[b], order[a]
            trial = cost(order)
            if trial <= current:
                current = trial
            else:
                order[a], order[b] = order[b], order[a]
        if best is None or merit(order) < merit(best):
            best = list(order)
    snake = [(column if row % 2 == 0 else 7 - column, row) for row in range(8) for column in range(8)]
    return best, merit(best), merit(sites), merit(snake)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
def array(library, order):
    # units inside a ring of dummies, each on input on its own track to the top
    unit, _ = current_cell("ramp_unit", 1)
    dummy = dummy_cell()
    library.add(unit, dummy)
    top = gdstk.Cell("ramp_array")
    library.add(top)
    position = {site: ring for ring, site in enumerate(order)}
    for row in range(ROWS):
        for column in range(COLUMNS):
            inside = 0 < row < ROWS - 1 and 0 < column < COLUMNS - 1
            origin = (column * WIDTH, row * HEIGHT)
            top.add(gdstk.Reference(unit if inside else dummy, origin))
            if not inside:
                continue
            ring = position[(column - 1, row - 1)]
            x = column * WIDTH + ON_TRACKS[row - 1]
            input_via(top, x, row * HEIGHT + Y_ON)
            box(top, "met3", x - 0.15, row * HEIGHT + Y_ON, x + 0.15, ROWS * HEIGHT)
            label(top, "label3", f"on{ring}", x, ROWS * HEIGHT - 0.2)

    # fraction cells below the ring, 1/8 at the left, inputs to the bottom edge
    x = 0.0
    for bit, sources in enumerate((8, 4, 2)):
        cell, width = current_cell(f"ramp_fraction_{sources}", sources)
        library.add(cell)
        top.add(gdstk.Reference(cell, (x, -HEIGHT)))
        track = x + ON_TRACKS[0]
        input_via(top, track, -HEIGHT + Y_ON)
        box(top, "met3", track - 0.15, -HEIGHT - 0.6, track + 0.15, -HEIGHT + Y_ON)
        label(top, "label3", f"f{bit}", track, -HEIGHT - 0.4)
        x += width
    fraction_end = x
    right_edge = max(x, COLUMNS * WIDTH)
    if x < COLUMNS * WIDTH:
        filler = gdstk.Cell("ramp_filler")
        site_frame(filler, COLUMNS * WIDTH - x)
        library.add(filler)
        top.add(gdstk.Reference(filler, (x, -HEIGHT)))

    # Spines at the sides. Bias and output straps stop at the last cell that
    # taps them and stay out of the dummy rows, to keep their capacitance down.
    # vss has a spine at each side, which cuts the IR drop along its rails to
    # about a third.
    bottom, top_edge = -HEIGHT - 0.6, ROWS * HEIGHT
    units_end = (COLUMNS - 1) * WIDTH
    spines = [("vbn",  -1.0, Y_VBN,  STRAP),  ("vbc",  right_edge + 1.0, Y_VBC,  STRAP),
              ("vss",  -2.0, Y_VSS,  RAIL),   ("vdd",  right_edge + 2.0, Y_VDD,  RAIL),
              ("outp", -3.0, Y_OUTP, STRAP),  ("outn", right_edge + 3.0, Y_OUTN, STRAP),
              ("vss",  right_edge + 4.0, Y_VSS, RAIL)]
    for net, x, y_track, width in spines:
        rail = net in ("vss", "vdd")
        rows = range(-1, ROWS) if rail else range(-1, ROWS - 1)
        box(top, "met2", x - 0.3, bottom, x + 0.3, top_edge if rail else (ROWS - 1) * HEIGHT)
        if x < right_edge + 4.0:
            label(top, "label2", net, x, bottom + 0.3)
        for row in rows:
            if row == 0 and not rail:
                continue
            y = row * HEIGHT + y_track
            if x < 0:
                start, end = x - 0.35, 0 if rail else (fraction_end if row < 0 else units_end)
            else:
                start, end = right_edge if rail else (0 if row < 0 else WIDTH), x + 0.35
            box(top, "met1", start, y - width / 2, end, y + width / 2)
            box(top, "met1", x - 0.35, y - 0.13, x + 0.35, y + 0.13)
            for offset in (-0.17, 0.17):
                square(top, "via", x + offset, y, 0.075)
    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--unit", action="store_true", help="write the unit alone, with straps and labels")
    options = parser.parse_args()
    library = gdstk.Library("ramp", unit=1e-6, precision=1e-9)

    if options.unit:
        unit, _ = current_cell("ramp_unit", 1)
        for y in (Y_VBC, Y_VBN, Y_OUTP, Y_OUTN):
            box(unit, "met1", 0, y - STRAP / 2, WIDTH, y + STRAP / 2)
        for net, x, y in (("vss", 0.4, Y_VSS), ("vdd", 0.4, Y_VDD), ("vbn", 0.4, Y_VBN), ("vbc", 0.4, Y_VBC),
                          ("outp", 0.4, Y_OUTP), ("outn", 0.4, Y_OUTN), ("on", 1.0, Y_ON)):
            label(unit, "label1", net, x, y)
        library.add(unit)
        library.write_gds(options.gds)
        return

    order, best, row_major, snake = choose_order()
    print(f"worst INL for a gradient of 1 LSB per pitch: {best:.2f} LSB as drawn, "
          f"{row_major:.2f} LSB row-major, {snake:.2f} LSB snake")
    array(library, order)
    library.write_gds(options.gds)


if __name__ == "__main__":
    sys.exit(main())
