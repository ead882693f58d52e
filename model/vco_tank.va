// boctune tank model: nonlinear charge, parallel loss and a tanh-limited pair
`include "disciplines.vams"

module vco_tank(tank_p, tank_n, vtune, band0, band1, band2, vdd, vss);
    inout tank_p, tank_n;
    input vtune, band0, band1, band2, vdd, vss;
    electrical tank_p, tank_n, vtune, band0, band1, band2, vdd, vss;
    electrical gate_p, gate_n;

    // fixed and switched capacitance, differential
    parameter real c_fixed = 300f from [0:inf);
    parameter real c_bit0 = 17f;
    parameter real c_bit1 = 34f;
    parameter real c_bit2 = 68f;
    // large-signal correction of the capacitance, per volt of vtune
    parameter real c_tune = 0;

    // pair charge, differential: c_pair(v) = c_pair2 v^2 + c_pair4 v^4 + c_pair6 v^6 + c_pair8 v^8,
    // held at its value at v_pair beyond the fitted range
    parameter real c_pair2 = 0;
    parameter real c_pair4 = 0;
    parameter real c_pair6 = 0;
    parameter real c_pair8 = 0;
    parameter real v_pair = 1.5 from (0:inf);

    // varactor, per side: coupling cap, bias resistor and the MOS gate charge
    // c_mos(v) = c_min + c_inv s((v - v_inv) / w_inv) + c_sat s((v - v_sat) / w_sat) + c_acc s((v_acc - v) / w_acc),
    // with s(x) = (1 + tanh x) / 2
    parameter real c_couple = 710f from (0:inf);
    parameter real r_bias = 1.6k from (0:inf);
    parameter real c_min = 50f from [0:inf);
    parameter real c_inv = 100f;
    parameter real v_inv = 0.4;
    parameter real w_inv = 0.2 from (0:inf);
    parameter real c_sat = 0;
    parameter real v_sat = 0.8;
    parameter real w_sat = 0.4 from (0:inf);
    parameter real c_acc = 0;
    parameter real v_acc = -0.5;
    parameter real w_acc = 0.2 from (0:inf);

    // parallel loss, differential: g_loss = g_fixed + bits + a varactor bump in vtune
    parameter real g_fixed = 1m;
    parameter real g_bit0 = 0;
    parameter real g_bit1 = 0;
    parameter real g_bit2 = 0;
    parameter real g_var = 0;
    parameter real v_var = 0.5;
    parameter real w_var = 0.3 from (0:inf);

    // cross-coupled pair: i = -(i_limit) tanh(v / v_limit), i_limit rising with the tail legs
    parameter real i_limit = 1.75m;
    parameter real i_bit0 = 0;
    parameter real i_bit1 = 0;
    parameter real i_bit2 = 0;
    parameter real v_limit = 0.2 from (0:inf);

    real v, b0, b1, b2, c_bank, g_loss, i_pair, q_pair;
    real vg_p, vg_n, q_gate_p, q_gate_n;

    // ln cosh x without overflow
    analog function real ln_cosh;
        input x;
        real x;
        begin
            ln_cosh = abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2);
        end
    endfunction

    // integral of c_mos from 0 to vg, one smooth step at a time
    analog function real step_charge;
        input vg, c, v0, w;
        real vg, c, v0, w;
        begin
            step_charge = 0.5 * c * (vg + w * (ln_cosh((vg - v0) / w) - ln_cosh(-v0 / w)));
        end
    endfunction

    // integral of the even polynomial, linear beyond v_pair
    analog function real pair_charge;
        input v, c2, c4, c6, c8, v_end;
        real v, c2, c4, c6, c8, v_end, x, c_end, q_end;
        begin
            x = min(abs(v), v_end);
            c_end = c2 * pow(v_end, 2) + c4 * pow(v_end, 4) + c6 * pow(v_end, 6) + c8 * pow(v_end, 8);
            q_end = c2 * pow(x, 3) / 3 + c4 * pow(x, 5) / 5 + c6 * pow(x, 7) / 7 + c8 * pow(x, 9) / 9;
            if (abs(v) > v_end)
                q_end = q_end + c_end * (abs(v) - v_end);
            pair_charge = (v < 0) ? -q_end : q_end;
        end
    endfunction

    analog begin
        v = V(tank_p, tank_n);

        // band bits as fractions of the supply
        b0 = V(band0, vss) / V(vdd, vss);
        b1 = V(band1, vss) / V(vdd, vss);
        b2 = V(band2, vss) / V(vdd, vss);

        // bank, fixed capacitance and the pair's charge
        c_bank = c_fixed + b0 * c_bit0 + b1 * c_bit1 + b2 * c_bit2 + c_tune * V(vtune, vss);
        q_pair = pair_charge(v, c_pair2, c_pair4, c_pair6, c_pair8, v_pair);
        I(tank_p, tank_n) <+ ddt(c_bank * v + q_pair);

        // losses
        g_loss = g_fixed + b0 * g_bit0 + b1 * g_bit1 + b2 * g_bit2
            + g_var * exp(-pow((V(vtune, vss) - v_var) / w_var, 2));
        I(tank_p, tank_n) <+ g_loss * v;

        // pair current
        i_pair = (i_limit + b0 * i_bit0 + b1 * i_bit1 + b2 * i_bit2) * tanh(v / v_limit);
        I(tank_p, tank_n) <+ -i_pair;

        // varactors
        vg_p = V(gate_p, vss);
        vg_n = V(gate_n, vss);
        I(tank_p, gate_p) <+ ddt(c_couple * V(tank_p, gate_p));
        I(tank_n, gate_n) <+ ddt(c_couple * V(tank_n, gate_n));
        I(vtune, gate_p) <+ V(vtune, gate_p) / r_bias;
        I(vtune, gate_n) <+ V(vtune, gate_n) / r_bias;
        q_gate_p = c_min * vg_p + step_charge(vg_p, c_inv, v_inv, w_inv) + step_charge(vg_p, c_sat, v_sat, w_sat)
            - step_charge(-vg_p, c_acc, -v_acc, w_acc);
        q_gate_n = c_min * vg_n + step_charge(vg_n, c_inv, v_inv, w_inv) + step_charge(vg_n, c_sat, v_sat, w_sat)
            - step_charge(-vg_n, c_acc, -v_acc, w_acc);
        I(gate_p, vss) <+ ddt(q_gate_p);
        I(gate_n, vss) <+ ddt(q_gate_n);
    end
endmodule
