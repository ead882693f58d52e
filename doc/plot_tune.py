"""Tuning-curve plot for the README from the figures a tune run prints.

Usage: python3 doc/plot_tune.py COMMAND_LOG OUTPUT_PNG TITLE
"""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    log, output, title = sys.argv[1:4]
    points = {}
    for line in open(log):
        match = re.match(r"f_c(\d)_v([0-9.]+)_ghz = ([0-9.]+)", line)
        if match:
            code, vtune, frequency = int(match[1]), float(match[2]), float(match[3])
            points.setdefault(code, []).append((vtune, frequency))
    if len(points) != 8:
        sys.exit(f"{log}: {len(points)} codes found, 8 expected")

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for code, values in sorted(points.items()):
        values.sort()
        axes.plot([v for v, _ in values], [f for _, f in values], marker="o", label=f"code {code}")
    axes.axhspan(9.5, 10.5, color="0.9", zorder=0)
    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
