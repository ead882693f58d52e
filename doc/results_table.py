"""Prints the README's results table from a sign-off run's spec/values.csv."""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def rows():
    order = {}
    for name in ("signoff/boctune.limits.toml", "signoff/boctune.toml"):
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


def main(path):
    spec = rows()
    figures, views = {}, {}
    with open(path) as file:
        for entry in csv.DictReader(file):
            corner = entry["where"].split()[0]
            figures.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
            views.setdefault(entry["row"], set()).add(entry["netlist"])
    print("| row | figure | limit | view | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|---|" + "---|" * len(CORNERS))
    for name, row in spec.items():
        if name not in figures:
            continue
        low, high = row.get("min"), row.get("max")
        cells = []
        for corner in CORNERS:
            values = figures[name].get(corner)
            if not values:
                cells.append("")
                continue
            worst = min(values) if high is None else max(values) if low is None else None
            shown = worst if worst is not None else values[0]
            missed = any((low is not None and v < low) or (high is not None and v > high) for v in values)
            text = f"{shown:g}" + (f" (worst of {len(values)})" if len(values) > 1 else "")
            cells.append(f"**{text}**" if missed else text)
        label = name + (" (stretch)" if row.get("stretch") else "")
        print(f"| {label} | {row['figure']} | {limit(row)} | {', '.join(sorted(views[name]))} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/boctune/spec/values.csv")
