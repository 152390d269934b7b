import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import variance_split  # noqa: E402

CASE = (pathlib.Path(__file__).parent / "cases" / "split_cells.spice").read_text()


def quiet_lines(text):
    return [line.split()[0] for line in text.splitlines() if variance_split.QUIET in line]


@pytest.mark.parametrize("group, kept", [
    ("former, positive NOR3 and driver", 1),
    ("former, negative NOR3 and driver", 1),
    ("former, buffers, bias and line", 1),
    ("tx_shaper_p", 2),
    ("tx_output, PMOS mirror", 1),
    ("tx_output, NMOS mirror", 1),
    ("bench and divider", 1),
])
def test_each_group_keeps_only_its_devices(group, kept):
    text, counts = variance_split.quieted(CASE, group)
    assert counts == {"kept": kept, "quieted": 8 - kept}
    assert len(quiet_lines(text)) == 8 - kept


def test_positive_and_negative_paths_are_not_swapped():
    text, _ = variance_split.quieted(CASE, "former, positive NOR3 and driver")
    former = text.split(".ends tx_pulse_former")[0]
    assert "X0 nor_p fire_i VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.56 as=0.1512 ps=1.56 w=0.42 l=0.15\n" in former
    assert "X1 PLS_NB drvn VDD VDD" in former and f"l=0.2 {variance_split.QUIET}" in former


def test_comment_and_instances_of_own_cells_are_left_alone():
    text, _ = variance_split.quieted(CASE, "tx_shaper_p")
    assert f"w=4 l=1 {variance_split.QUIET} $ bench mirror" in text
    assert "xdut vdd 0 ibias bias_en fire pol hold code0 code1 out ustpulse_tx\n" in text


def test_figures_read_only_whole_lines():
    found = variance_split.figures("pair_charge_pc = 0.0123\nError: x = y\nwidth_pos_ps = 2.1e2\n")
    assert found == {"pair_charge_pc": 0.0123, "width_pos_ps": 210.0}


def test_run_without_samples_fails(tmp_path):
    assert variance_split.main([str(tmp_path), str(tmp_path / "out")]) == 1
