import numpy as np
import pytest

from conftest import run_measurement
from measure import pulse, waveform

STEP = 10e-12


def gaussian_record(peak, fwhm, centre, baseline=0.0, stop=20e-9):
    time = np.arange(0, stop, STEP)
    sigma = fwhm / 2.3548
    return time, baseline + peak * np.exp(-0.5 * ((time - centre) / sigma) ** 2)


def test_gaussian_width_and_peak():
    time, values = gaussian_record(0.090, 300e-12, 10.5e-9, baseline=0.01)
    found = pulse.measure(time, values, 10e-9, 13e-9, 1)
    assert found.peak == pytest.approx(0.090, rel=0.01)
    assert found.width == pytest.approx(300e-12, rel=0.03)
    assert found.fit > 0.99


def test_negative_gaussian():
    time, values = gaussian_record(-0.080, 450e-12, 10.7e-9)
    found = pulse.measure(time, values, 10e-9, 13e-9, -1)
    assert found.peak == pytest.approx(0.080, rel=0.01)
    assert found.width == pytest.approx(450e-12, rel=0.03)


def test_wrong_sign_has_no_peak():
    time, values = gaussian_record(-0.080, 300e-12, 10.5e-9)
    found = pulse.measure(time, values, 10e-9, 13e-9, 1)
    assert found.peak < 0.001


def test_width_walks_main_lobe_only():
    time, values = gaussian_record(0.1, 300e-12, 10.5e-9)
    _, second = gaussian_record(0.06, 300e-12, 11.5e-9)
    found = pulse.measure(time, values + second, 10e-9, 13e-9, 1)
    assert found.width == pytest.approx(300e-12, rel=0.05)


def test_rectangle_fits_worse_than_gaussian():
    time = np.arange(0, 20e-9, STEP)
    values = np.where((time > 10.3e-9) & (time < 10.7e-9), 0.09, 0.0)
    found = pulse.measure(time, values, 10e-9, 13e-9, 1)
    assert 0.7 < found.fit < 0.97
    assert found.width == pytest.approx(400e-12, rel=0.05)


def test_baseline_is_level_before_pulse():
    time, values = gaussian_record(0.09, 300e-12, 10.5e-9, baseline=-0.2)
    found = pulse.measure(time, values, 10e-9, 13e-9, 1)
    assert found.peak == pytest.approx(0.09, rel=0.01)


def test_balance_in_both_orders():
    assert pulse.balance_pct(90.0, 75.0) == pytest.approx(20.0)
    assert pulse.balance_pct(75.0, 90.0) == pytest.approx(20.0)
    assert pulse.balance_pct(80.0, 80.0) == 0.0


def test_balance_without_pulse_fails():
    with pytest.raises(waveform.WaveformError):
        pulse.balance_pct(80.0, 0.0)


def test_report_checks_out_start(tmp_path, capsys):
    time, positive = gaussian_record(0.09, 300e-12, 10.5e-9, stop=80e-9)
    _, negative = gaussian_record(-0.08, 300e-12, 60.5e-9, stop=80e-9)
    path = tmp_path / "pulse.txt"
    lines = [f"{t:.6e} {a:.6e} {out:.6e}" for t, a, out in zip(time, positive + negative, np.full(len(time), 0.9))]
    path.write_text("time v(ant) v(out)\n" + "\n".join(lines) + "\n")
    pulse.report(path, 10e-9, 60e-9, 3e-9, 0.9, 1.8)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["peak_pos_mv"]) == pytest.approx(90, rel=0.01)
    assert float(printed["peak_neg_mv"]) == pytest.approx(80, rel=0.01)
    assert float(printed["peak_balance_pct"]) == pytest.approx(12.5, rel=0.01)
    pulse.report(path, 10e-9, 60e-9, 3e-9, 0.0, 1.8)
    printed = capsys.readouterr().out
    assert "out_start_error_pct = 100" in printed
    assert "peak_pos_mv" not in printed


def test_out_start_limit(capsys):
    assert waveform.out_start_ok(0.92, 0.9, 1.8)
    assert not waveform.out_start_ok(0.96, 0.9, 1.8)
    assert not waveform.out_start_ok(0.84, 0.9, 1.8)
    assert not waveform.out_start_ok(0.0, 0.9, 1.8)


def test_capacitor_step():
    time = np.linspace(0, 100e-9, 10001)
    voltage = 0.9 + 1e-3 * (time > 31e-9) - 0.5e-3 * (time > 81e-9)
    assert pulse.capacitor_step(time, voltage, 30e-9, 70e-9) == pytest.approx(1e-3)
    assert pulse.capacitor_step(time, voltage, 80e-9, 100e-9) == pytest.approx(-0.5e-3)
    assert pulse.capacitor_step(time, voltage, 30e-9, 100e-9) == pytest.approx(0.5e-3)
    with pytest.raises(waveform.WaveformError):
        pulse.capacitor_step(time, voltage, 80e-9, 110e-9)


def test_settled_offset_known_answer():
    # 0.2 pC a pair, 0.5 M pairs a second, 2 Mohm
    assert pulse.settled_offset(0.2e-12, 2e6) == pytest.approx(0.2)
    assert pulse.settled_offset(-0.2e-12, 2e6) == pytest.approx(0.2)


def ramp(time, start, stop):
    return np.clip((time - start) / (stop - start), 0.0, 1.0)


def offset_folder(folder, charge_pos=1.0e-12, charge_neg=-0.8e-12, coupling=1e-9, divider="2.25e-7 1.8 0.9", times=None,
                  tails=None):
    """A pulse bench at 25 C: two Gaussians at the antenna, each leaving its charge on the coupling capacitor.

    tails adds (charge, start, stop) ramps to the capacitor voltage after the pulses."""
    time = np.linspace(0, 110e-9, 11001)
    sigma = 300e-12 / 2.3548
    ant = 0.09 * np.exp(-0.5 * ((time - 31e-9) / sigma) ** 2) - 0.08 * np.exp(-0.5 * ((time - 81e-9) / sigma) ** 2)
    def step(centre):
        return 0.5 * (1 + np.tanh((time - centre) / 0.2e-9))

    across = 0.9 + charge_pos / coupling * step(31.5e-9) + charge_neg / coupling * step(81.5e-9)
    for charge, start, stop in tails or []:
        across = across + charge / coupling * ramp(time, start, stop)
    rows = "\n".join(f"{t:.9e} {a:.9e} {a + c:.9e}" for t, a, c in zip(time, ant, across))
    (folder / "pulse.txt").write_text("time v(ant) v(out)\n" + rows + "\n")
    (folder / "divider.txt").write_text(f"time i(vsense_replica) v(replica_vdd) v(replica_out)\n0 {divider}\n")
    (folder / "divider_sheet.txt").write_text("sheet=2000\n")
    if times is None:
        times = (f"positive=30.1e-9 negative=80.1e-9 span=3e-9 positive_end=70e-9 negative_end=110e-9 pos_hold=40.1e-9 "
                 f"neg_hold=90.1e-9 offset=0 coupling={coupling}")
    (folder / "pulse_times.txt").write_text(times + "\n")


def run_pulse(folder, monkeypatch, capsys):
    return run_measurement(pulse.main, folder, monkeypatch, capsys)


def test_pulse_bench_offset_known_answer(tmp_path, monkeypatch, capsys):
    offset_folder(tmp_path)
    printed = run_pulse(tmp_path, monkeypatch, capsys)
    assert printed["charge_pos_pc"] == pytest.approx(1.0, rel=1e-3)
    assert printed["charge_neg_pc"] == pytest.approx(-0.8, rel=1e-3)
    assert printed["pair_charge_pc"] == pytest.approx(0.2, rel=1e-2)
    assert printed["divider_thevenin_mohm"] == pytest.approx(2.0, rel=1e-6)
    assert printed["settled_offset_mv"] == pytest.approx(200, rel=1e-2)
    assert printed["highest_rate_mpps"] == pytest.approx(0.375, rel=1e-2)
    assert printed["peak_pos_mv"] == pytest.approx(90, rel=0.01)


@pytest.mark.parametrize("charge_pos, charge_neg, sign", [(1.0e-12, -0.8e-12, 1), (0.8e-12, -1.0e-12, -1)])
def test_pulse_bench_offset_both_signs(tmp_path, monkeypatch, capsys, charge_pos, charge_neg, sign):
    offset_folder(tmp_path, charge_pos, charge_neg)
    printed = run_pulse(tmp_path, monkeypatch, capsys)
    assert printed["pair_charge_pc"] == pytest.approx(sign * 0.2, rel=1e-2)
    assert printed["settled_offset_mv"] == pytest.approx(200, rel=1e-2)
    assert printed["settled_offset_signed_mv"] == pytest.approx(sign * 200, rel=1e-2)


def test_pulse_bench_without_tails(tmp_path, monkeypatch, capsys):
    offset_folder(tmp_path)
    printed = run_pulse(tmp_path, monkeypatch, capsys)
    assert printed["tail_charge_pos_pc"] == pytest.approx(0.0, abs=1e-4)
    assert printed["tail_charge_neg_pc"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("tail_pos, tail_neg", [(0.1e-12, -0.04e-12), (0.04e-12, -0.1e-12)])
def test_pulse_bench_tail_known_answer(tmp_path, monkeypatch, capsys, tail_pos, tail_neg):
    # each tail runs from 1 ns after its peak to 1 ns before HOLD, so only 2 ns of it are left out
    offset_folder(tmp_path, tails=[(tail_pos, 32e-9, 39e-9), (tail_neg, 82e-9, 89e-9)])
    printed = run_pulse(tmp_path, monkeypatch, capsys)
    assert printed["tail_charge_pos_pc"] == pytest.approx(abs(tail_pos) * 1e12 * 6 / 7, rel=1e-2)
    assert printed["tail_charge_neg_pc"] == pytest.approx(abs(tail_neg) * 1e12 * 6 / 7, rel=1e-2)
    assert printed["charge_pos_pc"] == pytest.approx(1.0 + tail_pos * 1e12, rel=1e-3)


def test_pulse_bench_tail_stops_at_hold(tmp_path, monkeypatch, capsys):
    offset_folder(tmp_path, tails=[(0.1e-12, 41e-9, 45e-9), (-0.1e-12, 91e-9, 95e-9)])
    printed = run_pulse(tmp_path, monkeypatch, capsys)
    assert printed["tail_charge_pos_pc"] == pytest.approx(0.0, abs=1e-4)
    assert printed["tail_charge_neg_pc"] == pytest.approx(0.0, abs=1e-4)


def test_tail_needs_room_before_hold():
    time = np.linspace(0, 50e-9, 5001)
    across = np.full(len(time), 0.9)
    assert pulse.tail_charge(time, across, 1e-9, 31e-9, 40e-9) == pytest.approx(0.0)
    with pytest.raises(waveform.WaveformError):
        pulse.tail_charge(time, across, 1e-9, 39e-9, 40e-9)
    with pytest.raises(waveform.WaveformError):
        pulse.tail_charge(time, across, 1e-9, 31e-9, 60e-9)


def test_pulse_bench_offset_scales_with_capacitor_and_divider(tmp_path, monkeypatch, capsys):
    offset_folder(tmp_path, 2e-12, -1.6e-12, coupling=2e-9, divider="1.125e-7 1.8 0.9")
    printed = run_pulse(tmp_path, monkeypatch, capsys)
    assert printed["charge_pos_pc"] == pytest.approx(2.0, rel=1e-3)
    assert printed["divider_thevenin_mohm"] == pytest.approx(4.0, rel=1e-6)
    assert printed["settled_offset_mv"] == pytest.approx(800, rel=1e-2)


@pytest.mark.parametrize("times", [
    "positive=30.1e-9 negative=80.1e-9 span=3e-9 positive_end=70e-9 negative_end=110e-9 offset=0 coupling=1e-9",
    "positive=30.1e-9 negative=80.1e-9 span=3e-9 positive_end=70e-9 negative_end=110e-9 pos_hold=40.1e-9 neg_hold=90.1e-9 offset=0",
    "positive=30.1e-9 negative=80.1e-9 span=3e-9 positive_end=70e-9 negative_end=120e-9 pos_hold=40.1e-9 neg_hold=90.1e-9 offset=0 coupling=1e-9",
    "positive=30.1e-9 negative=80.1e-9 span=3e-9 positive_end=70e-9 negative_end=110e-9 pos_hold=40.1e-9 neg_hold=x offset=0 coupling=1e-9",
    "positive=30.1e-9 negative=80.1e-9 span=3e-9 positive_end=70e-9 negative_end=110e-9 pos_hold=40.1e-9 neg_hold=90.1e-9 offset=0 coupling=1n",
    "positive=30.1e-9 negative=80.1e-9 span=3e-9 positive_end=70e-9 negative_end=110e-9 pos_hold=40.1e-9 neg_hold=90.1e-9 offset=0 coupling=0",
])
def test_pulse_bench_bad_settings_fail(tmp_path, monkeypatch, capsys, times):
    offset_folder(tmp_path, times=times)
    with pytest.raises(waveform.WaveformError):
        run_pulse(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("divider", ["2.25e-7 1.8 150", "0 1.8 0.9", "2.25e-7 1.8", "2.25e-7 1.8 x"])
def test_pulse_bench_bad_divider_fails(tmp_path, monkeypatch, capsys, divider):
    offset_folder(tmp_path, divider=divider)
    with pytest.raises(waveform.WaveformError):
        run_pulse(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["pulse.txt", "divider.txt", "divider_sheet.txt", "pulse_times.txt"])
def test_pulse_bench_missing_input_fails(tmp_path, monkeypatch, capsys, name):
    offset_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(waveform.WaveformError):
        run_pulse(tmp_path, monkeypatch, capsys)


def test_highest_rate_known_answer():
    # 0.05 pC a pair through 2 Mohm reaches 75 mV at 1.5 Mpulse/s, and twice the charge halves it
    assert pulse.highest_rate(0.05e-12, 2e6) == pytest.approx(1.5e6)
    assert pulse.highest_rate(-0.05e-12, 2e6) == pytest.approx(1.5e6)
    assert pulse.highest_rate(0.1e-12, 2e6) == pytest.approx(0.75e6)
    assert pulse.settled_offset(0.05e-12, 2e6, rate=1.5e6 / 2) == pytest.approx(0.075)


def test_highest_rate_without_pair_charge_is_unbounded():
    assert pulse.highest_rate(0.0, 2e6) == float("inf")
