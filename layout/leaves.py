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
    # NMOS mirror: 2 diode and 12 output fingers of 6 um, L 0.3, its ring 1.2 um clear of the PMOS ring
    nmos_x = pmos["diffusion"].x1 + 2 * (ring_gap + 0.41) + 1.2
    nmos = mirror_array(cell, "nfet", nmos_x, 0, width, 0.3, pairs=7, diode_pairs=1)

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
