"""Small-signal runs behind the Rp budget: block admittances, the critical tail current and noise."""

import itertools
import math
import os
import re
import sys

import numpy as np

from boctune import bench, rp, spice, waveform

FREQUENCIES = (7.5e9, 12.5e9, 51)
VTUNE_STEPS = [round(0.15 + 0.1 * k, 2) for k in range(9)]
MID_VTUNE = 0.55

# Reference levels scale the harness's 1 mA at 27 C. The search stops once the crossing
# lies inside a bracket 0.5 % of the level wide, which holds a tail ratio to 3 digits.
LOWEST_LEVEL = 0.05
LEVEL_TOLERANCE = 0.005
# Later rounds sweep only the bracket's own resonances, with 2 % either side, at the
# full sweep's 1 % step.
WINDOW_STEP = 0.01
WINDOW_MARGIN = 0.02


def design_level():
    """Reference level of the design current, 1 unless a crossing run sets the tolerance."""
    return float(os.environ.get("SIGNOFF_IREF_SCALE", 1.0))


def echoed_rows(log, tag, width):
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != width + 1:
                raise waveform.MeasurementError(f"unreadable line from ngspice: {line.strip()}")
            rows.append([float(word) for word in words[1:]])
    return rows


def core_points(folder, evaluations, vdd, name):
    """Resonance of the whole VCO at each (code, vtune, level, window) in one ngspice run.

    window is (f_start, f_stop, points) of the .ac sweep. Returns one (w0, Re Y at w0,
    tail node voltage) per evaluation, in order.
    """
    lines = [bench.preamble("core admittance"), bench.harness(),
             "iprobe xvco.tank_p xvco.tank_n dc 0 ac 1",
             ".control", "set wr_singlescale", "set wr_vecnames", f"let high = {vdd}"]
    code_now, vtune_now = None, None
    for index, (code, vtune, level, window) in enumerate(evaluations):
        if code != code_now:
            lines += bench.code_lines(code, "high")
            code_now = code
        if vtune != vtune_now:
            lines.append(f"alter vtune_source dc = {vtune}")
            vtune_now = vtune
        f_start, f_stop, count = window
        (folder / f"{name}_{index}.txt").unlink(missing_ok=True)
        lines += [f"alter vref_level dc = {level}", "op", "let tail = v(xvco.xcore.tail)",
                  f"echo \"tail {index} $&tail\"", "destroy all", f"ac lin {count} {f_start} {f_stop}",
                  "let z = v(xvco.tank_n) - v(xvco.tank_p)", f"wrdata {name}_{index}.txt z", "destroy all"]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, f"{name}.sp")

    tails = {int(row[0]): row[1] for row in echoed_rows(log, "tail", 2)}
    result = []
    for index, (code, vtune, level, _) in enumerate(evaluations):
        where = f"code {code}, Vtune {vtune} V, reference level {level:.4f}"
        if index not in tails:
            raise waveform.MeasurementError(f"{where}: no tail voltage printed")
        data = waveform.read_wrdata(folder / f"{name}_{index}.txt", ["z"])
        y = 1.0 / data["z"]
        try:
            w0 = rp.resonance(data["frequency"], y)
        except waveform.MeasurementError as error:
            raise waveform.MeasurementError(f"{where}: {error}") from error
        conductance = float(np.interp(w0 / (2 * math.pi), data["frequency"], y.real))
        result.append((w0, conductance, tails[index]))
    return result


def _window(w_low, w_high):
    """.ac window in Hz around the resonances (rad/s) at a bracket's two ends."""
    f_start = (1 - WINDOW_MARGIN) * min(w_low, w_high) / (2 * math.pi)
    f_stop = (1 + WINDOW_MARGIN) * max(w_low, w_high) / (2 * math.pi)
    count = math.ceil(math.log(f_stop / f_start) / WINDOW_STEP) + 1
    return f_start, f_stop, max(count, 3)


def _checked(key, step, *arguments):
    try:
        return step(*arguments)
    except waveform.MeasurementError as error:
        raise waveform.MeasurementError(f"code {key[0]}, Vtune {key[1]} V: {error}") from error


def critical_search(folder, codes, vtunes, vdd, name):
    """Critical reference level of every (code, vtune), where Re Y of the core at w0 crosses zero.

    Every pair of code and Vtune runs its own bracketed secant search between LOWEST_LEVEL
    and the design level. The searches go in lockstep, one ngspice run a round. Returns
    {(code, vtune): {"level", "w0", "tail", "design": (w0, g, tail), "runs"}}.
    """
    design = design_level()
    searches = {(code, vtune): rp.CrossingSearch(LOWEST_LEVEL, design, LEVEL_TOLERANCE)
                for code in codes for vtune in vtunes}
    seen = {key: {} for key in searches}
    # Every search raises once it has used its own limit of runs, so the rounds end.
    for round_number in itertools.count():
        evaluations, owners = [], []
        for key, search in searches.items():
            for level in _checked(key, search.pending):
                if seen[key]:
                    low, high = search.bracket()
                    window = _window(seen[key][low][0], seen[key][high][0])
                else:
                    window = FREQUENCIES
                evaluations.append((*key, level, window))
                owners.append(key)
        if not evaluations:
            break
        points = core_points(folder, evaluations, vdd, f"{name}_{round_number}")
        for key, (_, _, level, _), point in zip(owners, evaluations, points):
            seen[key][level] = point
            _checked(key, searches[key].add, level, point[1])

    result = {}
    for key, search in searches.items():
        low, high = search.bracket()
        level = _checked(key, search.crossing)
        share = (level - low) / (high - low)

        def between(field):
            return seen[key][low][field] + share * (seen[key][high][field] - seen[key][low][field])

        result[key] = {"level": level, "w0": between(0), "tail": between(2),
                       "design": seen[key][design], "runs": len(seen[key])}
    return result


def block_files():
    """Files of the core's blocks, which the block decks drive at the core's w0."""
    return [bench.ROOT / "circuits" / f"{cell}.spice" for cell in bench.BLOCKS]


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


def line_elements(path=None):
    """Series L (H) and R (ohm) of one tank line, and the R's tc1, read from the lines' netlist."""
    path = bench.LINES if path is None else path
    text = path.read_text()
    inductance = [spice.value(word) for word in re.findall(r"^\s*l\S+\s+\S+\s+\S+\s+(\S+)\s*$", text, re.I | re.M)]
    resistance = re.findall(r"^\s*r\S+\s+\S+\s+\S+\s+(\S+)\s+tc1=(\S+)\s*$", text, re.I | re.M)
    if len(inductance) != 2 or len(resistance) != 2 or inductance[0] != inductance[1] or resistance[0] != resistance[1]:
        raise waveform.MeasurementError(f"{path}: expected one equal L and R with tc1 on each side")
    return inductance[0], spice.value(resistance[0][0]), spice.value(resistance[0][1])


def lines_term(w0, temperature, coil_inductance):
    """Parallel resistance of the lines' series R in the coil's branch, (w0 L)^2 / r differential."""
    inductance, resistance, tc1 = line_elements()
    differential = 2 * resistance * (1 + tc1 * (temperature - 27))
    if not differential > 0:
        raise waveform.MeasurementError(f"lines' resistance {differential} ohm")
    return (w0 * (coil_inductance + 2 * inductance)) ** 2 / differential


def tail_bias(level, vdd, code):
    """Tail mirror alone, fed by the harness's reference at the given level."""
    bits = [vdd if code >> bit & 1 else 0 for bit in range(3)]
    return ["xtail iref enable band0 band1 band2 tail buffer_tail enable_n mirror_gate vdd 0 vco_tail",
            f"vdd vdd 0 {vdd}", f"venable enable 0 {vdd}",
            f"vband0 band0 0 {bits[0]}", f"vband1 band1 0 {bits[1]}", f"vband2 band2 0 {bits[2]}",
            f"bref 0 iref i={level}m*(temper+273.15)/300.15", "riref_source iref 0 1meg"]


def terms(folder, code, vtune, level, w0, vdd, tail_voltage):
    """Every block's admittance at w0; pair and buffer at the given reference level."""
    bits = [vdd if code >> bit & 1 else 0 for bit in range(3)]
    result = {}
    # The coil is seen through the lines' inductance, and the lines' term is what their resistance adds.
    inductance, _, _ = line_elements()
    coil = ["xcoil line_p line_n vdd vco_coil", f"vdd vdd 0 {vdd}"]
    result["coil"] = block_admittance(folder, f"coil_{code}", [
        *coil, f"lline_p line_p tank_p {inductance:.6g}", f"lline_n line_n tank_n {inductance:.6g}"], w0, vdd)
    branch = block_admittance(folder, f"lines_{code}", [*coil, "xlines line_p line_n tank_p tank_n vco_lines"], w0, vdd)
    result["lines"] = tuple(total - alone for total, alone in zip(branch, result["coil"]))
    result["bank"] = block_admittance(folder, f"bank_{code}", [
        "xbank tank_p tank_n band0 band1 band2 vdd 0 vdd 0 vco_bank", f"vdd vdd 0 {vdd}",
        *(f"vband{bit} band{bit} 0 {bits[bit]}" for bit in range(3))], w0, vdd)
    result["varactor"] = block_admittance(folder, f"varactor_{code}_{vtune}", [
        "xvaractor tank_p tank_n vtune band2 vdd 0 vco_varactor", f"vtune vtune 0 {vtune}",
        f"vdd vdd 0 {vdd}", f"vband2 band2 0 {bits[2]}"], w0, vdd)
    result["pair"] = block_admittance(folder, f"pair_{code}_{level:.4f}", [
        "xpair tank_p tank_n tail 0 vco_pair", *tail_bias(level, vdd, code)], w0, vdd)
    result["buffer"] = block_admittance(folder, f"buffer_{code}_{level:.4f}", [
        "xbuffer tank_p tank_n out_p out_n buffer_tail vdd 0 vco_buffer",
        "xload_p out_p 0 cap_cmim w=5.1u l=5.1u", "xload_n out_n 0 cap_cmim w=5.1u l=5.1u",
        *tail_bias(level, vdd, code), f"vhold tail 0 {tail_voltage}"], w0, vdd)
    return result


def pair_fingers(text=None):
    """Fingers a side of the cross-coupled pair and the instance parameters of one finger.

    A pair finger is any sg13_lv_nmos with drain, gate and source on tank_p, tank_n and
    tail, or on tank_n, tank_p and tail. Both sides must hold the same count of one size.
    A drawn core is counted from the pair's schematic, because extraction may swap a
    finger's drain and source.
    """
    if text is None:
        text = block_files()[0].read_text() if bench.core_drawn() else bench.netlist_text()
    sides = {("tank_p", "tank_n", "tail"): [], ("tank_n", "tank_p", "tail"): []}
    for line in text.splitlines():
        words = line.split(";")[0].lower().split()
        if "sg13_lv_nmos" not in words[1:]:
            continue
        model = words.index("sg13_lv_nmos")
        nodes = tuple(words[1:4])
        if nodes in sides and model == 5:
            sides[nodes].append(" ".join(word for word in words[model + 1:] if "=" in word))
    counts = {len(found) for found in sides.values()}
    sizes = {size for found in sides.values() for size in found}
    if len(counts) != 1 or 0 in counts or len(sizes) != 1:
        raise waveform.MeasurementError(
            f"pair fingers: {', '.join(f'{len(found)} with drain on {nodes[0]}' for nodes, found in sides.items())}, "
            f"{len(sizes)} sizes")
    return counts.pop(), sizes.pop()


def finger(folder, tail_voltage, vdd, drawn=False):
    """One pair finger with gate and drain at vdd and source at the tail node: gm, gds,
    gate resistance and C = Cgs + 2 Cgd, from the kit model.

    drawn takes the finger as extraction writes it (pre_layout=0), without the model's
    own estimate of the layout parasitics.
    """
    _, size = pair_fingers()
    if drawn:
        size += " pre_layout=0"
    lines = [bench.preamble("pair finger operating point"),
             f"xm d g s 0 sg13_lv_nmos {size}",
             f"vg g 0 {vdd}", f"vd d 0 {vdd}", f"vs s 0 {tail_voltage}",
             ".control", "op"]
    for key in ("gm", "gds", "ids", "rg", "cgs", "cgd", "cgsol", "cgdol"):
        lines += [f"let value = @n.xm.nsg13_lv_nmos[{key}]", f"echo \"finger {key} $&value\""]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, "finger_drawn.sp" if drawn else "finger.sp")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "finger":
            values[words[1]] = float(words[2])
    if len(values) != 8:
        raise waveform.MeasurementError(f"finger operating point gave {sorted(values)}")
    return values


def report(lines, stream=sys.stderr):
    for line in lines:
        print(line, file=stream)
