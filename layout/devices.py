"""Layers, contacts and the device function that every drawn leaf of the ustpulse macro shares."""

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


# resistor and MIM capacitor of the shapers

LAYERS.update({"poly_res": (66, 13), "rpm": (86, 20)})

RES_HEAD = 2.08  # poly from the resistor body to its end, as the kit's generator draws it
RES_SLOT = (0.19, 2.0)  # the only licon allowed in a p+ poly resistor head (licon.1b/c)
RES_SLOT_SPACE = 0.52  # licon.2c


def res_high_po(cell, x, y, width, length):
    """A straight res_high_po running up from (x, y), its poly's lower left corner. Returns the met1 of both heads.

    The body between the heads is the drawn length, which is what Magic extracts as l.
    """
    return poly_resistor(cell, x, y, width, length, "rpm")


def poly_resistor(cell, x, y, width, length, implant):
    """A straight p+ poly resistor under the implant that sets its sheet resistance (rpm or urpm)."""
    poly = rect(cell, "poly", Box(x, y, x + width, y + 2 * RES_HEAD + length))
    rect(cell, "poly_res", Box(x, y + RES_HEAD, x + width, y + RES_HEAD + length))
    rect(cell, implant, poly.grown(0.2))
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


def outward(value, direction):
    """value rounded away from the device it bounds, to 0.01 um: direction -1 rounds down, 1 up."""
    steps = value / 0.01
    whole = (steps + 1e-6) // 1 if direction < 0 else -((-steps + 1e-6) // 1)
    return round(whole * 0.01, 3)


# divider resistor of tx_midrail

LAYERS.update({"urpm": (79, 20)})


def res_xhigh_po(cell, x, y, width, length):
    """A straight res_xhigh_po running up from (x, y), its poly's lower left corner. Returns the met1 of both heads.

    It is drawn as res_high_po is, with the 2 kohm/sq implant urpm in place of rpm. The two implants exclude
    each other, so a res_xhigh_po must keep its urpm clear of every rpm.
    """
    return poly_resistor(cell, x, y, width, length, "urpm")
