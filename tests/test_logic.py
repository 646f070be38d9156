# ---------------------------------------------------------------------------
# test_logic.py : logic bench runner and model parameters
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

from fiedux import logic

CASES = Path(__file__).parent / "cases"
GROUPS = {"alpha": 3, "beta": 2}

# Example set, codes +5 on a0 and -4 on b0
ACCESS_A0 = 1.370722   # ns, 0.95 + 0.20 + 0.06 ln(100 / 162.9) + 0.25, reading 1
ACCESS_B0 = 1.369447   # ns, 0.95 + 0.20 + 0.06 ln(100 / 166.4) + 0.25, reading 0


def parse_case(name):
    return logic.parse((CASES / name).read_text(), GROUPS)


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------
def test_failed_checks_are_counted():
    failed, checks = parse_case("logic_two_failed.log")
    assert checks == 5
    assert failed == [("alpha", "two", "read 1234 expected 1235"), ("beta", "two", "code -4 expected -5")]


def test_garbled_check_fails():
    with pytest.raises(logic.LogicError, match="not a check line"):
        parse_case("logic_garbled.log")


def test_truncated_output_fails():
    with pytest.raises(logic.LogicError):
        parse_case("logic_truncated.log")


def test_missing_check_fails():
    with pytest.raises(logic.LogicError, match="group alpha reported 2 checks, 3 expected"):
        parse_case("logic_missing.log")


def test_done_line_must_agree():
    text = (CASES / "logic_two_failed.log").read_text().replace("failures 2", "failures 1")
    with pytest.raises(logic.LogicError, match="DONE line"):
        logic.parse(text, GROUPS)


def test_repeated_or_unknown_check_fails():
    text = (CASES / "logic_two_failed.log").read_text()
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse(text.replace("alpha three", "alpha one"), GROUPS)
    with pytest.raises(logic.LogicError, match="unknown group"):
        logic.parse(text.replace("beta one", "gamma one"), GROUPS)


def test_simulator_error_fails():
    text = (CASES / "logic_two_failed.log").read_text() + "ERROR: fiedux.sv:10: bad value\n"
    with pytest.raises(logic.LogicError, match="simulator"):
        logic.parse(text, GROUPS)


def test_run_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic"]) == 1


def test_model_stop_fails_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "PARAMETERS", CASES / "model_params_garbled_number.txt")
    assert logic.main(["logic", "--out", str(tmp_path)]) == 1


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def model(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "access.vvp"
    sources = [str(CASES / "logic_access_tb.sv")] + [str(source) for source in logic.SOURCES[1:]]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True, capture_output=True)
    return image


def simulate(image, *plusargs):
    return subprocess.run(["vvp", "-N", str(image), *plusargs], capture_output=True, text=True, timeout=60)


def test_access_time_known_answer(model):
    ran = simulate(model, f"+fiedux_params={CASES / 'model_params_example.txt'}")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    values = dict(line.split(" = ") for line in ran.stdout.splitlines() if " = " in line)
    assert values["before_a0"] == "0" and values["before_b0"] == "1"
    assert float(values["access_a0"]) == pytest.approx(ACCESS_A0, abs=0.001)
    assert float(values["access_b0"]) == pytest.approx(ACCESS_B0, abs=0.001)


def test_undecided_read_keeps_the_latch(model):
    ran = simulate(model, f"+fiedux_params={CASES / 'model_params_example.txt'}")
    values = dict(line.split(" = ") for line in ran.stdout.splitlines() if " = " in line)
    assert values["short_a0"] == "1"
    assert values["long_a0"] == "0"


@pytest.mark.parametrize("case, problem", [
    ("unknown", "unknown name offset_a7_mV"),
    ("duplicate", "gives split_b_mv a second time"),
    ("number", "not a number"),
    ("missing", "does not give offset_b9_mv"),
    ("words", "is not 'name value'"),
    ("empty", "is not 'name value'"),
])
def test_garbled_parameters_stop_the_model(model, case, problem):
    path = CASES / f"model_params_garbled_{case}.txt"
    ran = simulate(model, f"+fiedux_params={path}")
    assert ran.returncode != 0
    assert "FATAL" in ran.stdout and str(path) in ran.stdout and problem in ran.stdout


def test_missing_parameter_file_stops_the_model(model, tmp_path):
    path = tmp_path / "none.txt"
    ran = simulate(model, f"+fiedux_params={path}")
    assert ran.returncode != 0
    assert "cannot be opened" in ran.stdout and str(path) in ran.stdout


def test_missing_plusarg_stops_the_model(model):
    ran = simulate(model)
    assert ran.returncode != 0
    assert "no parameter file" in ran.stdout
