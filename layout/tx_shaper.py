"""tx_shaper_p and tx_shaper_n, drawn from one shared plan."""

from devices import (GATE_GAP, HEAD, SOURCE_DRAIN, Box, cap_mim_m3_1, label, mosfet, outward, rect, res_high_po,
                     stack, tap_strip)


# tx_shaper_p and tx_shaper_n
#
# Both shapers share one plan. It is drawn with the gate node (GP or GN) at the east edge, and tx_shaper_n is
# mirrored so that each gate port faces tx_output. From west to east come the MIM, the resistor (switch node at
# its lower head, gate node at its upper head), the switch, the HOLD inverters and the clamp. The switch and the
# lower halves of the inverters sit in the bottom row over one tap strip, the upper halves and the clamp in the
# top row under the other. The two halves of an inverter share one gate head between the rows.

INVERTER_PITCH = 1.6
ROW_START = 0.75  # bottom row diffusion, 0.34 above the bottom tap strip


def shaper(library, name, rows, switch, clamp, inverters, resistor, capacitor, ports, gate_on_top_plate):
    """rows: device kind of the bottom and top rows. switch, clamp: (width, length). inverters: (bottom width,
    bottom length, top width, top length) for each, input first. resistor, capacitor: (width, length).
    ports: names of the bottom rail, top rail, switch gate, HOLD and gate node."""
    cell = library.new_cell(name)
    bottom_kind, top_kind = rows
    bottom_rail, top_rail, switch_port, hold_port, gate_port = ports
    tap_kind = {"nfet": "p", "pfet": "n"}

    # resistor, its heads at the switch node (lower) and the gate node (upper)
    res_x = 0.0
    res_width, res_length = resistor
    sw_head, gate_head = res_high_po(cell, res_x, ROW_START, res_width, res_length)

    # switch, drain on the west column facing the resistor
    switch_x = res_x + res_width + 0.8
    switch_device = mosfet(cell, bottom_kind, switch_x, ROW_START, switch[0], switch[1], ["top"])
    switch_drain, switch_source = switch_device["columns"]

    # inverters, each bottom and top half sharing one gate centre
    bottom_width, top_width = inverters[0][0], inverters[0][2]
    top_y = ROW_START + bottom_width + 2 * GATE_GAP + HEAD
    first_gate = switch_device["diffusion"].x1 + 1.6
    gates = [first_gate + index * INVERTER_PITCH for index in range(len(inverters) + 1)]
    halves = []
    for gate, (width_b, length_b, width_t, length_t) in zip(gates, inverters):
        lower = mosfet(cell, bottom_kind, gate - SOURCE_DRAIN - length_b / 2, ROW_START, width_b, length_b, ["top"])
        upper = mosfet(cell, top_kind, gate - SOURCE_DRAIN - length_t / 2, top_y, width_t, length_t, ["bottom"])
        halves.append((lower, upper))
    clamp_device = mosfet(cell, top_kind, gates[-1] - SOURCE_DRAIN - clamp[1] / 2, top_y, clamp[0], clamp[1], ["bottom"])

    # tap strips and rails in met1
    # The strip ends are put on a 0.01 um grid, because the evenly spread contacts of a strip of odd length in
    # 0.005 um steps round to 0.335 um apart and break licon.2 and mcon.2.
    bottom_strip = Box(outward(switch_x - 0.05, -1), 0, outward(halves[-1][0]["diffusion"].x1 + 0.3, 1), 0.41)
    top_y0 = top_y + max(clamp[0], top_width) + 0.34
    top_strip = Box(outward(halves[0][1]["diffusion"].x0 - 0.3, -1), top_y0,
                    outward(clamp_device["diffusion"].x1 + 0.3, 1), top_y0 + 0.41)
    for strip, kind in ((bottom_strip, tap_kind[bottom_kind]), (top_strip, tap_kind[top_kind])):
        tap_strip(cell, strip, kind)
        stack(cell, strip, "li", "met1")

    # n wells: the pfet row with its strip, and the whole height of a pfet switch
    if bottom_kind == "pfet":
        rect(cell, "nwell", bottom_strip.union(halves[0][0]["diffusion"]).grown(0.2))
        column = switch_device["diffusion"]
        rect(cell, "nwell", Box(column.x0, bottom_strip.y0, column.x1, column.y1).grown(0.2))
    else:
        rect(cell, "nwell", top_strip.union(Box(top_strip.x0, top_y, top_strip.x1, top_y)).grown(0.2))

    # sources to the rails
    bottom_sources = [switch_source] + [lower["columns"][0] for lower, _ in halves]
    top_sources = [upper["columns"][0] for _, upper in halves] + [clamp_device["columns"][0]]
    for column in bottom_sources:
        rect(cell, "met1", Box(column.x0, bottom_strip.y0, column.x1, column.y0))
    for column in top_sources:
        rect(cell, "met1", Box(column.x0, column.y1, column.x1, top_strip.y1))

    # switch node: switch drain to the lower head
    rect(cell, "met1", Box(sw_head.x1 - 0.2, max(sw_head.y0, switch_drain.y0), switch_drain.x1,
                           min(sw_head.y1, switch_drain.y1)))

    # gate inputs: a via pad west of each gate head
    pads = []
    for gate, device in zip(gates, [upper for _, upper in halves] + [clamp_device]):
        head = device["bars"]["bottom"][0][2]
        rect(cell, "met1", Box(gate - 0.7, head.y0, gate, head.y1))
        pads.append(stack(cell, Box(gate - 0.7, head.y0, gate - 0.33, head.y1), "met1", "met2"))

    # inverter outputs: drains joined in met2, then on to the next gate's pad
    for index, (lower, upper) in enumerate(halves):
        drain_low, drain_high = lower["columns"][1], upper["columns"][1]
        stack(cell, drain_low, "met1", "met2")
        stack(cell, drain_high, "met1", "met2")
        link = rect(cell, "met2", Box(min(drain_low.x0, drain_high.x0), drain_low.y0,
                                      max(drain_low.x1, drain_high.x1), drain_high.y1))
        target = pads[index + 1]
        rect(cell, "met2", Box(link.x0, target.y0, target.x1, target.y1))

    # gate node: upper head east to the port in met2, with the clamp drain
    route_y0 = max(top_strip.y1 + 0.45, gate_head.y0)
    east = clamp_device["diffusion"].x1 + 1.0
    route = rect(cell, "met2", Box(gate_head.x0, route_y0, east, route_y0 + 0.5))
    clamp_drain = clamp_device["columns"][1]
    stack(cell, clamp_drain, "met1", "met2")
    rect(cell, "met2", Box(clamp_drain.x0, clamp_drain.y0, clamp_drain.x1, route.y1))

    # MIM west of the resistor, clear of the via3 island at the head that takes the top plate
    cap_width, cap_length = capacitor
    capm_x1 = res_x - 1.5
    bottom_plate, top_plate = cap_mim_m3_1(cell, capm_x1 - cap_width, ROW_START - 0.55, cap_width, cap_length)
    top_head, bottom_head = (gate_head, sw_head) if gate_on_top_plate else (sw_head, gate_head)
    stack(cell, top_head, "met1", "met4")
    rect(cell, "met4", Box(top_plate.x1 - 0.5, top_head.y0, top_head.x1, top_head.y1))
    stack(cell, bottom_head, "met1", "met3")
    rect(cell, "met3", Box(bottom_plate.x1 - 0.5, bottom_head.y0, bottom_head.x1, bottom_head.y1))

    # ports
    switch_head = switch_device["bars"]["top"][0][2]
    stack(cell, switch_head, "met1", "met2")
    switch_pin = rect(cell, "met2", Box(switch_head.x0, switch_head.y0, switch_head.x1, switch_head.y1 + 0.6))
    hold_pin = rect(cell, "met2", Box(pads[0].x0, 0, pads[0].x1, pads[0].y1))
    label(cell, bottom_rail, "met1", bottom_strip)
    label(cell, top_rail, "met1", top_strip)
    label(cell, switch_port, "met2", Box(switch_pin.x0, switch_pin.y1 - 0.3, switch_pin.x1, switch_pin.y1))
    label(cell, hold_port, "met2", Box(hold_pin.x0, 0, hold_pin.x1, 0.3))
    label(cell, gate_port, "met2", Box(east - 0.5, route.y0, east, route.y1))
    return cell


def mirrored(cell):
    """Mirror a flat cell east to west within its own bounding box."""
    (x0, _), (x1, _) = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.mirror((0, 0), (0, 1))
        polygon.translate(x1 + x0, 0)
    for text in cell.labels:
        text.origin = (x1 + x0 - text.origin[0], text.origin[1])
    return cell


def tx_shaper_p(library):
    return shaper(library, "tx_shaper_p", rows=("nfet", "pfet"), switch=(4.5, 0.15), clamp=(1.0, 0.15),
                  inverters=[(0.42, 0.15, 0.84, 0.18)] * 3, resistor=(2.4, 1.2), capacitor=(18.0, 18.0),
                  ports=("VSS", "VDD", "PLS_P", "HOLD", "GP"), gate_on_top_plate=False)


def tx_shaper_n(library):
    cell = shaper(library, "tx_shaper_n", rows=("pfet", "nfet"), switch=(7.0, 0.18), clamp=(1.0, 0.15),
                  inverters=[(0.84, 0.18, 0.42, 0.15)] * 2, resistor=(7.9, 4.7), capacitor=(12.0, 12.0),
                  ports=("VDD", "VSS", "PLS_NB", "HOLD", "GN"), gate_on_top_plate=True)
    return mirrored(cell)
