"""tx_pulse_former: one nfet row, one pfet row and three met2 channels."""

from devices import GATE_GAP, HEAD, SOURCE_DRAIN, Box, label, mosfet, outward, rect, snap, stack, tap_strip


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
    ((1.68, 0.15, ["VSS", "fire_i"], "fire_b"), (3.36, 0.2, ["VDD", "fire_i"], "fire_b")),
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
    ((0.55, 0.27, ["starve", "base_s"], "IBIAS"), None),
    ((0.55, 0.27, ["starve", "leg0_s"], "IBIAS"), None),
    ((0.55, 0.27, ["leg1_s", "starve", "leg1_s"], "IBIAS"), None),
    ((0.84, 0.15, ["base_s", "VSS"], "VDD"), None),
    ((0.84, 0.15, ["leg0_s", "VSS"], "code0_b"), None),
    ((1.68, 0.15, ["leg1_s", "VSS"], "code1_b"), None),
    # delay line
    ((0.42, 0.15, ["VSS", "line1"], "fire_i"), (0.84, 0.2, ["VDD", "line1"], "fire_i")),
    ((1.0, 0.15, ["starve", "line2"], "line1"), (1.0, 0.2, ["VDD", "line2"], "line1")),
    ((0.42, 0.3, ["VSS", "VSS"], "line2"), None),
    ((1.0, 0.15, ["VSS", "line_b"], "line2"), (2.0, 0.2, ["VDD", "line_b"], "line2")),
    ((1.68, 0.15, ["VSS", "line_bn"], "line_b"), (3.36, 0.2, ["VDD", "line_bn"], "line_b")),
    ((1.5, 0.15, ["VSS", "line_bb", "VSS"], "line_bn"), (3.0, 0.2, ["VDD", "line_bb", "VDD"], "line_bn")),
    # positive NOR3, its pfets in series from VDD
    ((0.84, 0.15, ["VSS", "nor_p"], "pol_b"), (2.0, 0.2, ["VDD", "norp_1", "VDD"], "pol_b")),
    ((2.0, 0.15, ["VSS", "nor_p"], "line_bb"), (2.0, 0.2, ["norp_1", "norp_2", "norp_1"], "line_bb")),
    ((0.84, 0.15, ["VSS", "nor_p"], "fire_i"), (2.0, 0.2, ["norp_2", "nor_p", "norp_2"], "fire_i")),
    # negative NOR3
    ((0.84, 0.15, ["VSS", "nor_n"], "pol_i"), (2.0, 0.2, ["VDD", "norn_1", "VDD"], "pol_i")),
    ((2.0, 0.15, ["VSS", "nor_n"], "line_bb"), (2.0, 0.2, ["norn_1", "norn_2", "norn_1"], "line_bb")),
    ((0.84, 0.15, ["VSS", "nor_n"], "fire_i"), (2.0, 0.2, ["norn_2", "nor_n", "norn_2"], "fire_i")),
    # drivers
    ((0.96, 0.15, ["VSS", "drvp_b", "VSS"], "nor_p"), (3.0, 0.2, ["VDD", "drvp_b", "VDD"], "nor_p")),
    ((2.0, 0.15, ["VSS", "PLS_P"], "drvp_b"), (3.5, 0.2, ["VDD", "PLS_P", "VDD"], "drvp_b")),
    ((1.2, 0.15, ["VSS", "drvn_b", "VSS"], "nor_n"), (3.0, 0.2, ["VDD", "drvn_b", "VDD"], "nor_n")),
    ((2.0, 0.15, ["VSS", "drvn", "VSS"], "drvn_b"), (3.0, 0.2, ["VDD", "drvn", "VDD", "drvn", "VDD"], "drvn_b")),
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
# The input inverters' risers move east, off the input's gate stub, so that the macro can land a via stack on
# each input port.
FORMER_RISER_SHIFT = {"fire_b": 0.5, "pol_b": 0.5, "en_b": 0.5, "code0_b": 0.5, "code1_b": 0.38}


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
