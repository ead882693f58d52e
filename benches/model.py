"""Verilog-A tank model against the transistors, every code at both Vtune ends."""
import sys

import project_path  # noqa: F401
from boctune import bandsel, bench, measure, spice, tank_model, waveform

VTUNE_ENDS = (0.15, 0.95)


def report(params):
    fit = ["gate_rms", "c_rms", "g_rms", "i_rms", "pair_c_rms"]
    for key in fit:
        print(f"fit {key} = {params[key]:.4g}", file=sys.stderr)
    print(f"pair current scales from the driven runs = {params['i_scale']:.4f} (core leg), "
          f"{params['leg_scale']:.4f} (band legs)", file=sys.stderr)
    shifts = ", ".join(f"{shift * 1e15:.2f}" for shift in params["large_signal_shift"])
    print(f"large-signal capacitance shifts (fF) at codes 0 and 7, Vtune ends = {shifts}", file=sys.stderr)
    amplitudes = ", ".join(f"{value:.3f}" for value in params["balance_amplitude"])
    print(f"amplitudes where the driven circuit balances the coil (V) = {amplitudes}", file=sys.stderr)
    print(tank_model.model_card(params), file=sys.stderr)


def main():
    folder = bench.work_folder("model")
    vdd = bench.supply()
    params = tank_model.fit(folder, vdd)
    report(params)

    # transistors, as tune runs them
    ends = [(code, vtune) for code in tank_model.CODES for vtune in VTUNE_ENDS]
    points = [(f"vco_{code}_{vtune}.txt", code, vtune, bench.STEP, bench.CYCLES) for code, vtune in ends]
    spice.run(bench.oscillator_deck("transistor transients", points, vdd), folder, "vco.sp")
    transistor = {}
    for name, code, vtune, _, _ in points:
        _, frequency, amplitude = bench.oscillation(waveform.read_wrdata(folder / name, ["tank"]))
        transistor[code, vtune] = (frequency, amplitude)

    # model, same step and cycles
    model = tank_model.model_runs(folder, ends, params, vdd)
    frequency_error, amplitude_error = {}, {}
    for code, vtune in ends:
        (f_model, a_model), (f_vco, a_vco) = model[code, vtune], transistor[code, vtune]
        frequency_error[f"{code} {vtune}"] = 100 * (f_model / f_vco - 1)
        amplitude_error[f"{code} {vtune}"] = 100 * (a_model / a_vco - 1)
        print(f"f_c{code}_v{vtune}_ghz = {f_vco / 1e9:.4f}")
        print(f"f_model_c{code}_v{vtune}_ghz = {f_model / 1e9:.4f}")
        print(f"f_err_c{code}_v{vtune}_pct = {frequency_error[f'{code} {vtune}']:.3f}")
        print(f"amp_err_c{code}_v{vtune}_pct = {amplitude_error[f'{code} {vtune}']:.2f}")
    magnitude = {key: abs(value) for key, value in frequency_error.items()}
    print(f"f_err_max_pct = {measure.worst(magnitude, 'max')[1]:.3f}")
    magnitude = {key: abs(value) for key, value in amplitude_error.items()}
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
