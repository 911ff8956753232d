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
    "psdm":  (94, 20), "via2":  (69, 44), "met3": (70, 20), "lvtn": (125, 44),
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
# Fraction block
# ------------------------------------------------------------------------------
# Under the ring lie a row of steering cells and dump followers, the divider's
# tracks, one row of upright divider devices, the sources and a tap row, with y
# from the row's lower edge. The row's cells are ten divider pitches wide, so
# that each drop from the row lands on a drain column. The dump cells drop
# three pitches left of where a steering cell's common source drops.
PITCH          = 0.69
FRACTION_WIDTH = 10 * PITCH
DIVIDER_L      = 16.0
Y_CS           = (-1.10, -0.70, -0.30)
Y_DUMP         = -1.50
Y_DIVIDER      = -18.53
Y_SOURCES      = -19.24
Y_BIAS         = -20.05
Y_TAP          = -20.70
Y_BOTTOM       = -21.60
X_DROP         = 5.47 - 3 * PITCH

# The divider gate buffer stands left of the divider's common gate, with the
# input pair and the lvt mirror side by side on one pitch of gate bars. Its
# tail lies above them, so that its vss reaches the fraction row's rail
# without crossing vbn under the divider. The left spines stand clear of it.
BUFFER_X   = -3.10
Y_TAIL     = -5.32
Y_PAIR     = -17.77
MIRROR_W   = 1.26
PAIR_BARS  = "AABBBBAA"
X_SPINE    = BUFFER_X - 0.50

# Offsets of the common-source devices from the divider's centre, as pairs
# (63 - d, 64 + d) of its 128 columns. Dump devices fill the rest. The
# steering cells stand over columns 56, 66 and 76, one of their own each.
CENTROID = {0: (7,), 1: (2, 10), 2: (0, 4, 8, 12)}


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


def grid(cell, x0, y0, columns, width, lengths):
    """Upright diffusion columns from (x0, y0) under horizontal gate bars of
    the given lengths, bottom up, with contacts in every column of every row
    between and beyond the bars. Returns the column centres, the row centres
    and the bar spans."""
    centres = [x0 + width / 2 + (width + 0.27) * k for k in range(columns)]
    offsets = [0.0] if width < 0.8 else [-0.34, 0.0, 0.34]
    rows, bars, y = [], [], y0
    for index in range(len(lengths) + 1):
        length = 0.29 if index in (0, len(lengths)) else 0.34
        rows.append(y + length / 2)
        y += length
        if index < len(lengths):
            bars.append((y, y + lengths[index]))
            y += lengths[index]
    for x in centres:
        box(cell, "diff", x - width / 2, y0, x + width / 2, y)
        for centre in rows:
            for offset in offsets:
                square(cell, "licon", x + offset, centre, 0.085)
    return centres, rows, bars


def contact_row(cell, y, x_from, x_to):
    box(cell, "li", x_from, y - 0.085, x_to, y + 0.085)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer][0], texttype=LAYER[layer][1]))


# ------------------------------------------------------------------------------
# Sites
# ------------------------------------------------------------------------------
def substrate_tap(cell, width, y, passes=()):
    """Tap row under a vss rail. Local interconnect columns cross it at the
    passes, where its own li and contacts leave a gap."""
    box(cell, "tap", 0.20, y - 0.205, width - 0.20, y + 0.205)
    box(cell, "psdm", 0, y - 0.33, width, y + 0.33)
    edges = [0.20] + [edge for x in sorted(passes) for edge in (x - 0.255, x + 0.255)] + [width - 0.20]
    for left, right in zip(edges[::2], edges[1::2]):
        box(cell, "li", left, y - 0.15, right, y + 0.15)
    box(cell, "met1", 0, y - RAIL / 2, width, y + RAIL / 2)
    for x in numpy.arange(0.60, width - 0.5, 0.60):
        if all(abs(x - other) > 0.45 for other in passes):
            square(cell, "licon", x, y, 0.085)
            square(cell, "mcon", x, y, 0.085)


def site_frame(cell, width, passes=()):
    # substrate tap under the vss rail
    substrate_tap(cell, width, Y_VSS, passes)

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
    for x in numpy.arange(0.60, width - 0.5, 0.60):
        square(cell, "licon", x, Y_VDD, 0.085)
        square(cell, "mcon", x, Y_VDD, 0.085)

    # implants run through every site
    box(cell, "nsdm", 0, Y_NMOS - 0.125, width, Y_NMOS + 0.42 + 0.125)
    box(cell, "psdm", 0, Y_PMOS - 0.125, width, Y_PMOS + PMOS_W + 0.125)


def steering(cell):
    """Steering pair with its gate pads. Returns the contacts (outn, cs, outp)
    and the gate spans."""
    steer, gates, _ = strip(cell, X_STEER, Y_NMOS, 0.42, [("c",), ("g", 0.5), ("c",), ("g", 0.5), ("c",)])
    for left, right in gates:
        poly_contact(cell, (left + right) / 2, Y_GATE_TOP)
    return steer, gates


def steering_and_stack(cell, tie=False):
    y_mid = Y_NMOS + 0.21
    steer, steer_gates = steering(cell)

    # The cascode source (x) is contacted in every cell, although only the
    # dummies wire it, so that units and dummies have the same diffusion.
    stack, stack_gates, stack_end = strip(cell, X_STACK, Y_NMOS, 0.42,
                                          [("c",), ("g", 1.0), ("c",), ("g", SOURCE_L), ("c",)])

    # cascode and source gates below
    y_pad = Y_NMOS - 0.275
    for left, right in stack_gates:
        box(cell, "poly", left, y_pad - 0.165, right, Y_NMOS)
    cascode = sum(stack_gates[0]) / 2
    source = sum(stack_gates[1]) / 2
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


def vdd_plate(cell, width):
    # The on inputs of lower rows cross a unit on metal 3. A vdd plate on
    # metal 2 keeps them off the driver, the switch gates and the common source.
    box(cell, "met2", 0, Y_PLATE, width, Y_VDD + RAIL / 2)
    for x in numpy.arange(0.60, width - 0.15, 0.60):
        square(cell, "via", x, Y_VDD, 0.075)


def current_cell(name):
    cell = gdstk.Cell(name)
    site_frame(cell, WIDTH)
    driver(cell, steering_and_stack(cell))
    vdd_plate(cell, X_STACK + 0.45)
    return cell


def dummy_cell():
    cell = gdstk.Cell("ramp_dummy")
    site_frame(cell, WIDTH)
    steering_and_stack(cell, tie=True)
    return cell


def shield_tie(cell, x):
    # The row's shields and plate reach vss here, as a unit's reach it
    # through its source column.
    column(cell, x, Y_VSS - 0.15, Y_SHIELD[0] + 0.085)
    for y in Y_SHIELD:
        mcon(cell, x, y)


def fraction_cell():
    """Driver and steering pair of a unit. The common source drops through
    the tap row into the drain of a divider device of its own."""
    cell = gdstk.Cell("ramp_fraction_cell")
    y_mid = Y_NMOS + 0.21
    (outn, cs, outp), gates = steering(cell)
    site_frame(cell, FRACTION_WIDTH, passes=[cs])
    driver(cell, gates)
    vdd_plate(cell, FRACTION_WIDTH)

    column(cell, outn, Y_OUTN - 0.085, y_mid)
    column(cell, outp, Y_OUTP - 0.085, y_mid)
    mcon(cell, outn, Y_OUTN)
    mcon(cell, outp, Y_OUTP)
    column(cell, cs, 0, y_mid)
    shield_tie(cell, FRACTION_WIDTH - 0.15)
    return cell, (outn, cs, outp)


def dump_cell():
    """Seven dump followers, copies of the steering switch with gate and
    drain at vdd. Their sources join under the strip and drop into the drain
    of a dump device."""
    cell = gdstk.Cell("ramp_dump")
    y_mid = Y_NMOS + 0.21
    contacts, gates, _ = strip(cell, X_DRIVER, Y_NMOS, 0.42, [("c",)] + [("g", 0.5), ("c",)] * 7)
    site_frame(cell, FRACTION_WIDTH, passes=[X_DROP])
    vdd_plate(cell, FRACTION_WIDTH)

    # gates and drains up to the vdd rail
    for left, right in gates:
        poly_contact(cell, (left + right) / 2, Y_GATE_TOP)
    box(cell, "li", contacts[0] - 0.085, Y_GATE_TOP - 0.085, gates[-1][1], Y_GATE_TOP + 0.085)
    for x in contacts[::2]:
        column(cell, x, y_mid, Y_VDD)

    # sources down to the dump drop
    dump = contacts[1::2]
    for x in dump:
        column(cell, x, Y_JUMP - 0.085, y_mid)
    box(cell, "li", dump[0] - 0.085, Y_JUMP - 0.085, dump[-1] + 0.085, Y_JUMP + 0.085)
    column(cell, X_DROP, 0, Y_JUMP)
    shield_tie(cell, FRACTION_WIDTH - 0.15)
    return cell


def divider_device():
    """One divider device, drawn along x and placed turned upright."""
    cell = gdstk.Cell("ramp_divider_device")
    strip(cell, 0, -0.42, 0.42, [("c",), ("g", DIVIDER_L), ("c",)])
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
# Divider gate buffer
# ------------------------------------------------------------------------------
def buffer_cell():
    """Follower of vbd that drives the divider's common gate vdiv, drawn in
    the divider block's coordinates. Returns the cell, the x where vbd and vbn
    come in, their heights, and the vdiv bar's x."""
    cell = gdstk.Cell("ramp_buffer_cell")
    x_tail = BUFFER_X + 0.30
    x_bias = x_tail + 0.45
    x_left = x_bias + 0.275

    # tail, two L = 2 fingers in each of twelve columns
    columns, (vss_low, tail, vss_high), bars = grid(cell, x_left, Y_TAIL, 12, 0.42, [SOURCE_L] * 2)
    right = columns[-1] + 0.21
    x_vss = right + 0.30
    for low, high in bars:
        box(cell, "poly", x_bias - 0.165, low, right + 0.13, high)
        poly_contact(cell, x_bias, (low + high) / 2)
        mcon(cell, x_bias, (low + high) / 2, long_x=False)
    y_vbn = sum(bars[1]) / 2
    box(cell, "met1", x_bias - 0.13, sum(bars[0]) / 2, x_bias + 0.13, y_vbn)
    contact_row(cell, tail, x_tail - 0.085, columns[-1] + 0.165)
    for y in (vss_low, vss_high):
        contact_row(cell, y, columns[0] - 0.165, x_vss + 0.085)
        mcon(cell, x_vss, y, long_x=False)
    column(cell, x_vss, vss_low, vss_high)
    box(cell, "met1", x_vss - 0.13, vss_low - 0.145, x_vss + 0.13, Y_VSS + RAIL / 2)
    box(cell, "nsdm", x_left - 0.125, Y_TAIL - 0.125, right + 0.125, vss_high + 0.145 + 0.125)

    # Input pair, its bars A A B B B B A A bottom up, A under vbd and B under
    # vdiv. Pairs of fingers share a drain row.
    columns, rows, bars = grid(cell, x_left, Y_PAIR, 5, 0.42, [1.0] * len(PAIR_BARS))
    right = columns[-1] + 0.21
    x_out = right + 0.275
    x_mir = x_out + 0.70
    centres = [(low + high) / 2 for low, high in bars]
    for (low, high), kind in zip(bars, PAIR_BARS):
        x = x_bias if kind == "A" else x_out
        box(cell, "poly", min(x - 0.165, x_left - 0.13), low, max(x + 0.165, right + 0.13), high)
        poly_contact(cell, x, (low + high) / 2)
        mcon(cell, x, (low + high) / 2, long_x=False)
    for y in rows[0::2]:
        contact_row(cell, y, x_tail - 0.085, columns[-1] + 0.165)
    for y in (rows[1], rows[7]):
        contact_row(cell, y, columns[0] - 0.165, x_mir + 0.085)
    for y in (rows[3], rows[5]):
        contact_row(cell, y, columns[0] - 0.165, x_out + 0.085)
        mcon(cell, x_out, y, long_x=False)
    column(cell, x_bias, centres[0], centres[1])
    column(cell, x_bias, centres[6], centres[7])
    column(cell, x_out, centres[2], centres[5])
    box(cell, "met1", x_bias - 0.13, centres[0], x_bias + 0.13, centres[7])
    box(cell, "met1", x_out - 0.13, centres[0] - TRACK / 2, x_out + 0.13, centres[5])
    top = rows[-1] + 0.145
    box(cell, "nsdm", x_left - 0.125, Y_PAIR - 0.125, right + 0.125, top + 0.125)

    # The tail reaches row 0 through li alone, because vbd comes in over it.
    column(cell, x_tail, rows[0], tail)
    box(cell, "met1", x_tail - 0.13, rows[2] - 0.145, x_tail + 0.13, tail + 0.145)
    for y in rows[2::2] + [tail]:
        square(cell, "mcon", x_tail, y, 0.085)

    # Mirror, its bars D M M D D M M D bottom up, all gated by mir. Its gate
    # contacts stand 0.235 um off the p diffusion (licon.9 with psdm.5a),
    # where the n side needs only 0.19 um.
    p_left = x_mir + 0.32
    columns, rows, bars = grid(cell, p_left, Y_PAIR, 4, MIRROR_W, [1.0] * 8)
    p_right = columns[-1] + MIRROR_W / 2
    x_vdd = p_right + 0.30
    x_div = x_vdd + 0.45
    start, end = columns[0] - 0.505, columns[-1] + 0.505
    for low, high in bars:
        box(cell, "poly", x_mir - 0.165, low, p_right + 0.13, high)
        poly_contact(cell, x_mir, (low + high) / 2)
    column(cell, x_mir, rows[0], rows[-1])
    for y in rows[0::4]:
        contact_row(cell, y, x_mir - 0.085, end)
    for y in rows[1::2]:
        contact_row(cell, y, start, x_vdd + 0.085)
        mcon(cell, x_vdd, y, long_x=False)
    for y in (rows[2], rows[6]):
        contact_row(cell, y, start, x_div + 0.085)
        mcon(cell, x_div, y, long_x=False)
    box(cell, "psdm", p_left - 0.125, Y_PAIR - 0.125, p_right + 0.125, top + 0.125)
    box(cell, "lvtn", p_left - 0.18, Y_PAIR - 0.18, p_right + 0.18, top + 0.18)

    # well tap above the mirror, under the vdd drop
    y_tap = top + 0.605
    x_drop = snap((p_left + p_right) / 2)
    box(cell, "tap", p_left + 0.125, y_tap - 0.205, p_right - 0.125, y_tap + 0.205)
    box(cell, "nsdm", p_left, y_tap - 0.33, p_right, y_tap + 0.33)
    box(cell, "nwell", p_left - 0.18, Y_PAIR - 0.18, p_right + 0.18, y_tap + 0.385)
    contact_row(cell, y_tap, p_left + 0.125, p_right - 0.125)
    for x in numpy.arange(p_left + 0.40, p_right - 0.3, 0.50):
        square(cell, "licon", x, y_tap, 0.085)
        square(cell, "mcon", x, y_tap, 0.085)
    box(cell, "met1", p_left + 0.125, y_tap - RAIL / 2, x_vdd + 0.13, y_tap + RAIL / 2)
    box(cell, "met1", x_vdd - 0.13, rows[1] - 0.145, x_vdd + 0.13, y_tap)

    # vdd down on metal 3 from the fraction row's rail, over the tail
    for y in (y_tap, Y_VDD):
        input_via(cell, x_drop, y)
    box(cell, "met3", x_drop - 0.15, y_tap, x_drop + 0.15, Y_VDD)

    # vdiv from the B side to the mirror, under its lowest vdd contact
    box(cell, "met1", x_out - 0.13, centres[0] - TRACK / 2, x_div + 0.13, centres[0] + TRACK / 2)
    box(cell, "met1", x_div - 0.13, centres[0] - TRACK / 2, x_div + 0.13, rows[6] + 0.145)
    return cell, x_bias, centres[0], y_vbn, x_div


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------
def divider_nets():
    nets = ["dump"] * 128
    for bit, offsets in CENTROID.items():
        for offset in offsets:
            nets[63 - offset] = nets[64 + offset] = f"cs{bit}"
    return nets


def divider_block(library, first, drops):
    """Everything under the fraction row. first is the x of the first divider
    column, and drops maps the x of each drop from the row to its net.
    Returns the cell and, for the spines, where vbd and vbn come in."""
    cell = gdstk.Cell("ramp_divider_row")
    device = divider_device()
    buffer, x_bias, y_vbd, y_vbn, x_vdiv = buffer_cell()
    library.add(cell, device, buffer)
    cell.add(gdstk.Reference(buffer))
    nets = divider_nets()
    columns = [snap(first + PITCH * k) for k in range(128)]
    last = columns[-1]
    reach = 0.21 + 0.19 + 0.085
    spacing = reach + 0.165 + 0.21 + 0.34
    dummies = [snap(first - spacing), snap(last + spacing)]
    y_source = Y_DIVIDER + 0.145
    y_drain = Y_DIVIDER + 0.29 + DIVIDER_L + 0.145
    y_gate = (Y_DIVIDER + 0.29, Y_DIVIDER + 0.29 + DIVIDER_L)
    y_mid = sum(y_gate) / 2
    y_contacts = [y_mid + 0.5 * k for k in range(-2, 3)]

    # One row of upright devices under a common gate, with a dummy at each end
    # whose own gate lies 0.21 beyond it
    for x in columns + dummies:
        cell.add(gdstk.Reference(device, (x - 0.21, Y_DIVIDER), rotation=numpy.pi / 2))
    box(cell, "poly", first - reach - 0.165, y_gate[0], last + reach + 0.165, y_gate[1])
    box(cell, "nsdm", dummies[0] - 0.335, Y_DIVIDER - 0.125, dummies[1] + 0.335, y_gate[1] + 0.415)

    # Gate contacts 0.19 from the diffusion, at both ends of the common gate
    # and on the outer sides of the dummies' gates
    for x in (first - reach, last + reach, dummies[0] - reach, dummies[1] + reach):
        box(cell, "poly", x - 0.165, y_contacts[0] - 0.165, x + 0.165, y_contacts[-1] + 0.165)
        box(cell, "npc", x - 0.185, y_contacts[0] - 0.185, x + 0.185, y_contacts[-1] + 0.185)
        for y in y_contacts:
            square(cell, "licon", x, y, 0.085)
        box(cell, "li", x - 0.085, y_contacts[0] - 0.165, x + 0.085, y_contacts[-1] + 0.165)

    # dummies tied to the tap row
    for x, side in ((dummies[0], -1), (dummies[1], 1)):
        box(cell, "li", x + side * (reach + 0.085), y_source - 0.085, x - side * 0.17, y_drain + 0.085)
        column(cell, x, Y_TAP, y_source)

    # vdiv from the buffer to the left end of the gate
    mcon(cell, first - reach, y_mid, long_x=False)
    box(cell, "met1", x_vdiv - 0.13, y_mid - TRACK / 2, first - reach, y_mid + TRACK / 2)

    # drains up to their tracks, and straight up to the row under a drop
    tracks = {"dump": Y_DUMP, "cs0": Y_CS[0], "cs1": Y_CS[1], "cs2": Y_CS[2]}
    assert set(drops) <= set(columns)
    for x, net in zip(columns, nets):
        assert drops.get(x, net) == net
        column(cell, x, y_drain, 0 if x in drops else tracks[net] + 0.085)
        mcon(cell, x, tracks[net])
    for net, y in tracks.items():
        points = [x for x, other in zip(columns, nets) if other == net]
        box(cell, "met1", min(points) - 0.145, y - TRACK / 2, max(points) + 0.145, y + TRACK / 2)

    # common source xd on li and metal 1
    box(cell, "li", first - 0.17, y_source - 0.085, last + 0.17, y_source + 0.085)
    box(cell, "met1", first - 0.145, y_source - TRACK / 2, last + 0.145, y_source + TRACK / 2)
    for x in columns:
        square(cell, "mcon", x, y_source, 0.085)

    # Eight sources in one strip under the centre, with a dummy gate at each
    # end. Contacts alternate between vss and xd, and both dummies lie
    # between vss contacts.
    length = 2 * 0.29 + 9 * 0.34 + 10 * SOURCE_L
    start = snap((first + last - length) / 2)
    contacts, gates, end = strip(cell, start, Y_SOURCES, 0.42, [("c",)] + [("g", SOURCE_L), ("c",)] * 10)
    box(cell, "nsdm", start - 0.125, Y_SOURCES - 0.125, end + 0.125, Y_DIVIDER)
    y_strip = Y_SOURCES + 0.21
    drains = contacts[2:9:2]
    for x in contacts:
        if x in drains:
            column(cell, x, y_strip, y_source)
        else:
            column(cell, x, Y_TAP, y_strip)

    # source gates to vbn, dummy gates to vss
    y_pad = Y_SOURCES - 0.275
    for left, right in gates:
        box(cell, "poly", left, y_pad - 0.165, right, Y_SOURCES)
        poly_contact(cell, (left + right) / 2, y_pad)
    box(cell, "poly", gates[1][0], y_pad - 0.165, gates[8][1], y_pad + 0.165)
    for left, right in gates[1:9]:
        column(cell, (left + right) / 2, Y_BIAS - 0.085, y_pad)
        mcon(cell, (left + right) / 2, Y_BIAS)
    for left, right in (gates[0], gates[-1]):
        column(cell, (left + right) / 2, Y_TAP, y_pad)
    box(cell, "met1", 0, Y_BIAS - TRACK / 2, sum(gates[8]) / 2 + 0.145, Y_BIAS + TRACK / 2)

    substrate_tap(cell, COLUMNS * WIDTH, Y_TAP)
    return cell, x_bias, y_vbd, y_vbn


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
def array(library, order):
    # units inside a ring of dummies, each on input on its own track to the top
    unit = current_cell("ramp_unit")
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

    # Fraction row under the ring: 1/8, 1/4 and 1/2 between two dump cells,
    # centred, with filler at both sides
    right_edge = COLUMNS * WIDTH
    fraction, (outn, cs, outp) = fraction_cell()
    dump = dump_cell()
    filler = gdstk.Cell("ramp_filler")
    filler_width = (right_edge - 5 * FRACTION_WIDTH) / 2
    site_frame(filler, filler_width)
    library.add(fraction, dump, filler)
    row = [filler, dump, fraction, fraction, fraction, dump, filler]
    origins = [0] + [snap(filler_width + FRACTION_WIDTH * k) for k in range(6)]
    for cell, x in zip(row, origins):
        top.add(gdstk.Reference(cell, (x, -HEIGHT)))
    cells = origins[2:5]

    # The f inputs turn right over the vss plate and run down to the lower
    # edge beside the divider, so that they cross none of its tracks and
    # neither vbn nor vbd.
    bottom = -HEIGHT + Y_BOTTOM
    for bit, x in enumerate(cells):
        x_input = x + ON_TRACKS[0]
        x_down = right_edge - ON_TRACKS[2 - bit]
        y_over = -HEIGHT + Y_SHIELD[1] + 0.60 * bit
        input_via(top, x_input, -HEIGHT + Y_ON)
        box(top, "met3", x_input - 0.15, y_over - 0.15, x_input + 0.15, -HEIGHT + Y_ON)
        box(top, "met3", x_input - 0.15, y_over - 0.15, x_down + 0.15, y_over + 0.15)
        box(top, "met3", x_down - 0.15, bottom, x_down + 0.15, y_over + 0.15)
        label(top, "label3", f"f{bit}", x_down, bottom + 0.2)

    # divider block under the row, aligned to the common source drops
    drops = {snap(x + cs): f"cs{bit}" for bit, x in enumerate(cells)}
    drops.update({snap(origins[1] + X_DROP): "dump", snap(origins[5] + X_DROP): "dump"})
    first = snap(cells[0] + cs - PITCH * (63 - CENTROID[0][0]))
    block, x_bias, y_vbd, y_vbn = divider_block(library, first, drops)
    top.add(gdstk.Reference(block, (0, -HEIGHT)))

    # Spines at the sides. Bias and output straps stop at the last cell that
    # taps them and stay out of the dummy rows, to keep their capacitance down.
    # vss has a spine at each side, which cuts the IR drop along its rails to
    # about a third. The rails, vbn and vbd reach the lower edge, vbd takes
    # the outp column under the fraction row, and both feed the buffer from
    # the left.
    units_end = (COLUMNS - 1) * WIDTH
    strap_top = (ROWS - 1) * HEIGHT
    units = [row * HEIGHT for row in range(1, ROWS - 1)]
    rails = [row * HEIGHT for row in range(-1, ROWS)]
    outp_end = cells[-1] + outp + 0.145
    outn_start = cells[0] + outn - 0.145
    spines = [
        ("vbn",  X_SPINE,          STRAP, bottom, strap_top,
         [(y + Y_VBN, units_end) for y in units] + [(-HEIGHT + Y_BIAS, 0), (-HEIGHT + y_vbn, x_bias)]),
        ("vbc",  right_edge + 1.0, STRAP, HEIGHT + Y_VBC - 0.3, strap_top,
         [(y + Y_VBC, WIDTH) for y in units]),
        ("vss",  X_SPINE - 1.0,    RAIL,  bottom, ROWS * HEIGHT,
         [(y + Y_VSS, 0) for y in rails] + [(-HEIGHT + Y_TAP, 0)]),
        ("vdd",  right_edge + 2.0, RAIL,  bottom, ROWS * HEIGHT,
         [(y + Y_VDD, right_edge) for y in rails]),
        ("outp", X_SPINE - 2.0,    STRAP, -HEIGHT + Y_OUTP - 0.3, strap_top,
         [(y + Y_OUTP, units_end) for y in units] + [(-HEIGHT + Y_OUTP, outp_end)]),
        ("outn", right_edge + 3.0, STRAP, -HEIGHT + Y_OUTN - 0.3, strap_top,
         [(y + Y_OUTN, WIDTH) for y in units] + [(-HEIGHT + Y_OUTN, outn_start)]),
        ("vss",  right_edge + 4.0, RAIL,  bottom, ROWS * HEIGHT,
         [(y + Y_VSS, right_edge) for y in rails] + [(-HEIGHT + Y_TAP, right_edge)]),
        ("vbd",  X_SPINE - 2.0,    STRAP, bottom, -HEIGHT + y_vbd + 0.3,
         [(-HEIGHT + y_vbd, x_bias)]),
    ]
    for net, x, width, low, high, straps in spines:
        box(top, "met2", x - 0.3, low, x + 0.3, high)
        if x < right_edge + 4.0:
            label(top, "label2", net, x, low + 0.3)
        for y, end in straps:
            if x < 0:
                box(top, "met1", x - 0.35, y - width / 2, end, y + width / 2)
            else:
                box(top, "met1", end, y - width / 2, x + 0.35, y + width / 2)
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
        unit = current_cell("ramp_unit")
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
