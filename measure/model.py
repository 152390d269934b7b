"""Real-number model bench: fit of the single pulses, the model against an 8-symbol transistor run, and the spectrum."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy import signal

from . import pulse, supply, waveform

ROOT = pathlib.Path(__file__).resolve().parents[1]

# symbol timing of ustpulse_ctrl, as benches/pulse_symbols.inc and the model testbench time it
FIRST_SYMBOL = 20e-9
SYMBOL = 50e-9
FIRE_HIGH = 10e-9
BIAS_HIGH = 20e-9
EDGE = 0.1e-9
SPAN = 3e-9

# the single-pulse run: positive symbol at 20 ns, negative at 70 ns
SINGLE_STOP = 110e-9

# same-polarity neighbours of both signs
PATTERN = [1, 1, 0, 0, 0, 1, 1, 0]
TRAIN_STOP = FIRST_SYMBOL + len(PATTERN) * SYMBOL + 10e-9

LONG_SYMBOLS = 1000
LONG_SEED = 20
GRID = 10e-12
SEGMENT = 2 ** 14
SPECTRUM_TOP = 10e9
DROP_DB = 10.0

PRINT_STEP = "10p"
MAX_STEP = "20p"

POLARITIES = (("pos", 1), ("neg", -1))


@dataclasses.dataclass
class Fit:
    width_ps: float
    peak_mv: float
    delay_ps: float
    charge_pc: float


# single-pulse fit

def fire_fall(slot):
    """Start of FIRE's falling edge in a symbol slot counted from the first symbol."""
    return FIRST_SYMBOL + slot * SYMBOL + FIRE_HIGH


def fit_pulse(time, ant, fire_time, sign, span=SPAN):
    """Width, peak and delay from the falling FIRE of the pulse of one sign that follows fire_time."""
    found = pulse.measure(time, ant, fire_time + EDGE, fire_time + EDGE + span, sign)
    if found.peak < pulse.FLOOR or found.width <= 0:
        raise waveform.WaveformError(f"no {'positive' if sign > 0 else 'negative'} pulse after {fire_time:.4g} s")
    return found.width, found.peak, found.peak_time - fire_time


def fit_single(table, coupling, slot_ends):
    """The model's numbers for each polarity from the single-pulse run (positive in slot 0, negative in slot 1)."""
    time, ant = table["time"], table["v(ant)"]
    across = table["v(out)"] - ant
    fits = {}
    for slot, (name, sign) in enumerate(POLARITIES):
        width, peak, delay = fit_pulse(time, ant, fire_fall(slot), sign)
        charge = coupling * pulse.capacitor_step(time, across, fire_fall(slot) + EDGE, slot_ends[slot])
        fits[name] = Fit(width * 1e12, peak * 1e3, delay * 1e12, charge * 1e12)
    return fits


def plusargs(fits, vdd, thevenin):
    """The fit as the model's plusargs, name=value."""
    values = {}
    for name, fit in fits.items():
        values[f"width_{name}_ps"] = fit.width_ps
        values[f"peak_{name}_mv"] = fit.peak_mv
        values[f"delay_{name}_ps"] = fit.delay_ps
        values[f"charge_{name}_pc"] = fit.charge_pc
    values["vdd"] = vdd
    values["thevenin_mohm"] = thevenin * 1e-6
    values["sample_ps"] = GRID * 1e12
    for name, value in values.items():
        if not math.isfinite(value):
            raise waveform.WaveformError(f"fit {name} is not finite")
    return values


# model records

def read_record(path, stop, step=GRID):
    """ANT and OUT of a model testbench record (time in ns, written at every change), held onto a uniform grid."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise waveform.WaveformError(f"{path}: no such model record")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["time_ns", "ant", "out"]:
        raise waveform.WaveformError(f"{path}: not a model record")
    rows = lines[1:]
    if len(rows) < 2 or any(len(row) != 3 for row in rows):
        raise waveform.WaveformError(f"{path}: rows missing or of the wrong length")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise waveform.WaveformError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise waveform.WaveformError(f"{path}: a value is not finite")
    times = table[:, 0] * 1e-9
    if np.any(np.diff(times) < 0):
        raise waveform.WaveformError(f"{path}: time goes back")
    if times[0] > 0 or times[-1] < stop:
        raise waveform.WaveformError(f"{path}: runs {times[0]:.4g} to {times[-1]:.4g} s, {stop:.4g} s needed")
    grid = np.arange(0, round(stop / step) + 1) * step
    # the last value written at or before each grid point
    index = np.searchsorted(times, grid + step * 1e-3, side="right") - 1
    return {"time": grid, "ant": table[index, 1], "out": table[index, 2]}


# model against transistors

def slot_pulses(time, ant, bits):
    """Width and peak of the pulse in each symbol slot, of the sign its bit sets."""
    found = []
    for slot, bit in enumerate(bits):
        start = fire_fall(slot) + EDGE
        found.append(pulse.measure(time, ant, start, start + SPAN, 1 if bit else -1))
    return found


def worst_error_pct(model_values, transistor_values):
    """Largest |model - transistor| / transistor over the pulses, in percent, and the pulse it belongs to."""
    if len(model_values) != len(transistor_values) or not model_values:
        raise waveform.WaveformError(f"{len(model_values)} model pulses against {len(transistor_values)}")
    worst, where = -1.0, -1
    for index, (model, transistor) in enumerate(zip(model_values, transistor_values)):
        if transistor <= 0 or model <= 0:
            raise waveform.WaveformError(f"pulse {index} missing (model {model:.4g}, transistor {transistor:.4g})")
        error = 100.0 * abs(model - transistor) / transistor
        if error > worst:
            worst, where = error, index
    return worst, where


def compare(model_pulses, transistor_pulses):
    width = worst_error_pct([p.width for p in model_pulses], [p.width for p in transistor_pulses])
    peak = worst_error_pct([p.peak for p in model_pulses], [p.peak for p in transistor_pulses])
    return width, peak


# spectrum

def spectrum(values, step=GRID, segment=SEGMENT):
    """Power spectrum of a pulse train by Welch's method (Hann window, half overlap), in dB against its maximum.

    The mean is kept, because a Gaussian pulse has its most power at zero frequency."""
    if len(values) < segment:
        raise waveform.WaveformError(f"{len(values)} samples, fewer than one segment of {segment}")
    frequency, power = signal.welch(values, fs=1 / step, window="hann", nperseg=segment, detrend=False)

    # The one-sided density doubles every bin but the zero-frequency one. Doubling that too keeps a notch out of
    # the plot at zero, where a Gaussian has its maximum.
    power[0] *= 2
    if not np.any(power > 0):
        raise waveform.WaveformError("the pulse train has no power")
    with np.errstate(divide="ignore"):
        power_db = 10 * np.log10(power / power.max())
    return frequency, power_db


def bandwidth(frequency, power_db, drop=DROP_DB):
    """Width of the band around the spectrum's maximum within drop dB of it, between interpolated crossings.

    The lower edge is zero frequency when the power never falls that far below the maximum."""
    top = int(np.argmax(power_db))
    edges = []
    for step in (1, -1):
        index = top
        while 0 <= index + step < len(power_db) and power_db[index + step] >= -drop:
            index += step
        outer = index + step
        if not 0 <= outer < len(power_db):
            if step > 0:
                raise waveform.WaveformError(f"the spectrum stays within {drop} dB up to {frequency[-1]:.4g} Hz")
            edges.append(frequency[0])
            continue
        fraction = (power_db[index] + drop) / (power_db[index] - power_db[outer])
        edges.append(frequency[index] + fraction * (frequency[outer] - frequency[index]))
    return edges[0] - edges[1]


# simulations

class RunError(RuntimeError):
    """A simulation that failed or left no usable output."""


def transistor_deck(title, header, netlist, stimulus, stop, name, extra_parts=(), extra_saves="", extra_control=""):
    parts = [f".include {ROOT / 'benches' / part}" for part in ("bench_network.inc", "logic_buffers.inc", *extra_parts)]
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *parts,
        stimulus,
        "xdut vdd 0 ibias bias_en fire pol hold code0 code1 out start ustpulse_tx",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(ant) v(out) {extra_saves}",
        f"tran {PRINT_STEP} {stop * 1e9:.6g}n 0 {MAX_STEP}",
        f"wrdata {name}.txt v(ant) v(out)",
        extra_control,
        ".endc",
        ".end",
        "",
    ])


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.6g}n {value}" for time, value in points) + ")"


def symbol_sources(bits):
    """PWL sources for a run of symbols, timed as benches/pulse_symbols.inc times its two."""
    fire, bias, hold, pol = [(0, "0")], [(0, "0")], [(0, "{vdd}")], [(0, "0")]
    level = {0: "0", 1: "{vdd}"}
    last = 0
    for slot, bit in enumerate(bits):
        start = FIRST_SYMBOL + slot * SYMBOL
        fire += [(start, "0"), (start + EDGE, "{vdd}"), (start + FIRE_HIGH, "{vdd}"), (start + FIRE_HIGH + EDGE, "0")]
        bias += [(start, "0"), (start + EDGE, "{vdd}"), (start + BIAS_HIGH, "{vdd}"), (start + BIAS_HIGH + EDGE, "0")]
        hold += [(start, "{vdd}"), (start + EDGE, "0"), (start + BIAS_HIGH, "0"), (start + BIAS_HIGH + EDGE, "{vdd}")]
        if bit != last:
            pol += [(start, level[last]), (start + EDGE, level[bit])]
            last = bit
    return "\n".join([
        f"* {len(bits)} symbols from {FIRST_SYMBOL * 1e9:g} ns, bits {''.join(str(bit) for bit in bits)}",
        f"vfire fire_source 0 {pwl(fire)}",
        f"vbias bias_source 0 {pwl(bias)}",
        f"vhold hold_source 0 {pwl(hold)}",
        f"vpol pol_source 0 {pwl(pol)}",
    ])


def read_transistor(folder, name, vdd):
    """v(ant) and v(out) of a transistor run, after checking that OUT starts at mid-rail."""
    table = waveform.read(pathlib.Path(folder) / f"{name}.txt", ["v(ant)", "v(out)"])
    if not waveform.out_start_ok(float(table["v(out)"][0]), vdd / 2, vdd, prefix=f"{name}_"):
        raise waveform.WaveformError(f"OUT of the {name} run starts off mid-rail")
    return table


def run(command, folder, log_name):
    """Run one simulation in the run folder, its output in log_name. Fails on a non-zero exit or an error line."""
    log = folder / log_name
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise RunError(f"{command[0]} {' '.join(command[1:2])} failed (exit {result.returncode}): "
                       f"{errors[0] if errors else 'see ' + str(log)}")


def run_ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")


def write_bits(path, bits):
    path.write_text("".join(f"{bit}\n" for bit in bits))


def run_model(folder, image, name, bits, arguments):
    write_bits(folder / f"{name}_bits.txt", bits)
    run(["vvp", "-n", str(image), f"+bits={name}_bits.txt", f"+symbols={len(bits)}", f"+record={name}.txt",
         *[f"+{key}={value:.9g}" for key, value in arguments.items()]], folder, f"{name}.log")
    return read_record(folder / f"{name}.txt", FIRST_SYMBOL + len(bits) * SYMBOL)


def long_bits(count=LONG_SYMBOLS, seed=LONG_SEED):
    return [int(bit) for bit in np.random.default_rng(seed).integers(0, 2, count)]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # single pulses and the replica divider
    run_ngspice(folder, "single", transistor_deck(
        "ustpulse model bench: one positive and one negative symbol for the fit", header, netlist,
        f".include {ROOT / 'benches' / 'pulse_symbols.inc'}", SINGLE_STOP, "single",
        extra_parts=("divider_replica.inc",),
        extra_saves="i(vsense_replica) v(replica_vdd) v(replica_out) v(sheet)",
        extra_control=f".include {ROOT / 'benches' / 'settled_offset.inc'}\necho \"coupling=$&coupling\" > coupling.txt"))
    single = read_transistor(folder, "single", vdd)
    coupling = waveform.settings(folder / "coupling.txt", ["coupling"])["coupling"]
    if coupling <= 0:
        raise waveform.WaveformError(f"coupling capacitance {coupling:.4g} F")
    thevenin = supply.divider_thevenin(*(pulse.read_replica(folder, vdd)[name] for name in ("v(replica_vdd)", "i(vsense_replica)")),
                                       temp, supply.read_tc1(folder))
    fits = fit_single(single, coupling, [FIRST_SYMBOL + SYMBOL, SINGLE_STOP])
    arguments = plusargs(fits, vdd, thevenin)
    (folder / "fit.txt").write_text("".join(f"{key}={value:.9g}\n" for key, value in arguments.items()))

    # eight symbols on the transistors
    run_ngspice(folder, "train", transistor_deck(
        "ustpulse model bench: eight symbols of the whole chain", header, netlist,
        symbol_sources(PATTERN), TRAIN_STOP, "train"))
    train = read_transistor(folder, "train", vdd)

    # the model on the same bits, and on a long random train
    image = folder / "model.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "ustpulse_model.sv"),
         str(ROOT / "benches" / "model_tb.sv")], folder, "iverilog.log")
    model = run_model(folder, image, "model_train", PATTERN, arguments)
    long = run_model(folder, image, "model_long", long_bits(), arguments)

    transistor_pulses = slot_pulses(train["time"], train["v(ant)"], PATTERN)
    model_pulses = slot_pulses(model["time"], model["ant"], PATTERN)
    (width_error, width_slot), (peak_error, peak_slot) = compare(model_pulses, transistor_pulses)

    frequency, power_db = spectrum(long["ant"])
    keep = frequency <= SPECTRUM_TOP
    with (folder / "spectrum.csv").open("w") as stream:
        stream.write("frequency_ghz,power_db\n")
        for value, level in zip(frequency[keep], power_db[keep]):
            stream.write(f"{value * 1e-9:.6g},{max(level, -200.0):.4f}\n")

    for name, fit in fits.items():
        for field in ("width_ps", "peak_mv", "delay_ps", "charge_pc"):
            waveform.emit(f"fit_{field.replace('_', f'_{name}_', 1)}", getattr(fit, field))
    waveform.emit("thevenin_mohm", thevenin * 1e-6)
    for slot, (found_model, found_transistor) in enumerate(zip(model_pulses, transistor_pulses)):
        waveform.emit(f"train_width_{slot}_ps", found_transistor.width * 1e12)
        waveform.emit(f"train_peak_{slot}_mv", found_transistor.peak * 1e3)
    waveform.emit("width_error_pct", width_error)
    waveform.emit("width_error_symbol", width_slot)
    waveform.emit("peak_error_pct", peak_error)
    waveform.emit("peak_error_symbol", peak_slot)
    waveform.emit("bandwidth_10db_ghz", bandwidth(frequency, power_db) * 1e-9)


if __name__ == "__main__":
    try:
        main()
    except (waveform.WaveformError, RunError, OSError, KeyError, ValueError) as error:
        print(f"Error: model bench failed: {error}")
        sys.exit(1)
