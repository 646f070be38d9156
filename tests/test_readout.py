# ---------------------------------------------------------------------------
# test_readout.py : wrong-bit count of the function benches
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from fiedux import readout

CASES = Path(__file__).parent / "cases"


def run(monkeypatch, capsys, log, vdd="1.2"):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code = readout.main(["readout", str(CASES / "readout.expect"), str(CASES / log)])
    return code, capsys.readouterr().out


def test_counts_a_middle_level_and_a_flipped_bit(monkeypatch, capsys):
    code, out = run(monkeypatch, capsys, "readout_two_wrong.log")
    assert code == 0
    assert "errors = 2" in out.splitlines()
    assert "wrong sample da1_2" in out and "wrong sample db0_3" in out


def test_levels_scale_with_the_supply():
    expected = {"x": 1, "y": 0}
    assert readout.wrong_samples(expected, {"x": 1.0, "y": 0.3}, 1.2) == [("y", 0.3, 0)]
    assert readout.wrong_samples(expected, {"x": 1.0, "y": 0.3}, 2.4) == [("x", 1.0, 1)]


def test_either_polarity_is_judged():
    assert readout.wrong_samples({"x": 0}, {"x": 1.1}, 1.2) == [("x", 1.1, 0)]
    assert readout.wrong_samples({"x": 1}, {"x": 0.1}, 1.2) == [("x", 0.1, 1)]


def test_garbled_log_fails(monkeypatch, capsys):
    code, _ = run(monkeypatch, capsys, "readout_garbled.log")
    assert code == 1


def test_missing_log_fails(monkeypatch, capsys):
    code, _ = run(monkeypatch, capsys, "no_such.log")
    assert code == 1


def test_missing_sample_fails():
    with pytest.raises(readout.ReadoutError):
        readout.read_samples("da0_2 = 1.2\n", {"da0_2": 1, "da1_2": 0})


def test_missing_supply_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = readout.main(["readout", str(CASES / "readout.expect"), str(CASES / "readout_two_wrong.log")])
    assert code == 1


def test_garbled_expectation_fails():
    with pytest.raises(readout.ReadoutError):
        readout.read_expected("da0_2 2\n")
    with pytest.raises(readout.ReadoutError):
        readout.read_expected("# nothing\n")


# ---------------------------------------------------------------------------
# Bands at a corner
# ---------------------------------------------------------------------------
def run_bands(monkeypatch, capsys, corner):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    code = readout.main(["readout", str(CASES / "readout_bands.expect"), str(CASES / "readout_bands.log")])
    return code, capsys.readouterr().out


def test_a_figure_outside_its_band_is_an_error(monkeypatch, capsys):
    code, out = run_bands(monkeypatch, capsys, "tt")
    assert code == 0
    assert "errors = 1" in out.splitlines()
    assert "figure code15 = 3 lies outside -1 to 1" in out


def test_the_band_of_the_running_corner_is_used(monkeypatch, capsys):
    code, out = run_bands(monkeypatch, capsys, "ss")
    assert code == 0
    assert "errors = 0" in out.splitlines()
    assert "samples = 2" in out.splitlines()


def test_a_corner_without_a_band_fails(monkeypatch, capsys):
    code, _ = run_bands(monkeypatch, capsys, "ff")
    assert code == 1


def test_bands_at_both_ends():
    bands = {"x": (-1.0, 1.0), "y": (2.0, 4.0)}
    assert readout.out_of_band(bands, {"x": 1.0, "y": 4.5}) == [("y", 4.5, 2.0, 4.0)]
    assert readout.out_of_band(bands, {"x": -2.0, "y": 2.0}) == [("x", -2.0, -1.0, 1.0)]


def test_garbled_band_fails():
    with pytest.raises(readout.ReadoutError):
        readout.read_bands("code15 low 1 tt\n", "tt")
    with pytest.raises(readout.ReadoutError):
        readout.read_bands("code15 2 1 tt\n", "tt")
    with pytest.raises(readout.ReadoutError):
        readout.read_bands("code15 -1 1 tt\ncode15 0 2 tt\n", "tt")
