# ---------------------------------------------------------------------------
# residue.py : what a test-mode firing carries over to the next, from the tm_residue bench
# ---------------------------------------------------------------------------
"""python3 -m fiedux.residue [LOG]

Reads the firings that the tm_residue bench printed into its log (LOG, or run.log in $SIGNOFF_DIR):
for every firing N and port P, the bitline split at the amplifier pins at sense enable (split_P_N)
and fn - fp at the same instant (first_P_N). Firing 0 is from rest, so what every later firing
carries over is its value less firing 0's. Printed, in mV:

    residue_mv          the largest magnitude of the carried split over both ports and every firing
    residue_a_mv, _b_   each port's carried split of the largest magnitude, with its sign
    first_stage_mv      the largest magnitude of the carried fn - fp over both ports
"""

import os
import re
import sys
from pathlib import Path

from fiedux.measures import read_measures

PORTS = "ab"
FIRING = re.compile(r"^(split|first)_([ab])_(\d+)$")


class ResidueError(Exception):
    pass


def read_values(text):
    """{name: value} of every firing's 'name = number' line of an ngspice log."""
    return read_measures(text, FIRING.match, ResidueError)


def firings(values, port, kind):
    """One port's values of one kind, in firing order; firings must run 0 to N with N at least 1."""
    numbers = sorted({int(m[3]) for m in map(FIRING.match, values) if m and m[2] == port})
    if len(numbers) < 2 or numbers != list(range(len(numbers))):
        raise ResidueError(f"port {port} firings are not numbered 0 to N")
    found = []
    for number in numbers:
        value = values.get(f"{kind}_{port}_{number}")
        if value is None:
            raise ResidueError(f"firing {number} of port {port} lacks {kind}")
        found.append(value)
    return found


def worst_carried(found):
    """The value of largest magnitude among the firings after the first, less the first, with its sign."""
    carried = [value - found[0] for value in found[1:]]
    return max(carried, key=abs)


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        log = Path(argv[1]) if len(argv) == 2 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        values = read_values(log.read_text(errors="replace"))
        split = {port: 1000 * worst_carried(firings(values, port, "split")) for port in PORTS}
        first = {port: 1000 * worst_carried(firings(values, port, "first")) for port in PORTS}
    except (OSError, KeyError, ResidueError) as problem:
        print(f"residue failed: {problem}", file=sys.stderr)
        return 1
    print(f"residue_mv = {max(abs(value) for value in split.values()):.3f}")
    for port in PORTS:
        print(f"residue_{port}_mv = {split[port]:.3f}")
    print(f"first_stage_mv = {max(abs(value) for value in first.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
