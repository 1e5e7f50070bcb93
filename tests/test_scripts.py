import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from clockwear.measure import Thresholds

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"


def load(name):
    spec = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the scripts are run by hand and no step calls them, so a moved or changed name shows only here
@pytest.mark.parametrize("name", ["draw_unseen", "gmin_sweep", "pfet_vt", "print_step", "ring_study"])
def test_script_imports(name):
    assert callable(load(name).main)


def test_print_step_runs_the_grid_of_a_cell(tmp_path, monkeypatch):
    script = load("print_step")
    group = {"related_pin": "A", "timing_sense": "negative_unate", "side_states": [{"B": 0}]}
    arcs = {"inputs": ["A", "B"], "outputs": {"Y": {"function": "(!(A|B))", "groups": [group],
                                                    "quiet": {"A": [{"side": {"B": 1}, "level": 0}]}}}}
    config = SimpleNamespace(measure={}, build=tmp_path, grid={"extra_slew_ns": [1.075]},
                             kit_path=lambda *_, **__: None, read_states=lambda *_: {"vectors": []})
    monkeypatch.setattr(script, "kitlib", SimpleNamespace(header=lambda _: None))
    monkeypatch.setattr(script, "Thresholds", SimpleNamespace(from_header=lambda _: Thresholds()))
    monkeypatch.setattr(script, "plan_cell", lambda *_: (arcs, [([0.1, 0.65, 1.5], [0.001, 0.01])]))
    monkeypatch.setattr(script, "simulate", lambda _, __, plans: [{point.ident: point.slew for point in plans[0][3]}])
    monkeypatch.setattr(script, "point_values", lambda point, raw, *_: {"delay": raw, "slew": raw})

    points, values, _ = script.run(config, SimpleNamespace(name="tt_025C_1v80", kit_corner="tt_025C_1v80"),
                                   "nokit_cell", 0.004, 1)

    # both edges at four slews, the planned 1.075 ns row among them, and two loads; no quiet point
    assert len(points) == 2 * 4 * 2
    assert {point.slew for point in points} == {0.1, 0.65, 1.075, 1.5}
    assert values[points[0].ident] == {"delay": 0.1, "slew": 0.1}


@pytest.mark.parametrize("order", [1, -1], ids=["furthest first", "furthest last"])
def test_gmin_sweep_names_the_furthest_point(order):
    script = load("gmin_sweep")
    idents = ["p", "q"][::order]
    reference = {"p": {"delay": 0.100}, "q": {"delay": 0.050}}
    values = {"p": {"delay": 0.1006}, "q": {"delay": 0.0504}}

    # p moves 0.6 ps (0.6%), q 0.4 ps (0.8%), so q is the furthest in percent
    percent, picoseconds, ident = script.largest_change({name: values[name] for name in idents},
                                                        {name: reference[name] for name in idents}, "delay")

    assert (ident, percent, picoseconds) == ("q", pytest.approx(0.8), pytest.approx(0.4))


def test_gmin_sweep_runs_of_other_points_fail():
    with pytest.raises(ValueError, match="different points"):
        load("gmin_sweep").largest_change({"p": {"delay": 1.0}}, {"q": {"delay": 1.0}}, "delay")


def test_ring_study_splits_the_stated_shifts_by_stage():
    script = load("ring_study")
    shifts = {"stage1": {"X3": 0.1}, "stage2": {"X3": 0.1}, "stage3": {"X3": 0.1}, "buffer": {"X0": 0.0}}
    zero = {instance: {name: 0.0 for name in members} for instance, members in shifts.items()}

    first = script.split_shifts(shifts, zero, [1])
    others = script.split_shifts(shifts, zero, [2, 3])

    assert first == {"stage1": {"X3": 0.1}, "stage2": {"X3": 0.0}, "stage3": {"X3": 0.0}, "buffer": {"X0": 0.0}}
    assert others == {"stage1": {"X3": 0.0}, "stage2": {"X3": 0.1}, "stage3": {"X3": 0.1}, "buffer": {"X0": 0.0}}
    assert zero["stage1"] == {"X3": 0.0}
