"""Width, peak, Gaussian fit and balance of the single pulses at the antenna."""

import dataclasses
import math
import os
import sys

import numpy as np
from scipy import optimize

from . import supply, waveform

FIT_SPAN = 1e-9
TAIL_DELAY = 2e-9
FLOOR = 1e-3
PAIR_RATE = 0.5e6
LEVEL_SPAN = 1e-9
OFFSET_BOUND = 0.075

# one symbol every 50 ns
RATE_CEILING = 20e6


@dataclasses.dataclass
class Pulse:
    peak: float
    peak_time: float
    width: float
    fit: float


def _half_crossing(time, excursion, index, step, half):
    """Walk from the peak to the first sample at or below half amplitude, and interpolate."""
    other = index
    while 0 <= other + step < len(excursion) and excursion[other] > half:
        other += step
    if excursion[other] > half:
        raise waveform.WaveformError("the pulse does not fall to half amplitude inside the window")
    inner = other - step
    fraction = (excursion[inner] - half) / (excursion[inner] - excursion[other])
    return time[inner] + fraction * (time[other] - time[inner])


def gaussian(time, amplitude, centre, sigma):
    return amplitude * np.exp(-0.5 * ((time - centre) / sigma) ** 2)


def fit_correlation(time, excursion, centre, width):
    """Normalised correlation between the waveform and its least-squares Gaussian."""
    sigma = max(width, 1e-12) / 2.3548
    try:
        found, _ = optimize.curve_fit(gaussian, time, excursion, p0=[excursion.max(), centre, sigma], maxfev=5000)
    except RuntimeError as error:
        raise waveform.WaveformError(f"Gaussian fit failed: {error}") from None
    model = gaussian(time, *found)
    norm = np.sqrt(np.sum(excursion ** 2) * np.sum(model ** 2))
    if norm == 0:
        raise waveform.WaveformError("flat waveform, no correlation")
    return float(np.sum(excursion * model) / norm)


def measure(time, values, start, stop, sign, baseline_span=1e-9):
    """The pulse of the given sign (+1 or -1) between start and stop, against the mean level just before start."""
    if sign not in (1, -1):
        raise ValueError("sign is +1 or -1")
    waveform.covers(time, start - baseline_span, stop)
    _, before = waveform.window(time, values, start - baseline_span, start)
    baseline = float(np.mean(before))
    inside_time, inside = waveform.window(time, values, start, stop)
    excursion = sign * (inside - baseline)
    index = int(np.argmax(excursion))
    peak = float(excursion[index])
    if peak < FLOOR:
        # no pulse of this sign: report it so that every row of the pulse fails, not the measurement
        return Pulse(max(peak, 0.0), float(inside_time[index]), 0.0, 0.0)
    half = peak / 2
    width = _half_crossing(inside_time, excursion, index, 1, half) - _half_crossing(inside_time, excursion, index, -1, half)
    peak_time = float(inside_time[index])
    fit_time, fit_values = waveform.window(time, sign * (values - baseline), peak_time - FIT_SPAN, peak_time + FIT_SPAN)
    return Pulse(peak, peak_time, float(width), fit_correlation(fit_time, fit_values, peak_time, width))


def balance_pct(positive, negative):
    """Difference of the two peak magnitudes over the smaller one."""
    smaller = min(positive, negative)
    if smaller <= 0:
        raise waveform.WaveformError("a pulse has no peak, so balance is undefined")
    return 100.0 * abs(positive - negative) / smaller


def capacitor_step(time, voltage, start, stop, span=LEVEL_SPAN):
    """Change of a capacitor voltage from the mean over span before start to the mean over span before stop."""
    waveform.covers(time, start - span, stop)
    _, before = waveform.window(time, voltage, start - span, start)
    _, after = waveform.window(time, voltage, stop - span, stop)
    return float(np.mean(after) - np.mean(before))


def level_at(time, values, moment):
    """The waveform interpolated at one moment inside the record."""
    waveform.covers(time, moment, moment)
    return float(np.interp(moment, time, values))


def tail_charge(time, across, capacitance, peak_time, hold_edge, delay=TAIL_DELAY):
    """Charge through the coupling capacitor from delay after the pulse's peak to the HOLD edge."""
    if peak_time + delay >= hold_edge:
        raise waveform.WaveformError(f"peak at {peak_time:.4g} s leaves no tail before HOLD at {hold_edge:.4g} s")
    return capacitance * (level_at(time, across, hold_edge) - level_at(time, across, peak_time + delay))


def settled_offset_signed(pair_charge, thevenin, rate=PAIR_RATE):
    """Level, above mid-rail when positive, at which the divider returns the net charge of one pulse pair per period."""
    return pair_charge * rate * thevenin


def settled_offset(pair_charge, thevenin, rate=PAIR_RATE):
    """Distance from mid-rail at which the divider returns the net charge of one pulse pair per period."""
    return abs(settled_offset_signed(pair_charge, thevenin, rate))


def highest_rate(pair_charge, thevenin, bound=OFFSET_BOUND):
    """Sustained pulse rate of balanced data at which the settled offset reaches the bound."""
    if pair_charge == 0:
        return math.inf
    return 2 * bound / (abs(pair_charge) * thevenin)


def report(path, positive_start, negative_start, span, out_target, vdd):
    """Print the figures of a bench that ran one positive and one negative symbol, and return its table and the two
    pulses, or None when OUT did not start where the bench meant it."""
    table = waveform.read(path, ["v(ant)", "v(out)"])
    time = table["time"]
    if not waveform.out_start_ok(float(table["v(out)"][0]), out_target, vdd):
        return None
    positive = measure(time, table["v(ant)"], positive_start, positive_start + span, 1)
    negative = measure(time, table["v(ant)"], negative_start, negative_start + span, -1)
    for name, pulse in (("pos", positive), ("neg", negative)):
        waveform.emit(f"width_{name}_ps", pulse.width * 1e12)
        waveform.emit(f"peak_{name}_mv", pulse.peak * 1e3)
        waveform.emit(f"fit_{name}", pulse.fit)
    waveform.emit("peak_balance_pct", balance_pct(positive.peak, negative.peak))
    return table, positive, negative


def report_offset(table, settings, divider, temp, first_order, pulses):
    """Print the charge that each pulse leaves on the coupling capacitor, its tail after the main lobe, and the
    offset that the pair settles to."""
    time = table["time"]
    across = table["v(out)"] - table["v(ant)"]
    capacitance = settings["coupling"]
    if capacitance <= 0:
        raise waveform.WaveformError(f"coupling capacitance {capacitance:.4g} F")
    charges = {}
    for name, start, stop in (("pos", settings["positive"], settings["positive_end"]),
                              ("neg", settings["negative"], settings["negative_end"])):
        charges[name] = capacitance * capacitor_step(time, across, start, stop)
        waveform.emit(f"charge_{name}_pc", charges[name] * 1e12)
    for name, found in zip(("pos", "neg"), pulses):
        if found.width == 0.0:
            raise waveform.WaveformError(f"no {name} pulse, so its tail has no start")
        tail = tail_charge(time, across, capacitance, found.peak_time, settings[f"{name}_hold"])
        waveform.emit(f"tail_charge_{name}_pc", abs(tail) * 1e12)
    pair = charges["pos"] + charges["neg"]
    thevenin = supply.divider_thevenin(divider["v(replica_vdd)"], divider["i(vsense_replica)"], temp, first_order)
    waveform.emit("pair_charge_pc", pair * 1e12)
    waveform.emit("divider_thevenin_mohm", thevenin * 1e-6)
    waveform.emit("settled_offset_mv", settled_offset(pair, thevenin) * 1e3)
    waveform.emit("settled_offset_signed_mv", settled_offset_signed(pair, thevenin) * 1e3)
    waveform.emit("highest_rate_mpps", min(highest_rate(pair, thevenin), RATE_CEILING) * 1e-6)


def read_replica(folder, vdd):
    """Current and supply of the replica divider, after checking that its midpoint sits at half its supply."""
    table = waveform.read(os.path.join(folder, "divider.txt"), ["i(vsense_replica)", "v(replica_vdd)", "v(replica_out)"], min_rows=1)
    values = {name: float(column[-1]) for name, column in table.items()}
    if abs(values["v(replica_out)"] - values["v(replica_vdd)"] / 2) > 0.05 * vdd / 2:
        raise waveform.WaveformError(f"replica divider midpoint at {values['v(replica_out)']:.4g} V from {values['v(replica_vdd)']:.4g} V")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    settings = waveform.settings(os.path.join(folder, "pulse_times.txt"),
                                 ["positive", "negative", "span", "offset", "positive_end", "negative_end", "coupling",
                                  "pos_hold", "neg_hold"])
    found = report(os.path.join(folder, "pulse.txt"), settings["positive"], settings["negative"], settings["span"],
                   vdd / 2 + settings["offset"], vdd)
    if found is not None:
        table, *pulses = found
        report_offset(table, settings, read_replica(folder, vdd), temp, supply.read_tc1(folder), pulses)


if __name__ == "__main__":
    try:
        main()
    except (waveform.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"Error: pulse measurement failed: {error}")
        sys.exit(1)
