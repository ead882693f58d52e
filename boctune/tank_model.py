"""Fit of the Verilog-A tank model from block simulations, and its transients."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from boctune import bench, budget, spice, waveform

SOURCE = bench.ROOT / "model" / "vco_tank.va"
COMPILED = bench.ROOT / "build" / "model" / "vco_tank.osdi"
VARACTOR = bench.ROOT / "circuits" / "vco_varactor.spice"

CODES = range(8)
VTUNES = [round(0.15 + 0.1 * k, 2) for k in range(9)]
# The varactors' loss bump is about 0.1 V wide, so the tuning sweep steps finer than the table.
SWEEP_VTUNES = [round(0.15 + 0.05 * k, 2) for k in range(17)]
# The pair's sweep reaches past the largest amplitude (1.15 V at the crossings).
DIFFERENTIAL = [round(0.1 * k, 1) for k in range(16)]
# The varactor gate swings about 0.45 V either side of Vtune, and further at ff_cold.
GATE = [round(-0.9 + 0.1 * k, 1) for k in range(30)]
LOW_FREQUENCY = 1e6
MID_VTUNE = 0.55


def fit_frequency(code):
    """A code's frequency near mid Vtune, where its charge and loss are read."""
    fastest, step, tuning = bench.EXPECTED
    return fastest - step * code - tuning * 0.4 - 0.35e9


def compile_model(target=COMPILED):
    """OpenVAF build of the model, unless the compiled file is newer than its source."""
    target = Path(target)
    if target.is_file() and target.stat().st_mtime >= SOURCE.stat().st_mtime:
        return target
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise spice.SimulationError("openvaf is not on the PATH")
    target.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([openvaf, str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return target


def _echoed(log, tag, width):
    rows = budget.echoed_rows(log, tag, width)
    if not rows:
        raise waveform.MeasurementError(f"ngspice printed no '{tag}' lines")
    return rows


def tank_circuit(vdd):
    """Everything on the tank but the coil, with the tank lines driven from two sources.

    The core, the buffer with its 40 fF divider load, as in the harness, and the top level's
    wire loads, with the harness's pins and reference. The sources hold the tank at vdd -+ v/2.
    """
    return ["xcore tank_p tank_n buffer_tail vtune band0 band1 band2 enable iref vdd 0 vco_core",
            "xbuffer tank_p tank_n out_p out_n buffer_tail vdd 0 vco_buffer",
            "xload_p out_p 0 cap_cmim w=5.1u l=5.1u", "xload_n out_n 0 cap_cmim w=5.1u l=5.1u",
            "xwires tank_p tank_n buffer_tail out_p out_n enable 0 vco_wires",
            f"vdd vdd 0 {vdd}", f"venable enable 0 {vdd}", "vtune vtune 0 0.55",
            "vband0 band0 0 0", "vband1 band1 0 0", "vband2 band2 0 0",
            "vref_level ref_level 0 {iref_scale}",
            "bref 0 iref i=1m*v(ref_level)*(temper+273.15)/300.15", "riref_source iref 0 1meg",
            f"vplus tank_p 0 dc {vdd} ac 0.5", f"vminus tank_n 0 dc {vdd} ac 0.5 180"]


def _admittance_lines(tag, label, frequency):
    return [f"ac lin 1 {frequency} {frequency}", "let yr = real(-i(vplus))", "let yi = imag(-i(vplus))",
            f"echo \"{tag} {label} $&yr $&yi\"", "destroy all"]


def _two_frequency_lines(tag, label, frequency):
    """Admittance at the code's frequency and at 1 MHz from one .ac and so one operating point.

    ngspice's lin sweep of two points gives one, so the sweep has three and the middle one
    is the code's frequency.
    """
    return [f"ac lin 3 {LOW_FREQUENCY} {2 * frequency - LOW_FREQUENCY}", "let yr = real(-i(vplus))",
            "let yi = imag(-i(vplus))", "let sweep = real(frequency)", "let f_mid = sweep[1]",
            "let yr_mid = yr[1]", "let yi_mid = yi[1]", "let yr_low = yr[0]", "let yi_low = yi[0]",
            f"echo \"{tag} {label} $&f_mid $&yr_mid $&yi_mid $&yr_low $&yi_low\"", "destroy all"]


def _sweep_deck(codes, vdd):
    lines = [bench.preamble("tank circuit sweeps"), *tank_circuit(vdd), ".control", f"let high = {vdd}"]
    for code in codes:
        frequency = fit_frequency(code)
        lines += bench.code_lines(code, "high")
        for vtune in SWEEP_VTUNES:
            label = f"{code} {vtune}"
            lines += [f"alter vtune dc = {vtune}", *_two_frequency_lines("tuning", label, frequency)]
        lines.append("alter @vminus[acphase] = 0")
        for vtune in VTUNES:
            label = f"{code} {vtune}"
            lines += [f"alter vtune dc = {vtune}", *_admittance_lines("common", label, 2 * frequency)]
        lines.append("alter @vminus[acphase] = 180")
        lines.append(f"alter vtune dc = {MID_VTUNE}")
        for v in DIFFERENTIAL:
            label = f"{code} {v}"
            lines += [f"alter vplus dc = {vdd + v / 2}", f"alter vminus dc = {vdd - v / 2}", "op",
                      "let ip = -i(vplus)", "let in = -i(vminus)", f"echo \"pair_dc {label} $&ip $&in\"",
                      "destroy all", *_admittance_lines("pair", label, frequency)]
        lines += [f"alter vplus dc = {vdd}", f"alter vminus dc = {vdd}"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def core_sweeps(folder, vdd):
    """Small-signal admittance of the tank circuit over code and Vtune, and its pair sweep.

    Returns (tuning, pair, common): tuning[code, vtune] = (Y at the code's frequency,
    Y at 1 MHz), pair[code, v] = (differential DC current into tank_p, Y at the code's
    frequency), common[code, vtune] = one tank line's Y at twice the code's frequency
    with both lines driven in phase.
    """
    groups = [list(CODES)[k::bench.WORKERS] for k in range(bench.WORKERS)]
    logs = bench.side_by_side([(spice.run, (_sweep_deck(group, vdd), folder, f"tank_sweeps_{k}.sp"))
                               for k, group in enumerate(groups) if group])
    log = "\n".join(logs)

    def table(tag):
        return {(int(row[0]), row[1]): complex(row[2], row[3]) for row in _echoed(log, tag, 4)}

    high, low = {}, {}
    for row in _echoed(log, "tuning", 7):
        code, vtune = int(row[0]), row[1]
        if abs(row[2] / fit_frequency(code) - 1) > 1e-5:
            raise waveform.MeasurementError(f"code {code}, Vtune {vtune}: .ac ran at {row[2]:.6g} Hz")
        high[code, vtune], low[code, vtune] = complex(row[3], row[4]), complex(row[5], row[6])
    pair_ac = table("pair")
    common = table("common")
    currents = {(int(row[0]), row[1]): 0.5 * (row[2] - row[3]) for row in _echoed(log, "pair_dc", 4)}
    expected = {(code, vtune) for code in CODES for vtune in SWEEP_VTUNES}
    if set(high) != expected or set(low) != expected:
        raise waveform.MeasurementError("the tuning sweep missed some code and Vtune points")
    if set(common) != {(code, vtune) for code in CODES for vtune in VTUNES}:
        raise waveform.MeasurementError("the common-mode sweep missed some code and Vtune points")
    expected = {(code, v) for code in CODES for v in DIFFERENTIAL}
    if set(pair_ac) != expected or set(currents) != expected:
        raise waveform.MeasurementError("the pair sweep missed some points")
    tuning = {key: (high[key], low[key]) for key in high}
    pair = {key: (currents[key], pair_ac[key]) for key in currents}
    # each line is driven with 0.5 V
    common = {key: 2 * value for key, value in common.items()}
    return tuning, pair, common


def _element_nodes(line):
    words = line.split()
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    return nodes[:-1], nodes[-1], " ".join(words[len(nodes):])


def varactor_branches(text=None):
    """The varactor block's main pair and its band2 segment, each as a cell of its own.

    Returns {"main": branch, "segment": branch or None}, a branch being (cell lines,
    coupling MIM, bias rppd, bias node): a side's gate is the node that a cap_cmim
    couples to tank_p, and its bias is the rppd that feeds it. The main gate is fed
    from vtune. Each cell keeps exactly the elements on its own gates.
    """
    text = VARACTOR.read_text() if text is None else text
    match = re.search(r"^\.subckt\s+vco_varactor\b[^\n]*\n(.*?)^\.ends\b", text, re.I | re.M | re.S)
    if not match:
        raise waveform.MeasurementError(f"{VARACTOR}: no vco_varactor cell")
    elements = [line.strip() for line in match.group(1).splitlines()
                if line.strip() and not line.strip().startswith(("*", ".", ";"))]
    parsed = [(line, *_element_nodes(line)) for line in elements]
    couplings = {nodes[1]: rest for _, nodes, model, rest in parsed
                 if model.lower() == "cap_cmim" and len(nodes) == 2 and nodes[0] == "tank_p"}
    feeds = {nodes[1]: (nodes[0], rest) for _, nodes, model, rest in parsed
             if model.lower() == "rppd" and len(nodes) == 3 and nodes[1] in couplings}
    branches = {}
    for gate, coupling in couplings.items():
        if gate not in feeds or not gate.endswith("_p"):
            raise waveform.MeasurementError(f"{VARACTOR}: gate {gate} has no bias rppd")
        bias, resistor = feeds[gate]
        sides = {gate, gate[:-2] + "_n"}
        lines = [line for line, nodes, _, _ in parsed if sides & set(nodes)]
        if not any(_element_nodes(line)[0] == ["tank_n", gate[:-2] + "_n"] for line in lines):
            raise waveform.MeasurementError(f"{VARACTOR}: gate {gate} has no partner on tank_n")
        role = "main" if bias == "vtune" else "segment"
        if role in branches:
            raise waveform.MeasurementError(f"{VARACTOR}: more than one {role} varactor pair")
        cell = [f".subckt varactor_{role} tank_p tank_n {bias} vss", *lines, f".ends varactor_{role}"]
        branches[role] = (cell, coupling, resistor, bias)
    if "main" not in branches:
        raise waveform.MeasurementError(f"{VARACTOR}: no coupling MIM and bias rppd fed from vtune on tank_p")
    branches.setdefault("segment", None)
    return branches


def _block_ports():
    match = re.search(r"^\.subckt\s+vco_varactor\s+([^\n]*)$", VARACTOR.read_text(), re.I | re.M)
    return match.group(1).split() if match else []


def _side_lines(tag, cell, bias_source, coupling, resistor, vdd):
    """One branch driven on its own, with its coupling MIM and bias rppd alone beside it."""
    return [f"x{tag} {tag}_p {tag}_n {tag}_bias 0 varactor_{cell}", f"v{tag}_bias {tag}_bias 0 {bias_source}",
            f"v{tag}_plus {tag}_p 0 dc {vdd} ac 0.5", f"v{tag}_minus {tag}_n 0 dc {vdd} ac 0.5 180",
            f"x{tag}_couple {tag}_couple_a 0 {coupling}", f"v{tag}_couple {tag}_couple_a 0 dc 0 ac 1",
            f"x{tag}_resistor {tag}_resistor_a 0 0 {resistor}", f"v{tag}_resistor {tag}_resistor_a 0 dc 1"]


def _echo_admittance(tag, source, label=""):
    return [f"let yr = real(-i({source}))", f"let yi = imag(-i({source}))", f"echo \"{tag} {label} $&yr $&yi\""]


def varactor_sweeps(folder, vdd):
    """Gate capacitance of each varactor pair against gate voltage, with its coupling and bias parts.

    Each pair of the varactor block is driven at 10 GHz with its bias swept over the
    gate's whole swing. The coupling MIM, taken alone, is removed in series, which leaves
    the bias resistor (real) and the MOS gate in parallel, so Im Y / w of the rest is the
    gate's capacitance. Returns {"main": (coupling, resistance, gate), "segment": ... or
    None, "states": {(band2, vtune): Y of the whole block}}, the states only with a segment.
    """
    branches = varactor_branches()
    frequency = 10e9
    omega = 2 * math.pi * frequency
    roles = [role for role in ("main", "segment") if branches[role]]
    lines = [bench.preamble("varactor sweeps")]
    for role in roles:
        cell, coupling, resistor, _ = branches[role]
        lines += [*cell, *_side_lines(role, role, "0", coupling, resistor, vdd)]
    ports = _block_ports()
    states = branches["segment"] is not None
    if states:
        if ports != ["tank_p", "tank_n", "vtune", "band2", "vdd", "vss"]:
            raise waveform.MeasurementError(f"{VARACTOR}: unexpected pins {ports} beside a segment")
        lines += ["xblock block_p block_n block_tune block_band2 block_vdd 0 vco_varactor",
                  "vblock_tune block_tune 0 0.55", "vblock_band2 block_band2 0 0", f"vblock_vdd block_vdd 0 {vdd}",
                  f"vblock_plus block_p 0 dc {vdd} ac 0.5", f"vblock_minus block_n 0 dc {vdd} ac 0.5 180"]
    lines += [".control", "op"]
    for role in roles:
        lines += [f"let ib = -i(v{role}_resistor)", f"echo \"{role}_bias $&ib\""]
    lines += ["destroy all", f"ac lin 1 {frequency} {frequency}"]
    for role in roles:
        lines += _echo_admittance(f"{role}_couple", f"v{role}_couple")
    lines.append("destroy all")
    for gate in GATE:
        lines += [*(f"alter v{role}_bias dc = {gate}" for role in roles), f"ac lin 1 {frequency} {frequency}"]
        for role in roles:
            lines += _echo_admittance(f"{role}_gate", f"v{role}_plus", gate)
        lines.append("destroy all")
    if states:
        for band2 in (0, 1):
            lines.append(f"alter vblock_band2 dc = {band2 * vdd}")
            for vtune in VTUNES:
                lines += [f"alter vblock_tune dc = {vtune}", f"ac lin 1 {frequency} {frequency}",
                          *_echo_admittance("state", "vblock_plus", f"{band2} {vtune}"), "destroy all"]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, "varactor_sweeps.sp")

    result = {"segment": None, "states": {}}
    for role in roles:
        resistance = 1.0 / _echoed(log, f"{role}_bias", 1)[0][0]
        couple_y = complex(*_echoed(log, f"{role}_couple", 2)[0])
        gate = {}
        for row in _echoed(log, f"{role}_gate", 3):
            side = 2 * complex(row[1], row[2])
            rest = 1 / (1 / side - 1 / couple_y)
            gate[row[0]] = rest.imag / omega
        if sorted(gate) != sorted(GATE):
            raise waveform.MeasurementError(f"the {role} varactor sweep missed some gate voltages")
        result[role] = (couple_y.imag / omega, resistance, gate)
    if states:
        result["states"] = {(int(row[0]), row[1]): complex(row[2], row[3]) for row in _echoed(log, "state", 4)}
        if len(result["states"]) != 2 * len(VTUNES):
            raise waveform.MeasurementError("the varactor block's two states missed some Vtunes")
    return result


# fits

def _smooth_step(x):
    return 0.5 * (1 + np.tanh(x))


GATE_SHAPE = ("v_inv", "w_inv", "v_sat", "w_sat", "v_acc", "w_acc")
GATE_START = (0.4, 0.08, 0.7, 0.4, -1.0, 0.2)


def gate_capacitance(params, voltage):
    voltage = np.asarray(voltage, dtype=float)
    return (params["c_min"] + params["c_inv"] * _smooth_step((voltage - params["v_inv"]) / params["w_inv"])
            + params["c_sat"] * _smooth_step((voltage - params["v_sat"]) / params["w_sat"])
            + params["c_acc"] * _smooth_step((params["v_acc"] - voltage) / params["w_acc"]))


def _gate_basis(shape, voltage):
    v_inv, w_inv, v_sat, w_sat, v_acc, w_acc = shape
    return np.column_stack([np.ones_like(voltage), _smooth_step((voltage - v_inv) / w_inv),
                            _smooth_step((voltage - v_sat) / w_sat), _smooth_step((v_acc - voltage) / w_acc)])


def fit_gate(gate):
    """c_min, the three steps' heights and their centres and widths, for the gate capacitance.

    The heights come by least squares for given centres and widths, which a damped
    Gauss-Newton search moves from a fixed start.
    """
    voltage = np.array(sorted(gate))
    capacitance = np.array([gate[v] for v in voltage])
    scale = float(np.max(capacitance))

    def residual(shape):
        basis = _gate_basis(shape, voltage)
        heights, *_ = np.linalg.lstsq(basis, capacitance / scale, rcond=None)
        return basis @ heights - capacitance / scale, heights

    shape = least_squares(lambda x: residual(x)[0], np.array(GATE_START),
                          lower=np.array([-0.5, 0.02, 0.0, 0.05, -2.0, 0.05]),
                          upper=np.array([1.2, 0.5, 2.0, 1.5, 0.0, 0.8]))
    error, heights = residual(shape)
    params = dict(zip(GATE_SHAPE, (float(x) for x in shape)))
    params.update(zip(("c_min", "c_inv", "c_sat", "c_acc"), (float(h) * scale for h in heights)))
    params["gate_rms"] = float(np.sqrt(np.mean(error ** 2))) * scale
    return params


def least_squares(residual, start, lower, upper, iterations=200):
    """Levenberg-Marquardt on a residual vector, inside box bounds, with a numerical Jacobian."""
    x = np.clip(np.asarray(start, dtype=float), lower, upper)
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            step = 1e-6 * max(1.0, abs(x[k]))
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e8:
            trial = np.clip(x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient),
                            lower, upper)
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if cost_trial < cost:
                improved = cost - cost_trial > 1e-12 * cost
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 10, 1e-9)
                break
            damping *= 10
        if not improved:
            break
    if not np.all(np.isfinite(x)):
        raise waveform.MeasurementError("the fit did not converge")
    return x


GATE_KEYS = ("c_min", "c_inv", "v_inv", "w_inv", "c_sat", "v_sat", "w_sat", "c_acc", "v_acc", "w_acc")
SEGMENT_KEYS = {key: key.replace("_", "_seg_", 1) for key in ("c_couple", "r_bias", "g_chan", "g_var", *GATE_KEYS)}
LOSS_SHAPE = ("v_chan", "w_chan", "v_var", "w_var")
NO_GATE_LOSS = {"g_chan": 0.0, "g_var": 0.0, "v_chan": 0.35, "w_chan": 0.05, "v_var": 0.45, "w_var": 0.15, "f_loss": 10e9}
# The model's card needs positive widths and bias even where the block has no segment.
NO_SEGMENT = {**{key: 0.0 for key in SEGMENT_KEYS.values()}, "r_seg_bias": 10e3, "v_seg_inv": 0.4, "w_seg_inv": 0.2,
              "v_seg_sat": 0.8, "w_seg_sat": 0.4, "v_seg_acc": -0.5, "w_seg_acc": 0.2}


def loss_shapes(params, voltage):
    """The channel's step and the bump near the transition, each of unit height, at a gate voltage."""
    voltage = np.asarray(voltage, dtype=float)
    return (_smooth_step((voltage - params["v_chan"]) / params["w_chan"]),
            np.exp(-((voltage - params["v_var"]) / params["w_var"]) ** 2))


def gate_conductance(params, voltage):
    """The gate's channel loss at f_loss, as a conductance in parallel with it."""
    step, bump = loss_shapes(params, voltage)
    return params["g_chan"] * step + params["g_var"] * bump


def channel_resistance(params, voltage):
    """The resistance in series with the gate charge that shows the channel loss at f_loss, as the model has it."""
    reactance = 2 * math.pi * params["f_loss"] * gate_capacitance(params, voltage)
    return 1e-3 + gate_conductance(params, voltage) / (reactance ** 2 + 1e-30)


def _gate_admittance(params, bias, omega):
    charge = 1j * omega * gate_capacitance(params, bias)
    return 1 / params["r_bias"] + charge / (1 + charge * channel_resistance(params, bias))


def _pair_admittance(params, bias, omega):
    gate = _gate_admittance(params, bias, omega)
    side = 1 / (1 / (1j * omega * params["c_couple"]) + 1 / gate)
    return side / 2


def gate_loss_weight(params, bias, omega):
    """Differential conductance that one pair's sides show for each siemens more on their gates."""
    gate = _gate_admittance(params, bias, omega)
    side = 1 / (1 / (1j * omega * params["c_couple"]) + 1 / gate)
    return float(0.5 * np.real(side ** 2 / gate ** 2))


def segment_params(params):
    """The segment's parameters under the main pair's names, its loss shaped as the main one's."""
    return {**{key: params[name] for key, name in SEGMENT_KEYS.items()},
            **{key: params[key] for key in (*LOSS_SHAPE, "f_loss")}}


def varactor_admittance(params, vtune, omega, band2=0):
    """Small-signal differential admittance of the model's varactor sides, the segment's biased at band2 vtune."""
    y = _pair_admittance(params, vtune, omega)
    if params.get("c_seg_couple", 0.0) > 0:
        y += _pair_admittance(segment_params(params), band2 * vtune, omega)
    return y


def _bits(code):
    return np.array([1.0, code & 1, code >> 1 & 1, code >> 2 & 1])


def fit_tank(tuning, pair, varactor, common=None):
    """Capacitance, loss and pair parameters from the sweeps of the tank circuit."""
    coupling, resistance, gate = varactor["main"]
    params = {"c_couple": coupling, "r_bias": resistance, "v_pair": DIFFERENTIAL[-1], "c_tune": 0.0, "c_tune_code": 0.0,
              "g_tune": 0.0, "g_tune_code": 0.0,
              **NO_GATE_LOSS, **fit_gate(gate), **NO_SEGMENT}
    if varactor["segment"]:
        coupling, resistance, gate = varactor["segment"]
        fitted = dict(fit_gate(gate), c_couple=coupling, r_bias=resistance, g_chan=0.0, g_var=0.0)
        params.update({name: fitted[key] for key, name in SEGMENT_KEYS.items()}, segment_gate_rms=fitted["gate_rms"])
        error = [(y - varactor_admittance(params, vtune, 2 * math.pi * 10e9, band2)).imag / (2 * math.pi * 10e9)
                 for (band2, vtune), y in varactor["states"].items()]
        params["varactor_state_rms"] = float(np.sqrt(np.mean(np.square(error))))

    # Capacitance at vd = 0 less the model's varactor, then fixed plus binary bits.
    # Wiring on the drawn gate lines adds to the gates' capacitance, so c_min moves too,
    # and the segment's by the same fraction.
    def residual(extra):
        share = 1 + extra / params["c_min"]
        trial = dict(params, c_min=params["c_min"] + extra, c_seg_min=params["c_seg_min"] * share)
        rows, values = [], []
        for (code, vtune), (y, _) in tuning.items():
            omega = 2 * math.pi * fit_frequency(code)
            rows.append(_bits(code))
            values.append((y.imag - varactor_admittance(trial, vtune, omega, code >> 2 & 1).imag) / omega)
        rows, values = np.array(rows), np.array(values)
        solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
        return float(np.sqrt(np.mean((rows @ solution - values) ** 2))), solution

    extras = np.arange(-0.3, 0.3001, 0.005) * params["c_min"]
    spread, extra = min((residual(extra)[0], extra) for extra in extras)
    params["c_seg_min"] *= 1 + extra / params["c_min"]
    params["c_min"] += extra
    params["c_extra"] = extra
    params["c_rms"] = spread
    _, solution = residual(0.0)
    params.update(zip(("c_fixed", "c_bit0", "c_bit1", "c_bit2"), solution))

    params.update(fit_loss(params, tuning, varactor["segment"] is not None))

    # Pair current: one tanh width for every code, its limit linear in the tail's legs.
    voltage = np.array(DIFFERENTIAL)
    currents = {code: np.array([pair[code, v][0] for v in DIFFERENTIAL]) for code in CODES}
    best = None
    for v_limit in np.arange(0.02, 0.6, 0.002):
        shape = np.tanh(voltage / v_limit)
        limits = {code: float(-shape @ currents[code] / (shape @ shape)) for code in CODES}
        error = sum(float(np.sum((-limits[code] * shape - currents[code]) ** 2)) for code in CODES)
        if best is None or error < best[0]:
            best = (error, v_limit, limits)
    error, v_limit, limits = best
    rows = np.array([_bits(code) for code in CODES])
    solution, *_ = np.linalg.lstsq(rows, np.array([limits[code] for code in CODES]), rcond=None)
    params.update(zip(("i_limit", "i_bit0", "i_bit1", "i_bit2"), solution))
    params.update(v_limit=v_limit, i_rms=math.sqrt(error / (len(voltage) * len(CODES))))

    # Pair charge: the differential capacitance's rise with v over its value at 0, even in v.
    shift, squares = [], []
    for code in CODES:
        omega = 2 * math.pi * fit_frequency(code)
        base = pair[code, 0.0][1].imag / omega
        for v in DIFFERENTIAL:
            shift.append(pair[code, v][1].imag / omega - base)
            squares.append([v ** 2, v ** 4, v ** 6, v ** 8])
    solution, *_ = np.linalg.lstsq(np.array(squares), np.array(shift), rcond=None)
    params.update(zip(("c_pair2", "c_pair4", "c_pair6", "c_pair8"), solution))
    params["pair_c_rms"] = float(np.sqrt(np.mean((np.array(squares) @ solution - np.array(shift)) ** 2)))
    params.update(fit_common(params, common) if common else {"c_common": 0.0, "g_common": 0.0})
    return params


def fit_common(params, common):
    """Capacitance and conductance that each tank line shows to the common mode, beyond the model's varactors.

    The model's bank, pair and loss are differential, so without these its tank lines
    float in common mode on the varactors alone, which resonate with the coil's halves
    near twice the oscillation frequency at the top codes.
    """
    capacitance, conductance = [], []
    for (code, vtune), y in common.items():
        omega = 4 * math.pi * fit_frequency(code)
        rest = y - 2 * varactor_admittance(params, vtune, omega, code >> 2 & 1)
        capacitance.append(rest.imag / omega)
        conductance.append(rest.real)
    c_common, g_common = float(np.mean(capacitance)), float(np.mean(conductance))
    spread = np.sqrt(np.mean((np.array(capacitance) - c_common) ** 2))
    return {"c_common": c_common, "g_common": g_common, "common_c_rms": float(spread)}


def fit_loss(params, tuning, segment):
    """Fixed and bit losses, and the varactors' channel loss in Vtune, from the tuning sweep.

    The loss at the code's frequency less the DC conductance drops the pair's gm, and less
    what the bias resistors lose through the varactors. The rest varies with Vtune as a
    step where the channel forms and a bump near the transition, both on the gates so that
    they follow the gates' swing in oscillation. The model holds that loss as a channel
    resistance in series with the gate charge, so it grows as f squared from code 0's
    frequency, where it is given.

    The heights come by least squares for given centres and widths, which a grid and then
    the damped search set. The bump's centre is held at or above the step's.
    """
    f_loss = fit_frequency(0)
    rows, values, vtunes, main, seg, scale = [], [], [], [], [], []
    for (code, vtune), (y, y_low) in tuning.items():
        omega = 2 * math.pi * fit_frequency(code)
        band2 = code >> 2 & 1
        rows.append(_bits(code))
        values.append(y.real - y_low.real - varactor_admittance(params, vtune, omega, band2).real)
        vtunes.append(vtune)
        main.append(gate_loss_weight(params, vtune, omega))
        seg.append(band2 * gate_loss_weight(segment_params(params), vtune, omega) if segment else 0.0)
        scale.append((fit_frequency(code) / f_loss) ** 2)
    rows, values, vtunes, main, seg, scale = (np.array(x) for x in (rows, values, vtunes, main, seg, scale))
    keys = ["g_fixed", "g_bit0", "g_bit1", "g_bit2", "g_chan", "g_var"] + (["g_seg_chan", "g_seg_var"] if segment else [])
    size = float(np.max(np.abs(values)))

    # A gate loss below zero would trade against the bits, so such a height is dropped.
    def residual(shape):
        v_chan, w_chan, above, w_var = shape
        step, bump = loss_shapes({"v_chan": v_chan, "w_chan": w_chan, "v_var": v_chan + above, "w_var": w_var}, vtunes)
        columns = [*rows.T, main * scale * step, main * scale * bump, seg * scale * step, seg * scale * bump]
        basis = np.column_stack(columns[:len(keys)])
        kept = np.ones(len(keys), dtype=bool)
        solution = np.zeros(len(keys))
        for _ in range(len(keys)):
            solution[:] = 0.0
            solution[kept], *_ = np.linalg.lstsq(basis[:, kept], values / size, rcond=None)
            negative = kept & (solution < 0) & (np.arange(len(keys)) >= 4)
            if not negative.any():
                break
            kept &= ~negative
        return basis @ solution - values / size, solution * size

    # The step sits near the gates' inversion step, the bump at or above the step.
    lower = np.array([params["v_inv"] - 0.25, 0.01, 0.0, 0.03])
    upper = np.array([params["v_inv"] + 0.15, 0.15, 0.4, 0.4])
    grid = [(v_chan, w_chan, above, w_var) for v_chan in np.arange(lower[0], upper[0] + 1e-6, 0.02)
            for w_chan in (0.01, 0.03, 0.06, 0.1) for above in np.arange(0.0, 0.41, 0.05)
            for w_var in (0.05, 0.1, 0.15, 0.2, 0.3)]
    start = min(grid, key=lambda shape: float(np.sum(residual(shape)[0] ** 2)))
    shape = least_squares(lambda x: residual(x)[0], np.array(start), lower=lower, upper=upper)
    error, solution = residual(shape)
    v_chan, w_chan, above, w_var = (float(x) for x in shape)
    return {**dict(zip(keys, (float(x) for x in solution))), "v_chan": v_chan, "w_chan": w_chan,
            "v_var": v_chan + above, "w_var": w_var, "f_loss": f_loss,
            "g_rms": float(np.sqrt(np.mean(error ** 2))) * size}


MODEL_KEYS = ("c_fixed", "c_bit0", "c_bit1", "c_bit2", "c_tune", "c_tune_code", "c_pair2", "c_pair4", "c_pair6", "c_pair8", "v_pair",
              "c_couple", "r_bias", "c_min", "c_inv", "v_inv", "w_inv", "c_sat", "v_sat", "w_sat",
              "c_acc", "v_acc", "w_acc", *SEGMENT_KEYS.values(), "g_fixed", "g_bit0", "g_bit1",
              "g_bit2", "g_tune", "g_tune_code", "g_chan", "v_chan", "w_chan", "g_var", "v_var", "w_var", "f_loss",
              "i_limit", "i_bit0", "i_bit1", "i_bit2", "v_limit", "c_common", "g_common")


def model_card(params, name="tank"):
    values = " ".join(f"{key}={params[key]:.6g}" for key in MODEL_KEYS)
    return f".model {name} vco_tank {values}"


def fit(folder, vdd):
    """Every block sweep and the fit, at the run's corner."""
    tuning, pair, common = core_sweeps(folder, vdd)
    varactor = varactor_sweeps(folder, vdd)
    return calibrate(folder, fit_tank(tuning, pair, varactor, common), vdd)


# transients of the model, at the transistors' step
# The model starts from a small kick with no tail to settle, and its transients cost
# little, so they keep 30 cycles at every corner.
MODEL_CYCLES = 30

def load_model(folder):
    """Loads the compiled model from the run folder's start-up file.

    A sign-off run's start-up file loads it already, through the configuration's osdi
    list, and a second load would define the model twice.
    """
    init = spice.ensure_spiceinit(folder)
    text = init.read_text()
    if COMPILED.name not in text:
        init.write_text(text + f"osdi {compile_model()}\n")


def model_deck(title, points, params, vdd, cycles=MODEL_CYCLES):
    """Settled transients of the model on the lumped coil and the lines, a point being (file, code, vtune).

    The model stands on the core's pins, as it was fitted, with the lines between it and the coil.
    """
    coil = "" if os.environ.get("SIGNOFF_HEADER") else f".include {bench.COIL}\n.include {bench.LINES}\n"
    lines = [title, spice.header_for_run(bench.corner_name()), coil,
             "xcoil line_p line_n vdd vco_coil", "xlines line_p line_n tank_p tank_n vco_lines",
             "ntank tank_p tank_n vtune band0 band1 band2 vdd 0 tank",
             model_card(params), f"vdd vdd 0 {vdd}", "vtune vtune 0 0.55",
             "vband0 band0 0 0", "vband1 band1 0 0", "vband2 band2 0 0", ".param kick=0.1",
             ".ic v(tank_p)={vdd+kick/2} v(tank_n)={vdd-kick/2}", ".save v(tank_p) v(tank_n)",
             ".control", "set wr_singlescale", "set wr_vecnames", f"let high = {vdd}"]
    for name, code, vtune in points:
        frequency = bench.expected_frequency(code, vtune)
        lines += [f"alterparam kick={bench.kick(frequency / (1 - bench.FREQUENCY_MARGIN)):.5f}", "reset",
                  *bench.code_lines(code, "high"),
                  f"alter vtune dc = {vtune}",
                  f"tran {bench.STEP} {cycles / frequency:.4e} 0 {bench.STEP}",
                  "let tank = v(tank_p) - v(tank_n)", f"wrdata {name} tank", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def model_runs(folder, points, params, vdd, name="model", cycles=MODEL_CYCLES):
    """Settled frequency and amplitude of the model at each (code, vtune)."""
    named = [(f"{name}_{code}_{vtune}.txt", code, vtune) for code, vtune in points]
    load_model(folder)
    spice.run(model_deck("tank model transients", named, params, vdd, cycles), folder, f"{name}.sp")
    result = {}
    for file, code, vtune in named:
        data = waveform.read_wrdata(folder / file, ["tank"])
        _, frequency, amplitude = bench.oscillation(data)
        result[code, vtune] = (frequency, amplitude)
    return result


def table_runs(folder, params, vdd):
    """The model's settled frequency and amplitude at every code and Vtune of the grid."""
    return model_runs(folder, [(code, vtune) for code in CODES for vtune in VTUNES], params, vdd, "table",
                      LONG_CYCLES)


def frequency_table(folder, params=None, vdd=None):
    """The model's frequency at every code and Vtune of the grid, {code: {vtune: hz}}, fitted here if no params."""
    vdd = bench.supply() if vdd is None else vdd
    params = fit(folder, vdd) if params is None else params
    runs = table_runs(folder, params, vdd)
    return {code: {vtune: runs[code, vtune][0] for vtune in VTUNES} for code in CODES}


def write_table(path, runs):
    lines = ["code,vtune,f_ghz,amp_v"]
    lines += [f"{code},{vtune},{frequency / 1e9:.5f},{amplitude:.4f}"
              for (code, vtune), (frequency, amplitude) in sorted(runs.items())]
    Path(path).write_text("\n".join(lines) + "\n")


# driven runs: the fundamental admittance at a given amplitude

DRIVEN_CYCLES = 8
CIRCUIT_CYCLES = 12
MEASURED_CYCLES = 4


def _drive_lines(vdd, amplitude, frequency):
    return [f"vplus tank_p 0 dc {vdd} sin({vdd} {amplitude / 2} {frequency} 0 0 0)",
            f"vminus tank_n 0 dc {vdd} sin({vdd} {amplitude / 2} {frequency} 0 0 180)"]


def fundamental(data, frequency, cycles=MEASURED_CYCLES):
    """Fundamental admittance (i_p - i_n) / 2 over v_p - v_n in the last whole cycles."""
    time = data["time"]
    start = time[-1] - cycles / frequency
    keep = time >= start - 1e-15
    t, v, i = time[keep], data["vdiff"][keep], data["idiff"][keep]
    if t.size < 20 * cycles:
        raise waveform.MeasurementError("too few points in the driven run's last cycles")
    phase = np.exp(-2j * math.pi * frequency * t)
    v1 = np.trapezoid(v * phase, t)
    i1 = np.trapezoid(i * phase, t)
    return complex(i1 / v1)


def driven_deck(body, points, vdd):
    """Driven transients, a point being (file, code, vtune, amplitude, frequency); body starts with the title."""
    lines = [*body, *_drive_lines(vdd, 1.0, 10e9), ".save v(tank_p) v(tank_n) i(vplus) i(vminus)",
             ".control", "set wr_singlescale", "set wr_vecnames", f"let high = {vdd}"]
    for name, code, vtune, amplitude, frequency in points:
        lines += [*bench.code_lines(code, "high"), f"alter vtune dc = {vtune}",
                  f"alter @vplus[sin] = [ {vdd} {amplitude / 2} {frequency} 0 0 0 ]",
                  f"alter @vminus[sin] = [ {vdd} {amplitude / 2} {frequency} 0 0 180 ]",
                  f"tran {bench.STEP} {DRIVEN_CYCLES / frequency:.4e} 0 {bench.STEP}",
                  "let vdiff = v(tank_p) - v(tank_n)", "let idiff = (i(vminus) - i(vplus)) / 2",
                  f"wrdata {name} vdiff idiff", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def open_tank_cell():
    """The top level as a cell whose tank nodes and the lines' tank ends are pins of their own.

    A drive between the tank nodes then leaves their common mode to the coil's centre tap,
    the supply network and the pair, as in oscillation, and sense sources between the
    lines and the tank carry the coil's current apart from the core's.
    """
    text = bench.TOP.read_text()
    match = re.search(r"^\.subckt\s+vco\s+([^\n]*)\n(.*?)^\.ends\b", text, re.I | re.M | re.S)
    if not match:
        raise waveform.MeasurementError(f"{bench.TOP}: no vco cell")
    body, count = re.subn(r"^(x\S+\s+line_p\s+line_n\s+)tank_p\s+tank_n(\s+vco_lines\b)", r"\1lines_p lines_n\2",
                          match.group(2), flags=re.I | re.M)
    if count != 1:
        raise waveform.MeasurementError(f"{bench.TOP}: expected one vco_lines instance on the tank")
    return [f".subckt vco_open {match.group(1).strip()} lines_p lines_n tank_p tank_n", body.strip(), ".ends vco_open"]


def open_harness():
    """The benches' harness around the open cell, the tank driven across by vdrive."""
    harness, count = re.subn(r"^(xvco\s.*\s)vco\s*$", r"\1lines_p lines_n tank_p tank_n vco_open", bench.harness(),
                             flags=re.I | re.M)
    if count != 1:
        raise waveform.MeasurementError(f"{bench.HARNESS}: expected one vco instance")
    return [*open_tank_cell(), harness, "vsense_p lines_p tank_p 0", "vsense_n lines_n tank_n 0",
            "vdrive tank_p tank_n dc 0 sin(0 1 10e9 0 0 0)"]


def circuit_deck(points, vdd):
    """Driven transients of the VCO in its harness, a point being (file, code, vtune, amplitude, frequency).

    The tail node starts lifted as in the oscillating transients, and each run lasts
    CIRCUIT_CYCLES so that the supply's ring has decayed in the measured cycles.
    """
    tail = bench.TAIL_NODE
    lines = [bench.preamble("tank circuit driven in the harness"), *open_harness(),
             f".param tail_start={bench.TAIL_START}", f".ic v({tail})={{tail_start}}",
             f".save v(tank_p) v(tank_n) v({tail}) i(vdrive) i(vsense_p) i(vsense_n)",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, code, vtune, amplitude, frequency in points:
        state = [*bench.code_lines(code, vdd), f"alter vtune_source dc = {vtune}",
                 f"alter @vdrive[sin] = [ 0 {amplitude} {frequency} 0 0 0 ]"]
        lines += ["reset", *state, "op", f"let tail_start = v({tail}) + {bench.TAIL_LIFT}",
                  "alterparam tail_start = $&tail_start", "destroy all", "reset", *state,
                  f"tran {bench.STEP} {CIRCUIT_CYCLES / frequency:.4e} 0 {bench.STEP}",
                  "let vdiff = v(tank_p) - v(tank_n)",
                  "let idiff = (i(vsense_p) - i(vsense_n)) / 2 - i(vdrive)",
                  f"wrdata {name} vdiff idiff", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def circuit_driven(folder, points, vdd, name="driven"):
    """Fundamental admittance of everything on the tank but the coil and lines, at each (code, vtune, amplitude, frequency)."""
    named = [(f"{name}_{k}.txt", *point) for k, point in enumerate(points)]
    groups = [group for group in (named[k::bench.WORKERS] for k in range(bench.WORKERS)) if group]
    bench.side_by_side([(spice.run, (circuit_deck(group, vdd), folder, f"{name}_{k}.sp"))
                        for k, group in enumerate(groups)])
    return {point: fundamental(waveform.read_wrdata(folder / file, ["vdiff", "idiff"]), point[3])
            for file, point in zip((n[0] for n in named), points)}


def model_driven(folder, points, params, vdd, name="model_driven"):
    """The same driven runs on the model."""
    body = [f"tank model driven\n{spice.header_for_run(bench.corner_name())}",
            "ntank tank_p tank_n vtune band0 band1 band2 vdd 0 tank", model_card(params),
            f"vdd vdd 0 {vdd}", "vtune vtune 0 0.55", "vband0 band0 0 0", "vband1 band1 0 0", "vband2 band2 0 0"]
    named = [(f"{name}_{k}.txt", *point) for k, point in enumerate(points)]
    load_model(folder)
    spice.run(driven_deck(body, named, vdd), folder, f"{name}.sp")
    return {point: fundamental(waveform.read_wrdata(folder / file, ["vdiff", "idiff"]), point[3])
            for file, point in zip((n[0] for n in named), points)}


# The model bench compares every code at 0.15, 0.5 and 0.95 V, so the driven runs sit
# between those Vtunes and the comparison never scores a calibrated point.
CALIBRATION_POINTS = [(code, vtune) for code in (0, 7) for vtune in (0.3, 0.8)]
CALIBRATION_AMPLITUDES = (0.85, 1.1)
CURRENT_KEYS = ("i_limit", "i_bit0", "i_bit1", "i_bit2")
# Before its calibration the model can settle far from the .ic's amplitude, and the
# table's runs are cheap, so both run twice as long as the compared transients.
LONG_CYCLES = 2 * MODEL_CYCLES


def coil_conductance(omega):
    """Real part of the differential admittance of the lumped coil and the lines in series, at the run's temperature."""
    inductance, resistance, tc1 = bench.coil()
    line_inductance, line_resistance, line_tc1 = budget.line_elements()
    heating = bench.temperature() - 27
    resistance = resistance * (1 + tc1 * heating) + 2 * line_resistance * (1 + line_tc1 * heating)
    inductance += 2 * line_inductance
    return resistance / (resistance ** 2 + (omega * inductance) ** 2)


def capacitance_surface(shifts):
    """Offset, per code, per volt and per code and volt of the shift c0 + c1 code + c2 vtune + c3 code vtune.

    shifts holds {(code, vtune): farad} at two codes and two Vtunes, which fix the four terms.
    """
    codes = sorted({code for code, _ in shifts})
    vtunes = sorted({vtune for _, vtune in shifts})
    if len(codes) != 2 or len(vtunes) != 2 or len(shifts) != 4:
        raise waveform.MeasurementError(f"the shifts need two codes at two Vtunes each, not {sorted(shifts)}")
    rows = np.array([[1.0, code, vtune, code * vtune] for code, vtune in shifts])
    terms = np.linalg.solve(rows, np.array(list(shifts.values())))
    return tuple(float(x) for x in terms)


def pair_scale_and_slope(in_phase):
    """Scale of the pair's current and slope of the loss in Vtune about MID_VTUNE that meet the circuit at two Vtunes.

    in_phase holds {vtune: (the model pair's in-phase part, the circuit's less the model's loss)}.
    """
    if len(in_phase) != 2:
        raise waveform.MeasurementError(f"the loss slope needs two Vtunes, not {sorted(in_phase)}")
    rows = np.array([[pair, vtune - MID_VTUNE] for vtune, (pair, _) in in_phase.items()])
    scale, slope = np.linalg.solve(rows, np.array([rest for _, rest in in_phase.values()]))
    return float(scale), float(slope)


def calibrate(folder, params, vdd):
    """Large-signal terms from driven runs of the VCO in its harness at codes 0 and 7, two Vtunes each.

    The quasi-static charges hold the tail node where the DC sweep leaves it, while in
    oscillation the tail capacitance holds it near its mean and the pair's even harmonics
    move the tank's common mode through the coil's halves, so the fundamental current and
    capacitance at a real amplitude differ from the sweep's. Each point of code and Vtune
    is driven across the tank at two amplitudes, at the model's own frequency, and the
    amplitude where the rest of the tank cancels the conductance of the coil and lines is
    interpolated. There the pair's current limit is scaled and the loss given a slope in
    Vtune to match the in-phase part at both Vtunes (code 0 sets the core leg, code 7 the
    band legs and the slope's change with code), and the capacitance is shifted by a
    surface in code and Vtune, bilinear through the four points, to match the quadrature
    part.
    """
    first = model_runs(folder, CALIBRATION_POINTS, params, vdd, "calibration_start", LONG_CYCLES)
    points = [(code, vtune, amplitude, first[code, vtune][0])
              for code, vtune in CALIBRATION_POINTS for amplitude in CALIBRATION_AMPLITUDES]
    circuit = circuit_driven(folder, points, vdd)
    with_pair = model_driven(folder, points, params, vdd, "model_driven_pair")
    without = model_driven(folder, points, dict(params, **{key: 0.0 for key in CURRENT_KEYS}), vdd,
                           "model_driven_loss")

    low, high = CALIBRATION_AMPLITUDES
    in_phase, shifts, balance = {0: {}, 7: {}}, {}, {}
    for code, vtune in CALIBRATION_POINTS:
        frequency = first[code, vtune][0]
        omega = 2 * math.pi * frequency
        ends = [(code, vtune, amplitude, frequency) for amplitude in CALIBRATION_AMPLITUDES]

        def at(values, share):
            return values[ends[0]] + share * (values[ends[1]] - values[ends[0]])

        # amplitude where the circuit balances the coil
        g_low, g_high = (circuit[end].real for end in ends)
        if g_high == g_low:
            raise waveform.MeasurementError(f"code {code}, Vtune {vtune}: conductance does not move with amplitude")
        share = (-coil_conductance(omega) - g_low) / (g_high - g_low)
        balance[code, vtune] = low + share * (high - low)

        # the fundamental is linear in the pair's current limit
        pair, loss = at(with_pair, share).real, at(without, share).real
        in_phase[code][vtune] = (pair - loss, at(circuit, share).real - loss)
        shifts[code, vtune] = (at(circuit, share) - at(with_pair, share)).imag / omega

    core = params["i_limit"]
    legs = params["i_bit0"] + params["i_bit1"] + params["i_bit2"]
    core_scale, core_slope = pair_scale_and_slope(in_phase[0])
    all_scale, all_slope = pair_scale_and_slope(in_phase[7])
    leg_scale = (all_scale * (core + legs) - core_scale * core) / legs
    slope_code = (all_slope - core_slope) / 7
    offset, per_code, per_volt, per_code_volt = capacitance_surface(shifts)
    params = dict(params, i_limit=core * core_scale, i_scale=core_scale, leg_scale=leg_scale,
                  **{key: params[key] * leg_scale for key in CURRENT_KEYS[1:]},
                  c_fixed=params["c_fixed"] + offset, c_tune=per_volt, c_tune_code=per_code_volt,
                  c_bit0=params["c_bit0"] + per_code, c_bit1=params["c_bit1"] + 2 * per_code,
                  c_bit2=params["c_bit2"] + 4 * per_code,
                  g_tune=core_slope, g_tune_code=slope_code, g_fixed=params["g_fixed"] - MID_VTUNE * core_slope,
                  **{f"g_bit{bit}": params[f"g_bit{bit}"] - MID_VTUNE * slope_code * 2 ** bit for bit in range(3)})
    params["large_signal_shift"] = [shifts[point] for point in CALIBRATION_POINTS]
    params["balance_amplitude"] = [balance[point] for point in CALIBRATION_POINTS]
    return params
