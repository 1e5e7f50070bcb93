import pytest

from clockwear.grid import GridError, bilinear, linear, midpoint_errors, misses, screen

SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.005, 0.09]
# every entry differs, so a swapped axis or interval shows
TABLE = [[0.011, 0.023, 0.310],
         [0.027, 0.041, 0.352],
         [0.305, 0.337, 0.702]]


def test_bilinear_in_the_last_interval_of_both_axes():
    slew, load = 1.2, 0.07
    across = (1.2 - 0.1) / (1.5 - 0.1)
    down = (0.07 - 0.005) / (0.09 - 0.005)
    low = 0.041 + down * (0.352 - 0.041)
    high = 0.337 + down * (0.702 - 0.337)

    assert bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(low + across * (high - low))


def test_bilinear_off_the_grid_in_the_first_interval():
    across = (0.04 - 0.01) / (0.1 - 0.01)
    down = (0.002 - 0.0005) / (0.005 - 0.0005)
    low = 0.011 + down * (0.023 - 0.011)
    high = 0.027 + down * (0.041 - 0.027)

    assert bilinear(SLEWS, LOADS, TABLE, 0.04, 0.002) == pytest.approx(low + across * (high - low))


@pytest.mark.parametrize("slew, load", [(0.009, 0.001), (0.1, 0.0901), (1.6, 0.01)])
def test_bilinear_outside_the_table_fails(slew, load):
    with pytest.raises(GridError, match="outside"):
        bilinear(SLEWS, LOADS, TABLE, slew, load)


def test_midpoint_errors_of_a_parabola_are_exact():
    axis = [0.0, 1.0, 3.0, 4.0]

    errors = midpoint_errors(axis, [x * x for x in axis])

    # the chord of x^2 over [a, b] lies (b - a)^2 / 4 above it at the middle
    assert errors == pytest.approx([0.25, 1.0, 0.25])


def test_a_bend_at_a_point_spares_the_interval_beyond_it():
    errors = midpoint_errors([0.0, 1.0, 2.0, 3.0], [1.0, 0.0, 1.0, 2.0])

    # the first interval has one parabola only, so its estimate stays cautious
    assert errors == pytest.approx([0.25, 0.0, 0.0])


def parabola_rows(curvature):
    return [[1.0 + curvature * slew * slew + 0.001 * column for column in range(3)] for slew in (0.0, 1.0, 2.0)]


@pytest.mark.parametrize("curvature, flagged", [(0.1055, [(0, 0, "slew"), (0, 1, "slew")]), (0.105, [])])
def test_screen_just_past_the_bound(curvature, flagged):
    # estimate c/4 on the first slew interval; twice it passes 5% of its centre, 1 + c/2, above c = 0.10526
    assert screen([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], parabola_rows(curvature), 5.0, 0.002, 2.0) == flagged


def test_screen_names_the_larger_part_in_both_orders():
    rows = parabola_rows(0.5)
    columns = [list(column) for column in zip(*rows)]

    by_slew = screen([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], rows, 5.0, 0.002, 2.0)
    by_load = screen([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], columns, 5.0, 0.002, 2.0)

    assert {axis for _, _, axis in by_slew} == {"slew"}
    assert {axis for _, _, axis in by_load} == {"load"}
    assert sorted((row, column) for row, column, _ in by_load) == sorted((column, row) for row, column, _ in by_slew)


def test_screen_uses_the_picosecond_floor():
    # 5% of 10 ps is 0.5 ps, so only the 2 ps floor keeps an estimate of 0.9 ps unflagged
    rows = [[0.010 + 0.0036 * slew * slew + 0.0001 * column for column in range(3)] for slew in (0.0, 1.0, 2.0)]

    assert screen([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], rows, 5.0, 0.002, 2.0) == []
    assert screen([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], rows, 5.0, 0.0017, 2.0) != []


@pytest.mark.parametrize("measured, estimate, expected", [
    (0.100, 0.1051, True), (0.100, 0.1049, False),
    (0.100, 0.0949, True), (0.100, 0.0951, False),
    (0.010, 0.0121, True), (0.010, 0.0119, False),
])
def test_misses_just_past_each_bound(measured, estimate, expected):
    assert misses(measured, estimate, 5.0, 0.002) is expected


@pytest.mark.parametrize("index_1, index_2, table, message", [
    ([0.1, 0.1, 1.5], LOADS, TABLE, "increasing"),
    ([0.1], LOADS, TABLE[:1], "two or more"),
    (SLEWS, LOADS, TABLE[:2], "does not fit"),
    (SLEWS, LOADS, [row[:2] for row in TABLE], "does not fit"),
])
def test_garbled_table_fails(index_1, index_2, table, message):
    with pytest.raises(GridError, match=message):
        screen(index_1, index_2, table, 5.0, 0.002, 2.0)


def test_values_that_do_not_fit_the_axis_fail():
    with pytest.raises(GridError, match="3 values on an axis of 4"):
        midpoint_errors([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 4.0])


AXIS = [0.01, 0.1, 1.5]
VALUES = [0.2, 0.5, 0.3]


def test_linear_off_the_grid_in_the_last_interval():
    # 0.5 + (1.2 - 0.1) / 1.4 * (0.3 - 0.5)
    assert linear(AXIS, VALUES, 1.2) == pytest.approx(0.5 - 0.2 * 1.1 / 1.4)


def test_linear_off_the_grid_in_the_first_interval():
    assert linear(AXIS, VALUES, 0.04) == pytest.approx(0.2 + 0.3 * 0.03 / 0.09)


@pytest.mark.parametrize("value", [0.0099, 1.5001])
def test_linear_just_outside_the_axis_fails(value):
    with pytest.raises(GridError, match="outside"):
        linear(AXIS, VALUES, value)


def test_linear_with_too_few_values_fails():
    with pytest.raises(GridError, match="2 values on an axis of 3"):
        linear(AXIS, VALUES[:2], 0.5)


def test_the_screen_takes_the_larger_of_estimate_and_measurement():
    # each slew interval's estimate is 37.5 ps against bounds of 57.5 ps and 75 ps (5% of the centres)
    index_1, index_2 = [0.0, 1.0, 2.0], [0.0, 1.0]
    table = [[1.0, 1.1], [1.2, 1.3], [1.7, 1.8]]

    assert screen(index_1, index_2, table, 5.0, 0.001, 1.0) == []
    assert screen(index_1, index_2, table, 5.0, 0.001, 1.0, {(1, 0): 0.001}) == []
    assert screen(index_1, index_2, table, 5.0, 0.001, 1.0, {(1, 0): 0.074}) == []
    assert screen(index_1, index_2, table, 5.0, 0.001, 1.0, {(1, 0): -0.076}) == [(1, 0, "slew")]
    assert screen(index_1, index_2, table, 5.0, 0.001, 1.0, {(0, 1): 0.058}) == [(0, 0, "slew")]
