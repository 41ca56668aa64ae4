from dataclasses import dataclass
from pathlib import Path

import numpy as np

# A sweep must start at 0 and end at VDD within this, in volts
SPAN_TOLERANCE = 1e-4

# Read voltages may leave the rails by this share of VDD
RAIL_MARGIN = 0.1

# Where the curves lie closer than this (V), the side of one against the other is taken as undecided
DEAD_BAND = 1e-4

# Bottom-left corners tried evenly along a lobe, besides the sweep points
CORNERS = 16384

BISECTIONS = 60

# Columns written by benches/butterfly.sp
COLUMNS = ["v-sweep", "dc1.v(o1b_read)", "v-sweep", "dc2.v(o1_read)", "v-sweep", "dc1.v(vdd)"]


class SnmError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    forced: np.ndarray
    read: np.ndarray

    def at(self, points):
        return np.interp(points, self.forced, self.read)


@dataclass(frozen=True)
class HoldSnm:
    o1_low: float   # lobe with O1 low and O1B high (V)
    o1_high: float  # lobe with O1 high and O1B low (V)

    @property
    def minimum(self):
        return min(self.o1_low, self.o1_high)


class _RangeExtreme:
    """Sparse table of a running maximum or minimum, queried for many index ranges at once."""

    def __init__(self, values, pick):
        self.pick = pick
        self.empty = -np.inf if pick is np.maximum else np.inf
        rows = [values]
        width = 1
        while 2 * width <= len(values):
            last = rows[-1]
            row = np.full(len(values), self.empty)
            row[:len(values) - 2 * width + 1] = pick(last[:len(values) - 2 * width + 1], last[width:len(values) - width + 1])
            rows.append(row)
            width *= 2
        self.table = np.array(rows)

    def query(self, start, stop):
        last = self.table.shape[1] - 1
        level = np.floor(np.log2(np.maximum(stop - start, 1))).astype(int)
        first = self.table[level, np.clip(start, 0, last)]
        second = self.table[level, np.clip(stop - 2 ** level, 0, last)]
        return np.where(stop > start, self.pick(first, second), self.empty)


class _Extremes:
    """Maximum and minimum of a piecewise-linear curve over intervals of its forced voltage."""

    def __init__(self, curve):
        self.curve = curve
        self.highest = _RangeExtreme(curve.read, np.maximum)
        self.lowest = _RangeExtreme(curve.read, np.minimum)

    def _inside(self, start, stop):
        forced = self.curve.forced
        return np.searchsorted(forced, start, "right"), np.searchsorted(forced, stop, "left")

    def maximum(self, start, stop):
        ends = np.maximum(self.curve.at(start), self.curve.at(stop))
        return np.maximum(ends, self.highest.query(*self._inside(start, stop)))

    def minimum(self, start, stop):
        ends = np.minimum(self.curve.at(start), self.curve.at(stop))
        return np.minimum(ends, self.lowest.query(*self._inside(start, stop)))


def curve(forced, read, name="curve"):
    forced = np.asarray(forced, dtype=float)
    read = np.asarray(read, dtype=float)
    if forced.ndim != 1 or forced.shape != read.shape:
        raise SnmError(f"{name}: forced and read voltages differ in shape")
    if len(forced) < 3:
        raise SnmError(f"{name}: {len(forced)} points, too few for a sweep")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(read))):
        raise SnmError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(forced) <= 0):
        raise SnmError(f"{name}: the forced voltage does not rise at every step")
    return Curve(forced, read)


def check_span(curve, vdd, name="curve"):
    if abs(curve.forced[0]) > SPAN_TOLERANCE or abs(curve.forced[-1] - vdd) > SPAN_TOLERANCE:
        raise SnmError(f"{name}: the sweep runs from {curve.forced[0]:.6g} V to {curve.forced[-1]:.6g} V, "
                       f"not from 0 to VDD = {vdd:.6g} V")
    margin = RAIL_MARGIN * vdd
    if curve.read.min() < -margin or curve.read.max() > vdd + margin:
        raise SnmError(f"{name}: the read voltage leaves the rails by more than {margin:.3g} V")


def _metastable(along, other):
    """Forced voltage of along where it passes from above the curve other to below it.

    The height is taken in the frame where along gives x from y and other gives y from x.
    """
    height = along.forced - other.at(along.read)
    side = np.where(np.abs(height) > DEAD_BAND, np.sign(height), 0)
    decided = np.flatnonzero(side)
    turns = [(decided[k], decided[k + 1]) for k in range(len(decided) - 1)
             if side[decided[k]] > 0 and side[decided[k + 1]] < 0]
    if not turns:
        raise SnmError("the curves have no metastable crossing, so the cell holds one state only")
    if len(turns) > 1:
        raise SnmError(f"the curves have {len(turns)} metastable crossings, so the lobes are undecided")

    above, below = turns[0]
    step = above + np.flatnonzero(height[above:below] >= 0)[-1]
    share = height[step] / (height[step] - height[step + 1])
    return along.forced[step] + share * (along.forced[step + 1] - along.forced[step])


def largest_square(upper, left, start):
    """Side of the largest axis-parallel square above the curve left and below the curve upper.

    The curve upper gives y from x and left gives x from y. The bottom-left corner is tried at every
    y from start to the end of left. For each, the square grows by bisection, placed as far left as
    left allows, until its top edge meets upper anywhere along its width.
    """
    end = left.forced[-1]
    vertices = left.forced[(left.forced > start) & (left.forced < end)]
    bottom = np.union1d(np.linspace(start, end, CORNERS + 1), vertices)
    upper_range, left_range = _Extremes(upper), _Extremes(left)

    def fits(side):
        top = bottom + side
        x_left = np.maximum(left_range.maximum(bottom, top), upper.forced[0])
        x_right = x_left + side
        inside = (top <= end) & (x_right <= upper.forced[-1])
        return inside & (top <= upper_range.minimum(x_left, np.minimum(x_right, upper.forced[-1])))

    low = np.zeros_like(bottom)
    high = np.maximum(end - bottom, 0)
    possible = fits(low)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        ok = fits(middle)
        low = np.where(ok, middle, low)
        high = np.where(ok, high, middle)
    return float(np.max(np.where(possible, low, 0)))


def hold_snm(forward, reverse, vdd):
    """Hold SNM of a butterfly: forward forces O1 and reads O1B, reverse forces O1B and reads O1."""
    check_span(forward, vdd, "forward sweep (O1 forced)")
    check_span(reverse, vdd, "reverse sweep (O1B forced)")
    o1b = _metastable(reverse, forward)
    o1 = _metastable(forward, reverse)

    # Lobe with O1 low lies below the forward curve and right of the reverse one. The lobe with
    # O1 high is the same shape with the axes swapped, so the curves swap roles.
    low = largest_square(forward, reverse, o1b)
    high = largest_square(reverse, forward, o1)
    for name, side in (("O1 low", low), ("O1 high", high)):
        if side <= 0:
            raise SnmError(f"the lobe with {name} holds no square")
    return HoldSnm(low, high)


def read_butterfly(path):
    """The forward and reverse curves and VDD from the wrdata file of benches/butterfly.sp."""
    try:
        lines = Path(path).read_text(encoding="ascii").split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise SnmError(f"{path}: {error}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise SnmError(f"{path}: empty")
    if lines[0].split() != COLUMNS:
        raise SnmError(f"{path}: the header is not {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(COLUMNS):
            raise SnmError(f"{path}:{number}: not {len(COLUMNS)} numbers: {line.strip()[:80]}")
        rows.append(row)
    table = np.array(rows, dtype=float).reshape(-1, len(COLUMNS))
    if not np.all(np.isfinite(table)):
        raise SnmError(f"{path}: holds a value that is not finite")
    if len(table) < 3:
        raise SnmError(f"{path}: {len(table)} rows, too few for a sweep")

    supply = table[:, 5]
    if np.ptp(supply) > SPAN_TOLERANCE:
        raise SnmError(f"{path}: the supply moves during the sweep")
    forward = curve(table[:, 0], table[:, 1], "forward sweep (O1 forced)")
    reverse = curve(table[:, 2], table[:, 3], "reverse sweep (O1B forced)")
    return forward, reverse, float(supply[0])
