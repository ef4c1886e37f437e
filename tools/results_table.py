"""Prints the README's table of results from a signoff run's spec/values.csv."""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow", "slow_cold", "fast"]
VIEWS = {"schematic": "schematic", "model": "model"}


def rows():
    found = []
    for path in ("signoff/frontend.limits.toml", "signoff/frontend.toml"):
        found += tomllib.loads(Path(path).read_text()).get("spec", [])
    return found


def limit(row):
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def main(values_path):
    values = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = (float(record["value"]), record["netlist"])
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | View |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows():
        cells, views = [], set()
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if found:
                cells.append(f"{found[0]:.4g}")
                views.add(found[1])
            else:
                cells.append("")
        view = ", ".join(sorted(views)) if views else "not measured"
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {view} |")


if __name__ == "__main__":
    main(sys.argv[1])
