# boctune

boctune is a 9.5 to 10.5 GHz LC VCO hard IP for the local oscillator of a
microwave transceiver on IHP SG13G2. A cross-coupled NMOS pair sits on a
centre-tapped coil whose tap is the supply. A 3-bit binary MIM bank sets the
band, and two inversion-mode MOS varactors tune inside it from Vtune. The
pair's tail comes from an NMOS mirror with enable, fed by a reference current
from the transceiver that is proportional to absolute temperature, and its
band legs raise the tail code by code as the tank's loss grows. A differential
common-source buffer drives the divider that follows (40 fF a side). The IP
runs from one 1.08 to 1.32 V supply over -40 to 85 C.

```
                 vdd (centre tap, 10 pF decoupling)
                  |
          +---- coil ----+          lumped, 0.7 nH, Q 12 at 10 GHz
          |              |
       tank_p         tank_n ---------------------------------+
          |  \        /  |                                     |
          |   pair (x)   |   bank (band2..0)   varactor (vtune) buffer --> out_p, out_n
          |      |       |                                     |
          |     tail <-- tail mirror (iref, enable, band2..0) --> buffer_tail
          +------------------ vco_core (drawn) ----------------+
```

The pair, the tail mirror, the bank and the varactors are drawn as one cell,
`vco_core`, and every VCO figure below comes from its extracted netlist with
the schematic buffer and the lumped coil around it. A Verilog-A model of the
tank and a band-select search in SystemVerilog come with it. The
[datasheet](doc/datasheet.rst) describes the IP for a PLL designer.

## Results

Every figure below is from one CI run of this version (`CI=true bash .ci/run`
on a fresh clone with an empty HOME, `signoff run signoff/boctune.toml`,
labelled CI in the table), in the bench and at the corner named. It ended
SIGNOFF PASS with nothing on the pending list, with its three planted faults
caught, and `signoff run signoff/vco_core.toml` ended SIGNOFF PASS, with the
core's own row (core_amplitude, 0.6 to 1.2 V) at 0.981 V at tt, 0.898 V at
ss_hot and 1.034 V at ff_cold, and the planted layout fault caught by LVS.
The circuits and the layout are those of the CI run before it, and every
figure that both runs print is the same.

The view is the extracted core (capacitance only) with the schematic buffer
and the lumped coil, or the model against it, or the logic. signoff labels
such a netlist "schematic" in its own table, because the buffer is not
drawn. The table is printed by `doc/results_table.py` from the run's
`spec/values.csv`.

| row | figure | limit | view | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|---|---|
| oscillates_typical | osc.f_ghz | 9.5 to 10.5 GHz | extracted core | 9.6728 |  |  |  | CI |
| drives_load | osc.out_v | at least 0.4 V | extracted core | 0.599 | 0.6378 | 0.5059 | 0.5094 | CI |
| band_overlap | tune.overlap_min_mhz | at least 100 MHz | extracted core | 152.6 | 137.5 | 167 | 177.6 | CI |
| band_low_edge | tune.f_min_ghz | at most 9.5 GHz | extracted core | 9.0964 | 8.8887 | 8.9665 | 9.2818 | CI |
| band_high_edge | tune.f_max_ghz | at least 10.5 GHz | extracted core | 10.7488 | 10.6501 | 10.7614 | 10.8339 | CI |
| amplitude_low | tune.amp_min_v | at least 0.6 V | extracted core | 0.9802 | 0.876 | 0.9282 | 1.0185 | CI |
| amplitude_high | tune.amp_max_v | at most 1.2 V | extracted core | 1.0247 | 0.9958 | 1.0357 | 1.0731 | CI |
| gate_drain_stress | tune.vgd_max_v | at most 1.6 V | extracted core | 1.3833 | 1.3661 | 1.3671 | 1.4054 | CI |
| startup | startup.t90_ns | at most 15 ns | extracted core | 2.772 | 3.22 | 3.287 | 2.679 | CI |
| tail_margin | rp.crit_ratio_min | at least 2.5 | extracted core | 4.248 | 3.098 | 4.435 | 6.033 | CI |
| rp_agreement | rp.agree_max_pct | at most 15 % | extracted core | 4.08 |  |  |  | CI |
| power | power.p_mw | at most 24 mW | extracted core | 11.39 |  |  |  | CI |
| phase_noise | pn.pn_1mhz_dbc | at most -104 dBc/Hz | extracted core | -108.21 |  |  |  | CI |
| phase_noise_stretch (stretch) | pn.pn_1mhz_dbc | at most -109 dBc/Hz | extracted core | **-108.21** |  |  |  | CI |
| kvco_spread (stretch) | kvco.ratio | at most 1.5 | extracted core | **1.509** | 1.467 | 1.462 | **1.507** | CI |
| drives_load_mismatch | osc.out_v | at least 0.4 V | extracted core | 0.5941 (worst of 10) |  |  |  | CI |
| band_overlap_mismatch | tune.overlap_min_mhz | at least 100 MHz | extracted core | 151.2 (worst of 5) |  |  |  | CI |
| model_agreement | model.f_err_max_pct | at most 1.5 % | model and extracted core | 0.297 | 0.358 | 0.34 | 0.47 | CI |
| bandsel_bench | bandsel.failures | at most 0 | logic on the model | 0 |  |  |  | CI |
| bandsel_reset | bandsel.unknown_outputs | at most 0 | logic on the model | 0 |  |  |  | CI |
| bandsel_setup_slack | flow.setup_slack_ns | at least 0 ns | routed logic | 0.3589 |  |  |  | CI |
| bandsel_hold_slack | flow.hold_slack_ns | at least 0 ns | routed logic | 0.115 |  |  |  | CI |
| bandsel_route | flow.route_violations | at most 0 | routed logic | 0 |  |  |  | CI |
| iref_disabled | startup.iref_disabled_v | at most 0.2 V | extracted core | 0.0305 | 0.0517 | 0.0269 | 0.019 | CI |
| iref_stress | startup.iref_peak_v | at most 1.6 V | extracted core | 0.5359 | 0.6199 | 0.5583 | 0.4629 | CI |
| tank_amplitude_mismatch_low | osc.tank_min_v | at least 0.6 V | extracted core | 0.9725 (worst of 10) |  |  |  | CI |
| tank_amplitude_mismatch_high | osc.tank_max_v | at most 1.2 V | extracted core | 1.0037 (worst of 10) |  |  |  | CI |
| band_search_range | model.search_outside | at most 0 | logic on the model | 0 | 0 | 0 | 0 | CI |

Bold figures miss their limit. The stretch rows gate nothing. The tail
ratio at ss_hot, 3.10 at code 7, keeps the margin of 3 that the design aims
for above the specification's 2.5. The model reads within 0.47 % of the
transistors at every corner (model_agreement), and the band search keeps
every target inside its chosen code's Vtune range at every corner
(band_search_range). No row is on the pending list. The tank amplitude
under mismatch is printed by the
project's rows tank_amplitude_mismatch_low and tank_amplitude_mismatch_high
over the ten samples of `osc` at tt. The least amplitude of codes 0, 4 and 7
spreads from 0.973 to 0.991 V and the largest from 0.987 to 1.004 V, under
2 % either way, and the buffered swing from 0.594 to 0.607 V. The least
overlap spreads from 151.2 to 153.5 MHz over the five samples of `tune`.

The pair's drains and gates peak at vdd + A/2 against the grounded bulk
(`tune.pair_drain_peak_v`, 1.86 V at ff_cold), above the kit's 1.6 V drain-bulk and
gate-bulk flags. That follows from a centre tap at vdd and is a known
deviation of the design. Gate-drain stress, which the row holds, stays under
1.6 V on every device.

The crossings of the specification's ranges beyond the locked corners (slow
and cold at high supply, fast and hot at low supply, hot at high supply,
transistors against passives, and the reference 10 % off at its worst
corners) are run by `make crossings` outside CI. [Their table](doc/crossings.rst)
gives every figure with its run. Every row holds at every crossing. The
tightest are the band's high edge at ff, -40 C, 1.32 V with the slow passives
(10.534 GHz) and the largest amplitude with the reference 10 % high at ss,
-40 C, 1.32 V (1.147 V).

![tuning curves](doc/plots/tune_tt.png)

The plot is made by `doc/plot_tune.py` from the tune log at tt of the run
above (extracted core, both Vtune ends).

## Parallel-resistance budget

The design is built around the tank's parallel-resistance budget,
Rp = Rcoil || Rbank || Rvar || RnMOS || Rbuf. Each term is 1/Re(Y) of its block
from an .ac run at the resonance w0 of the whole core, and the sum is checked
against 2/gm of the pair at the critical tail current, where Re(Y) of the
whole core crosses zero. The critical point comes from the extracted core,
found by a bracketed secant search on the reference level, and the block terms
from the blocks' own schematics driven at that core's w0. `make rp CORNER=ss
BAND=5` (extracted core from `make layout`, ss_hot, code 5) prints:

```
code 5, Vtune 0.55 V, f0 9.238 GHz, critical reference level 0.311 (0.371 mA), tail node 0.434 V
term        R crit (ohm)  R design (ohm)   C (fF)
coil                 372             372     20.1
bank                4262            4262    210.5
varactor            2712            2712     61.0
pair                2455            1701     93.0
buffer              3937            2648     25.3
sum with gate term 253 ohm, without 263 ohm
sum at the design current 235 ohm
gate term from .ac 6868 ohm, analytic 1/(Rg (w0 C)^2) 23114 ohm (Rg 95.1 ohm, C 3.36 fF a finger)
analytic gate term of the finger as extracted (pre_layout=0) 56823 ohm (Rg 95.1 ohm, C 2.14 fF a finger, before the wiring's own capacitance)
blocks' Im(Y)/w0 409.9 fF (coil's own capacitance only) against 1/(w0^2 L) 424.0 fF (the rest is wiring)
pair gm 7.83 mS, gds 0.523 mS, gm/gds 15.0 at the critical point, gm/gds 18.2 at the design point
transistor value 2/gm 256 ohm, agreement 1.0 %
critical tail ratio at Vtune 0.15 to 0.95 V: 3.52, 3.50, 3.37, 3.24, 3.22, 3.22, 3.21, 3.21, 3.21
```

The pair's term is its loss only, referred to its own low-frequency real
part. The gate term from .ac is what the high frequency adds to the pair's
real part, and it stays well below the analytic 1/(Rg (w0 C)^2) of the kit's
95 ohm finger resistance, because the rfmode=1 model also loses power in its
NQS channel and substrate network. The finger as extracted (pre_layout=0)
drops the model's own estimate of the layout capacitance, which the
extraction then adds as wiring, so its analytic gate term is higher again.

The tank lines run on TopMetal1, 5 um wide and 112 um long from the pair to
the coupling MIMs, 0.41 ohm a side and 0.81 ohm differential from the drawn
geometry (`make layout`). Extraction here is capacitance only, so this
resistance is not in the extracted netlist. In series with the bank's and the
varactors' 250 fF (differential) it amounts to about 5 kohm in parallel at
10 GHz if every capacitor sat at the far end, and about 15 kohm for
capacitance spread evenly along the line. Against an Rp near 260 ohm that is
2 to 5 %, by which the amplitude and the tail margin printed here are high.

The phase-noise figure is a Leeson estimate. At tt the `pn` bench of the CI
run picks code 2 (10.05 GHz at Vtune 0.55 V), with Rp 291 ohm, loaded Q 6.6,
a 0.99 V amplitude and F = 4.38 (F_pair 0.80, F_tail 2.58). The tank term is
-109.0 dBc/Hz and the FM term of the 1.6 kohm varactor bias resistors
-116.1 dBc/Hz, so the estimate is -108.2 dBc/Hz, which meets the
specification's -104 but not the -109 stretch.

## Running it

The project needs the `signoff` command (the sign-off tool installed on the
machine), ngspice 45 with the kit's OSDI models, OpenVAF for the tank model,
Icarus Verilog for the band-select benches, Yosys, OpenROAD and KLayout with
the stock OpenROAD flow in `$FLOW_HOME` (platform ihp-sg13g2), the IHP SG13G2
PDK under `$PDK_ROOT`, GNU make, Python 3.11 with numpy, and `$PYTHON_EXE`, a
Python with KLayout's module, for the kit's PCells. Only a final line of
SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that every
failed item is on the pending list (`signoff/pending`).

On a fresh machine:

```
make layout   # draws the core, then LVS and extraction (signoff extract)
make check    # what CI runs: pytest, layout, the kit-rule script, then signoff run
              # on signoff/vco_core.toml and signoff/boctune.toml
```

Other targets take `CORNER` (a corner name, or `ss` and `ff` for ss_hot and
ff_cold): `make gmid CORNER=tt` writes gm/ID tables to `build/gmid`,
`make osc`, `make startup` and `make power` run one deck through
`signoff sim`, `make kit-rules` measures LU.b and the wide-metal spacing on
the drawn core, `make crossings` runs the crossings, and `make tune`,
`make kvco`, `make model`, `make bandsel`, `make rp CORNER=ss BAND=5` and
`make pn SWEEP=rbias` run the command benches directly on the core that
`make layout` extracted. `make flow` runs the band-select logic through the
OpenROAD flow. `.ci/run`
installs a venv with pytest, numpy, matplotlib, gdstk and klayout, adds
gdstk beside `$PYTHON_EXE` in `build/layout/site`, and runs `make check`.

## Ports

| port | direction | description |
|---|---|---|
| out_p, out_n | output | buffered differential output, 40 fF a side |
| vtune | input | tuning voltage, 0.15 to 0.95 V |
| band2, band1, band0 | input | static band code, code 0 (all low) is the fastest |
| enable | input | high to run; low steers the reference to vss |
| iref | input | reference current sunk by the IP, proportional to absolute temperature: 1 mA at 27 C (0.78 mA at -40 C, 1.19 mA at 85 C), within 10 % |
| vdd, vss | supply | 1.08 to 1.32 V |

The amplitude and stress rows hold with this reference only. A constant 1 mA
reference is not a mode of the IP, because the amplitude then follows the
coil's loss over temperature (1.35 V at ff_cold in the first circuit).

## Blocks

| cell | contents |
|---|---|
| `vco_pair` | 2 x 24 one-finger rfmode=1 NMOS of 2 um / 0.13 um |
| `vco_tail` | 1 mA reference diode, 3.5 mA core leg, band0, band1 and band2 legs of 0.15, 0.3 and 0.6 mA, 4 mA buffer leg, all L 0.5 um in 10 um fingers (6 um for the band legs); enable inverter and the reference steering device |
| `vco_bank` | binary MIM bank, 17 fF LSB, switches of six 10 um fingers, off-state switch nodes at vdd/2, 27 fF fixed MIM |
| `vco_varactor` | 18 one-finger inversion-mode cells a side, 710 fF coupling MIM, 1.6 kohm rppd bias |
| `vco_core` | the drawn cell: pair, tail, bank and varactors with the tank, tail and control wiring |
| `vco_buffer` | 2 x 12 one-finger rfmode=1 NMOS, 150 ohm rppd loads (schematic) |
| `vco_coil` | lumped coil, 2 x 0.35 nH, series R for Q 12 with 3.9e-3 /K, 15 fF |
| `vco` | top level, 10 pF decoupling, estimated wire loads outside the core |

## Layout

![vco_core layout](doc/plots/vco_core_layout.png)

`layout/vco_core.py` places the kit's PCells through `$PYTHON_EXE` and wires
them with straight straps. The pair is a common-centroid array (ABAB over
BABA) with a dummy at each end and mirrored cross-coupling on Metal2. The tail
mirror interleaves its reference diode with the legs, with dummies at the row
ends. The bank's unit MIMs sit under the TopMetal1 tank lines, symmetric about
the tank axis, with their switches between them, and the two varactor halves
are mirrored about the same axis. Every port is labelled on metal in the top
cell. The core covers 14053 um^2 and extraction adds 633 fF of wiring
capacitance (CI run). `make kit-rules` runs the project's own measurement of
LU.b (every N+ area outside a well within 20 um of a substrate tie) and of
the wide-metal spacing rules on the GDS. In the CI run every one of its 774
um^2 of N+ lies within 10.9 um of one of 15 ties, and no wide-metal space is
short. The plot is made by
`doc/plot_layout.py`.

The extraction writes every finger as a device of its own, so the bank
switches and the mirror are drawn in wide fingers to keep the transient cost
down (see the failure notes).

## Benches

`benches/harness.spice` is the one harness that every deck includes and every
command bench reads. It feeds the supply through 0.2 ohm and 0.5 nH, Vtune
through 1 kohm, the digital pins through 50 ohm, and the reference as a
B-source proportional to absolute temperature with 1 Mohm in parallel, and it
loads the buffer with 40 fF of MIM a side. The reference's tolerance is the
parameter `iref_scale` (1 by default, `benches/reference.spice`), which a
crossing run sets with `--at iref_scale=1.1`.

Oscillating transients start from a differential `.ic` near a 0.95 V
amplitude. The operating point holds the tank at the `.ic`, so the coil's
series resistance carries the starting current, and a kick of A over the
coil's Q (79 mV at 10 GHz and 27 C) starts the tank at about A. The command
benches compute the kick at each point's temperature and expected frequency,
and every transient runs a length set in cycles of a lower estimate of its
frequency: 32 cycles for frequency and amplitude, measured once the envelope
holds within 1 % over ten cycles and over at least 20 cycles, and 22 cycles
at 2 ps for the amplitude-only points at the lossiest Vtune. Start-up instead
starts from the enable edge, with a seeded noise current across the tank
sized from the tank's own `.noise` density, and uses 2 ps steps.

The measured window's step was chosen by a convergence run. On the ideal LC
tank (gear, as in every bench) frequency reads 0.033 % low at 0.5 ps and
0.131 % low at 1 ps, and amplitude 0.07 % and 0.58 % low over 30 cycles of
free ringing. On the core (`osc`, tt, schematic, with the estimated wiring of
the time) 1 ps read 0.08 % below 0.5 ps at codes 0, 4 and 7 (10.778 against
10.787 GHz at code 0) and the tank and buffered amplitudes within 0.04 %. The
benches therefore run at 1 ps, and the model runs at the same step. The
start-up bench gave the same t90 within 1 % at 1 ps and 2 ps (tt).

CPU time (user and system) of one run of each bench at tt on the extracted
core, single-threaded ngspice, measured with `/usr/bin/time` while the eight
runs of the table ran side by side on eight cores. They ran before the last
trims of the bank's MIMs and the core leg, which leave the device count and
the cycle counts as they were:

| bench | kind | what it runs | CPU time at tt |
|---|---|---|---|
| osc | deck | codes 0, 4 and 7 at Vtune 0.55 V, 36 cycles each | 1.9 min |
| tune | command | 8 codes at both Vtune ends (32 cycles) and at the lossiest Vtune (22 cycles) | 12.3 min |
| startup | deck | 8 codes from the enable edge, 6 ns each | 6.0 min |
| power | deck | code 7 at 1.2 V | 0.8 min |
| rp | command | critical level of 8 codes at 9 Vtunes by bracketed search, block terms | 4.0 min |
| pn | command | code search, Rp terms, two .noise runs, five transients | 3.1 min |
| kvco | command | 8 codes at Vtune 0.5 and 0.6 V | 9.2 min |
| core | deck (`signoff/vco_core.toml`) | code 4 at Vtune 0.55 V | 0.7 min |
| model | command | block sweeps, fit, 8 driven runs, 16 transistor and 16 model transients, the model's table, the search in Icarus | 10.5 min |
| bandsel | command (tt only) | block sweeps and fit, the model's table, search and reset benches in Icarus | 2.9 min |
| flow | command (once) | the OpenROAD flow to a routed block and OpenSTA at both corners | 3.1 min |

The last three rows were measured in separate `signoff sim` runs of each
bench, four to seven of them side by side. The power bench now also runs two
20 ns standby transients, which add about 0.1 min.

tune, kvco and model miss the aim of 8 CPU minutes a corner. Of the model
bench's 10.5 minutes at tt, about 7.8 go to its sixteen transistor
transients, the comparison itself, about 1.7 to the block sweeps and 0.9 to
the driven runs (each step timed on its own at tt). Each of their
transients costs about one second a cycle on the extracted core, and the
integrator's own error control keeps the step near 1 ps, so the 2 ps limit of
the amplitude-only points saves nothing (22 s for 22 cycles against 33 s for
32 cycles at 1 ps, tt). The transients are as short as the settling allows:
up to ten cycles at ss_cold before the envelope holds within 1 %, then 20
measured cycles.

The CI run of the drawn core took 51 minutes on eight cores: 47 for the rows of
`signoff/boctune.toml`, 2 for its planted circuit fault and 2 for pytest, the
layout, the kit-rule script and `signoff/vco_core.toml`. That is over the
30-minute aim and over 40 minutes, partly because `make crossings` ran beside
it for most of its length. The run before it, of the same benches with a
3.25 mA core leg and the crossings beside it for its first 25 minutes, took
42 minutes. By CPU time from the table, the rows cost about
226 CPU minutes: tune 111 (four corners and five mismatch samples), kvco 37,
osc 27 (four corners and ten samples), startup 24, rp 16, the circuit fault 8
(osc at four corners), pn 3 and power 1. This version adds about 56 CPU
minutes: the model bench 42 (four corners), bandsel 3 and its planted fault 3,
the flow 3, the second circuit fault 2 (osc at tt) and the standby transients.

The CI run of this version took 50 minutes on eight cores (301 CPU minutes):
44.5 for the rows of `signoff/boctune.toml`, 4.3 for its three planted
faults, and about a minute for pytest (155 tests), the layout, the kit-rule
script and `signoff/vco_core.toml`, with nothing else running. That misses
the 30-minute aim by as much as the run before it. A second CI run of the
same benches, after a change to the band-select testbench's file reading and
to the documents, printed the same figures and took 57 minutes (358 CPU
minutes, 51 for the rows), and a third, after a change to comments and
failure notes only, printed the same figures again and took 45 minutes (274
CPU minutes: 41 for the rows, 3 for the faults), so the machine's speed alone
moves the time by about a quarter. The four tune corners
with their mismatch samples and the four model corners are the long poles,
and both are as short as their settling allows.

The measurements and the estimator live in `boctune/` and are tested by
`pytest` with known answers (`tests/`).

## Behavioural model

`model/vco_tank.va` is a Verilog-A model of everything on the tank but the
coil: the bank's and the pair's charge, the two varactor sides with their
coupling MIMs and bias resistors, a parallel loss and the pair's
tanh-limited current. It has no events, so OpenVAF compiles it faithfully
(`make model` builds `build/model/vco_tank.osdi`, which `signoff/boctune.toml`
loads through `[spice] osdi`). Its pins are those of the core that the model
replaces (tank_p, tank_n, vtune, band0 to band2, vdd, vss), and it runs on the
same lumped coil as the transistors.

| part | equation | fitted from |
|---|---|---|
| bank and fixed charge | C = c_fixed + c_bit0 b0 + c_bit1 b1 + c_bit2 b2 + c_tune Vtune, b = V(band) / V(vdd) | the tank circuit's .ac capacitance at every code and Vtune (0.15 to 0.95 V) |
| pair charge | C(v) = c_pair2 v^2 + ... + c_pair8 v^8 over C(0), held beyond 1.5 V | the tank circuit's .ac capacitance at DC differential voltages up to 1.5 V |
| varactor, each side | c_couple in series with the gate charge Q(vg), whose C(vg) is c_min plus three smooth steps (inversion, saturation, accumulation), r_bias from vtune | the varactor block's .ac with its gate swept from -0.9 to 2.0 V, the coupling MIM and bias rppd alone |
| loss | G = g_fixed + g_bit terms + a Gaussian bump in Vtune | Re Y of the tank circuit at the code's frequency less its Re Y at 1 MHz |
| pair current | I = -(i_limit + i_bit terms) tanh(v / v_limit) | the tank circuit's DC differential current, every code |
| large-signal terms | scales of the core leg's and the band legs' current, a plane of capacitance in code and Vtune | driven runs of the tank circuit at 0.85 and 1.1 V at codes 0 and 7, both Vtune ends |

The tank circuit is the drawn core (extracted), the buffer with its 40 fF
loads and the top level's wire loads on the tank lines, driven at the tank
from two sources. Every parameter comes from these block runs at the same
corner, never from the oscillating transient that the model is compared
with. The driven runs are needed because the quasi-static charges alone read
about 1 % slow (see the failure notes). The varactor's gate charge carries
the extraction's extra gate-line capacitance as a shift of c_min, found with
the bank's terms.

The `model` bench (`benches/model.py`) fits the model, runs the transistors
and the model at every code and both Vtune ends with the same 1 ps step and
cycle count, and prints the frequency and amplitude errors. It then tabulates
the model at every code and Vtune from 0.15 to 0.95 V in 0.1 V steps
(`model_table.csv` in its run folder) and runs the band search in Icarus on
that table (`band_search_range`).

The model's largest frequency error over the sixteen points is 0.297 % at
tt, 0.358 % at ss_hot, 0.340 % at ss_cold and 0.470 % at ff_cold (CI run),
within the specification's 1.5 %. Its amplitude reads
3.7 to 4.3 % high at worst. The fit's own figures are in the bench's log (CI run): at
tt the varactor's gate capacitance fits within 1.0 fF rms, the tank circuit's
capacitance over code and Vtune within 0.9 fF rms, the pair's charge within
3.4 fF rms, and the driven runs scale the pair's current by 1.33 (core leg)
and 0.91 (band legs) and shift the capacitance by -6.5 to -9.1 fF.

![model and transistors](doc/plots/model_tt.png)

The plot is made by `doc/plot_model.py` from the model bench of the CI run
at tt: the model's table (lines), the transistors' frequencies at the Vtune
ends (dots), and the model's KVCO.

## Band selection

`rtl/band_select.sv` picks the band code by counting the VCO divided by 32
over 256 cycles of a 50 MHz reference and comparing the count with a target,
one bit a step, most significant first. A search that ends on code c has not
always counted the slower code c + 1, so the logic then compares the two and
keeps the nearer. While it searches it holds `hold` high, and the PLL holds
Vtune at 0.46 V, the Vtune that halves the codes' ranges in the model's
table at tt (0.449 V at code 0 to 0.461 V at code 7, CI run, model bench). Each step waits 32
reference cycles for the bank's switch nodes to settle, so a search takes
17.6 to 23.5 us. The datasheet gives its ports and timing.

The `bandsel` bench fits the model at tt, tabulates it and drives the RTL in
Icarus from a behavioural VCO and divide-by-32 built on that table
(`benches/band_select_tb.sv`). The targets lie 0.25 % above the search-Vtune
frequencies of codes 2, 4 and 6 and 0.25 % below those of codes 1, 3 and 5,
0.2 % inside both band ends, and 3 % above the band, and the expected code
of each is the one whose search frequency lies nearest. The bench also runs
the reset test (`benches/band_select_reset_tb.sv`), which counts output bits
left unknown after a synchronous reset. The model bench runs the same search
at every corner and counts the in-band targets that fall outside the chosen
code's Vtune range.

`flow/run.py` takes the logic through the stock OpenROAD flow for
ihp-sg13g2 (Yosys with read_slang, slow and fast Liberty corners, clk_div at
2.8 ns and clk_ref at 20 ns as asynchronous groups, a 5 % derate) to a routed
block in `build/flow`, then times it with OpenSTA at each corner with the
derate and counts the detailed-route violations of the final block.

In the CI run every target of the bandsel bench chose its expected code
(failures 0) and the reset test left no output bit unknown. The flow routed 1,103 cells with no
violation, with a setup slack of 0.359 ns (slow corner) and a hold slack of
0.115 ns (fast corner) after the derate.

## Open items

`signoff/pending` lists every row not met yet, with its figure, and every
part of the specification not built yet. It is empty now. The two stretch
rows that miss (phase_noise_stretch and kvco_spread) gate nothing and are
printed by every run. Beyond the specification come the divide-by-two stage
and a drawn buffer. `doc/design_review.rst` keeps the review of the plan and
`doc/failures.rst` the failures met on the way.

The planted faults that the sign-off run must catch are
`tests/faults/buffer_load_decimal.patch` (drives_load),
`tests/faults/buffer_finger_width.patch` (oscillates_typical, and a shift of
the model's capacitance), `tests/faults/band_select_no_neighbour_compare.patch`
(bandsel_bench) and, in `signoff/vco_core.toml`,
`tests/faults/layout_pair_cross_coupling.patch` (LVS).
