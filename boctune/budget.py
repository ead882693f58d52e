"""Small-signal runs behind the Rp budget: block admittances, the critical tail current and noise."""

import math
import sys

import numpy as np

from boctune import bench, rp, spice, waveform

FREQUENCIES = "ac lin 46 7.5g 12g"
IREF_STEPS = [round(0.05 * k, 2) for k in range(2, 15)] + [0.8, 0.9, 1.0]
VTUNE_STEPS = [round(0.15 + 0.1 * k, 2) for k in range(9)]
PAIR_FINGERS = 24
BOLTZMANN = 1.380649e-23


def _points(log, tag, width):
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != width + 1:
                raise waveform.MeasurementError(f"unreadable line from ngspice: {line.strip()}")
            rows.append([float(word) for word in words[1:]])
    return rows


def core_sweep(folder, code, vtunes, irefs, vdd, name):
    """Differential tank impedance of the whole VCO against frequency, for each Vtune and reference current."""
    lines = [bench.preamble("core admittance sweep"), bench.FIXTURE,
             "iprobe xvco.tank_p xvco.tank_n dc 0 ac 1",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"let high = {vdd}", *bench.code_lines(code, "high")]
    files = {}
    for vtune in vtunes:
        lines.append(f"alter vtune_source dc = {vtune}")
        for iref in irefs:
            files[vtune, iref] = f"{name}_{vtune}_{iref}.txt"
            lines += [f"alter iref_source dc = {iref}m", "op", "let tail = v(xvco.tail)",
                      f"echo \"tail {vtune} {iref} $&tail\"", "destroy all", FREQUENCIES,
                      "let z = v(xvco.tank_n) - v(xvco.tank_p)",
                      f"wrdata {files[vtune, iref]} z", "destroy all"]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, f"{name}.sp")
    tails = {(row[0], row[1]): row[2] for row in _points(log, "tail", 3)}
    table = {}
    for key, filename in files.items():
        if key not in tails:
            raise waveform.MeasurementError(f"core sweep printed no tail voltage at {key}")
        data = waveform.read_wrdata(folder / filename, ["z"])
        table[key] = [(f, z, tails[key]) for f, z in zip(data["frequency"], data["z"])]
    return table


def resonance_point(points):
    """w0 where Im(Y) of the core crosses zero, and the real part of Y there."""
    freq = np.array([p[0] for p in points])
    y = 1.0 / np.array([p[1] for p in points])
    w0 = rp.resonance(freq, y)
    f0 = w0 / (2 * math.pi)
    return w0, complex(np.interp(f0, freq, y.real), 0.0).real, points[0][2]


def critical(table, vtune, irefs):
    """Critical reference current (mA) for one Vtune, with w0 and the tail node there."""
    conductance, omegas, tails = [], [], []
    for iref in irefs:
        w0, g, tail = resonance_point(table[vtune, iref])
        conductance.append(g)
        omegas.append(w0)
        tails.append(tail)
    iref_crit = rp.critical_current(irefs, conductance)
    return (iref_crit, float(np.interp(iref_crit, irefs, omegas)),
            float(np.interp(iref_crit, irefs, tails)))


def block_admittance(folder, name, body, w0, vdd, extra=()):
    """Differential admittance of one block at w0, driven at tank_p and tank_n around vdd."""
    f0 = w0 / (2 * math.pi)
    lines = [bench.preamble(f"{name} admittance"), *body,
             f"vplus tank_p 0 dc {vdd} ac 0.5", f"vminus tank_n 0 dc {vdd} ac 0.5 180",
             ".control", *extra, f"ac lin 1 {f0} {f0}", "let yr = real(-i(vplus))", "let yi = imag(-i(vplus))",
             "echo \"y $&yr $&yi\"", "destroy all", "ac lin 1 1e6 1e6",
             "let yr = real(-i(vplus))", "let yi = imag(-i(vplus))", "echo \"ylow $&yr $&yi\"", ".endc", ".end"]
    log = spice.run("\n".join(lines), folder, f"{name}.sp")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] in ("y", "ylow"):
            if len(words) != 3:
                raise waveform.MeasurementError(f"{name}: unreadable line {line.strip()}")
            values[words[0]] = complex(float(words[1]), float(words[2]))
    if set(values) != {"y", "ylow"}:
        raise waveform.MeasurementError(f"{name}: admittance not printed")
    return values["y"], values["ylow"]


def tail_bias(iref_ma, vdd, code):
    high = vdd
    bits = [high if code >> bit & 1 else 0 for bit in range(3)]
    return [f"xtail iref enable band1 band2 tail buffer_tail vdd 0 vco_tail",
            f"vdd vdd 0 {vdd}", f"venable enable 0 {vdd}",
            f"vband1 band1 0 {bits[1]}", f"vband2 band2 0 {bits[2]}",
            f"iref_source 0 iref {iref_ma}m"]


def terms(folder, code, vtune, iref_ma, w0, vdd, tail_voltage):
    """Every block's admittance at w0; pair and buffer at the given reference current."""
    bits = [vdd if code >> bit & 1 else 0 for bit in range(3)]
    result = {}
    result["coil"] = block_admittance(folder, f"coil_{code}", ["xcoil tank_p tank_n vdd vco_coil", f"vdd vdd 0 {vdd}"], w0, vdd)
    result["bank"] = block_admittance(folder, f"bank_{code}", [
        "xbank tank_p tank_n band0 band1 band2 vdd 0 vco_bank", f"vdd vdd 0 {vdd}",
        *(f"vband{bit} band{bit} 0 {bits[bit]}" for bit in range(3))], w0, vdd)
    result["varactor"] = block_admittance(folder, f"varactor_{code}_{vtune}", [
        "xvaractor tank_p tank_n vtune 0 vco_varactor", f"vtune vtune 0 {vtune}"], w0, vdd)
    result["pair"] = block_admittance(folder, f"pair_{code}_{iref_ma:.4f}", [
        "xpair tank_p tank_n tail 0 vco_pair", *tail_bias(iref_ma, vdd, code)], w0, vdd)
    result["buffer"] = block_admittance(folder, f"buffer_{code}_{iref_ma:.4f}", [
        "xbuffer tank_p tank_n out_p out_n buffer_tail vdd 0 vco_buffer",
        "xload_p out_p 0 cap_cmim w=5.1u l=5.1u", "xload_n out_n 0 cap_cmim w=5.1u l=5.1u",
        *tail_bias(iref_ma, vdd, code), f"vhold tail 0 {tail_voltage}"], w0, vdd)
    return result


def finger(folder, tail_voltage, vdd):
    """One 2 um pair finger with gate and drain at vdd and source at the tail node: gm, gds,
    gate resistance and C = Cgs + 2 Cgd, from the kit model."""
    lines = [bench.preamble("pair finger operating point"),
             "xm d g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1",
             f"vg g 0 {vdd}", f"vd d 0 {vdd}", f"vs s 0 {tail_voltage}",
             ".control", "op"]
    for key in ("gm", "gds", "ids", "rg", "cgs", "cgd", "cgsol", "cgdol"):
        lines += [f"let value = @n.xm.nsg13_lv_nmos[{key}]", f"echo \"finger {key} $&value\""]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, "finger.sp")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "finger":
            values[words[1]] = float(words[2])
    if len(values) != 8:
        raise waveform.MeasurementError(f"finger operating point gave {sorted(values)}")
    return values


def conductance_of(y):
    return complex(y).real


def report(lines, stream=sys.stderr):
    for line in lines:
        print(line, file=stream)
