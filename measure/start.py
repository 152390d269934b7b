"""Start time of OUT after the start path is switched on, and the largest excursion at the antenna."""

import os
import sys

import numpy as np

from . import waveform

BAND = 0.05


def start_time(time, vdd, out, start):
    """Time after start from which |out - vdd/2| stays within BAND of vdd/2 to the end of the record."""
    if time[0] > start or time[-1] <= start:
        raise waveform.WaveformError(f"record runs {time[0]:.4g} to {time[-1]:.4g} s, the start is at {start:.4g} s")
    excess = np.abs(out - vdd / 2) - BAND * vdd / 2
    if excess[-1] > 0:
        raise waveform.WaveformError(f"OUT ends {out[-1]:.4g} V, not within {100 * BAND:g}% of VDD/2 ({vdd[-1] / 2:.4g} V)")

    # last sample outside the band at or after the start, then the crossing into it
    outside = np.nonzero((excess > 0) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    settings = waveform.settings(os.path.join(folder, "start_times.txt"), ["start"])
    table = waveform.read(os.path.join(folder, "start.txt"), ["v(vdd)", "v(out)", "v(ant)"])
    prefix = settings.get("prefix", "")
    settled = start_time(table["time"], table["v(vdd)"], table["v(out)"], settings["start"])
    waveform.emit(f"{prefix}start_time_us", settled * 1e6)
    waveform.emit(f"{prefix}antenna_excursion_mv", float(np.max(np.abs(table["v(ant)"]))) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (waveform.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"Error: start measurement failed: {error}")
        sys.exit(1)
