"""Recovers the polarity of every symbol of the link bench from the antenna voltage."""

import os
import sys

import numpy as np
from scipy import signal

from . import waveform

PATTERN = 0xB5C31E6A
BITS = 32
SYMBOL = 50e-9
MIN_PEAK = 0.0375


def pattern_bits(pattern=PATTERN, count=BITS):
    """The pattern as sent, most significant bit first."""
    return [(pattern >> (count - 1 - index)) & 1 for index in range(count)]


def slot_bit(values, min_peak=MIN_PEAK):
    """1, 0 or None for one slot of excursions from its own starting level.

    The largest excursion sets the sign. It must reach min_peak, and no other excursion
    in the slot (a peak of either sign, by its prominence) may exceed a third of it."""
    excursion = values - values[0]
    largest = int(np.argmax(np.abs(excursion)))
    size = abs(float(excursion[largest]))
    if size < min_peak:
        return None
    main_sign = 1 if excursion[largest] > 0 else -1
    others = []
    for sign in (1, -1):
        peaks, found = signal.find_peaks(sign * excursion, prominence=size / 3)
        prominences = list(found["prominences"])
        if sign == main_sign and len(peaks):
            prominences.pop(int(np.argmax(sign * excursion[peaks])))
        others += prominences
    if any(prominence > size / 3 for prominence in others):
        return None
    return 1 if excursion[largest] > 0 else 0


def recover(time, values, first_start, count=BITS, symbol=SYMBOL):
    """The bit of each slot, None where the rule rejects it."""
    waveform.covers(time, first_start, first_start + count * symbol)
    bits = []
    for slot in range(count):
        start = first_start + slot * symbol
        _, inside = waveform.window(time, values, start, start + symbol)
        bits.append(slot_bit(inside))
    return bits


def bits_correct(recovered, expected):
    if len(recovered) != len(expected):
        raise waveform.WaveformError(f"{len(recovered)} slots recovered for {len(expected)} bits")
    return sum(got == want for got, want in zip(recovered, expected))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    settings = dict(line.split("=", 1) for line in open(os.path.join(folder, "link_times.txt")).read().split())
    table = waveform.read(os.path.join(folder, "link.txt"), ["v(ant)", "v(out)"])
    if not waveform.out_start_ok(float(table["v(out)"][0]), vdd / 2, vdd):
        return
    recovered = recover(table["time"], table["v(ant)"], float(settings["first"]))
    expected = pattern_bits()
    print("link bits sent      " + "".join(map(str, expected)))
    print("link bits recovered " + "".join("x" if bit is None else str(bit) for bit in recovered))
    waveform.emit("bits_correct", bits_correct(recovered, expected))


if __name__ == "__main__":
    try:
        main()
    except (waveform.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"Error: link measurement failed: {error}")
        sys.exit(1)
