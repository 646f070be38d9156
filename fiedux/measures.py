# ---------------------------------------------------------------------------
# measures.py : the 'name = number' lines that ngspice prints for each measure
# ---------------------------------------------------------------------------
import math
import re

VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I)


def read_measures(text, keep, error):
    """{name: value} of every 'name = number' line of an ngspice log whose lower-case name keep()
    accepts. A value that is no number, is not finite or is printed twice raises error."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or not keep(match[1].lower()):
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise error(f"{match[1]} has no number: {line.strip()}") from None
        if not math.isfinite(value):
            raise error(f"{match[1]} is not finite")
        if name in values:
            raise error(f"{match[1]} is printed twice")
        values[name] = value
    return values
