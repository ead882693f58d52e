"""Leeson estimate of phase noise at 100 kHz, 1 MHz and 10 MHz, code nearest 10 GHz at Vtune 0.55 V."""
import math
import os
import re
import sys

import numpy as np

import project_path  # noqa: F401
from boctune import bench, budget, leeson, spice, waveform

MID_VTUNE = budget.MID_VTUNE
OFFSET = 1e6
OFFSETS = (1e5, 1e6, 1e7)
TARGET = 10e9
# Pushing currents for the tail's and the buffer's sensitivities, about 5 % of each.
PUSH = 0.2e-3
TAIL_NODE = "xvco.xcore.tail"
BUFFER_NODE = "xvco.buffer_tail"
# Allowed rise of the estimate at 1 MHz from the reference pin's own noise
REFERENCE_ALLOWANCE_DB = 0.5
RBIAS_SWEEP = [500, 1000, 2000, 5000, 10000, 20000, 40000, 80000]


def sensed_noise(folder, name, body, frequency):
    """Noise current density (A^2/Hz) of a differential or single sense, read at one frequency."""
    # KLU has no noise analysis
    lines = [bench.preamble(f"{name} noise"), *body,
             "vinput input 0 dc 0 ac 1", "rinput input 0 1k",
             ".control", "option sparse", f"noise v(sense) vinput lin 1 {frequency} {frequency}",
             "let density = onoise_spectrum", "echo \"density $&density\"", ".endc", ".end"]
    log = spice.run("\n".join(lines), folder, f"{name}.sp")
    values = [float(line.split()[1]) for line in log.splitlines()
              if line.startswith("density ") and len(line.split()) == 2]
    if len(values) != 1:
        raise waveform.MeasurementError(f"{name}: no noise density printed")
    return values[0] ** 2


def printed(log, tag, what):
    """The one value that an echo of "tag value" put in the log."""
    values = [float(line.split()[1]) for line in log.splitlines()
              if line.startswith(f"{tag} ") and len(line.split()) == 2]
    if len(values) != 1:
        raise waveform.MeasurementError(f"{what} not printed")
    return values[0]


def bias_resistance(folder, vdd, band2, cell="vco_varactor"):
    # The probe reads the main feed alone, whatever the segment's state.
    lines = [bench.preamble("varactor bias resistance"),
             f"xvaractor tank_p tank_n vtune band2 vdd 0 {cell}", f"vdd vdd 0 {vdd}", f"vband2 band2 0 {band2}",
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


def pushed_frequencies(folder, code, vtune, vdd):
    """Settled frequency with nothing added, with PUSH drawn from the tail node, and from the buffer's tail.

    All three share one deck, one step and one cycle count, so their difference is the
    pushing alone.
    """
    elements = [f"ipush_tail {TAIL_NODE} 0 dc 0", f"ipush_buffer {BUFFER_NODE} 0 dc 0"]
    cases = {"none": [], "tail": [f"alter ipush_tail dc = {PUSH}"], "buffer": [f"alter ipush_buffer dc = {PUSH}"]}
    points = []
    for case, setup in cases.items():
        clear = ["alter ipush_tail dc = 0", "alter ipush_buffer dc = 0"]
        points.append((f"push_{case}.txt", code, vtune, bench.STEP, bench.CYCLES, clear + setup))
    spice.run(bench.oscillator_deck("tail pushing", points, vdd, elements=elements), folder, "push.sp")
    result = {}
    for case, point in zip(cases, points):
        _, frequency, amplitude = bench.oscillation(waveform.read_wrdata(folder / point[0], ["tank"]))
        result[case] = (frequency, amplitude)
    return result


def mirror_bias(code, vdd, tail_voltage, buffer_voltage):
    """The tail mirror alone with its outputs held at their DC levels and a noiseless reference."""
    bias = [line.replace("riref_source iref 0 1meg", "riref_source iref 0 1meg noisy=0")
            for line in budget.tail_bias(budget.design_level(), vdd, code)]
    return [*bias, "vhold tail_source tail 0", f"vtail_bias tail_source 0 {tail_voltage}",
            "vhold_buffer buffer_source buffer_tail 0", f"vbuffer_bias buffer_source 0 {buffer_voltage}"]


def frequency_noise(folder, code, vdd, tail_voltage, buffer_voltage, k_tail, k_buffer):
    """Frequency noise (Hz^2/Hz) from the mirror at each offset, and the reference pin's transfer.

    One sense sums k_tail i_tail + k_buffer i_buffer, so a source that reaches both legs
    (the diode, the filter resistor) adds coherently and independent sources in power.
    Returns (total, tail path alone, buffer path alone, |Hz per A of iref|), each a list over OFFSETS.
    """
    senses = {"total": (k_tail, k_buffer), "tail": (k_tail, 0.0), "buffer": (0.0, k_buffer)}
    start, stop = OFFSETS[0], OFFSETS[-1]
    points = round(math.log10(stop / start))
    lines = [bench.preamble("mirror frequency noise"), *mirror_bias(code, vdd, tail_voltage, buffer_voltage),
             "vinput input 0 dc 0 ac 1", "rinput input 0 1k noisy=0", "ireference 0 iref dc 0 ac 0"]
    for name, (gain_tail, gain_buffer) in senses.items():
        lines += [f"hsense_tail_{name} partial_{name} 0 vhold {gain_tail}",
                  f"hsense_buffer_{name} sense_{name} partial_{name} vhold_buffer {gain_buffer}"]
    # KLU has no noise analysis
    lines += [".control", "option sparse"]
    for name in senses:
        lines += [f"noise v(sense_{name}) vinput dec 1 {start} {stop}", "setplot noise1",
                  "let density = onoise_spectrum", f"echo \"noise {name} $&density\"", "destroy all"]
    lines += ["alter ireference ac = 1", f"ac dec 1 {start} {stop}", "let transfer = mag(v(sense_total))",
              "echo \"noise reference $&transfer\"", ".endc", ".end"]
    log = spice.run("\n".join(lines), folder, "mirror_noise.sp")
    rows = {}
    for line in log.splitlines():
        # ngspice quotes an echo that expands a vector of several points
        words = line.strip().strip('"').split()
        if words[:1] == ["noise"]:
            if len(words) != 2 + len(OFFSETS):
                raise waveform.MeasurementError(f"mirror noise: unreadable line {line.strip()}")
            rows[words[1]] = [float(word) for word in words[2:]]
    if set(rows) != {*senses, "reference"}:
        raise waveform.MeasurementError(f"mirror noise: printed {sorted(rows)}")
    return ([value ** 2 for value in rows["total"]], [value ** 2 for value in rows["tail"]],
            [value ** 2 for value in rows["buffer"]], rows["reference"])


def buffer_tail_level(folder, code, vdd):
    """DC level of the buffer's tail in the whole VCO at the code, where the mirror's buffer leg is held."""
    lines = [bench.preamble("buffer tail level"), bench.harness(), ".control", f"let high = {vdd}",
             *bench.code_lines(code, "high"), f"alter vtune_source dc = {MID_VTUNE}", "op",
             f"let level = v({BUFFER_NODE})", "echo \"level $&level\"", ".endc", ".end"]
    return printed(spice.run("\n".join(lines), folder, "buffer_tail_level.sp"), "level", "buffer tail level")


def tail_share(folder, code, vdd, tail_voltage, frequency):
    """Share of a current at the mirror's output that reaches the pair at one frequency.

    The tail capacitor takes the rest. The pair sits at its DC point with the tank held at vdd.
    """
    lines = [bench.preamble("tail share"), "xpair tank_p tank_n pair_tail 0 vco_pair",
             *budget.tail_bias(budget.design_level(), vdd, code), "vinto_pair pair_tail tail 0",
             f"vhold_p tank_p 0 {vdd}", f"vhold_n tank_n 0 {vdd}", "vbuffer_hold buffer_tail 0 0.5",
             "itest tail 0 dc 0 ac 1", ".control", f"ac lin 1 {frequency} {frequency}",
             "let share = mag(i(vinto_pair))", "echo \"share $&share\"", ".endc", ".end"]
    return printed(spice.run("\n".join(lines), folder, "tail_share.sp"), "share", "tail share")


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
    others = sum(at_design[name][0].real for name in ("coil", "lines", "bank", "buffer"))
    rp_design = 1 / (others + at_design["varactor"][0].real + pair_loss)

    # pair noise at the critical current, as differential current into a held tank
    held = ["vhold_p vdd tank_p 0", "vhold_n vdd tank_n 0",
            "hsense_p half 0 vhold_p 0.5", "hsense_n sense half vhold_n -0.5"]
    s_pair = sensed_noise(folder, "pair", ["xpair tank_p tank_n tail 0 vco_pair",
                                           *budget.tail_bias(iref_crit, vdd, code),
                                           "vbuffer_hold buffer_tail 0 0.5", *held], w0_crit / (2 * math.pi))

    # tail noise at 2 w0, at the design bias, and the share of it that the tail capacitor leaves to the pair
    s_tail_short = sensed_noise(folder, "tail", [*budget.tail_bias(design, vdd, code),
                                                 "vhold tail_source tail 0", f"vtail_bias tail_source 0 {tail_design}",
                                                 "vbuffer_hold buffer_tail 0 0.5", "hsense sense 0 vhold 1"],
                                2 * w0 / (2 * math.pi))
    share = tail_share(folder, code, vdd, tail_design, 2 * w0 / (2 * math.pi))
    s_tail = s_tail_short * share ** 2
    factor, f_pair, f_tail = leeson.noise_factor(s_pair, s_tail, rp_design, temp)

    # amplitude and large-signal KVCO from transients
    runs = bench.settled_runs(folder, code, [0.5, MID_VTUNE, 0.6], vdd, "pn")
    f0, amplitude = runs[MID_VTUNE]
    kvco = abs(runs[0.6][0] - runs[0.5][0]) / 0.1
    band2 = vdd if code >> 2 & 1 else 0
    rbias = bias_resistance(folder, vdd, band2)

    # low-frequency mirror noise through the measured pushing
    pushed = pushed_frequencies(folder, code, MID_VTUNE, vdd)
    k_tail = (pushed["tail"][0] - pushed["none"][0]) / PUSH
    k_buffer = (pushed["buffer"][0] - pushed["none"][0]) / PUSH
    buffer_voltage = buffer_tail_level(folder, code, vdd)
    s_f, s_f_tail, s_f_buffer, reference_transfer = frequency_noise(folder, code, vdd, tail_design, buffer_voltage,
                                                                    k_tail, k_buffer)

    offsets = np.array(OFFSETS)
    inductance = bench.INDUCTANCE + 2 * budget.line_elements()[0]
    result = leeson.phase_noise(f0, offsets, factor, amplitude, rp_design, inductance, rbias, kvco, temp)
    terms = {
        "tank": leeson.share_db(result["tank_dbc"], (1 + f_pair) / factor),
        "tail_2w0": leeson.share_db(result["tank_dbc"], f_tail / factor),
        "tail_lf": leeson.fm_noise_db(s_f, offsets),
        "bias_fm": result["fm_dbc"],
    }
    total = leeson.power_sum_db(terms.values())
    at_1mhz = OFFSETS.index(OFFSET)
    allowed = leeson.allowed_reference_noise(total[at_1mhz], REFERENCE_ALLOWANCE_DB, reference_transfer[at_1mhz], OFFSET)

    budget.report([
        "Leeson estimate (not a simulation of phase noise), with the mirror's low-frequency noise as FM",
        f"code {code} (small-signal f0 by code: " + ", ".join(f"{c}:{f / 1e9:.2f}" for c, f in centre.items()) + " GHz)",
        f"f0 {f0 / 1e9:.3f} GHz, amplitude {amplitude:.3f} V, Rp {rp_design:.0f} ohm, loaded Q {result['q_loaded']:.2f}",
        f"F {factor:.2f} = 1 + F_pair {f_pair:.2f} + F_tail {f_tail:.2f} (pair at reference level {iref_crit:.3f}; "
        f"{share * 100:.1f} % of the tail's noise at 2 w0 reaches the pair)",
        f"KVCO {kvco / 1e6:.0f} MHz/V, Rg,bias {rbias:.0f} ohm",
        f"pushing: tail {k_tail * 1e-9:.2f} kHz/uA, buffer tail {k_buffer * 1e-9:.2f} kHz/uA "
        f"({PUSH * 1e3:.1f} mA drawn from each node, settled transients)",
        "offset      mirror noise (pA/rtHz as tail current)   tail path  buffer path  (Hz/rtHz)",
        *(f"{offset / 1e6:7.1f} MHz  {math.sqrt(s_f_tail[k]) / abs(k_tail) * 1e12:9.1f}"
          f"   {math.sqrt(s_f_tail[k]):10.1f}  {math.sqrt(s_f_buffer[k]):10.1f}" for k, offset in enumerate(OFFSETS)),
        "offset      tank  tail@2w0  tail LF  bias FM   total (dBc/Hz)",
        *(f"{offset / 1e6:7.1f} MHz " + " ".join(f"{terms[name][k]:8.1f}" for name in terms) + f" {total[k]:8.1f}"
          for k, offset in enumerate(OFFSETS)),
        f"iref noise that adds {REFERENCE_ALLOWANCE_DB} dB at 1 MHz: {allowed * 1e12:.1f} pA/rtHz "
        f"(reference to frequency {reference_transfer[at_1mhz] * 1e-9:.2f} kHz/uA at 1 MHz)"])
    print(f"code = {code}")
    print(f"f0_ghz = {f0 / 1e9:.4f}")
    print(f"rp_ohm = {rp_design:.1f}")
    print(f"q_loaded = {result['q_loaded']:.3f}")
    print(f"f_pair = {f_pair:.3f}")
    print(f"f_tail = {f_tail:.3f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"rbias_ohm = {rbias:.0f}")
    print(f"k_tail_khz_per_ua = {k_tail * 1e-9:.3f}")
    print(f"k_buffer_khz_per_ua = {k_buffer * 1e-9:.3f}")
    print(f"iref_noise_0p5db_pa = {allowed * 1e12:.2f}")
    for k, offset in enumerate(OFFSETS):
        label = {1e5: "100khz", 1e6: "1mhz", 1e7: "10mhz"}[offset]
        for name, values in terms.items():
            print(f"{name}_{label}_dbc = {values[k]:.2f}")
        print(f"pn_{label}_dbc = {total[k]:.2f}")

    if os.environ.get("SWEEP") == "rbias":
        # Amplitude is scaled with Rp here, which holds while the pair limits by current.
        print("Rg,bias sweep (estimate): rbias_ohm rp_ohm varactor_ohm pn_dbc", file=sys.stderr)
        for value in RBIAS_SWEEP:
            path = varactor_variant(folder, value, rbias)
            body = [f".include {path}", f"xvaractor tank_p tank_n vtune band2 vdd 0 vco_varactor_{value}",
                    f"vtune vtune 0 {MID_VTUNE}", f"vdd vdd 0 {vdd}", f"vband2 band2 0 {band2}"]
            y, _ = budget.block_admittance(folder, f"varactor_rbias_{value}", body, w0, vdd)
            rp_value = 1 / (others + y.real + pair_loss)
            estimate = leeson.phase_noise(f0, OFFSET, factor, amplitude * rp_value / rp_design, rp_value,
                                          inductance, value, kvco, temp)
            print(f"{value:9d} {rp_value:7.1f} {1 / y.real:12.0f} {estimate['total_dbc']:7.2f}", file=sys.stderr)


if __name__ == "__main__":
    main()
