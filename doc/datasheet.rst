boctune datasheet
=================

boctune is an LC VCO for the 9.5 to 10.5 GHz local oscillator of a microwave
transceiver on IHP SG13G2. A cross-coupled NMOS pair drives a centre-tapped
coil whose tap is the supply. A 3-bit binary MIM bank picks one of eight bands,
and two inversion-mode MOS varactors tune within the band from Vtune. The pair
runs from an NMOS mirror fed by a reference current proportional to absolute
temperature, and the mirror adds tail current code by code as the bank's loss
grows. A differential common-source buffer drives the divider that follows.

The drawn cell is ``vco_core``, which holds the pair, the tail mirror, the bank
and the varactors with their wiring. The buffer exists as a schematic, and the
coil is a lumped model that stands in for the coil you place yourself. Every
VCO figure here was simulated on the extracted core (capacitance only) with
the schematic buffer and the lumped coil.

Unless another run is named, a figure comes from the CI run of this version
whose table is in the README (``signoff run signoff/boctune.toml`` on a fresh
clone), which ended SIGNOFF PASS. We write its source as (CI run, bench,
corner).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 34 40

   * - Pin
     - Direction
     - Level
     - Description
   * - out_p, out_n
     - output
     - at least 0.4 V differential amplitude into 40 fF a side (0.506 V at
       ss_cold, CI run, osc)
     - buffered differential output, DC-coupled from 150 ohm loads to vdd,
       so the common mode sits about 0.3 V below vdd
   * - vtune
     - input
     - 0.15 to 0.95 V
     - tuning voltage, frequency falls as it rises
   * - band2, band1, band0
     - input
     - vss or vdd
     - static band code, band2 is the most significant bit, code 0 (all low)
       is the fastest band
   * - enable
     - input
     - vss or vdd
     - high to run, low stops the tail and steers the reference to vss
   * - iref
     - input
     - current sunk by the IP, 1 mA at 27 C proportional to absolute
       temperature (0.78 mA at -40 C, 1.19 mA at 85 C), within 10 %
     - reference from the transceiver, the pin reaches at most 0.62 V
       (``iref_stress``, CI run, startup, ss_hot) and at most 52 mV while
       disabled (``iref_disabled``, CI run, startup, ss_hot)
   * - tank_p, tank_n
     - coil
     - each swings about vdd by half the tank amplitude
     - the coil's two ends, with the coil's centre tap on vdd
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - supply and ground, with 10 pF of decoupling on vdd inside the IP

The amplitude and stress figures hold with the temperature law of the
reference only. With a constant 1 mA the amplitude follows the coil's loss
over temperature and reached 1.35 V at ff_cold in the first circuit, so a
constant reference is not a mode of the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Range
     - Note
   * - supply
     - 1.08 to 1.32 V
     - 1.2 V typical
   * - temperature
     - -40 to 85 C
     -
   * - reference
     - 1 mA at 27 C, proportional to absolute temperature
     - within 10 %
   * - Vtune
     - 0.15 to 0.95 V
     -
   * - output load
     - 40 fF a side
     - the divider's input

The rows are judged at four corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors and HBTs
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

In every bench the supply arrives through 0.2 ohm and 0.5 nH, Vtune through
1 kohm and the digital pins through 50 ohm. The reference is an ideal current
source that follows absolute temperature, with 1 Mohm in parallel.

The crossings of the ranges beyond these corners (slow and cold at high
supply, fast and hot at low supply, hot at high supply, transistors against
passives, and the reference 10 % off at its worst corners) are run outside CI
by ``make crossings``, and every row holds at every crossing. The tightest are
the band's high edge at ff, -40 C, 1.32 V with the slow passives (10.534 GHz)
and the largest amplitude with the reference 10 % high at ss, -40 C, 1.32 V
(1.147 V). The crossings table gives every figure with its run.

Results
-------

Every row of the specification and of the project, at every corner where it
is judged, with its view, from the CI run of this version (``CI=true bash
.ci/run`` on a fresh clone, ``signoff run signoff/boctune.toml``, which
ended SIGNOFF PASS). The table is printed by ``doc/results_table.py --rst``
from the run's ``spec/values.csv``. Bold figures miss their limit.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - view
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - run
   * - oscillates_typical
     - osc.f_ghz
     - 9.5 to 10.5 GHz
     - extracted core
     - 9.6728
     -  
     -  
     -  
     - CI
   * - drives_load
     - osc.out_v
     - at least 0.4 V
     - extracted core
     - 0.599
     - 0.6378
     - 0.5059
     - 0.5094
     - CI
   * - band_overlap
     - tune.overlap_min_mhz
     - at least 100 MHz
     - extracted core
     - 152.6
     - 137.5
     - 167
     - 177.6
     - CI
   * - band_low_edge
     - tune.f_min_ghz
     - at most 9.5 GHz
     - extracted core
     - 9.0964
     - 8.8887
     - 8.9665
     - 9.2818
     - CI
   * - band_high_edge
     - tune.f_max_ghz
     - at least 10.5 GHz
     - extracted core
     - 10.7488
     - 10.6501
     - 10.7614
     - 10.8339
     - CI
   * - amplitude_low
     - tune.amp_min_v
     - at least 0.6 V
     - extracted core
     - 0.9802
     - 0.876
     - 0.9282
     - 1.0185
     - CI
   * - amplitude_high
     - tune.amp_max_v
     - at most 1.2 V
     - extracted core
     - 1.0247
     - 0.9958
     - 1.0357
     - 1.0731
     - CI
   * - gate_drain_stress
     - tune.vgd_max_v
     - at most 1.6 V
     - extracted core
     - 1.3833
     - 1.3661
     - 1.3671
     - 1.4054
     - CI
   * - startup
     - startup.t90_ns
     - at most 15 ns
     - extracted core
     - 2.772
     - 3.22
     - 3.287
     - 2.679
     - CI
   * - tail_margin
     - rp.crit_ratio_min
     - at least 2.5
     - extracted core
     - 4.248
     - 3.098
     - 4.435
     - 6.033
     - CI
   * - rp_agreement
     - rp.agree_max_pct
     - at most 15 %
     - extracted core
     - 4.08
     -  
     -  
     -  
     - CI
   * - power
     - power.p_mw
     - at most 24 mW
     - extracted core
     - 11.39
     -  
     -  
     -  
     - CI
   * - phase_noise
     - pn.pn_1mhz_dbc
     - at most -104 dBc/Hz
     - extracted core
     - -108.21
     -  
     -  
     -  
     - CI
   * - phase_noise_stretch (stretch)
     - pn.pn_1mhz_dbc
     - at most -109 dBc/Hz
     - extracted core
     - **-108.21**
     -  
     -  
     -  
     - CI
   * - kvco_spread (stretch)
     - kvco.ratio
     - at most 1.5
     - extracted core
     - **1.509**
     - 1.467
     - 1.462
     - **1.507**
     - CI
   * - drives_load_mismatch
     - osc.out_v
     - at least 0.4 V
     - extracted core
     - 0.5941 (worst of 10)
     -  
     -  
     -  
     - CI
   * - band_overlap_mismatch
     - tune.overlap_min_mhz
     - at least 100 MHz
     - extracted core
     - 151.2 (worst of 5)
     -  
     -  
     -  
     - CI
   * - model_agreement
     - model.f_err_max_pct
     - at most 1.5 %
     - model and extracted core
     - 0.297
     - 0.358
     - 0.34
     - 0.47
     - CI
   * - bandsel_bench
     - bandsel.failures
     - at most 0
     - logic on the model
     - 0
     -  
     -  
     -  
     - CI
   * - bandsel_reset
     - bandsel.unknown_outputs
     - at most 0
     - logic on the model
     - 0
     -  
     -  
     -  
     - CI
   * - bandsel_setup_slack
     - flow.setup_slack_ns
     - at least 0 ns
     - routed logic
     - 0.3589
     -  
     -  
     -  
     - CI
   * - bandsel_hold_slack
     - flow.hold_slack_ns
     - at least 0 ns
     - routed logic
     - 0.115
     -  
     -  
     -  
     - CI
   * - bandsel_route
     - flow.route_violations
     - at most 0
     - routed logic
     - 0
     -  
     -  
     -  
     - CI
   * - iref_disabled
     - startup.iref_disabled_v
     - at most 0.2 V
     - extracted core
     - 0.0305
     - 0.0517
     - 0.0269
     - 0.019
     - CI
   * - iref_stress
     - startup.iref_peak_v
     - at most 1.6 V
     - extracted core
     - 0.5359
     - 0.6199
     - 0.5583
     - 0.4629
     - CI
   * - tank_amplitude_mismatch_low
     - osc.tank_min_v
     - at least 0.6 V
     - extracted core
     - 0.9725 (worst of 10)
     -  
     -  
     -  
     - CI
   * - tank_amplitude_mismatch_high
     - osc.tank_max_v
     - at most 1.2 V
     - extracted core
     - 1.0037 (worst of 10)
     -  
     -  
     -  
     - CI
   * - band_search_range
     - model.search_outside
     - at most 0
     - logic on the model
     - 0
     - 0
     - 0
     - 0
     - CI

Every binding row is met. Two stretch rows are not, and they gate nothing:
phase_noise_stretch at -108.21 dBc/Hz against -109 (CI run, pn, tt), and
kvco_spread at 1.509 at tt and 1.507 at ff_cold against 1.5 (CI run, kvco).

Tuning
------

At tt each code covers 290 to 430 MHz over the Vtune range. Adjacent codes
overlap by at least 137.5 MHz (``band_overlap``, CI run, tune, ss_hot) and by
at least 151.2 MHz over five mismatch samples at tt. The band reaches from
8.889 GHz (ss_hot) to 10.834 GHz (ff_cold) at the Vtune ends. At typical the
codes sit as follows (CI run, tune and kvco, tt).

.. list-table::
   :header-rows: 1

   * - Code
     - f at Vtune 0.15 V (GHz)
     - f at Vtune 0.95 V (GHz)
     - KVCO at Vtune 0.55 V (MHz/V)
   * - 0
     - 10.7488
     - 10.3173
     - 690.4
   * - 1
     - 10.5166
     - 10.1110
     - 647.0
   * - 2
     - 10.2879
     - 9.9064
     - 608.4
   * - 3
     - 10.0883
     - 9.7278
     - 572.4
   * - 4
     - 9.8864
     - 9.5457
     - 539.1
   * - 5
     - 9.7113
     - 9.3880
     - 509.6
   * - 6
     - 9.5437
     - 9.2365
     - 482.1
   * - 7
     - 9.3891
     - 9.0964
     - 457.4

.. image:: plots/tune_tt.png
   :alt: frequency against Vtune for every band code at tt

The plot is made by ``doc/plot_tune.py`` from the tune log of the CI run at tt
and shows the two Vtune ends only. The curves between them come from the
Verilog-A model below.

.. image:: plots/model_tt.png
   :alt: tuning curves and KVCO of the model at tt, with the transistors' points

The plot is made by ``doc/plot_model.py`` from the model bench of the CI run
at tt. The lines are the model's table (every code, Vtune 0.15 to 0.95 V in
0.1 V steps) and the dots the transistors' frequencies at the Vtune
ends in the same run. The right panel is the model's KVCO, the centred
difference of its table.

KVCO against Vtune
~~~~~~~~~~~~~~~~~~

At Vtune 0.55 V the KVCO of code 0 is 1.5 times that of code 7. The
varactor's capacitance slope is nearly the same in every band, and with a
fixed slope KVCO scales with the cube of the frequency. The cube of the ratio
of the two codes' mid-range frequencies is 1.48. A PLL's loop gain
therefore changes by this much across the bands unless its charge pump
follows the code.

The model's KVCO (right panel above) peaks near Vtune 0.45 V, where the
varactors' inversion sets in, at 791 MHz/V for code 0 and 525 MHz/V for
code 7, and falls to 171 and 131 MHz/V at 0.85 V (CI run, model bench, tt). A PLL that settles near the
top of the Vtune range therefore sees a loop gain several times lower than
near mid range.

Amplitude
---------

.. image:: plots/amplitude_corners.png
   :alt: tank amplitude against band code at each corner and Vtune

The plot is made by ``doc/plot_amplitude.py`` from the tune logs of the CI
run at its four corners. It shows the differential peak tank amplitude at
both Vtune ends and at the Vtune where the varactors lose most (0.45 V, or
0.35 V at ff_cold). The least is 0.876 V at ss_hot, code 7, Vtune 0.95 V,
and the largest 1.073 V at ff_cold, code 7, Vtune 0.15 V, inside the
specification's 0.6 to 1.2 V. At the slow corners the amplitude falls with
the code, because there the tank's loss grows faster over the band than the
0.15 mA a code that the band legs add. Over ten mismatch samples at tt the tank amplitude of codes 0, 4 and 7
stays within 0.9725 to 1.0037 V and the buffered swing at least 0.5941 V.

Parallel-resistance budget
--------------------------

The tank's parallel resistance is the parallel sum of its blocks' terms,
Rp = Rcoil || Rbank || Rvar || RnMOS || Rbuf. Each term is 1/Re(Y) of its
block at the resonance w0 of the whole core, and the sum is checked against
2/gm of the pair at the critical tail current, where the real part of the
whole core's admittance crosses zero. ``make rp CORNER=ss BAND=5`` (the core
that ``make layout`` extracted, ss_hot, code 5, Vtune 0.55 V, 9.238 GHz) gives
the budget below.

.. list-table::
   :header-rows: 1

   * - Block
     - R at the critical current (ohm)
     - R at the design current (ohm)
     - C (fF)
   * - coil
     - 372
     - 372
     - 20.1
   * - bank
     - 4262
     - 4262
     - 210.5
   * - varactor
     - 2712
     - 2712
     - 61.0
   * - pair
     - 2455
     - 1701
     - 93.0
   * - buffer
     - 3937
     - 2648
     - 25.3

With the pair's gate term of 6868 ohm from .ac the sum is 253 ohm (263 ohm
without it), against a transistor value 2/gm of 256 ohm, so the two agree
within 1.0 %. At the design current the sum is 235 ohm. The coil dominates
the loss. Over every code at tt the sum and 2/gm agree within 4.08 %
(``rp_agreement``, CI run, rp, tt).

The least ratio of the tail current to the critical current is 3.098 at
ss_hot, code 7 (``tail_margin``, CI run, rp), against the specification's 2.5.

The tank lines are not in the extracted netlist, because extraction is
capacitance only. They run on TopMetal1, 5 um wide and 112 um long, which is
0.81 ohm differential. In series with the bank's and the varactors'
capacitance this is about 5 to 15 kohm in parallel at 10 GHz, so the
amplitude and the tail margin printed here are 2 to 5 % high.

Phase noise
-----------

The phase noise is an estimate from Leeson's formula, not a simulation of
the oscillator's noise. At tt the ``pn`` bench picks code 2 (10.051 GHz at
Vtune 0.55 V), with Rp 291 ohm, a loaded Q of 6.58 and a 0.99 V amplitude.
The noise factor is F = 1 + F_pair + F_tail = 4.38, with F_pair 0.80 from the
pair at the critical current and F_tail 2.58 from the tail's noise near 2 w0.
The tank term is -108.98 dBc/Hz at 1 MHz. The varactors' 1.6 kohm bias
resistors modulate the frequency through the KVCO of 608.4 MHz/V, and this FM
term is -116.07 dBc/Hz. Together they give -108.21 dBc/Hz at 1 MHz (CI run,
pn, tt), which meets the specification's -104 dBc/Hz but not the -109 dBc/Hz
stretch.

Start-up
--------

After enable rises, the tank reaches 90 % of its final amplitude within
3.287 ns at worst (``startup``, CI run, ss_cold, worst code at Vtune 0.55 V),
against the specification's 15 ns. At tt it takes 2.47 to 2.77 ns. The
mirror's shared gate settles first, within 0.88 ns at worst (ss_cold). The
bench starts every code from the enable edge with a seeded noise current
across the tank sized from the tank's own noise.

Power
-----

The supply power is 11.39 mW at tt and 1.2 V (``power``, CI run, tt),
against the specification's 24 mW. It is taken at code 7, which draws the
most, and counts the 1 mA reference as if drawn from vdd, because the
transceiver makes it from the same supply. The IP alone draws 8.492 mA from
vdd.

Standby
~~~~~~~

With enable low the IP draws 118.8 uA from vdd with every band bit high and
92.86 uA with code 0, at tt and 1.2 V on the extracted core (``power`` bench,
``signoff sim signoff/boctune.toml power --corner tt --samples 0``). The figure
is the average supply current over the second half of a 20 ns transient. The
reference is still driven during it, but the steering device sinks it to vss,
so none of it comes from vdd. If the transceiver turns its reference off in
standby, it saves that 1 mA from its own supply as well.

Almost all of the standby current is the bank's divider, which holds the off
switch nodes at vdd/2 through two 6.5 kohm rppd legs and draws about 92 uA
at 1.2 V. A band bit that is high loads the divider's mid node through its
two 50 kohm bias feeds, so with every bit high the divider draws about
118 uA. The rest, under 1 uA, is leakage of the off transistors. The enable
inverter's 24 kohm pull-up draws 50 uA while enabled and nothing in standby.
Holding the band pins low in standby saves about 26 uA.

At the other corners the same bench gives the following (``signoff sim
signoff/boctune.toml power --corner CORNER --samples 0``, one run a corner).
The divider follows the supply and the rppd corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (uA)
     - Code 7 (uA)
   * - tt
     - 92.86
     - 118.8
   * - ss_hot
     - 76.63
     - 97.74
   * - ss_cold
     - 76.36
     - 97.74
   * - ff_cold
     - 113.85
     - 145.79

Device stress
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Figure
     - Kit rating
     - Status
   * - largest gate-drain voltage on any core device (``gate_drain_stress``)
     - 1.4054 V at ff_cold, on a varactor cell
     - 1.6 V
     - met
   * - pair drain and gate against the bulk (``tune.pair_drain_peak_v``)
     - 1.864 V at ff_cold, 1.716 V at tt
     - 1.6 V
     - known deviation
   * - reference pin (``iref_stress``)
     - 0.62 V at ss_hot
     - 1.6 V
     - met

All three are from the CI run (tune and startup). The pair's drains and gates
swing about vdd, because the coil's centre tap is the supply, so they peak at
vdd + A/2 against the grounded bulk. At tt and ff_cold that exceeds the
kit's 1.6 V drain-bulk and gate-bulk flags (1.568 V at ss_hot and 1.593 V at
ss_cold stay under them), and it is a known deviation of the design.
The gate-drain voltage, which the row holds, stays under 1.6 V on every
device.

Coil
----

The lumped coil model has two uncoupled halves of 0.35 nH about the centre
tap, 0.7 nH differential. Each half has a series resistance of 1.833 ohm at
27 C, which gives Q 12 at 10 GHz and follows aluminium's 3.9e-3 /K, and 15 fF
of self-capacitance sits across the tank. Because the halves are not
coupled, the model's common-mode inductance (0.175 nH, the two halves in
parallel) is higher than that of a coupled centre-tapped coil with the same
differential inductance.

A coil of your own must provide the following.

- A differential inductance of 0.7 nH at 10 GHz. The band's low edge keeps
  218 MHz below 9.5 GHz at ff_cold, about 4 % of inductance. Its high edge
  keeps 150 MHz above 10.5 GHz at ss_hot but only 34 MHz at the tightest
  crossing, which 0.6 % more inductance would use up. A coil that differs
  from the model needs the bank's fixed MIM trimmed again.
- A differential Q of at least 12 at 10 GHz and 27 C that falls with
  temperature no faster than aluminium's. The coil sets most of the tank's
  loss, so a lower Q costs amplitude and tail margin.
- A self-capacitance of 15 fF. About 2 fF more would use up the band's
  high-edge margin at the tightest crossing, and about 9 fF more the margin
  at ss_hot.
- A centre tap on vdd, close to the IP's 10 pF decoupling, that carries the
  pair's tail current (3.5 to 4.55 mA at 27 C).
- Its common-mode behaviour around 2 f0. The tank's common mode swings at
  twice the oscillation frequency, and the coil's common-mode impedance there
  sets the drains' common-mode swing and how much tail noise reaches the
  phase (F_tail). A coupled coil has less common-mode inductance than the
  model, so its own model should be run through the tune, rp and pn benches.

Behavioural model
-----------------

``model/vco_tank.va`` models everything on the tank but the coil, for PLL
runs that are too long for the transistors. It is continuous-time Verilog-A
with no events, compiled by OpenVAF (``make model`` writes
``build/model/vco_tank.osdi``) and loaded in ngspice with ``osdi``. Its pins
are tank_p, tank_n, vtune, band0 to band2, vdd and vss, and it runs on the
same lumped coil (or a coil of your own) with the supply on the centre tap.
It holds the bank's and the pair's charge, the two varactor sides with their
coupling MIMs and bias resistors, a parallel loss and the pair's
tanh-limited current. The band bits are read as fractions of vdd.

Its parameters are fitted at each corner from block runs of the extracted
core with the buffer and its load, never from the oscillating transient it is
compared with. The model bench prints the fitted ``.model`` card in its log
(``command.log`` of the model bench), ready to paste into a PLL deck. The
model carries no noise, and its start-up from a small kick was not compared
with the transistors.

The model bench compares the model with the transistors at every code and
both Vtune ends, with the same 1 ps step and cycle count. The largest
frequency error is 0.297 % at tt, 0.358 % at ss_hot, 0.340 % at ss_cold and
0.470 % at ff_cold, and the largest amplitude error 3.66, 4.30, 3.84 and
4.33 % (the model reads high), from the CI run.

Band selection
--------------

``rtl/band_select.sv`` picks the band code for a PLL. While it searches it
raises ``hold``, and the PLL must then hold Vtune at the search value of
0.46 V, the Vtune that halves each code's range in the model's table at tt
(0.449 V at code 0 to 0.461 V at code 7, CI run, model bench). The logic counts the VCO divided by
32 (``clk_div``) over a window of reference cycles and compares the count with
``target``, which the PLL sets to the count of the wanted frequency,
f / 32 x 256 / 50 MHz (1600 at 10 GHz, 6.25 MHz a count).

The search sets the code by successive approximation, most significant bit
first. A bit is kept when the VCO counts above the target, because a faster
VCO needs more capacitance. A search that ends on code c has not always counted
c + 1, the next slower code, so the logic compares the two and keeps whichever
count lies nearer the target. For example, a target just above code 4's
frequency tries code 4 (too slow), then 2 and 3 (both too fast), and without
the comparison would end on 3, whose Vtune range does not reach down to the
target.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Port
     - Direction
     - Width
     - Description
   * - clk_ref
     - input
     - 1
     - reference clock, 50 MHz
   * - rst
     - input
     - 1
     - synchronous reset, active high
   * - start
     - input
     - 1
     - one clk_ref cycle high starts a search, also during one
   * - target
     - input
     - 12
     - wanted count of clk_div edges in one window, latched at start
   * - clk_div
     - input
     - 1
     - the VCO divided by 32, asynchronous to clk_ref
   * - band
     - output
     - 3
     - band code to band2..band0
   * - hold
     - output
     - 1
     - high while searching, Vtune to be held at 0.46 V
   * - done
     - output
     - 1
     - high once the code is final, until the next start or reset

Every step waits SETTLE = 32 reference cycles (640 ns) for the bank after the
code changes, because an off bit's switch nodes return to vdd/2 through
50 kohm against about 0.4 pF. It then counts over WINDOW = 256 cycles
(5.12 us) and reads the count 4 cycles after the window closes, so a step
takes 293 cycles. A search takes three steps and at most one more window,
880 to 1173 cycles, which is 17.6 to 23.5 us at 50 MHz.

In the CI run the bandsel bench drove the logic in Icarus from the model's table at tt
with nine targets and every one chose its expected code, and the reset test
left no output unknown. The model bench's searches at every corner chose the same codes,
and every in-band target lay inside its code's Vtune range. The flow routed 1,103 cells (ihp-sg13g2 standard cells, 200 x 200 um die) with no
violation, with 0.359 ns of setup slack at the slow corner and 0.115 ns of
hold slack at the fast corner, clk_div at 2.8 ns and a 5 % derate.

Layout
------

.. image:: plots/vco_core_layout.png
   :alt: layout of vco_core

The core covers 14053 um^2, and extraction adds 633 fF of wiring capacitance
(CI run). The pair is a common-centroid array (ABAB over BABA) with a dummy
at each end. The bank's unit MIMs sit under the TopMetal1 tank lines,
symmetric about the tank axis, and the two varactor halves are mirrored about
the same axis. Every port is labelled on metal in the top cell. Every N+ area
of the core lies within 10.9 um of a substrate tie, against the 20 um of the
kit's LU.b rule (``make kit-rules``, CI run). The plot is made by
``doc/plot_layout.py``.
