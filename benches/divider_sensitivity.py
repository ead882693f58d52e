"""Least tank amplitude at which the buffer and divider divide, 4 to 16 GHz, and the divider's self-oscillation."""
import concurrent.futures
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import project_path  # noqa: F401
from boctune import bench, measure, spice, waveform

ROOT = bench.ROOT
# the buffer and divider that make layout extracted, else their schematics
EXTRACTED_CELLS = [bench.EXTRACTED_FOLDER / f"{cell}.spice" for cell in ("vco_buffer", "vco_divider")]
if all(path.is_file() for path in EXTRACTED_CELLS):
    CELLS, VIEW = EXTRACTED_CELLS, "extracted"
else:
    CELLS, VIEW = [ROOT / "circuits" / path.name for path in EXTRACTED_CELLS], "schematic"
HARNESS = ROOT / "benches" / "divider_harness.spice"
PLOT = ROOT / "doc" / "plots" / "divider_sensitivity.png"

FREQUENCIES = [*(float(f) for f in range(4, 17)), 8.5, 11.2]
BAND = (8.5, 11.2)
TANK_LEAST = 0.7
HIGHEST = 1.2
RESOLUTION = 0.01
WORKERS = 4

# 40 input cycles, the last 24 judged. A count of half the clock periods within 0.05
# of the output periods holds the output to half the input frequency within 0.4 %,
# which a pulled but unlocked divider misses.
CYCLES = 40
MEASURED_CYCLES = 24
COUNT_TOLERANCE = 0.05
FREE_RUN = 8e-9
NAMES = ["clock", "in_phase", "quadrature"]


def deck(frequency, amplitude, stop, output):
    lines = [
        "boctune divider sensitivity",
        spice.header_for_run(bench.corner_name()),
        *(f".include {path}" for path in CELLS),
        f".include {HARNESS}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam f_in = {frequency:.6g}",
        f"alterparam tank_amplitude = {amplitude:.4f}",
        "reset",
        f"tran 1p {stop:.6g} 0 1p",
        "let clock = v(tank_p) - v(tank_n)",
        "let in_phase = v(i_p) - v(i_n)",
        "let quadrature = v(q_p) - v(q_n)",
        f"wrdata {output} " + " ".join(NAMES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def simulate(folder, frequency, amplitude, stop):
    name = f"f{frequency / 1e9:g}_a{amplitude * 1e4:.0f}"
    spice.run(deck(frequency, amplitude, stop, f"{name}.txt"), folder, f"{name}.sp")
    return waveform.read_wrdata(folder / f"{name}.txt", NAMES)


def divides(folder, frequency, amplitude):
    """Whether both outputs run at exactly half the input and Q follows I once a cycle."""
    data = simulate(folder, frequency, amplitude, CYCLES / frequency)
    time = data["time"]
    start = time[-1] - MEASURED_CYCLES / frequency
    try:
        for name in ("in_phase", "quadrature"):
            periods, half_clock = measure.divided_edges(time, data["clock"], data[name], start)
            if abs(half_clock - periods) > COUNT_TOLERANCE:
                return False
        measure.quadrature_error(time, data["in_phase"], data["quadrature"], start)
    except waveform.MeasurementError:
        return False
    return True


def least_amplitude(folder, frequency):
    """Bisection on the tank amplitude to RESOLUTION, or None where HIGHEST does not divide."""
    if not divides(folder, frequency, HIGHEST):
        return None
    low, high = 0.0, HIGHEST
    while high - low > RESOLUTION:
        middle = 0.5 * (low + high)
        if divides(folder, frequency, middle):
            high = middle
        else:
            low = middle
    return high


def self_oscillation(folder):
    """Output frequency with the tank at rest, or None where the latches do not oscillate."""
    data = simulate(folder, 10e9, 0.0, FREE_RUN)
    try:
        return measure.frequency(data["time"], data["in_phase"], FREE_RUN / 2, min_cycles=10)
    except waveform.MeasurementError:
        return None


def plot(least, free_running, corner):
    figure, axes = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    points = sorted((f, a) for f, a in least.items() if a is not None)
    axes.plot([f for f, _ in points], [a for _, a in points], marker="o", markersize=3, color="C0")
    beyond = sorted(f for f, a in least.items() if a is None)
    if beyond:
        axes.plot(beyond, [HIGHEST] * len(beyond), linestyle="none", marker="^", color="C0",
                  label=f"no division at {HIGHEST} V")
    axes.axvspan(*BAND, color="0.9", zorder=0)
    axes.axhline(TANK_LEAST, color="0.5", linestyle=":", linewidth=1, label=f"tank's least, {TANK_LEAST} V")
    if free_running is not None:
        axes.axvline(2 * free_running / 1e9, color="C3", linestyle="--", linewidth=1,
                     label=f"twice the self-oscillation, {2 * free_running / 1e9:.2f} GHz")
    axes.legend(fontsize=7, loc="upper left")
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("least tank amplitude (V)")
    axes.set_title(f"divider sensitivity, {VIEW}, {corner}", fontsize=9)
    axes.set_xlim(FREQUENCIES[0] - 0.5, max(FREQUENCIES) + 0.5)
    axes.set_ylim(0, HIGHEST * 1.05)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOT)


def main():
    corner = bench.corner_name()
    folder = bench.work_folder("divider_sensitivity")
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        free_running = pool.submit(self_oscillation, folder)
        runs = {f: pool.submit(least_amplitude, folder, f * 1e9) for f in FREQUENCIES}
        least = {f: run.result() for f, run in runs.items()}
        free_running = free_running.result()

    print(f"corner {corner}, {VIEW} buffer and divider, tank amplitude to {RESOLUTION * 1e3:.0f} mV")
    print("| input (GHz) | least tank amplitude (V) |")
    print("|---|---|")
    for f in sorted(least):
        print(f"| {f:g} | {'above %.2f' % HIGHEST if least[f] is None else '%.3f' % least[f]} |")
    if free_running is None:
        print("self-oscillation: none with the tank at rest")
    else:
        print(f"self-oscillation: {free_running / 1e9:.3f} GHz at the outputs, {2 * free_running / 1e9:.3f} GHz at the input")
    for f in BAND:
        if least[f] is None:
            print(f"{f:g} GHz: does not divide at {HIGHEST} V")
        else:
            print(f"{f:g} GHz: {least[f]:.3f} V, {TANK_LEAST - least[f]:.3f} V below the tank's least {TANK_LEAST} V")
    plot(least, free_running, corner)
    print(f"wrote {PLOT.relative_to(ROOT)}")
    if any(least[f] is None or least[f] > TANK_LEAST for f in BAND):
        sys.exit(f"the divider needs more than {TANK_LEAST} V of tank at a band edge")


if __name__ == "__main__":
    main()
