# ---------------------------------------------------------------------------
# threshold.py : held code's threshold from the column search bench
# ---------------------------------------------------------------------------
"""python3 -m fiedux.threshold [LOG]

Reads the reads from rest that the tm_column bench printed into its log (LOG, or run.log in
$SIGNOFF_DIR): for every read, each port's bitline split at sense enable (split_a_N) and its
latched decision (q_a_N), and the code pins that the search left (level_tra4 to level_tra0).
Read 0 carries no charge, so its split is the column's own. The threshold is the middle of the
highest split that decided 0 and the lowest that decided 1, less that split, and is printed as
`offset_mv`, once for each port. A decision between 20 and 80 % of vdd at its sample is left out.
"""

import os
import re
import sys
from pathlib import Path

from fiedux.measures import read_measures

PORTS = "ab"
TRIM_BITS = 5
HIGH, LOW = 0.8, 0.2
READ = re.compile(r"^(split|q)_([ab])_(\d+)$")


class ThresholdError(Exception):
    pass


def read_values(text):
    """{name: value} of every 'name = number' line of an ngspice log."""
    return read_measures(text, lambda name: READ.match(name) or name.startswith("level_tr"), ThresholdError)


def reads(values, port):
    """[(split, q)] of one port's reads in order; every read must have both."""
    numbers = sorted({int(m[3]) for m in map(READ.match, values) if m and m[2] == port})
    if not numbers:
        raise ThresholdError(f"port {port} has no read in the log")
    if numbers != list(range(len(numbers))) or len(numbers) < 2:
        raise ThresholdError(f"port {port} reads are not numbered 0 to N")
    found = []
    for number in numbers:
        split, level = values.get(f"split_{port}_{number}"), values.get(f"q_{port}_{number}")
        if split is None or level is None:
            raise ThresholdError(f"read {number} of port {port} lacks its split or its decision")
        found.append((split, level))
    return found


def threshold(found, vdd):
    """Threshold in volts: the middle of the highest split that decided 0 and the lowest that decided
    1, less the split of read 0, which carries no charge."""
    if not vdd > 0:
        raise ThresholdError(f"supply {vdd} is not a positive voltage")
    zeros = [split for split, level in found if level < LOW * vdd]
    ones = [split for split, level in found if level > HIGH * vdd]
    if not zeros or not ones:
        raise ThresholdError("the reads never decided both ways, so the threshold is not bracketed")
    return 0.5 * (max(zeros) + min(ones)) - found[0][0]


def code(values, port, vdd):
    """Signed code on one port's trim pins, two's complement with bit 4 the sign."""
    total = 0
    for bit in range(TRIM_BITS):
        level = values.get(f"level_tr{port}{bit}")
        if level is None:
            raise ThresholdError(f"trim pin {bit} of port {port} is missing")
        if LOW * vdd < level < HIGH * vdd:
            raise ThresholdError(f"trim pin {bit} of port {port} sits between levels at {level:.3f} V")
        if level > HIGH * vdd:
            total += -(1 << bit) if bit == TRIM_BITS - 1 else 1 << bit
    return total


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        log = Path(argv[1]) if len(argv) == 2 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        values = read_values(log.read_text(errors="replace"))
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        results = {port: (1000 * threshold(reads(values, port), vdd), code(values, port, vdd)) for port in PORTS}
    except (OSError, KeyError, ValueError, ThresholdError) as problem:
        print(f"threshold failed: {problem}", file=sys.stderr)
        return 1
    for port in PORTS:
        print(f"offset_mv = {results[port][0]:.3f}")
    for port in PORTS:
        print(f"offset_{port}_mv = {results[port][0]:.3f}")
        print(f"code_{port} = {results[port][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
