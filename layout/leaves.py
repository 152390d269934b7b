#!/usr/bin/env python3
"""Draws the drawn leaves of the ustpulse macro with gdstk: python3 layout/leaves.py OUTDIR."""

import pathlib
import sys

import gdstk

# sky130A layer table, from libs.tech/klayout/tech/sky130A.map and Magic's cifinput
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
LABEL_DATATYPE = 5
PIN_DATATYPE = 16
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut above each metal: name, size, spacing, and the enclosure by both metals on all sides and on two opposite sides
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.03, 0.06),
    "met1": ("via", 0.15, 0.17, 0.055, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.065, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.065, 0.09),
}

GRID = 0.005
LICON = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
SOURCE_DRAIN = 0.36  # contacted diffusion between two gates
GATE_GAP = 0.4  # diffusion edge to gate head, clear of the endcap of a finger on the other side
HEAD = 0.33  # poly head height, licon with 0.08 above and below


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0 = snap(min(x0, x1)), snap(min(y0, y1))
        self.x1, self.y1 = snap(max(x0, x1)), snap(max(y0, y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def __repr__(self):
        return f"Box({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def rect(cell, layer, box):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
    return box


def cut_positions(start, stop, size, pitch):
    """Centres of as many cuts as fit in [start, stop], spread evenly."""
    count = int((stop - start - size) / pitch + 1e-9) + 1
    if stop - start < size - 1e-9:
        raise ValueError(f"no room for a {size} um cut in {stop - start:.3f} um")
    span = (count - 1) * pitch
    first = (start + stop) / 2 - span / 2
    return [snap(first + index * pitch) for index in range(count)]


def cut_array(cell, layer, box, size, pitch):
    for x in cut_positions(box.x0, box.x1, size, pitch):
        for y in cut_positions(box.y0, box.y1, size, pitch):
            rect(cell, layer, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


# helpers

def stack(cell, box, bottom, top):
    """Metal from bottom to top over box, with as many cuts as fit between each pair."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for level in levels:
        rect(cell, level, box)
    for level in levels[:-1]:
        name, size, spacing, enclosure, opposite = CUTS[level]
        inset_x = opposite if box.width >= size + 2 * opposite else enclosure
        inset_y = opposite if box.height >= size + 2 * opposite else enclosure
        if inset_x == inset_y == enclosure:
            raise ValueError(f"{box}: too small for {name}")
        cut_array(cell, name, Box(box.x0 + inset_x, box.y0 + inset_y, box.x1 - inset_x, box.y1 - inset_y), size, size + spacing)
    return box


def label(cell, text, layer, box):
    """A port: pin shape and text on a metal, in the top cell."""
    number, _ = LAYERS[layer]
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=PIN_DATATYPE))
    cell.add(gdstk.Label(text, box.center, layer=number, texttype=LABEL_DATATYPE))
    return box


def tap_strip(cell, box, kind):
    """A contacted tap strip: kind "n" (n+ tap in an nwell) or "p" (p+ tap in the substrate). Returns its li."""
    rect(cell, "tap", box)
    rect(cell, "nsdm" if kind == "n" else "psdm", box.grown(0.125))
    if box.width >= box.height:
        y = box.center[1]
        xs = cut_positions(box.x0 + 0.12, box.x1 - 0.12, LICON, LICON_PITCH)
        for x in xs:
            rect(cell, "licon", Box(x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2))
        return rect(cell, "li", Box(xs[0] - LICON / 2 - 0.08, y - LICON / 2, xs[-1] + LICON / 2 + 0.08, y + LICON / 2))
    x = box.center[0]
    ys = cut_positions(box.y0 + 0.12, box.y1 - 0.12, LICON, LICON_PITCH)
    for y in ys:
        rect(cell, "licon", Box(x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2))
    return rect(cell, "li", Box(x - LICON / 2, ys[0] - LICON / 2 - 0.08, x + LICON / 2, ys[-1] + LICON / 2 + 0.08))


def tap_ring(cell, inner, kind, width=0.41):
    """Four contacted tap strips around inner, their li joined at the corners. Returns the strips' li by side."""
    outer = inner.grown(width)
    sides = {
        "bottom": tap_strip(cell, Box(outer.x0, outer.y0, outer.x1, inner.y0), kind),
        "top": tap_strip(cell, Box(outer.x0, inner.y1, outer.x1, outer.y1), kind),
        "left": tap_strip(cell, Box(outer.x0, inner.y0, inner.x0, inner.y1), kind),
        "right": tap_strip(cell, Box(inner.x1, inner.y0, outer.x1, inner.y1), kind),
    }
    for side in ("left", "right"):
        li = sides[side]
        rect(cell, "li", Box(li.x0, sides["bottom"].y0, li.x1, sides["top"].y1))
    return sides


def mosfet(cell, kind, x, y, width, length, gates):
    """A row of equal fingers on one diffusion, lower left corner of the diffusion at (x, y).

    gates gives each finger's head side, "top" or "bottom"; neighbouring fingers with the same side share one
    contacted poly bar. Returns the diffusion, the met1 of every source/drain column (left to right, finger i
    between columns i and i+1) and, for each side, the bars as (finger indices, li, met1).
    """
    fingers = len(gates)
    pitch = length + SOURCE_DRAIN
    diffusion = Box(x, y, x + fingers * length + (fingers + 1) * SOURCE_DRAIN, y + width)
    rect(cell, "diff", diffusion)
    rect(cell, "psdm" if kind == "pfet" else "nsdm", diffusion.grown(0.125))
    if kind == "pfet":
        rect(cell, "nwell", diffusion.grown(0.2))

    # source/drain columns
    licon_ys = cut_positions(y + 0.1, y + width - 0.1, LICON, LICON_PITCH)
    li_y0, li_y1 = licon_ys[0] - LICON / 2 - 0.08, licon_ys[-1] + LICON / 2 + 0.08
    mcon_ys = cut_positions(li_y0, li_y1, LICON, MCON_PITCH)
    met1_y0 = min(y, mcon_ys[0] - LICON / 2 - 0.06)
    met1_y1 = max(y + width, mcon_ys[-1] + LICON / 2 + 0.06)
    columns = []
    for index in range(fingers + 1):
        centre = x + SOURCE_DRAIN / 2 + index * pitch
        for licon_y in licon_ys:
            rect(cell, "licon", Box(centre - LICON / 2, licon_y - LICON / 2, centre + LICON / 2, licon_y + LICON / 2))
        rect(cell, "li", Box(centre - LICON / 2, li_y0, centre + LICON / 2, li_y1))
        for mcon_y in mcon_ys:
            rect(cell, "mcon", Box(centre - LICON / 2, mcon_y - LICON / 2, centre + LICON / 2, mcon_y + LICON / 2))
        columns.append(rect(cell, "met1", Box(centre - 0.13, met1_y0, centre + 0.13, met1_y1)))

    # fingers, each running from its own head to the endcap on the other side
    lefts = [x + SOURCE_DRAIN + index * pitch for index in range(fingers)]
    for index, side in enumerate(gates):
        if side == "top":
            rect(cell, "poly", Box(lefts[index], y - 0.13, lefts[index] + length, y + width + GATE_GAP))
        elif side == "bottom":
            rect(cell, "poly", Box(lefts[index], y - GATE_GAP, lefts[index] + length, y + width + 0.13))
        else:
            raise ValueError(f"finger {index}: gate side {side!r} is neither top nor bottom")

    # contacted heads
    bars = {"top": [], "bottom": []}
    groups = []
    for index, side in enumerate(gates):
        if groups and groups[-1][0] == side and groups[-1][1][-1] == index - 1:
            groups[-1][1].append(index)
        else:
            groups.append((side, [index]))
    for side, members in groups:
        head_y0 = y + width + GATE_GAP if side == "top" else y - GATE_GAP - HEAD
        left, right = lefts[members[0]], lefts[members[-1]] + length
        if right - left < HEAD:
            left, right = (left + right) / 2 - HEAD / 2, (left + right) / 2 + HEAD / 2
        rect(cell, "poly", Box(left, head_y0, right, head_y0 + HEAD))
        licon_y = head_y0 + HEAD / 2
        xs = cut_positions(left + 0.08, right - 0.08, LICON, LICON_PITCH)
        for licon_x in xs:
            rect(cell, "licon", Box(licon_x - LICON / 2, licon_y - LICON / 2, licon_x + LICON / 2, licon_y + LICON / 2))
        npc = Box(xs[0] - LICON / 2 - 0.1, licon_y - LICON / 2 - 0.1, xs[-1] + LICON / 2 + 0.1, licon_y + LICON / 2 + 0.1)
        rect(cell, "npc", npc)
        li = rect(cell, "li", Box(xs[0] - LICON / 2 - 0.08, licon_y - LICON / 2 - 0.04, xs[-1] + LICON / 2 + 0.08, licon_y + LICON / 2 + 0.04))
        mcon_xs = cut_positions(li.x0, li.x1, LICON, MCON_PITCH)
        for mcon_x in mcon_xs:
            rect(cell, "mcon", Box(mcon_x - LICON / 2, licon_y - LICON / 2, mcon_x + LICON / 2, licon_y + LICON / 2))
        met1 = rect(cell, "met1", Box(min(li.x0, mcon_xs[0] - LICON / 2 - 0.1), licon_y - LICON / 2 - 0.06,
                                      max(li.x1, mcon_xs[-1] + LICON / 2 + 0.1), licon_y + LICON / 2 + 0.06))
        bars[side].append((members, li, met1))

    return {"diffusion": diffusion, "columns": columns, "bars": bars}


# tx_output

def pair_pattern(pairs, diode_pairs):
    """Drain pairs of the diode spread over the array, near symmetric about its centre."""
    centre = (pairs - 1) / 2
    positions = set()
    for index in range(diode_pairs):
        ideal = (index + 0.5) * pairs / diode_pairs - 0.5
        low, high = int(ideal), int(ideal) + 1
        positions.add(low if ideal - low < high - ideal or (ideal - low == high - ideal and abs(low - centre) <= abs(high - centre)) else high)
    if len(positions) != diode_pairs:
        raise ValueError("diode pairs collide")
    return ["diode" if pair in positions else "output" for pair in range(pairs)]


def mirror_array(cell, kind, x, y, width, length, pairs, diode_pairs):
    """One mirror: 2 * pairs fingers sharing drains in pairs, one dummy finger at each end.

    Columns 0, 1 and the last two are on the rail, odd columns are sources and even columns from 2 are drains.
    """
    gates = ["bottom"] + ["top"] * (2 * pairs) + ["bottom"]
    device = mosfet(cell, kind, x, y, width, length, gates)
    columns = device["columns"]
    roles = pair_pattern(pairs, diode_pairs)
    device["rail"] = [columns[0], columns[-1]] + columns[1:-1:2]
    device["diode"] = [columns[2 + 2 * pair] for pair, role in enumerate(roles) if role == "diode"]
    device["output"] = [columns[2 + 2 * pair] for pair, role in enumerate(roles) if role == "output"]
    device["gate"] = device["bars"]["top"][0][2]
    device["dummies"] = device["bars"]["bottom"]
    return device


def tx_output(library):
    cell = library.new_cell("tx_output")
    width = 6.0  # finger width, both mirrors
    ring_gap = 0.4  # diffusion to tap ring, clear of both implants

    # PMOS mirror: 10 diode and 30 output fingers of 6 um, L 0.2
    pmos = mirror_array(cell, "pfet", 0, 0, width, 0.2, pairs=20, diode_pairs=5)
    # NMOS mirror: 2 diode and 10 output fingers of 6 um, L 0.3, its ring 1.2 um clear of the PMOS ring
    nmos_x = pmos["diffusion"].x1 + 2 * (ring_gap + 0.41) + 1.2
    nmos = mirror_array(cell, "nfet", nmos_x, 0, width, 0.3, pairs=6, diode_pairs=1)

    # tap rings, clear of the gate heads above and below
    rings = {}
    for name, device, kind in (("pmos", pmos, "n"), ("nmos", nmos, "p")):
        diffusion = device["diffusion"]
        inner = Box(diffusion.x0 - ring_gap, diffusion.y0 - GATE_GAP - HEAD - 0.37,
                    diffusion.x1 + ring_gap, diffusion.y1 + GATE_GAP + HEAD + 0.37)
        rings[name] = (inner, tap_ring(cell, inner, kind))
    pmos_inner = rings["pmos"][0]
    rect(cell, "nwell", pmos_inner.grown(0.41 + 0.25))

    # dummy gates and the outer rail columns join the bottom of their ring in li
    for device, (inner, sides) in ((pmos, rings["pmos"]), (nmos, rings["nmos"])):
        bottom = sides["bottom"]
        for (members, li, _), column in zip(device["dummies"], (device["columns"][0], device["columns"][-1])):
            centre = column.center[0]
            rect(cell, "li", Box(li.x0, bottom.y0, li.x1, li.y1))
            rect(cell, "li", Box(min(li.x0, centre - LICON / 2), li.y0, max(li.x1, centre + LICON / 2), li.y1))
            rect(cell, "li", Box(centre - LICON / 2, li.y0, centre + LICON / 2, device["diffusion"].y0 + 0.3))

    # diode drains up to their gate bar
    for device in (pmos, nmos):
        gate = device["gate"]
        for column in device["diode"]:
            rect(cell, "met1", Box(column.x0, column.y1 - 0.2, column.x1, gate.y1))

    # straps in met2: OUT over the lower half of both arrays, the rails over the upper halves
    out_y0, out_y1 = 0.2, 2.8
    rail_y0, rail_y1 = 3.2, 5.8
    for device in (pmos, nmos):
        for column in device["output"]:
            stack(cell, Box(column.x0, out_y0, column.x1, out_y1), "met1", "met2")
        for column in device["rail"]:
            stack(cell, Box(column.x0, rail_y0, column.x1, rail_y1), "met1", "met2")
    out = rect(cell, "met2", Box(pmos["output"][0].x0, out_y0, nmos["output"][-1].x1, out_y1))

    # rails reach over the side strips of their rings, tied there too
    pmos_sides, nmos_sides = rings["pmos"][1], rings["nmos"][1]
    for side in (pmos_sides["left"], pmos_sides["right"], nmos_sides["left"], nmos_sides["right"]):
        centre = side.center[0]
        stack(cell, Box(centre - 0.205, rail_y0, centre + 0.205, rail_y1), "li", "met2")
    cell_x0 = pmos_inner.x0 - 0.41 - 0.25
    cell_x1 = rings["nmos"][0].x1 + 0.41 + 0.25
    vdd = rect(cell, "met2", Box(cell_x0, rail_y0, pmos_sides["right"].x1, rail_y1))
    vss = rect(cell, "met2", Box(nmos_sides["left"].x0, rail_y0, cell_x1, rail_y1))

    # gate straps in met2 over each gate bar, GP out to the left edge and GN to the right
    gate_straps = {}
    for name, device in (("GP", pmos), ("GN", nmos)):
        gate = device["gate"]
        stack(cell, Box(gate.x0, gate.y0 - 0.05, gate.x1, gate.y1 + 0.05), "met1", "met2")
        if name == "GP":
            strap = Box(cell_x0, gate.y0 - 0.1, gate.x1, gate.y1 + 0.1)
        else:
            strap = Box(gate.x0, gate.y0 - 0.1, cell_x1, gate.y1 + 0.1)
        gate_straps[name] = rect(cell, "met2", strap)

    # ports
    label(cell, "VDD", "met2", vdd)
    label(cell, "VSS", "met2", vss)
    label(cell, "OUT", "met2", out)
    label(cell, "GP", "met2", gate_straps["GP"])
    label(cell, "GN", "met2", gate_straps["GN"])
    return cell


CELLS = {"tx_output": tx_output}


# resistor and MIM capacitor of the shapers

LAYERS.update({"poly_res": (66, 13), "rpm": (86, 20)})

RES_HEAD = 2.08  # poly from the resistor body to its end, as the kit's generator draws it
RES_SLOT = (0.19, 2.0)  # the only licon allowed in a p+ poly resistor head (licon.1b/c)
RES_SLOT_SPACE = 0.52  # licon.2c


def res_high_po(cell, x, y, width, length):
    """A straight res_high_po running up from (x, y), its poly's lower left corner. Returns the met1 of both heads.

    The body between the heads is the drawn length, which is what Magic extracts as l.
    """
    poly = rect(cell, "poly", Box(x, y, x + width, y + 2 * RES_HEAD + length))
    rect(cell, "poly_res", Box(x, y + RES_HEAD, x + width, y + RES_HEAD + length))
    rect(cell, "rpm", poly.grown(0.2))
    rect(cell, "psdm", poly.grown(0.2))
    rect(cell, "npc", poly.grown(0.095))

    slot_width, slot_length = RES_SLOT
    slots = max(int((width - 0.36 + RES_SLOT_SPACE) / (slot_width + RES_SLOT_SPACE) + 1e-9), 1)
    span = slots * slot_width + (slots - 1) * RES_SLOT_SPACE
    first = x + (width - span) / 2
    heads = []
    for head_y0, slot_y0 in ((y, y + 0.08), (poly.y1 - RES_HEAD - 0.08, poly.y1 - RES_HEAD)):
        for index in range(slots):
            left = first + index * (slot_width + RES_SLOT_SPACE)
            rect(cell, "licon", Box(left, slot_y0, left + slot_width, slot_y0 + slot_length))
        li = rect(cell, "li", Box(x, head_y0, x + width, head_y0 + RES_HEAD + 0.08))
        heads.append(stack(cell, Box(li.x0 + 0.05, li.y0 + 0.03, li.x1 - 0.05, li.y1 - 0.03), "li", "met1"))
    return heads


def cap_mim_m3_1(cell, x, y, width, length):
    """A cap_mim_m3_1 with its capm's lower left corner at (x, y). Returns the met3 bottom and met4 top plates.

    Plates and via3 array are placed as the kit's generator places them: met3 0.2 beyond the capm, via3 at least
    0.275 inside it, met4 0.195 inside it.
    """
    capm = rect(cell, "capm", Box(x, y, x + width, y + length))
    bottom = rect(cell, "met3", capm.grown(0.2))
    top = rect(cell, "met4", capm.grown(-0.195))
    cut_array(cell, "via3", capm.grown(-0.275), 0.2, 0.4)
    return bottom, top


# tx_shaper_p and tx_shaper_n
#
# Both shapers share one plan. It is drawn with the gate node (GP or GN) at the east edge, and tx_shaper_n is
# mirrored so that each gate port faces tx_output. From west to east come the MIM, the resistor (switch node at
# its lower head, gate node at its upper head), the switch, the HOLD inverters and the clamp. The switch and the
# lower halves of the inverters sit in the bottom row over one tap strip, the upper halves and the clamp in the
# top row under the other. The two halves of an inverter share one gate head between the rows.

INVERTER_PITCH = 1.6
ROW_START = 0.75  # bottom row diffusion, 0.34 above the bottom tap strip


def outward(value, direction):
    """value rounded away from the device it bounds, to 0.01 um: direction -1 rounds down, 1 up."""
    steps = value / 0.01
    whole = (steps + 1e-6) // 1 if direction < 0 else -((-steps + 1e-6) // 1)
    return round(whole * 0.01, 3)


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


CELLS["tx_shaper_p"] = tx_shaper_p
CELLS["tx_shaper_n"] = tx_shaper_n


# tx_pulse_former
#
# One nfet row above the VSS strip and one pfet row below the VDD strip, with three met2 channels: the lower one
# takes the nfet sources and drains, the middle one the gates and the upper one the pfet sources and drains. Every
# nfet has its gate heads facing up and every pfet facing down, so each source or drain column runs away from its
# heads to a rail or to its track, and each gate bar runs toward the middle channel. A net that lives in more than
# one channel is joined by a met3 riser.

FORMER_TRACK = 0.34
FORMER_PITCH = 0.56
FORMER_GAP = 0.8  # between the diffusions of neighbouring slots

# slots from west to east: (nfet, pfet), each (width, length, columns from west, gate) or None
# Multi-finger devices list one column per source or drain; fingers sit between neighbouring columns.
FORMER_SLOTS = [
    ((0.42, 0.15, ["VSS", "fire_b"], "FIRE"), (0.84, 0.2, ["VDD", "fire_b"], "FIRE")),
    ((0.84, 0.15, ["VSS", "fire_i"], "fire_b"), (1.68, 0.2, ["VDD", "fire_i"], "fire_b")),
    ((0.42, 0.15, ["VSS", "pol_b"], "POL"), (0.84, 0.2, ["VDD", "pol_b"], "POL")),
    ((0.42, 0.15, ["VSS", "pol_i"], "pol_b"), (0.84, 0.2, ["VDD", "pol_i"], "pol_b")),
    ((0.42, 0.15, ["VSS", "en_b"], "BIAS_EN"), (0.84, 0.2, ["VDD", "en_b"], "BIAS_EN")),
    ((0.42, 0.15, ["VSS", "en"], "en_b"), (0.84, 0.2, ["VDD", "en"], "en_b")),
    ((0.42, 0.15, ["VSS", "code0_b"], "CODE0"), (0.84, 0.2, ["VDD", "code0_b"], "CODE0")),
    ((0.42, 0.15, ["VSS", "code1_b"], "CODE1"), (0.84, 0.2, ["VDD", "code1_b"], "CODE1")),
    # gated bias
    ((0.42, 1.0, ["IBIAS", "diode_s"], "IBIAS"), None),
    ((0.84, 0.15, ["diode_s", "VSS"], "en"), (0.42, 1.0, ["IBIAS", "VDD"], "en")),
    # starve legs next to the diode to keep IBIAS short, then their footers
    ((0.55, 0.5, ["starve", "base_s"], "IBIAS"), None),
    ((0.55, 0.5, ["starve", "leg0_s"], "IBIAS"), None),
    ((0.55, 0.5, ["leg1_s", "starve", "leg1_s"], "IBIAS"), None),
    ((0.84, 0.15, ["base_s", "VSS"], "VDD"), None),
    ((0.84, 0.15, ["leg0_s", "VSS"], "code0_b"), None),
    ((1.68, 0.15, ["leg1_s", "VSS"], "code1_b"), None),
    # delay line
    ((0.42, 0.15, ["VSS", "line1"], "fire_i"), (0.84, 0.2, ["VDD", "line1"], "fire_i")),
    ((1.0, 0.15, ["starve", "line2"], "line1"), (1.0, 0.2, ["VDD", "line2"], "line1")),
    ((0.42, 0.3, ["VSS", "VSS"], "line2"), None),
    ((1.0, 0.15, ["VSS", "line_b"], "line2"), (2.0, 0.2, ["VDD", "line_b"], "line2")),
    ((0.84, 0.15, ["VSS", "line_bn"], "line_b"), (1.68, 0.2, ["VDD", "line_bn"], "line_b")),
    ((1.5, 0.15, ["VSS", "line_bb"], "line_bn"), (3.0, 0.2, ["VDD", "line_bb"], "line_bn")),
    # positive NOR3, its pfets in series from VDD
    ((0.42, 0.15, ["VSS", "nor_p"], "pol_b"), (2.0, 0.2, ["VDD", "norp_1"], "pol_b")),
    ((1.0, 0.15, ["VSS", "nor_p"], "line_bb"), (2.0, 0.2, ["norp_1", "norp_2"], "line_bb")),
    ((0.42, 0.15, ["VSS", "nor_p"], "fire_i"), (2.0, 0.2, ["norp_2", "nor_p"], "fire_i")),
    # negative NOR3
    ((0.42, 0.15, ["VSS", "nor_n"], "pol_i"), (2.0, 0.2, ["VDD", "norn_1"], "pol_i")),
    ((1.0, 0.15, ["VSS", "nor_n"], "line_bb"), (2.0, 0.2, ["norn_1", "norn_2"], "line_bb")),
    ((0.42, 0.15, ["VSS", "nor_n"], "fire_i"), (2.0, 0.2, ["norn_2", "nor_n"], "fire_i")),
    # drivers
    ((1.2, 0.15, ["VSS", "drvp_b"], "nor_p"), (3.0, 0.2, ["VDD", "drvp_b"], "nor_p")),
    ((2.0, 0.15, ["VSS", "PLS_P"], "drvp_b"), (3.5, 0.2, ["VDD", "PLS_P", "VDD"], "drvp_b")),
    ((1.2, 0.15, ["VSS", "drvn_b"], "nor_n"), (3.0, 0.2, ["VDD", "drvn_b"], "nor_n")),
    ((1.8, 0.15, ["VSS", "drvn"], "drvn_b"), (3.0, 0.2, ["VDD", "drvn", "VDD"], "drvn_b")),
    ((2.0, 0.15, ["VSS", "PLS_NB", "VSS"], "drvn"), (3.5, 0.2, ["VDD", "PLS_NB", "VDD", "PLS_NB", "VDD"], "drvn")),
]

# met2 tracks of each channel, nets from west to east on each; the lower and upper channels count from their row outward
FORMER_TRACKS = {
    "lower": [
        ["fire_b", "fire_i", "pol_b", "pol_i", "en_b", "en", "code0_b", "code1_b", "IBIAS", "diode_s", "base_s",
         "line1", "line2", "line_b", "line_bn", "line_bb", "nor_p", "nor_n", "drvp_b", "PLS_P", "drvn_b", "drvn",
         "PLS_NB"],
        ["starve"],
        ["leg0_s"],
        ["leg1_s"],
    ],
    "middle": [
        ["FIRE", "POL", "BIAS_EN", "CODE0", "CODE1", "IBIAS", "line1", "line_b", "line_bb", "drvp_b", "drvn_b"],
        ["fire_b", "en_b", "code0_b", "line2", "nor_p", "drvn"],
        ["fire_i"],
        ["pol_b", "nor_n"],
        ["pol_i"],
        ["en"],
        ["code1_b", "line_bn"],
    ],
    "upper": [
        ["fire_b", "fire_i", "pol_b", "pol_i", "en_b", "en", "code0_b", "code1_b", "IBIAS", "line1", "line2", "line_b",
         "line_bn", "line_bb", "nor_p", "nor_n", "drvp_b", "PLS_P", "drvn_b", "drvn", "PLS_NB"],
        ["norp_1", "norn_1"],
        ["norp_2", "norn_2"],
    ],
}
FORMER_PORTS = {"IBIAS": "middle", "BIAS_EN": "middle", "FIRE": "middle", "POL": "middle", "CODE0": "middle",
                "CODE1": "middle", "PLS_P": "lower", "PLS_NB": "lower"}
# a riser's x is its net's first via in the lowest channel it uses, unless moved here (um, east positive)
FORMER_RISER_SHIFT = {}


def diffusion_length(length, columns):
    return (len(columns) - 1) * length + len(columns) * SOURCE_DRAIN


def tx_pulse_former(library):
    cell = library.new_cell("tx_pulse_former")
    tracks = {channel: {net: index for index, nets in enumerate(rows) for net in nets}
              for channel, rows in FORMER_TRACKS.items()}
    counts = {channel: len(rows) for channel, rows in FORMER_TRACKS.items()}

    # rows and channels, bottom up
    lower_y0 = 0.41 + 0.5
    row_n = lower_y0 + (counts["lower"] - 1) * FORMER_PITCH + FORMER_TRACK + 0.5
    middle_y0 = row_n + 2.0 + GATE_GAP + HEAD + 0.4
    middle_y1 = middle_y0 + (counts["middle"] - 1) * FORMER_PITCH + FORMER_TRACK
    row_p = middle_y1 + 0.4 + HEAD + GATE_GAP + 3.5  # top edge of the pfet diffusions
    upper_y0 = row_p + 0.5
    vdd_y0 = upper_y0 + (counts["upper"] - 1) * FORMER_PITCH + FORMER_TRACK + 0.5

    def track_box(channel, net, x0, x1):
        index = tracks[channel][net]
        if channel == "lower":
            y0 = lower_y0 + (counts["lower"] - 1 - index) * FORMER_PITCH
        elif channel == "middle":
            y0 = middle_y0 + index * FORMER_PITCH
        else:
            y0 = upper_y0 + index * FORMER_PITCH
        return Box(x0, y0, x1, y0 + FORMER_TRACK)

    # devices
    vias = {"lower": {}, "middle": {}, "upper": {}}
    x = 0.6
    for nfet, pfet in FORMER_SLOTS:
        first_n = first_p = None
        if nfet:
            width, length, columns, gate = nfet
            first_n = x + SOURCE_DRAIN + length / 2
        if pfet:
            width_p, length_p, columns_p, gate_p = pfet
            first_p = (first_n if first_n is not None else x + SOURCE_DRAIN + length_p / 2)
        n_device = p_device = None
        if nfet:
            n_device = mosfet(cell, "nfet", x, row_n, width, length, ["top"] * (len(columns) - 1))
        if pfet:
            x_p = first_p - SOURCE_DRAIN - length_p / 2
            p_device = mosfet(cell, "pfet", x_p, row_p - width_p, width_p, length_p, ["bottom"] * (len(columns_p) - 1))

        # sources and drains
        for device, names, channel, rail in ((n_device, nfet and nfet[2], "lower", "VSS"),
                                             (p_device, pfet and pfet[2], "upper", "VDD")):
            if device is None:
                continue
            for column, net in zip(device["columns"], names):
                centre = column.center[0]
                if net == rail:
                    if channel == "lower":
                        rect(cell, "met1", Box(column.x0, 0, column.x1, column.y1))
                    else:
                        rect(cell, "met1", Box(column.x0, column.y0, column.x1, vdd_y0 + 0.41))
                    continue
                track = track_box(channel, net, centre - 0.13, centre + 0.13)
                rect(cell, "met1", Box(column.x0, min(track.y0, column.y0), column.x1, max(track.y1, column.y1)))
                stack(cell, track, "met1", "met2")
                vias[channel].setdefault(net, []).append(centre)

        # gate stub
        gate_net = nfet[3] if nfet else pfet[3]
        if nfet and pfet and nfet[3] != pfet[3]:
            raise ValueError(f"slot at x = {x:.2f}: gates {nfet[3]} and {pfet[3]} share a stub")
        n_bar = n_device["bars"]["top"][0][2] if n_device else None
        p_bar = p_device["bars"]["bottom"][0][2] if p_device else None
        centre = n_bar.center[0] if n_bar else p_bar.center[0]
        if gate_net == "VDD":
            rect(cell, "met1", Box(centre - 0.13, n_bar.y0, centre + 0.13, vdd_y0 + 0.41))
        else:
            track = track_box("middle", gate_net, centre - 0.13, centre + 0.13)
            low = n_bar.y0 if n_bar else track.y0
            high = p_bar.y1 if p_bar else track.y1
            rect(cell, "met1", Box(centre - 0.13, low, centre + 0.13, high))
            stack(cell, track, "met1", "met2")
            vias["middle"].setdefault(gate_net, []).append(centre)

        widths = [diffusion_length(nfet[1], nfet[2])] if nfet else []
        if pfet:
            widths.append(x_p - x + diffusion_length(pfet[1], pfet[2]))
        x += max(widths) + FORMER_GAP
    cell_x1 = outward(x - FORMER_GAP + 0.6, 1)

    # risers in met3 for nets in more than one channel
    risers = {}
    for net in sorted({net for channel in vias for net in vias[channel]}):
        used = [channel for channel in ("lower", "middle", "upper") if net in vias[channel]]
        if len(used) < 2:
            continue
        centre = snap(vias[used[0]][net][0] + FORMER_RISER_SHIFT.get(net, 0))
        boxes = [track_box(channel, net, centre - 0.2, centre + 0.2) for channel in used]
        for channel, box in zip(used, boxes):
            stack(cell, box, "met2", "met3")
            vias[channel][net].append(centre)
        risers[net] = rect(cell, "met3", Box(centre - 0.2, min(b.y0 for b in boxes), centre + 0.2, max(b.y1 for b in boxes)))
    names = sorted(risers)
    for index, net in enumerate(names):
        for other in names[index + 1:]:
            a, b = risers[net], risers[other]
            if a.x0 < b.x1 + 0.3 and b.x0 < a.x1 + 0.3 and a.y0 < b.y1 + 0.3 and b.y0 < a.y1 + 0.3:
                raise ValueError(f"risers of {net} and {other} meet")

    # met2 tracks, refusing two nets on one track whose spans would touch
    segments = {}
    for channel, nets in vias.items():
        for net, xs in nets.items():
            segments[channel, net] = rect(cell, "met2", track_box(channel, net, min(xs) - 0.25, max(xs) + 0.25))
    for channel, rows in FORMER_TRACKS.items():
        for nets in rows:
            spans = sorted((segments[channel, net].x0, segments[channel, net].x1, net) for net in nets if (channel, net) in segments)
            for (_, end, net), (start, _, other) in zip(spans, spans[1:]):
                if start - end < 0.3:
                    raise ValueError(f"{net} and {other} meet on their {channel} track")

    # rails on tap strips, and the n well over the pfet row
    vss = Box(0, 0, cell_x1, 0.41)
    vdd = Box(0, vdd_y0, cell_x1, vdd_y0 + 0.41)
    tap_strip(cell, vss, "p")
    tap_strip(cell, vdd, "n")
    stack(cell, vss, "li", "met1")
    stack(cell, vdd, "li", "met1")
    rect(cell, "nwell", Box(-0.2, row_p - 3.5 - 0.2, cell_x1 + 0.2, vdd.y1 + 0.2))

    # ports
    label(cell, "VSS", "met1", vss)
    label(cell, "VDD", "met1", vdd)
    for net, channel in FORMER_PORTS.items():
        label(cell, net, "met2", segments[channel, net])
    return cell


CELLS["tx_pulse_former"] = tx_pulse_former


def main(arguments):
    if len(arguments) != 1:
        print("usage: leaves.py OUTDIR", file=sys.stderr)
        return 2
    folder = pathlib.Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        draw(library)
        library.write_gds(folder / f"{name}.gds")
        print(f"wrote {folder / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
