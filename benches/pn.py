"""Leeson estimate of phase noise at 1 MHz, code nearest 10 GHz at Vtune 0.55 V."""
import math
import os
import re
import sys

import project_path  # noqa: F401
from boctune import bench, budget, leeson, spice, waveform

MID_VTUNE = budget.MID_VTUNE
OFFSET = 1e6
TARGET = 10e9
RBIAS_SWEEP = [500, 1000, 2000, 5000, 10000, 20000, 40000, 80000]


def sensed_noise(folder, name, body, frequency):
    """Noise current density (A^2/Hz) of a differential or single sense, read at one frequency."""
    lines = [bench.preamble(f"{name} noise"), *body,
             "vinput input 0 dc 0 ac 1", "rinput input 0 1k",
             ".control", f"noise v(sense) vinput lin 1 {frequency} {frequency}",
             "let density = onoise_spectrum", "echo \"density $&density\"", ".endc", ".end"]
    log = spice.run("\n".join(lines), folder, f"{name}.sp")
    values = [float(line.split()[1]) for line in log.splitlines()
              if line.startswith("density ") and len(line.split()) == 2]
    if len(values) != 1:
        raise waveform.MeasurementError(f"{name}: no noise density printed")
    return values[0] ** 2


def bias_resistance(folder, vdd, cell="vco_varactor"):
    lines = [bench.preamble("varactor bias resistance"),
             f"xvaractor tank_p tank_n vtune 0 {cell}",
             f"vplus tank_p 0 {vdd}", f"vminus tank_n 0 {vdd}", f"vtune vtune 0 {MID_VTUNE}",
             f"vprobe xvaractor.gate_p 0 {MID_VTUNE - 0.05}",
             ".control", "op", "let r = 0.05 / i(vprobe)", "echo \"rbias $&r\"", ".endc", ".end"]
    log = spice.run("\n".join(lines), folder, f"rbias_{cell}.sp")
    values = [float(line.split()[1]) for line in log.splitlines() if line.startswith("rbias ")]
    if len(values) != 1:
        raise waveform.MeasurementError("bias resistance not printed")
    return values[0]


def varactor_variant(folder, rbias, rbias_now):
    """A copy of the varactor with its bias resistors scaled, for the Rg,bias sweep only."""
    text = (bench.ROOT / "circuits" / "vco_varactor.spice").read_text()
    scale = rbias / rbias_now

    def longer(match):
        length = float(match.group(2)) * scale
        return f"{match.group(1)}l={length:.3f}u"

    text = re.sub(r"(rppd w=\S+ )l=([0-9.]+)u", longer, text)
    text = text.replace("vco_varactor", f"vco_varactor_{rbias}")
    path = folder / f"vco_varactor_{rbias}.spice"
    path.write_text(text)
    return path


def main():
    folder = bench.work_folder("pn")
    vdd = bench.supply()
    temp = bench.temperature()

    design = budget.design_level()

    # code nearest 10 GHz, small-signal at the design current
    points = budget.core_points(folder, [(code, MID_VTUNE, design, budget.FREQUENCIES) for code in range(8)],
                                vdd, "centre")
    centre = {code: point[0] / (2 * math.pi) for code, point in enumerate(points)}
    # The large-signal frequency sits a few percent above the small-signal one, so
    # the nearest code and the next slower one are settled by transients.
    nearest = min(centre, key=lambda c: abs(centre[c] - TARGET))
    candidates = sorted({nearest, min(nearest + 1, 7)})
    settled = {c: bench.settled_runs(folder, c, [MID_VTUNE], vdd, "centre")[MID_VTUNE][0] for c in candidates}
    code = min(settled, key=lambda c: abs(settled[c] - TARGET))

    # Rp at the design current and the critical point for F_pair
    critical = budget.critical_search(folder, [code], [MID_VTUNE], vdd, "core")[code, MID_VTUNE]
    iref_crit, w0_crit = critical["level"], critical["w0"]
    w0, _, tail_design = critical["design"]
    at_design = budget.terms(folder, code, MID_VTUNE, design, w0, vdd, tail_design)
    finger = budget.finger(folder, tail_design, vdd)
    fingers, _ = budget.pair_fingers()
    gds = fingers * finger["gds"]
    pair_loss = at_design["pair"][0].real - at_design["pair"][1].real + gds / 2
    others = sum(at_design[name][0].real for name in ("coil", "bank", "buffer"))
    rp_design = 1 / (others + at_design["varactor"][0].real + pair_loss)

    # pair noise at the critical current, as differential current into a held tank
    held = ["vhold_p vdd tank_p 0", "vhold_n vdd tank_n 0",
            "hsense_p half 0 vhold_p 0.5", "hsense_n sense half vhold_n -0.5"]
    s_pair = sensed_noise(folder, "pair", ["xpair tank_p tank_n tail 0 vco_pair",
                                           *budget.tail_bias(iref_crit, vdd, code),
                                           "vbuffer_hold buffer_tail 0 0.5", *held], w0_crit / (2 * math.pi))

    # tail noise at 2 w0, at the design bias
    s_tail = sensed_noise(folder, "tail", [*budget.tail_bias(design, vdd, code),
                                           "vhold tail_source tail 0", f"vtail_bias tail_source 0 {tail_design}",
                                           "vbuffer_hold buffer_tail 0 0.5", "hsense sense 0 vhold 1"],
                          2 * w0 / (2 * math.pi))
    factor, f_pair, f_tail = leeson.noise_factor(s_pair, s_tail, rp_design, temp)

    # amplitude and large-signal KVCO from transients
    runs = bench.settled_runs(folder, code, [0.5, MID_VTUNE, 0.6], vdd, "pn")
    f0, amplitude = runs[MID_VTUNE]
    kvco = abs(runs[0.6][0] - runs[0.5][0]) / 0.1
    rbias = bias_resistance(folder, vdd)

    result = leeson.phase_noise(f0, OFFSET, factor, amplitude, rp_design, bench.INDUCTANCE, rbias, kvco, temp)
    budget.report([
        "Leeson estimate (not a simulation of phase noise)",
        f"code {code} (small-signal f0 by code: " + ", ".join(f"{c}:{f / 1e9:.2f}" for c, f in centre.items()) + " GHz)",
        f"f0 {f0 / 1e9:.3f} GHz, amplitude {amplitude:.3f} V, Rp {rp_design:.0f} ohm, loaded Q {result['q_loaded']:.2f}",
        f"F {factor:.2f} = 1 + F_pair {f_pair:.2f} + F_tail {f_tail:.2f} (pair at reference level {iref_crit:.3f})",
        f"KVCO {kvco / 1e6:.0f} MHz/V, Rg,bias {rbias:.0f} ohm",
        f"tank term {result['tank_dbc']:.1f} dBc/Hz, bias-resistor FM term {result['fm_dbc']:.1f} dBc/Hz"])
    print(f"code = {code}")
    print(f"f0_ghz = {f0 / 1e9:.4f}")
    print(f"rp_ohm = {rp_design:.1f}")
    print(f"q_loaded = {result['q_loaded']:.3f}")
    print(f"f_pair = {f_pair:.3f}")
    print(f"f_tail = {f_tail:.3f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"rbias_ohm = {rbias:.0f}")
    print(f"tank_term_dbc = {result['tank_dbc']:.2f}")
    print(f"fm_term_dbc = {result['fm_dbc']:.2f}")
    print(f"pn_1mhz_dbc = {result['total_dbc']:.2f}")

    if os.environ.get("SWEEP") == "rbias":
        # Amplitude is scaled with Rp here, which holds while the pair limits by current.
        print("Rg,bias sweep (estimate): rbias_ohm rp_ohm varactor_ohm pn_dbc", file=sys.stderr)
        for value in RBIAS_SWEEP:
            path = varactor_variant(folder, value, rbias)
            body = [f".include {path}", f"xvaractor tank_p tank_n vtune 0 vco_varactor_{value}",
                    f"vtune vtune 0 {MID_VTUNE}"]
            y, _ = budget.block_admittance(folder, f"varactor_rbias_{value}", body, w0, vdd)
            rp_value = 1 / (others + y.real + pair_loss)
            estimate = leeson.phase_noise(f0, OFFSET, factor, amplitude * rp_value / rp_design, rp_value,
                                          bench.INDUCTANCE, value, kvco, temp)
            print(f"{value:9d} {rp_value:7.1f} {1 / y.real:12.0f} {estimate['total_dbc']:7.2f}", file=sys.stderr)


if __name__ == "__main__":
    main()
