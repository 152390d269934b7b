import numpy as np
import pytest

from conftest import run_measurement
from measure import energy, waveform

VDD = 1.8
BLOCKS = ["former", "shaper_p", "shaper_n", "output", "midrail"]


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


def test_split_difference_known_answer():
    top = {"pos": 2.0e-12, "neg": 2.5e-12}
    assert energy.split_difference_pct({"pos": 2.0e-12, "neg": 2.5e-12}, top) == 0
    assert energy.split_difference_pct({"pos": 2.04e-12, "neg": 2.5e-12}, top) == pytest.approx(2.0)
    assert energy.split_difference_pct({"pos": 1.96e-12, "neg": 2.5e-12}, top) == pytest.approx(2.0)


def test_split_difference_worst_in_both_orders():
    top = {"pos": 2.0e-12, "neg": 2.5e-12}
    assert energy.split_difference_pct({"pos": 2.02e-12, "neg": 2.55e-12}, top) == pytest.approx(2.0)
    assert energy.split_difference_pct({"pos": 2.04e-12, "neg": 2.525e-12}, top) == pytest.approx(2.0)


def test_split_difference_without_a_pulse_fails():
    with pytest.raises(waveform.WaveformError):
        energy.split_difference_pct({"pos": 2.0e-12}, {"pos": 2.0e-12, "neg": 2.5e-12})
    with pytest.raises(waveform.WaveformError):
        energy.split_difference_pct({"pos": 2.0e-12, "neg": 2.5e-12}, {"pos": 0.0, "neg": 2.5e-12})


def rectangle(time, start, width, height):
    """Edges half a sample off the grid, so the trapezoid rule gives exactly width times height."""
    start += 5e-12
    return np.where((time > start) & (time < start + width), height, 0.0)


def bench_folder(folder, split_scale=1.0):
    """Both copies of the energy bench at 25 C, where the divider term is zero, the split copy's supply pulses scaled."""
    time = np.linspace(0, 300e-9, 30001)
    idle = 200e-9
    pulses = rectangle(time, 25e-9, 2e-9, 1e-3) + rectangle(time, 75e-9, 2e-9, 0.8e-3)
    bias = rectangle(time, 20e-9, 20e-9, 10e-6) + rectangle(time, 70e-9, 20e-9, 10e-6)
    couple = rectangle(time, 30e-9, 1e-9, 1e-3) - rectangle(time, 80e-9, 1e-9, 0.8e-3)
    out = np.full(len(time), VDD / 2)
    top = np.column_stack([time, idle + pulses, bias, couple, out])
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in top)
    (folder / "energy.txt").write_text("time i(vsense_vdd) i(vsense_ibias) i(vsense_couple) v(out)\n" + rows + "\n")
    split_supply = idle + split_scale * pulses
    blocks = [split_supply * share for share in (0.1, 0.2, 0.2, 0.5, 0.0)]
    split = np.column_stack([time, split_supply, bias, couple, out] + blocks)
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in split)
    names = " ".join(f"i(vsense_block_{block})" for block in BLOCKS)
    (folder / "energy_split.txt").write_text(f"time i(vsense_split_vdd) i(vsense_split_ibias) i(vsense_split_couple) v(split_out) {names}\n" + rows + "\n")
    (folder / "divider.txt").write_text("time i(vsense_replica)\n0 2.25e-7\n")
    (folder / "divider_sheet.txt").write_text("sheet=2000\n")
    (folder / "energy_times.txt").write_text("positive=20e-9 negative=70e-9 slot=50e-9 idle_from=200e-9 idle_to=300e-9\n")


def run(folder, monkeypatch, capsys):
    return run_measurement(energy.main, folder, monkeypatch, capsys, vdd=VDD)


def test_bench_known_answer(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path)
    printed = run(tmp_path, monkeypatch, capsys)
    bias = 10e-6 * 20e-9
    expected_pos = VDD * (2e-12 + bias) - VDD * 1e-12 / 2
    expected_neg = VDD * (1.6e-12 + bias) + VDD * 0.8e-12 / 2
    assert printed["idle_na"] == pytest.approx(200, rel=1e-3)
    assert printed["energy_pos_pj"] == pytest.approx(expected_pos * 1e12, rel=1e-3)
    assert printed["energy_neg_pj"] == pytest.approx(expected_neg * 1e12, rel=1e-3)
    assert printed["energy_pos_output_pj"] == pytest.approx(0.5 * VDD * 2, rel=1e-3)
    assert printed["energy_neg_former_pj"] == pytest.approx(0.1 * VDD * 1.6, rel=1e-3)
    assert printed["split_difference_pct"] == pytest.approx(0, abs=1e-6)


def test_bench_split_difference(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, split_scale=1.02)
    printed = run(tmp_path, monkeypatch, capsys)
    top = {"pos": VDD * 2.2e-12 - VDD * 0.5e-12, "neg": VDD * 1.8e-12 + VDD * 0.4e-12}
    extra = {"pos": 0.02 * VDD * 2e-12, "neg": 0.02 * VDD * 1.6e-12}
    assert printed["energy_pos_pj"] == pytest.approx(top["pos"] * 1e12, rel=1e-3)
    assert printed["split_difference_pct"] == pytest.approx(100 * extra["pos"] / top["pos"], rel=1e-3)


@pytest.mark.parametrize("name", ["energy.txt", "energy_split.txt", "divider.txt", "divider_sheet.txt", "energy_times.txt"])
def test_bench_missing_input_fails(tmp_path, monkeypatch, capsys, name):
    bench_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(waveform.WaveformError):
        run(tmp_path, monkeypatch, capsys)


def test_bench_without_leaf_columns_fails(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path)
    path = tmp_path / "energy_split.txt"
    path.write_text(path.read_text().replace("i(vsense_block_", "i(vsense_leaf_"))
    with pytest.raises(waveform.WaveformError):
        run(tmp_path, monkeypatch, capsys)


def test_bench_garbled_split_fails(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path)
    path = tmp_path / "energy_split.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError):
        run(tmp_path, monkeypatch, capsys)
