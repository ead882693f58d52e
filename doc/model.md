# The behavioural model

`model/vco_tank.va` is a Verilog-A model of everything on the tank but the
coil: the bank's and the pair's charge, the two varactor sides with their
coupling MIMs, bias resistors and channel loss, a parallel loss, the tank
lines' common mode and the pair's tanh-limited current. It has no events, so
OpenVAF compiles it faithfully (`make model` builds
`build/model/vco_tank.osdi`, which `signoff/boctune.toml` loads through
`[spice] osdi`). Its pins are those of the core that the model replaces
(tank_p, tank_n, vtune, band0 to band2, vdd, vss), and it runs on the same
lumped coil and tank lines as the transistors.

| part | equation | fitted from |
|---|---|---|
| bank and fixed charge | C = c_fixed + c_bit0 b0 + c_bit1 b1 + c_bit2 b2 + (c_tune + c_tune_code code) Vtune, b = V(band) / V(vdd) | the tank circuit's .ac capacitance at every code and Vtune (0.15 to 0.95 V in 0.05 V steps) |
| pair charge | C(v) = c_pair2 v^2 + ... + c_pair8 v^8 over C(0), held beyond 1.5 V | the tank circuit's .ac capacitance at DC differential voltages up to 1.5 V |
| varactor, each side | c_couple in series with the gate charge Q(vg), whose C(vg) is c_min plus three smooth steps (inversion, saturation, accumulation), r_bias from vtune | the varactor block's .ac with its gate swept from -0.9 to 2.0 V, the coupling MIM and bias rppd alone |
| varactor channel loss | a resistance g(vg) / (2 pi f_loss C(vg))^2 in series with each gate's charge, g(vg) = g_chan s((vg - v_chan) / w_chan) + g_var exp(-((vg - v_var) / w_var)^2) | Re Y of the tank circuit over code and Vtune, less the bias resistors' share, with f_loss the fit frequency of code 0 |
| loss | G = g_fixed + g_bit terms + (g_tune + g_tune_code code) Vtune | Re Y of the tank circuit at the code's frequency less its Re Y at 1 MHz |
| common mode | c_common and g_common from each tank line to vdd, driven by the lines' mean alone | one tank line's Y with both lines driven in phase at twice the code's frequency, less the model's varactors |
| pair current | I = -(i_limit + i_bit terms) tanh(v / v_limit) | the tank circuit's DC differential current, every code |
| large-signal terms | scales of the core leg's and the band legs' current, the capacitance's Vtune terms and the plane they sit on, the loss's Vtune terms | driven runs of the tank circuit at 0.85 and 1.1 V at codes 0 and 7, Vtune 0.3 and 0.8 V |

The tank circuit is the drawn core (extracted), the buffer with its 40 fF
loads and the top level's wire loads on the tank lines, driven at the tank
from two sources. Every parameter comes from these block runs at the same
corner, never from the oscillating transient that the model is compared
with. The driven runs are needed because the quasi-static charges alone read
about 1 % slow (see the failure notes). The varactor's gate charge carries
the extraction's extra gate-line capacitance as a shift of c_min, found with
the bank's terms.

## Varactor loss

Once the bias resistors' share is taken out, the tank's loss over Vtune is a
step where the varactors' channel forms and a bump just above it, and both
grow as f squared from code to code. At tt the step is about 90 uS at code 0
and 80 uS at code 3, in the ratio of their frequencies squared, and it sits
at 0.34 V with the bump's peak near 0.42 V. The fit finds the step's and the
bump's centres and widths with a grid and a damped search, their heights by
least squares, and drops any height that would come out negative, because a
negative gate loss would only trade against the bit terms. The segment's
gates get heights of their own with the same shape.

The model holds this loss as a channel resistance in series with each gate's
charge, not as a conductance beside it. The two agree in small signal, but
with a swing of 0.4 V on the gate a parallel conductance dissipates most at
the swing's peaks, where a real channel carries no current, while a series
resistance dissipates where the gate's charge moves fastest. The series form
also gives the f squared rise with code and Vtune by itself.

## Common mode

The bank, the pair and the parallel loss are differential, so without
c_common and g_common the model's tank lines would see to common mode only
the varactor sides (105 to 197 fF each at tt), which resonate with the
coil's halves between 19 and 26 GHz. That range holds twice the frequency of
codes 0 and 1, and the varactors' even harmonic drives it hardest at mid
Vtune. In the tank circuit each line shows 406 to 531 fF and 15.6 to
19.0 mS to common mode at twice the code's frequency (tt), so there the
resonance is heavily damped. The fit averages what the model's varactors do
not show over codes and Vtunes (318 fF and 16.3 mS at tt, spread 12 fF rms).
The elements carry only the lines' mean, so the differential fit is not
touched, and the driven runs, which hold the common mode with their sources,
do not see them.

## Large-signal terms

Each calibration point is driven at two amplitudes at the model's own
frequency, and the amplitude where the tank circuit cancels the coil's and
lines' conductance is interpolated. At each of codes 0 and 7 the pair's
current scale and a loss slope in Vtune are solved so that the model meets
the in-phase part at both Vtunes. Code 0 sets the core leg and g_tune, code 7
the band legs and g_tune_code, and the slope is taken about Vtune 0.55 V so
that the small-signal loss holds in mid band. The capacitance is shifted by a
plane in code and Vtune with a code times Vtune term, through the four
points. At tt the slope is about -220 uS/V at code 0 and -310 uS/V at code 7
(model bench, tt, extracted core).

## The model bench

The `model` bench (`benches/model.py`) fits the model, runs the transistors
and the model at every code at Vtune 0.15, 0.5 and 0.95 V with the same 1 ps
step (the transistors over 25 cycles, 30 at ss_cold, the model over 30), and prints the frequency and amplitude errors. The
driven runs that calibrate the large-signal terms sit at Vtune 0.3 and 0.8 V,
so no compared point is a calibrated one. The bench then tabulates the model
at every code and Vtune from 0.15 to 0.95 V in 0.1 V steps
(`model_table.csv` in its run folder) and runs the band search in Icarus on
that table (`band_search_range`). The CI run is the fresh-clone run of
commit b6948bf whose table is in the README.

| run | f_err_max_pct | worst frequency point | amp_err_max_pct | worst amplitude point |
|---|---|---|---|---|
| CI run, tt | 0.347 | code 2, 0.95 V | 3.04 | code 7, 0.15 V |
| CI run, ss_hot | 0.263 | code 0, 0.15 V | 2.93 | code 7, 0.15 V |
| CI run, ss_cold | 0.252 | code 7, 0.15 V | 3.31 | code 7, 0.15 V |
| CI run, ff_cold | 0.366 | code 3, 0.95 V | 2.80 | code 3, 0.95 V |

Every frequency error at tt is within 0.35 %, and the amplitude errors are
-3.0 to -1.5 % at Vtune 0.15 V, -0.6 to +0.4 % at 0.5 V and +0.6 to +1.8 %
at 0.95 V (CI run, tt). The other corners show the same pattern, with the amplitude low
at 0.15 V and high at 0.95 V (up to +2.8 % at ff_cold). The Vtune ends lie
outside the calibration's two Vtunes, and the loss slope found between them
over-corrects a little when carried out to the ends. At every corner run the
band search on the model's table ends without failures and leaves no target
outside its code's range. The fit's own figures are in
the bench's log of the CI run at tt: the varactor's gate capacitance fits within 1.0 fF rms, the
tank circuit's capacitance over code and Vtune within 1.0 fF rms, its loss
within 7.8 uS rms and the pair's charge within 1.5 fF rms, and the driven
runs scale the pair's current by 1.20 (core leg) and 0.97 (band legs).

At ss_cold the transistors' settled transients needed the learned tail lift
and a rerun of late points (see the bench notes) before the comparison could
be made there. The amplitude error is largest at ss_cold, 3.31 % against the
aim of 3 %, at code 7 and Vtune 0.15 V, where the loss slope carried out from
the calibration Vtunes over-corrects most.

![model and transistors](plots/model_tt.png)

The plot is made by `doc/plot_model.py` from the model bench of the CI run at tt:
the model's table (lines), the transistors' frequencies at the compared
Vtunes (dots), and the model's KVCO.
