# Benches and their method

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
coil's Q (79 mV at 10 GHz and 27 C) starts the tank at about A. The tail
capacitor holds the tail node about 0.11 V above its operating point once
the pair swings, so every such transient first takes an operating point at
its own code and starts the tail node that much higher. That lift starves
the pair at the starting point, so the supply node is held by `.ic` at the
level it had before the lift, and the package's 0.5 nH carries the
oscillator's own current from the first step. Without it the package rings
with the 10 pF decoupling at 2.2 GHz for 10 to 16 cycles (see the failure
notes). The envelope then settles within 1 % in 3 to 4 cycles. Every
transient runs a length set in cycles of a lower estimate of its frequency,
and its frequency and amplitude are measured once the envelope holds within
1 % over ten cycles, over at least 20 cycles. The command benches (tune,
kvco, model, pn) run 25 cycles, 20 measured after 5 of settling, and 30 cold
at low supply (ss_cold); the amplitude-only points at the lossiest Vtune run
20 cycles at 2 ps. In the CI run of commit 40b125a every settled transient
of tune, kvco, model and osc settled within 4 cycles at tt, ss_hot and
ff_cold, and within 17 at ss_cold. The model's own transients keep 30 cycles
at every corner, as they start from a small kick.

The tail's lift is not the same at every corner (0.10 to 0.11 V at tt,
ss_hot and ff_cold, 0.14 to 0.15 V at ss_cold), so each deck's first run
starts 0.11 V up, and at ss_cold it runs 10 cycles longer; every run's
settled tail over its last ten cycles sets the lift of the next run in the
deck. The kick follows the coil's resistance at the corner's temperature.
At ss_cold the varactors' gates still relax through their feeds for about
1 ns at the higher codes, so a frequency point of a command bench that
leaves fewer than 20 measured cycles runs once more, 14 cycles longer. The
osc deck has no such rerun, so it keeps 34 cycles (40 for its first run) at
low supply (ss_hot and ss_cold), where a buffer slip that loads the tank
settles in 10 to 12 cycles, and runs 26 at tt and ff_cold.

Each bench runs the points that its rows need, and says so in its header.
The tune bench runs every code at both Vtune ends and at the lossiest
Vtune, but its five mismatch samples run the Vtune ends only, because
`band_overlap_mismatch` is the one row that reads them. The kvco bench runs
every code at Vtune 0.5 and 0.6 V, and the model bench every code at 0.15,
0.5 and 0.95 V.

The start-up bench (`benches/startup.sp`, written by
`benches/startup_deck.py`) starts codes 0, 4, 5 and 7 from the enable edge,
with a seeded noise current across the tank sized from the disabled tank's
own `.noise` density, at 2 ps steps. It times t90 against the settled
amplitude of a second run of the same code started from the operating
point, so a slow creep at the end of the record cannot pass for settling,
and it holds the mirror legs' gate error 15 ns after the edge to the
project's row `startup_gate` (at most 1 % of the tail current, measured as
the gate's step for 1 % more reference). The gate charges the same way at
every code, so code 0 runs 16 ns and the others 7.5 ns. Code 0 has every bank
bit off, so it also gives the frequency's settling after the edge: the
frequency of every run of ten cycles against the settled run's, its error
15 ns after the edge (`f_error_15ns_pct`) and the time until it stays within
0.1 % (`f_settle_ns`). Where the record ends before that (ss_cold, where the
off-bit nodes recharge through their 50 kohm feeds for about 34 ns), the
bench prints the error at its end instead (`f_error_end_pct`).

The codes are chosen from `make startup-codes`, which runs all eight codes
(`benches/startup_all.sp`, code 0 for 80 ns) at the four locked corners
outside CI. In its run of this tank code 7 was slowest at tt, ss_hot and
ss_cold (4.839, 5.488 and 5.601 ns) and code 5 at ff_cold (4.868 ns, with
code 4 at 4.859 ns), and code 3 never bound. The tt, ss_hot and ff_cold
records of that run held code 0 for 16 ns, and the ss_cold record, run
again, for 80 ns.

Every deck runs on ngspice's KLU solver, which ran a settled transient of
the extracted core at tt about 1.7 times faster than the sparse solver with
the same frequency and amplitude to six digits. KLU has no noise analysis,
so the decks with `.noise` switch to the sparse solver for it.

The measured window's step was chosen by a convergence run. On the ideal LC
tank (gear, as in every bench) frequency reads 0.033 % low at 0.5 ps and
0.131 % low at 1 ps, and amplitude 0.07 % and 0.58 % low over 30 cycles of
free ringing. On the core (`osc`, tt, schematic, with the estimated wiring of
the time) 1 ps read 0.08 % below 0.5 ps at codes 0, 4 and 7 (10.778 against
10.787 GHz at code 0) and the tank and buffered amplitudes within 0.04 %. The
benches therefore run at 1 ps, and the model runs at the same step. The
start-up bench gave the same t90 within 1 % at 1 ps and 2 ps (tt).

## Divider and chain

The divider bench drives the buffer and the divider from an ideal
differential tank voltage of 0.7 V through 50 ohm a side, with the buffer's
tail from a mirror leg of kit devices at the core's 1:4 and 20 fF on each
I/Q pin. Each of its five input frequencies runs 32 input cycles at 1 ps,
the last 16 measured. A point divides when the output periods and half the
clock periods between the output's first and last rising edges agree within
0.05 (clock periods counted to a fraction), and its I/Q phase error is the
mean distance of Q's lag behind I from 90 degrees at the rising zero
crossings. The outputs start 0.3 V apart, because a divider with no
mismatch rests at its balance point after the operating point.

The chain bench starts the VCO as the osc bench does, with the extracted
divider on the buffer's outputs next to the 40 fF, and counts whole rising
edges: the divided output's against the VCO's over the same window, from
the output's first rising edge after the envelope settles to its last. At
code 4 it turns div_enable off at 4 ns and on at 7 ns, and reports the
largest excursion of a 10-cycle frequency run after each edge from the
mean of the state before, the time until the I amplitude over 1 ns reaches
half its earlier value, and the edge count from there on.

The measurements and the estimator live in `boctune/` and are tested by
`pytest` with known answers (`tests/`).
