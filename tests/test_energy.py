import numpy as np
import pytest

from measure import energy, idle


def test_charge_of_known_current():
    time = np.linspace(0, 100e-9, 10001)
    current = np.where((time >= 20e-9) & (time < 30e-9), 1e-3, 0.0)
    assert energy.charge(time, current, 0, 50e-9) == pytest.approx(10e-12, rel=0.01)
    assert energy.charge(time, current, 25e-9, 50e-9) == pytest.approx(5e-12, rel=0.01)


def test_coupling_correction_sign():
    drawn = 2e-12
    positive = energy.pulse_energy(drawn, 0, +1e-12, 0, 1.8, 50e-9)
    negative = energy.pulse_energy(drawn, 0, -1e-12, 0, 1.8, 50e-9)
    assert positive == pytest.approx(1.8 * 2e-12 - 0.9e-12)
    assert negative == pytest.approx(1.8 * 2e-12 + 0.9e-12)
    assert positive < negative


def test_bias_and_idle_terms():
    value = energy.pulse_energy(1e-12, 0.2e-12, 0, 300e-9, 1.8, 50e-9)
    assert value == pytest.approx(1.8 * 1.2e-12 - 300e-9 * 1.8 * 50e-9)


def test_average_power():
    assert energy.average_power(3e-12, 4e-12, 250e-9, 1.8) == pytest.approx(3.5e-6 + 0.45e-6)


def test_divider_term_at_ff_hot():
    # 291 nA in ngspice at 70 C, low res corner sheet of 1700 ohm/sq
    term = idle.divider_temperature_term(291e-9, 70, idle.tc1(1700))
    assert 25e-9 < term < 40e-9


def test_divider_term_sign_and_zero():
    assert idle.divider_temperature_term(225e-9, 25, idle.tc1(2000)) == 0
    assert idle.divider_temperature_term(225e-9, 0, idle.tc1(2000)) < 0
    assert idle.divider_temperature_term(225e-9, 70, idle.tc1(2000)) > 0


def test_mean_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full(len(time), 200e-9)
    assert idle.mean_current(time, current, 100e-9, 1e-6) == pytest.approx(200e-9)
