import math

from .points import side_label

HEADER = ("corner,cell,state,gmin_s,leakage_pw,reference_gmin_s,reference_pw,difference_pw,difference_pct,"
          "limit_pw,share_of_limit,passed")


class LeakageError(Exception):
    pass


def settings(config):
    """Reference gmin, relative limit and floor of [leakage], whose types and ranges the configuration reader
    has checked; the reference gmin must lie below the decks' own."""
    values = {key: float(config.data["leakage"][key]) for key in ("reference_gmin", "relative_limit_pct", "floor_pw")}
    if values["reference_gmin"] >= config.measure["gmin"]:
        raise LeakageError(f"{config.path}: [leakage] reference_gmin {values['reference_gmin']:g} is not below "
                           f"[measure] gmin {config.measure['gmin']:g}")
    return values


def leakage_table(states, source, key="leakage_nw"):
    """Leakage in pW of every input state of one cell's states, keyed by the state's `when` label."""
    table = {}
    vectors = states.get("vectors") if isinstance(states, dict) else None
    if not isinstance(vectors, list) or not vectors:
        raise LeakageError(f"{source}: no input states")
    for row in vectors:
        try:
            label = side_label(row["inputs"])
            value = row[key]
        except (KeyError, TypeError, AttributeError):
            raise LeakageError(f"{source}: an input state without inputs or {key}: {row!r}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LeakageError(f"{source}: {key} {value!r} of state {label} is not a number")
        if label in table:
            raise LeakageError(f"{source}: state {label} is given twice")
        table[label] = value * 1e3
    return table


def convergence_rows(corner, cell, leakage, reference, relative_limit_pct, floor_pw):
    """Each state's leakage against its value at the reference gmin; the limit is the larger of the relative
    limit of the reference value and the floor."""
    if set(leakage) != set(reference):
        raise LeakageError(f"{cell} at {corner}: states {sorted(set(leakage) ^ set(reference))} are missing on "
                           f"one side")
    rows = []
    for state in sorted(leakage):
        value, settled = leakage[state], reference[state]
        limit = max(relative_limit_pct / 100 * abs(settled), floor_pw)
        difference = value - settled
        rows.append({"corner": corner, "cell": cell, "state": state, "leakage_pw": value, "reference_pw": settled,
                     "difference_pw": difference,
                     "difference_pct": 100 * difference / settled if settled else math.inf,
                     "limit_pw": limit, "share": abs(difference) / limit, "passed": abs(difference) <= limit})
    return rows


def worst(rows):
    if not rows:
        raise LeakageError("no leakage state was compared")
    return max(rows, key=lambda row: row["share"])


def rows_csv(rows, gmin, reference_gmin):
    lines = [HEADER]
    for row in rows:
        lines.append(f"{row['corner']},{row['cell']},{row['state']},{gmin:g},{row['leakage_pw']:.6g},"
                     f"{reference_gmin:g},{row['reference_pw']:.6g},{row['difference_pw']:.4g},"
                     f"{row['difference_pct']:.4g},{row['limit_pw']:.4g},{row['share']:.3f},"
                     f"{'yes' if row['passed'] else 'no'}")
    return "\n".join(lines) + "\n"


def run_convergence(config, corners, cells):
    """The leakage of every state at each corner against its value at the reference gmin, from the states
    files, which hold both."""
    from .states import netlist_digest
    values = settings(config)
    gmin = config.measure["gmin"]
    rows = []
    for corner in corners:
        for cell in cells:
            path = config.states(corner.name, cell)
            states = config.read_states(corner.name, cell)
            run = (states.get("gmin_s"), states.get("reference_gmin_s"))
            if run != (gmin, values["reference_gmin"]):
                raise LeakageError(f"{path} was simulated at gmin {run[0]!r} and {run[1]!r}, not at {gmin:g} and "
                                   f"{values['reference_gmin']:g}; run its step again")
            if states.get("netlist_sha256") != netlist_digest(config.netlist(corner.name, cell)):
                raise LeakageError(f"{path} is older than its netlist; run its step again")
            rows += convergence_rows(corner.name, cell, leakage_table(states, path),
                                     leakage_table(states, path, "leakage_reference_nw"),
                                     values["relative_limit_pct"], values["floor_pw"])
    return rows, gmin, values
