import numpy as np
import pytest

from measure import supply, waveform


def test_charge_of_known_current():
    time = np.linspace(0, 100e-9, 10001)
    current = np.where((time >= 20e-9) & (time < 30e-9), 1e-3, 0.0)
    assert supply.charge(time, current, 0, 50e-9) == pytest.approx(10e-12, rel=0.01)
    assert supply.charge(time, current, 25e-9, 50e-9) == pytest.approx(5e-12, rel=0.01)


def test_charge_outside_record_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(waveform.WaveformError):
        supply.charge(time, np.zeros(len(time)), 50e-9, 150e-9)


def test_mean_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full(len(time), 200e-9)
    assert supply.mean_current(time, current, 100e-9, 1e-6) == pytest.approx(200e-9)


def test_divider_term_at_ff_hot():
    # 291 nA in ngspice at 70 C, low res corner sheet of 1700 ohm/sq
    term = supply.divider_temperature_term(291e-9, 70, supply.tc1(1700))
    assert 25e-9 < term < 40e-9


def test_divider_term_sign_and_zero():
    assert supply.divider_temperature_term(225e-9, 25, supply.tc1(2000)) == 0
    assert supply.divider_temperature_term(225e-9, 0, supply.tc1(2000)) < 0
    assert supply.divider_temperature_term(225e-9, 70, supply.tc1(2000)) > 0


def test_thevenin_is_a_quarter_of_the_divider():
    assert supply.divider_thevenin(1.8, 225e-9, 25, supply.tc1(2000)) == pytest.approx(2e6, rel=1e-9)


def test_thevenin_carries_the_temperature_factor():
    first_order = supply.tc1(1700)
    factor = 1 + first_order * 45 + supply.TC2 * 45 ** 2
    assert factor == pytest.approx(0.91, abs=0.01)
    assert supply.divider_thevenin(1.8, 225e-9, 70, first_order) == pytest.approx(2e6 * factor, rel=1e-9)


def test_dead_divider_fails():
    with pytest.raises(waveform.WaveformError):
        supply.divider_thevenin(1.8, 0.0, 25, supply.tc1(2000))
    with pytest.raises(waveform.WaveformError):
        supply.divider_thevenin(1.8, -225e-9, 25, supply.tc1(2000))


def test_sheet_resistance_read(tmp_path):
    (tmp_path / "divider_sheet.txt").write_text("sheet=1700\n")
    assert supply.read_tc1(tmp_path) == pytest.approx(-1.47e-3 - 5e-7 * 1700)


@pytest.mark.parametrize("text", ["", "sheet=\n", "sheet=high\n", "sheet=nan\n", "1700\n", "rs=1700\n"])
def test_bad_sheet_fails(tmp_path, text):
    (tmp_path / "divider_sheet.txt").write_text(text)
    with pytest.raises(waveform.WaveformError):
        supply.read_tc1(tmp_path)


def test_missing_sheet_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        supply.read_tc1(tmp_path)
