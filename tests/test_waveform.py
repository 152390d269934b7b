import pytest

from conftest import CASES
from measure import waveform


@pytest.mark.parametrize("case", ["truncated.txt", "not_finite.txt", "short_row.txt", "garbled.txt", "no_antenna.txt", "absent.txt"])
def test_bad_waveform_fails(case):
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / case, ["v(ant)", "v(out)"])


def test_good_waveform_reads(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("time v(ant) v(out)\n" + "".join(f"{index}e-11 {index * 1e-3} 0.9\n" for index in range(30)))
    table = waveform.read(path, ["v(ant)", "v(out)"])
    assert table["v(ant)"][29] == pytest.approx(0.029)
    assert table["time"][1] == pytest.approx(1e-11)


def test_time_must_increase(tmp_path):
    path = tmp_path / "back.txt"
    rows = [f"{index}e-11 0 0.9\n" for index in range(30)]
    rows[10], rows[11] = rows[11], rows[10]
    path.write_text("time v(ant) v(out)\n" + "".join(rows))
    with pytest.raises(waveform.WaveformError):
        waveform.read(path, ["v(ant)", "v(out)"])


def test_window_outside_record_fails():
    import numpy as np
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(waveform.WaveformError):
        waveform.covers(time, 5e-9, 12e-9)
