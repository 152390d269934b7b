"""Supply energy of one pulse, energy by block and the average power at 1 Mpulse/s."""

import os
import sys

import numpy as np
from scipy import integrate

from . import idle, waveform

RATE = 1e6
BLOCKS = ["former", "shaper_p", "shaper_n", "output", "midrail"]


def charge(time, current, start, stop):
    """Charge of a current over a window, by the trapezoid rule on the samples and the interpolated ends."""
    waveform.covers(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(integrate.trapezoid(values, points))


def pulse_energy(supply_charge, bias_charge, coupling_charge, idle_current, vdd, slot):
    """Energy of one pulse over its slot.

    Supply charge at the VDD pin plus the charge that enters IBIAS, both at VDD, less the idle draw
    over the slot, less VDD dQ / 2 for the signed charge dQ that the pulse moved into the coupling
    capacitor, which the divider returns later. A positive pulse is charged less than it drew."""
    return vdd * (supply_charge + bias_charge) - idle_current * vdd * slot - vdd * coupling_charge / 2


def average_power(energy_positive, energy_negative, idle_current, vdd, rate=RATE):
    return (energy_positive + energy_negative) / 2 * rate + idle_current * vdd


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    settings = dict(line.split("=", 1) for line in open(os.path.join(folder, "energy_times.txt")).read().split())
    slot = float(settings["slot"])
    starts = {"pos": float(settings["positive"]), "neg": float(settings["negative"])}
    idle_window = float(settings["idle_from"]), float(settings["idle_to"])
    names = ["i(vsense_vdd)", "i(vsense_ibias)", "i(vsense_couple)", "v(out)"] + [f"i(vsense_{block})" for block in BLOCKS]
    table = waveform.read(os.path.join(folder, "energy.txt"), names)
    time = table["time"]
    if not waveform.out_start_ok(float(table["v(out)"][0]), vdd / 2, vdd):
        return

    # sense sources carry current from the supply into the macro
    supply = table["i(vsense_vdd)"]
    bias = table["i(vsense_ibias)"]
    couple = table["i(vsense_couple)"]
    span = idle_window[1] - idle_window[0]
    divider = idle.read_divider(folder)
    term = idle.divider_temperature_term(divider, temp, idle.read_tc1(folder))
    idle_current = (charge(time, supply, *idle_window) + charge(time, bias, *idle_window)) / span + term
    waveform.emit("idle_na", idle_current * 1e9)
    waveform.emit("divider_term_na", term * 1e9)

    energies = {}
    for name, start in starts.items():
        stop = start + slot
        energies[name] = pulse_energy(charge(time, supply, start, stop), charge(time, bias, start, stop),
                                      charge(time, couple, start, stop), idle_current, vdd, slot)
        waveform.emit(f"energy_{name}_pj", energies[name] * 1e12)
        waveform.emit(f"coupling_charge_{name}_pc", charge(time, couple, start, stop) * 1e12)
        for block in BLOCKS:
            block_charge = charge(time, table[f"i(vsense_{block})"], start, stop)
            block_idle = charge(time, table[f"i(vsense_{block})"], *idle_window) / span
            waveform.emit(f"energy_{name}_{block}_pj", (block_charge - block_idle * slot) * vdd * 1e12)
        waveform.emit(f"energy_{name}_ibias_pj", charge(time, bias, start, stop) * vdd * 1e12)
    waveform.emit("average_power_uw", average_power(energies["pos"], energies["neg"], idle_current, vdd) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (waveform.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"Error: energy measurement failed: {error}")
        sys.exit(1)
