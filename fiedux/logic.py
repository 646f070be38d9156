# ---------------------------------------------------------------------------
# logic.py : runs the Icarus testbench of the trim logic
# ---------------------------------------------------------------------------
"""python3 -m fiedux.logic [--out DIR]

Compiles benches/logic/fiedux_tb.sv with the model, the trim logic and the PDK's standard cells,
runs it in vvp and prints `failures = N`, the checks that failed. It works in DIR, or in
$SIGNOFF_DIR when --out is not given.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = [
    ROOT / "benches/logic/fiedux_tb.sv",
    ROOT / "model/fiedux.sv",
    ROOT / "rtl/trim_logic.sv",
    CELLS / "sg13g2_udp.v",
    CELLS / "sg13g2_stdcell.v",
]
PARAMETERS = ROOT / "benches/logic/fiedux_params.txt"
TIMEOUT = 120     # s, each of compile and run

# Checks that the testbench must report, by group
EXPECTED = {
    "access":   168,
    "conflict":   2,
    "disturb":   16,
    "freeze":     9,
    "late":       4,
    "reload":    42,
    "reset":     16,
    "search":   134,
    "unknown":    5,
}

CHECK = re.compile(r"^CHECK (\w+) (\S+) (PASS|FAIL)(?: (.*))?$")
DONE = re.compile(r"^DONE checks (\d+) failures (\d+)$")
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL):")


class LogicError(Exception):
    pass


def parse(text, expected=EXPECTED):
    """([(group, name, detail)] of failed checks, number of checks) from the testbench output."""
    counts = dict.fromkeys(expected, 0)
    names = set()
    failed = []
    done = None
    for number, line in enumerate(text.splitlines(), 1):
        if SIMULATOR_ERROR.match(line):
            raise LogicError(f"the simulator reports an error on line {number}: {line}")
        if line.startswith("CHECK"):
            match = CHECK.match(line)
            if not match:
                raise LogicError(f"line {number} is not a check line: {line}")
            if done is not None:
                raise LogicError(f"check on line {number} comes after the DONE line")
            group, name, verdict, detail = match.groups()
            if group not in counts:
                raise LogicError(f"line {number} reports the unknown group {group}")
            if (group, name) in names:
                raise LogicError(f"check {group} {name} is reported twice")
            names.add((group, name))
            counts[group] += 1
            if verdict == "FAIL":
                failed.append((group, name, detail or ""))
        elif line.startswith("DONE"):
            match = DONE.match(line)
            if not match:
                raise LogicError(f"line {number} is not a DONE line: {line}")
            if done is not None:
                raise LogicError(f"line {number} is a second DONE line")
            done = (int(match[1]), int(match[2]))
    if done is None:
        raise LogicError("the testbench did not finish, there is no DONE line")
    if done != (len(names), len(failed)):
        raise LogicError(f"the DONE line counts {done[0]} checks and {done[1]} failures, "
                         f"the output holds {len(names)} and {len(failed)}")
    for group, count in expected.items():
        if counts[group] != count:
            raise LogicError(f"group {group} reported {counts[group]} checks, {count} expected")
    return failed, len(names)


def run(folder):
    """Output of the testbench, compiled and run in folder."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES + [PARAMETERS]:
        if not source.is_file():
            raise LogicError(f"{source} is missing")
    image = folder / "logic.vvp"
    compile_log = folder / "compile.log"
    run_log = folder / "vvp.log"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES],
                              cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    compile_log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed with code {compiled.returncode}, see {compile_log}")

    ran = subprocess.run(["vvp", "-N", str(image), f"+fiedux_params={PARAMETERS}"],
                         cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    run_log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed with code {ran.returncode}, see {run_log}")
    return ran.stdout


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m fiedux.logic", description="Runs the trim logic testbench.")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv[1:])
    folder = options.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic failed: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        failed, checks = parse(run(Path(folder)))
    except (OSError, subprocess.SubprocessError, LogicError) as problem:
        print(f"logic failed: {problem}", file=sys.stderr)
        return 1
    for group, name, detail in failed:
        print(f"failed check {group} {name}: {detail}", file=sys.stderr)
    print(f"checks = {checks}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
