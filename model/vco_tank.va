// boctune tank model: nonlinear charge, parallel loss and a tanh-limited pair
`include "disciplines.vams"
`include "constants.vams"

module vco_tank(tank_p, tank_n, vtune, band0, band1, band2, vdd, vss);
    inout tank_p, tank_n;
    input vtune, band0, band1, band2, vdd, vss;
    electrical tank_p, tank_n, vtune, band0, band1, band2, vdd, vss;
    electrical gate_p, gate_n, seg_gate_p, seg_gate_n, inner_p, inner_n, seg_inner_p, seg_inner_n;

    // fixed and switched capacitance, differential
    parameter real c_fixed = 300f from [0:inf);
    parameter real c_bit0 = 17f;
    parameter real c_bit1 = 34f;
    parameter real c_bit2 = 68f;
    // large-signal correction of the capacitance: per volt of vtune, and its change per code
    parameter real c_tune = 0;
    parameter real c_tune_code = 0;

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

    // band2 segment, per side: its own coupling cap, bias resistor and gate charge of the same form,
    // the bias at vss + b2 (vtune - vss)
    parameter real c_seg_couple = 0 from [0:inf);
    parameter real r_seg_bias = 10k from (0:inf);
    parameter real c_seg_min = 0 from [0:inf);
    parameter real c_seg_inv = 0;
    parameter real v_seg_inv = 0.4;
    parameter real w_seg_inv = 0.2 from (0:inf);
    parameter real c_seg_sat = 0;
    parameter real v_seg_sat = 0.8;
    parameter real w_seg_sat = 0.4 from (0:inf);
    parameter real c_seg_acc = 0;
    parameter real v_seg_acc = -0.5;
    parameter real w_seg_acc = 0.2 from (0:inf);

    // parallel loss, differential: g_loss = g_fixed + bits + its large-signal slope in vtune
    parameter real g_fixed = 1m;
    parameter real g_bit0 = 0;
    parameter real g_bit1 = 0;
    parameter real g_bit2 = 0;
    parameter real g_tune = 0;
    parameter real g_tune_code = 0;

    // varactor channel loss, a resistance in series with each gate's charge that shows at f_loss
    // as a parallel conductance g(vg) = g_chan s((vg - v_chan) / w_chan) + g_var exp(-((vg - v_var) / w_var)^2),
    // a step where the channel forms and a bump near the transition (g_seg_chan and g_seg_var on
    // the segment's gates); r = g / (2 pi f_loss c_mos)^2, so the loss grows as f squared
    parameter real g_chan = 0;
    parameter real g_seg_chan = 0;
    parameter real v_chan = 0.35;
    parameter real w_chan = 0.05 from (0:inf);
    parameter real g_var = 0;
    parameter real g_seg_var = 0;
    parameter real v_var = 0.5;
    parameter real w_var = 0.3 from (0:inf);
    parameter real f_loss = 10G from (0:inf);

    // common mode of the tank lines beyond the varactors, on each line to vdd
    parameter real c_common = 0 from [0:inf);
    parameter real g_common = 0 from [0:inf);

    // cross-coupled pair: i = -(i_limit) tanh(v / v_limit), i_limit rising with the tail legs
    parameter real i_limit = 1.75m;
    parameter real i_bit0 = 0;
    parameter real i_bit1 = 0;
    parameter real i_bit2 = 0;
    parameter real v_limit = 0.2 from (0:inf);

    real v, supply, b0, b1, b2, code, c_bank, g_loss, i_pair, q_pair;
    real vs_p, vs_n, v_seg_bias, v_common, vi_p, vi_n, vsi_p, vsi_n;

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

    // gate charge of one varactor side: c_min vg and the three steps
    analog function real gate_charge;
        input vg, c_min, c_inv, v_inv, w_inv, c_sat, v_sat, w_sat, c_acc, v_acc, w_acc;
        real vg, c_min, c_inv, v_inv, w_inv, c_sat, v_sat, w_sat, c_acc, v_acc, w_acc;
        begin
            gate_charge = c_min * vg + step_charge(vg, c_inv, v_inv, w_inv) + step_charge(vg, c_sat, v_sat, w_sat)
                - step_charge(-vg, c_acc, -v_acc, w_acc);
        end
    endfunction

    // channel loss of one gate at f_loss
    analog function real gate_loss;
        input vg, g_chan, v_chan, w_chan, g_var, v_var, w_var;
        real vg, g_chan, v_chan, w_chan, g_var, v_var, w_var;
        begin
            gate_loss = g_chan * 0.5 * (1 + tanh((vg - v_chan) / w_chan)) + g_var * exp(-pow((vg - v_var) / w_var, 2));
        end
    endfunction

    // gate capacitance, the derivative of gate_charge
    analog function real gate_capacitance;
        input vg, c_min, c_inv, v_inv, w_inv, c_sat, v_sat, w_sat, c_acc, v_acc, w_acc;
        real vg, c_min, c_inv, v_inv, w_inv, c_sat, v_sat, w_sat, c_acc, v_acc, w_acc;
        begin
            gate_capacitance = c_min + 0.5 * c_inv * (1 + tanh((vg - v_inv) / w_inv))
                + 0.5 * c_sat * (1 + tanh((vg - v_sat) / w_sat)) + 0.5 * c_acc * (1 + tanh((v_acc - vg) / w_acc));
        end
    endfunction

    // channel resistance from the loss at f_loss and the gate capacitance
    // The 1 mohm floor keeps the series branch finite where the channel has no loss, and the
    // 1e-30 keeps a gate without capacitance (a card with no varactor) from dividing by zero.
    analog function real channel_resistance;
        input loss, capacitance, f_loss;
        real loss, capacitance, f_loss;
        begin
            channel_resistance = 1m + loss / (pow(2 * `M_PI * f_loss * capacitance, 2) + 1e-30);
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
        // The supply is held above 1 mV in the divisions, because ngspice's first iterations
        // can start from a dead supply and 0/0 there stalls the segment's bias.
        supply = max(V(vdd, vss), 1m);
        b0 = V(band0, vss) / supply;
        b1 = V(band1, vss) / supply;
        b2 = V(band2, vss) / supply;
        code = b0 + 2 * b1 + 4 * b2;

        // bank, fixed capacitance and the pair's charge
        c_bank = c_fixed + b0 * c_bit0 + b1 * c_bit1 + b2 * c_bit2 + (c_tune + c_tune_code * code) * V(vtune, vss);
        q_pair = pair_charge(v, c_pair2, c_pair4, c_pair6, c_pair8, v_pair);
        I(tank_p, tank_n) <+ ddt(c_bank * v + q_pair);

        // losses
        g_loss = g_fixed + b0 * g_bit0 + b1 * g_bit1 + b2 * g_bit2 + (g_tune + g_tune_code * code) * V(vtune, vss);
        I(tank_p, tank_n) <+ g_loss * v;

        // common mode, the same current into each line
        v_common = (V(tank_p, vdd) + V(tank_n, vdd)) / 2;
        I(tank_p, vdd) <+ g_common * v_common + ddt(c_common * v_common);
        I(tank_n, vdd) <+ g_common * v_common + ddt(c_common * v_common);

        // pair current
        i_pair = (i_limit + b0 * i_bit0 + b1 * i_bit1 + b2 * i_bit2) * tanh(v / v_limit);
        I(tank_p, tank_n) <+ -i_pair;

        // varactors, the channel's resistance in series with the gate charge
        vi_p = V(inner_p, vss);
        vi_n = V(inner_n, vss);
        I(tank_p, gate_p) <+ ddt(c_couple * V(tank_p, gate_p));
        I(tank_n, gate_n) <+ ddt(c_couple * V(tank_n, gate_n));
        I(vtune, gate_p) <+ V(vtune, gate_p) / r_bias;
        I(vtune, gate_n) <+ V(vtune, gate_n) / r_bias;
        I(gate_p, inner_p) <+ V(gate_p, inner_p) / channel_resistance(gate_loss(vi_p, g_chan, v_chan, w_chan, g_var, v_var, w_var),
            gate_capacitance(vi_p, c_min, c_inv, v_inv, w_inv, c_sat, v_sat, w_sat, c_acc, v_acc, w_acc), f_loss);
        I(gate_n, inner_n) <+ V(gate_n, inner_n) / channel_resistance(gate_loss(vi_n, g_chan, v_chan, w_chan, g_var, v_var, w_var),
            gate_capacitance(vi_n, c_min, c_inv, v_inv, w_inv, c_sat, v_sat, w_sat, c_acc, v_acc, w_acc), f_loss);
        I(inner_p, vss) <+ ddt(gate_charge(vi_p, c_min, c_inv, v_inv, w_inv, c_sat, v_sat, w_sat, c_acc, v_acc, w_acc));
        I(inner_n, vss) <+ ddt(gate_charge(vi_n, c_min, c_inv, v_inv, w_inv, c_sat, v_sat, w_sat, c_acc, v_acc, w_acc));

        // band2 segment
        vs_p = V(seg_gate_p, vss);
        vs_n = V(seg_gate_n, vss);
        vsi_p = V(seg_inner_p, vss);
        vsi_n = V(seg_inner_n, vss);
        v_seg_bias = b2 * V(vtune, vss);
        I(tank_p, seg_gate_p) <+ ddt(c_seg_couple * V(tank_p, seg_gate_p));
        I(tank_n, seg_gate_n) <+ ddt(c_seg_couple * V(tank_n, seg_gate_n));
        I(seg_gate_p, vss) <+ (vs_p - v_seg_bias) / r_seg_bias;
        I(seg_gate_n, vss) <+ (vs_n - v_seg_bias) / r_seg_bias;
        I(seg_gate_p, seg_inner_p) <+ V(seg_gate_p, seg_inner_p)
            / channel_resistance(gate_loss(vsi_p, g_seg_chan, v_chan, w_chan, g_seg_var, v_var, w_var),
            gate_capacitance(vsi_p, c_seg_min, c_seg_inv, v_seg_inv, w_seg_inv, c_seg_sat, v_seg_sat, w_seg_sat,
            c_seg_acc, v_seg_acc, w_seg_acc), f_loss);
        I(seg_gate_n, seg_inner_n) <+ V(seg_gate_n, seg_inner_n)
            / channel_resistance(gate_loss(vsi_n, g_seg_chan, v_chan, w_chan, g_seg_var, v_var, w_var),
            gate_capacitance(vsi_n, c_seg_min, c_seg_inv, v_seg_inv, w_seg_inv, c_seg_sat, v_seg_sat, w_seg_sat,
            c_seg_acc, v_seg_acc, w_seg_acc), f_loss);
        I(seg_inner_p, vss) <+ ddt(gate_charge(vsi_p, c_seg_min, c_seg_inv, v_seg_inv, w_seg_inv,
            c_seg_sat, v_seg_sat, w_seg_sat, c_seg_acc, v_seg_acc, w_seg_acc));
        I(seg_inner_n, vss) <+ ddt(gate_charge(vsi_n, c_seg_min, c_seg_inv, v_seg_inv, w_seg_inv,
            c_seg_sat, v_seg_sat, w_seg_sat, c_seg_acc, v_seg_acc, w_seg_acc));
    end
endmodule
