"""tx_shaper_p and tx_shaper_n, drawn from one shared plan."""

from devices import (GATE_GAP, HEAD, SOURCE_DRAIN, Box, cap_mim_m3_1, label, mosfet, outward, rect, res_high_po,
                     stack, tap_strip)


# Both shapers share one plan. It is drawn with the gate node (GP or GN) at the east edge, and tx_shaper_n is
# mirrored so that each gate port faces tx_output. From west to east come the MIM, the resistor (switch node at
# its lower head, gate node at its upper head), the switch, the release delay, the two release devices, the
# HOLD inverters and the clamp. The bottom row sits over one tap strip and the top row under the other. Each
# column's bottom and top device share one gate head between the rows, where a via pad west of the head takes
# the column's input. The long devices of the delay stand in the top row beside their stage, with no bottom
# device under them, so that their gates drop straight to the bottom rail.

COLUMN_SPACE = 1.35  # east source/drain column to the next gate centre
DEVICE_SPACE = 0.4  # diffusion to diffusion within a row
ROW_START = 0.75  # bottom row diffusion, 0.34 above the bottom tap strip
VIA2_PAD = 0.38


def column_x(gate, length):
    """x of a single finger's diffusion whose gate is centred on gate."""
    return gate - SOURCE_DRAIN - length / 2


def via2_pad(cell, x, y):
    """met2 and met3 around one via2 centred at (x, y)."""
    box = Box(x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2)
    return stack(cell, box, "met2", "met3")


def shaper(library, name, rows, switch, clamp, inverters, delay, release, resistor, capacitor, ports,
           gate_on_top_plate):
    """rows: device kind of the bottom and top rows. switch, clamp: (width, length). inverters: (bottom width,
    bottom length, top width, top length) for each HOLD inverter, input first. delay: the release delay as
    (bottom width, bottom length, top width, top length, long length) for the delay stage, the restoring
    inverter as in inverters, and the window stage as the delay stage. release: (width, length) of both
    release devices. resistor, capacitor: (width, length). ports: names of the bottom rail, top rail, switch
    gate, HOLD and gate node."""
    cell = library.new_cell(name)
    bottom_kind, top_kind = rows
    bottom_rail, top_rail, switch_port, hold_port, gate_port = ports
    tap_kind = {"nfet": "p", "pfet": "n"}
    delay_stage, restore, window_stage = delay

    # resistor, its heads at the switch node (lower) and the gate node (upper)
    res_x = 0.0
    res_width, res_length = resistor
    sw_head, gate_head = res_high_po(cell, res_x, ROW_START, res_width, res_length)

    # switch, drain on the west column facing the resistor
    switch_x = res_x + res_width + 0.8
    switch_device = mosfet(cell, bottom_kind, switch_x, ROW_START, switch[0], switch[1], ["top"])
    switch_drain, switch_source = switch_device["columns"]

    # every bottom device has the same width, so one head height serves both rows
    bottom_width = inverters[0][0]
    top_y = ROW_START + bottom_width + 2 * GATE_GAP + HEAD

    def pair(gate, width_b, length_b, width_t, length_t):
        lower = mosfet(cell, bottom_kind, column_x(gate, length_b), ROW_START, width_b, length_b, ["top"])
        upper = mosfet(cell, top_kind, column_x(gate, length_t), top_y, width_t, length_t, ["bottom"])
        return lower, upper

    def next_gate(column):
        return column.x1 - 0.13 + COLUMN_SPACE

    bottom_sources, top_sources, rail_drops = [switch_source], [], []
    inputs = []  # (gate, top device) whose head takes a pad
    links = []  # (met2 of an output, index into inputs of the gate it drives next door)

    # delay stage and window stage: a starved inverter whose top half runs through a long device
    def starved(gate, sizes):
        width_b, length_b, width_t, length_t, length_long = sizes
        lower, upper = pair(gate, width_b, length_b, width_t, length_t)
        long_x = upper["diffusion"].x1 + DEVICE_SPACE
        long = mosfet(cell, top_kind, long_x, top_y, width_t, length_long, ["bottom"])
        implant = "psdm" if top_kind == "pfet" else "nsdm"
        rect(cell, implant, upper["diffusion"].union(long["diffusion"]).grown(0.125))
        bottom_sources.append(lower["columns"][0])
        top_sources.append(upper["columns"][0])
        inner, near = upper["columns"][1], long["columns"][0]
        rect(cell, "met1", Box(inner.x0, max(inner.y0, near.y0), near.x1, min(inner.y1, near.y1)))
        rail_drops.append(long["bars"]["bottom"][0][2])
        out_low, out_high = lower["columns"][1], long["columns"][1]
        stack(cell, out_low, "met1", "met2")
        stack(cell, out_high, "met1", "met2")
        head = upper["bars"]["bottom"][0][2]
        rect(cell, "met2", Box(out_low.x0, out_low.y0, out_low.x1, head.y1))
        rect(cell, "met2", Box(out_low.x0, head.y0, out_high.x1, head.y1))
        link = rect(cell, "met2", Box(out_high.x0, head.y0, out_high.x1, out_high.y1))
        inputs.append((gate, upper))
        return link, out_high

    def inverter(gate, sizes):
        lower, upper = pair(gate, *sizes)
        bottom_sources.append(lower["columns"][0])
        top_sources.append(upper["columns"][0])
        drain_low, drain_high = lower["columns"][1], upper["columns"][1]
        stack(cell, drain_low, "met1", "met2")
        stack(cell, drain_high, "met1", "met2")
        link = rect(cell, "met2", Box(min(drain_low.x0, drain_high.x0), drain_low.y0,
                                      max(drain_low.x1, drain_high.x1), drain_high.y1))
        inputs.append((gate, upper))
        return link, drain_high

    def top_only(gate, sizes):
        device = mosfet(cell, top_kind, column_x(gate, sizes[1]), top_y, sizes[0], sizes[1], ["bottom"])
        inputs.append((gate, device))
        return device

    # release delay
    gate = switch_device["diffusion"].x1 + 1.6
    delay_link, east = starved(gate, delay_stage)
    links.append((delay_link, len(inputs)))
    restore_link, east = inverter(next_gate(east), restore)
    links.append((restore_link, len(inputs)))
    window_link, east = starved(next_gate(east), window_stage)
    links.append((window_link, len(inputs)))

    # release devices in series, the window device on the rail
    window_device = top_only(next_gate(east), release)
    top_sources.append(window_device["columns"][0])
    delay_device = top_only(next_gate(window_device["columns"][1]), release)
    inner, near = window_device["columns"][1], delay_device["columns"][0]
    rect(cell, "met1", Box(inner.x0, inner.y0, near.x1, inner.y0 + 0.4))
    release_drain = delay_device["columns"][1]
    release_input = len(inputs) - 1

    # HOLD inverters and clamp
    east = release_drain
    hold_first = len(inputs)
    for sizes in inverters:
        link, east = inverter(next_gate(east), sizes)
        links.append((link, len(inputs)))
    clamp_device = top_only(next_gate(east), clamp)
    top_sources.append(clamp_device["columns"][0])

    # tap strips and rails in met1
    # The strip ends are put on a 0.01 um grid, because the evenly spread contacts of a strip of odd length in
    # 0.005 um steps round to 0.335 um apart and break licon.2 and mcon.2.
    west = switch_x - 0.05
    bottom_east = max(column.x1 for column in bottom_sources + rail_drops) + 0.3
    bottom_strip = Box(outward(west, -1), 0, outward(bottom_east, 1), 0.41)
    top_height = max(device["diffusion"].y1 for _, device in inputs)
    top_y0 = top_height + 0.34
    top_strip = Box(outward(min(column.x0 for column in top_sources) - 0.3, -1), top_y0,
                    outward(clamp_device["diffusion"].x1 + 0.3, 1), top_y0 + 0.41)
    for strip, kind in ((bottom_strip, tap_kind[bottom_kind]), (top_strip, tap_kind[top_kind])):
        tap_strip(cell, strip, kind)
        stack(cell, strip, "li", "met1")

    # n wells: the pfet row with its strip, and the whole height of a pfet switch
    if bottom_kind == "pfet":
        rect(cell, "nwell", bottom_strip.union(Box(bottom_strip.x0, ROW_START + bottom_width, bottom_strip.x1,
                                                   ROW_START + bottom_width)).grown(0.2))
        column = switch_device["diffusion"]
        rect(cell, "nwell", Box(column.x0, bottom_strip.y0, column.x1, column.y1).grown(0.2))
    else:
        rect(cell, "nwell", top_strip.union(Box(top_strip.x0, top_y, top_strip.x1, top_y)).grown(0.2))

    # sources and long gates to the rails
    for column in bottom_sources:
        rect(cell, "met1", Box(column.x0, bottom_strip.y0, column.x1, column.y0))
    for head in rail_drops:
        centre = (head.x0 + head.x1) / 2
        rect(cell, "met1", Box(centre - 0.15, bottom_strip.y0, centre + 0.15, head.y1))
    for column in top_sources:
        rect(cell, "met1", Box(column.x0, column.y1, column.x1, top_strip.y1))

    # switch node: switch drain to the lower head
    rect(cell, "met1", Box(sw_head.x1 - 0.2, max(sw_head.y0, switch_drain.y0), switch_drain.x1,
                           min(sw_head.y1, switch_drain.y1)))

    # gate inputs: a via pad west of each gate head
    pads = []
    for gate, device in inputs:
        head = device["bars"]["bottom"][0][2]
        rect(cell, "met1", Box(gate - 0.7, head.y0, gate, head.y1))
        pads.append(stack(cell, Box(gate - 0.7, head.y0, gate - 0.33, head.y1), "met1", "met2"))

    # outputs on to the next gate's pad in met2
    for link, target in links:
        if target < len(pads) and target != hold_first:
            pad = pads[target]
            rect(cell, "met2", Box(link.x0, pad.y0, pad.x1, pad.y1))

    # delay_b skips the window stage to the release device in met3
    level = (pads[0].y0 + pads[0].y1) / 2
    start = (restore_link.x0 + restore_link.x1) / 2
    finish = (pads[release_input].x0 + pads[release_input].x1) / 2
    via2_pad(cell, start, level)
    via2_pad(cell, finish, level)
    rect(cell, "met3", Box(start - VIA2_PAD / 2, level - VIA2_PAD / 2, finish + VIA2_PAD / 2, level + VIA2_PAD / 2))

    # switch gate to the delay stage in met3, over the switch
    switch_head = switch_device["bars"]["top"][0][2]
    stack(cell, switch_head, "met1", "met2")
    switch_via = via2_pad(cell, (switch_head.x0 + switch_head.x1) / 2, (switch_head.y0 + switch_head.y1) / 2)
    first = (pads[0].x0 + pads[0].x1) / 2
    via2_pad(cell, first, level)
    rect(cell, "met3", Box(switch_via.x0, level - VIA2_PAD / 2, switch_via.x1, switch_via.y1))
    rect(cell, "met3", Box(switch_via.x0, level - VIA2_PAD / 2, first + VIA2_PAD / 2, level + VIA2_PAD / 2))

    # gate node: upper head up and east to the port in met2, with the release and clamp drains
    switch_pin = rect(cell, "met2", Box(switch_via.x0, switch_via.y0, switch_via.x1, switch_via.y1 + 0.6))
    route_y0 = max(top_strip.y1 + 0.45, switch_pin.y1 + 0.3, gate_head.y0)
    east = clamp_device["diffusion"].x1 + 1.0
    route = rect(cell, "met2", Box(gate_head.x0, route_y0, east, route_y0 + 0.5))
    rect(cell, "met2", Box(gate_head.x0, gate_head.y0, gate_head.x1, route.y1))
    for drain in (release_drain, clamp_device["columns"][1]):
        stack(cell, drain, "met1", "met2")
        rect(cell, "met2", Box(drain.x0, drain.y0, drain.x1, route.y1))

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
    hold_pad = pads[hold_first]
    hold_pin = rect(cell, "met2", Box(hold_pad.x0, 0, hold_pad.x1, hold_pad.y1))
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
                  inverters=[(0.42, 0.15, 0.84, 0.18)] * 3,
                  delay=[(0.42, 0.15, 0.42, 0.18, 1.6), (0.42, 0.15, 0.84, 0.18), (0.42, 0.15, 0.42, 0.18, 2.0)],
                  release=(5.0, 0.15), resistor=(2.4, 1.2), capacitor=(18.0, 18.0),
                  ports=("VSS", "VDD", "PLS_P", "HOLD", "GP"), gate_on_top_plate=False)


def tx_shaper_n(library):
    cell = shaper(library, "tx_shaper_n", rows=("pfet", "nfet"), switch=(7.0, 0.18), clamp=(1.0, 0.15),
                  inverters=[(0.84, 0.18, 0.42, 0.15)] * 2,
                  delay=[(0.84, 0.18, 0.42, 0.15, 8.0), (0.84, 0.18, 0.42, 0.15), (0.84, 0.18, 0.42, 0.15, 4.0)],
                  release=(1.5, 0.15), resistor=(6.5, 4.7), capacitor=(12.0, 12.0),
                  ports=("VDD", "VSS", "PLS_NB", "HOLD", "GN"), gate_on_top_plate=True)
    return mirrored(cell)
