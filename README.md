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
the divider that follows (40 fF a side). The IP runs from one 1.08 to 1.32 V
supply over -40 to 85 C and draws under 5 uA with enable low.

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
          |      |       |                        (vtune)            |
          |     tail <-- tail mirror (iref, enable, band2..0) --> buffer_tail
          +------------------- vco_core (drawn) ---------------------+
```

The pair, the tail mirror, the bank and the varactors are drawn as one cell,
`vco_core`. Every VCO figure below comes from its extracted netlist
(capacitance only) with the schematic buffer, the tank lines' inductance and
resistance from the layout script, and the lumped coil. A Verilog-A model of
the tank and a band-select search in SystemVerilog come with it. The
[datasheet](doc/datasheet.rst) describes the IP for a PLL designer.

## Results

RESULTS_INTRO

RESULTS_TABLE

RESULTS_NOTES

![tuning curves](doc/plots/tune_tt.png)

The plot is made by `doc/plot_tune.py` from the tune log at tt of the CI run
(extracted core, both Vtune ends).

## Open items

`signoff/pending` is the one list of figures not met yet, and CI prints it.
No binding row is on it. It holds the phase-noise stretch row, missed after
three recorded attempts (-106.18 dBc/Hz against -109 at 1 MHz, see the
failure notes), which gates nothing. The divide-by-two stage and the drawn
buffer come next.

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
make layout   # draws the core, then LVS and extraction (signoff extract)
make check    # pytest, layout, the kit-rule script, then signoff run
              # on signoff/vco_core.toml and signoff/boctune.toml
```

Single benches take `CORNER` (a corner name, or `ss` and `ff` for ss_hot and
ff_cold). `make osc`, `make startup` and `make power` run one deck through
`signoff sim`, and `make tune`, `make kvco`, `make model`, `make bandsel`,
`make rp CORNER=ss BAND=5` and `make pn` run the command benches on the core
that `make layout` extracted. Outside CI, `make crossings` runs the crossings
of the specification's ranges, `make startup-codes` every band code from the
enable edge at the four locked corners, `make isf CODE=2` the
impulse-sensitivity estimate of phase noise, `make sensitivity` the
sensitivity table, `make kit-rules` the project's own LU.b and wide-metal
spacing checks and `make flow` the band-select logic through the OpenROAD
flow. `python3 benches/startup_deck.py` writes the start-up decks.

## Ports

| port | direction | description |
|---|---|---|
| out_p, out_n | output | buffered differential output, 40 fF a side |
| vtune | input | tuning voltage, 0.15 to 0.95 V, absolute maximum 1.1 V |
| band2, band1, band0 | input | static band code, code 0 (all low) is the fastest |
| enable | input | high to run; low parts the mirror from the reference and gates the bank's bias |
| iref | input | reference current sunk by the IP, proportional to absolute temperature: 1 mA at 27 C (0.78 mA at -40 C, 1.19 mA at 85 C), within 10 % |
| vdd, vss | supply | 1.08 to 1.32 V |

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
| `vco_buffer` | 2 x 12 one-finger rfmode=1 NMOS, 150 ohm rppd loads (schematic) |
| `vco_coil` | lumped coil, 2 x 0.35 nH, series R for Q 12 with 3.9e-3 /K, 15 fF |
| `vco_lines` | the tank lines, 6.48 pH and 0.093 ohm a side from the layout script |
| `vco` | top level, 10 pF decoupling, estimated wire loads outside the core |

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
