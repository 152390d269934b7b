"""tx_midrail: the res_xhigh_po divider that holds OUT at mid-rail, and its switched start legs."""

from devices import (GATE_GAP, HEAD, RES_HEAD, SOURCE_DRAIN, Box, label, mosfet, rect, res_high_po, res_xhigh_po,
                     stack, tap_strip)

SEGMENT = (0.69, 57.0)  # res_xhigh_po w, l
SEGMENTS = 20  # in each half
PAIRS = SEGMENTS  # pairs of segments over both halves
PITCH = 0.69 + 0.48  # poly resistor to poly resistor, as the kit's generator spaces them
ARRAY_Y = 1.2
LEG = (1.41, 40.0)  # res_high_po w, l
RAIL = 0.41
LINE = 0.5  # width of the met2 lines down the start column


def upper(pair):
    """Pairs of segments alternate between the halves as ABBA ABBA ..., so both halves share one centroid."""
    return pair % 4 in (0, 3)


def strap(cell, first, second, layer):
    """A bar across the middle of two heads, in met1, or in met2 with a via on each head."""
    centre = (first.y0 + first.y1) / 2
    if layer == "met2":
        for head in (first, second):
            stack(cell, Box(head.x0, centre - 0.25, head.x1, centre + 0.25), "met1", "met2")
    return rect(cell, layer, Box(min(first.x0, second.x0), centre - 0.25, max(first.x1, second.x1), centre + 0.25))


def gate_pad(cell, bar, x0, x1):
    """The gate bar's met1 carried sideways to a via pad between x0 and x1."""
    rect(cell, "met1", Box(min(bar.x0, x0), bar.y0, max(bar.x1, x1), bar.y1))
    return stack(cell, Box(x0, bar.y0, x1, bar.y1), "met1", "met2")


def tx_midrail(library):
    cell = library.new_cell("tx_midrail")
    width, length = SEGMENT
    count = 2 * SEGMENTS + 2

    # divider array: one dummy at each end, tied to VSS
    heads = [res_xhigh_po(cell, index * PITCH, ARRAY_Y, width, length) for index in range(count)]
    array_top = ARRAY_Y + 2 * RES_HEAD + length
    array = Box(-0.2, ARRAY_Y - 0.2, (count - 1) * PITCH + width + 0.2, array_top + 0.2)
    rect(cell, "urpm", array)
    rect(cell, "psdm", array)

    def segment(index):
        return index + 1

    # upper half: pairs joined at their bottom heads, pair to pair over the top in met2
    # lower half: pairs joined at their top heads, pair to pair under the bottom in met2
    chains = {True: [], False: []}
    for pair in range(PAIRS):
        chains[upper(pair)].append(pair)
    for is_upper, pairs in chains.items():
        joined, jumped = (0, 1) if is_upper else (1, 0)
        for pair in pairs:
            left, right = segment(2 * pair), segment(2 * pair + 1)
            strap(cell, heads[left][joined], heads[right][joined], "met1")
        for pair, following in zip(pairs, pairs[1:]):
            strap(cell, heads[segment(2 * pair + 1)][jumped], heads[segment(2 * following)][jumped], "met2")
    vdd_head = heads[segment(2 * chains[True][0])][1]
    out_top_head = heads[segment(2 * chains[True][-1] + 1)][1]
    vss_head = heads[segment(2 * chains[False][0])][0]
    out_bottom_head = heads[segment(2 * chains[False][-1] + 1)][0]

    # start column, east of the array
    column_x = array.x1
    out_line_x = column_x + 0.45
    top_leg_x = out_line_x + LINE + 1.0
    bottom_leg_x = top_leg_x + LEG[0] + 0.48
    legs_x1 = bottom_leg_x + LEG[0]
    start_x = legs_x1 + 0.2 + 0.5
    start_b_x = start_x + LINE + 0.4
    inverter_x = start_b_x + LINE + 0.5

    rail_y = array_top + 0.54
    switch_p = (8.0, 0.25, 2)  # pfet w per finger, l, fingers
    switch_n = (4.0, 0.25)
    inverter_n = (0.42, 0.5)
    inverter_p = (0.84, 0.5)
    diffusion_top = rail_y - 0.5
    pfet_y = diffusion_top - switch_p[0]
    legs_top = pfet_y - GATE_GAP - HEAD - 0.6
    legs_y = legs_top - 2 * RES_HEAD - LEG[1]

    # start legs, matched side by side
    top_leg = res_high_po(cell, top_leg_x, legs_y, *LEG)
    bottom_leg = res_high_po(cell, bottom_leg_x, legs_y, *LEG)
    legs = Box(top_leg_x, legs_y, legs_x1, legs_top).grown(0.2)
    rect(cell, "rpm", legs)
    rect(cell, "psdm", legs)

    # pfet switch, drain in the middle column over the upper leg
    fingers = switch_p[2]
    switch_width = fingers * switch_p[1] + (fingers + 1) * SOURCE_DRAIN
    pfet = mosfet(cell, "pfet", top_leg_x + LEG[0] / 2 - switch_width / 2, pfet_y, switch_p[0], switch_p[1],
                  ["bottom"] * fingers)
    pfet_sources, pfet_drain = pfet["columns"][0::2], pfet["columns"][1]

    # nfet switch, drain in the west column under the lower leg
    nfet = mosfet(cell, "nfet", bottom_leg_x + LEG[0] / 2 - SOURCE_DRAIN / 2, 1.0, switch_n[0], switch_n[1], ["top"])
    nfet_drain, nfet_source = nfet["columns"]

    # inverter, nfet at the bottom rail and pfet at the top rail, drains west
    inverter_low = mosfet(cell, "nfet", inverter_x, 1.0, *inverter_n, ["top"])
    inverter_high = mosfet(cell, "pfet", inverter_x, diffusion_top - inverter_p[0], *inverter_p, ["bottom"])
    east = inverter_low["diffusion"].x1

    # rails: VSS with a p tap over the whole width, VDD with an n tap over the pfets
    cell_x0, cell_x1 = -0.3, east + 0.45
    vss = Box(cell_x0, 0, cell_x1, RAIL)
    tap_strip(cell, vss, "p")
    stack(cell, vss, "li", "met1")
    vdd = rect(cell, "met1", Box(cell_x0, rail_y, cell_x1, rail_y + RAIL))
    ntap = Box(pfet["diffusion"].x0 - 0.3, rail_y, east + 0.15, rail_y + RAIL)
    tap_strip(cell, ntap, "n")
    stack(cell, ntap, "li", "met1")
    rect(cell, "nwell", Box(ntap.x0, pfet["diffusion"].y0, ntap.x1, ntap.y1).grown(0.2))

    # array ends: VDD, VSS and the dummies
    rect(cell, "met1", Box(vdd_head.x0, vdd_head.y0, vdd_head.x1, vdd.y1))
    rect(cell, "met1", Box(vss_head.x0, 0, vss_head.x1, vss_head.y1))
    for dummy in (heads[0], heads[-1]):
        rect(cell, "met1", Box(dummy[0].x0, 0, dummy[0].x1, dummy[1].y1))

    # sources to the rails
    for column in pfet_sources:
        rect(cell, "met1", Box(column.x0, column.y1, column.x1, vdd.y1))
    rect(cell, "met1", Box(nfet_source.x0, 0, nfet_source.x1, nfet_source.y0))
    low_drain, low_source = inverter_low["columns"]
    high_drain, high_source = inverter_high["columns"]
    rect(cell, "met1", Box(low_source.x0, 0, low_source.x1, low_source.y0))
    rect(cell, "met1", Box(high_source.x0, high_source.y1, high_source.x1, vdd.y1))

    # switch drains to the far heads of the legs, in met2 over the gate bars
    leg_top_head, leg_bottom_head = top_leg[1], bottom_leg[0]
    stack(cell, pfet_drain, "met1", "met2")
    stack(cell, Box(pfet_drain.x0, leg_top_head.y0 + 0.3, pfet_drain.x1, leg_top_head.y1 - 0.3), "met1", "met2")
    rect(cell, "met2", Box(pfet_drain.x0, leg_top_head.y0 + 0.3, pfet_drain.x1, pfet_drain.y1))
    stack(cell, nfet_drain, "met1", "met2")
    stack(cell, Box(nfet_drain.x0, leg_bottom_head.y0 + 0.3, nfet_drain.x1, leg_bottom_head.y1 - 0.3), "met1", "met2")
    rect(cell, "met2", Box(nfet_drain.x0, nfet_drain.y0, nfet_drain.x1, leg_bottom_head.y1 - 0.3))

    # OUT: a met2 line down the west side of the column to the bottom edge
    out_line = rect(cell, "met2", Box(out_line_x, 0, out_line_x + LINE, out_top_head.y1))
    for head in (out_top_head, out_bottom_head):
        centre = (head.y0 + head.y1) / 2
        stack(cell, Box(head.x0, centre - 0.25, head.x1, centre + 0.25), "met1", "met2")
        rect(cell, "met2", Box(head.x0, centre - 0.25, out_line.x1, centre + 0.25))
    near_head = top_leg[0]
    stack(cell, Box(near_head.x0, near_head.y0 + 0.3, near_head.x1, near_head.y1 - 0.3), "met1", "met2")
    rect(cell, "met2", Box(out_line.x0, near_head.y0 + 0.3, near_head.x1, near_head.y1 - 0.3))

    # The lower leg's head at OUT is reached in met3, over the upper leg's head at the pfet drain.
    far_head = bottom_leg[1]
    level = Box(far_head.x0, far_head.y0 + 0.2, far_head.x1, far_head.y0 + 0.8)
    stack(cell, level, "met1", "met3")
    stack(cell, Box(out_line.x0, level.y0, out_line.x1, level.y1), "met2", "met3")
    rect(cell, "met3", Box(out_line.x0, level.y0, level.x1, level.y1))

    # START up the column from the bottom edge, start_b beside it
    start_line = rect(cell, "met2", Box(start_x, 0, start_x + LINE, inverter_high["bars"]["bottom"][0][2].y1))
    start_b_y0 = low_drain.y0
    start_b_y1 = pfet["bars"]["bottom"][0][2].y1
    start_b_line = rect(cell, "met2", Box(start_b_x, start_b_y0, start_b_x + LINE, max(start_b_y1, high_drain.y1)))

    # gates: each bar carried in met1 to a via on its line
    gate_pad(cell, nfet["bars"]["top"][0][2], start_line.x0, start_line.x1)
    gate_pad(cell, inverter_low["bars"]["top"][0][2], start_line.x0, start_line.x1)
    gate_pad(cell, inverter_high["bars"]["bottom"][0][2], start_line.x0, start_line.x1)
    gate_pad(cell, pfet["bars"]["bottom"][0][2], start_b_line.x0, start_b_line.x1)

    # inverter drains west to start_b
    for drain in (low_drain, high_drain):
        stack(cell, drain, "met1", "met2")
        rect(cell, "met2", Box(start_b_line.x0, drain.y0, drain.x1, drain.y1))

    # ports
    label(cell, "VDD", "met1", vdd)
    label(cell, "VSS", "met1", vss)
    label(cell, "OUT", "met2", Box(out_line.x0, 0, out_line.x1, RAIL))
    label(cell, "START", "met2", Box(start_line.x0, 0, start_line.x1, RAIL))
    return cell
