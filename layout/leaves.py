#!/usr/bin/env python3
"""Draws the drawn leaves of the ustpulse macro with gdstk: python3 layout/leaves.py build/gds"""

import pathlib
import sys

import gdstk

# sky130 GDS layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

GRID = 0.005
CUT = 0.17
CUT_PITCH = 0.36
COLUMN = 0.26
TRACK = 0.26
TRACK_PITCH = 0.42
GATE_OFFSET = 0.55


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    square(cell, PIN[layer], x, y, 0.14)


# contacts and via stacks

def contact_column(cell, x, y0, y1):
    """licon, li, mcon and met1 on a strip of diffusion or tap from y0 to y1"""
    count = max(1, int((y1 - y0 - 0.12 - CUT) / CUT_PITCH) + 1)
    span = (count - 1) * CUT_PITCH
    first = (y0 + y1) / 2 - span / 2
    for index in range(count):
        y = first + index * CUT_PITCH
        square(cell, LICON, x, y, CUT)
        square(cell, MCON, x, y, CUT)
    box(cell, LI, x - CUT / 2, first - CUT / 2 - 0.08, x + CUT / 2, first + span + CUT / 2 + 0.08)
    return first - CUT / 2 - 0.06, first + span + CUT / 2 + 0.06


def poly_contact(cell, x, y):
    """licon on a poly pad, up to met1"""
    box(cell, POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    square(cell, LICON, x, y, CUT)
    square(cell, NPC, x, y, CUT + 0.2)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    square(cell, MCON, x, y, CUT)
    box(cell, MET1, x - COLUMN / 2, y - 0.145, x + COLUMN / 2, y + 0.145)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - COLUMN / 2, y - 0.16, x + COLUMN / 2, y + 0.16)
    box(cell, MET2, x - 0.16, y - TRACK / 2, x + 0.16, y + TRACK / 2)


def column(cell, x, y0, y1):
    box(cell, MET1, x - COLUMN / 2, min(y0, y1), x + COLUMN / 2, max(y0, y1))


# devices

class Row:
    """A row of one device type between its rail and the routing channel.

    The N row hangs above the VSS rail and faces the channel with its top edge. The P row hangs below the VDD rail
    and faces the channel with its bottom edge. Every terminal becomes a met1 column that ends on its rail or on the
    met2 track of its net.
    """

    def __init__(self, kind, edge):
        self.kind = kind
        self.edge = edge
        self.columns = []

    def toward_channel(self, distance):
        return self.edge + distance if self.kind == "n" else self.edge - distance


def mos(cell, row, x0, width, length, fingers, source, gate, drain):
    """A multi-finger MOSFET with its source on the left; returns the x just past its gate column."""
    pitch = snap(max(length + 0.35, 0.55))
    if row.kind == "n":
        bottom, top = row.edge - width, row.edge
    else:
        bottom, top = row.edge, row.edge + width
    xs = [x0 + index * pitch for index in range(fingers + 1)]
    box(cell, DIFF, x0 - 0.2, bottom, xs[-1] + 0.2, top)

    bar = row.toward_channel(0.35)
    bar_low, bar_high = (bar - 0.075, bar + 0.075)
    x_gate = xs[-1] + GATE_OFFSET
    for index in range(fingers):
        xc = (xs[index] + xs[index + 1]) / 2
        low = bottom - 0.13 if row.kind == "n" else bar_low
        high = bar_high if row.kind == "n" else top + 0.13
        box(cell, POLY, xc - length / 2, low, xc + length / 2, high)
    first_gate = (xs[0] + xs[1]) / 2 - length / 2
    box(cell, POLY, first_gate, bar_low, x_gate, bar_high)
    poly_contact(cell, x_gate, bar)
    row.columns.append((x_gate, bar, gate))

    for index, x in enumerate(xs):
        net = source if index % 2 == 0 else drain
        low, high = contact_column(cell, x, bottom, top)
        box(cell, MET1, x - COLUMN / 2, low, x + COLUMN / 2, high)
        row.columns.append((x, (low + high) / 2, net))
    return x_gate + 0.7


def wire(cell, rows, tracks, rails, ports):
    """met1 columns from every terminal to its rail or track, then the met2 tracks"""
    spans = {}
    for row in rows:
        for x, y, net in row.columns:
            if net in rails:
                column(cell, x, y, rails[net])
                continue
            y_track = tracks[net]
            column(cell, x, y, y_track)
            via1(cell, x, y_track)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    check_columns(rows, tracks, rails)
    check_tracks(spans, tracks)
    for net, (low, high) in spans.items():
        box(cell, MET2, low - 0.16, tracks[net] - TRACK / 2, high + 0.16, tracks[net] + TRACK / 2)
        if net in ports:
            label(cell, MET2, net, (low + high) / 2, tracks[net])
    unused = set(tracks) - set(spans)
    if unused:
        raise ValueError(f"tracks with no terminal: {sorted(unused)}")


def check_tracks(spans, tracks):
    """refuses two nets on one track whose spans would touch"""
    nets = sorted(spans, key=lambda net: (tracks[net], spans[net][0]))
    for net, other in zip(nets, nets[1:]):
        if tracks[net] == tracks[other] and spans[other][0] - spans[net][1] < 0.46:
            raise ValueError(f"{net} and {other} meet on their track")


def check_columns(rows, tracks, rails):
    """refuses two met1 columns of different nets that would touch"""
    placed = []
    for row in rows:
        for x, y, net in row.columns:
            end = rails[net] if net in rails else tracks[net]
            placed.append((x, min(y, end), max(y, end), net))
    for index, (x, low, high, net) in enumerate(placed):
        for other_x, other_low, other_high, other_net in placed[index + 1:]:
            if net == other_net or abs(x - other_x) >= COLUMN + 0.14:
                continue
            if low < other_high + 0.46 and other_low < high + 0.46:
                raise ValueError(f"met1 columns of {net} and {other_net} meet near x = {x:.3f}")


def rails_and_wells(cell, left, right, vss_y, vdd_y, n_top, p_bottom):
    """met1 rails with a tap strip under each, the implants and the n-well"""
    for y, tap_implant in ((vss_y, PSDM), (vdd_y, NSDM)):
        box(cell, MET1, left, y - 0.24, right, y + 0.24)
        box(cell, TAP, left + 0.1, y - 0.205, right - 0.1, y + 0.205)
        box(cell, tap_implant, left - 0.025, y - 0.33, right + 0.025, y + 0.33)
        x = left + 0.35
        while x < right - 0.3:
            square(cell, LICON, x, y, CUT)
            square(cell, MCON, x, y, CUT)
            x += CUT_PITCH * 2
        box(cell, LI, left + 0.1, y - 0.125, right - 0.1, y + 0.125)
    box(cell, NSDM, left - 0.025, vss_y + 0.33, right + 0.025, n_top + 0.125)
    box(cell, PSDM, left - 0.025, p_bottom - 0.125, right + 0.025, vdd_y - 0.33)
    box(cell, NWELL, left - 0.2, p_bottom - 0.6, right + 0.2, vdd_y + 0.5)
    label(cell, MET1, "VSS", left + 0.5, vss_y)
    label(cell, MET1, "VDD", left + 0.5, vdd_y)


# tx_pulse_former

def tx_pulse_former():
    cell = gdstk.Cell("tx_pulse_former")
    ports = {"IBIAS", "BIAS_EN", "FIRE", "POL", "CODE0", "CODE1", "PLS_P", "PLS_NB"}

    # rows and channel
    vss_y = 0.24
    n_edge = 3.1
    # met2 tracks from the bottom of the channel, nets on one track in order of x
    shared = [
        ["fire_b", "en_b", "diode_s", "base_s", "leg0_s", "leg1_s", "line1", "line_b", "drvp_b", "drvn"],
        ["FIRE", "POL", "BIAS_EN", "CODE0", "CODE1", "starve", "line2", "nor_p", "PLS_P", "drvn_b"],
        ["fire_i", "PLS_NB"],
        ["pol_b", "nor_n"],
        ["pol_i"],
        ["en"],
        ["code0_b"],
        ["code1_b"],
        ["IBIAS", "norp_1", "norp_2", "norn_1", "norn_2"],
    ]
    channel = n_edge + 0.9
    tracks = {net: snap(channel + index * TRACK_PITCH) for index, nets in enumerate(shared) for net in nets}
    p_edge = snap(channel + len(shared) * TRACK_PITCH + 0.7)
    vdd_y = snap(p_edge + 3.5 + 0.75)
    rails = {"VSS": vss_y, "VDD": vdd_y}
    n_row = Row("n", n_edge)
    p_row = Row("p", p_edge)

    def inverter(x, n_width, p_width, gate, out, n_fingers=1, p_fingers=1):
        n_end = mos(cell, n_row, x, n_width, 0.15, n_fingers, "VSS", gate, out)
        return max(n_end, mos(cell, p_row, x, p_width, 0.2, p_fingers, "VDD", gate, out))

    # input buffers
    x = 0.8
    x = inverter(x, 0.42, 0.84, "FIRE", "fire_b")
    x = inverter(x, 0.84, 1.68, "fire_b", "fire_i")
    x = inverter(x, 0.42, 0.84, "POL", "pol_b")
    x = inverter(x, 0.42, 0.84, "pol_b", "pol_i")
    x = inverter(x, 0.42, 0.84, "BIAS_EN", "en_b")
    x = inverter(x, 0.42, 0.84, "en_b", "en")
    x = inverter(x, 0.42, 0.84, "CODE0", "code0_b")
    x = inverter(x, 0.42, 0.84, "CODE1", "code1_b")

    # gated bias: the diode fingers, its footer and the line pull-up
    x = mos(cell, n_row, x, 0.84, 0.5, 5, "diode_s", "IBIAS", "IBIAS")
    x = mos(cell, n_row, x, 2.1, 0.15, 2, "diode_s", "en", "VSS")
    x = mos(cell, p_row, x, 0.42, 1.0, 1, "VDD", "en", "IBIAS")

    # starve legs, then the delay line beside them
    x = mos(cell, n_row, x, 0.84, 0.5, 3, "base_s", "IBIAS", "starve")
    x = mos(cell, n_row, x, 1.26, 0.15, 2, "base_s", "VDD", "VSS")
    x = mos(cell, n_row, x, 0.84, 0.5, 2, "leg0_s", "IBIAS", "starve")
    x = mos(cell, n_row, x, 1.68, 0.15, 1, "leg0_s", "code0_b", "VSS")
    x = mos(cell, n_row, x, 0.84, 0.5, 3, "leg1_s", "IBIAS", "starve")
    x = mos(cell, n_row, x, 1.26, 0.15, 2, "leg1_s", "code1_b", "VSS")
    x = inverter(x, 0.42, 0.84, "fire_i", "line1")
    mos(cell, n_row, x, 1.0, 0.15, 1, "starve", "line1", "line2")
    x = mos(cell, p_row, x, 1.0, 0.2, 1, "VDD", "line1", "line2")
    x = inverter(x, 1.0, 2.0, "line2", "line_b")

    # NOR3 gates, pfet stacks in the P row
    for polarity, select, out in (("p", "pol_b", "nor_p"), ("n", "pol_i", "nor_n")):
        top, middle = f"nor{polarity}_1", f"nor{polarity}_2"
        mos(cell, n_row, x, 0.42, 0.15, 1, "VSS", select, out)
        x = mos(cell, p_row, x, 2.0, 0.2, 1, "VDD", select, top)
        mos(cell, n_row, x, 1.0, 0.15, 1, "VSS", "line_b", out)
        x = mos(cell, p_row, x, 2.0, 0.2, 1, top, "line_b", middle)
        mos(cell, n_row, x, 0.42, 0.15, 1, "VSS", "fire_i", out)
        x = mos(cell, p_row, x, 2.0, 0.2, 1, middle, "fire_i", out)

    # PLS_P driver
    x = inverter(x, 1.2, 3.0, "nor_p", "drvp_b")
    x = inverter(x, 2.0, 3.5, "drvp_b", "PLS_P", p_fingers=2)

    # PLS_NB driver
    x = inverter(x, 1.2, 3.0, "nor_n", "drvn_b")
    x = inverter(x, 1.68, 3.0, "drvn_b", "drvn", p_fingers=2)
    x = inverter(x, 2.0, 3.5, "drvn", "PLS_NB", n_fingers=2, p_fingers=4)

    wire(cell, [n_row, p_row], tracks, rails, ports)
    rails_and_wells(cell, 0, x, vss_y, vdd_y, n_edge, p_edge)
    return cell


CELLS = [tx_pulse_former]


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for draw in CELLS:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = draw()
        library.add(cell)
        library.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
