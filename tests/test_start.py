import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, run_measurement
from measure import start, waveform

ROOT = CASES.parents[1]
TAU = 5e-6


def charge(time, begin=1e-6, vdd=1.8, final=0.9, initial=0.0):
    """OUT charged from initial towards final with the plan's 5 us time constant from begin."""
    elapsed = np.clip(time - begin, 0.0, None)
    return final + (initial - final) * np.exp(-elapsed / TAU)


def write_run(folder, out, ant=None, vdd=1.8, times="start=1e-6", stop=60e-6):
    time = np.linspace(0, stop, 6001)
    supply = np.full(len(time), vdd) if np.isscalar(vdd) else vdd(time)
    values = out(time)
    antenna = np.zeros(len(time)) if ant is None else ant(time)
    rows = "\n".join(f"{t:.9e} {s:.9e} {o:.9e} {a:.9e}" for t, s, o, a in zip(time, supply, values, antenna))
    (folder / "start.txt").write_text("time v(vdd) v(out) v(ant)\n" + rows + "\n")
    if times is not None:
        (folder / "start_times.txt").write_text(times + "\n")


def run_start(folder, monkeypatch, capsys):
    return run_measurement(start.main, folder, monkeypatch, capsys)


def test_exponential_known_answer(tmp_path, monkeypatch, capsys):
    # within 5% after ln(20) time constants
    write_run(tmp_path, charge)
    printed = run_start(tmp_path, monkeypatch, capsys)
    assert printed["start_time_us"] == pytest.approx(TAU * math.log(20) * 1e6, rel=0.005)
    assert printed["antenna_excursion_mv"] == 0


def test_charge_from_above_takes_as_long(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, lambda time: charge(time, initial=1.8))
    printed = run_start(tmp_path, monkeypatch, capsys)
    assert printed["start_time_us"] == pytest.approx(TAU * math.log(20) * 1e6, rel=0.005)


def test_band_follows_supply(tmp_path, monkeypatch, capsys):
    # OUT parked at 0.9 V while VDD is 1.62 V is 11% off, so it settles only when VDD steps to 1.8 V at 30 us
    write_run(tmp_path, lambda time: np.full(len(time), 0.9), vdd=lambda time: np.where(time < 30e-6, 1.62, 1.8))
    printed = run_start(tmp_path, monkeypatch, capsys)
    assert printed["start_time_us"] == pytest.approx(29, abs=0.02)


def test_last_entry_counts(tmp_path, monkeypatch, capsys):
    # a kick out of the band at 40 us restarts the count
    def out(time):
        return charge(time) - 0.2 * ((time > 40e-6) & (time < 41e-6))
    write_run(tmp_path, out)
    printed = run_start(tmp_path, monkeypatch, capsys)
    assert printed["start_time_us"] == pytest.approx(40, abs=0.02)


def test_already_settled_is_zero(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, lambda time: np.full(len(time), 0.91))
    assert run_start(tmp_path, monkeypatch, capsys)["start_time_us"] == 0


def test_antenna_excursion_takes_either_sign(tmp_path, monkeypatch, capsys):
    def ant(time):
        return 0.005 * (time > 4e-6) - 0.02 * np.exp(-((time - 2e-6) / 0.2e-6) ** 2)
    write_run(tmp_path, charge, ant=ant, times="start=1e-6 prefix=up_")
    printed = run_start(tmp_path, monkeypatch, capsys)
    assert printed["up_antenna_excursion_mv"] == pytest.approx(20, rel=0.01)
    assert "up_start_time_us" in printed


def test_never_settling_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, lambda time: charge(time, final=0.8))
    with pytest.raises(waveform.WaveformError):
        run_start(tmp_path, monkeypatch, capsys)


def test_start_outside_record_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, charge, times="start=80e-6")
    with pytest.raises(waveform.WaveformError):
        run_start(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("times", [None, "begin=1e-6", "start=soon"])
def test_missing_or_bad_times_fail(tmp_path, monkeypatch, capsys, times):
    write_run(tmp_path, charge, times=times)
    with pytest.raises(waveform.WaveformError):
        run_start(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("case", ["garbled.txt", "truncated.txt", "absent.txt"])
def test_bad_waveform_fails(tmp_path, monkeypatch, capsys, case):
    write_run(tmp_path, charge)
    (tmp_path / "start.txt").unlink()
    if (CASES / case).is_file():
        (tmp_path / "start.txt").write_text((CASES / case).read_text())
    with pytest.raises(waveform.WaveformError):
        run_start(tmp_path, monkeypatch, capsys)


def test_garbled_number_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, charge)
    lines = (tmp_path / "start.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / "start.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError):
        run_start(tmp_path, monkeypatch, capsys)


def test_command_reports_error(tmp_path):
    write_run(tmp_path, lambda time: charge(time, final=0.8))
    result = subprocess.run([sys.executable, "-m", "measure.start"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode == 1
    assert result.stdout.startswith("Error:")
    assert "start_time_us" not in result.stdout
