# ---------------------------------------------------------------------------
# test_flow.py : report parsing of the OpenROAD flow script
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return flow.read_report(CASES / name)


def test_known_answer():
    text = case("flow_sta_slow.rpt")
    assert flow.worst_slack(text) == pytest.approx(0.0470, abs=1e-6)
    assert flow.route_violations(text) == 3


def test_worst_taken_in_both_orders():
    # Hold is the worse one and comes second; setup is the worse one, negative, and comes second.
    assert flow.worst_slack(case("flow_sta_slow.rpt")) == pytest.approx(0.0470, abs=1e-6)
    assert flow.worst_slack(case("flow_sta_hold_first.rpt")) == pytest.approx(-0.0850, abs=1e-6)
    assert flow.worst_slack("hold_slack_ns -0.20\nsetup_slack_ns 0.10\n") == pytest.approx(-0.20)
    assert flow.worst_slack("hold_slack_ns 0.10\nsetup_slack_ns -0.20\n") == pytest.approx(-0.20)


def test_figures_keep_their_units():
    figures = flow.read_figures(case("flow_sta_slow.rpt"), ("gclk_pin_ff", "word_delay_ns", "cells"))
    assert figures == {"gclk_pin_ff": 8.666, "word_delay_ns": 1.8731, "cells": 1975.0}


def test_gate_loads_add_pin_and_wire():
    names = flow.gate_figures("gclk") + flow.gate_figures("pin_gclk_3")
    figures = flow.read_figures(case("flow_sta_slow.rpt"), names)
    assert flow.gate_load(figures, "gclk") == pytest.approx(9.849)
    assert flow.gate_load(figures, "pin_gclk_3") == pytest.approx(15.0)


def test_missing_pin_gate_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figures(case("flow_sta_hold_first.rpt"), flow.gate_figures("pin_gclk_0"))


def test_missing_hold_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_sta_no_hold.rpt"))


def test_garbled_report_fails():
    text = case("flow_sta_garbled.rpt")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        case("flow_sta_none.rpt")


def test_unconstrained_design_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("setup_slack_ns 1e30\nhold_slack_ns 0.1\n")


def test_repeated_or_partial_counts_fail():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("setup_slack_ns 0.1\nsetup_slack_ns 0.2\nhold_slack_ns 0.1\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations("drc_markers 0\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations("drc_markers 1.5\nantenna_nets 0\n")
