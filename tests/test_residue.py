# ---------------------------------------------------------------------------
# test_residue.py : what a test-mode firing carries over, from the tm_residue bench
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from fiedux import residue

CASES = Path(__file__).parent / "cases"


def run(capsys, log):
    code = residue.main(["residue", str(CASES / log)])
    return code, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_residues(capsys):
    code, figures = run(capsys, "residue_known.log")
    assert code == 0
    assert float(figures["residue_a_mv"]) == pytest.approx(0.8, abs=1e-3)
    assert float(figures["residue_b_mv"]) == pytest.approx(-1.2, abs=1e-3)
    assert float(figures["residue_mv"]) == pytest.approx(1.2, abs=1e-3)
    assert float(figures["first_stage_mv"]) == pytest.approx(3.0, abs=1e-3)


def test_worst_keeps_its_sign_in_either_order():
    assert residue.worst_carried([0.0, 0.001, -0.002]) == pytest.approx(-0.002)
    assert residue.worst_carried([0.0, -0.002, 0.001]) == pytest.approx(-0.002)
    assert residue.worst_carried([0.0, 0.003, -0.002]) == pytest.approx(0.003)
    assert residue.worst_carried([0.0, -0.002, 0.003]) == pytest.approx(0.003)


def test_residue_is_taken_from_the_firing_at_rest():
    assert residue.worst_carried([0.0005, 0.0015, 0.0]) == pytest.approx(0.001)


def test_garbled_log_fails(capsys):
    code, _ = run(capsys, "residue_garbled.log")
    assert code == 1


def test_missing_value_fails(capsys):
    code, _ = run(capsys, "residue_missing.log")
    assert code == 1


def test_missing_log_fails(capsys):
    code, _ = run(capsys, "no_such.log")
    assert code == 1


def test_firings_must_run_from_zero():
    values = residue.read_values("split_a_1 = 0.001\nsplit_a_2 = 0.002\n")
    with pytest.raises(residue.ResidueError):
        residue.firings(values, "a", "split")


def test_one_firing_is_not_enough():
    values = residue.read_values("split_a_0 = 0.001\n")
    with pytest.raises(residue.ResidueError):
        residue.firings(values, "a", "split")
