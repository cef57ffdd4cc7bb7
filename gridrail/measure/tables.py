# ------------------------------------------------------------------
# tables.py : NLDM tables, grid refinement and pin capacitance
# ------------------------------------------------------------------

from bisect import bisect_right
from dataclasses import dataclass, field

from gridrail.errors import GridrailError

# Bound on a written table against ngspice (architecture section 7):
# 5% or 2 ps, the larger. A grid gains a point where the interpolated
# value misses a direct run by more than half of it.
BOUND_PCT        = 5.0
BOUND_NS         = 0.002
REFINE_SHARE     = 0.5

# Added points per axis of one table, a count.
REFINE_LIMIT     = 6

QUANTITIES = ("delay", "transition")


# ------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------

def _interval(index: tuple, value: float, axis: str) -> int:
    if not index[0] <= value <= index[-1]:
        raise GridrailError(f"{axis} {value} lies outside the table, {index[0]} to {index[-1]}")
    return min(bisect_right(index, value) - 1, len(index) - 2)


def bilinear(index_1: tuple, index_2: tuple, values: list[list[float]],
             x: float, y: float) -> float:
    """Bilinear interpolation as a timer reads a 2-D table; no extrapolation."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise GridrailError("a table needs two points on each axis")
    i = _interval(index_1, x, "index_1")
    j = _interval(index_2, y, "index_2")
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def allowed_error(direct: float, share: float = 1.0) -> float:
    """Allowed difference in ns from a direct run: 5% or 2 ps, the larger."""
    return share * max(abs(direct) * BOUND_PCT / 100.0, BOUND_NS)


# ------------------------------------------------------------------
# Grid refinement
# ------------------------------------------------------------------

# Probe kinds: a midpoint halves one interval on a grid line of the
# other axis, a centre halves an interval of each axis.
MIDPOINT = "midpoint"
CENTRE   = "centre"


@dataclass(frozen=True)
class Probe:
    """A point between grid points, with the intervals it halves.

    The intervals and the point fix the bilinear prediction, so a probe
    judged once keeps its verdict however the rest of the grid grows.
    """
    kind:      str
    intervals: tuple
    point:     tuple


@dataclass
class Miss:
    """Error of the bilinear value at one probe against a direct run."""
    kind:       str
    intervals:  tuple
    point:      tuple
    quantity:   str
    error_ns:   float
    allowed_ns: float

    @property
    def ratio(self) -> float:
        return self.error_ns / self.allowed_ns


@dataclass
class Grid:
    """A table's grid and every point run so far, keyed by (slew, load).

    When no probe is left to judge, `kept` and `kept_centre` hold the
    worst midpoint and centre error of the final grid as shares of the
    bound, and `misses` every probe that still misses the whole bound.
    """
    index_1:     list
    index_2:     list
    measured:    dict = field(default_factory=dict)
    judged:      set = field(default_factory=set)
    added:       dict = field(default_factory=lambda: {1: 0, 2: 0})
    misses:      list = field(default_factory=list)
    kept:        float = 0.0
    kept_centre: float = 0.0

    def missing_points(self) -> list[tuple]:
        return [(x, y) for x in self.index_1 for y in self.index_2
                if (x, y) not in self.measured]

    def probes(self) -> list[Probe]:
        """Every midpoint and cell centre of the grid as it stands."""
        rows    = list(zip(self.index_1, self.index_1[1:]))
        columns = list(zip(self.index_2, self.index_2[1:]))
        found = []
        for low, high in rows:
            found += [Probe(MIDPOINT, ((1, low, high),), (0.5 * (low + high), y))
                      for y in self.index_2]
        for low, high in columns:
            found += [Probe(MIDPOINT, ((2, low, high),), (x, 0.5 * (low + high)))
                      for x in self.index_1]
        for x0, x1 in rows:
            found += [Probe(CENTRE, ((1, x0, x1), (2, y0, y1)),
                            (0.5 * (x0 + x1), 0.5 * (y0 + y1)))
                      for y0, y1 in columns]
        return found

    def unjudged(self) -> list[Probe]:
        return [probe for probe in self.probes() if probe not in self.judged]

    def table(self, quantity: str) -> list[list[float]]:
        return [[self.measured[(x, y)][quantity] for y in self.index_2] for x in self.index_1]


def worst_miss(grid: Grid, probe: Probe, tables: dict | None = None) -> Miss:
    """The quantity whose bilinear value misses the direct run at a probe
    by the greater share of its allowance."""
    tables = tables or {quantity: grid.table(quantity) for quantity in QUANTITIES}
    worst = None
    for quantity in QUANTITIES:
        predicted = bilinear(grid.index_1, grid.index_2, tables[quantity], *probe.point)
        direct = grid.measured[probe.point][quantity]
        miss = Miss(probe.kind, probe.intervals, probe.point, quantity,
                    abs(predicted - direct), allowed_error(direct))
        if worst is None or miss.ratio > worst.ratio:
            worst = miss
    return worst


def wanted_points(grid: Grid) -> list[tuple]:
    """Points the next round must run: grid points not yet run, and the
    point of every probe not yet judged."""
    wanted = grid.missing_points() + [probe.point for probe in grid.unjudged()]
    return [point for point in dict.fromkeys(wanted) if point not in grid.measured]


def split_intervals(grid: Grid, probe: Probe, tables: dict) -> tuple:
    """Intervals whose split brings a missing probe within REFINE_SHARE.

    A midpoint needs its own interval split. A centre's point, once one
    axis is split, is predicted along the new grid line, so its error
    drops by the mean error of the two midpoints of the cell on that
    axis. One axis is split when that alone suffices, the one leaving
    the smaller error, and both axes otherwise.
    """
    if probe.kind == MIDPOINT:
        return probe.intervals
    (_, x0, x1), (_, y0, y1) = probe.intervals
    x, y = probe.point
    needed = set()
    for quantity in QUANTITIES:

        def error(point):
            predicted = bilinear(grid.index_1, grid.index_2, tables[quantity], *point)
            return grid.measured[point][quantity] - predicted

        direct = grid.measured[probe.point][quantity]
        half = allowed_error(direct, REFINE_SHARE)
        centre = error(probe.point)
        if abs(centre) <= half:
            continue
        left = {0: abs(centre - 0.5 * (error((x, y0)) + error((x, y1)))),
                1: abs(centre - 0.5 * (error((x0, y)) + error((x1, y))))}
        best = min(left, key=left.get)
        needed |= {best} if left[best] <= half else {0, 1}
    return tuple(probe.intervals[position] for position in sorted(needed))


def judge(grid: Grid) -> None:
    """Judge every probe not yet judged, after a round has run.

    A probe whose error passes REFINE_SHARE of the bound splits the
    intervals it needs, worst probe first, up to REFINE_LIMIT added
    points per axis. When nothing is split the grid is final and its
    shares and misses are set.
    """
    tables = {quantity: grid.table(quantity) for quantity in QUANTITIES}
    splits = []
    for probe in grid.unjudged():
        grid.judged.add(probe)
        miss = worst_miss(grid, probe, tables)
        if miss.ratio > REFINE_SHARE:
            splits.append((miss.ratio, split_intervals(grid, probe, tables)))
    splits.sort(key=lambda split: split[0], reverse=True)

    split = set()
    for _, intervals in splits:
        for axis, low, high in intervals:
            index = grid.index_1 if axis == 1 else grid.index_2
            if (axis, low, high) not in split and grid.added[axis] < REFINE_LIMIT:
                grid.added[axis] += 1
                index.append(0.5 * (low + high))
                index.sort()
                split.add((axis, low, high))

    if not split:
        settle(grid)


def settle(grid: Grid) -> None:
    """Worst shares and misses of a grid with every probe judged."""
    tables = {quantity: grid.table(quantity) for quantity in QUANTITIES}
    grid.kept, grid.kept_centre, grid.misses = 0.0, 0.0, []
    for probe in grid.probes():
        miss = worst_miss(grid, probe, tables)
        if probe.kind == CENTRE:
            grid.kept_centre = max(grid.kept_centre, miss.ratio)
        else:
            grid.kept = max(grid.kept, miss.ratio)
        if miss.ratio > 1.0:
            grid.misses.append(miss)


def finished(grid: Grid) -> bool:
    return not grid.unjudged() and not grid.missing_points()


# ------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------

def pin_capacitance(charge_coulomb: float, edge: str, volts: float, where: str) -> float:
    """Capacitance in pF from the charge a source delivered over its swing.

    ngspice counts a source's current positive into its + node, so a
    source that charges the pin on a rising edge shows a negative
    integral, and one that takes charge back on a falling edge a
    positive one.
    """
    if volts <= 0.0:
        raise GridrailError(f"{where}: swing of {volts} V")
    delivered = -charge_coulomb if edge == "rise" else charge_coulomb
    if delivered <= 0.0:
        raise GridrailError(f"{where}: {edge} edge moved {charge_coulomb:.3e} C the wrong way")
    return delivered / volts * 1e12
