# ---------------------------------------------------------------------------
# readout.py : counts wrong output bits of a function bench
# ---------------------------------------------------------------------------
"""python3 -m fiedux.readout EXPECT [LOG]

Reads the DOUT samples that a bench's measures printed into its log (LOG, or run.log in
$SIGNOFF_DIR) and prints `errors = N`, the samples that are not at the expected level.
A sample counts as a 1 above 80% of vdd and as a 0 below 20%; anything between is wrong.

A line 'name low high corner' holds the figure name within low to high at that corner
($SIGNOFF_CORNER). A figure that has such lines must have one for the corner that runs.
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
        if not words or words == ["sample", "expected"] or len(words) == 4:
            continue
        if len(words) != 2 or words[1] not in ("0", "1"):
            raise ReadoutError(f"expected data line {number} is not 'name 0|1': {line.strip()}")
        if words[0].lower() in expected:
            raise ReadoutError(f"sample {words[0]} is expected twice")
        expected[words[0].lower()] = int(words[1])
    if not expected:
        raise ReadoutError("the expected data holds no sample")
    return expected


def read_bands(text, corner):
    """{figure: (low, high)} at corner from 'name low high corner' lines."""
    bands, named = {}, set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if len(words) != 4:
            continue
        try:
            low, high = float(words[1]), float(words[2])
        except ValueError:
            raise ReadoutError(f"band line {number} is not 'name low high corner': {line.strip()}") from None
        if not low <= high:
            raise ReadoutError(f"band line {number} has its low end above its high end")
        name = words[0].lower()
        named.add(name)
        if words[3] == corner:
            if name in bands:
                raise ReadoutError(f"figure {words[0]} has two bands at {corner}")
            bands[name] = (low, high)
    unbanded = sorted(named - set(bands))
    if unbanded:
        raise ReadoutError(f"figure {unbanded[0]} has no band at corner {corner}")
    return bands


def out_of_band(bands, values):
    """[(name, value, low, high)] of the figures outside their bands, in name order."""
    return [(name, values[name], low, high) for name, (low, high) in sorted(bands.items())
            if not low <= values[name] <= high]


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
        text = Path(argv[1]).read_text()
        expected = read_expected(text)
        bands = read_bands(text, os.environ.get("SIGNOFF_CORNER", ""))
        log = Path(argv[2]) if len(argv) == 3 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        log_text = log.read_text(errors="replace")
        volts = read_samples(log_text, expected)
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        wrong = wrong_samples(expected, volts, vdd)
        outside = out_of_band(bands, read_samples(log_text, bands)) if bands else []
    except (OSError, KeyError, ValueError, ReadoutError) as problem:
        print(f"readout failed: {problem}", file=sys.stderr)
        return 1
    for name, value, bit in wrong:
        print(f"wrong sample {name} at {value:.3f} V, expected {bit}")
    for name, value, low, high in outside:
        print(f"figure {name} = {value:g} lies outside {low:g} to {high:g}")
    print(f"samples = {len(expected) + len(bands)}")
    print(f"errors = {len(wrong) + len(outside)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
