"""Parallel-resistance budget of the tank against 2/gm at the critical tail current."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from boctune import bench, budget, rp

DESIGN_IREF = 1.0
MID_VTUNE = 0.55


def main():
    folder = bench.work_folder("rp")
    vdd = bench.supply()
    band = os.environ.get("BAND")
    codes = [int(band)] if band else list(range(8))
    vtunes = sorted(set(budget.VTUNE_STEPS) | {MID_VTUNE})

    ratios, agreements = {}, {}
    for code in codes:
        table = budget.core_sweep(folder, code, vtunes, budget.IREF_STEPS, vdd, f"core_{code}")
        for vtune in vtunes:
            iref_crit, _, _ = budget.critical(table, vtune, budget.IREF_STEPS)
            ratios[code, vtune] = DESIGN_IREF / iref_crit
        iref_crit, w0, tail_voltage = budget.critical(table, MID_VTUNE, budget.IREF_STEPS)
        _, _, tail_design = budget.resonance_point(table[MID_VTUNE, DESIGN_IREF])

        # block terms at the critical point, pair and buffer also at the design current
        at_critical = budget.terms(folder, code, MID_VTUNE, iref_crit, w0, vdd, tail_voltage)
        at_design = budget.terms(folder, code, MID_VTUNE, DESIGN_IREF, w0, vdd, tail_design)
        finger = budget.finger(folder, tail_voltage, vdd)
        finger_design = budget.finger(folder, tail_design, vdd)
        gm = budget.PAIR_FINGERS * finger["gm"]
        gds = budget.PAIR_FINGERS * finger["gds"]

        # The pair holds -gm/2. Its loss is what the high frequency adds to the
        # low-frequency real part, plus gds/2 from the table.
        def pair_loss(terms, gds_side):
            y, y_low = terms["pair"]
            return y.real - y_low.real + gds_side / 2

        def budget_sum(terms, gds_side, with_gate=True):
            conductance = sum(terms[name][0].real for name in ("coil", "bank", "varactor", "buffer"))
            loss = pair_loss(terms, gds_side)
            if not with_gate:
                loss -= terms["pair"][0].real - terms["pair"][1].real
            return 1 / (conductance + loss)

        rp_sum = budget_sum(at_critical, gds)
        rp_transistor = 2 / gm
        agreements[code] = rp.agreement_pct(rp_sum, rp_transistor)

        c_gate = finger["cgs"] + finger["cgsol"] + 2 * (finger["cgd"] + finger["cgdol"])
        gate_analytic = rp.gate_term(finger["rg"], c_gate, budget.PAIR_FINGERS, w0)
        gate_measured = rp.term(at_critical["pair"][0] - at_critical["pair"][1])
        lines = [f"code {code}, Vtune {MID_VTUNE} V, f0 {w0 / 2 / math.pi / 1e9:.3f} GHz, "
                 f"critical iref {iref_crit:.3f} mA, tail node {tail_voltage:.3f} V",
                 f"{'term':10s} {'R crit (ohm)':>13s} {'R design (ohm)':>15s} {'C (fF)':>8s}"]
        capacitance = 0.0
        for name in ("coil", "bank", "varactor", "pair", "buffer"):
            if name == "pair":
                crit, design = 1 / pair_loss(at_critical, gds), 1 / pair_loss(
                    at_design, budget.PAIR_FINGERS * finger_design["gds"])
            else:
                crit, design = rp.term(at_critical[name][0]), rp.term(at_design[name][0])
            c_block = rp.capacitance(at_critical[name][0], w0)
            if name == "coil":
                c_block += rp.coil_capacitance(w0, bench.INDUCTANCE)
            capacitance += c_block
            lines.append(f"{name:10s} {crit:13.0f} {design:15.0f} {c_block * 1e15:8.1f}")
        lines += [f"sum with gate term {rp_sum:.0f} ohm, without {budget_sum(at_critical, gds, False):.0f} ohm",
                  f"sum at the design current {budget_sum(at_design, budget.PAIR_FINGERS * finger_design['gds']):.0f} ohm",
                  f"gate term from .ac {gate_measured:.0f} ohm, analytic 1/(Rg (w0 C)^2) {gate_analytic:.0f} ohm "
                  f"(Rg {finger['rg']:.1f} ohm, C {c_gate * 1e15:.2f} fF a finger)",
                  f"blocks' Im(Y)/w0 {capacitance * 1e15:.1f} fF (coil's own capacitance only) against 1/(w0^2 L) {rp.coil_capacitance(w0, bench.INDUCTANCE) * 1e15:.1f} fF "
                  f"(the rest is wiring)",
                  f"pair gm {gm * 1e3:.2f} mS, gds {gds * 1e3:.3f} mS, gm/gds {gm / gds:.1f} at the critical point; "
                  f"gm/gds {finger_design['gm'] / finger_design['gds']:.1f} at the design point",
                  f"transistor value 2/gm {rp_transistor:.0f} ohm, agreement {agreements[code]:.1f} %",
                  f"critical tail ratio at Vtune 0.15 to 0.95 V: "
                  + ", ".join(f"{ratios[code, v]:.2f}" for v in budget.VTUNE_STEPS), ""]
        budget.report(lines)
        print(f"crit_ratio_c{code} = {min(ratios[code, v] for v in vtunes):.3f}")
        print(f"agree_c{code}_pct = {agreements[code]:.2f}")
        print(f"rp_sum_c{code}_ohm = {rp_sum:.1f}")
        print(f"rp_transistor_c{code}_ohm = {rp_transistor:.1f}")

    print(f"crit_ratio_min = {min(ratios.values()):.3f}")
    print(f"agree_max_pct = {max(agreements.values()):.2f}")


if __name__ == "__main__":
    main()
