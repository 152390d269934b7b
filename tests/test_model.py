import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from measure import model, pulse, waveform

STEP = 10e-12
FWHM_PER_SIGMA = 2 * math.sqrt(2 * math.log(2))


def gaussian(time, peak, fwhm, centre):
    return peak * np.exp(-0.5 * ((time - centre) / (fwhm / FWHM_PER_SIGMA)) ** 2)


def two_pulse_table(stop=model.SINGLE_STOP + 1e-9, charge_pos=1.0e-12, charge_neg=-0.6e-12, coupling=1e-9):
    """A single-pulse run: +90 mV of 300 ps at 1.2 ns after the first falling FIRE, -80 mV of 450 ps at 1.4 ns
    after the second, each leaving its charge on the coupling capacitor."""
    time = np.arange(0, stop, STEP)
    first, second = model.fire_fall(0), model.fire_fall(1)
    ant = gaussian(time, 0.090, 300e-12, first + 1.2e-9) + gaussian(time, -0.080, 450e-12, second + 1.4e-9)
    def step(centre):
        return 0.5 * (1 + np.tanh((time - centre) / 0.2e-9))
    across = 0.9 + charge_pos / coupling * step(first + 1.3e-9) + charge_neg / coupling * step(second + 1.5e-9)
    return {"time": time, "v(ant)": ant, "v(out)": ant + across}


# single-pulse fit

def test_fit_recovers_known_gaussians():
    fits = model.fit_single(two_pulse_table(), 1e-9, [70e-9, 110e-9])
    assert fits["pos"].width_ps == pytest.approx(300, rel=0.02)
    assert fits["pos"].peak_mv == pytest.approx(90, rel=0.01)
    assert fits["pos"].delay_ps == pytest.approx(1200, abs=10)
    assert fits["pos"].charge_pc == pytest.approx(1.0, rel=0.01)
    assert fits["neg"].width_ps == pytest.approx(450, rel=0.02)
    assert fits["neg"].peak_mv == pytest.approx(80, rel=0.01)
    assert fits["neg"].delay_ps == pytest.approx(1400, abs=10)
    assert fits["neg"].charge_pc == pytest.approx(-0.6, rel=0.01)


def test_fit_of_wrong_sign_fails():
    table = two_pulse_table()
    with pytest.raises(waveform.WaveformError):
        model.fit_pulse(table["time"], table["v(ant)"], model.fire_fall(0), -1)
    with pytest.raises(waveform.WaveformError):
        model.fit_pulse(table["time"], -table["v(ant)"], model.fire_fall(0), 1)


def test_fit_needs_the_slot_end_inside_the_run():
    with pytest.raises(waveform.WaveformError):
        model.fit_single(two_pulse_table(stop=105e-9), 1e-9, [70e-9, 110e-9])


def test_plusargs_carry_the_fit():
    fits = model.fit_single(two_pulse_table(), 1e-9, [70e-9, 110e-9])
    values = model.plusargs(fits, 1.8, 2.0e6)
    assert values["width_neg_ps"] == pytest.approx(450, rel=0.02)
    assert values["charge_neg_pc"] < 0
    assert values["thevenin_mohm"] == pytest.approx(2.0)
    fits["pos"].width_ps = float("nan")
    with pytest.raises(waveform.WaveformError):
        model.plusargs(fits, 1.8, 2.0e6)


# model against transistors

def test_worst_error_in_both_orders():
    assert model.worst_error_pct([200.0, 230.0], [200.0, 200.0]) == (pytest.approx(15.0), 1)
    assert model.worst_error_pct([230.0, 200.0], [200.0, 200.0]) == (pytest.approx(15.0), 0)
    assert model.worst_error_pct([90.0, 100.0, 104.0], [100.0, 100.0, 100.0]) == (pytest.approx(10.0), 0)
    assert model.worst_error_pct([104.0, 100.0, 90.0], [100.0, 100.0, 100.0]) == (pytest.approx(10.0), 2)


def test_error_is_relative_to_the_transistor():
    assert model.worst_error_pct([150.0], [100.0])[0] == pytest.approx(50.0)
    assert model.worst_error_pct([100.0], [150.0])[0] == pytest.approx(100 / 3)


def test_missing_pulse_fails():
    with pytest.raises(waveform.WaveformError):
        model.worst_error_pct([100.0, 100.0], [100.0, 0.0])
    with pytest.raises(waveform.WaveformError):
        model.worst_error_pct([100.0], [100.0, 100.0])


def test_slot_pulses_take_the_sign_of_each_bit():
    time = np.arange(0, 200e-9, STEP)
    ant = sum(gaussian(time, peak, 300e-12, model.fire_fall(slot) + 1.2e-9) for slot, peak in enumerate((0.1, -0.05, 0.1)))
    found = model.slot_pulses(time, ant, [1, 0, 1])
    assert [round(p.peak * 1e3) for p in found] == [100, 50, 100]
    assert all(p.width == pytest.approx(300e-12, rel=0.02) for p in found)
    wrong = model.slot_pulses(time, ant, [1, 1, 1])
    assert wrong[1].peak < pulse.FLOOR


# failed runs

@pytest.mark.parametrize("case", ["absent.txt", "garbled.txt", "truncated.txt"])
def test_bad_transistor_run_fails(tmp_path, case):
    if (CASES / case).is_file():
        shutil.copy(CASES / case, tmp_path / "train.txt")
    with pytest.raises(waveform.WaveformError):
        model.read_transistor(tmp_path, "train", 1.8)


def test_transistor_run_off_mid_rail_fails(tmp_path, capsys):
    rows = "".join(f"{index * 1e-11:.3e} 0.0 0.2\n" for index in range(40))
    (tmp_path / "train.txt").write_text("time v(ant) v(out)\n" + rows)
    with pytest.raises(waveform.WaveformError):
        model.read_transistor(tmp_path, "train", 1.8)


@pytest.mark.parametrize("case", ["absent.txt", "model_garbled.txt", "model_short.txt"])
def test_bad_model_record_fails(case):
    with pytest.raises(waveform.WaveformError):
        model.read_record(CASES / case, 100e-9)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(model.RunError):
        model.run(["sh", "-c", "exit 1"], tmp_path, "failed.log")
    with pytest.raises(model.RunError):
        model.run(["sh", "-c", "echo 'Error: no such vector v(ant)'"], tmp_path, "error_line.log")
    model.run(["sh", "-c", "echo fine"], tmp_path, "fine.log")


# spectrum

def known_bandwidth(fwhm, drop_db=10.0):
    # |G(f)|^2 of a Gaussian is exp(-(2 pi f sigma)^2), which is drop_db down at this frequency
    sigma = fwhm / FWHM_PER_SIGMA
    return math.sqrt(drop_db * math.log(10) / 10) / (2 * math.pi * sigma)


def random_train(fwhm, symbols=600, seed=3):
    time = np.arange(0, symbols * model.SYMBOL, STEP)
    signs = np.where(np.random.default_rng(seed).integers(0, 2, symbols) > 0, 1.0, -1.0)
    values = np.zeros(len(time))
    span = int(2e-9 / STEP)
    for slot, sign in enumerate(signs):
        centre = int((slot * model.SYMBOL + 25e-9) / STEP)
        window = slice(centre - span, centre + span)
        values[window] += sign * gaussian(time[window], 0.15, fwhm, time[centre])
    return values


@pytest.mark.parametrize("fwhm", [300e-12, 600e-12])
def test_bandwidth_of_a_gaussian_train(fwhm):
    expected = known_bandwidth(fwhm)
    if fwhm == 300e-12:
        assert expected == pytest.approx(1.9e9, rel=0.01)
    frequency, power_db = model.spectrum(random_train(fwhm))
    assert model.bandwidth(frequency, power_db) == pytest.approx(expected, rel=0.03)


def test_bandwidth_of_an_exact_spectrum():
    frequency = np.linspace(0, 10e9, 10001)
    sigma = 300e-12 / FWHM_PER_SIGMA
    power_db = 10 * np.log10(np.exp(-(2 * math.pi * frequency * sigma) ** 2))
    assert model.bandwidth(frequency, power_db) == pytest.approx(known_bandwidth(300e-12), rel=1e-3)
    # a band-pass spectrum, 1 GHz wide around 4 GHz
    shifted = -10 * ((frequency - 4e9) / 0.5e9) ** 2
    assert model.bandwidth(frequency, shifted) == pytest.approx(1e9, rel=1e-3)


def test_bandwidth_past_the_top_fails():
    frequency = np.linspace(0, 1e9, 101)
    with pytest.raises(waveform.WaveformError):
        model.bandwidth(frequency, np.zeros(101))


def test_spectrum_needs_a_segment_and_power():
    with pytest.raises(waveform.WaveformError):
        model.spectrum(np.ones(100))
    with pytest.raises(waveform.WaveformError):
        model.spectrum(np.zeros(2 * model.SEGMENT))


# the model itself, in Icarus

@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    image = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model.ROOT / "rtl" / "ustpulse_model.sv"),
                    str(model.ROOT / "benches" / "model_tb.sv")], check=True)
    return folder, image


def test_model_pulses_have_the_fitted_shape(model_image):
    folder, image = model_image
    arguments = {"width_pos_ps": 300, "peak_pos_mv": 90, "delay_pos_ps": 1200, "charge_pos_pc": 1.0,
                 "width_neg_ps": 450, "peak_neg_mv": 80, "delay_neg_ps": 1400, "charge_neg_pc": -0.6}
    record = model.run_model(folder, image, "shape", [1, 0], arguments)
    found = model.slot_pulses(record["time"], record["ant"], [1, 0])
    assert found[0].width == pytest.approx(300e-12, rel=0.02)
    assert found[0].peak == pytest.approx(0.090, rel=0.01)
    assert found[0].peak_time - model.fire_fall(0) == pytest.approx(1.2e-9, abs=10e-12)
    assert found[1].width == pytest.approx(450e-12, rel=0.02)
    assert found[1].peak == pytest.approx(0.080, rel=0.01)
    assert found[1].peak_time - model.fire_fall(1) == pytest.approx(1.4e-9, abs=10e-12)
    # OUT holds mid-rail plus the charge left by both pulses: 1.0 pC - 0.6 pC on 1 nF
    assert record["out"][-1] - record["ant"][-1] == pytest.approx(0.9 + 0.4e-3, abs=1e-6)


def test_model_wander_decays_with_the_divider(model_image):
    folder, image = model_image
    # 100 pC into 1 nF centred at 31 ns, returned with a 1 us time constant; OUT is brought up to date at
    # each symbol start (70 ns, 370 ns)
    arguments = {"charge_pos_pc": 100.0, "charge_neg_pc": 0.0, "delay_pos_ps": 1000.0, "thevenin_mohm": 0.001}
    record = model.run_model(folder, image, "wander", [1] + [0] * 7, arguments)
    centre = model.fire_fall(0) + 1.0e-9
    for start in (70e-9, 370e-9):
        index = np.searchsorted(record["time"], start + 2e-9)
        expected = 0.1 * math.exp(-(start - centre) / 1e-6)
        assert record["out"][index] - 0.9 == pytest.approx(expected, rel=0.003)
