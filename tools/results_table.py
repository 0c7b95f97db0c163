#!/usr/bin/env python3
"""Generates the README's results tables from a sign-off run's spec/values.csv files.

Usage: tools/results_table.py BUILD_SIGNOFF_DIR
BUILD_SIGNOFF_DIR holds one folder per configuration (goalder, passives, fast_cold and each drawn
leaf), as signoff run leaves them under build/signoff/.
"""
import csv
import fnmatch
import pathlib
import sys
import tomllib

CONFIGS = ["goalder", "passives", "fast_cold", "gd_tnet", "gd_ea", "gd_mirror", "gd_pass", "gd_fvf", "gd_trim", "gd_rsw", "gd_bias"]
LOCK_CORNERS = ["tt", "ss_cold", "ff_hot"]


def load_rows(config_path):
    """Rows of a configuration and of every file it includes, in file order."""
    config = tomllib.loads(config_path.read_text())
    rows = []
    included = config.get("include")
    if included:
        for name in [included] if isinstance(included, str) else included:
            rows += load_rows(pathlib.Path(name))[0]
    rows += config.get("spec", [])
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    if config.get("library", {}).get("layout"):
        drawn |= set(config["library"].get("cells", []))
    return rows, drawn, config.get("library", {}).get("cells", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("statistic"):
        text += f", {row['statistic']}"
    return text


def number(text):
    value = float(text)
    return f"{value:.5g}"


def margin(value, row):
    """Distance of a value inside its row's nearer limit (negative outside it)."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else 0.0


def read_values(path, limits=None):
    """Each row's value at each corner. Where a row has several values at one corner (one for
    each of its at= settings, for example both extreme trim codes), the one nearest its limit
    stands for that corner."""
    limits = limits or {}
    if not path.is_file():
        raise SystemExit(f"results_table: no {path}; run signoff run first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise SystemExit(f"results_table: {path} lacks the columns {sorted(missing)}")
        for record in reader:
            corner = record["where"].split(",")[0].split()[0]
            value = float(record["value"])
            row = limits.get(record["row"], {})
            held = values.setdefault(record["row"], {}).get(corner)
            if held is not None and margin(held[0], row) <= margin(value, row):
                continue
            values[record["row"]][corner] = (value, record["unit"])
    return {name: {corner: (number(value), unit) for corner, (value, unit) in by_corner.items()}
            for name, by_corner in values.items()}


def pending_keys():
    path = pathlib.Path("signoff/pending")
    if not path.is_file():
        raise SystemExit("results_table: no signoff/pending")
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip()]


def view(row, drawn, cells):
    bench = row["figure"].split(".")[0]
    if bench == "rules":
        return "layout (GDS)"
    if bench == "model":
        return "model against the whole circuit"
    if bench == "ctrl":
        return "RTL (Icarus)"
    if bench == "flow":
        return "routed controller"
    if row.get("cell") in drawn or (cells and set(cells) <= drawn):
        return "extracted"
    return "extracted but " + ", ".join(sorted(set(cells) - drawn))


def table(name, root):
    rows, drawn, cells = load_rows(pathlib.Path("signoff") / f"{name}.toml")
    values = read_values(root / name / "spec" / "values.csv", {row["name"]: row for row in rows})
    corners = list(LOCK_CORNERS)
    for row in rows:
        for corner in row.get("corners", []):
            if corner not in corners:
                corners.append(corner)
    corners = [c for c in corners if any(c in values.get(r["name"], {}) for r in rows)]

    lines = ["| row | bench | limit | " + " | ".join(corners) + " | unit | view |",
             "|---" * (len(corners) + 5) + "|"]
    for row in rows:
        measured = values.get(row["name"], {})
        unit = row.get("unit", "")
        bench = row["figure"].split(".")[0]
        if not measured:
            key = f"{name}:spec:{row['name']}"
            pending = any(fnmatch.fnmatchcase(key, pattern) for pattern in pending_keys())
            cells_text = ["open (signoff/pending)" if pending else "no figure"] + [""] * (len(corners) - 1)
            lines.append(f"| {row['name']} | {bench} | {limit_text(row)} | " + " | ".join(cells_text)
                         + f" | {unit} | |")
            continue
        cells_text = [measured.get(corner, ("", ""))[0] for corner in corners]
        lines.append(f"| {row['name']} | {bench} | {limit_text(row)} | " + " | ".join(cells_text)
                     + f" | {unit} | {view(row, drawn, cells)} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: tools/results_table.py BUILD_SIGNOFF_DIR")
    root = pathlib.Path(sys.argv[1])
    for name in CONFIGS:
        print(f"### {name}\n")
        print(table(name, root))
        print()


if __name__ == "__main__":
    main()
