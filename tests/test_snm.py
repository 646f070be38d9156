# ---------------------------------------------------------------------------
# test_snm.py : read SNM measurement on known butterflies
# ---------------------------------------------------------------------------
import pytest

from fiedux import snm


def sweep_points(step=0.001, top=1.0):
    count = round(top / step)
    return [index * step for index in range(count + 1)]


def ramp_inverter(inputs, start, stop, high=1.0, low=0.0):
    """Output high up to start, falling linearly to low at stop."""
    outputs = []
    for value in inputs:
        if value <= start:
            outputs.append(high)
        elif value >= stop:
            outputs.append(low)
        else:
            outputs.append(high + (low - high) * (value - start) / (stop - start))
    return outputs


def step_inverter(inputs, threshold):
    return [1.0 if value <= threshold + 1e-12 else 0.0 for value in inputs]


def write_curves(path, sweep, out_true, out_bar, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write(" v-sweep  v(q_true)  v(q_bar)\n")
        for row in zip(sweep, out_true, out_bar):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_symmetric_ramps():
    # Ramps from 0.4 V to 0.6 V on a 1 V supply. The square of the upper eye
    # runs from (0, 0.6) to (0.4, 1.0), so each side is 0.4 V.
    sweep = sweep_points(0.01)
    curve = ramp_inverter(sweep, 0.4, 0.6)
    upper, lower = snm.eye_sides(sweep, curve, curve)
    assert upper == pytest.approx(0.4, abs=1e-9)
    assert lower == pytest.approx(0.4, abs=1e-9)
    assert snm.read_snm(sweep, curve, curve) == pytest.approx(0.4, abs=1e-9)


def test_steeper_ramps_widen_eyes():
    # Ramps from 0.45 V to 0.55 V give squares of 0.45 V.
    sweep = sweep_points(0.005)
    curve = ramp_inverter(sweep, 0.45, 0.55)
    assert snm.read_snm(sweep, curve, curve) == pytest.approx(0.45, abs=1e-9)


def test_unequal_eyes_true_half_low():
    # True half switches at qb = 0.3 V, bar half at q = 0.6 V. The upper eye
    # is q 0..0.6 by qb 0.3..1 (side 0.6), the lower eye q 0.6..1 by
    # qb 0..0.3 (side 0.3).
    sweep = sweep_points()
    upper, lower = snm.eye_sides(sweep, step_inverter(sweep, 0.3), step_inverter(sweep, 0.6))
    assert upper == pytest.approx(0.6, abs=0.002)
    assert lower == pytest.approx(0.3, abs=0.002)
    assert snm.read_snm(sweep, step_inverter(sweep, 0.3),
                        step_inverter(sweep, 0.6)) == pytest.approx(0.3, abs=0.002)


def test_unequal_eyes_true_half_high():
    sweep = sweep_points()
    upper, lower = snm.eye_sides(sweep, step_inverter(sweep, 0.6), step_inverter(sweep, 0.3))
    assert upper == pytest.approx(0.3, abs=0.002)
    assert lower == pytest.approx(0.6, abs=0.002)
    assert snm.read_snm(sweep, step_inverter(sweep, 0.6),
                        step_inverter(sweep, 0.3)) == pytest.approx(0.3, abs=0.002)


def test_read_disturbed_low_level():
    # The low level sits at 0.2 V, as on a cell read by both ports. The upper
    # square then runs from (0.2, 0.6), where the true wing turns, to
    # (0.44, 0.84) on the bar ramp, so each side is 0.24 V.
    sweep = sweep_points(0.01)
    curve = ramp_inverter(sweep, 0.4, 0.6, low=0.2)
    upper, lower = snm.eye_sides(sweep, curve, curve)
    assert upper == pytest.approx(0.24, abs=1e-9)
    assert lower == pytest.approx(0.24, abs=1e-9)


def test_single_stable_state_reads_zero():
    sweep = sweep_points(0.01)
    curve = [0.8 - 0.6 * value for value in sweep]
    assert snm.eye_sides(sweep, curve, curve) == (0.0, 0.0)


# ---------------------------------------------------------------------------
# Command line and files
# ---------------------------------------------------------------------------

def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    sweep = sweep_points(0.01)
    curve = ramp_inverter(sweep, 0.4, 0.6)
    write_curves(tmp_path / snm.CURVES_FILE, sweep, curve, curve)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main([]) == 0
    assert capsys.readouterr().out.strip() == "read_snm_mv = 400.00"


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main([]) != 0
    assert "read_snm_mv" not in capsys.readouterr().out


def test_no_directory_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) != 0
    assert "read_snm_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["text", "columns", "nan", "short", "sweep", "flat"])
def test_garbled_file_fails(tmp_path, capsys, damage):
    sweep = sweep_points(0.01)
    out_true = ramp_inverter(sweep, 0.4, 0.6)
    out_bar = list(out_true)
    path = tmp_path / snm.CURVES_FILE
    write_curves(path, sweep, out_true, out_bar)
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[40] = " 4.0e-01  ngspice  stopped"
    elif damage == "columns":
        lines[40] = " ".join(lines[40].split()[:2])
    elif damage == "nan":
        lines[40] = " 4.0e-01 nan 1.0e+00"
    elif damage == "short":
        lines = lines[:10]
    elif damage == "sweep":
        lines[40], lines[41] = lines[41], lines[40]
    elif damage == "flat":
        lines = [lines[0]] + [f"{value:.4e} 1.0 1.0" for value in sweep]
    path.write_text("\n".join(lines) + "\n")
    assert snm.main([str(path)]) != 0
    assert "read_snm_mv" not in capsys.readouterr().out
