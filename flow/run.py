#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py : trim logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
FLOW = PROJECT / "flow"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 18
STA_MINUTES  = 3
SLACK_LIMIT  = 100.0
PIN_GATES    = 4
LINE         = re.compile(r"^(\w+)\s+(\S+)\s*$")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------
def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def read_figures(text, names):
    """{name: float} for the wanted 'name value' lines of a corner report."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise FlowError(f"{match[1]} is reported twice")
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"{match[1]} has no number: {line.strip()}") from None
        if not math.isfinite(value):
            raise FlowError(f"{match[1]} is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"the report has no {missing[0]}")
    return found


def worst_slack(text):
    """Worst of setup and hold slack in ns."""
    figures = read_figures(text, ("setup_slack_ns", "hold_slack_ns"))
    # OpenSTA reports 1e30 where no path is constrained.
    if any(abs(value) > SLACK_LIMIT for value in figures.values()):
        raise FlowError(f"no constrained path behind {figures}")
    return min(figures.values())


def route_violations(text):
    """Detailed-route markers plus antenna nets."""
    figures = read_figures(text, ("drc_markers", "antenna_nets"))
    if any(value < 0 or value != int(value) for value in figures.values()):
        raise FlowError(f"a violation count is not a whole number: {figures}")
    return int(figures["drc_markers"] + figures["antenna_nets"])


def gate_figures(prefix):
    return (f"{prefix}_pin_ff", f"{prefix}_wire_ff")


def gate_load(figures, prefix):
    """Pin and wire capacitance in fF on a clock gate's output."""
    return figures[f"{prefix}_pin_ff"] + figures[f"{prefix}_wire_ff"]


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------
def run(command, log, env, minutes):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env,
                                    timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} took over {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log}")


def build(folder, env):
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    logs = work / "logs/ihp-sg13g2/trim_logic/base"
    command = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", str(logs / "6_report.log")]
    run(command, folder / "orfs.log", env, FLOW_MINUTES)
    return work / "results/ihp-sg13g2/trim_logic/base"


def time_corner(folder, results, corner, env):
    report = folder / f"sta_{corner}.rpt"
    report.unlink(missing_ok=True)
    env = dict(env, TRIM_LIBERTY=str(CORNERS[corner]), TRIM_ODB=str(results / "6_final.odb"),
               TRIM_SPEF=str(results / "6_final.spef"), TRIM_SDC=str(FLOW / "constraint.sdc"),
               TRIM_REPORT=str(report), TRIM_CORNER=corner)
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "sta.tcl")]
    run(command, folder / f"sta_{corner}.log", env, STA_MINUTES)
    return read_report(report)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or PROJECT / "build/flow/run").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    start = time.monotonic()
    try:
        for library in CORNERS.values():
            if not library.is_file():
                raise FlowError(f"missing Liberty {library}")
        results = build(folder, env)
        reports = {corner: time_corner(folder, results, corner, env) for corner in CORNERS}
        slack = {corner: worst_slack(text) for corner, text in reports.items()}
        violations = route_violations(reports["slow"])
        extra = read_figures(reports["slow"], ("cells", "area_um2", "word_delay_ns")
                             + gate_figures("gclk")
                             + sum((gate_figures(f"pin_gclk_{gate}") for gate in range(PIN_GATES)), ()))
    except (OSError, FlowError) as problem:
        print(f"flow failed: {problem}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    summary = {
        "cells": f"{extra['cells']:.0f}",
        "area_um2": f"{extra['area_um2']:.1f}",
        "word_delay_slow_ns": f"{extra['word_delay_ns']:.3f}",
        "gclk_load_slow_ff": f"{gate_load(extra, 'gclk'):.2f}",
        **{f"pin_gclk_{gate}_load_slow_ff": f"{gate_load(extra, f'pin_gclk_{gate}'):.2f}"
           for gate in range(PIN_GATES)},
        "core_seconds": f"{usage.ru_utime + usage.ru_stime:.0f}",
        "wall_seconds": f"{time.monotonic() - start:.0f}",
    }
    (folder / "summary.txt").write_text("".join(f"{k} = {v}\n" for k, v in summary.items()))
    print("flow summary: " + ", ".join(f"{k} {v}" for k, v in summary.items()), file=sys.stderr)

    print(f"slack_slow_ns = {slack['slow']:.3f}")
    print(f"slack_fast_ns = {slack['fast']:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
