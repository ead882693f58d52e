# boctune

boctune is a 9.5 to 10.5 GHz LC VCO hard IP for the local oscillator of a
microwave transceiver on IHP SG13G2. A cross-coupled NMOS pair sits on a
centre-tapped coil whose tap is the supply. A 3-bit binary MIM bank sets the
band, and two inversion-mode MOS varactors tune inside it from Vtune. At codes
4 to 7 a varactor segment of its own joins the tuning, so the tuning gain
stays within 1.25:1 across the bands. The pair's tail comes from an NMOS
mirror with enable, fed by a reference current from the transceiver that is
proportional to absolute temperature, and its band legs raise the tail code
by code as the tank's loss grows. A differential common-source buffer drives
a divide-by-two with I and Q outputs at half the VCO frequency, which its own
pin turns off so the 10 GHz output can be used alone. The IP runs from one
1.08 to 1.32 V supply over -40 to 85 C and, at every locked corner, draws
under 5 uA with enable low.

```
                 vdd (centre tap, 10 pF decoupling)
                  |
          +---- coil ----+          lumped, 0.7 nH, Q 12 at 10 GHz
          |              |
        lines          lines        6.48 pH and 0.093 ohm a side (vco_lines)
          |              |
       tank_p         tank_n ---------------------------------------+
          |  \        /  |                                           |
          |   pair (x)   |  bank (band2..0)  varactor + band2 segment  buffer --> out_p, out_n
          |      |       |                        (vtune)            |   (drawn)        |
          |     tail <-- tail mirror (iref, enable, band2..0) --> buffer_tail           |
          +------------------- vco_core (drawn) ---------------------+                  |
                                                       I, Q (5 GHz) <-- divider (drawn, div_enable)
```

The pair, the tail mirror, the bank and the varactors are drawn as one cell,
`vco_core`, and the buffer and the divider as cells of their own,
`vco_buffer` and `vco_divider`. Every VCO figure below comes from the
extracted core and buffer (capacitance only) with the tank lines' inductance
and resistance from the layout script, the wire loads between the cells from
the floorplan script, and the lumped coil. The VCO's rows load the buffer
with the specification's 40 fF a side in place of the divider, and the
divider's rows and the chain bench run on the extracted divider. A Verilog-A model of
the tank and a band-select search in SystemVerilog come with it. The
[datasheet](doc/datasheet.rst) describes the IP for a PLL designer.

## Results

Every figure below comes from one run of `bash .ci/run` on a fresh clone of
commit b6948bf with an empty HOME (labelled CI), in the bench and at the
corner named. It took 46.1 minutes on eight cores and 336.7 CPU minutes (see
[CI time](doc/ci_time.md)), within this version's cap of 349 CPU minutes
(60 more than the version before) and 60 minutes on 8 cores. `signoff run`
ended SIGNOFF PASS on all four configurations: `signoff/vco_core.toml`,
`signoff/vco_buffer.toml` and `signoff/vco_divider.toml`, each with its own
row met at its three corners (and the core's and the buffer's planted layout
faults caught by LVS), and `signoff/boctune.toml` with all 33 rows met and
its four planted faults caught. The view is the extracted core and buffer
(capacitance only) with the tank lines, the floorplan's wire loads and the
lumped coil, the extracted divider where a bench uses it, or the model
against them, or the logic. The table is printed by `doc/results_table.py`
from the runs' `spec/values.csv`.

| row | figure | limit | view | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|---|---|
| oscillates_typical | osc.f_ghz | 9.5 to 10.5 GHz | extracted core and buffer | 9.6436 |  |  |  | CI |
| drives_load | osc.out_v | at least 0.4 V | extracted core and buffer | 0.5957 | 0.6436 | 0.5164 | 0.5084 | CI |
| band_overlap | tune.overlap_min_mhz | at least 100 MHz | extracted core and buffer | 146.8 | 124.9 | 168 | 176.9 | CI |
| band_low_edge | tune.f_min_ghz | at most 9.5 GHz | extracted core and buffer | 9.0211 | 8.8386 | 8.8958 | 9.1869 | CI |
| band_high_edge | tune.f_max_ghz | at least 10.5 GHz | extracted core and buffer | 10.8661 | 10.7903 | 10.9081 | 10.9317 | CI |
| amplitude_low | tune.amp_min_v | at least 0.6 V | extracted core and buffer | 0.9909 | 0.9162 | 0.9623 | 1.0128 | CI |
| amplitude_high | tune.amp_max_v | at most 1.2 V | extracted core and buffer | 1.0437 | 1.0423 | 1.0619 | 1.0667 | CI |
| gate_drain_stress | tune.vgd_max_v | at most 1.6 V | extracted core and buffer | 1.3758 | 1.3807 | 1.3758 | 1.3749 | CI |
| startup | startup.t90_ns | at most 15 ns | extracted core and buffer | 4.768 | 5.384 | 5.523 | 4.789 | CI |
| tail_margin | rp.crit_ratio_min | at least 2.5 | extracted core and buffer | 4.071 | 3.049 | 4.349 | 5.606 | CI |
| rp_agreement | rp.agree_max_pct | at most 15 % | extracted core and buffer | 4.4 |  |  |  | CI |
| power | power.p_mw | at most 24 mW | extracted core and buffer | 11.551 |  |  |  | CI |
| phase_noise | pn.pn_1mhz_dbc | at most -104 dBc/Hz | extracted core and buffer | -106.58 |  |  |  | CI |
| phase_noise_stretch (stretch) | pn.pn_1mhz_dbc | at most -109 dBc/Hz | extracted core and buffer | **-106.58** |  |  |  | CI |
| kvco_spread (stretch) | kvco.ratio | at most 1.5 | extracted core and buffer | 1.246 | 1.216 | 1.211 | 1.238 | CI |
| drives_load_mismatch | osc.out_v | at least 0.4 V | extracted core and buffer | 0.5943 (worst of 10) |  |  |  | CI |
| band_overlap_mismatch | tune.overlap_min_mhz | at least 100 MHz | extracted core and buffer | 145.1 (worst of 5) |  |  |  | CI |
| model_agreement | model.f_err_max_pct | at most 1.5 % | model and extracted core and buffer | 0.347 | 0.263 | 0.252 | 0.366 | CI |
| bandsel_bench | bandsel.failures | at most 0 | logic on the model | 0 |  |  |  | CI |
| bandsel_reset | bandsel.unknown_outputs | at most 0 | logic on the model | 0 |  |  |  | CI |
| bandsel_setup_slack | flow.setup_slack_ns | at least 0 ns | routed logic | 0.3045 |  |  |  | CI |
| bandsel_hold_slack | flow.hold_slack_ns | at least 0 ns | routed logic | 0.1136 |  |  |  | CI |
| bandsel_route | flow.route_violations | at most 0 | routed logic | 0 |  |  |  | CI |
| chain_edges | chain.edge_error | at most 0 | extracted core, buffer and divider | 0 | 0 | 0 | 0 | CI |
| divider_fails | divider.fails | at most 0 | extracted buffer and divider | 0 | 0 | 0 | 0 | CI |
| divider_swing | divider.swing_v | at least 0.3 V | extracted buffer and divider | 0.5964 | 0.3091 | 0.3482 | 0.806 | CI |
| iref_disabled | startup.iref_disabled_v | at most 0.2 V | extracted core and buffer | 0.0305 | 0.0517 | 0.0269 | 0.019 | CI |
| iref_stress | startup.iref_peak_v | at most 1.6 V | extracted core and buffer | 0.602 | 0.8881 | 0.7024 | 0.5305 | CI |
| startup_gate | startup.gate_error_pct | at most 1 % | extracted core and buffer | 0.012 | 0.02 | 0.006 | 0.008 | CI |
| tank_amplitude_mismatch_low | osc.tank_min_v | at least 0.6 V | extracted core and buffer | 0.9907 (worst of 10) |  |  |  | CI |
| tank_amplitude_mismatch_high | osc.tank_max_v | at most 1.2 V | extracted core and buffer | 1.0207 (worst of 10) |  |  |  | CI |
| band_search_range | model.search_outside | at most 0 | logic on the model | 0 | 0 | 0 | 0 | CI |
| segment_tracking | track.tau_max_ns | at most 16 ns | extracted core and buffer |  |  | 5.21883 |  | CI |
| standby | power.standby_ua | at most 5 uA | extracted core and buffer | 0.433 | 1.217 | 0.002 | 0.06 | CI |
| divider_quadrature | divider.quadrature_deg | at most 2 deg | extracted buffer and divider | 1.02 (worst of 10) |  |  |  | CI |
| core_amplitude | core.tank_v | 0.6 to 1.2 V | extracted core, schematic buffer | 0.9738 | 0.9161 |  | 0.9983 | CI |
| buffer_swing | buffer.out_v | at least 0.4 V | extracted buffer | 0.5729 | 0.5995 |  | 0.4936 | CI |
| divider_alone_swing | divider_alone.swing_v | at least 0.3 V | extracted divider | 0.6426 | 0.3731 |  | 0.8281 | CI |

Bold figures miss their limit. Stretch rows gate nothing.

The stretch row for phase noise is the one figure in bold. KVCO at Vtune
0.55 V now varies by at most 1.25:1 across the codes (1.59:1 before the
band2 segment), so the kvco_spread stretch row is met at every corner. The
band's high edge keeps 2.8 % above 10.5 GHz at ss_hot and its low edge 3.3 %
below 9.5 GHz at ff_cold. The tail ratio at ss_hot is 3.05. With enable low
the IP draws at most 1.22 uA at the locked corners (ss_hot, code 7). The
model reads within 0.37 % of the transistors in frequency at every corner
and within 3.31 % in amplitude. Over the ten samples of `osc` at tt the tank
amplitude of codes 0, 4 and 7 stays within 0.990 to 1.021 V and the buffered
swing at least 0.594 V, and the least overlap over the five samples of
`tune` is 145.1 MHz. The divider divides at every point and corner with at
least 0.309 V of I/Q amplitude (ss_hot, 11.2 GHz), its I/Q phase error over
ten mismatch samples is at most 1.02 degrees, and the chain of VCO, buffer
and divider gives exactly one divided edge for every two VCO edges at codes
0, 4 and 7 at every corner.

The pair's drains and gates peak at vdd + A/2 against the grounded bulk
(`tune.pair_drain_peak_v`, 1.84 V at ff_cold), above the kit's 1.6 V
drain-bulk and gate-bulk flags. That follows from a centre tap at vdd and is
a known deviation of the design. Gate-drain stress, which the row holds,
stays under 1.6 V on every device.

The crossings of the specification's ranges beyond the locked corners are run
by `make crossings` outside CI, last on the version before the drawn buffer
(extracted core, schematic buffer), and [their table](doc/crossings.rst)
gives every figure with its run. The band's high edge is lowest at ff, -40 C,
1.32 V with the slow passives (10.642 GHz, 1.3 % above 10.5 GHz) and its
low edge highest at ss, 85 C, 1.08 V with the fast passives (9.268 GHz),
and start-up takes at most 6.19 ns. Standby at ff, 85 C exceeds the 5 uA
that every locked corner holds, at both 1.08 V and 1.32 V and with the
reference nominal as well as 10 % high, because the mirror legs' leakage does
not depend on the reference. It is 13.5 uA at 1.32 V with the reference
nominal or 10 % high, and 12.2 uA at 1.08 V with it nominal (power bench of
the crossings configuration on the extracted core and buffer, commit bf10ee7,
and `make crossings`). The case stays on the pending list.

![tuning curves](doc/plots/tune_tt.png)

The plot is made by `doc/plot_tune.py` from the tune log at tt of the CI run
(extracted core, both Vtune ends).

## Open items

`signoff/pending` is the one list of figures not met yet, and CI prints it.
No binding row is on it. It holds the phase-noise stretch row, missed after
three recorded attempts (-106.58 dBc/Hz against -109 at 1 MHz, see the
failure notes), which gates nothing, and standby at ff, 85 C, which exceeds
5 uA at both ends of the supply range with the reference nominal or 10 %
high. It also holds the CI time, which kept within this version's cap of 349
CPU minutes in the landing run but took 379.4 and 420.5 CPU minutes in two
later runs of the same benches (CI time notes). The divider meets its rows
at every corner, but its least I/Q amplitude, at ss_hot and 11.2 GHz, clears
the project's 0.3 V by only 9 mV, and its lock range at 8.5 GHz, ff_cold, is
narrow too (failure notes). A bias that gives the slow, hot corner more
current is the next step for the divider. The divider's bench misses at one
crossing (ff, 85 C, 1.32 V, 8.5 GHz, below the VCO's range there), listed as
divider_ff_hot_high.

## Running it

The project needs the `signoff` command (the sign-off tool installed on the
machine), ngspice 45 with the kit's OSDI models, OpenVAF for the tank model,
Icarus Verilog for the band-select benches, Yosys, OpenROAD and KLayout with
the stock OpenROAD flow in `$FLOW_HOME` (platform ihp-sg13g2), the IHP SG13G2
PDK under `$PDK_ROOT`, GNU make, Python 3.11 with numpy, and `$PYTHON_EXE`, a
Python with KLayout's module, for the kit's PCells. Only a final line of
SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that every
failed item is on the pending list.

```
bash .ci/run  # what CI runs: a venv, then make check
make layout   # draws the core, buffer and divider, then LVS and extraction
make check    # pytest, layout, the kit-rule script, then signoff run on
              # signoff/vco_core.toml, vco_buffer.toml, vco_divider.toml
              # and boctune.toml
```

Single benches take `CORNER` (a corner name, or `ss` and `ff` for ss_hot and
ff_cold). `make osc`, `make startup`, `make power`, `make divider` and
`make chain` run one deck through `signoff sim`, and `make tune`, `make kvco`, `make model`, `make bandsel`,
`make rp CORNER=ss BAND=5` and `make pn` run the command benches on the core
that `make layout` extracted. Outside CI, `make crossings` runs the crossings
of the specification's ranges, `make startup-codes` every band code from the
enable edge at the four locked corners, `make isf CODE=2` the
impulse-sensitivity estimate of phase noise, `make sensitivity` the
sensitivity table, `make divider-sensitivity` the divider's sensitivity
curve, `make kit-rules` the project's own LU.b and wide-metal
spacing checks and `make flow` the band-select logic through the OpenROAD
flow. `python3 benches/startup_deck.py` writes the start-up decks, and
`python3 layout/floorplan.py` places the three drawn cells and writes their
wire loads into `circuits/vco_wires.spice`.

## Ports

| port | direction | description |
|---|---|---|
| out_p, out_n | output | buffered differential output, 40 fF a side |
| vtune | input | tuning voltage, 0.15 to 0.95 V, absolute maximum 1.1 V |
| band2, band1, band0 | input | static band code, code 0 (all low) is the fastest |
| enable | input | high to run; low parts the mirror from the reference and gates the bank's bias |
| iref | input | reference current sunk by the IP, proportional to absolute temperature: 1 mA at 27 C (0.78 mA at -40 C, 1.19 mA at 85 C), within 10 % |
| vdd, vss | supply | 1.08 to 1.32 V |

The divider, `vco_divider`, is a cell of its own beside the buffer.

| port | direction | description |
|---|---|---|
| out_p, out_n | input | the buffer's outputs, AC-coupled inside through 490 fF a side |
| i_p, i_n, q_p, q_n | output | I and Q at half the VCO frequency, Q 90 degrees behind, 20 fF a pin |
| enable | input | the VCO's enable, so standby turns the divider off too |
| div_enable | input | high to divide, low to leave the 10 GHz output alone |
| vdd, vss | supply | the VCO's supply |

The amplitude and stress rows hold with this reference only. A constant 1 mA
reference is not a mode of the IP, because the amplitude then follows the
coil's loss over temperature.

## Blocks

| cell | contents |
|---|---|
| `vco_pair` | 2 x 24 one-finger rfmode=1 NMOS of 2 um / 0.13 um |
| `vco_tail` | 1 mA reference diode, 3.5 mA core leg, band legs of 0.15, 0.3 and 0.6 mA, 4 mA buffer leg, all L 1 um; 4 pF tail capacitor; enable inverter, the reference's steering device, and the gate switch and pull-down that part the legs' gate from the iref pin in standby |
| `vco_bank` | binary MIM bank, 17 fF LSB, switches of six 10 um fingers, off-state switch nodes at vdd/2 from a divider gated at both legs by enable, 5.5 fF fixed MIM |
| `vco_varactor` | 18 one-finger inversion-mode cells a side on 710 fF coupling MIMs with 1.6 kohm rppd bias, and a band2 segment of 5 cells a side on its own MIMs, biased from vtune through a transmission gate while band2 is high and parked at vss otherwise |
| `vco_core` | the drawn cell: pair, tail, bank and varactors with the tank, tail and control wiring |
| `vco_buffer` | the drawn buffer: 2 x 12 one-finger rfmode=1 NMOS in common-centroid order, 150 ohm rppd loads |
| `vco_divider` | the drawn divide-by-two: two tail-less current-mode latches drawn as mirror images, 490 fF clock couplings, a replica bias fed from vdd, a NAND of enable and div_enable |
| `vco_coil` | lumped coil, 2 x 0.35 nH, series R for Q 12 with 3.9e-3 /K, 15 fF |
| `vco_lines` | the tank lines, 6.48 pH and 0.093 ohm a side from the layout script |
| `vco` | top level, 10 pF decoupling, the wire loads between the drawn cells from `layout/floorplan.py` (`vco_wires`, generated) |

![vco_core layout](doc/plots/vco_core_layout.png)

## Documents

| document | subject |
|---|---|
| [datasheet](doc/datasheet.rst) | pins, operating conditions, every figure at every corner, curves |
| [parallel-resistance budget](doc/rp_budget.md) | the tank's Rp terms and the critical-current check |
| [tank lines](doc/tank_lines.md) | the lines' inductance and resistance from the layout |
| [phase noise](doc/phase_noise.md) | the Leeson estimate with every mirror path, and the impulse-sensitivity estimate |
| [layout](doc/layout.md) | the drawn core and the project's own rule checks |
| [benches](doc/benches.md) | the harness and how each bench starts, settles and measures |
| [behavioural model](doc/model.md) | the Verilog-A tank, its equations and its fit |
| [band selection](doc/band_select.md) | the search logic, its bench and its flow |
| [CI time](doc/ci_time.md) | the landing run's time and each bench's CPU time |
| [crossings](doc/crossings.rst) | every row at the crossings beyond the locked corners |
| [design review](doc/design_review.rst) | the cases found in the plan and the run that covers each |
| [failure notes](doc/failures.rst) | each failure met, with its cause and fix |
