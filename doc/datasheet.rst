boctune datasheet
=================

boctune is an LC VCO for the 9.5 to 10.5 GHz local oscillator of a microwave
transceiver on IHP SG13G2. A cross-coupled NMOS pair drives a centre-tapped
coil whose tap is the supply. A 3-bit binary MIM bank picks one of eight bands,
and two inversion-mode MOS varactors tune within the band from Vtune. At codes
4 to 7, where a fixed varactor would give the least tuning gain, a segment of
five more varactor cells a side tunes with them. Its gates follow Vtune through
a transmission gate while band2 is high and are parked at vss while it is low,
so no switch sits in the tank. The pair runs from an NMOS mirror fed by a
reference current proportional to absolute temperature, and the mirror adds
tail current code by code as the bank's loss grows. A differential
common-source buffer drives the divide-by-two that follows, which gives I and
Q at half the VCO frequency and can be turned off on its own pin, so the
10 GHz output can be used alone. With enable low the IP draws under 5 uA at
every band code at the four signed-off corners.

Three cells are drawn. ``vco_core`` holds the pair, the tail mirror, the bank
and the varactors with their wiring, ``vco_buffer`` the output buffer and
``vco_divider`` the divide-by-two. The coil is a lumped model that stands in
for the coil you place yourself. Every VCO figure here was simulated on the
extracted core and buffer (capacitance only) with the tank lines' inductance
and resistance from the layout script, the wire loads between the cells from
the floorplan, and the lumped coil. The VCO's rows take the divider as the
specification's 40 fF a side. The divider's rows and the chain bench simulate
the extracted divider itself.

Unless another run is named, a figure comes from the CI run of this
version's circuits whose table is in the README (``bash .ci/run`` on a
fresh clone of commit b6948bf, every row met and all four configurations
ending SIGNOFF PASS). We
write its source as (CI run, bench, corner). A figure from a run outside
CI names its ``make`` target or ``signoff sim`` command; the sensitivity
table, the impulse-sensitivity estimate, the start-up settling table and the
crossings come from such runs on earlier versions, as each section says.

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
     - at least 0.4 V differential amplitude into 40 fF a side (0.508 V at
       ff_cold, CI run, osc)
     - buffered differential output, DC-coupled from 150 ohm loads to vdd,
       so the common mode sits about 0.3 V below vdd
   * - vtune
     - input
     - 0.15 to 0.95 V, absolute maximum 1.1 V
     - tuning voltage, frequency falls as it rises
   * - band2, band1, band0
     - input
     - vss or vdd
     - static band code, band2 is the most significant bit, code 0 (all low)
       is the fastest band
   * - enable
     - input
     - vss or vdd
     - high to run. Low parts the mirror legs' gate from iref and pulls it
       to vss, steers the reference to vss and turns off the bank's bias
       divider, so the IP draws under 5 uA at the four signed-off corners
       (see Standby)
   * - iref
     - input
     - current sunk by the IP, 1 mA at 27 C proportional to absolute
       temperature (0.78 mA at -40 C, 1.19 mA at 85 C), within 10 %
     - reference from the transceiver. While enabled and at the enabling
       edge the pin reaches at most 0.89 V (``iref_stress``, CI run,
       startup, ss_hot), and while disabled it stays under 52 mV
       (``iref_disabled``, CI run, startup, ss_hot). For several
       nanoseconds after enable falls, a reference that keeps driving takes
       the pin toward the supply, before the steering device pulls it to
       vss. No bench measures that edge
   * - tank_p, tank_n
     - coil
     - each swings about vdd by half the tank amplitude
     - the coil's two ends, with the coil's centre tap on vdd
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - supply and ground, with 10 pF of decoupling on vdd inside the IP

The divide-by-two cell ``vco_divider`` sits beside the buffer and has pins of
its own.

.. list-table::
   :header-rows: 1
   :widths: 16 10 34 40

   * - Pin
     - Direction
     - Level
     - Description
   * - out_p, out_n
     - input
     - the buffer's outputs
     - clock, AC-coupled inside the cell through 490 fF a side
   * - i_p, i_n, q_p, q_n
     - output
     - at least 0.3 V differential amplitude into 20 fF a pin (see
       Divide-by-two)
     - I and Q at half the VCO frequency, Q lagging I by 90 degrees, DC-coupled
       from rppd loads to vdd
   * - enable
     - input
     - vss or vdd
     - the VCO's enable, so standby turns the divider off too
   * - div_enable
     - input
     - vss or vdd
     - high to divide. Low turns the divider off and leaves the 10 GHz
       output running. It never touches the VCO's mirror
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - the VCO's supply

Vtune must stay at or below 1.1 V, also while a PLL acquires or has lost
lock. Above it the varactor's gate, which swings with the tank on top of
Vtune, passes the kit's 1.6 V: at ff_cold it reaches 1.53 V at Vtune 1.1 V
and 1.74 V at Vtune = vdd = 1.32 V (CI run, tune, ff_cold). A charge pump whose output
can rail at vdd needs a clamp at 1.1 V.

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
     - in place of the divider for the VCO's rows; the chain bench adds the
       divider's clock inputs to it
   * - I/Q load
     - 20 fF a pin
     - the mixer's switches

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
by ``make crossings`` (on the version before the drawn buffer, with the
schematic buffer). Every row set at every corner holds there but one. The
band's high edge is lowest at ff, -40 C, 1.32 V with the slow passives
(10.642 GHz, 1.3 % above 10.5 GHz), its low edge highest at ss, 85 C,
1.08 V with the fast passives (9.268 GHz, 2.4 % below 9.5 GHz), the least
overlap is 124.1 MHz at tt, 85 C, 1.32 V, the amplitude stays within 0.821
and 1.135 V, and start-up takes at most 6.19 ns (ss_cold with the reference
10 % low). The one miss is standby at ff, 85 C, which exceeds 5 uA at both
1.08 V and 1.32 V, with the reference nominal as well as 10 % high (12.2 and
13.5 uA, see Standby), while the four signed-off corners hold 5 uA. The
crossings table gives every figure with its run. The divider bench
was run at the six crossings without the reference's tolerance too
(``signoff sim crossings/crossings.toml divider``, extracted buffer and
divider). Every point divides at five of them, with at least 0.328 V (ss,
85 C, 1.08 V with the fast passives, 11.2 GHz). At ff, 85 C, 1.32 V the
8.5 GHz point does not divide, which lies below the VCO's range there
(9.10 GHz at its lowest in the crossings table), and the chain bench at that
crossing divides exactly at codes 0, 4 and 7. The case is listed as not met.

Results
-------

Every row of the specification and of the project, at every corner where it
is judged, with its view and run. The table is printed by
``doc/results_table.py --rst`` from the runs' ``spec/values.csv``. Bold
figures miss their limit.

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
     - extracted core and buffer
     - 9.6436
     -  
     -  
     -  
     - CI
   * - drives_load
     - osc.out_v
     - at least 0.4 V
     - extracted core and buffer
     - 0.5957
     - 0.6436
     - 0.5164
     - 0.5084
     - CI
   * - band_overlap
     - tune.overlap_min_mhz
     - at least 100 MHz
     - extracted core and buffer
     - 146.8
     - 124.9
     - 168
     - 176.9
     - CI
   * - band_low_edge
     - tune.f_min_ghz
     - at most 9.5 GHz
     - extracted core and buffer
     - 9.0211
     - 8.8386
     - 8.8958
     - 9.1869
     - CI
   * - band_high_edge
     - tune.f_max_ghz
     - at least 10.5 GHz
     - extracted core and buffer
     - 10.8661
     - 10.7903
     - 10.9081
     - 10.9317
     - CI
   * - amplitude_low
     - tune.amp_min_v
     - at least 0.6 V
     - extracted core and buffer
     - 0.9909
     - 0.9162
     - 0.9623
     - 1.0128
     - CI
   * - amplitude_high
     - tune.amp_max_v
     - at most 1.2 V
     - extracted core and buffer
     - 1.0437
     - 1.0423
     - 1.0619
     - 1.0667
     - CI
   * - gate_drain_stress
     - tune.vgd_max_v
     - at most 1.6 V
     - extracted core and buffer
     - 1.3758
     - 1.3807
     - 1.3758
     - 1.3749
     - CI
   * - startup
     - startup.t90_ns
     - at most 15 ns
     - extracted core and buffer
     - 4.768
     - 5.384
     - 5.523
     - 4.789
     - CI
   * - tail_margin
     - rp.crit_ratio_min
     - at least 2.5
     - extracted core and buffer
     - 4.071
     - 3.049
     - 4.349
     - 5.606
     - CI
   * - rp_agreement
     - rp.agree_max_pct
     - at most 15 %
     - extracted core and buffer
     - 4.4
     -  
     -  
     -  
     - CI
   * - power
     - power.p_mw
     - at most 24 mW
     - extracted core and buffer
     - 11.551
     -  
     -  
     -  
     - CI
   * - phase_noise
     - pn.pn_1mhz_dbc
     - at most -104 dBc/Hz
     - extracted core and buffer
     - -106.58
     -  
     -  
     -  
     - CI
   * - phase_noise_stretch (stretch)
     - pn.pn_1mhz_dbc
     - at most -109 dBc/Hz
     - extracted core and buffer
     - **-106.58**
     -  
     -  
     -  
     - CI
   * - kvco_spread (stretch)
     - kvco.ratio
     - at most 1.5
     - extracted core and buffer
     - 1.246
     - 1.216
     - 1.211
     - 1.238
     - CI
   * - drives_load_mismatch
     - osc.out_v
     - at least 0.4 V
     - extracted core and buffer
     - 0.5943 (worst of 10)
     -  
     -  
     -  
     - CI
   * - band_overlap_mismatch
     - tune.overlap_min_mhz
     - at least 100 MHz
     - extracted core and buffer
     - 145.1 (worst of 5)
     -  
     -  
     -  
     - CI
   * - model_agreement
     - model.f_err_max_pct
     - at most 1.5 %
     - model and extracted core and buffer
     - 0.347
     - 0.263
     - 0.252
     - 0.366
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
     - 0.3045
     -  
     -  
     -  
     - CI
   * - bandsel_hold_slack
     - flow.hold_slack_ns
     - at least 0 ns
     - routed logic
     - 0.1136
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
   * - chain_edges
     - chain.edge_error
     - at most 0
     - extracted core, buffer and divider
     - 0
     - 0
     - 0
     - 0
     - CI
   * - divider_fails
     - divider.fails
     - at most 0
     - extracted buffer and divider
     - 0
     - 0
     - 0
     - 0
     - CI
   * - divider_swing
     - divider.swing_v
     - at least 0.3 V
     - extracted buffer and divider
     - 0.5964
     - 0.3091
     - 0.3482
     - 0.806
     - CI
   * - iref_disabled
     - startup.iref_disabled_v
     - at most 0.2 V
     - extracted core and buffer
     - 0.0305
     - 0.0517
     - 0.0269
     - 0.019
     - CI
   * - iref_stress
     - startup.iref_peak_v
     - at most 1.6 V
     - extracted core and buffer
     - 0.602
     - 0.8881
     - 0.7024
     - 0.5305
     - CI
   * - startup_gate
     - startup.gate_error_pct
     - at most 1 %
     - extracted core and buffer
     - 0.012
     - 0.02
     - 0.006
     - 0.008
     - CI
   * - tank_amplitude_mismatch_low
     - osc.tank_min_v
     - at least 0.6 V
     - extracted core and buffer
     - 0.9907 (worst of 10)
     -  
     -  
     -  
     - CI
   * - tank_amplitude_mismatch_high
     - osc.tank_max_v
     - at most 1.2 V
     - extracted core and buffer
     - 1.0207 (worst of 10)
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
   * - segment_tracking
     - track.tau_max_ns
     - at most 16 ns
     - extracted core and buffer
     -  
     -  
     - 5.21883
     -  
     - CI
   * - standby
     - power.standby_ua
     - at most 5 uA
     - extracted core and buffer
     - 0.433
     - 1.217
     - 0.002
     - 0.06
     - CI
   * - divider_quadrature
     - divider.quadrature_deg
     - at most 2 deg
     - extracted buffer and divider
     - 1.02 (worst of 10)
     -  
     -  
     -  
     - CI
   * - core_amplitude
     - core.tank_v
     - 0.6 to 1.2 V
     - extracted core, schematic buffer
     - 0.9738
     - 0.9161
     -  
     - 0.9983
     - CI
   * - buffer_swing
     - buffer.out_v
     - at least 0.4 V
     - extracted buffer
     - 0.5729
     - 0.5995
     -  
     - 0.4936
     - CI
   * - divider_alone_swing
     - divider_alone.swing_v
     - at least 0.3 V
     - extracted divider
     - 0.6426
     - 0.3731
     -  
     - 0.8281
     - CI

Every binding row is met, and so is the kvco_spread stretch row. The
phase_noise_stretch row is not, at -106.58 dBc/Hz against -109 (CI run, pn,
tt), and it gates nothing.

Tuning
------

At tt each code covers 376 to 457 MHz over the Vtune range. The range falls
from code 0 to code 3, and the band2 segment, which tunes at codes 4 to 7,
lifts it back at code 4 (445 MHz) before it falls again. Adjacent
codes overlap by at least 124.9 MHz (``band_overlap``, CI run, tune, ss_hot) and
by at least 145.1 MHz over five mismatch samples at tt. The band reaches from
8.839 GHz (ss_hot) to 10.932 GHz (ff_cold) at the Vtune ends. At typical the codes sit as follows (CI
run, tune and kvco, tt).

.. list-table::
   :header-rows: 1

   * - Code
     - f at Vtune 0.15 V (GHz)
     - f at Vtune 0.95 V (GHz)
     - KVCO at Vtune 0.55 V (MHz/V)
   * - 0
     - 10.8661
     - 10.4092
     - 730.8
   * - 1
     - 10.6143
     - 10.1874
     - 679.8
   * - 2
     - 10.3681
     - 9.9684
     - 634.3
   * - 3
     - 10.1540
     - 9.7782
     - 593.7
   * - 4
     - 9.9250
     - 9.4802
     - 702.2
   * - 5
     - 9.7392
     - 9.3188
     - 660.0
   * - 6
     - 9.5618
     - 9.1640
     - 621.1
   * - 7
     - 9.3987
     - 9.0211
     - 586.4

.. image:: plots/tune_tt.png
   :alt: frequency against Vtune for every band code at tt

The plot is made by ``doc/plot_tune.py`` from the tune log of the CI run at tt
and shows the two Vtune ends only. The curves between them come from the
Verilog-A model below.

.. image:: plots/model_tt.png
   :alt: tuning curves and KVCO of the model at tt, with the transistors' points

The plot is made by ``doc/plot_model.py`` from the model bench of the CI run
at tt. The lines are the model's table (every code, Vtune 0.15 to 0.95 V in
0.1 V steps) and the dots the transistors' frequencies at Vtune 0.15,
0.5 and 0.95 V in the same run. The right panel is the model's KVCO, the centred
difference of its table.

KVCO against Vtune
~~~~~~~~~~~~~~~~~~

With a fixed varactor KVCO scales with the cube of the frequency, so the
slowest codes would tune least (1.59:1 from code 0 to code 7 without the
segment). The band2 segment adds five cells a side, a share of 0.28 of the
varactor, to the tuning at codes 4 to 7, so KVCO steps up at code 4 and
falls again to code 7. The spread across the eight codes at Vtune 0.55 V is
1.246 at tt, 1.216 at ss_hot, 1.211 at ss_cold and 1.238 at ff_cold (CI run,
kvco), against the specification's stretch row of 1.5. A PLL's
loop gain therefore changes by at most this much across the bands.

The model's KVCO (right panel above) peaks near Vtune 0.45 V, where the
varactors' inversion sets in, at 598 to 742 MHz/V over the codes (731 at
code 0, 598 at code 3, 742 at code 4 and 626 at code 7), and falls to 133 to
175 MHz/V at 0.85 V (CI run, model, tt). A PLL that settles near the
top of the Vtune range therefore sees a loop gain several times lower than
near mid range.

Sensitivities
~~~~~~~~~~~~~

``make sensitivity`` runs settled transients of the extracted core at tt,
code 2 and Vtune 0.55 V (10.063 GHz), with one quantity moved at a time, and
the Vtune port's .ac and operating point. The table is from its run on the
version before the varactor segment and the standby switches (``make
sensitivity``, tt, outside CI). It was not run again on this version, where
code 2 has the segment parked.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Quantity
     - Figure
     - Condition
   * - temperature drift at fixed code and Vtune
     - -0.72 MHz/C below 27 C, -0.95 MHz/C above
     - -40, 27 and 85 C, reference following temperature
   * - supply pushing
     - +6.9 MHz/V
     - 1.15 and 1.25 V
   * - reference pushing
     - -3.2 MHz per % of reference
     - reference 5 % low and high
   * - second harmonic at out_p, out_n
     - -72 dBc differential, -18 dBc at one pin
     - FFT of 16 settled cycles
   * - third harmonic
     - -18 dBc, differential and at one pin
     - same
   * - Vtune port capacitance
     - 1.70 pF
     - at 1 MHz, the two varactor gates with their coupling MIMs
   * - Vtune port leakage
     - 0.11 nA at 27 C, 0.16 nA at 85 C
     - operating point, tank not swinging
   * - temperature change before the band search is repeated
     - 72 C of warming
     - worst target, midway between codes 3 and 4

The buffer switches hard, so its output is close to a square wave with the
odd harmonics that go with one. The supply pushing is small because the
tank's common mode, the varactors' bias and the bank's switch nodes do not
follow the supply at DC. An earlier estimate of -119 MHz/V for the version
before this one was not reproduced by this bench. More reference current
lowers the frequency, by the core leg's -65.5 kHz/uA and the buffer leg's
-16.4 kHz/uA (CI run, pn, tt).

The search's hold comes from the tuning table at Vtune 0.15, 0.46 and
0.95 V for every code (same run). A target midway between two codes'
frequencies at the search Vtune keeps the least Vtune range on one side, 68.6
MHz for the target between codes 3 and 4 when warming, and the drift uses it
up after 72 C. A PLL that is locked over a wider temperature change than that
must repeat the band search.

Amplitude
---------

.. image:: plots/amplitude_corners.png
   :alt: tank amplitude against band code at each corner and Vtune

The plot is made by ``doc/plot_amplitude.py`` from the tune logs of the CI
run at its four corners. It shows the differential peak tank amplitude at
both Vtune ends and at the Vtune where the varactors lose most (0.45 V, or
0.35 V at ff_cold). The least is 0.916 V at ss_hot, code 7, Vtune 0.45 V,
and the largest 1.067 V at ff_cold, code 7, Vtune 0.95 V, inside the
specification's 0.6 to 1.2 V. At the slow corners the amplitude falls with
the code, because there the tank's loss grows faster over the band than the
0.15 mA a code that the band legs add, and the tuned segment adds its loss
from code 4. Over ten mismatch samples at tt the tank amplitude of codes 0,
4 and 7 stays within 0.990 to 1.021 V and the buffered swing at least 0.594 V.

Parallel-resistance budget
--------------------------

The tank's parallel resistance is the parallel sum of its blocks' terms,
Rp = Rcoil || Rbank || Rvar || RnMOS || Rbuf. Each term is 1/Re(Y) of its
block at the resonance w0 of the whole core, and the sum is checked against
2/gm of the pair at the critical tail current, where the real part of the
whole core's admittance crosses zero. ``make rp CORNER=ss BAND=5`` (the core
that ``make layout`` extracted, ss_hot, code 5, Vtune 0.55 V, 9.194 GHz,
outside CI) gives the budget below.

.. list-table::
   :header-rows: 1

   * - Block
     - R at the critical current (ohm)
     - R at the design current (ohm)
     - C (fF)
   * - coil, seen through the tank lines
     - 381
     - 381
     - 27.2
   * - tank lines' resistance
     - 8179
     - 8179
     - 0.5
   * - bank
     - 4305
     - 4305
     - 185.8
   * - varactor, with the tuned band2 segment
     - 2119
     - 2119
     - 78.1
   * - pair
     - 2413
     - 1688
     - 93.4
   * - buffer
     - 3856
     - 2648
     - 25.6

With the pair's gate term of 6902 ohm from .ac the sum is 243 ohm (251 ohm
without it), against a transistor value 2/gm of 245 ohm, so the two agree
within 0.9 %. At the design current the sum is 226 ohm. The coil dominates
the loss. The tuned segment lowers the varactor's term to 2119 ohm at this
code, from 2705 ohm in the version before it. The tank lines' own term is 8.2 kohm, about 3 % of the tank's
loss, against 7.4 kohm from (w0 L)^2 / r with their 0.19 ohm differential.
Over every code at tt the sum and 2/gm agree within 4.40 %
(``rp_agreement``, CI run, rp, tt).

The least ratio of the tail current to the critical current is 3.049 at
ss_hot (``tail_margin``, CI run, rp), against the specification's 2.5.

Tank lines
~~~~~~~~~~

The coil lands in the middle of the two TopMetal1 tank lines, 8 um wide and
112.5 um long, between the bank's fourth and fifth rows. Extraction is
capacitance only, so the layout script computes the lines' inductance and
resistance from the drawing and weights each stretch by the tank current it
carries. At code 0 and Vtune 0.15 V, where the band's high edge lies, that is
6.48 pH and 0.093 ohm a side (5.0 to 7.7 pH over the other ends of the band),
and these values sit between the coil and the core in every bench. A coil of
your own lands on the same two points (``tank_p`` and ``tank_n`` on
TopMetal1), and its leads from there belong to the coil.

Phase noise
-----------

The phase noise is an estimate from Leeson's formula, not a simulation of
the oscillator's noise. At tt the ``pn`` bench picks code 3 (9.919 GHz at
Vtune 0.55 V), with Rp 286 ohm, a loaded Q of 6.43 and a 1.012 V amplitude.
The noise factor is F = 1 + F_pair + F_tail = 1.85, with F_pair 0.81 from the
pair at the critical current and F_tail 0.03 from the mirror's noise near
2 w0, of which the 4 pF tail capacitor leaves 7.4 % to the pair. The
mirror's low-frequency noise moves the frequency through the tail current
(-65.5 kHz/uA from the core leg, -16.4 kHz/uA from the buffer leg, measured
with settled transients), and the varactors' 1.6 kohm bias resistors through
the KVCO of 593 MHz/V. At code 3 the band2 segment is parked. All figures are
from the CI run (pn, tt).

.. list-table::
   :header-rows: 1

   * - Offset
     - Tank (dBc/Hz)
     - Tail near 2 w0
     - Mirror, low frequency
     - Bias resistors
     - Total
   * - 100 kHz
     - -93.0
     - -110.3
     - -80.1
     - -96.3
     - -79.7
   * - 1 MHz
     - -113.0
     - -130.3
     - -108.4
     - -116.3
     - -106.6
   * - 10 MHz
     - -133.0
     - -150.3
     - -132.1
     - -136.3
     - -128.7

The estimate meets the specification's -104 dBc/Hz at 1 MHz with 2.6 dB to
spare but not the -109 dBc/Hz stretch, because the mirror's flicker noise
(68 pA/rtHz of tail current at 1 MHz) dominates below about 3 MHz. The
reference pin's own noise adds 0.5 dB at 1 MHz once it reaches 7.5 pA/rtHz,
so the transceiver's reference should be filtered to below that at 1 MHz.

A second estimate by the impulse sensitivity function (``make isf CODE=2``,
tt, outside CI, on the version before the band2 segment, not run again on
this one) gave -81.3, -107.2 and -128.7 dBc/Hz at the three offsets, within
2 dB of the Leeson figures of that version.

.. image:: plots/phase_noise_tt.png
   :alt: phase noise estimate and its terms at 100 kHz, 1 MHz and 10 MHz

The plot is made by ``doc/plot_phase_noise.py`` from the pn bench's log of
the CI run at tt. It shows the Leeson terms alone.

Start-up
--------

After enable rises, the tank reaches and holds 90 % of its settled amplitude
within 5.523 ns at worst (``startup``, CI run, ss_cold, code 7, worst of codes 0, 4,
5 and 7 at Vtune 0.55 V), against the specification's 15 ns. At tt it takes
4.33 to 4.77 ns. The settled amplitude comes from a second run of each code
started from the operating point. The mirror legs' gate covers 90 % of its
step within 2.92 ns at worst (ss_hot), and at 15 ns its mean sits within 0.020 %
of the tail current's operating point (``startup_gate``, CI run). The bench
starts every code from the enable edge with a seeded noise current across
the tank sized from the disabled tank's own noise.

The frequency settles more slowly than the amplitude, because the bank's
off-bit switch nodes float in standby and return to vdd/2 through their
50 kohm feeds after the edge. Code 0, which has every bit off, shows it most.

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency error 15 ns after the edge
     - Within 0.1 % after
   * - tt
     - -0.070 %
     - 4.39 ns
   * - ss_hot
     - -0.029 %
     - 4.63 ns
   * - ss_cold
     - -0.182 %
     - 33.79 ns
   * - ff_cold
     - -0.089 %
     - 11.46 ns

The figures come from ``make startup-codes`` (outside CI), whose ss_cold
record holds code 0 for 80 ns. The CI bench holds code 0 for 16 ns, so at
ss_cold it prints the error at the end of its record instead of the settling
time. The band search's first window waits 640 ns after ``start``, which
covers this at every corner.

Power
-----

The supply power is 11.55 mW at tt and 1.2 V (CI run, power), against the
specification's 24 mW. It is taken at code 7, which draws the most, and
counts the 1 mA reference as if drawn from vdd, because the transceiver makes
it from the same supply. The IP alone draws 8.626 mA from vdd. The same
bench gives 11.42 mW at ss_hot, 7.81 mW at ss_cold and 10.63 mW at ff_cold,
each at its own supply, and 16.85 mW at ff, 85 C, 1.32 V with the reference
10 % high (make crossings).

With div_enable high the divider adds 5.7 mA at tt (chain bench, code 4,
14.41 against 8.69 mA), so the IP with its divider running takes 18.5 mW at
1.2 V with the reference counted. At ff_cold the divider adds 8.3 mA, because
its feed follows the supply. The modes are:

.. list-table::
   :header-rows: 1

   * - enable
     - div_enable
     - Mode
     - Supply current at tt, code 4
   * - high
     - high
     - VCO, 10 GHz output and I/Q
     - 14.41 mA (chain bench)
   * - high
     - low
     - VCO and 10 GHz output, divider off
     - 8.69 mA (chain bench)
   * - low
     - either
     - standby
     - under 1 uA (power bench, see Standby)

Standby
~~~~~~~

With enable low the IP draws at most 5 uA from vdd at every band code at the
four signed-off corners (the project's row ``standby``). The power bench takes
the average supply current over the second half of a 20 ns transient with
enable low, at codes 0 and 7, while the reference is still driven.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (uA)
     - Code 7 (uA)
     - Run
   * - tt
     - 0.395
     - 0.433
     - CI run
   * - ss_hot
     - 1.108
     - 1.217
     - CI run
   * - ss_cold
     - 0.002
     - 0.002
     - CI run
   * - ff_cold
     - 0.056
     - 0.060
     - CI run
   * - ff, 85 C, 1.08 V, reference nominal
     - **11.058**
     - **12.178**
     - crossings power, commit bf10ee7, extracted core and buffer
   * - ff, 85 C, 1.32 V, reference nominal
     - **12.265**
     - **13.515**
     - crossings power, commit bf10ee7, extracted core and buffer
   * - ff, 85 C, 1.32 V, reference 10 % high
     - **12.265**
     - **13.515**
     - make crossings

Enable low turns off both legs of the bank's vdd/2 divider, so a high band
bit draws nothing through its bias feeds, and it parts the mirror legs'
shared gate from the iref pin and pulls it to vss, so the 684 um of legs
stop leaking. At ff, 85 C those legs still leak more than the 5 uA of the
row with their gate at vss, at both 1.08 V and 1.32 V. The leakage does not
depend on the reference, so standby there is the same with the reference
nominal as with it 10 % high. Only a switch in the tail path would stop it,
at the cost of the tail's headroom. Standby at ff, 85 C is listed as not
met. The ff, 85 C rows come from the power bench of the crossings
configuration (``signoff sim crossings/crossings.toml power``).

The steering device sinks the live reference to vss, so none of it comes
from vdd. If the transceiver turns its reference off in standby, it
saves that 1 mA from its own supply as well. The enable inverter's 24 kohm
pull-up draws 50 uA while enabled and nothing in standby.

The divider turns off with enable through its NAND, whatever div_enable does.
Its clock gates then sit at vss, and the extracted divider draws 4.7 nA at
tt, 5.5 nA at ss_hot and 0.32 uA at ff, 85 C, 1.32 V (operating point with
enable low, run outside CI).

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
     - 1.381 V at ss_hot, on a varactor cell
     - 1.6 V
     - met
   * - varactor gate at Vtune 1.1 V, the absolute maximum
     - 1.525 V at ff_cold
     - 1.6 V
     - met
   * - varactor gate at Vtune = vdd (1.32 V)
     - 1.745 V at ff_cold
     - 1.6 V
     - outside the absolute maximum
   * - pair drain and gate against the bulk (``tune.pair_drain_peak_v``)
     - 1.841 V at ff_cold, 1.700 V at tt
     - 1.6 V
     - known deviation
   * - reference pin, enabled and at the enabling edge (``iref_stress``)
     - 0.888 V at ss_hot
     - 1.6 V
     - met

All of them are from the CI run (tune and startup), the Vtune points from
the tune bench's stress points at ff_cold, codes 0 and 7. The pair's drains
and gates swing about vdd, because the coil's centre tap is the supply, so
they peak at vdd + A/2 against the grounded bulk. At tt and ff_cold that
exceeds the kit's 1.6 V drain-bulk and gate-bulk flags (1.572 V at ss_hot
and 1.589 V at ss_cold stay under them), and it is a known deviation of the
design. The gate-drain voltage, which the row holds, stays under 1.6 V on
every device inside the Vtune range and up to 1.1 V.

The reference pin's figure covers the enabled state and the enabling edge,
which the startup bench sees. For several nanoseconds after enable falls, a
reference that keeps driving takes the pin toward the supply, before the
steering device pulls it to vss. No bench measures that edge.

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

- A differential inductance of 0.7 nH at 10 GHz, landing on the tank lines'
  middle, where the IP's own 6.48 pH a side of line follows. The band's low
  edge keeps 348 MHz below 9.5 GHz at ff_cold, about 7 % of
  inductance. Its high edge keeps 245 MHz above 10.5 GHz at ss_hot and
  142 MHz at the tightest crossing, which about 2.7 % more inductance would
  use up. A coil
  that differs from the model needs the bank's fixed MIM trimmed again.
- A differential Q of at least 12 at 10 GHz and 27 C that falls with
  temperature no faster than aluminium's. The coil sets most of the tank's
  loss, so a lower Q costs amplitude and tail margin.
- A self-capacitance of 15 fF. About 8 fF more would use up the band's
  high-edge margin at the tightest crossing, and about 14 fF more the margin
  at ss_hot (twice the edge's margin over the tank's 300 fF there).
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
coupling MIMs, bias resistors and channel loss, the band2 segment as a
varactor pair of its own biased from vtune while band2 is high, the tank
lines' common-mode load, a parallel loss and the pair's tanh-limited
current. The band bits are read as fractions of vdd.

Its parameters are fitted at each corner from block runs of the extracted
core with the buffer and its load, never from the oscillating transient it is
compared with. The model bench prints the fitted ``.model`` card in its log
(``command.log`` of the model bench), ready to paste into a PLL deck. The
model carries no noise, and its start-up from a small kick was not compared
with the transistors.

The model bench compares the model with the transistors at every code at
Vtune 0.15, 0.5 and 0.95 V, with the same 1 ps step (the transistors over 25
cycles, 30 at ss_cold, the model over 30), and calibrates its large-signal
terms at Vtune 0.3 and 0.8 V, which it does not compare. The largest
frequency error is 0.347 % at tt, 0.263 % at ss_hot, 0.252 % at ss_cold and
0.366 % at ff_cold, and the largest amplitude error 2.80 to 3.31 %: at code 7
and Vtune 0.15 V, where the model reads low, at tt, ss_hot and ss_cold, and at
code 3 and Vtune 0.95 V, where it reads high, at ff_cold (CI run, model). A PLL model can take the model's frequency within
0.4 % of the transistors'.

Band selection
--------------

``rtl/band_select.sv`` picks the band code for a PLL. While it searches it
raises ``hold``, and the PLL must then hold Vtune at the search value of
0.46 V, close to the Vtune that halves each code's range in the model's
table at tt (0.465 V at code 7 to 0.471 V at code 0, CI run, model bench).
The logic counts the VCO divided by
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
   * - no_clock
     - output
     - 1
     - raised with done when a window of the search counted no clk_div edge
       or fewer than half of target, low on start and reset

Every window starts from a count of zero in the clk_ref domain. The count
from the clk_div domain is taken only when that window's start has come back
through a two-flop synchroniser, so a stopped VCO reads zero rather than an
earlier window's count. When ``no_clock`` is high the band code is not valid,
and the VCO's supply, enable and reference should be checked before another
search.

Every step waits SETTLE = 32 reference cycles (640 ns) for the bank after the
code changes, because an off bit's switch nodes return to vdd/2 through
50 kohm against about 0.4 pF. The first step waits the same after ``start``,
so ``start`` may be raised together with ``enable``: after the enable edge
the frequency settles within 0.1 % in at most 34 ns (see Start-up), well
inside the first wait. It then counts over WINDOW = 256 cycles
(5.12 us) and reads the count 4 cycles after the window closes, so a step
takes 293 cycles. A search takes three steps and at most one more window,
880 to 1173 cycles, which is 17.6 to 23.5 us at 50 MHz.

In the CI run the bandsel bench drove the logic in Icarus from the model's table at tt
with nine targets and every one chose its expected code with ``no_clock``
low, the searches with the VCO stopped before or during the search or
running at a third of its frequency raised ``no_clock``, and the reset test
left no output unknown. The model bench's searches at every corner chose the same codes,
and every in-band target lay inside its code's Vtune range. The flow routed 1,176 cells (ihp-sg13g2 standard cells, 200 x 200 um die) with no
violation, with 0.305 ns of setup slack at the slow corner and 0.114 ns of
hold slack at the fast corner, clk_div at 2.8 ns and a 5 % derate.

Divide-by-two
-------------

The divider is a static divide-by-two of two current-mode latches with rppd
loads, the master clocked by out_p and the slave by out_n, so the master's
outputs give I and the slave's give Q, 90 degrees behind. The latches have no
tail. With the clock DC-coupled at the buffer's common mode (about 0.78 V at
1.08 V) a tail under the clock pair leaves under 0.1 V for the pair and the
tail at ss, -40 C, 1.08 V, so the clock reaches the clock devices through a
490 fF MIM a side and their gates sit on a bias of their own, a replica fed
through rppd from vdd. The clock devices then switch on and off in turn with
the clock, and take the whole stack below the track pair's common source
(0.05 to 0.18 V at ss_cold, 11.2 GHz). The AC coupling also drops the buffer's offset,
which would otherwise move the clock's duty cycle and so the I/Q phase. The
divider takes nothing from the VCO's mirror, so div_enable never moves the
tail current. A NAND of enable and div_enable cuts the replica's feed and
pulls the clock gates to vss, so the divider draws nothing in standby.

The divider bench drives the extracted buffer and divider from an ideal
0.7 V differential tank voltage (below the least tank amplitude at any corner
or crossing) at 8.5, 9.0, 10.0, 10.5 and 11.2 GHz, which bracket every code's
range at every corner, with 20 fF on every output pin. Every point divided at
every corner. The amplitude falls with frequency, and the slow, hot corner at
11.2 GHz binds.

.. list-table::
   :header-rows: 1

   * - Corner
     - I/Q amplitude at 8.5 GHz (V)
     - at 11.2 GHz (V)
     - I/Q phase error, worst point (deg)
     - Divider current (mA)
   * - tt
     - 0.726
     - 0.596
     - 0.243
     - 6.0 to 6.2
   * - ss_hot
     - 0.475
     - 0.309
     - 0.257
     - 3.7 to 4.0
   * - ss_cold
     - 0.477
     - 0.348
     - 0.284
     - 3.5 to 3.9
   * - ff_cold
     - 0.879
     - 0.806
     - 0.104
     - 8.3 to 8.6

The row ``divider_swing`` asks for 0.3 V, which ss_hot at 11.2 GHz meets with
9 mV to spare. The code nearest 11.2 GHz at ss_hot is code 0 at its
high end, 10.79 GHz (CI run, tune), where the divider gives more. Over ten
mismatch samples at tt the largest I/Q phase error is 1.02 degrees, against
the project's 2 degrees (row ``divider_quadrature``). The phase error is
taken from the rising zero crossings of the differential outputs, so the
clock's duty cycle counts in it.

.. image:: plots/divider_sensitivity.png
   :alt: least tank amplitude that divides against input frequency, tt

The sensitivity curve gives the least tank amplitude at which the buffer and
divider still divide (``make divider-sensitivity``, extracted buffer and
divider, to 10 mV). The divider self-oscillates at 5.97 GHz at tt, which is
11.95 GHz at the input, just above the band, so the band's low end needs the
most amplitude. The curve and the band's edges at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Self-oscillation, at the input (GHz)
     - Least amplitude at 8.5 GHz (V)
     - at 11.2 GHz (V)
     - Margin to 0.7 V at the worse edge (V)
   * - tt
     - 11.95
     - 0.300
     - 0.075
     - 0.400
   * - ss_hot
     - 11.01
     - 0.225
     - 0.075
     - 0.475
   * - ss_cold
     - 10.52
     - 0.159
     - 0.075
     - 0.541
   * - ff_cold
     - 13.38
     - 0.581
     - 0.253
     - **0.119**

At ff_cold the divider runs fastest and the buffer, whose tail follows the
reference down at -40 C, gives the smallest clock, so the band's low end
keeps only 0.119 V of the tank's amplitude in hand. The bisection resolves
about 10 mV, and each corner took 23 to 32 CPU minutes in four processes
(``make divider-sensitivity``, extracted buffer and divider).

The chain bench runs the VCO into its buffer and the extracted divider at
codes 0, 4 and 7 at Vtune 0.55 V, with the 40 fF still on the 10 GHz outputs,
and counts the divided edges against half the VCO's edges over the same
settled window. They agree exactly at every code and corner (project row
``chain_edges``). The bench then turns div_enable off and on again at code 4
while the VCO runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCO at codes 0, 4, 7 (GHz)
     - Least I/Q amplitude (V)
     - Largest step at a div_enable edge (MHz)
     - Divides again after (ns)
     - Supply current, divider on / off (mA)
   * - tt
     - 10.623, 9.674, 9.183
     - 0.616
     - 10.7
     - 4.7
     - 14.41 / 8.69
   * - ss_hot
     - 10.565, 9.538, 9.005
     - 0.347
     - 11.0
     - 6.6
     - 12.94 / 10.04
   * - ss_cold
     - 10.665, 9.632, 9.095
     - 0.370
     - 11.8
     - 6.3
     - 9.91 / 6.70
   * - ff_cold
     - 10.658, 9.789, 9.342
     - 0.822
     - 12.1
     - 3.8
     - 15.43 / 7.16

The divided frequency is half the VCO's at every code and corner, and the
chain's I/Q phase error, from a record that starts a few nanoseconds after
the divider is enabled, is at most 1.64 degrees. The supply current is the
IP's at code 4 without the reference, the off figure over the last 1.5 ns of
a 3 ns off state.

Switching div_enable moves the frequency by about 0.1 %, through the supply
current and the divider's input capacitance, which changes as its clock
devices turn off. The VCO's tail does not move. After div_enable rises, the
replica's feed recharges the clock couplings for about 3 ns, and the divider
divides again 3.8 to 6.6 ns after the edge, with its edges counted
against the VCO's from there to the end of the record.

Layout
------

.. image:: plots/vco_core_layout.png
   :alt: layout of vco_core

The core covers 82.8 by 218.5 um (18095 um^2), and extraction adds 1012 fF
of wiring capacitance (CI run). The pair is a common-centroid array (ABAB over
BABA) with a dummy at each end. The bank's unit MIMs sit under the TopMetal1
tank lines, symmetric about the tank axis, and the two varactor halves are
mirrored about the same axis, with the band2 segment outboard of them. The 4 pF tail capacitor sits over the mirror's upper rows.
Every port is labelled on metal in the top cell, the tank pins in the middle
of the tank lines where the coil lands. Every N+ area
of the core lies within 10.9 um of a substrate tie, against the 20 um of the
kit's LU.b rule (``make kit-rules``, CI run). The plot is made by
``doc/plot_layout.py``.

.. image:: plots/vco_buffer_layout.png
   :alt: layout of vco_buffer

The buffer covers 24.8 by 11.6 um (287 um^2, 35.1 fF of wiring, CI
run). Its 24 input fingers sit in one row in common-centroid order (ABBA
three times, in units of two fingers) with a dummy at each end, the tank
lines enter on the left on Metal2, and the two loads lie mirrored about the
row's axis beside the vdd bar, with the outputs leaving on the right. The two
tank inputs carry 6.8 fF of wiring each (extraction, tt).

.. image:: plots/vco_divider_layout.png
   :alt: layout of vco_divider

The divider covers 47.9 by 43.7 um (2093 um^2, 161.3 fF of wiring, CI
run). The two latches are mirror images about the cell's vertical axis, so I
and Q see the same wiring, and each pair is drawn in ABBA order. The clock
MIMs sit below the latches, and each taps its clock line halfway between the
two gates it drives. The I and Q outputs leave at the top on Metal4, and the
bias and the NAND sit at the left.

.. image:: plots/floorplan.png
   :alt: floorplan of core, buffer, divider and coil

``layout/floorplan.py`` places the three cells beside the coil's footprint
(a 200 um octagon 30 um above the core, a placeholder for the coil you draw)
and writes the wire loads between them into ``circuits/vco_wires.spice``:
16.0 fF on each tank line (the coil's leads on TopMetal2 down to the feed and
the taps to the buffer, matched in length), 9.7 fF on buffer_tail, 2.9 fF on
each clock line to the divider and 16.3 fF on the enable line.
