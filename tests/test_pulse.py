import numpy as np
import pytest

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
