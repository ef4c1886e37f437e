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


def points(folder, corner):
    """A corner's run folders: the corner itself, or one per point of a row's 'at' list (CORNER_PARAM_VALUE)."""
    pattern = re.compile(rf"{re.escape(corner)}(_(?!sample_)[a-z]+_[-+0-9.e]+)*")
    return sorted(path for path in folder.glob(f"{corner}*") if pattern.fullmatch(path.name))


def worst(row, folder, corner, name):
    values = [value for value in (figures(path).get(name) for path in points(folder, corner)) if value is not None]
    if not values:
        return None
    return max(values) if "max" in row else min(values)


def sampled(folder, corner, name):
    """Sample standard deviation over the mismatch samples, the largest over the 'at' points."""
    spreads = []
    for point in points(folder, corner):
        values = [value for value in (figures(path).get(name) for path in folder.glob(f"{point.name}_sample_*"))
                  if value is not None]
        if len(values) > 1:
            spreads.append(statistics.stdev(values))
    return max(spreads) if spreads else None


def main(spec_folder):
    spec_folder = Path(spec_folder)
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in rows():
        bench, name = row["figure"].split(".", 1)
        if row.get("samples"):
            label = f"{row['name']} ({row.get('statistic', 'every sample')})"
            values = [sampled(spec_folder / bench, corner, name) if corner in row.get("corners", CORNERS) else None
                      for corner in CORNERS]
        else:
            label = row["name"] + (" (stretch)" if row.get("stretch") else "")
            values = [worst(row, spec_folder / bench, corner, name) for corner in CORNERS]
        cells = ["" if value is None else f"{value:.4g}" for value in values]
        bound = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        print(f"| {label} | {bound} | {row.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1])
