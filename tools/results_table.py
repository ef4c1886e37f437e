"""Prints the README's table of results from the run folders of a whole signoff run."""
import re
import statistics
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow", "slow_cold", "fast"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


def rows():
    found = []
    for path in ("signoff/frontend.limits.toml", "signoff/frontend.toml"):
        found += tomllib.loads(Path(path).read_text()).get("spec", [])
    return found


def figures(folder):
    values = {}
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip('"'))
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def sampled(folder, corner, name):
    """Sample standard deviation over the mismatch samples, the largest over the 'at' points."""
    spreads = []
    for base in [corner] + [path.name for path in folder.glob(f"{corner}_*") if "_sample_" not in path.name]:
        values = [value for value in (figures(path).get(name) for path in folder.glob(f"{base}_sample_*"))
                  if value is not None]
        if len(values) > 1:
            spreads.append(statistics.stdev(values))
    return f"{max(spreads):.4g}" if spreads else ""


def main(spec_folder):
    spec_folder = Path(spec_folder)
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in rows():
        bench, name = row["figure"].split(".", 1)
        cells = []
        if row.get("samples"):
            cells = [sampled(spec_folder / bench, corner, name) if corner in row.get("corners", CORNERS) else ""
                     for corner in CORNERS]
            bound = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
            print(f"| {row['name']} ({row.get('statistic', 'every sample')}) | {bound} | {row.get('unit', '')} | "
                  + " | ".join(cells) + " |")
            continue
        for corner in CORNERS:
            # a row with an 'at' list runs in one folder per point, CORNER_PARAM_VALUE; the worst is shown
            folders = [spec_folder / bench / corner] + sorted(
                path for path in (spec_folder / bench).glob(f"{corner}_*")
                if "_sample_" not in path.name and not path.name.startswith(f"{corner}_cold"))
            values = [value for value in (figures(folder).get(name) for folder in folders) if value is not None]
            if not values:
                cells.append("")
                continue
            value = max(values) if "max" in row else min(values)
            cells.append(f"{value:.4g}")
        bound = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {label} | {bound} | {row.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1])
