Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below was worked as a concrete case,
and the plan was changed before the first circuit was drawn. A second review
of the plan added cases R2-1 to R2-3. The last column gives the run that
covers each case and what it showed so far. Every run named is a bench of
``signoff run signoff/boctune.toml`` on the schematic, and the README gives
its figures at each corner.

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
       ``pair_drain_peak_v``. The largest gate-drain voltage is 1.50 V at
       ff_cold, on a varactor. The pair's drains peak at 2.02 V there.
   * - DR-2
     - Overlap sized at the top of the band, but codes 6/7 bind because the
       overlap in MHz scales as f^3.
     - high
     - Varactor range at least 34 fF small-signal, LSB about 14 fF.
     - ``tune`` prints every adjacent overlap. The bank step is 14.5 fF and the
       varactor range 37.5 fF small-signal at typical (block .ac at tt).
       The least overlap is 130 MHz at ss_cold (``tune``) and 144 MHz over
       five mismatch samples at tt (``band_overlap_mismatch``).
   * - DR-3
     - The capacitance budget did not close at 305 fF for code 0.
     - high
     - Pair sized from the tail margin, fixed MIM closes the sum.
     - ``rp`` prints each block's Im(Y)/w0 against 1/(w0^2 L). The pair and
       buffer came out larger than budgeted, so the fixed MIM shrank from
       100 fF to 16 fF (see the failure notes).
   * - DR-4
     - One multi-finger rfmode=1 pair instance carries one 40 ohm RGO, so the
       schematic gate loss is far below the extracted one.
     - high
     - Pair and buffer written as one-finger rfmode=1 instances, analytic gate
       term with the (1 + (w0 Rg C)^2) correction.
     - ``rp`` prints the gate term from .ac and the analytic one. Estimator
       test of a series R-C at w0 R C = 0.5 passes. Extracted comparison not
       run yet (no layout).
   * - DR-5
     - 200 uA charging a 1.3 to 4 pF mirror gate made start-up slow.
     - high
     - 1 mA reference, ratios of 4 or less, gm/ID of 7 in the mirror.
     - ``startup`` prints ``gate_t90_ns`` and ``t90_ns`` for every code. The
       worst is 0.92 ns and 3.88 ns, both at ss_hot.
   * - DR-6
     - A .noise run at the DC point counts the pair as gamma gm Rp / 2 and the
       tail as zero.
     - medium
     - F_pair from the pair at the critical current, F_tail from the tail at
       2 w0 through 2/pi, both printed.
     - ``pn`` prints both. Estimator test of a resistor-only tank gives F = 1.
       The width and tail-noise sensitivity cases are not run yet.
   * - DR-7
     - ``drives_load`` at ff_cold had a 0.40 V ceiling with 3 mA into 150 ohm.
     - high
     - Buffer at 4 mA, I R_L of 0.6 V, R_L C_out under 10 ps, ``out_v`` as half
       the settled peak-to-peak.
     - ``osc`` at every corner gives 0.56 V at ss_hot and 0.61 V at ff_cold,
       and 0.59 V over ten mismatch samples at tt. Known-answer test of
       ``half_pp`` passes.
   * - DR-8
     - The model held only the varactor's charge and the frequency measurement
       read 0.5 % low at a 2 ps step.
     - high
     - Pair charge in the model, 0.5 ps step in every measured window.
     - Ideal LC known-answer test passes (330 ppm at 0.5 ps). The model is not
       built yet.
   * - DR-9
     - ``rp_agreement`` compared a sum at the design bias with 2/gm at the
       critical current.
     - high
     - Every bias-dependent term taken at the critical point of one sweep.
     - ``rp`` prints the sum at both biases and the pair's gm/gds. The sum
       and 2/gm agree within 1.8 % at every corner.
   * - DR-10
     - A constant tail current cannot hold 0.6 to 1.2 V from ff_cold code 0 to
       ss_hot code 7.
     - high
     - Tail follows band1 and band2 (3.5 mA at code 0 to 5 mA at code 7).
     - ``tune`` gives 0.77 to 0.89 V at ss_hot and 1.11 to 1.35 V at
       ff_cold. amplitude_high is missed at ss_cold and ff_cold and stays on
       the pending list until the tail legs are closed over the corners.
   * - DR-11
     - Varactor loss peaks inside the Vtune range, where neither end samples it.
     - medium
     - ``rp`` sweeps Vtune in 0.1 V steps, ``tune`` adds the lossiest Vtune.
     - ``tune`` finds the lossiest Vtune itself (0.45 V at typical) and runs
       every code there. ``rp`` gives its least tail ratio of 2.80 at
       ss_hot.
   * - R2-1
     - A band search at Vtune 0.55 V can end on a code whose Vtune range does
       not reach the target, so the PLL rails although another code covers it.
     - high
     - Search at the Vtune that halves each code's range and keep the nearer of
       the last two codes. The band-select bench must check that the target
       lies inside the chosen code's range at every corner.
     - Not built yet (band-select logic), listed in the pending list.
   * - R2-2
     - No run extracts the core as a whole, so the tank wiring between blocks
       gets no DRC, LVS or extraction.
     - high
     - Draw pair, tail, bank, varactors and their wiring as one core cell
       with one analog configuration, and use its extraction in every VCO
       bench.
     - Not built yet (layout), listed in the pending list.
   * - R2-3
     - With enable low the live 1 mA reference had no path, so the iref pin
       would charge towards the source's compliance.
     - high
     - A steering NMOS sized for 1 mA pulls iref to vss while disabled.
     - ``startup`` prints ``iref_disabled_v`` and ``iref_peak_v``, held by the
       rows ``iref_disabled`` and ``iref_stress``. The pin sits at 27 to 49 mV
       while disabled and peaks at 0.61 V.
