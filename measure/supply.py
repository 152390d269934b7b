"""Supply charge and the replica divider, shared by the energy, idle and pulse measurements."""

import os

import numpy as np
from scipy import integrate

from . import waveform

# res_xhigh_po temperature coefficients of the kit's model file, which ngspice does not apply
TC1_SHEET = -5e-7
TC1_OFFSET = -1.47e-3
TC2 = 2.7e-6
TNOM = 25.0


def charge(time, current, start, stop):
    """Charge of a current over a window, by the trapezoid rule on the samples and the interpolated ends."""
    waveform.covers(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(integrate.trapezoid(values, points))


def mean_current(time, current, start, stop):
    return charge(time, current, start, stop) / (stop - start)


def tc1(sheet_resistance):
    return TC1_OFFSET + TC1_SHEET * sheet_resistance


def resistance_factor(temp, first_order, second_order=TC2, tnom=TNOM):
    """Resistance in silicon over the resistance that ngspice gives res_xhigh_po, at temp in Celsius."""
    delta = temp - tnom
    factor = 1 + first_order * delta + second_order * delta ** 2
    if factor <= 0:
        raise ValueError(f"resistance factor {factor:.3g} at {temp} C is not physical")
    return factor


def divider_temperature_term(divider_current, temp, first_order, second_order=TC2, tnom=TNOM):
    """Current that the divider draws in silicon beyond what ngspice gives it."""
    return divider_current * (1 / resistance_factor(temp, first_order, second_order, tnom) - 1)


def divider_thevenin(supply, divider_current, temp, first_order):
    """Thevenin resistance at the divider's midpoint, a quarter of its corrected end-to-end resistance."""
    if divider_current <= 0 or supply <= 0:
        raise waveform.WaveformError(f"replica divider draws {divider_current:.4g} A from {supply:.4g} V")
    return supply / divider_current * resistance_factor(temp, first_order) / 4


def read_divider(folder):
    """The ngspice current of the replica divider, which sits on a supply of its own."""
    table = waveform.read(os.path.join(folder, "divider.txt"), ["i(vsense_replica)"], min_rows=1)
    return float(table["i(vsense_replica)"][-1])


def read_tc1(folder):
    return tc1(waveform.settings(os.path.join(folder, "divider_sheet.txt"), ["sheet"])["sheet"])
