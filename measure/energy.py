"""Supply energy of one pulse at the macro's pins, energy by block from a second copy, and the average power at 1 Mpulse/s."""

import os
import sys

from . import supply, waveform

RATE = 1e6
BLOCK_PREFIX = "i(vsense_block_"


def pulse_energy(supply_charge, bias_charge, coupling_charge, idle_current, vdd, slot):
    """Energy of one pulse over its slot.

    Supply charge at the VDD pin plus the charge that enters IBIAS, both at VDD, less the idle draw
    over the slot, less VDD dQ / 2 for the signed charge dQ that the pulse moved into the coupling
    capacitor, which the divider returns later. A positive pulse is charged less than it drew."""
    return vdd * (supply_charge + bias_charge) - idle_current * vdd * slot - vdd * coupling_charge / 2


def average_power(energy_positive, energy_negative, idle_current, vdd, rate=RATE):
    return (energy_positive + energy_negative) / 2 * rate + idle_current * vdd


def split_difference_pct(split, top):
    """The larger relative difference of the split copy's pulse energies from the macro's, over the pulses."""
    if set(split) != set(top) or not top:
        raise waveform.WaveformError(f"pulses {sorted(split)} of the split copy against {sorted(top)} of the macro")
    worst = 0.0
    for name, energy in top.items():
        if energy <= 0:
            raise waveform.WaveformError(f"the macro's {name} pulse energy is {energy:.4g} J")
        worst = max(worst, 100.0 * abs(split[name] - energy) / energy)
    return worst


def copy_energies(table, names, starts, slot, idle_window, term, vdd):
    """Idle current and the energy of each pulse of one copy, from its supply, bias and coupling senses."""
    time = table["time"]
    macro, bias, couple = (table[name] for name in names)
    idle_current = supply.mean_current(time, macro, *idle_window) + supply.mean_current(time, bias, *idle_window) + term
    energies = {}
    for name, start in starts.items():
        stop = start + slot
        energies[name] = pulse_energy(supply.charge(time, macro, start, stop), supply.charge(time, bias, start, stop),
                                      supply.charge(time, couple, start, stop), idle_current, vdd, slot)
    return idle_current, energies


def block_names(path):
    """Leaves of the split copy, from the names of its sense columns."""
    header = waveform.header(path)
    blocks = [name[len(BLOCK_PREFIX):-1] for name in header if name.startswith(BLOCK_PREFIX) and name.endswith(")")]
    if not blocks:
        raise waveform.WaveformError(f"{path}: no {BLOCK_PREFIX}LEAF) column")
    return blocks


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    settings = waveform.settings(os.path.join(folder, "energy_times.txt"), ["slot", "positive", "negative", "idle_from", "idle_to"])
    slot = settings["slot"]
    starts = {"pos": settings["positive"], "neg": settings["negative"]}
    idle_window = settings["idle_from"], settings["idle_to"]
    term = supply.divider_temperature_term(supply.read_divider(folder), temp, supply.read_tc1(folder))

    # the macro at its pins: sense sources carry current from the supply into the macro
    top_names = ["i(vsense_vdd)", "i(vsense_ibias)", "i(vsense_couple)"]
    top = waveform.read(os.path.join(folder, "energy.txt"), top_names + ["v(out)"])
    if not waveform.out_start_ok(float(top["v(out)"][0]), vdd / 2, vdd):
        return
    idle_current, energies = copy_energies(top, top_names, starts, slot, idle_window, term, vdd)
    waveform.emit("idle_na", idle_current * 1e9)
    waveform.emit("divider_term_na", term * 1e9)
    for name in starts:
        waveform.emit(f"energy_{name}_pj", energies[name] * 1e12)
        waveform.emit(f"coupling_charge_{name}_pc", supply.charge(top["time"], top["i(vsense_couple)"], starts[name], starts[name] + slot) * 1e12)
    waveform.emit("average_power_uw", average_power(energies["pos"], energies["neg"], idle_current, vdd) * 1e6)

    # the split copy, leaf by leaf
    split_path = os.path.join(folder, "energy_split.txt")
    blocks = block_names(split_path)
    split_names = ["i(vsense_split_vdd)", "i(vsense_split_ibias)", "i(vsense_split_couple)"]
    split = waveform.read(split_path, split_names + ["v(split_out)"] + [f"{BLOCK_PREFIX}{block})" for block in blocks])
    if not waveform.out_start_ok(float(split["v(split_out)"][0]), vdd / 2, vdd, prefix="split_"):
        return
    time = split["time"]
    _, split_energies = copy_energies(split, split_names, starts, slot, idle_window, term, vdd)
    span = idle_window[1] - idle_window[0]
    for name, start in starts.items():
        stop = start + slot
        for block in blocks:
            current = split[f"{BLOCK_PREFIX}{block})"]
            block_idle = supply.charge(time, current, *idle_window) / span
            waveform.emit(f"energy_{name}_{block}_pj", (supply.charge(time, current, start, stop) - block_idle * slot) * vdd * 1e12)
        waveform.emit(f"energy_{name}_ibias_pj", supply.charge(time, split["i(vsense_split_ibias)"], start, stop) * vdd * 1e12)
        waveform.emit(f"split_energy_{name}_pj", split_energies[name] * 1e12)
    waveform.emit("split_difference_pct", split_difference_pct(split_energies, energies))


if __name__ == "__main__":
    try:
        main()
    except (waveform.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"Error: energy measurement failed: {error}")
        sys.exit(1)
