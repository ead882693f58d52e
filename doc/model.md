# The behavioural model

`model/vco_tank.va` is a Verilog-A model of everything on the tank but the
coil: the bank's and the pair's charge, the two varactor sides with their
coupling MIMs and bias resistors, a parallel loss and the pair's
tanh-limited current. It has no events, so OpenVAF compiles it faithfully
(`make model` builds `build/model/vco_tank.osdi`, which `signoff/boctune.toml`
loads through `[spice] osdi`). Its pins are those of the core that the model
replaces (tank_p, tank_n, vtune, band0 to band2, vdd, vss), and it runs on the
same lumped coil and tank lines as the transistors.

| part | equation | fitted from |
|---|---|---|
| bank and fixed charge | C = c_fixed + c_bit0 b0 + c_bit1 b1 + c_bit2 b2 + c_tune Vtune, b = V(band) / V(vdd) | the tank circuit's .ac capacitance at every code and Vtune (0.15 to 0.95 V) |
| pair charge | C(v) = c_pair2 v^2 + ... + c_pair8 v^8 over C(0), held beyond 1.5 V | the tank circuit's .ac capacitance at DC differential voltages up to 1.5 V |
| varactor, each side | c_couple in series with the gate charge Q(vg), whose C(vg) is c_min plus three smooth steps (inversion, saturation, accumulation), r_bias from vtune | the varactor block's .ac with its gate swept from -0.9 to 2.0 V, the coupling MIM and bias rppd alone |
| loss | G = g_fixed + g_bit terms + a Gaussian bump in Vtune | Re Y of the tank circuit at the code's frequency less its Re Y at 1 MHz |
| pair current | I = -(i_limit + i_bit terms) tanh(v / v_limit) | the tank circuit's DC differential current, every code |
| large-signal terms | scales of the core leg's and the band legs' current, a plane of capacitance in code and Vtune | driven runs of the tank circuit at 0.85 and 1.1 V at codes 0 and 7, Vtune 0.3 and 0.8 V |

The tank circuit is the drawn core (extracted), the buffer with its 40 fF
loads and the top level's wire loads on the tank lines, driven at the tank
from two sources. Every parameter comes from these block runs at the same
corner, never from the oscillating transient that the model is compared
with. The driven runs are needed because the quasi-static charges alone read
about 1 % slow (see the failure notes). The varactor's gate charge carries
the extraction's extra gate-line capacitance as a shift of c_min, found with
the bank's terms.

The `model` bench (`benches/model.py`) fits the model, runs the transistors
and the model at every code at Vtune 0.15, 0.5 and 0.95 V with the same 1 ps
step and cycle count, and prints the frequency and amplitude errors. The
driven runs that calibrate the large-signal terms sit at Vtune 0.3 and 0.8 V,
so no compared point is a calibrated one. The bench then tabulates
the model at every code and Vtune from 0.15 to 0.95 V in 0.1 V steps
(`model_table.csv` in its run folder) and runs the band search in Icarus on
that table (`band_search_range`).

The model's largest frequency error over the 24 points is 0.860 % at tt,
0.892 % at ss_hot, 1.081 % at ss_cold and 0.702 % at ff_cold (CI run),
within the specification's 1.5 %, and its amplitude reads 8.3 to 9.5 % high
at worst. Both are worse than the version before this one (at most 0.47 %
and 4.3 % over the Vtune ends), and the model reads slow at nearly every
point, worst at code 0 and low Vtune. With the tail capacitor the driven
runs' capacitance shifts are no longer flat in Vtune (at tt -9.9 and -9.5 fF
at code 0, -8.7 and -11.6 fF at code 7, at Vtune 0.3 and 0.8 V), which one
slope in Vtune cannot follow, and the driven runs differ from the real
oscillation by more than before, which shows as the amplitude error. A
term in code times Vtune in the model's capacitance plane would take up the
first part. The fit's own figures are in the bench's log (CI run): at tt the
varactor's gate capacitance fits within 1.0 fF rms, the tank circuit's
capacitance over code and Vtune within 0.9 fF rms and the pair's charge
within 1.5 fF rms, and the driven runs scale the pair's current by 1.40
(core leg) and 1.07 (band legs).

![model and transistors](plots/model_tt.png)

The plot is made by `doc/plot_model.py` from the model bench of the CI run
at tt: the model's table (lines), the transistors' frequencies at the Vtune
ends (dots), and the model's KVCO.
