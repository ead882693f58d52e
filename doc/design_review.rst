Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below was worked as a concrete case,
and the plan was changed before the first circuit was drawn. A second review
of the plan added cases R2-1 to R2-3, and a review of the revised plan, after
the first circuit had been measured, added R3-1 to R3-5. A review of the
landed IP added R4-1 to R4-6, and a review of the plan for the fixes that
followed added R5-1 to R5-5, of which R5-4 and R5-5 bear on the
divide-by-two stage. A review of the landed IP with every noise path
counted added R6-1 to R6-7, and a review of the plan for the tank's last
changes added R7-1 to R7-5. The last column gives the run that
covers each case and what it showed so far. Unless a run is named, the
figures are from the CI run whose table is in the README, on the extracted
core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result so far
   * - DR-1
     - Off bank switches with their nodes pulled to vdd see 1.77 V gate-drain
       at ff_cold, code 0, 1.2 V amplitude.
     - high
     - Off-state switch nodes held near vdd/2 by an rppd divider, locked row
       ``gate_drain_stress``. The pair's drain-bulk and gate-bulk voltage of
       vdd + A/2 is a known deviation, printed as ``pair_drain_peak_v``.
     - ``tune`` at every corner prints ``vgd_max_v`` over every device and
       ``pair_drain_peak_v``. The largest gate-drain voltage is 1.381 V at
       ss_hot, on a varactor cell. The pair's drains peak at 1.84 V at
       ff_cold.
   * - DR-2
     - Overlap sized at the top of the band, but codes 6/7 bind because the
       overlap in MHz scales as f^3.
     - high
     - Varactor range at least 34 fF small-signal, LSB about 14 fF.
     - ``tune`` prints every adjacent overlap. The bank step is 17.0 fF (block
       .ac at tt), raised from 14.7 fF by the crossings (failure notes). The
       least overlap is 124.9 MHz at ss_hot and 145.1 MHz over five mismatch
       samples at tt (``band_overlap_mismatch``), and 124.1 MHz at the worst
       crossing.
   * - DR-3
     - The capacitance budget did not close at 305 fF for code 0.
     - high
     - Pair sized from the tail margin, fixed MIM closes the sum.
     - ``rp`` prints each block's Im(Y)/w0 against 1/(w0^2 L). The pair and
       buffer came out larger than budgeted, so the fixed MIM shrank from
       100 fF to 16 fF. On the extracted core it was retrimmed to 27 fF,
       then to 15 fF with the tank lines and to 5.5 fF with the parked band2
       segment (see the failure notes).
   * - DR-4
     - One multi-finger rfmode=1 pair instance carries one 40 ohm RGO, so the
       schematic gate loss is far below the extracted one.
     - high
     - Pair and buffer written as one-finger rfmode=1 instances, analytic gate
       term with the (1 + (w0 Rg C)^2) correction.
     - ``rp`` prints the gate term from .ac and the analytic one for the
       schematic finger and for the finger as extracted (pre_layout=0). At
       ss_hot, code 5 (``make rp CORNER=ss BAND=5``): 6.9 kohm from .ac,
       23.1 kohm analytic for the schematic finger (95 ohm, 3.36 fF) and
       56.8 kohm for the extracted one (95 ohm, 2.14 fF before its wiring).
       Estimator test of a series R-C at w0 R C = 0.5 passes.
   * - DR-5
     - 200 uA charging a 1.3 to 4 pF mirror gate made start-up slow.
     - high
     - 1 mA reference, ratios of 4 or less, gm/ID of 7 in the mirror.
     - ``startup`` prints ``gate_t90_ns`` and ``t90_ns`` for every code. The
       worst is 2.92 ns (ss_hot) and 5.52 ns (ss_cold), and t90 is 6.19 ns
       at ss_cold with the reference 10 % low (crossings table).
   * - DR-6
     - A .noise run at the DC point counts the pair as gamma gm Rp / 2 and the
       tail as zero.
     - medium
     - F_pair from the pair at the critical current, F_tail from the tail at
       2 w0 through 2/pi, both printed.
     - ``pn`` prints both. Estimator tests: a resistor-only tank gives F = 1,
       F_pair is gamma at the critical current whatever the tank, and a
       doubled tail density doubles F_tail and moves the estimate by 2.0 dB
       (F 4.53 to 7.22). A recorded ``pn`` run at tt with every pair finger
       repeated (schematic core without wiring) moved the estimate by
       0.15 dB, -107.69 to -107.54 dBc/Hz.
   * - DR-7
     - ``drives_load`` at ff_cold had a 0.40 V ceiling with 3 mA into 150 ohm.
     - high
     - Buffer at 4 mA, I R_L of 0.6 V, R_L C_out under 10 ps, ``out_v`` as half
       the settled peak-to-peak.
     - ``osc`` at every corner gives 0.52 V at ss_cold, 0.51 V at ff_cold
       and 0.64 V at ss_hot, and at least 0.59 V over ten mismatch samples at
       tt. Known-answer test of ``half_pp`` passes.
   * - DR-8
     - The model held only the varactor's charge and the frequency measurement
       read 0.5 % low at a 2 ps step.
     - high
     - Pair charge in the model, 0.5 ps step in every measured window.
     - Ideal LC known-answer test passes (330 ppm at 0.5 ps). The convergence
       run in the bench notes set one 1 ps step for every measured window (0.13 %
       low on the ideal tank, 0.08 % below 0.5 ps on the core). The model
       holds the pair's charge against the instantaneous differential
       voltage and runs at the same 1 ps step, and the ``model`` bench reads
       within 0.37 % of the transistors at every corner.
   * - DR-9
     - ``rp_agreement`` compared a sum at the design bias with 2/gm at the
       critical current.
     - high
     - Every bias-dependent term taken at the critical point of one sweep.
     - ``rp`` prints the sum at both biases and the pair's gm/gds. On the
       extracted core the sum and 2/gm agree within 4.40 % at tt and 6.79 %
       at worst (ss_cold), because the drawn wiring's capacitance moves the
       core's w0 while the block terms come from the schematics.
   * - DR-10
     - A constant tail current cannot hold 0.6 to 1.2 V from ff_cold code 0 to
       ss_hot code 7.
     - high
     - Tail follows the band code through binary band0, band1 and band2 legs
       (3.5 mA at code 0 to 4.55 mA at code 7), from a reference proportional
       to absolute temperature (R3-2).
     - ``tune`` at every corner gives the amplitude rows in the README, inside
       0.8 to 1.1 V. The crossings table adds the reference 10 % off.
   * - DR-11
     - Varactor loss peaks inside the Vtune range, where neither end samples it.
     - medium
     - ``rp`` sweeps Vtune in 0.1 V steps, ``tune`` adds the lossiest Vtune.
     - ``tune`` finds the lossiest Vtune itself (0.45 V at typical) and runs
       every code there. ``rp`` takes its least tail ratio over the Vtune
       sweep, 3.05 at ss_hot in the CI run, with its minimum inside the
       range (3.41 at 0.15 V down to 3.05 from 0.75 V on at code 5,
       ``make rp CORNER=ss BAND=5``).
   * - R2-1
     - A band search at Vtune 0.55 V can end on a code whose Vtune range does
       not reach the target, so the PLL rails although another code covers it.
     - high
     - Search at the Vtune that halves each code's range and keep the nearer of
       the last two codes. The band-select bench must check that the target
       lies inside the chosen code's range at every corner.
     - The ``model`` bench runs the search in Icarus on each corner's model
       table and the project's row ``band_search_range`` counts the in-band
       targets outside the chosen code's range: none at any corner.
   * - R2-2
     - No run extracts the core as a whole, so the tank wiring between blocks
       gets no DRC, LVS or extraction.
     - high
     - Draw pair, tail, bank, varactors and their wiring as one core cell
       with one analog configuration, and use its extraction in every VCO
       bench.
     - ``vco_core`` is drawn (``make layout``) and passes DRC and LVS in
       ``signoff/vco_core.toml``, and every VCO bench of
       ``signoff/boctune.toml`` runs its extracted netlist.
   * - R2-3
     - With enable low the live 1 mA reference had no path, so the iref pin
       would charge towards the source's compliance.
     - high
     - A steering NMOS sized for 1 mA pulls iref to vss while disabled.
     - ``startup`` prints ``iref_disabled_v`` and ``iref_peak_v``, held by the
       rows ``iref_disabled`` and ``iref_stress``. The pin sits at 19 to 52 mV
       while disabled and peaks at 0.89 V (ss_hot) while enabled and at the
       enabling edge. For several nanoseconds after enable falls, a
       reference that keeps driving takes the pin toward the supply, before
       the steering device pulls it to vss. No bench measures that edge.
   * - R3-1
     - Band select at the code 3/4 boundary: a search that ends on code 3 has
       tried code 4 only in its first step, and the nearer of the last two
       codes can be 220 MHz from the target while code 4 is 16 MHz from it.
     - high
     - After the last bit the logic counts code c + 1 in one more window and
       keeps the nearer of c and c + 1, searching at the Vtune that halves
       each code's range.
     - ``bandsel`` aims targets just above the search frequencies of codes 2,
       4 and 6 and just below those of 1, 3 and 5, and every one chose its
       expected code. The planted fault that drops the comparison ends three
       of them one code short, and the bench catches it.
   * - R3-2
     - The reference's tolerance was not stated, and with a reference
       proportional to absolute temperature codes 6 and 7 ran 15 % above
       codes 0 and 1 when cold (up to 1.15 V), leaving no room for a 10 %
       high reference under 1.2 V.
     - medium
     - Reference specified with 10 % tolerance, band legs rebalanced with a
       band0 leg to 0.15 mA a code, amplitude budget 0.8 to 1.1 V.
     - The first cut with only the reference changed reproduced the figures
       (failure notes). The amplitude rows in the README hold at every corner
       on the extracted core, and ``make crossings`` runs the reference 10 %
       high at ff_cold and at ss, -40 C, 1.32 V and 10 % low at ss_hot
       (crossings table).
   * - R3-3
     - A constant-reference mode passes at tt but fails two locked corners.
     - medium
     - The mode is dropped. The README's port table states the reference,
       its temperature law and its tolerance.
     - None needed.
   * - R3-4
     - CPU: the benches as first planned came to about 290 CPU minutes, 36
       minutes of CI on 8 cores before the extracted core.
     - medium
     - One 1 ps step chosen by a convergence run, amplitude-only points at
       2 ps, rp by a bracketed search, start-up at 2 ps, one extracted
       transient timed before the shares were fixed.
     - The bench notes record the convergence run, and the CI time notes
       each bench's CPU time a corner on the extracted core and the CI time
       of the landing run.
   * - R3-5
     - A tune transient from a 0.1 V kick over a fixed 3.4 ns stopped at
       ss, -40 C, 1.32 V with 19 measured cycles of the 20 it needs.
     - medium
     - Transients start from an ``.ic`` that stores the expected energy and
       run a length set in cycles of a lower estimate of their frequency.
     - ``make crossings`` prints every figure at every crossing (crossings
       table), and ``tune`` at ss_cold needed 22 cycles for its
       amplitude-only points after 18 had failed to settle (failure notes).
   * - R4-1
     - The phase-noise estimate counted the tail's noise near 2 w0 only. Its
       low-frequency noise moves the frequency through the tail current
       (-69 kHz/uA at tt, code 2), and the mirror's 102 pA/rtHz at 1 MHz,
       mostly the reference diode's flicker noise, puts the sum on the
       -104 dBc/Hz limit before the buffer leg's share.
     - high
     - The pn bench counts every low-frequency source of the mirror through
       the tail's and the buffer leg's measured pushing, coherently through
       one weighted sense in ``.noise``, and prints the estimate and each term
       at 100 kHz, 1 MHz and 10 MHz. Every mirror device has L 1 um, and a
       4 pF tail capacitor keeps the mirror's noise near 2 w0 off the pair. A
       filtered gate was drawn and dropped (failure notes).
     - ``pn`` on the version before this one, with the tank lines:
       -102.3 dBc/Hz at 1 MHz (-72.6 and -23.3 kHz/uA, 101.5 pA/rtHz), a
       miss. This version: -106.58 dBc/Hz at 1 MHz (CI run, pn, tt), with
       the low-frequency term at -108.4 dBc/Hz. ``make isf`` gave
       -107.20 dBc/Hz at 1 MHz on the version before the band2 segment
       (phase-noise notes).
   * - R4-2
     - The tank lines' loop inductance, invisible to capacitance-only
       extraction, puts about 20 pH in series with the tank and lowers the
       band by about 1.4 %, more than the high edge's margin at ss_hot and at
       the slow-passives crossing.
     - high
     - The layout script computes each stretch's inductance and resistance,
       the coil's feed moved to the middle of 8 um lines (6.15 pH and
       0.090 ohm a side at code 0, from 17.5 pH), the weighted elements sit
       between the coil and the core in the top level and in the model's
       deck, and the fixed MIM was cut from 28 to 15 fF.
     - ``tune`` at every corner (CI run): the high edge is at least
       10.790 GHz and the low edge at most 9.187 GHz. ``make crossings``:
       at least 10.642 GHz and at most 9.268 GHz (crossings table).
       Known-answer tests of the bar and parallel-bar expressions.
   * - R4-3
     - Varactor gate stress was checked at Vtune 0.95 V only. A charge pump
       that rails puts Vtune near vdd, about 1.77 V on the varactor's gate at
       ff_cold.
     - medium
     - The tune bench adds stress points at Vtune 1.1 V and at vdd at
       ff_cold, codes 0 and 7. The datasheet states 1.1 V as vtune's absolute
       maximum.
     - ``tune`` at ff_cold (CI run): 1.525 V at Vtune 1.1 V and
       1.745 V at vdd (1.32 V), on a varactor cell.
   * - R4-4
     - The model's agreement was measured at the Vtune ends only, where its
       capacitance correction was fitted.
     - medium
     - The model bench also compares at Vtune 0.5 V at every code, and its
       driven runs calibrate at Vtune 0.3 and 0.8 V, which it never compares.
     - ``model`` at every corner (CI run): at most 0.366 % over the 24
       points.
   * - R4-5
     - The datasheet lacked the sensitivities a PLL designer needs.
     - medium
     - ``make sensitivity``: temperature drift, supply and reference pushing,
       the output's harmonics, the Vtune port's capacitance and leakage, and
       the temperature change after which the band search must be repeated.
     - ``make sensitivity`` at tt, recorded in the datasheet's sensitivity
       table: search repeated after 72 C at worst.
   * - R4-6
     - The bank's vdd/2 divider drew 93 to 146 uA with enable low, and a band
       search with a dead VCO ended on stale counts and reported done.
     - low
     - The divider is gated by enable. The search clears its count every
       window and raises ``no_clock`` with done when a window counts no edge
       or fewer than half of the target.
     - ``power`` standby transients (CI run): at most 1.22 uA (R6-3). The
       bandsel bench's cases with the VCO stopped before and during a search
       and running at a third of its frequency raise ``no_clock``, and the
       next search with the clock back chooses its code (failures 0, CI run).
   * - R5-1
     - A gate filter sized by its corner fails both ways: its resistor sets
       the gate noise above the corner, and its capacitance charges from the
       reference alone.
     - high
     - Sized from both budgets (3 Mohm and 6 pF, 3.4e-16 ohm F^2, about
       6 pC), drawn, and dropped, because once the diode conducts the gate
       settles with its capacitance over the diode's gm and the switches'
       resistance, and gate leakage caps the resistor. Longer mirror devices
       instead.
     - ``startup`` on the filtered core (failure notes): 8 % of the tail
       current short at 15 ns at tt and no oscillation by 15.5 ns at ss,
       -40 C with the reference 10 % low. This version: ``startup`` at every
       corner, t90 at most 5.52 ns (CI run), and 6.19 ns at ss_cold
       with the reference 10 % low (crossings table).
   * - R5-2
     - The start-up bench took the settled amplitude from the end of its own
       record, which a slowly creeping gate passes.
     - high
     - t90 is timed against the settled amplitude of a run started from the
       operating point at the same code and corner, and the legs' gate error
       at 15 ns is held by the project's row ``startup_gate`` (at most 1 %
       of the tail current, the gate's step for 1 % more reference).
     - ``startup`` at every corner (CI run): gate error at most
       0.020 %. The crossings add ss_cold with the reference 10 % low.
   * - R5-3
     - Tank-line elements only in the top level would leave the model's deck
       without them, about 1.4 % apart from the transistors.
     - high
     - One lines subcircuit between the coil and the tank in the top level
       and in the model's deck, with the fit at the core's pins.
     - ``model`` at every corner, as R4-4.
   * - R5-4
     - A current-mode latch clocked at the buffer's DC level (about 0.78 V at
       1.08 V) with its tail on the core mirror's gate leaves 67 to 112 mV for
       the clock pair and the tail at ss, -40 C, 1.08 V, and does not divide
       at 11.2 GHz. A divider leg on the mirror's gate would also step the
       core's tail at every div_enable edge.
     - high
     - Tail-less latches whose clock devices are AC-coupled from the buffer
       through 490 fF and biased from a replica of their own, fed through
       rppd from vdd, with the stack at ss_cold written beside the devices.
       The divider takes nothing from the core's mirror. The chain bench
       toggles div_enable while the VCO runs.
     - ``divider`` at every corner (extracted buffer and divider): every
       point divides, the least I/Q amplitude is 0.309 V at ss_hot and
       11.2 GHz against the project's 0.3 V. ``chain`` at every corner: the
       divided edges equal half the VCO's at codes 0, 4 and 7, and
       div_enable moves the frequency by at most 12.1 MHz.
   * - R5-5
     - The CI caps in minutes cannot hold once the impulse-sensitivity
       estimate, more model points and the divider's benches are added.
     - medium
     - The impulse-sensitivity estimate, the sensitivity table and the
       divider's sensitivity curve are ``make`` targets recorded with their
       runs, and each version gets a cap in CPU minutes (420 with the
       divider).
     - The landing run's CPU minutes and wall time are in the README and the
       CI time notes, with each new bench's CPU minutes a corner. The run of
       commit b6948bf (CI run) took 46.1 minutes on 8 cores and 336.7 CPU
       minutes, within the divider's cap of 349 (60 more than the version
       before). The first run of the divider version took 61.6 minutes and
       419.9 CPU minutes, before the settled transients were given the
       settling each corner needs.
   * - R6-1
     - CI cost. 458.5 CPU minutes and 63.5 minutes on 8 cores, before the
       divider and two more drawn cells add about 60 CPU minutes. The long
       poles were start-up (one process, 16 transients), the model bench,
       tune's five mismatch samples at all 24 points, and 40-cycle settled
       transients.
     - high
     - Each bench runs the points its rows need, with the reason in its
       header. Start-up at codes 0, 4, 5 and 7. Tune's mismatch samples at
       the Vtune ends only. Settled transients start with the supply node at
       its operating level and the tail at its learned lift, and run 30
       cycles. kvco runs its 16 points in three processes.
     - The landing run of the version before the divider: 40.7 minutes on 8 cores and 289.3 CPU
       minutes, against 360 CPU minutes and 50 minutes. Each bench's CPU
       minutes a corner are in the CI time notes.
   * - R6-2
     - KVCO spread of 1.537 to 1.589 with no change of the tank tried.
     - medium
     - A band2 varactor segment of 5 cells a side (a share of 0.28) on
       coupling MIMs of its own, biased from vtune through a transmission
       gate at codes 4 to 7 and parked at vss otherwise. Its parked
       capacitance came out of the fixed MIM (15.2 to 5.5 fF).
     - ``kvco`` at every corner (CI run): 1.246 at tt, 1.216 at ss_hot,
       1.211 at ss_cold and 1.238 at ff_cold, against 1.589 before. ``tune``
       at every corner holds the band, the overlap and the amplitude rows, and
       ``pn`` gives -106.58 dBc/Hz at tt, against -106.2 before the segment.
   * - R6-3
     - Standby of 82 to 100 uA with every band bit high, measured at tt only.
     - medium
     - Both legs of the bank's divider gated by enable. Row ``standby``
       (at most 5 uA, codes 0 and 7) at every corner.
     - ``power`` at every corner (CI run): at most 1.22 uA (ss_hot, code 7).
   * - R6-4
     - Model agreement fell to 0.70 to 1.08 % with the tail capacitor, its
       amplitude 8 to 9.5 % high, and no term for the segment.
     - medium
     - A capacitance term in code times Vtune, a segment varactor term of
       its own biased by band2 and vtune, both fitted on points the
       comparison does not use.
     - ``model`` at every corner (CI run): the largest frequency error is
       0.347 % at tt, 0.263 % at ss_hot, 0.252 % at ss_cold and 0.366 % at
       ff_cold, and the largest amplitude error 2.80 to 3.31 %. The rest of
       the error came from the model's tank lines being free in common mode
       (failure notes).
   * - R6-5
     - The README ran to 585 lines and reported a run that ended SIGNOFF
       FAIL.
     - low
     - The README gives the IP, its diagram, the landing run's table and how
       to run it. Method notes, bench time and run history are in their own
       documents.
     - The landing run's table in the README.
   * - R6-6
     - Phase-noise stretch row, whose third attempt was judged from block
       runs only.
     - for later
     - A faster reference path or source degeneration in the mirror,
       budgeted at the slow corners. Planned after the divide-by-two stage,
       not built.
     - Not run. The stretch row stays on the pending list.
   * - R6-7
     - ``make model`` and the model bench under signoff disagreed (0.716
       against 0.860 % at tt), because the make route wrote the model's decks
       without ``method=gear``.
     - low
     - Every deck run outside sign-off takes the configuration's simulator
       options in its header.
     - Known-answer test of the header's options (``tests/test_spice.py``);
       ``make model`` was not rerun against the CI figure.
   * - R7-1
     - Gating the divider alone leaves the mirror legs' subthreshold leakage,
       4.3 uA at ss_hot and 31.9 uA at ff, 85 C, 1.32 V, because their gate
       was the iref pin at 38 to 57 mV.
     - high
     - The legs' gate is parted from the iref pin by a PMOS switch and
       pulled to vss by a switch of its own in standby.
     - ``power`` at every corner (CI run): standby at most 1.22 uA.
       ``make crossings`` at ff, 85 C, 1.32 V with the reference 10 % high:
       13.5 uA, a miss, listed as not met (failure notes).
   * - R7-2
     - A parked segment still adds about 9 fF at codes 0 to 3, which would
       pull the high edge to about 10.46 GHz at the slow-passives crossing.
     - high
     - The parked capacitance came out of the fixed MIM, and band2's MIM
       kept its size.
     - ``tune`` at every corner (CI run) and ``make crossings``: the high edge
       is least at 10.790 GHz (ss_hot) among the locked corners and 10.642 GHz at ff,
       -40 C, 1.32 V with the slow passives (crossings table), 1.3 % above
       10.5 GHz. The code 3 to 4 overlap is 146.8 MHz at tt.
   * - R7-3
     - An NMOS pass switch cannot pass Vtune above about 0.6 V at ss_cold,
       and every bench's operating point would hide it.
     - medium
     - A CMOS transmission gate and an NMOS park device. Row
       ``segment_tracking`` from an .ac of vtune to the segment's gate at
       ss_cold, codes 4 and 7, over Vtune 0.15 V to vdd.
     - ``track`` at ss_cold (CI run): the slowest time constant from the
       vtune pin to the segment's gate over Vtune 0.15 V to vdd is 5.22 ns at
       codes 4 and 7 (a pole at 30.5 MHz), against the project's 16 ns.
   * - R7-4
     - The cuts listed could not reach 280 CPU minutes.
     - medium
     - A budget of 360 CPU minutes and 50 minutes on 8 cores before the
       divider, with the benches' names kept.
     - The landing run of the version before the divider: 40.7 minutes on 8 cores and 289.3 CPU
       minutes, against 360 CPU minutes and 50 minutes. Each bench's CPU
       minutes a corner are in the CI time notes.
   * - R7-5
     - Start-up's binding code changes with the corner, and after the enable
       edge the frequency at code 0 settles for about 60 ns.
     - low
     - Start-up at codes 0, 4, 5 and 7, chosen from the all-code run of this
       tank. The bench prints the frequency error
       15 ns after the edge and the time to settle within 0.1 %. The band
       search waits 32 reference cycles (640 ns) after enable and after each
       band change.
     - ``make startup-codes`` (outside CI): code 7 binds at tt, ss_hot and
       ss_cold and code 5 at ff_cold, and code 3 never does. Code 0's
       frequency is within 0.1 % 4.39 ns after the edge at tt, 4.63 ns at
       ss_hot, 11.46 ns at ff_cold and 33.79 ns at ss_cold, and 0.182 % off
       at 15 ns at ss_cold. The search's first window waits 640 ns.
