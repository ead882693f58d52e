"""Verilog-A tank model against the transistors, every code at both Vtune ends and mid Vtune."""
import sys

import project_path  # noqa: F401
from boctune import bandsel, bench, measure, tank_model, waveform

# The band search holds Vtune at 0.46 V, where KVCO peaks, so mid Vtune is compared too.
COMPARED_VTUNES = (0.15, 0.5, 0.95)


def compared_points():
    """Every code at each compared Vtune, refused where a calibration point is among them."""
    points = [(code, vtune) for code in tank_model.CODES for vtune in COMPARED_VTUNES]
    shared = sorted(set(points) & set(tank_model.CALIBRATION_POINTS))
    if shared:
        raise waveform.MeasurementError(f"calibration points {shared} are also compared")
    return points


def errors(points, model, transistor):
    """Frequency and amplitude errors of the model in percent, {(code, vtune): (f_err, amp_err)}."""
    result = {}
    for point in points:
        if point not in model or point not in transistor:
            raise waveform.MeasurementError(f"code {point[0]} at {point[1]} V was not simulated")
        (f_model, a_model), (f_vco, a_vco) = model[point], transistor[point]
        if min(f_model, a_model, f_vco, a_vco) <= 0:
            raise waveform.MeasurementError(f"code {point[0]} at {point[1]} V has no oscillation to compare")
        result[point] = (100 * (f_model / f_vco - 1), 100 * (a_model / a_vco - 1))
    return result


def report(params):
    fit = ["gate_rms", "c_rms", "g_rms", "i_rms", "pair_c_rms", "segment_gate_rms", "varactor_state_rms", "common_c_rms"]
    for key in fit:
        if key in params:
            print(f"fit {key} = {params[key]:.4g}", file=sys.stderr)
    print(f"pair current scales from the driven runs = {params['i_scale']:.4f} (core leg), "
          f"{params['leg_scale']:.4f} (band legs)", file=sys.stderr)
    print(f"loss slope in Vtune from the driven runs (uS/V) = {params['g_tune'] * 1e6:.1f} at code 0, "
          f"{(params['g_tune'] + 7 * params['g_tune_code']) * 1e6:.1f} at code 7", file=sys.stderr)
    print(f"common mode of each tank line beyond the varactors = {params['c_common'] * 1e15:.1f} fF, "
          f"{params['g_common'] * 1e3:.2f} mS", file=sys.stderr)
    where = ", ".join(f"code {code} at {vtune} V" for code, vtune in tank_model.CALIBRATION_POINTS)
    shifts = ", ".join(f"{shift * 1e15:.2f}" for shift in params["large_signal_shift"])
    print(f"large-signal capacitance shifts (fF) at {where} = {shifts}", file=sys.stderr)
    amplitudes = ", ".join(f"{value:.3f}" for value in params["balance_amplitude"])
    print(f"amplitudes where the driven circuit balances the coil (V) = {amplitudes}", file=sys.stderr)
    print(tank_model.model_card(params), file=sys.stderr)


def main():
    folder = bench.work_folder("model")
    vdd = bench.supply()
    compared = compared_points()
    params = tank_model.fit(folder, vdd)
    report(params)

    # transistors, as tune runs them
    runs = [(f"vco_{code}_{vtune}.txt", code, vtune, bench.STEP, bench.CYCLES) for code, vtune in compared]
    bench.run_points(folder, "transistor transients", runs, vdd, "vco")
    transistor = {}
    for name, code, vtune, _, _ in runs:
        _, frequency, amplitude = bench.oscillation(waveform.read_wrdata(folder / name, ["tank"]))
        transistor[code, vtune] = (frequency, amplitude)

    # model, same step; the model keeps its own 30 cycles, as its start settles slower
    model = tank_model.model_runs(folder, compared, params, vdd)
    error = errors(compared, model, transistor)
    for code, vtune in compared:
        print(f"f_c{code}_v{vtune}_ghz = {transistor[code, vtune][0] / 1e9:.4f}")
        print(f"f_model_c{code}_v{vtune}_ghz = {model[code, vtune][0] / 1e9:.4f}")
        print(f"f_err_c{code}_v{vtune}_pct = {error[code, vtune][0]:.3f}")
        print(f"amp_err_c{code}_v{vtune}_pct = {error[code, vtune][1]:.2f}")
    magnitude = {point: abs(value[0]) for point, value in error.items()}
    print(f"f_err_max_pct = {measure.worst(magnitude, 'max')[1]:.3f}")
    magnitude = {point: abs(value[1]) for point, value in error.items()}
    print(f"amp_err_max_pct = {measure.worst(magnitude, 'max')[1]:.2f}")

    # the model's table, and the band search against it
    runs = tank_model.table_runs(folder, params, vdd)
    tank_model.write_table(folder / "model_table.csv", runs)
    table = {code: {vtune: runs[code, vtune][0] for vtune in tank_model.VTUNES} for code in tank_model.CODES}
    results, failures = bandsel.simulate(table, folder / "bandsel")
    for result in results:
        if result.chosen is None:
            raise bandsel.BenchError(f"the search for {result.label} ended without a code")
        print(f"search_{result.label}_code = {result.chosen}")
    print(f"search_failures = {failures}")
    print(f"search_outside = {bandsel.search_range(table, results)}")


if __name__ == "__main__":
    main()
