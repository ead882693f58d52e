"""Prints the results table of the README or the datasheet from sign-off runs' spec/values.csv."""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def rows():
    order = {}
    for name in ("signoff/boctune.limits.toml", "signoff/boctune.toml", "signoff/vco_core.toml",
                 "signoff/vco_buffer.toml", "signoff/vco_divider.toml"):
        with open(ROOT / name, "rb") as file:
            for row in tomllib.load(file).get("spec", []):
                order[row["name"]] = row
    return order


def limit(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return f"{text} {unit}".strip()


# what each bench simulates
DRAWN = "extracted core and buffer"
VIEWS = {"model": f"model and {DRAWN}", "bandsel": "logic on the model", "flow": "routed logic",
         "divider": "extracted buffer and divider", "chain": "extracted core, buffer and divider",
         "core": "extracted core, schematic buffer", "buffer": "extracted buffer", "divider_alone": "extracted divider"}


SEARCH_FIGURES = {"model.search_outside"}


def view(row):
    if row["figure"] in SEARCH_FIGURES:
        return VIEWS["bandsel"]
    return VIEWS.get(row["figure"].split(".")[0], DRAWN)


def read(runs):
    """Figures by row and corner with their runs; a later run replaces an earlier one's corner of a row."""
    figures = {}
    for label, path in runs:
        with open(path) as file:
            found = {}
            for entry in csv.DictReader(file):
                corner = entry["where"].split()[0]
                found.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
        for name, corners in found.items():
            entry = figures.setdefault(name, {"runs": [], "corners": {}})
            entry["corners"].update(corners)
            if label not in entry["runs"]:
                entry["runs"].append(label)
    return figures


def cells(row, found):
    low, high = row.get("min"), row.get("max")
    result = []
    for corner in CORNERS:
        values = found["corners"].get(corner)
        if not values:
            result.append("")
            continue
        worst = min(values) if high is None else max(values) if low is None else None
        shown = worst if worst is not None else values[0]
        missed = any((low is not None and v < low) or (high is not None and v > high) for v in values)
        text = f"{shown:g}" + (f" (worst of {len(values)})" if len(values) > 1 else "")
        result.append(f"**{text}**" if missed else text)
    return result


def main(arguments):
    rst = "--rst" in arguments
    runs = [tuple(argument.split("=", 1)) for argument in arguments if argument != "--rst"]
    if not runs or any(len(run) != 2 for run in runs):
        sys.exit("usage: results_table.py [--rst] RUN=PATH/values.csv ...")
    spec = rows()
    figures = read(runs)
    header = ["row", "figure", "limit", "view", *CORNERS, "run"]
    lines = []
    for name, row in spec.items():
        if name not in figures:
            continue
        label = name + (" (stretch)" if row.get("stretch") else "")
        lines.append([label, row["figure"], limit(row), view(row), *cells(row, figures[name]),
                      ", ".join(figures[name]["runs"])])
    if rst:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in [header, *lines]:
            print("   * - " + "\n     - ".join(cell if cell else " " for cell in line))
    else:
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        for line in lines:
            print("| " + " | ".join(line) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
