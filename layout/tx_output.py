"""tx_output: the shaper diodes and the push-pull output pair, one mirror array each."""

from devices import GATE_GAP, HEAD, LICON, Box, label, mosfet, rect, stack, tap_ring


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
    ring_gap = 0.4  # diffusion to tap ring, clear of both implants

    # PMOS mirror: 10 diode and 30 output fingers of 6 um, L 0.2
    pmos = mirror_array(cell, "pfet", 0, 0, 6.0, 0.2, pairs=20, diode_pairs=5)
    # NMOS mirror: 4 diode and 20 output fingers of 3 um, L 0.3, the two diode pairs at 3 and 8 of 12 so that
    # their centroid is the array's; its ring 1.2 um clear of the PMOS ring
    nmos_x = pmos["diffusion"].x1 + 2 * (ring_gap + 0.41) + 1.2
    nmos = mirror_array(cell, "nfet", nmos_x, 0, 3.0, 0.3, pairs=12, diode_pairs=2)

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

    # straps in met2: OUT over the lower part of each array, the rails over the upper part
    straps = {"pmos": ((0.2, 2.8), (3.2, 5.8)), "nmos": ((0.2, 1.3), (1.7, 2.8))}
    for name, device in (("pmos", pmos), ("nmos", nmos)):
        (out_y0, out_y1), (rail_y0, rail_y1) = straps[name]
        for column in device["output"]:
            stack(cell, Box(column.x0, out_y0, column.x1, out_y1), "met1", "met2")
        for column in device["rail"]:
            stack(cell, Box(column.x0, rail_y0, column.x1, rail_y1), "met1", "met2")
    rect(cell, "met2", Box(pmos["output"][0].x0, 0.2, pmos["output"][-1].x1, 2.8))
    out = rect(cell, "met2", Box(pmos["output"][0].x0, 0.2, nmos["output"][-1].x1, 1.3))

    # rails reach over the side strips of their rings, tied there too
    pmos_sides, nmos_sides = rings["pmos"][1], rings["nmos"][1]
    for name, sides in (("pmos", pmos_sides), ("nmos", nmos_sides)):
        rail_y0, rail_y1 = straps[name][1]
        for side in (sides["left"], sides["right"]):
            centre = side.center[0]
            stack(cell, Box(centre - 0.205, rail_y0, centre + 0.205, rail_y1), "li", "met2")
    cell_x0 = pmos_inner.x0 - 0.41 - 0.25
    cell_x1 = rings["nmos"][0].x1 + 0.41 + 0.25
    vdd = rect(cell, "met2", Box(cell_x0, straps["pmos"][1][0], pmos_sides["right"].x1, straps["pmos"][1][1]))
    vss = rect(cell, "met2", Box(nmos_sides["left"].x0, straps["nmos"][1][0], cell_x1, straps["nmos"][1][1]))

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
