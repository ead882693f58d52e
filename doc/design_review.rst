Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below was worked as a concrete case,
and the plan was changed before the first circuit was drawn. A second review
of the plan added cases R2-1 to R2-3, and a review of the revised plan, after
the first circuit had been measured, added R3-1 to R3-5. The last column gives the run that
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
       ``pair_drain_peak_v``. The largest gate-drain voltage is 1.41 V at
       ff_cold, on a varactor cell. The pair's drains peak at 1.86 V there.
   * - DR-2
     - Overlap sized at the top of the band, but codes 6/7 bind because the
       overlap in MHz scales as f^3.
     - high
     - Varactor range at least 34 fF small-signal, LSB about 14 fF.
     - ``tune`` prints every adjacent overlap. The bank step is 17.0 fF (block
       .ac at tt), raised from 14.7 fF by the crossings (failure notes). The
       least overlap is 137.5 MHz at ss_hot and 151.2 MHz over five mismatch
       samples at tt (``band_overlap_mismatch``), and 133 MHz at the worst
       crossing.
   * - DR-3
     - The capacitance budget did not close at 305 fF for code 0.
     - high
     - Pair sized from the tail margin, fixed MIM closes the sum.
     - ``rp`` prints each block's Im(Y)/w0 against 1/(w0^2 L). The pair and
       buffer came out larger than budgeted, so the fixed MIM shrank from
       100 fF to 16 fF, and on the extracted core it was retrimmed to
       27 fF (see the failure notes).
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
       worst is 0.88 ns and 3.29 ns, both at ss_cold, and 3.47 ns at ss_hot
       with the reference 10 % low (crossings table).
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
     - ``osc`` at every corner gives 0.51 V at ss_cold and ff_cold and
       0.64 V at ss_hot, and at least 0.59 V over ten mismatch samples at
       tt. Known-answer test of ``half_pp`` passes.
   * - DR-8
     - The model held only the varactor's charge and the frequency measurement
       read 0.5 % low at a 2 ps step.
     - high
     - Pair charge in the model, 0.5 ps step in every measured window.
     - Ideal LC known-answer test passes (330 ppm at 0.5 ps). The convergence
       run in the README set one 1 ps step for every measured window (0.13 %
       low on the ideal tank, 0.08 % below 0.5 ps on the core). The model
       holds the pair's charge against the instantaneous differential
       voltage and runs at the same 1 ps step, and the ``model`` bench reads
       within 0.47 % of the transistors at every corner.
   * - DR-9
     - ``rp_agreement`` compared a sum at the design bias with 2/gm at the
       critical current.
     - high
     - Every bias-dependent term taken at the critical point of one sweep.
     - ``rp`` prints the sum at both biases and the pair's gm/gds. On the
       extracted core the sum and 2/gm agree within 4.1 % at tt and 6.4 %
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
       sweep, 3.10 at ss_hot in the CI run, with its minimum inside the
       range (3.52 at 0.15 V down to 3.21 from 0.65 V on at code 5,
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
       rows ``iref_disabled`` and ``iref_stress``. The pin sits at 27 to 49 mV
       while disabled and peaks at 0.61 V.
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
     - The README records the convergence run, each bench's CPU time a
       corner on the extracted core and the CI time of the landing run.
   * - R3-5
     - A tune transient from a 0.1 V kick over a fixed 3.4 ns stopped at
       ss, -40 C, 1.32 V with 19 measured cycles of the 20 it needs.
     - medium
     - Transients start from an ``.ic`` that stores the expected energy and
       run a length set in cycles of a lower estimate of their frequency.
     - ``make crossings`` prints every figure at every crossing (crossings
       table), and ``tune`` at ss_cold needed 22 cycles for its
       amplitude-only points after 18 had failed to settle (failure notes).
