# ---------------------------------------------------------------------------
# test_threshold.py : threshold of the column search bench
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from fiedux import threshold

CASES = Path(__file__).parent / "cases"


def run(monkeypatch, capsys, log, vdd="1.08"):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code = threshold.main(["threshold", str(CASES / log)])
    return code, capsys.readouterr().out.splitlines()


def test_known_thresholds_and_codes(monkeypatch, capsys):
    code, out = run(monkeypatch, capsys, "threshold_known.log")
    assert code == 0
    figures = dict(line.split(" = ") for line in out if not line.startswith("offset_mv"))
    assert float(figures["offset_a_mv"]) == pytest.approx(-9.8, abs=0.01)
    assert float(figures["offset_b_mv"]) == pytest.approx(4.7, abs=0.01)
    assert figures["code_a"] == "-9" and figures["code_b"] == "5"
    assert [line for line in out if line.startswith("offset_mv")] == ["offset_mv = -9.800", "offset_mv = 4.700"]


def test_bracket_takes_the_nearest_split_on_each_side_in_either_order():
    low_first = [(0.0, 1.2), (-0.004, 0.0), (-0.002, 0.0), (-0.001, 1.2), (-0.003, 0.0)]
    high_first = [(0.0, 1.2), (-0.001, 1.2), (-0.003, 0.0), (-0.002, 0.0), (-0.004, 0.0)]
    assert threshold.threshold(low_first, 1.2) == pytest.approx(-0.0015)
    assert threshold.threshold(high_first, 1.2) == pytest.approx(-0.0015)


def test_threshold_is_taken_from_the_column_split_at_zero():
    found = [(0.002, 0.0), (0.010, 1.2), (0.006, 1.2), (0.004, 0.0)]
    assert threshold.threshold(found, 1.2) == pytest.approx(0.003)


def test_a_decision_between_levels_is_left_out():
    found = [(0.0, 0.0), (0.008, 1.2), (0.004, 0.6), (0.002, 1.2)]
    assert threshold.threshold(found, 1.2) == pytest.approx(0.001)


def test_unbracketed_threshold_fails(monkeypatch, capsys):
    code, _ = run(monkeypatch, capsys, "threshold_unbracketed.log")
    assert code == 1


def test_garbled_log_fails(monkeypatch, capsys):
    code, _ = run(monkeypatch, capsys, "threshold_garbled.log")
    assert code == 1


def test_missing_log_fails(monkeypatch, capsys):
    code, _ = run(monkeypatch, capsys, "no_such.log")
    assert code == 1


def test_missing_decision_fails():
    values = threshold.read_values("split_a_0 = 0.0\nq_a_0 = 0.0\nsplit_a_1 = 0.01\n")
    with pytest.raises(threshold.ThresholdError):
        threshold.reads(values, "a")


def test_code_pin_between_levels_fails():
    values = {f"level_tra{bit}": 0.0 for bit in range(5)} | {"level_tra2": 0.6}
    with pytest.raises(threshold.ThresholdError):
        threshold.code(values, "a", 1.2)


def test_code_sign_bit():
    values = {f"level_tra{bit}": 1.2 for bit in range(5)}
    assert threshold.code(values, "a", 1.2) == -1
    values["level_tra4"] = 0.0
    assert threshold.code(values, "a", 1.2) == 15
