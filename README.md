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
the schematic buffer and the lumped coil around it.

## Results

Every figure below is from one CI run of this version (`CI=true bash .ci/run`
on a fresh clone with an empty HOME, `signoff run signoff/boctune.toml`), in
the bench and at the corner named. The view is the extracted core (capacitance
only) with the schematic buffer and the lumped coil. signoff labels such a
netlist "schematic" in its own table, because the buffer is not drawn. The
run ended SIGNOFF OPEN with only the model and band-select rows open, and
`signoff run signoff/vco_core.toml` ended SIGNOFF PASS, with the core's own
row (core_amplitude, 0.6 to 1.2 V) at 0.981 V at tt, 0.898 V at ss_hot and
1.034 V at ff_cold, and the planted layout fault caught by LVS.

The table is printed by `doc/results_table.py` from the run's
`spec/values.csv`.

| row | figure | limit | view | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| oscillates_typical | osc.f_ghz | 9.5 to 10.5 GHz | extracted core | 9.6728 |  |  |  |
| drives_load | osc.out_v | at least 0.4 V | extracted core | 0.599 | 0.6378 | 0.5059 | 0.5094 |
| band_overlap | tune.overlap_min_mhz | at least 100 MHz | extracted core | 152.6 | 137.5 | 167 | 177.6 |
| band_low_edge | tune.f_min_ghz | at most 9.5 GHz | extracted core | 9.0964 | 8.8887 | 8.9665 | 9.2818 |
| band_high_edge | tune.f_max_ghz | at least 10.5 GHz | extracted core | 10.7488 | 10.6501 | 10.7614 | 10.8339 |
| amplitude_low | tune.amp_min_v | at least 0.6 V | extracted core | 0.9802 | 0.876 | 0.9282 | 1.0185 |
| amplitude_high | tune.amp_max_v | at most 1.2 V | extracted core | 1.0247 | 0.9958 | 1.0357 | 1.0731 |
| gate_drain_stress | tune.vgd_max_v | at most 1.6 V | extracted core | 1.3833 | 1.3661 | 1.3671 | 1.4054 |
| startup | startup.t90_ns | at most 15 ns | extracted core | 2.772 | 3.22 | 3.287 | 2.679 |
| tail_margin | rp.crit_ratio_min | at least 2.5 | extracted core | 4.248 | 3.098 | 4.435 | 6.033 |
| rp_agreement | rp.agree_max_pct | at most 15 % | extracted core | 4.08 |  |  |  |
| power | power.p_mw | at most 24 mW | extracted core | 11.39 |  |  |  |
| phase_noise | pn.pn_1mhz_dbc | at most -104 dBc/Hz | extracted core | -108.21 |  |  |  |
| phase_noise_stretch (stretch) | pn.pn_1mhz_dbc | at most -109 dBc/Hz | extracted core | **-108.21** |  |  |  |
| kvco_spread (stretch) | kvco.ratio | at most 1.5 | extracted core | **1.509** | 1.467 | 1.462 | **1.507** |
| drives_load_mismatch | osc.out_v | at least 0.4 V | extracted core | 0.5941 (worst of 10) |  |  |  |
| band_overlap_mismatch | tune.overlap_min_mhz | at least 100 MHz | extracted core | 151.2 (worst of 5) |  |  |  |
| iref_disabled | startup.iref_disabled_v | at most 0.2 V | extracted core | 0.0305 | 0.0517 | 0.0269 | 0.019 |
| iref_stress | startup.iref_peak_v | at most 1.6 V | extracted core | 0.5359 | 0.6199 | 0.5583 | 0.4629 |
| tank_amplitude_mismatch_low | osc.tank_min_v | at least 0.6 V | extracted core | 0.9725 (worst of 10) |  |  |  |
| tank_amplitude_mismatch_high | osc.tank_max_v | at most 1.2 V | extracted core | 1.0037 (worst of 10) |  |  |  |

Bold figures miss their limit. The stretch rows gate nothing. The tail
ratio at ss_hot, 3.10 at code 7, keeps the margin of 3 that the design aims
for above the specification's 2.5. The rows of the
model (model_agreement) and of the band-select logic are not built yet and are
on the pending list. The tank amplitude under mismatch is printed by the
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
machine), ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under
`$PDK_ROOT`, GNU make, Python 3.11 with numpy, and `$PYTHON_EXE`, a Python
with KLayout's module, for the kit's PCells. Only a final line of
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
`make kvco`, `make rp CORNER=ss BAND=5` and `make pn SWEEP=rbias` run the
command benches directly on the core that `make layout` extracted. `.ci/run`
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
benches therefore run at 1 ps, and the model will run at the same step. The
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

tune and kvco miss the aim of 8 CPU minutes a corner. Each of their
transients costs about one second a cycle on the extracted core, and the
integrator's own error control keeps the step near 1 ps, so the 2 ps limit of
the amplitude-only points saves nothing (22 s for 22 cycles against 33 s for
32 cycles at 1 ps, tt). The transients are as short as the settling allows:
up to ten cycles at ss_cold before the envelope holds within 1 %, then 20
measured cycles.

The CI run took 51 minutes on eight cores: 47 for the rows of
`signoff/boctune.toml`, 2 for its planted circuit fault and 2 for pytest, the
layout, the kit-rule script and `signoff/vco_core.toml`. That is over the
30-minute aim and over 40 minutes, partly because `make crossings` ran beside
it for most of its length. The run before it, of the same benches with a
3.25 mA core leg and the crossings beside it for its first 25 minutes, took
42 minutes. By CPU time from the table, the rows cost about
226 CPU minutes: tune 111 (four corners and five mismatch samples), kvco 37,
osc 27 (four corners and ten samples), startup 24, rp 16, the circuit fault 8
(osc at four corners), pn 3 and power 1.

The measurements and the estimator live in `boctune/` and are tested by
`pytest` with known answers (`tests/`).

## Band selection

The band-select logic is not built yet. Its search must not end on a code
whose Vtune range misses the target: a search at Vtune 0.55 V can stop one
code short, leaving the PLL to cover almost a whole bank step with Vtune. The
search will run at the Vtune that halves each code's range and count code
c + 1 after the last bit, keeping the nearer of c and c + 1, and its bench
will check at every corner that the target lies inside the chosen code's
range.

## Open items

`signoff/pending` lists every row not met yet, with its figure, and every
part of the specification not built yet. `doc/design_review.rst` keeps the
review of the plan and `doc/failures.rst` the failures met on the way.
