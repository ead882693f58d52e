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


def _wire_loads():
    """The top level's estimated wire loads on the tank lines."""
    lines = [line.strip() for line in bench.TOP.read_text().splitlines()
             if re.match(r"^x\S+\s+tank_[pn]\s+vss\s+cparasitic\b", line.strip(), re.I)]
    if len(lines) != 2:
        raise waveform.MeasurementError(f"{bench.TOP}: expected one wire load on each tank line")
    return [re.sub(r"\bvss\b", "0", line) for line in lines]


def tank_circuit(vdd):
    """Everything on the tank but the coil, with the tank lines driven from two sources.

    The core, the buffer with its divider load and the top level's wire loads, with the
    harness's pins and reference. The sources hold the tank at vdd -+ v/2.
    """
    return ["xcore tank_p tank_n buffer_tail vtune band0 band1 band2 enable iref vdd 0 vco_core",
            "xbuffer tank_p tank_n out_p out_n buffer_tail vdd 0 vco_buffer",
            "xload_p out_p 0 cap_cmim w=5.1u l=5.1u", "xload_n out_n 0 cap_cmim w=5.1u l=5.1u",
            *_wire_loads(),
            f"vdd vdd 0 {vdd}", f"venable enable 0 {vdd}", "vtune vtune 0 0.55",
            "vband0 band0 0 0", "vband1 band1 0 0", "vband2 band2 0 0",
            "vref_level ref_level 0 {iref_scale}",
            "bref 0 iref i=1m*v(ref_level)*(temper+273.15)/300.15", "riref_source iref 0 1meg",
            f"vplus tank_p 0 dc {vdd} ac 0.5", f"vminus tank_n 0 dc {vdd} ac 0.5 180"]


def _admittance_lines(tag, label, frequency):
    return [f"ac lin 1 {frequency} {frequency}", "let yr = real(-i(vplus))", "let yi = imag(-i(vplus))",
            f"echo \"{tag} {label} $&yr $&yi\"", "destroy all"]


def core_sweeps(folder, vdd):
    """Small-signal admittance of the tank circuit over code and Vtune, and its pair sweep.

    Returns (tuning, pair): tuning[code, vtune] = (Y at the code's frequency, Y at 1 MHz),
    pair[code, v] = (differential DC current into tank_p, Y at the code's frequency).
    """
    lines = [bench.preamble("tank circuit sweeps"), *tank_circuit(vdd), ".control", f"let high = {vdd}"]
    for code in CODES:
        frequency = fit_frequency(code)
        lines += bench.code_lines(code, "high")
        for vtune in VTUNES:
            label = f"{code} {vtune}"
            lines += [f"alter vtune dc = {vtune}", "op", "destroy all",
                      *_admittance_lines("tuning", label, frequency),
                      *_admittance_lines("tuning_low", label, LOW_FREQUENCY)]
        lines.append(f"alter vtune dc = {MID_VTUNE}")
        for v in DIFFERENTIAL:
            label = f"{code} {v}"
            lines += [f"alter vplus dc = {vdd + v / 2}", f"alter vminus dc = {vdd - v / 2}", "op",
                      "let ip = -i(vplus)", "let in = -i(vminus)", f"echo \"pair_dc {label} $&ip $&in\"",
                      "destroy all", *_admittance_lines("pair", label, frequency)]
        lines += [f"alter vplus dc = {vdd}", f"alter vminus dc = {vdd}"]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, "tank_sweeps.sp")

    def table(tag):
        return {(int(row[0]), row[1]): complex(row[2], row[3]) for row in _echoed(log, tag, 4)}

    high, low, pair_ac = table("tuning"), table("tuning_low"), table("pair")
    currents = {(int(row[0]), row[1]): 0.5 * (row[2] - row[3]) for row in _echoed(log, "pair_dc", 4)}
    expected = {(code, vtune) for code in CODES for vtune in VTUNES}
    if set(high) != expected or set(low) != expected:
        raise waveform.MeasurementError("the tuning sweep missed some code and Vtune points")
    expected = {(code, v) for code in CODES for v in DIFFERENTIAL}
    if set(pair_ac) != expected or set(currents) != expected:
        raise waveform.MeasurementError("the pair sweep missed some points")
    tuning = {key: (high[key], low[key]) for key in high}
    pair = {key: (currents[key], pair_ac[key]) for key in currents}
    return tuning, pair


def _varactor_parts():
    """The coupling MIM and the bias rppd of one side, as written in the varactor block."""
    text = VARACTOR.read_text()
    couple = re.search(r"^x\S+\s+tank_p\s+gate_p\s+(cap_cmim\s+.*)$", text, re.I | re.M)
    bias = re.search(r"^x\S+\s+vtune\s+gate_p\s+vss\s+(rppd\s+.*)$", text, re.I | re.M)
    if not couple or not bias:
        raise waveform.MeasurementError(f"{VARACTOR}: no coupling MIM or bias rppd on tank_p")
    return couple.group(1).strip(), bias.group(1).strip()


def varactor_sweeps(folder, vdd):
    """Gate capacitance of one varactor side against gate voltage, and its coupling and bias parts.

    The varactor block is driven at 10 GHz with its Vtune pin swept over the gate's whole
    swing. The coupling MIM, taken alone, is removed in series, which leaves the bias
    resistor (real) and the MOS gate in parallel, so Im Y / w of the rest is the gate's
    capacitance.
    """
    couple, bias = _varactor_parts()
    frequency = 10e9
    omega = 2 * math.pi * frequency
    # band2 is low, so the segment stays parked at vss through the sweep and its
    # constant capacitance is read with the main gate's.
    lines = [bench.preamble("varactor sweeps"), "xvaractor tank_p tank_n vtune band2 vdd 0 vco_varactor",
             f"vdd vdd 0 {vdd}", "vband2 band2 0 0",
             "vtune vtune 0 0", f"vplus tank_p 0 dc {vdd} ac 0.5", f"vminus tank_n 0 dc {vdd} ac 0.5 180",
             f"xcouple couple_a 0 {couple}", "vcouple couple_a 0 dc 0 ac 1",
             f"xbias bias_a 0 0 {bias}", "vbias bias_a 0 dc 1",
             ".control", "op", "let ib = -i(vbias)", "echo \"bias $&ib\"", "destroy all",
             f"ac lin 1 {frequency} {frequency}", "let yr = real(-i(vcouple))", "let yi = imag(-i(vcouple))",
             "echo \"couple $&yr $&yi\"", "destroy all"]
    for gate in GATE:
        lines += [f"alter vtune dc = {gate}", "op", "destroy all", *_admittance_lines("gate", gate, frequency)]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, "varactor_sweeps.sp")

    resistance = 1.0 / _echoed(log, "bias", 1)[0][0]
    couple_y = complex(*_echoed(log, "couple", 2)[0])
    coupling = couple_y.imag / omega
    gate = {}
    for row in _echoed(log, "gate", 3):
        side = 2 * complex(row[1], row[2])
        rest = 1 / (1 / side - 1 / couple_y)
        gate[row[0]] = rest.imag / omega
    if sorted(gate) != sorted(GATE):
        raise waveform.MeasurementError("the varactor sweep missed some gate voltages")
    return coupling, resistance, gate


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


def varactor_admittance(params, vtune, omega):
    """Small-signal differential admittance of the model's two varactor sides."""
    gate = 1 / params["r_bias"] + 1j * omega * gate_capacitance(params, vtune)
    side = 1 / (1 / (1j * omega * params["c_couple"]) + 1 / gate)
    return side / 2


def _bits(code):
    return np.array([1.0, code & 1, code >> 1 & 1, code >> 2 & 1])


def fit_tank(tuning, pair, varactor):
    """Capacitance, loss and pair parameters from the sweeps of the tank circuit."""
    coupling, resistance, gate = varactor
    params = {"c_couple": coupling, "r_bias": resistance, "v_pair": DIFFERENTIAL[-1], "c_tune": 0.0,
              **fit_gate(gate)}

    # Capacitance at vd = 0 less the model's varactor, then fixed plus binary bits.
    # Wiring on the drawn gate lines adds to the gate's capacitance, so c_min moves too.
    def residual(extra):
        trial = dict(params, c_min=params["c_min"] + extra)
        rows, values = [], []
        for (code, vtune), (y, _) in tuning.items():
            omega = 2 * math.pi * fit_frequency(code)
            rows.append(_bits(code))
            values.append((y.imag - varactor_admittance(trial, vtune, omega).imag) / omega)
        rows, values = np.array(rows), np.array(values)
        solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
        return float(np.sqrt(np.mean((rows @ solution - values) ** 2))), solution

    extras = np.arange(-0.3, 0.3001, 0.005) * params["c_min"]
    spread, extra = min((residual(extra)[0], extra) for extra in extras)
    params["c_min"] += extra
    params["c_extra"] = extra
    params["c_rms"] = spread
    _, solution = residual(0.0)
    params.update(zip(("c_fixed", "c_bit0", "c_bit1", "c_bit2"), solution))

    # Loss at the code's frequency less the DC conductance, so the pair's gm drops out.
    rows, values, vtunes = [], [], []
    for (code, vtune), (y, y_low) in tuning.items():
        rows.append(_bits(code))
        values.append(y.real - y_low.real)
        vtunes.append(vtune)
    rows, values, vtunes = np.array(rows), np.array(values), np.array(vtunes)
    best = None
    for v_var in np.arange(0.0, 1.21, 0.02):
        for w_var in np.arange(0.05, 0.81, 0.025):
            bump = np.exp(-(((vtunes - v_var) / w_var) ** 2))
            basis = np.column_stack([rows, bump])
            solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
            error = float(np.sum((basis @ solution - values) ** 2))
            if best is None or error < best[0]:
                best = (error, solution, v_var, w_var)
    error, solution, v_var, w_var = best
    params.update(zip(("g_fixed", "g_bit0", "g_bit1", "g_bit2", "g_var"), solution))
    params.update(v_var=v_var, w_var=w_var, g_rms=math.sqrt(error / len(values)))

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
    return params


MODEL_KEYS = ("c_fixed", "c_bit0", "c_bit1", "c_bit2", "c_tune", "c_pair2", "c_pair4", "c_pair6", "c_pair8", "v_pair",
              "c_couple", "r_bias", "c_min", "c_inv", "v_inv", "w_inv", "c_sat", "v_sat", "w_sat",
              "c_acc", "v_acc", "w_acc", "g_fixed", "g_bit0", "g_bit1",
              "g_bit2", "g_var", "v_var", "w_var", "i_limit", "i_bit0", "i_bit1", "i_bit2", "v_limit")


def model_card(params, name="tank"):
    values = " ".join(f"{key}={params[key]:.6g}" for key in MODEL_KEYS)
    return f".model {name} vco_tank {values}"


def fit(folder, vdd):
    """Every block sweep and the fit, at the run's corner."""
    tuning, pair = core_sweeps(folder, vdd)
    varactor = varactor_sweeps(folder, vdd)
    return calibrate(folder, fit_tank(tuning, pair, varactor), vdd)


# transients of the model, as the transistors run them

def load_model(folder):
    """Loads the compiled model from the run folder's start-up file.

    A sign-off run's start-up file loads it already, through the configuration's osdi
    list, and a second load would define the model twice.
    """
    init = spice.ensure_spiceinit(folder)
    text = init.read_text()
    if COMPILED.name not in text:
        init.write_text(text + f"osdi {compile_model()}\n")


def model_deck(title, points, params, vdd, cycles=bench.CYCLES):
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


def model_runs(folder, points, params, vdd, name="model", cycles=bench.CYCLES):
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


def circuit_driven(folder, points, vdd, name="driven"):
    """Fundamental admittance of the tank circuit at each (code, vtune, amplitude, frequency)."""
    body = [bench.preamble("tank circuit driven"),
            *[line for line in tank_circuit(vdd) if not line.startswith(("vplus", "vminus"))]]
    named = [(f"{name}_{k}.txt", *point) for k, point in enumerate(points)]
    spice.run(driven_deck(body, named, vdd), folder, f"{name}.sp")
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
LONG_CYCLES = 2 * bench.CYCLES


def coil_conductance(omega):
    """Real part of the lumped coil's differential admittance at the run's temperature."""
    inductance, resistance, tc1 = bench.coil()
    resistance *= 1 + tc1 * (bench.temperature() - 27)
    return resistance / (resistance ** 2 + (omega * inductance) ** 2)


def calibrate(folder, params, vdd):
    """Large-signal terms from driven runs of the tank circuit at codes 0 and 7, two Vtunes each.

    The quasi-static charges hold the tail node where the DC sweep leaves it, while in
    oscillation the tail capacitance holds it near its mean, so the pair's fundamental
    current and capacitance at a real amplitude differ from the sweep's. Each point of
    code and Vtune is driven at two amplitudes, at the model's own frequency, and the
    amplitude where the circuit's conductance cancels the coil's is interpolated. There
    the pair's current limit is scaled to match the in-phase part (code 0 sets the core
    leg, code 7 the band legs), and the capacitance is shifted by a plane in code and
    Vtune to match the quadrature part.
    """
    first = model_runs(folder, CALIBRATION_POINTS, params, vdd, "calibration_start", LONG_CYCLES)
    points = [(code, vtune, amplitude, first[code, vtune][0])
              for code, vtune in CALIBRATION_POINTS for amplitude in CALIBRATION_AMPLITUDES]
    circuit = circuit_driven(folder, points, vdd)
    with_pair = model_driven(folder, points, params, vdd, "model_driven_pair")
    without = model_driven(folder, points, dict(params, **{key: 0.0 for key in CURRENT_KEYS}), vdd,
                           "model_driven_loss")

    low, high = CALIBRATION_AMPLITUDES
    scales, rows, shifts, balance = {0: [], 7: []}, [], [], {}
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
        scales[code].append((at(circuit, share).real - loss) / (pair - loss))
        rows.append([1.0, code, vtune])
        shifts.append((at(circuit, share) - at(with_pair, share)).imag / omega)

    core = params["i_limit"]
    legs = params["i_bit0"] + params["i_bit1"] + params["i_bit2"]
    core_scale, all_scale = float(np.mean(scales[0])), float(np.mean(scales[7]))
    leg_scale = (all_scale * (core + legs) - core_scale * core) / legs
    plane, *_ = np.linalg.lstsq(np.array(rows), np.array(shifts), rcond=None)
    offset, per_code, per_volt = (float(x) for x in plane)
    params = dict(params, i_limit=core * core_scale, i_scale=core_scale, leg_scale=leg_scale,
                  **{key: params[key] * leg_scale for key in CURRENT_KEYS[1:]},
                  c_fixed=params["c_fixed"] + offset, c_tune=per_volt,
                  c_bit0=params["c_bit0"] + per_code, c_bit1=params["c_bit1"] + 2 * per_code,
                  c_bit2=params["c_bit2"] + 4 * per_code)
    params["large_signal_shift"] = shifts
    params["balance_amplitude"] = [balance[point] for point in CALIBRATION_POINTS]
    return params
