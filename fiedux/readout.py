# ---------------------------------------------------------------------------
# readout.py : counts wrong output bits of a function bench
# ---------------------------------------------------------------------------
"""python3 -m fiedux.readout EXPECT [LOG]

Reads the DOUT samples that a bench's measures printed into its log (LOG, or run.log in
$SIGNOFF_DIR) and prints `errors = N`, the samples that are not at the expected level.
A sample counts as a 1 above 80% of vdd and as a 0 below 20%; anything between is wrong.
"""

import math
import os
import re
import sys
from pathlib import Path

HIGH, LOW = 0.8, 0.2
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I)


class ReadoutError(Exception):
    pass


def read_expected(text):
    """{sample: 0 or 1} from 'name bit' lines; '#' starts a comment."""
    expected = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words or words == ["sample", "expected"]:
            continue
        if len(words) != 2 or words[1] not in ("0", "1"):
            raise ReadoutError(f"expected data line {number} is not 'name 0|1': {line.strip()}")
        if words[0].lower() in expected:
            raise ReadoutError(f"sample {words[0]} is expected twice")
        expected[words[0].lower()] = int(words[1])
    if not expected:
        raise ReadoutError("the expected data holds no sample")
    return expected


def read_samples(text, names):
    """{sample: volts} for the wanted names, from 'name = value' lines of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            try:
                volts = float(match[2])
            except ValueError:
                raise ReadoutError(f"sample {match[1]} has no number: {line.strip()}") from None
            if not math.isfinite(volts):
                raise ReadoutError(f"sample {match[1]} is not finite")
            found[match[1].lower()] = volts
    missing = sorted(set(names) - set(found))
    if missing:
        raise ReadoutError(f"{len(missing)} samples are missing from the log, first {missing[0]}")
    return found


def wrong_samples(expected, volts, vdd):
    """[(name, volts, bit)] of the samples that are not at their expected level, in name order."""
    if not vdd > 0:
        raise ReadoutError(f"supply {vdd} is not a positive voltage")
    wrong = []
    for name, bit in sorted(expected.items()):
        value = volts[name]
        right = value > HIGH * vdd if bit else value < LOW * vdd
        if not right:
            wrong.append((name, value, bit))
    return wrong


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        expected = read_expected(Path(argv[1]).read_text())
        log = Path(argv[2]) if len(argv) == 3 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        volts = read_samples(log.read_text(errors="replace"), expected)
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        wrong = wrong_samples(expected, volts, vdd)
    except (OSError, KeyError, ValueError, ReadoutError) as problem:
        print(f"readout failed: {problem}", file=sys.stderr)
        return 1
    for name, value, bit in wrong:
        print(f"wrong sample {name} at {value:.3f} V, expected {bit}")
    print(f"samples = {len(expected)}")
    print(f"errors = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
