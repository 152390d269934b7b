import importlib.util
import pathlib

import pytest

from conftest import CASES

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "tools" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def growing_table():
    table = {}
    for corner in plots.CORNERS:
        for name in ("width_pos", "width_neg"):
            table[(corner, name)] = {0: 180.0, 1: 200.0, 2: 250.0, 3: 380.0}
    return table


def test_growing_widths_pass():
    assert plots.width_order_failures(growing_table()) == []


@pytest.mark.parametrize("low, high", [(1, 2), (2, 1)])
def test_swapped_code_is_caught(low, high):
    table = growing_table()
    widths = table[("sf_low", "width_neg")]
    widths[low], widths[high] = widths[high], widths[low]
    failures = plots.width_order_failures(table)
    assert len(failures) == 1
    assert "width_neg at sf_low" in failures[0]


def test_missing_corner_or_code_fails():
    table = growing_table()
    del table[("ff_hot", "width_pos")]
    del table[("tt", "width_neg")][3]
    failures = plots.width_order_failures(table)
    assert any("width_pos at ff_hot" in failure for failure in failures)
    assert any("width_neg at tt: no code 3" in failure for failure in failures)


def test_values_by_code():
    table = plots.code_table(plots.read_values(CASES / "values_codes.csv"))
    assert table[("tt", "width_pos")] == {0: 175.1, 1: 203.8, 2: 248.6, 3: 377.4}
    assert table[("tt", "peak_pos")] == {0: 153.8, 1: 155.3}
    assert ("tt", "fit_pos") not in table


@pytest.mark.parametrize("case", ["values_garbled.csv", "absent.csv"])
def test_bad_values_fail(case):
    with pytest.raises(plots.PlotError):
        plots.read_values(CASES / case)


def test_energy_by_block():
    blocks = plots.energy_by_block(plots.read_figures(CASES / "energy_post.log"), 1.8)
    assert blocks["pos"]["output"] == pytest.approx(2.51353 - 0.9 * 1.03395, abs=1e-4)
    assert blocks["neg"]["output"] == pytest.approx(0.000154514 + 0.9 * 1.02685, abs=1e-4)
    assert blocks["pos"]["former"] == pytest.approx(0.698594)
    assert sum(blocks["neg"].values()) == pytest.approx(2.71251, rel=1e-3)


def test_energy_with_wrong_supply_fails():
    with pytest.raises(plots.PlotError):
        plots.energy_by_block(plots.read_figures(CASES / "energy_post.log"), 3.6)


def test_unread_log_line_fails():
    with pytest.raises(plots.PlotError):
        plots.read_figures(CASES / "garbled.txt")


def test_spectrum_reads():
    frequency, power = plots.read_spectrum(CASES / "spectrum_gaussian.csv")
    at = list(frequency).index(1.9)
    # a 300 ps FWHM Gaussian is 10 dB down at 1.9 GHz
    assert power[at] == pytest.approx(-10.0, abs=0.1)
    assert power[0] > power[-1]


@pytest.mark.parametrize("case", ["spectrum_garbled.csv", "values_codes.csv", "absent.csv"])
def test_bad_spectrum_fails(case):
    with pytest.raises(plots.PlotError):
        plots.read_spectrum(CASES / case)
