"""Idle supply current with the clock stopped, with the divider's temperature term added."""

import os
import sys

from . import supply, waveform


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    settings = waveform.settings(os.path.join(folder, "idle_times.txt"), ["idle_from", "idle_to"])
    start, stop = settings["idle_from"], settings["idle_to"]
    table = waveform.read(os.path.join(folder, "idle.txt"), ["i(vsense_vdd)", "i(vsense_ibias)", "v(out)"])
    if not waveform.out_start_ok(float(table["v(out)"][0]), vdd / 2, vdd):
        return
    time = table["time"]
    macro = supply.mean_current(time, table["i(vsense_vdd)"], start, stop)
    bias = supply.mean_current(time, table["i(vsense_ibias)"], start, stop)
    term = supply.divider_temperature_term(supply.read_divider(folder), temp, supply.read_tc1(folder))
    prefix = settings.get("prefix", "")
    waveform.emit(f"{prefix}supply_na", macro * 1e9)
    waveform.emit(f"{prefix}ibias_na", bias * 1e9)
    waveform.emit(f"{prefix}divider_term_na", term * 1e9)
    waveform.emit(f"{prefix}idle_na", (macro + bias + term) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (waveform.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"Error: idle measurement failed: {error}")
        sys.exit(1)
