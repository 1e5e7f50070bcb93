import bisect


class GridError(Exception):
    pass


def _check_axis(axis, name):
    if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise GridError(f"{name} must hold two or more increasing values: {axis}")


def bilinear(index_1, index_2, table, slew, load):
    """OpenSTA's lookup inside a table: linear in each axis; a point outside it is an error."""
    _check_axis(index_1, "index_1")
    _check_axis(index_2, "index_2")
    if not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
        raise GridError(f"({slew}, {load}) lies outside the table")
    row = min(bisect.bisect_right(index_1, slew) - 1, len(index_1) - 2)
    column = min(bisect.bisect_right(index_2, load) - 1, len(index_2) - 2)
    across = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    down = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    low = table[row][column] + down * (table[row][column + 1] - table[row][column])
    high = table[row + 1][column] + down * (table[row + 1][column + 1] - table[row + 1][column])
    return low + across * (high - low)


def linear(axis, values, value):
    """Linear interpolation along one axis; a value outside it is an error."""
    _check_axis(axis, "axis")
    if len(values) != len(axis):
        raise GridError(f"{len(values)} values on an axis of {len(axis)}")
    if not axis[0] <= value <= axis[-1]:
        raise GridError(f"{value} lies outside {axis[0]} to {axis[-1]}")
    position = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
    weight = (value - axis[position]) / (axis[position + 1] - axis[position])
    return values[position] + weight * (values[position + 1] - values[position])


def lagrange_weights(levels, value):
    """Weights of the quadratic through three levels at one value."""
    weights = []
    for k, level in enumerate(levels):
        weight = 1.0
        for m, other in enumerate(levels):
            if m != k:
                weight *= (value - other) / (level - other)
        weights.append(weight)
    return weights


def _quadratic(xs, ys, x):
    return sum(weight * y for weight, y in zip(lagrange_weights(xs, x), ys))


def midpoint_errors(axis, values):
    """Estimated error of linear interpolation at the middle of each interval.

    Each estimate is the distance between the chord and the parabola through three neighbouring points that
    contain the interval. Of the two such parabolas of an inner interval the smaller distance is taken, because a
    bend at a neighbouring point shows in one of them only.
    """
    _check_axis(axis, "axis")
    if len(values) != len(axis):
        raise GridError(f"{len(values)} values on an axis of {len(axis)}")
    if len(axis) < 3:
        return [0.0]
    errors = []
    for interval in range(len(axis) - 1):
        middle = (axis[interval] + axis[interval + 1]) / 2
        chord = (values[interval] + values[interval + 1]) / 2
        estimates = [abs(_quadratic(axis[start:start + 3], values[start:start + 3], middle) - chord)
                     for start in (interval - 1, interval) if 0 <= start <= len(axis) - 3]
        errors.append(min(estimates))
    return errors


def bound(value, limit_pct, limit_ns):
    return max(abs(value) * limit_pct / 100.0, limit_ns)


def screen(index_1, index_2, table, limit_pct, limit_ns, margin, measured_slew=None):
    """Cells of a table whose centre may miss the bound, as (row, column, axis).

    The estimate at a centre is the sum of the slew and load estimates on the cell's edges. A cell is flagged
    when margin times the estimate exceeds the bound; axis names the larger part, which a refinement would split.
    measured_slew maps (row, column) to an interpolation error measured inside that slew interval at that
    load index; it replaces the slew estimate there where it is larger.
    """
    _check_axis(index_1, "index_1")
    _check_axis(index_2, "index_2")
    if len(table) != len(index_1) or any(len(row) != len(index_2) for row in table):
        raise GridError(f"a table of {len(table)} rows does not fit {len(index_1)} by {len(index_2)} indices")
    along_slew = [midpoint_errors(index_1, [row[column] for row in table]) for column in range(len(index_2))]
    for (row, column), error in (measured_slew or {}).items():
        along_slew[column][row] = max(along_slew[column][row], abs(error))
    along_load = [midpoint_errors(index_2, row) for row in table]
    flagged = []
    for row in range(len(index_1) - 1):
        for column in range(len(index_2) - 1):
            slew_part = max(along_slew[column][row], along_slew[column + 1][row])
            load_part = max(along_load[row][column], along_load[row + 1][column])
            centre = (table[row][column] + table[row][column + 1] + table[row + 1][column] + table[row + 1][column + 1]) / 4
            if margin * (slew_part + load_part) > bound(centre, limit_pct, limit_ns):
                flagged.append((row, column, "slew" if slew_part >= load_part else "load"))
    return flagged


def misses(measured, estimate, limit_pct, limit_ns):
    return abs(estimate - measured) > bound(measured, limit_pct, limit_ns)
