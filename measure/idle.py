"""Idle supply current with the clock stopped, with the divider's temperature term added."""

import os
import sys

from . import waveform

# res_xhigh_po temperature coefficients of the kit's model file, which ngspice does not apply
TC1_SHEET = -5e-7
TC1_OFFSET = -1.47e-3
TC2 = 2.7e-6
TNOM = 25.0


def tc1(sheet_resistance):
    return TC1_OFFSET + TC1_SHEET * sheet_resistance


def divider_temperature_term(divider_current, temp, first_order, second_order=TC2, tnom=TNOM):
    """Current that the divider draws in silicon beyond what ngspice gives it, at temp in Celsius."""
    delta = temp - tnom
    factor = 1 + first_order * delta + second_order * delta ** 2
    if factor <= 0:
        raise ValueError(f"resistance factor {factor:.3g} at {temp} C is not physical")
    return divider_current * (1 / factor - 1)


def mean_current(time, current, start, stop):
    from .energy import charge
    return charge(time, current, start, stop) / (stop - start)


def read_divider(folder):
    """The ngspice current of the replica divider, which sits on a supply of its own."""
    table = waveform.read(os.path.join(folder, "divider.txt"), ["i(vsense_replica)"], min_rows=1)
    return float(table["i(vsense_replica)"][-1])


def read_tc1(folder):
    words = dict(line.split("=", 1) for line in open(os.path.join(folder, "divider_sheet.txt")).read().split())
    return tc1(float(words["sheet"]))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    settings = dict(line.split("=", 1) for line in open(os.path.join(folder, "idle_times.txt")).read().split())
    start, stop = float(settings["idle_from"]), float(settings["idle_to"])
    table = waveform.read(os.path.join(folder, "idle.txt"), ["i(vsense_vdd)", "i(vsense_ibias)", "v(out)"])
    if not waveform.out_start_ok(float(table["v(out)"][0]), vdd / 2, vdd):
        return
    time = table["time"]
    supply = mean_current(time, table["i(vsense_vdd)"], start, stop)
    bias = mean_current(time, table["i(vsense_ibias)"], start, stop)
    term = divider_temperature_term(read_divider(folder), temp, read_tc1(folder))
    prefix = settings.get("prefix", "")
    waveform.emit(f"{prefix}supply_na", supply * 1e9)
    waveform.emit(f"{prefix}ibias_na", bias * 1e9)
    waveform.emit(f"{prefix}divider_term_na", term * 1e9)
    waveform.emit(f"{prefix}idle_na", (supply + bias + term) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (waveform.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"Error: idle measurement failed: {error}")
        sys.exit(1)
