# ---------------------------------------------------------------------------
# test_model.py : characterisation and agreement of the model bench
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from fiedux import model

CASES = Path(__file__).parent / "cases"
VDD = 1.2


# ---------------------------------------------------------------------------
# Synthetic die and step measures
# ---------------------------------------------------------------------------
def resolve_ns(volts_mv, t100=0.30, tau=0.08):
    return t100 + tau * math.log(100.0 / volts_mv)


def bisection(offset, span=0.043, cycles=model.SEARCH_CYCLES, start=0.0):
    """(splits, decisions) of a bisection around an amplifier whose threshold is offset (V)."""
    middle, weight, splits, decisions = start, span / 2, [], []
    for _ in range(cycles):
        decision = middle > offset
        splits.append(middle)
        decisions.append(VDD if decision else 0.0)
        middle += -weight if decision else weight
        weight /= 2
    return splits, decisions


def synthetic(offsets, sae=(0.9, 0.95), latch=(0.25, 0.30), split=0.2, step_mv=(2.8, 3.0)):
    die = {}
    for index, offset in enumerate(offsets):
        port = index // model.COLUMNS
        die[f"split{index}_0"] = split
        die[f"decision{index}_0"] = VDD
        die[f"resolve{index}_0"] = resolve_ns((split - offset) * 1e3) * 1e-9
        die[f"latch{index}_0"] = latch[port] * 1e-9
        splits, decisions = bisection(offset)
        for cycle, (level, decision) in enumerate(zip(splits, decisions), 1):
            die[f"split{index}_{cycle}"] = level
            die[f"decision{index}_{cycle}"] = decision
            volts = abs(level - offset) * 1e3
            if volts > 2:
                die[f"resolve{index}_{cycle}"] = resolve_ns(volts) * 1e-9
    die["sae_a"], die["sae_b"] = sae[0] * 1e-9, sae[1] * 1e-9
    die["saefall_a"] = die["saefall_b"] = 0.3e-9
    step = {"sae_a": sae[0] * 1e-9, "sae_b": sae[1] * 1e-9, "saefall_a": 0.3e-9, "saefall_b": 0.3e-9}
    for number, amplifier in enumerate((0, model.COLUMNS)):
        cycle = 0
        for code in model.STEP_CODES:
            threshold = 0.004 + step_mv[number] * 1e-3 * code
            splits, decisions = bisection(threshold, cycles=model.STEP_CYCLES)
            for level, decision in zip(splits, decisions):
                step[f"split{amplifier}_{cycle}"] = level
                step[f"decision{amplifier}_{cycle}"] = decision
                step[f"resolve{amplifier}_{cycle}"] = 0.5e-9
                cycle += 1
    return die, step


OFFSETS = [0.001 * ((index * 7) % 11 - 5) for index in range(model.AMPLIFIERS)]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_threshold_known_answer():
    splits, decisions = bisection(0.0123)
    assert model.threshold(splits, decisions, VDD) == pytest.approx(0.0123, abs=0.043 / 2 ** model.SEARCH_CYCLES)


def test_fit_known_answer():
    small = [(volts, resolve_ns(volts)) for volts in (2, 5, 20)]
    t100, tau = model.fit_resolution([(150, resolve_ns(150) + 0.05)], small)
    assert tau == pytest.approx(0.08, abs=1e-9)
    assert t100 + tau * math.log(100 / 150) == pytest.approx(resolve_ns(150) + 0.05, abs=1e-9)


def test_characterise_known_answer():
    die, step = synthetic(OFFSETS)
    params = model.characterise(die, step, VDD, "tt")
    assert params["t_clk_sae_a_ns"] == pytest.approx(0.9)
    assert params["t_clk_sae_b_ns"] == pytest.approx(0.95)
    assert params["t_out_a_ns"] == pytest.approx(0.25)
    assert params["t_out_b_ns"] == pytest.approx(0.30)
    assert params["split_a_mv"] == pytest.approx(200)
    assert params["resolve_t100_a_ns"] == pytest.approx(0.30, abs=0.02)
    assert params["resolve_tau_a_ns"] == pytest.approx(0.08, abs=0.01)
    assert params["trim_step_a_mv"] == pytest.approx(2.8, abs=0.5)
    assert params["trim_step_b_mv"] == pytest.approx(3.0, abs=0.5)
    for index, offset in enumerate(OFFSETS):
        name = f"offset_{'ab'[index // 16]}{index % 16}_mv"
        assert params[name] == pytest.approx(offset * 1e3, abs=43 / 2 ** model.SEARCH_CYCLES)


def test_undecided_cycle_counts_as_near_the_threshold():
    splits, decisions = [0.0, 0.020, 0.010], [0.0, VDD, 0.0]
    assert model.threshold(splits, decisions, VDD, undecided=[0.0149]) == pytest.approx(0.0149)
    assert model.threshold(splits, decisions, VDD, undecided=[0.030]) == pytest.approx(0.015)


def test_slow_cycle_is_taken_as_undecided():
    values = {"split0_1": 0.0, "decision0_1": 0.0, "resolve0_1": 0.5e-9,
              "split0_2": 0.020, "decision0_2": VDD, "resolve0_2": 0.5e-9,
              "split0_3": 0.012, "decision0_3": 0.0, "resolve0_3": 1.5e-9}
    assert model.thresholds(values, [0], [1, 2, 3], VDD, window=1.0)[0] == pytest.approx(0.012)
    assert model.thresholds(values, [0], [1, 2, 3], VDD)[0] == pytest.approx(0.016)


# ---------------------------------------------------------------------------
# Swapped edges and sign
# ---------------------------------------------------------------------------
def test_swapped_decisions_fail():
    splits, decisions = bisection(0.0123)
    swapped = [VDD - decision for decision in decisions]
    with pytest.raises(model.ModelError):
        model.threshold(splits, swapped, VDD)


def test_falling_resolution_fails():
    small = [(volts, -resolve_ns(volts)) for volts in (2, 5, 20)]
    with pytest.raises(model.ModelError):
        model.fit_resolution([(150, 0.3)], small)


def test_fit_without_a_read_fails():
    with pytest.raises(model.ModelError):
        model.fit_resolution([], [(volts, resolve_ns(volts)) for volts in (2, 5, 20)])


def test_trim_step_of_wrong_sign_fails():
    die, step = synthetic(OFFSETS, step_mv=(-2.8, 3.0))
    with pytest.raises(model.ModelError, match="trim code"):
        model.characterise(die, step, VDD, "tt")


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------
def test_missing_measure_fails():
    die, step = synthetic(OFFSETS)
    del die["latch5_0"]
    with pytest.raises(model.ModelError, match="latch5_0"):
        model.characterise(die, step, VDD, "tt")


def test_threshold_outside_window_fails():
    die, step = synthetic(OFFSETS[:-1] + [0.08])
    with pytest.raises(model.ModelError, match="amplifier 31"):
        model.characterise(die, step, VDD, "tt")


def test_failed_measures_are_dropped():
    values, failed = model.measures((CASES / "model_die_excerpt.log").read_text())
    assert values["split0_0"] == pytest.approx(-6.126061e-05)
    assert values["resolve0_0"] == pytest.approx(6.842051e-10)
    assert "latch29_6" in failed and "latch29_6" not in values


# ---------------------------------------------------------------------------
# Agreement, the worst read in either order
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("model_times, tran_times, error", [
    ({("a", 0): 1.70, ("b", 0): 1.50}, {("a", 0): 1.60, ("b", 0): 1.50}, 6.25),
    ({("a", 0): 1.60, ("b", 0): 1.65}, {("a", 0): 1.60, ("b", 0): 1.50}, 10.0),
])
def test_agreement_takes_the_worst_read(model_times, tran_times, error):
    worst_model, worst_tran, found = model.agreement(model_times, tran_times)
    assert found == pytest.approx(error)
    assert worst_model == max(model_times.values())
    assert worst_tran == max(tran_times.values())


def test_model_output_without_a_read_fails():
    with pytest.raises(model.ModelError):
        model.model_times("ACCESS a 0 1.61\n")


def test_model_output_known_answer():
    times = model.model_times("fiedux: corner tt\nACCESS a 0 1.610000\nACCESS b 0 1.588000\n")
    assert times == {("a", 0): 1.61, ("b", 0): 1.588}
