from types import SimpleNamespace

import pytest

from clockwear.arcs import find_arcs
from clockwear.characterise import CellRun, Screen, assemble, interpolation_misses
from clockwear.measure import MeasureError, Thresholds

CORNER = SimpleNamespace(name="tt_025C_1v80", process="tt", vdd=1.8, temp=25)
SLEWS = [0.1, 0.5, 1.5]
PROBE = 1.075
WEIGHT = (PROBE - 0.5) / (1.5 - 0.5)


def grid(first, second):
    # all entries distinct
    return [[first, second], [first * 1.7, second * 1.6], [first * 3.1, second * 2.9]]


def interpolated(rows, column):
    return rows[1][column] + WEIGHT * (rows[2][column] - rows[1][column])


def test_probe_against_percent_bound():
    rows = grid(0.4, 0.9)
    probe = [interpolated(rows, 0) / 1.049, interpolated(rows, 1) / 1.051]

    assert interpolation_misses(rows, probe, SLEWS, PROBE, 5.0, 2.0)[0] == [1]


def test_probe_against_picosecond_floor():
    # 5% of these delays is about 1 ps, so the 2 ps floor is the bound
    rows = grid(0.010, 0.012)
    probe = [interpolated(rows, 0) + 0.0019, interpolated(rows, 1) + 0.0021]

    assert interpolation_misses(rows, probe, SLEWS, PROBE, 5.0, 2.0)[0] == [1]


# the base corner's bound of 3% of the probe's own value or 1.2 ps: near 100 ps the percent decides (3.09 ps
# above, 2.91 ps below), near 30 ps the floor (3% is 0.94 ps)
@pytest.mark.parametrize("column, offset_ps, missed", [(0, 3.10, True), (0, 3.08, False), (0, -2.92, True),
                                                       (0, -2.90, False), (1, 1.21, True), (1, 1.19, False),
                                                       (1, -1.21, True), (1, -1.19, False)])
def test_probe_against_the_base_bound(column, offset_ps, missed):
    rows = grid(0.1, 0.03)
    rows[1], rows[2] = [0.1, 0.03], [0.1, 0.03]
    probe = [interpolated(rows, 0), interpolated(rows, 1)]
    probe[column] += offset_ps * 1e-3

    assert interpolation_misses(rows, probe, SLEWS, PROBE, 3.0, 1.2)[0] == ([column] if missed else [])
    # the specification's bound of the other corners keeps each of these
    assert interpolation_misses(rows, probe, SLEWS, PROBE, 5.0, 2.0)[0] == []


NOR2 = {0: {"Y": 1}, 1: {"Y": 0}, 2: {"Y": 0}, 3: {"Y": 0}}
SIDES3 = [{"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}]


def make_run(groups, inputs, quiet=None, indices=None, states=None):
    arcs = {"inputs": inputs, "outputs": {"Y": {"function": "(!A)", "groups": groups, "quiet": quiet or {}}}}
    indices = indices or [([0.1, 1.5], [0.001, 0.01])] * len(groups)
    return CellRun(CORNER, "nokit_cell", arcs, Thresholds(), states or {"vectors": []}, indices, [])


def cell_tables(run):
    return assemble(run, Screen(run, (5.0, 2.0)))


def fill(run, delay, slew=None, energy=None):
    for point in run.first_points():
        run.values[point.ident] = {"delay": delay(point), "slew": slew(point) if slew else 0.05,
                                   "energy": energy(point) if energy else 0.01, "input_charge": 0.0036}


@pytest.mark.parametrize("slow_side", [0, 1, 2])
def test_merge_takes_the_slowest_of_three_side_states(slow_side):
    run = make_run([{"related_pin": "A", "timing_sense": "negative_unate", "side_states": SIDES3}], ["A"])
    fill(run, lambda point: 0.3 if point.side == slow_side else 0.1 + 0.01 * point.side,
         slew=lambda point: 0.04 + point.side, energy=lambda point: 0.001 * (point.side + 1))

    tables = cell_tables(run)["timing"]["Y"][0]

    assert tables["cell_fall"] == [[0.3, 0.3], [0.3, 0.3]]
    assert tables["fall_transition"] == [[0.04 + slow_side] * 2] * 2
    assert tables["fall_power"] == [[0.001 * (slow_side + 1)] * 2] * 2


def test_merge_is_entry_by_entry():
    run = make_run([{"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}, {"B": 1}]}],
                   ["A"])
    # side 0 is slower at the light load, side 1 at the heavy one
    fill(run, lambda point: 0.2 if (point.side == 0) == (point.load == 0.001) else 0.1,
         slew=lambda point: 0.05 + point.side)

    tables = cell_tables(run)["timing"]["Y"][0]

    assert tables["cell_fall"] == [[0.2, 0.2], [0.2, 0.2]]
    assert tables["fall_transition"] == [[0.05, 1.05], [0.05, 1.05]]


def test_missing_side_state_value_fails():
    run = make_run([{"related_pin": "A", "timing_sense": "negative_unate", "side_states": SIDES3}], ["A", "B", "C"])
    fill(run, lambda point: 0.1)
    del run.values[run.first_points()[-1].ident]

    with pytest.raises(MeasureError, match="no value for g0s2f"):
        cell_tables(run)


def test_non_unate_pin_gives_two_groups_with_power_conditions():
    # mux2i: Y = !(S ? A1 : A0), inputs A0 A1 S with A0 most significant
    table = {index: {"Y": 1 - (((index >> 1) & 1) if index & 1 else (index >> 2) & 1)} for index in range(8)}
    groups = find_arcs(["A0", "A1", "S"], ["Y"], table)["Y"]["groups"]
    select = [group for group in groups if group["related_pin"] == "S"]

    assert select == [
        {"related_pin": "S", "timing_sense": "negative_unate", "side_states": [{"A0": 0, "A1": 1}]},
        {"related_pin": "S", "timing_sense": "positive_unate", "side_states": [{"A0": 1, "A1": 0}]}]

    run = make_run(groups, ["A0", "A1", "S"])
    fill(run, lambda point: 0.1)
    timing = cell_tables(run)["timing"]["Y"]
    conditions = {(entry["related_pin"], entry["timing_sense"]): entry.get("power_when") for entry in timing}

    assert conditions[("S", "negative_unate")] == "!A0&A1"
    assert conditions[("S", "positive_unate")] == "A0&!A1"
    # pins with one group keep an unconditioned group, as their timing does
    assert conditions[("A0", "negative_unate")] is None
    assert all("when" not in entry for entry in timing)


def test_quiet_states_of_nor2():
    quiet = find_arcs(["A", "B"], ["Y"], NOR2)["Y"]["quiet"]

    assert quiet == {"A": [{"side": {"B": 1}, "level": 0}], "B": [{"side": {"A": 1}, "level": 0}]}


def test_input_power_from_quiet_points():
    quiet = find_arcs(["A", "B"], ["Y"], NOR2)["Y"]["quiet"]
    groups = find_arcs(["A", "B"], ["Y"], NOR2)["Y"]["groups"]
    run = make_run(groups, ["A", "B"], quiet=quiet)
    for point in run.first_points():
        energy = (0.004 if point.input_edge == "rise" else -0.003) + point.slew * 0.001
        run.values[point.ident] = {"energy": energy, "input_charge": 0.0036}
        if point.output_edge:
            run.values[point.ident].update(delay=0.1, slew=0.05)

    pins = cell_tables(run)["pins"]

    assert pins["A"]["internal_power"] == [{"when": "B", "index_1": [0.1, 1.5],
                                            "rise_power": [pytest.approx(0.0041), pytest.approx(0.0055)],
                                            "fall_power": [pytest.approx(-0.0029), pytest.approx(-0.0015)]}]


def test_assemble_fails_without_a_transient_on_a_pin():
    run = make_run([{"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]}], ["A", "B"])
    fill(run, lambda point: 0.1)

    with pytest.raises(MeasureError, match="pin B"):
        cell_tables(run)


def curved_run(curvature):
    """One group whose delay bends along the slew axis; every other quantity is flat."""
    group = {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]}
    run = make_run([group], ["A"], indices=[([0.0, 1.0, 2.0], [0.001, 0.002, 0.003])])

    def values(point):
        return {"delay": 0.1 + curvature * point.slew ** 2 + point.load, "slew": 0.05, "energy": 0.01,
                "input_charge": 0.0036}

    return run, values


@pytest.mark.parametrize("curvature, added", [(0.06, True), (0.02, False)])
def test_a_missed_centre_adds_its_row(curvature, added):
    # a slew interval's centre lies curvature / 4 below its chord: 15 ps misses 5% of the first centre's
    # 0.117 ns, and 5 ps stays inside 5% of 0.107 ns
    run, values = curved_run(curvature)
    screen = Screen(run, (5.0, 2.0))
    for point in run.first_points():
        run.values[point.ident] = values(point)

    centres = screen.centre_points(2.0)
    for point in centres:
        run.values[point.ident] = values(point)
    screen.judge_centres()

    assert all(point.slew in (0.5, 1.5) for point in centres)
    assert (0.5 in run.axes[0][0]) is added
    assert bool(run.fill_points()) is added
    assert run.axes[0][1] == [0.001, 0.002, 0.003]
    assert {probe["kind"] for probe in screen.probes} == {"centre"}


@pytest.mark.parametrize("limits, added", [((5.0, 2.0), False), ((3.0, 1.2), True)])
def test_the_run_probes_at_its_own_bound(limits, added):
    # the first slew interval's centre lies 5 ps under its chord of 0.1185 ns: 4.2%, inside 5% and past 3%
    run, values = curved_run(0.02)
    screen = Screen(run, limits)
    for point in run.first_points():
        run.values[point.ident] = values(point)

    for point in screen.centre_points(2.0):
        run.values[point.ident] = values(point)
    screen.judge_centres()
    for point in run.fill_points():
        run.values[point.ident] = values(point)

    assert (0.5 in run.axes[0][0]) is added
    assert assemble(run, screen)["screen_limits"] == {"pct": limits[0], "ps": limits[1]}


def bumped_screen(bump_ns):
    """Delay linear in slew on the grid, off the chord by bump_ns at the planned 1.075 ns row only."""
    group = {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]}
    arcs = {"inputs": ["A"], "outputs": {"Y": {"function": "(!A)", "groups": [group], "quiet": {}}}}
    run = CellRun(CORNER, "nokit_cell", arcs, Thresholds(), {"vectors": []}, [([0.1, 0.65, 1.5], [0.001, 0.002])],
                  [1.075])
    screen = Screen(run, (3.0, 1.2))
    for point in run.first_points():
        delay = 0.1 + 0.1 * point.slew + (bump_ns if point.slew == 1.075 else 0.0)
        run.values[point.ident] = {"delay": delay, "slew": 0.05, "energy": 0.01, "input_charge": 0.0036}
    screen.judge_rows()
    return screen


@pytest.mark.parametrize("bump_ns, flagged", [(0.0045, True), (0.0025, False)])
def test_a_dropped_row_tells_the_screen_its_error(bump_ns, flagged):
    # 4.5 ps is 2.2% of 0.2075 ns, inside 3% so the row goes, but twice it passes 3%; 2.5 ps twice does not
    screen = bumped_screen(bump_ns)

    centres = screen.centre_points(2.0)

    assert screen.run.axes[0][0] == [0.1, 0.65, 1.5]
    assert screen.measured_slew(0, "cell_fall") == {(1, 0): pytest.approx(bump_ns), (1, 1): pytest.approx(bump_ns)}
    assert {point.slew for point in centres} == ({1.075} if flagged else set())


def test_a_split_interval_drops_the_row_error():
    screen = bumped_screen(0.0045)
    screen.run.axes[0] = ([0.1, 0.65, 0.9, 1.5], screen.run.axes[0][1])

    assert screen.measured_slew(0, "cell_fall") == {}

