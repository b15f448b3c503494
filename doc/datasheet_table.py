import argparse
import csv
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
BEGIN = "<!-- ELECTRICAL TABLE: written by doc/datasheet_table.py from a sign-off run; do not edit by hand -->"
END = "<!-- END OF ELECTRICAL TABLE -->"

# SOURCES
# The first integrator is simulated as extracted from its layout wherever a bench holds it,
# as a load in the clock and comparator benches.
EXTRACTED = {"adc", "ota1", "noise", "calibration_short", "clkgen", "comp", "comp_unresolved"}
SOURCE = {"model": "model", "logic": "RTL in Icarus", "flow": "routed logic"}

# PROJECT ROWS
# The project's own rows that the datasheet carries, after the specification's transfer error.
PROJECT_ROWS = ["gain_error", "transfer_error_calibrated"]
AFTER = "transfer_error"


def source(figure):
    bench = figure.split(".")[0]
    if bench in SOURCE:
        return SOURCE[bench]
    if bench == "adc" and figure.startswith("adc.model_"):
        return "model and extracted"
    return "extracted integrator 1, other blocks schematic" if bench in EXTRACTED else "schematic"


# READERS

def read_rows(limits_text):
    rows = tomllib.loads(limits_text).get("spec", [])
    if not rows:
        raise ValueError("the limits file holds no rows")
    return rows


def read_project_rows(config_text, names=PROJECT_ROWS):
    rows = {row["name"]: row for row in tomllib.loads(config_text).get("spec", [])}
    missing = [name for name in names if name not in rows]
    if missing:
        raise ValueError(f"the project configuration lacks the rows {', '.join(missing)}")
    return [dict(rows[name], project=True) for name in names]


def merge_rows(rows, project, after=AFTER):
    names = [row["name"] for row in rows]
    if after not in names:
        raise ValueError(f"the limits file has no row {after} to place the project rows after")
    place = names.index(after) + 1
    return rows[:place] + project + rows[place:]


def read_values(csv_text):
    """{row: {corner: [(where, value)]}} from signoff's values.csv."""
    reader = csv.DictReader(csv_text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ValueError("values.csv lacks its row, where and value columns")
    values = {}
    for record in reader:
        if not record["value"]:
            continue
        corner = record["where"].split()[0]
        if corner not in CORNERS:
            raise ValueError(f"unknown corner in {record['where']!r}")
        values.setdefault(record["row"], {}).setdefault(corner, []).append(
            (record["where"], float(record["value"])))
    return values


# TABLE

def worst(row, entries):
    """The entry that is worst against the row's limit: largest for a max, smallest for a min,
    and nearest to either limit for both."""
    if "max" in row and "min" in row:
        return min(entries, key=lambda entry: min(row["max"] - entry[1], entry[1] - row["min"]))
    if "max" in row:
        return max(entries, key=lambda entry: entry[1])
    if "min" in row:
        return min(entries, key=lambda entry: entry[1])
    raise ValueError(f"{row['name']} has no limit")


def cell(row, entries):
    if not entries:
        return "not run"
    if "max" not in row and "min" not in row:
        low = min(value for _, value in entries)
        high = max(value for _, value in entries)
        return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    where, value = worst(row, entries)
    detail = where.split(" ", 1)[1] if " " in where else ""
    return f"{value:.4g} ({detail})" if detail else f"{value:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts) if parts else "reported"
    return text + (" (stretch)" if row.get("stretch") else "") + (" (project)" if row.get("project") else "")


def table(rows, values, run):
    lines = [f"Figures from the {run}. Each cell is the worst over the runs at that corner, with its "
             "mismatch sample or temperature in brackets. Limits marked project are the project's own, "
             "beyond the specification.", "",
             "| row | what | limit | unit | tt | ss | ff | source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        corners = row.get("corners", CORNERS)
        measured = values.get(row["name"], {})
        cells = [cell(row, measured.get(corner, [])) if corner in corners else "–" for corner in CORNERS]
        about = re.sub(r"\s+", " ", row.get("about", "")).replace("|", "/")
        lines.append(f"| {row['name']} | {about} | {limit(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {source(row['figure'])} |")
    return "\n".join(lines)


def fill(document, text):
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise ValueError("the datasheet lacks one pair of table markers")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{text}\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description="electrical table of the datasheet from a sign-off run")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "ardelt" / "spec" / "values.csv")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "ardelt.limits.toml")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "ardelt.toml")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the table names it")
    arguments = parser.parse_args()
    rows = merge_rows(read_rows(arguments.limits.read_text()), read_project_rows(arguments.config.read_text()))
    values = read_values(arguments.values.read_text())
    arguments.datasheet.write_text(fill(arguments.datasheet.read_text(), table(rows, values, arguments.run)))


if __name__ == "__main__":
    main()
