# ------------------------------------------------------------
# characteristics.py : rows of both configurations and their limits
# ------------------------------------------------------------
import re

import numpy as np

from doc.datasheet import DatasheetError
from doc.datasheet.markdown import SECTIONS, number, table
from doc.datasheet.run import netlist_source, read_values, row_status


def worst(values, bound):
    """(where, value) farthest toward the limit: greatest for a max row, least for a min row."""
    if not values:
        raise DatasheetError("no values to take the worst of")
    if bound == "max":
        return max(values, key=lambda item: item[1])
    if bound == "min":
        return min(values, key=lambda item: item[1])
    raise ValueError(f"bound must be 'max' or 'min', not {bound!r}")


def nearest_edge(values, low, high):
    """(where, value) nearest either edge of a window row's limits."""
    if not values:
        raise DatasheetError("no values to take the worst of")
    return min(values, key=lambda item: min(item[1] - low, high - item[1]))


def bound_of(spec):
    if "max" in spec:
        return "max"
    if "min" in spec:
        return "min"
    raise DatasheetError(f"row {spec['name']} has no limit")


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def short_about(text):
    """The row's description without its trailing note on the netlist."""
    return re.sub(r"\s*\((transistors|extracted QVCO|schematic[^)]*|transistors, extracted QVCO)\)$",
                  "", text)


def spec_rows(run, config_name, config, report):
    """One line of the results table for every row of a configuration."""
    values = read_values(run, config_name)
    statuses = row_status(report)
    rows = []
    for spec in config.get("spec", []):
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        found = values.get(name, [])
        if spec.get("samples"):
            found = [item for item in found if "sample" in item[0]]
        else:
            found = [item for item in found if "sample" not in item[0]]
        status, reason = statuses.get(name, ("not run", "no result in the report"))
        line = {"config": config_name, "name": name, "about": spec.get("about", ""),
                "limit": limit_text(spec), "unit": spec.get("unit", ""),
                "stretch": bool(spec.get("stretch")), "bench": bench, "reason": reason}
        if not found:
            line |= {"typical": None, "worst": None, "where": None, "status": "not run",
                     "source": "model" if bench == "model" else None}
            rows.append(line)
            continue

        if "min" in spec and "max" in spec:
            where, value = nearest_edge(found, spec["min"], spec["max"])
        else:
            where, value = worst(found, bound_of(spec))
        recorded = report["figures"].get(f"spec.{name}")
        if recorded is not None and not np.isclose(recorded, value, rtol=1e-4, atol=1e-9):
            raise DatasheetError(f"row {name}: worst of values.csv is {value:g} at {where}, "
                                 f"the report says {recorded:g}")
        if spec.get("samples"):
            typical = float(np.mean([item[1] for item in found]))
        else:
            typical = dict(found).get("tt")
        line |= {"typical": typical, "worst": value, "where": where,
                 "status": {"pass": "met", "fail": "not met"}.get(status, status),
                 "source": netlist_source(run, config_name, bench)}
        if bench == "flow":
            line["source"] = "routed layout"
        if bench == "model":
            # the model bench compares the model with the extracted receiver
            line["source"] = "model" if name == "iip3" else f"model and {line['source']}"
        rows.append(line)
    return rows


def check_rows(report, config_name):
    """Lines for signoff's own layout checks (DRC, LVS, extraction)."""
    names = {"drc": "DRC, KLayout and Magic decks", "lvs": "LVS against the schematic",
             "pex": "capacitance extraction"}
    rows = []
    for key, about in names.items():
        check = report["checks"].get(key)
        if not check or check.get("status") == "n/a":
            continue
        text = "; ".join(item.get("text", "") for item in check.get("items", []))
        rows.append({"config": config_name, "name": key, "about": about, "text": text,
                     "status": "met" if check["status"] == "pass" else check["status"]})
    return rows


def section(sheet):
    rows = (spec_rows(sheet.run, "rx", sheet.rx_config, sheet.rx_report)
            + spec_rows(sheet.run, "qvco", sheet.qvco_config, sheet.qvco_report))
    samples = max(spec.get("samples", 0) for spec in sheet.rx_config["spec"])
    out = [SECTIONS[3], "",
           "The table below gives every row of `signoff/rx.toml` (with its locked limits) and "
           f"of `signoff/qvco.toml`. The typical column is the value at tt, or the mean of the "
           f"{samples} mismatch samples for a mismatch row, and the worst column is the value "
           "nearest the limit over every corner or sample that the row is judged at.", ""]
    lines = []
    for row in rows:
        status = row["status"] + (" (stretch)" if row["stretch"] else "")
        where = (row["where"] or "-").replace("tt sample", "tt, sample")
        lines.append((f"{row['config']}:{row['name']}", short_about(row["about"]), row["limit"],
                      number(row["typical"]), number(row["worst"]), where,
                      row["source"] or "-", status))
    out += table(("Row", "Description", "Limit", "Typical", "Worst", "Worst at", "Source",
                  "Status"), lines) + [""]

    not_run = [row for row in rows if row["status"] == "not run"]
    if not_run:
        out += ["The rows below have no figure yet. The reason for each is the one that the "
                "sign-off report gives.", ""]
        out += table(("Row", "Reason"), [(f"{row['config']}:{row['name']}", row["reason"])
                                         for row in not_run]) + [""]
    layout_rows = check_rows(sheet.qvco_report, "qvco")
    if layout_rows:
        out += ["The layout checks of the drawn QVCO core in `signoff/qvco.toml` are given "
                "below.", ""]
        out += table(("Check", "Result", "Status"),
                     [(row["about"], row["text"], row["status"]) for row in layout_rows]) + [""]
    verdicts = (sheet.rx_report["verdict"], sheet.qvco_report["verdict"])
    out += [f"The receiver's verdict is {verdicts[0]} and the drawn core's is {verdicts[1]}."]
    if "OPEN" in verdicts:
        out[-1] += " OPEN means that every row not met or not run is on `signoff/pending`."
    return out + [""]
