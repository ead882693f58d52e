"""Large-signal KVCO at Vtune 0.55 V for every band code."""
import project_path  # noqa: F401
from boctune import bench, measure, waveform

STEP = 0.05
MID_VTUNE = 0.55


def main():
    folder = bench.work_folder("kvco")
    vdd = bench.supply()
    low, high = round(MID_VTUNE - STEP, 2), round(MID_VTUNE + STEP, 2)
    codes = range(8)
    points = [(f"kvco_{code}_{vtune}.txt", code, vtune, bench.STEP, bench.CYCLES) for code in codes for vtune in (low, high)]
    bench.run_points(folder, "kvco transients", points, vdd, "kvco")

    slopes = {}
    for code in codes:
        frequency = {}
        for vtune in (low, high):
            _, frequency[vtune], _ = bench.oscillation(waveform.read_wrdata(folder / f"kvco_{code}_{vtune}.txt", ["tank"]))
        slopes[code] = abs(frequency[high] - frequency[low]) / (high - low)
        print(f"kvco_c{code}_mhz_per_v = {slopes[code] / 1e6:.1f}")
    largest = measure.worst(slopes, "max")[1]
    least = measure.worst(slopes, "min")[1]
    print(f"ratio = {largest / least:.3f}")


if __name__ == "__main__":
    main()
