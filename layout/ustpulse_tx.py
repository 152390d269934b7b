"""ustpulse_tx: the five leaves placed, and every wire between them."""

import gdstk

from devices import LAYERS, PIN_DATATYPE, Box, label, rect, snap, stack
from tx_midrail import tx_midrail
from tx_output import tx_output
from tx_pulse_former import tx_pulse_former
from tx_shaper import tx_shaper_n, tx_shaper_p

# The output stage sits in the middle of the lower row with the positive shaper to its west and the negative
# shaper to its east, each gate strap entering the stage from the side it faces. The pulse former sits above,
# placed so that PLS_P and PLS_NB run the same length in met4 down to their shapers, and tx_midrail sits beside
# it. Between the rows a met2 bus carries VDD and a met3 bus VSS, and OUT leaves through the middle of the macro
# to its pin on the lower edge.

SIDE_GAP = 3.0  # output stage to each shaper, room for the gate jog
ROW_GAP = 3.6  # lower row to the former: the supply buses, their cuts 1.34 um clear of the shaper's MIM
EDGE = 2.0  # cells to the macro's outline
GATE_WIRE = 0.49  # as the leaves' gate straps
PULSE_WIRE = 0.4
LOGIC_WIRE = 0.4
OUT_WIRE = 3.0
PAD = 0.45  # via2 and via3 landing on an input of the former
MET3_SPACE = 0.33
MIDRAIL_GAP = 2.6  # former to tx_midrail, room for the VDD riser


def pins(cell):
    """Pin shapes of a leaf by port name, in the leaf's own coordinates."""
    found = {}
    for polygon in cell.polygons:
        if polygon.datatype != PIN_DATATYPE:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        for text in cell.labels:
            if text.layer == polygon.layer and x0 <= text.origin[0] <= x1 and y0 <= text.origin[1] <= y1:
                found[text.text] = (Box(x0, y0, x1, y1), polygon.layer)
    return found


def shapes(cell, layer):
    number, datatype = LAYERS[layer]
    return [Box(*polygon.bounding_box()[0], *polygon.bounding_box()[1])
            for polygon in cell.get_polygons(layer=number, datatype=datatype)]


class Placed:
    """A leaf placed at an offset, its pins and shapes in the macro's coordinates."""

    def __init__(self, top, cell, x, y):
        self.cell, self.x, self.y = cell, snap(x), snap(y)
        top.add(gdstk.Reference(cell, (self.x, self.y)))
        self.pins = {name: self.moved(box) for name, (box, _) in pins(cell).items()}
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.outline = self.moved(Box(x0, y0, x1, y1))

    def moved(self, box):
        return Box(box.x0 + self.x, box.y0 + self.y, box.x1 + self.x, box.y1 + self.y)

    def shapes(self, layer):
        return [self.moved(box) for box in shapes(self.cell, layer)]

    def riser(self, name):
        """The met3 riser that carries a port of the former."""
        pin = self.pins[name]
        for box in self.shapes("met3"):
            if box.x0 < pin.x1 and pin.x0 < box.x1 and box.y0 <= pin.y0 and box.y1 > pin.y1 + 1:
                return box
        raise ValueError(f"{name}: no riser")


def path(cell, layer, width, points):
    """A Manhattan wire of one width through points, with square ends."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{layer} wire bends off the grid at ({x0}, {y0}) to ({x1}, {y1})")
        rect(cell, layer, Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


def place(library):
    """Draws the macro. Returns its cell and the placed leaves, wire lengths and outline."""
    top = library.new_cell("ustpulse_tx")

    # lower row: output stage, then the shapers at heights that make the two gate jogs equal
    output = Placed(top, tx_output(library), 0, 0)
    shaper_p_cell, shaper_n_cell = tx_shaper_p(library), tx_shaper_n(library)
    gp_leaf, gn_leaf = pins(shaper_p_cell)["GP"][0], pins(shaper_n_cell)["GN"][0]
    shaper_n_y = output.outline.y0 - pins(shaper_n_cell)["VDD"][0].y0 - 0.25
    jog = shaper_n_y + gn_leaf.center[1] - output.pins["GN"].center[1]
    shaper_p_y = output.pins["GP"].center[1] + jog - gp_leaf.center[1]
    shaper_p = Placed(top, shaper_p_cell, output.outline.x0 - SIDE_GAP - gp_leaf.x1, shaper_p_y)
    shaper_n = Placed(top, shaper_n_cell, output.outline.x1 + SIDE_GAP - gn_leaf.x0, shaper_n_y)

    # gate straps, mirror images about the output stage
    gate_lengths = []
    for shaper, name, side in ((shaper_p, "GP", -1), (shaper_n, "GN", 1)):
        start, end = shaper.pins[name], output.pins[name]
        edge = output.outline.x0 if side < 0 else output.outline.x1
        column = snap(edge + side * SIDE_GAP / 2)
        start_x = start.x1 if side < 0 else start.x0
        gate_lengths.append(path(top, "met2", GATE_WIRE, [(start_x, start.center[1]), (column, start.center[1]),
                                                            (column, end.center[1]), (edge, end.center[1])]))

    # upper row: the former, placed so that both pulse wires are one length
    former_cell = tx_pulse_former(library)
    former_pins = pins(former_cell)
    lower_top = max(shaper_p.outline.y1, shaper_n.outline.y1, output.outline.y1)
    former_y = lower_top + ROW_GAP - former_pins["VSS"][0].y0 + 0.6
    land_p = shaper_p.pins["PLS_P"].center[0]
    land_n = shaper_n.pins["PLS_NB"].center[0]
    rise_p, rise_n = former_pins["PLS_P"][0].center[0], former_pins["PLS_NB"][0].center[0]
    former_x = (land_p + land_n - rise_p - rise_n) / 2
    former = Placed(top, former_cell, former_x, former_y)

    # tx_midrail east of the former, its lower rail in line with the former's
    midrail_cell = tx_midrail(library)
    midrail_pins = pins(midrail_cell)
    midrail_x0 = midrail_cell.bounding_box()[0][0]
    midrail = Placed(top, midrail_cell, former.outline.x1 + MIDRAIL_GAP - midrail_x0,
                     former.pins["VSS"].y0 - midrail_pins["VSS"][0].y0)

    # pulse wires in met4, from the bottom of each riser across the former and down onto the shaper's input
    # riser, both landing at one height
    pulse_y = snap(former.pins["PLS_P"].center[1] + 0.2)
    targets = {}
    for shaper, name in ((shaper_p, "PLS_P"), (shaper_n, "PLS_NB")):
        centre = shaper.pins[name].center[0]
        targets[name] = [box for box in shaper.shapes("met3") if box.x0 <= centre <= box.x1 and box.height > 3][0]
    low, high = max(box.y0 for box in targets.values()), min(box.y1 for box in targets.values())
    if high - low < 1:
        raise ValueError("the shapers' input risers share no height to land on")
    land_y = snap((low + high) / 2)
    pulse_lengths = []
    for name in ("PLS_P", "PLS_NB"):
        riser, target = former.riser(name), targets[name]
        stack(top, Box(riser.x0, pulse_y - 0.3, riser.x1, pulse_y + 0.3), "met3", "met4")
        stack(top, Box(target.x0, land_y - 0.3, target.x1, land_y + 0.3), "met3", "met4")
        x_from, x_to = riser.center[0], target.center[0]
        pulse_lengths.append(path(top, "met4", PULSE_WIRE, [(x_from, pulse_y), (x_to, pulse_y), (x_to, land_y)]))
    if abs(pulse_lengths[0] - pulse_lengths[1]) > 0.1:
        raise ValueError(f"pulse wires differ: {pulse_lengths[0]:.2f} and {pulse_lengths[1]:.2f} um")

    # supplies: a met3 VSS bus over the lower rails of the former and tx_midrail, a met2 VDD bus below it, met3 VDD
    # straps over their upper rails joined by a riser between them, and drops to the rails and straps of the
    # lower row
    vss_rail, vdd_rail = former.pins["VSS"], former.pins["VDD"]
    midrail_vss, midrail_vdd = midrail.pins["VSS"], midrail.pins["VDD"]
    left = shaper_p.outline.x0 - EDGE
    bus_x1 = midrail.pins["OUT"].x0 - 1.5
    vss_bus = rect(top, "met3", Box(left, vss_rail.y0 - 1.2, bus_x1, vss_rail.y1))
    vdd_bus = rect(top, "met2", Box(former.outline.x0 - 5, lower_top + 1.5, bus_x1, lower_top + 2.5))
    gap_x = snap((former.outline.x1 + midrail.outline.x0) / 2)
    vdd_strap = rect(top, "met3", Box(left, vdd_rail.y0, gap_x + 0.5, vdd_rail.y1))
    vdd_pin = rect(top, "met3", Box(left, vdd_rail.y0, former.outline.x0 - 0.5, vdd_rail.y0 + 2.0))
    rect(top, "met3", Box(gap_x - 0.5, vdd_rail.y0, gap_x + 0.5, midrail_vdd.y1))
    rect(top, "met3", Box(gap_x - 0.5, midrail_vdd.y0, midrail_vdd.x1, midrail_vdd.y1))
    for rail, upper_rail in ((vss_rail, vdd_rail), (midrail_vss, midrail_vdd)):
        for x in range(int(rail.x0) + 2, int(min(rail.x1, bus_x1)) - 1, 6):
            stack(top, Box(x, rail.y0, x + 1.0, rail.y1), "met1", "met3")
        for x in range(int(upper_rail.x0) + 2, int(upper_rail.x1) - 1, 6):
            stack(top, Box(x, upper_rail.y0, x + 1.0, upper_rail.y1), "met1", "met3")
    riser_x = former.outline.x0 - 3.0
    stack(top, Box(riser_x - 0.5, vdd_strap.y0, riser_x + 0.5, vdd_strap.y1), "met3", "met4")
    path(top, "met4", 1.0, [(riser_x, vdd_strap.center[1]), (riser_x, vdd_bus.center[1])])
    stack(top, Box(riser_x - 0.5, vdd_bus.y0, riser_x + 0.5, vdd_bus.y1), "met2", "met4")

    def drop(bus, bus_bottom, x, target, bottom, width=1.0):
        """A met3 drop from a bus to a leaf's rail or strap, with cuts at both ends."""
        rect(top, "met3", Box(x - width / 2, target.y0, x + width / 2, bus.y1))
        stack(top, Box(x - width / 2, bus.y0, x + width / 2, bus.y1), bus_bottom, "met3")
        stack(top, Box(x - width / 2, target.y0, x + width / 2, target.y1), bottom, "met3")

    drop(vdd_bus, "met2", shaper_p.x + 8.0, shaper_p.pins["VDD"], "met1")
    drop(vss_bus, "met3", shaper_p.x + 21.0, shaper_p.pins["VSS"], "met1")
    drop(vdd_bus, "met2", 9.0, output.pins["VDD"], "met2", width=4.0)
    drop(vss_bus, "met3", 37.0, output.pins["VSS"], "met2", width=4.0)
    drop(vdd_bus, "met2", shaper_n.x + 8.0, shaper_n.pins["VDD"], "met1")
    drop(vss_bus, "met3", shaper_n.x - 3.0, shaper_n.pins["VSS"], "met1")

    # logic inputs of the former up to the upper edge in met4, landing beside each input inverter's riser
    upper = max(former.outline.y1, midrail.outline.y1) + EDGE + 1.0
    risers = sorted((box for box in former.shapes("met3") if box.height > 3), key=lambda box: box.x0)
    ports = {}
    for name in ("FIRE", "POL", "BIAS_EN", "CODE0", "CODE1"):
        pin = former.pins[name]
        east = min(box.x0 for box in risers if box.x0 > pin.x0)
        pad_x1 = min(pin.x1, east - MET3_SPACE)
        pad = Box(pad_x1 - PAD, pin.center[1] - 0.28, pad_x1, pin.center[1] + 0.28)
        rect(top, "met2", Box(pad.x0, pin.y0, pin.x1, pin.y1))
        stack(top, Box(pad.x0, pin.y0, pad.x1, pin.y1), "met2", "met3")
        stack(top, pad, "met3", "met4")
        ports[name] = pad.center[0]
        path(top, "met4", LOGIC_WIRE, [(pad.center[0], pad.center[1]), (pad.center[0], upper)])
    ibias = former.riser("IBIAS")
    ibias_y = ibias.y0 + 9.0
    stack(top, Box(ibias.x0, ibias_y, ibias.x1, ibias_y + 0.6), "met3", "met4")
    ports["IBIAS"] = ibias.center[0]
    path(top, "met4", LOGIC_WIRE, [(ibias.center[0], ibias_y + 0.3), (ibias.center[0], upper)])

    # HOLD under the lower row to both shapers, and up the west side
    hold_y = min(shaper_n.outline.y0, output.outline.y0) - 1.5
    hold_x = shaper_p.outline.x0 - 1.0
    for shaper in (shaper_p, shaper_n):
        pin = shaper.pins["HOLD"]
        path(top, "met2", 0.37, [(pin.center[0], pin.y1), (pin.center[0], hold_y)])
    path(top, "met2", LOGIC_WIRE, [(shaper_n.pins["HOLD"].center[0], hold_y), (hold_x, hold_y), (hold_x, upper)])
    ports["HOLD"] = hold_x

    # OUT: a via stack onto the output stage's strap between the two arrays, straight down to the lower edge in
    # met3, and up to a met2 wire under the VDD bus that takes it to tx_midrail
    out_strap = output.pins["OUT"]
    out_x = snap((output.pins["VDD"].x1 + output.pins["VSS"].x0) / 2)
    lower = hold_y - 2.5
    out_land = Box(out_x - OUT_WIRE / 2, out_strap.y0, out_x + OUT_WIRE / 2, out_strap.y1)
    stack(top, out_land, "met2", "met3")
    out_pin = rect(top, "met3", Box(out_land.x0, lower, out_land.x1, out_land.y1))
    out_y = vdd_bus.y0 - 0.9
    rect(top, "met3", Box(out_x - 0.5, out_strap.y1, out_x + 0.5, out_y + 0.4))
    stack(top, Box(out_x - 0.5, out_y - 0.4, out_x + 0.5, out_y + 0.4), "met2", "met3")
    midrail_out = midrail.pins["OUT"]
    path(top, "met2", 0.8, [(out_x, out_y), (midrail_out.center[0], out_y), (midrail_out.center[0], midrail_out.y1)])

    # START under the VSS bus and up to the upper edge in met4
    start_pin = midrail.pins["START"]
    start_x = start_pin.center[0]
    path(top, "met2", 0.5, [(start_x, start_pin.y1), (start_x, out_y)])
    stack(top, Box(start_x - 0.3, out_y - 0.4, start_x + 0.3, out_y + 0.4), "met2", "met4")
    path(top, "met4", LOGIC_WIRE, [(start_x, out_y), (start_x, upper)])
    ports["START"] = start_x

    # pins on the outline
    right = max(shaper_n.outline.x1, midrail.outline.x1) + EDGE
    for name, x in ports.items():
        layer = "met2" if name == "HOLD" else "met4"
        label(top, name, layer, Box(x - 0.2, upper - 0.8, x + 0.2, upper))
    label(top, "OUT", "met3", Box(out_pin.x0, lower, out_pin.x1, lower + 1.0))
    label(top, "VSS", "met3", Box(left, vss_bus.y0, left + 1.0, vss_bus.y1))
    label(top, "VDD", "met3", Box(left, vdd_pin.y0, left + 1.0, vdd_pin.y1))

    # lower left corner of the outline to the origin
    for polygon in top.polygons:
        polygon.translate(-left, -lower)
    for reference in top.references:
        reference.origin = (snap(reference.origin[0] - left), snap(reference.origin[1] - lower))
    for text in top.labels:
        text.origin = (text.origin[0] - left, text.origin[1] - lower)

    return top, {"output": output, "shaper_p": shaper_p, "shaper_n": shaper_n, "former": former, "midrail": midrail,
                 "gate_lengths": gate_lengths, "pulse_lengths": pulse_lengths,
                 "outline": Box(left, lower, right, upper)}


def ustpulse_tx(library):
    return place(library)[0]
