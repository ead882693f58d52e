# boctune

boctune is a 9.5 to 10.5 GHz LC VCO hard IP for the local oscillator of a
microwave transceiver on IHP SG13G2. A cross-coupled NMOS pair sits on a
centre-tapped coil whose tap is the supply. A 3-bit binary MIM bank sets the
band, and two inversion-mode MOS varactors tune inside it from Vtune. The
pair's tail comes from an NMOS mirror with enable, fed by a 1 mA reference
from the transceiver, and a differential common-source buffer drives the
divider that follows (40 fF a side). The IP runs from one 1.08 to 1.32 V
supply over -40 to 85 C.

```
                 vdd (centre tap, 10 pF decoupling)
                  |
          +---- coil ----+          lumped, 0.7 nH, Q 12 at 10 GHz
          |              |
       tank_p         tank_n ---------------------------------+
          |  \        /  |                                     |
          |   pair (x)   |   bank (band2..0)   varactor (vtune) buffer --> out_p, out_n
          |      |       |                                     |
          |     tail <-- tail mirror (iref, enable, band2..1) --> buffer_tail
```

Every figure below is from the schematic (kit transistors, estimated wire
loads), from one `make check` run (`signoff run signoff/boctune.toml`) on a
fresh clone, in the bench and at the corner named. Nothing here is drawn or
extracted yet, and the run ended SIGNOFF OPEN.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| oscillates_typical | osc.f_ghz (code 4) | 9.5 to 10.5 GHz | 9.844 | | | |
| drives_load | osc.out_v | at least 0.4 V | 0.593 | 0.560 | 0.609 | 0.613 |
| band_overlap | tune.overlap_min_mhz | at least 100 MHz | 146.3 | 171.0 | 130.2 | 135.8 |
| band_low_edge | tune.f_min_ghz | at most 9.5 GHz | 9.185 | 9.032 | 9.009 | 9.255 |
| band_high_edge | tune.f_max_ghz | at least 10.5 GHz | 11.123 | 11.140 | 11.038 | 11.009 |
| amplitude_low | tune.amp_min_v | at least 0.6 V | 0.935 | 0.772 | 1.074 | 1.112 |
| amplitude_high | tune.amp_max_v | at most 1.2 V | 1.104 | 0.889 | **1.235** | **1.353** |
| gate_drain_stress | tune.vgd_max_v | at most 1.6 V | 1.409 | 1.309 | 1.465 | 1.502 |
| startup | startup.t90_ns | at most 15 ns | 2.84 | 3.88 | 2.90 | 2.38 |
| tail_margin | rp.crit_ratio_min | at least 2.5 | 4.11 | 2.80 | 5.61 | 6.73 |
| rp_agreement | rp.agree_max_pct | at most 15 % | 1.40 | | | |
| power | power.p_mw | at most 24 mW | 12.09 | | | |
| phase_noise (estimate) | pn.pn_1mhz_dbc | at most -104 dBc/Hz | -107.73 | | | |
| kvco_spread (stretch) | kvco.ratio | at most 1.5 | **1.69** | **1.68** | **1.73** | **1.73** |
| drives_load_mismatch | osc.out_v, 10 samples | at least 0.4 V | 0.591 (least of 10) | | | |
| band_overlap_mismatch | tune.overlap_min_mhz, 5 samples | at least 100 MHz | 144.3 (least of 5) | | | |
| iref_disabled (own) | startup.iref_disabled_v | at most 0.2 V | 0.034 | 0.049 | 0.042 | 0.027 |
| iref_stress (own) | startup.iref_peak_v | at most 1.6 V | 0.558 | 0.612 | 0.610 | 0.510 |

Bold figures miss their limit. amplitude_high is on the pending list, because
the tail legs are still sized for typical. The stretch rows gate nothing. The
rows of the model (model_agreement) and of the band-select logic are not built
yet and are pending. The pair's drains and gates peak at vdd + A/2 against
the grounded bulk, 2.02 V at ff_cold (`tune.pair_drain_peak_v`), above the
kit's 1.6 V drain-bulk and gate-bulk flags. That follows from a centre tap at
vdd and is a known deviation of the design.

![tuning curves](doc/plots/tune_tt.png)

The plot is made by `doc/plot_tune.py` from the tune log at tt.

The design is built around the tank's parallel-resistance budget,
Rp = Rcoil || Rbank || Rvar || RnMOS || Rbuf. Each term is 1/Re(Y) of its block
from an .ac run at the resonance w0 of the whole core, and the sum is checked
against 2/gm of the pair at the critical tail current, where Re(Y) of the
whole core crosses zero. The `rp` bench prints every term and the check.
For code 4 at Vtune 0.55 V (`rp`, tt, schematic) it gives:

| term | R at the critical point (ohm) | R at the design current (ohm) | Im(Y)/w0 (fF) |
|---|---|---|---|
| coil | 511 | 511 | 17.7 (own capacitance) |
| bank | 8537 | 8537 | 152.5 |
| varactor | 2548 | 2548 | 63.7 |
| pair (loss only) | 2537 | 1587 | 93.4 |
| buffer | 4346 | 2398 | 24.5 |
| sum | 323 | 284 | 351.8 |

The critical reference current is 0.211 mA, where 2/gm of the pair is
319 ohm, 1.2 % from the sum. The blocks' capacitance falls 25 fF short of
1/(w0^2 L), which is the estimated wiring. The pair's high-frequency loss from
.ac is 5.96 kohm, while 1/(Rg (w0 C)^2) with the model's 95 ohm finger
resistance gives 19 kohm, because the rfmode=1 model also loses power in its
NQS channel and substrate network.

The phase-noise figure is a Leeson estimate. At tt the `pn` bench picks code 3
(10.08 GHz at Vtune 0.55 V), with Rp 289 ohm, loaded Q 6.5, a 0.98 V
amplitude and F = 4.53 (F_pair 0.84, F_tail 2.69). The tank term is
-108.7 dBc/Hz and the FM term of the 1.6 kohm varactor bias resistors
-114.8 dBc/Hz. The bias resistors were chosen from `make pn SWEEP=rbias` at
tt, whose estimate is flat within 0.1 dB between 1 and 2 kohm.

## Running it

The project needs the `signoff` command (the sign-off tool installed on the
machine), ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under
`$PDK_ROOT`, GNU make and Python 3.11 with numpy. Only a final line of
SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that every
failed item is on the pending list (`signoff/pending`).

On a fresh machine:

```
make          # typical tuning curves (tune) and the Rp budget (rp, BAND=5)
make check    # what CI runs: pytest, then signoff run on signoff/boctune.toml
```

Other targets take `CORNER` (a corner name, or `ss` and `ff` for ss_hot and
ff_cold): `make gmid CORNER=tt` writes gm/ID tables to `build/gmid`,
`make osc`, `make startup` and `make power` run one deck through
`signoff sim`, and `make tune`, `make kvco`, `make rp CORNER=ss BAND=5` and
`make pn SWEEP=rbias` run the command benches directly. `.ci/run` installs a
venv with pytest, numpy, matplotlib and gdstk and runs `make check`.

## Ports

| port | direction | description |
|---|---|---|
| out_p, out_n | output | buffered differential output, 40 fF a side |
| vtune | input | tuning voltage, 0.15 to 0.95 V |
| band2, band1, band0 | input | static band code, code 0 (all low) is the fastest |
| enable | input | high to run; low steers the reference to vss |
| iref | input | 1 mA reference current sunk by the IP |
| vdd, vss | supply | 1.08 to 1.32 V |

## Blocks

| cell | contents |
|---|---|
| `vco_pair` | 2 x 24 one-finger rfmode=1 NMOS of 2 um / 0.13 um |
| `vco_tail` | 1 mA reference diode, 3.5 mA core leg, band1 (0.5 mA) and band2 (1 mA) legs, 4 mA buffer leg, all L 0.5 um; enable inverter and the reference steering device |
| `vco_bank` | binary MIM bank, 14.5 fF LSB, off-state switch nodes at vdd/2, 16 fF fixed MIM |
| `vco_varactor` | 18 one-finger inversion-mode cells a side, 710 fF coupling MIM, 1.6 kohm rppd bias |
| `vco_buffer` | 2 x 12 one-finger rfmode=1 NMOS, 150 ohm rppd loads |
| `vco_coil` | lumped coil, 2 x 0.35 nH, series R for Q 12 with 3.9e-3 /K, 15 fF |
| `vco` | top level, 10 pF decoupling, estimated wire loads |

## Benches

Every bench feeds the supply through 0.2 ohm and 0.5 nH, Vtune through
1 kohm, the digital pins through 50 ohm, and the reference as a current source
with 1 Mohm in parallel, and loads the buffer with 40 fF of MIM a side.
Oscillating transients start from a 0.1 V differential kick, run 3.4 ns with
a 0.5 ps maximum step, and are measured once the envelope holds within 1 %
over ten cycles, over at least 20 cycles. The start-up bench instead starts
from the enable edge, with a seeded noise current across the tank sized from
the tank's own `.noise` density, and uses a 1 ps step because it times only
the envelope.

CPU time of one run at typical, single-threaded ngspice, measured as the wall
time of each run while seven ran side by side on eight cores:

| bench | kind | what it runs | time at tt |
|---|---|---|---|
| osc | deck | codes 0, 4 and 7 at Vtune 0.55 V | 3 min |
| tune | command | 8 codes at Vtune 0.15 and 0.95 V and the lossiest Vtune | 20 min |
| startup | deck | 8 codes from the enable edge, 7 ns each | 11 min |
| power | deck | code 7 at 1.2 V | 1 min |
| rp | command | core .op/.ac sweep of iref and Vtune for 8 codes, block terms | 12 min |
| pn | command | code search, Rp terms, two .noise runs, four transients | 5 min |
| kvco | command | 8 codes at Vtune 0.5 and 0.6 V | 13 min |

The whole CI run took 60 minutes on eight cores (57 for the rows, 3 for the
planted fault), over its 30 minute aim.
The one-finger rfmode=1 devices, which the Rp budget needs, make every 0.5 ps
step cost about 10 ms (see the failure notes).

The measurements and the estimator live in `boctune/` and are tested by
`pytest` with known answers (`tests/`).

## Band selection

The band-select logic is not built yet. Its search must not end on a code
whose Vtune range misses the target: a search at Vtune 0.55 V can stop one
code short, leaving the PLL to cover almost a whole bank step with Vtune. The
search will run at the Vtune that halves each code's range and keep the nearer
of the last two codes, and its bench will check at every corner that the
target lies inside the chosen code's range.

## Open items

`signoff/pending` lists every row not met yet, with its figure, and every
part of the specification not built yet. `doc/design_review.rst` keeps the
review of the plan and `doc/failures.rst` the failures met on the way.
