"""Prints the README's table of results from the run folders of a whole signoff run."""
import re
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


def main(spec_folder):
    spec_folder = Path(spec_folder)
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in rows():
        bench, name = row["figure"].split(".", 1)
        cells = []
        for corner in CORNERS:
            value = figures(spec_folder / bench / corner).get(name)
            cells.append("" if value is None else f"{value:.4g}")
        bound = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {label} | {bound} | {row.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1])
