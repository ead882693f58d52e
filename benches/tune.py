"""Tuning curves: every band code at both Vtune ends and at the varactor's lossiest Vtune."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from boctune import bench, measure, spice, waveform

VTUNE_ENDS = (0.15, 0.95)
CODES = range(8)
TRAN = "tran 0.5p 3.4n 0 0.5p"


def lossiest_vtune(folder, vdd):
    steps = [round(0.15 + 0.1 * k, 2) for k in range(9)]
    lines = [bench.preamble("varactor loss against vtune"),
             "xvaractor tank_p tank_n vtune 0 vco_varactor",
             f"vplus tank_p 0 dc {vdd} ac 0.5",
             f"vminus tank_n 0 dc {vdd} ac 0.5 180",
             "vtune_source vtune 0 0.15",
             ".control"]
    for step in steps:
        lines += [f"alter vtune_source dc = {step}", "ac lin 1 10g 10g",
                  "let g = real(-i(vplus))", f"echo \"loss {step} $&g\"", "destroy all"]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, "varactor_loss.sp")
    loss = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "loss":
            loss[float(words[1])] = float(words[2])
    if sorted(loss) != steps:
        raise waveform.MeasurementError(f"varactor sweep gave {len(loss)} of {len(steps)} points")
    return max(loss, key=loss.get), loss


def main():
    folder = bench.work_folder("tune")
    vdd = bench.supply()
    worst_vtune, loss = lossiest_vtune(folder, vdd)
    for step, conductance in loss.items():
        print(f"varactor R = {1 / conductance:.0f} ohm at vtune {step}", file=sys.stderr)
    devices, nets = bench.stress_nets()

    points = [(code, vtune) for code in CODES for vtune in (*VTUNE_ENDS, worst_vtune)]
    lines = [bench.preamble("tuning curves"), bench.FIXTURE,
             ".ic v(xvco.tank_p)={vdd+0.05} v(xvco.tank_n)={vdd-0.05}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             *bench.save_lines(nets), f"let high = {vdd}"]
    for code, vtune in points:
        lines += bench.code_lines(code, "high")
        lines += [f"alter vtune_source dc = {vtune}", TRAN,
                  "let tank = v(xvco.tank_p) - v(xvco.tank_n)",
                  *bench.write_lines(f"tune_{code}_{vtune}.txt", nets, ["tank"]),
                  "destroy all"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines), folder, "tune.sp")

    frequency, amplitude, stress, drain_peak = {}, {}, {}, {}
    names = ["tank", *(bench.vector_name(net) for net in nets)]
    for code, vtune in points:
        data = waveform.read_wrdata(folder / f"tune_{code}_{vtune}.txt", names)
        start, frequency[code, vtune], amplitude[code, vtune] = bench.oscillation(data)
        stress[code, vtune] = bench.largest_vgd(data, devices, start)
        drain_peak[code, vtune] = float(data[bench.vector_name("xvco.tank_p")][data["time"] >= start].max())
        print(f"f_c{code}_v{vtune}_ghz = {frequency[code, vtune] / 1e9:.4f}")
        print(f"amp_c{code}_v{vtune}_v = {amplitude[code, vtune]:.4f}")

    bands = {code: (min(frequency[code, v] for v in (*VTUNE_ENDS, worst_vtune)),
                    max(frequency[code, v] for v in (*VTUNE_ENDS, worst_vtune))) for code in CODES}
    overlaps = measure.band_overlaps(bands)
    for pair, value in overlaps.items():
        print(f"overlap_{pair.replace('/', '_')}_mhz = {value / 1e6:.1f}")
    print(f"lossiest_vtune_v = {worst_vtune}")
    print(f"overlap_min_mhz = {measure.worst({k: v / 1e6 for k, v in overlaps.items()}, 'min')[1]:.1f}")
    print(f"f_min_ghz = {min(low for low, _ in bands.values()) / 1e9:.4f}")
    print(f"f_max_ghz = {max(high for _, high in bands.values()) / 1e9:.4f}")
    print(f"amp_min_v = {measure.worst({str(k): v for k, v in amplitude.items()}, 'min')[1]:.4f}")
    print(f"amp_max_v = {measure.worst({str(k): v for k, v in amplitude.items()}, 'max')[1]:.4f}")
    point, (device, value) = max(stress.items(), key=lambda item: item[1][1])
    print(f"worst gate-drain: {device} at code {point[0]}, vtune {point[1]}", file=sys.stderr)
    print(f"vgd_max_v = {value:.4f}")
    print(f"pair_drain_peak_v = {max(drain_peak.values()):.4f}")


if __name__ == "__main__":
    main()
