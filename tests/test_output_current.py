import pathlib
import re
import subprocess

import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "output_current.inc"


def control_block():
    text = BENCH.read_text()
    start, stop = text.index(".control"), text.index(".endc")
    return text[start:stop + len(".endc")]


def run(tmp_path, circuit):
    """The bench's measurement on a stand-in circuit: figures by name, and the error lines."""
    deck = tmp_path / "deck.sp"
    deck.write_text("* stand-in for the output_current benches\n" + circuit + "\n" + control_block() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(peak_current_\w+_ma) = (\S+)", log, re.M)}
    errors = [line for line in log.splitlines() if line.startswith("error:")]
    return figures, errors


def stand_in(out_level=0.9, positive=2.5e-3, negative=-1.8e-3, sense="vsense_couple"):
    """OUT held at out_level, and a known current out of OUT through the sense source."""
    return "\n".join([
        "vsupply vdd 0 1.8",
        "vant ant 0 0",
        f"vout out 0 {out_level}",
        f"{sense} out couple_top 0",
        f"iload couple_top 0 pwl(0 0 30.5n 0 30.7n {positive} 30.9n 0 80.5n 0 80.7n {negative} 80.9n 0 110n 0)",
    ])


def test_known_peaks(tmp_path):
    figures, errors = run(tmp_path, stand_in())
    assert errors == []
    assert figures["peak_current_pos_ma"] == pytest.approx(2.5, rel=0.02)
    assert figures["peak_current_neg_ma"] == pytest.approx(1.8, rel=0.02)


def test_unequal_peaks_in_the_other_order(tmp_path):
    figures, errors = run(tmp_path, stand_in(positive=1.2e-3, negative=-3.4e-3))
    assert errors == []
    assert figures["peak_current_pos_ma"] == pytest.approx(1.2, rel=0.02)
    assert figures["peak_current_neg_ma"] == pytest.approx(3.4, rel=0.02)


def test_swapped_signs_give_no_figure(tmp_path):
    figures, errors = run(tmp_path, stand_in(positive=-2.5e-3, negative=1.8e-3))
    assert figures == {}
    assert len(errors) == 2


def test_missing_sense_source_gives_no_figure(tmp_path):
    figures, errors = run(tmp_path, stand_in(sense="vsense_other"))
    assert figures == {}
    assert errors


def test_out_off_mid_rail_gives_no_figure(tmp_path):
    figures, errors = run(tmp_path, stand_in(out_level=1.2))
    assert figures == {}
    assert any("mid-rail" in line for line in errors)
