"""Tank amplitude against band code at every corner, from the tune logs of a signoff run.

Usage: python3 doc/plot_amplitude.py RUN_FOLDER [OUTPUT_PNG]
(RUN_FOLDER is the run's output folder, for example build/signoff/boctune)
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
ENDS = [0.15, 0.95]
CODES = range(8)


def read_corner(log):
    if not log.is_file():
        sys.exit(f"{log}: no such file")
    amplitude, lossiest = {}, None
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"amp_c(\d)_v([0-9.]+)_v = ([-+0-9.eE]+)", line.strip())
        if match:
            amplitude[int(match[1]), float(match[2])] = float(match[3])
        match = re.fullmatch(r"lossiest_vtune_v = ([0-9.]+)", line.strip())
        if match:
            lossiest = float(match[1])
    if lossiest is None:
        sys.exit(f"{log}: no lossiest_vtune_v line")
    missing = [f"code {code} at {vtune} V" for vtune in ENDS + [lossiest] for code in CODES
               if (code, vtune) not in amplitude]
    if missing:
        sys.exit(f"{log}: no amplitude for {', '.join(missing)}")
    return amplitude, lossiest


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    run = Path(sys.argv[1])
    output = sys.argv[2] if len(sys.argv) == 3 else "doc/plots/amplitude_corners.png"

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for corner, colour in zip(CORNERS, colours):
        amplitude, lossiest = read_corner(run / "spec" / "tune" / corner / "command.log")
        for vtune, style in zip(ENDS + [lossiest], ["-", "--", ":"]):
            axes.plot(list(CODES), [amplitude[code, vtune] for code in CODES], style, color=colour,
                      marker="o", markersize=3)
        axes.plot([], [], "-", color=colour, label=corner)

    # line styles
    for style, label in zip(["-", "--", ":"], ["Vtune 0.15 V", "Vtune 0.95 V", "Vtune of most loss"]):
        axes.plot([], [], style, color="0.3", label=label)

    axes.set_xlabel("band code")
    axes.set_ylabel("tank amplitude, differential peak (V)")
    axes.set_title("Tank amplitude, tune bench", fontsize=9)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
