import csv
import json
import statistics
from pathlib import Path

TABLE_EDGE = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}


class ReportError(Exception):
    pass


def reference_errors(path):
    """Percent errors of the project's tables against the kit's, from signoff's reference CSV."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no reference table at {path}; run signoff first")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"cell", "arc", "table", "index", "own_ps", "kit_ps"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise ReportError(f"{path}: expected the columns {sorted(needed)}, found {reader.fieldnames}")
        for number, row in enumerate(reader, start=2):
            if row["table"] not in TABLE_EDGE:
                raise ReportError(f"{path}:{number}: unknown table {row['table']!r}")
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except ValueError:
                raise ReportError(f"{path}:{number}: unreadable values {row['own_ps']!r}, {row['kit_ps']!r}") from None
            if kit == 0:
                raise ReportError(f"{path}:{number}: the kit's entry is zero")
            rows.append({**row, "error_pct": abs(own / kit - 1) * 100})
    if not rows:
        raise ReportError(f"{path}: no entries")
    return rows


def medians(rows):
    """Pooled median error, and the medians per edge, per table and per cell."""
    result = {"pooled": (statistics.median(row["error_pct"] for row in rows), len(rows))}
    for key, label in (("edge", "edge"), ("table", "table"), ("cell", "cell")):
        groups = {}
        for row in rows:
            name = TABLE_EDGE[row["table"]] if key == "edge" else row[key]
            groups.setdefault(name, []).append(row["error_pct"])
        result[label] = {name: (statistics.median(values), len(values)) for name, values in sorted(groups.items())}
    return result


def worst_arcs_item(report_path):
    """The arcs item of signoff's report whose table lies furthest from ngspice, in percent."""
    report = json.loads(Path(report_path).read_text())
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"{report_path}: no arcs check in the report") from None
    worst = None
    for item in items:
        if "table_ps" not in item:
            continue
        for simulated in item["ngspice_ps"]:
            error = abs(item["table_ps"] / simulated - 1) * 100
            if worst is None or error > worst[1]:
                worst = (item["name"], error, item["table_ps"], simulated)
    if worst is None:
        raise ReportError(f"{report_path}: the arcs check has no delay or slew item")
    return worst


def kit_report(signoff_dir, corners):
    lines = ["corner,group,name,median_error_pct,entries"]
    for corner in corners:
        summary = medians(reference_errors(Path(signoff_dir) / "models" / f"reference.{corner}.csv"))
        value, count = summary["pooled"]
        lines.append(f"{corner},pooled,all,{value:.2f},{count}")
        for group in ("edge", "table", "cell"):
            for name, (value, count) in summary[group].items():
                lines.append(f"{corner},{group},{name},{value:.2f},{count}")
    name, error, table, simulated = worst_arcs_item(Path(signoff_dir) / "report.json")
    return "\n".join(lines) + "\n", f"worst arcs item: {name}, {error:.2f}% ({table:.2f} ps against {simulated:.2f} ps)"
