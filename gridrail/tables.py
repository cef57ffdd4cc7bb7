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
REFINE_LIMIT     = 3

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

@dataclass
class Miss:
    """Worst interpolation error of one interval against a direct run."""
    axis:      int
    low:       float
    high:      float
    quantity:  str
    error_ns:  float
    allowed_ns: float
    point:     tuple

    @property
    def ratio(self) -> float:
        return self.error_ns / self.allowed_ns


@dataclass
class Grid:
    """A table's grid and every point run so far, keyed by (slew, load).

    `kept` is the worst midpoint error, as a share of the bound, of the
    intervals that stay in the grid unsplit.
    """
    index_1:  list
    index_2:  list
    measured: dict = field(default_factory=dict)
    judged:   set = field(default_factory=set)
    added:    dict = field(default_factory=lambda: {1: 0, 2: 0})
    misses:   list = field(default_factory=list)
    kept:     float = 0.0

    def missing_points(self) -> list[tuple]:
        return [(x, y) for x in self.index_1 for y in self.index_2
                if (x, y) not in self.measured]

    def unjudged(self) -> list[tuple]:
        """Intervals whose midpoints have not been judged: (axis, low, high)."""
        intervals = [(1, a, b) for a, b in zip(self.index_1, self.index_1[1:])]
        intervals += [(2, a, b) for a, b in zip(self.index_2, self.index_2[1:])]
        return [interval for interval in intervals if interval not in self.judged]

    def midpoints(self, interval: tuple) -> list[tuple]:
        axis, low, high = interval
        middle = 0.5 * (low + high)
        if axis == 1:
            return [(middle, y) for y in self.index_2]
        return [(x, middle) for x in self.index_1]

    def table(self, quantity: str) -> list[list[float]]:
        return [[self.measured[(x, y)][quantity] for y in self.index_2] for x in self.index_1]


def worst_miss(grid: Grid, interval: tuple) -> Miss:
    """Greatest error, relative to its allowance, over an interval's
    midpoints, with the grid's own table as the bilinear predictor."""
    axis, low, high = interval
    tables = {quantity: grid.table(quantity) for quantity in QUANTITIES}
    worst = None
    for point in grid.midpoints(interval):
        for quantity in QUANTITIES:
            predicted = bilinear(grid.index_1, grid.index_2, tables[quantity], *point)
            direct = grid.measured[point][quantity]
            miss = Miss(axis, low, high, quantity, abs(predicted - direct),
                        allowed_error(direct), point)
            if worst is None or miss.ratio > worst.ratio:
                worst = miss
    return worst


def wanted_points(grid: Grid) -> list[tuple]:
    """Points the next round must run: grid points not yet run, and the
    midpoints of every interval not yet judged."""
    wanted = grid.missing_points()
    for interval in grid.unjudged():
        wanted += grid.midpoints(interval)
    return [point for point in dict.fromkeys(wanted) if point not in grid.measured]


def judge(grid: Grid) -> None:
    """Judge every interval not yet judged, after a round has run.

    An interval whose midpoint error passes REFINE_SHARE of the bound
    gains its midpoint, worst first, up to REFINE_LIMIT points per axis.
    One that passes the whole bound after that stays in grid.misses.
    """
    splits = []
    for interval in grid.unjudged():
        grid.judged.add(interval)
        miss = worst_miss(grid, interval)
        if miss.ratio > REFINE_SHARE:
            splits.append(miss)
        else:
            grid.kept = max(grid.kept, miss.ratio)
    splits.sort(key=lambda miss: miss.ratio, reverse=True)
    for miss in splits:
        index = grid.index_1 if miss.axis == 1 else grid.index_2
        if grid.added[miss.axis] < REFINE_LIMIT:
            grid.added[miss.axis] += 1
            index.append(0.5 * (miss.low + miss.high))
            index.sort()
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
