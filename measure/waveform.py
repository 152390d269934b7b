"""Reading the tables that the benches write with ngspice's wrdata."""

import math
import pathlib

import numpy as np


class WaveformError(RuntimeError):
    """A waveform that is missing, truncated or garbled. It never yields a figure."""


def header(path):
    """Column names of a wrdata file, in lower case."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")
    with path.open(errors="replace") as stream:
        return [word.lower() for word in stream.readline().split()]


def read(path, names, min_rows=20):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name, time first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")
    header, rows = [word.lower() for word in lines[0]], lines[1:]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path}: a row has a different number of columns than the header")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    columns = {name: table[:, header.index(name.lower())] for name in names}
    columns["time"] = time
    return columns


def settings(path, names):
    """The name=value words that a deck echoes. The named ones must be there and be finite numbers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such settings file")
    found = {}
    for word in path.read_text(errors="replace").split():
        name, equals, value = word.partition("=")
        if not equals:
            raise WaveformError(f"{path}: '{word}' is not name=value")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)}")
    for name in names:
        try:
            found[name] = float(found[name])
        except ValueError:
            raise WaveformError(f"{path}: {name} is not a number ({found[name]})") from None
        if not math.isfinite(found[name]):
            raise WaveformError(f"{path}: {name} is not finite")
    return found


def covers(time, start, stop, path="waveform"):
    """Fail unless the record spans the window that a figure needs."""
    if time[0] > start or time[-1] < stop:
        raise WaveformError(f"{path}: runs {time[0]:.4g} to {time[-1]:.4g} s, the figure needs {start:.4g} to {stop:.4g} s")


def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3:
        raise WaveformError(f"fewer than 3 samples between {start:.4g} and {stop:.4g} s")
    return time[keep], values[keep]


def emit(name, value):
    """One figure, in the 'name = number' form that the sign-off tool reads."""
    if not math.isfinite(value):
        raise WaveformError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def out_start_ok(out_start, target, vdd, prefix=""):
    """Print how far OUT starts from where the bench meant it, as a share of VDD/2, and whether it is within 5%.

    A bench whose operating point failed starts with the coupling capacitor near 0 V, so it must
    measure nothing: its own figures are then left unprinted, and their rows fail."""
    error = 100.0 * abs(out_start - target) / (vdd / 2)
    emit(f"{prefix}out_start_v", out_start)
    emit(f"{prefix}out_start_error_pct", error)
    if error > 5.0:
        print(f"OUT starts at {out_start:.4g} V, not within 5% of VDD/2 from {target:.4g} V, so nothing is measured")
        return False
    return True
