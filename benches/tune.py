"""Tuning curves: every band code at both Vtune ends and at the varactor's lossiest Vtune."""
import math
import os
import sys

import project_path  # noqa: F401
from boctune import bench, budget, measure, waveform

VTUNE_ENDS = (0.15, 0.95)
CODES = range(8)
# A charge pump that rails can hold Vtune at vdd, which the varactor's gate does not
# survive at the largest swing and supply, so the stress is also taken at vdd and at
# the datasheet's absolute maximum, at the codes of the largest swing.
STRESS_CORNER = "ff_cold"
VTUNE_MAX = 1.1
STRESS_CODES = (0, 7)


def lossiest_vtune(folder, vdd):
    """Vtune of the varactor's largest loss at 10 GHz, from its own block .ac.

    band2 is high, so the segment follows Vtune and its loss peaks with the main cells'.
    """
    loss = {}
    for step in budget.VTUNE_STEPS:
        body = ["xvaractor tank_p tank_n vtune band2 vdd 0 vco_varactor", f"vtune vtune 0 {step}",
                f"vdd vdd 0 {vdd}", f"vband2 band2 0 {vdd}"]
        loss[step] = budget.block_admittance(folder, f"varactor_{step}", body, 2 * math.pi * 10e9, vdd)[0].real
    return max(loss, key=loss.get), loss


def band_figures(frequency):
    """Every adjacent overlap and the band's edges, from the frequencies at the Vtune ends."""
    bands = {code: (frequency[code, VTUNE_ENDS[1]], frequency[code, VTUNE_ENDS[0]]) for code in CODES}
    overlaps = measure.band_overlaps(bands)
    for pair, value in overlaps.items():
        print(f"overlap_{pair.replace('/', '_')}_mhz = {value / 1e6:.1f}")
    print(f"overlap_min_mhz = {measure.worst({k: v / 1e6 for k, v in overlaps.items()}, 'min')[1]:.1f}")
    print(f"f_min_ghz = {min(low for low, _ in bands.values()) / 1e9:.4f}")
    print(f"f_max_ghz = {max(high for _, high in bands.values()) / 1e9:.4f}")


def main():
    folder = bench.work_folder("tune")
    vdd = bench.supply()
    ends = [(code, vtune) for code in CODES for vtune in VTUNE_ENDS]
    points = [(f"tune_{code}_{vtune}.txt", code, vtune, bench.STEP, bench.CYCLES) for code, vtune in ends]

    # A mismatch sample feeds band_overlap_mismatch alone, which reads the Vtune ends.
    if os.environ.get("SIGNOFF_SEED"):
        bench.run_points(folder, "tuning curves, mismatch sample", points, vdd, "tune")
        frequency = {}
        for code, vtune in ends:
            data = waveform.read_wrdata(folder / f"tune_{code}_{vtune}.txt", ["tank"])
            _, frequency[code, vtune], _ = bench.oscillation(data)
            print(f"f_c{code}_v{vtune}_ghz = {frequency[code, vtune] / 1e9:.4f}")
        band_figures(frequency)
        return

    worst_vtune, loss = lossiest_vtune(folder, vdd)
    for step, conductance in loss.items():
        print(f"varactor R = {1 / conductance:.0f} ohm at vtune {step}", file=sys.stderr)
    devices, nets = bench.stress_nets()
    points += [(f"tune_{code}_{worst_vtune}.txt", code, worst_vtune, bench.AMPLITUDE_STEP, bench.AMPLITUDE_RUN_CYCLES)
               for code in CODES]
    stress_points = []
    if bench.corner_name() == STRESS_CORNER:
        stress_points = [(code, vtune) for code in STRESS_CODES for vtune in (VTUNE_MAX, vdd)]
    points += [(f"tune_{code}_{vtune}.txt", code, vtune, bench.AMPLITUDE_STEP, bench.AMPLITUDE_RUN_CYCLES)
               for code, vtune in stress_points]
    bench.run_points(folder, "tuning curves", points, vdd, "tune", nets)

    frequency, amplitude, stress, drain_peak = {}, {}, {}, {}
    names = ["tank", *(bench.vector_name(net) for net in nets)]
    for code, vtune in ends:
        data = waveform.read_wrdata(folder / f"tune_{code}_{vtune}.txt", names)
        start, frequency[code, vtune], amplitude[code, vtune] = bench.oscillation(data)
        stress[code, vtune] = bench.largest_vgd(data, devices, start)
        drain_peak[code, vtune] = float(data[bench.vector_name("xvco.tank_p")][data["time"] >= start].max())
        print(f"f_c{code}_v{vtune}_ghz = {frequency[code, vtune] / 1e9:.4f}")
        print(f"amp_c{code}_v{vtune}_v = {amplitude[code, vtune]:.4f}")
    for code in CODES:
        data = waveform.read_wrdata(folder / f"tune_{code}_{worst_vtune}.txt", ["tank"])
        amplitude[code, worst_vtune] = bench.settled_amplitude(data)
        print(f"amp_c{code}_v{worst_vtune}_v = {amplitude[code, worst_vtune]:.4f}")

    high_vtune = {}
    for code, vtune in stress_points:
        data = waveform.read_wrdata(folder / f"tune_{code}_{vtune}.txt", names)
        start = measure.settle_time(data["time"], data["tank"], cycles=bench.AMPLITUDE_CYCLES)
        device, value = bench.largest_vgd(data, devices, start)
        high_vtune.setdefault(vtune, []).append(value)
        print(f"vgd_c{code}_v{vtune}_v = {value:.4f} ({device})", file=sys.stderr)
    if stress_points:
        print(f"vgd_vtune_max_v = {max(high_vtune[VTUNE_MAX]):.4f}")
        print(f"vgd_vtune_vdd_v = {max(high_vtune[vdd]):.4f}")

    print(f"lossiest_vtune_v = {worst_vtune}")
    band_figures(frequency)
    print(f"amp_min_v = {measure.worst({str(k): v for k, v in amplitude.items()}, 'min')[1]:.4f}")
    print(f"amp_max_v = {measure.worst({str(k): v for k, v in amplitude.items()}, 'max')[1]:.4f}")
    point, (device, value) = max(stress.items(), key=lambda item: item[1][1])
    print(f"worst gate-drain: {device} at code {point[0]}, vtune {point[1]}", file=sys.stderr)
    print(f"vgd_max_v = {value:.4f}")
    print(f"pair_drain_peak_v = {max(drain_peak.values()):.4f}")


if __name__ == "__main__":
    main()
