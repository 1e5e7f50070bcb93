import json

import pytest

from clockwear.report import ReportError, medians, reference_errors, worst_arcs_item

CASES = "tests/cases"


def test_medians_against_worked_figures():
    rows = reference_errors(f"{CASES}/reference_small.csv")
    summary = medians(rows)

    # errors 10, 20, 1, 20, 4, 3 percent
    assert summary["pooled"] == (pytest.approx(7.0), 6)
    assert summary["edge"]["rise"] == (pytest.approx(20.0), 3)
    assert summary["edge"]["fall"] == (pytest.approx(3.0), 3)
    assert summary["table"]["cell_rise"] == (pytest.approx(15.0), 2)
    assert summary["cell"]["cell_b"] == (pytest.approx(3.5), 2)


def test_swapped_edge_changes_the_edge_medians():
    rows = reference_errors(f"{CASES}/reference_small.csv")
    for row in rows:
        row["table"] = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
                        "rise_transition": "fall_transition", "fall_transition": "rise_transition"}[row["table"]]
    summary = medians(rows)
    assert summary["edge"]["fall"][0] == pytest.approx(20.0)
    assert summary["edge"]["rise"][0] == pytest.approx(3.0)


def test_missing_reference_table_fails(tmp_path):
    with pytest.raises(ReportError, match="no reference table"):
        reference_errors(tmp_path / "reference.nokit.csv")


@pytest.mark.parametrize("text, message", [
    ("cell,arc,table\ncell_a,A-Y,cell_rise\n", "expected the columns"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\ncell_a,A-Y,combinational,cell_rise,0 0,abc,100\n", "unreadable"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\ncell_a,A-Y,combinational,rise_power,0 0,1,1\n", "unknown table"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\ncell_a,A-Y,combinational,cell_rise,0 0,1,0\n", "zero"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\n", "no entries"),
])
def test_garbled_reference_table_fails(tmp_path, text, message):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        reference_errors(path)


def arcs_report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arcs_item_in_both_orders(tmp_path, order):
    items = [{"name": "small", "table_ps": 101.0, "ngspice_ps": [100.0]},
             {"name": "large", "table_ps": 96.0, "ngspice_ps": [100.0]},
             {"name": "energy", "status": "pass"}][::order]
    name, error, table, simulated = worst_arcs_item(arcs_report(tmp_path, items))
    assert name == "large"
    assert error == pytest.approx(4.0)


def test_report_without_arcs_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {}}))
    with pytest.raises(ReportError, match="no arcs check"):
        worst_arcs_item(path)
    with pytest.raises(ReportError, match="no delay or slew item"):
        worst_arcs_item(arcs_report(tmp_path, [{"name": "energy"}]))
