# ---------------------------------------------------------------------------
# snm.py : read SNM from open-loop butterfly curves
# ---------------------------------------------------------------------------
import bisect
import math
import os
import sys

CURVES_FILE = "snm_curves.txt"
MIN_POINTS = 20
TOUCH = 1e-9


class CurveError(Exception):
    pass


# ---------------------------------------------------------------------------
# Curve file
# ---------------------------------------------------------------------------

def read_curves(path):
    """Return (sweep, out_true, out_bar) from a three-column wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # wrdata puts the vector names on the first line
            if number == 1 and not rows:
                continue
            raise CurveError(f"{path}:{number}: not numeric: {line.strip()!r}")
        if len(values) != 3:
            raise CurveError(f"{path}:{number}: {len(values)} columns, expected 3")
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: value not finite")
        rows.append(values)

    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    sweep, out_true, out_bar = (list(column) for column in zip(*rows))
    check_curves(sweep, out_true, out_bar)
    return sweep, out_true, out_bar


def check_curves(sweep, out_true, out_bar):
    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise CurveError("sweep is not strictly increasing")
    span = sweep[-1] - sweep[0]
    for name, curve in (("true", out_true), ("bar", out_bar)):
        if len(curve) != len(sweep):
            raise CurveError(f"{name} curve has {len(curve)} points, sweep {len(sweep)}")
        if curve[0] - curve[-1] < 0.5 * span:
            raise CurveError(f"{name} half does not invert across the sweep")
        if min(curve) < sweep[0] - 0.5 * span or max(curve) > sweep[-1] + 0.5 * span:
            raise CurveError(f"{name} curve leaves the supply range")


# ---------------------------------------------------------------------------
# Butterfly
# ---------------------------------------------------------------------------
# Both wings are put on the axes (x = q, y = qb). A square that fits an eye
# has two corners on a line of slope 1, one on each wing, so along every
# line y = x + c its side is the x distance between the wings there. Both
# wings are polylines, so that distance is piecewise linear in c and its
# largest value lies on a vertex of one of them.

def _wing(xs, ys):
    points = sorted(zip((y - x for x, y in zip(xs, ys)), xs))
    return [point[0] for point in points], [point[1] for point in points]


def _x_at(wing, offset):
    offsets, xs = wing
    index = bisect.bisect_left(offsets, offset)
    if index == 0:
        return xs[0]
    if index == len(offsets):
        return xs[-1]
    low, high = offsets[index - 1], offsets[index]
    if high == low:
        return xs[index]
    share = (offset - low) / (high - low)
    return xs[index - 1] + share * (xs[index] - xs[index - 1])


def eye_sides(sweep, out_true, out_bar):
    """Return the square sides (upper eye, lower eye) of the butterfly, in V.

    The true half's input is qb and the bar half's input is q. An eye that
    has closed gives 0.
    """
    check_curves(sweep, out_true, out_bar)
    wing_true = _wing(out_true, sweep)
    wing_bar = _wing(sweep, out_bar)

    low = max(wing_true[0][0], wing_bar[0][0])
    high = min(wing_true[0][-1], wing_bar[0][-1])
    offsets = sorted({c for c in wing_true[0] + wing_bar[0] if low <= c <= high})
    if len(offsets) < 3:
        raise CurveError("the wings share no range of the butterfly")
    gaps = [_x_at(wing_bar, c) - _x_at(wing_true, c) for c in offsets]

    # crossings of the wings, ignoring touches
    crossings = []
    last_offset, last_gap = None, 0.0
    for offset, gap in zip(offsets, gaps):
        if abs(gap) < TOUCH:
            continue
        if last_gap and (gap > 0) != (last_gap > 0):
            crossings.append(last_offset + (offset - last_offset) * last_gap / (last_gap - gap))
        last_offset, last_gap = offset, gap
    if last_gap == 0.0:
        return 0.0, 0.0
    if not crossings:
        raise CurveError("the wings never cross")

    # The eyes part at the metastable point, the crossing nearest the middle.
    # A closed eye leaves only gaps of the wrong sign on its side, so it
    # reads 0 whichever crossing is taken.
    middle = 0.5 * (low + high)
    split = min(crossings, key=lambda crossing: abs(crossing - middle))
    upper = max([gap for c, gap in zip(offsets, gaps) if c >= split] + [0.0])
    lower = max([-gap for c, gap in zip(offsets, gaps) if c <= split] + [0.0])
    return upper, lower


def read_snm(sweep, out_true, out_bar):
    """Side of the largest square in the smaller eye, in V."""
    return min(eye_sides(sweep, out_true, out_bar))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], CURVES_FILE)
    else:
        print("snm: no curve file given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    try:
        snm = read_snm(*read_curves(path))
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
