Design failures
===============

Each entry is a failure met while building the VCO, with its cause and the fix.

Fixed MIM budget too large
--------------------------

The first ``osc`` run (tt, schematic) put code 4 at 8.87 GHz at Vtune 0.55 V,
1.1 GHz below the band centre. The capacitance budget counted 80 fF for the
pair and 15 fF for the buffer. The one-finger rfmode=1 pair of 2 x 24 fingers
shows 93 fF in ``rp`` (tt, schematic), the buffer 24 fF, and the wire estimate adds 25 fF, so
the 100 fF fixed MIM pair was about 85 fF too large. We cut the fixed pair to
16 fF, which puts code 4 at 9.84 GHz (``osc``, tt, schematic). It will be trimmed again on the
extracted core.

Settled window too short
------------------------

In ``osc`` and ``tune`` at tt on the schematic, with a 20 mV kick the tank needed about 1 ns to settle within 1 % over ten
cycles, and a 3 ns transient left 18 or 19 cycles where 20 are needed, so the
measurement refused the run. The kick is now 0.1 V, which still leaves the
envelope to grow by a factor of ten, and every oscillating transient runs for
3.4 ns. Settling then takes 0.5 to 1.0 ns (``tune``, tt, schematic).

Varactor bias resistor too large for phase noise
------------------------------------------------

The varactor was first biased through 20 kohm per side, chosen for its Q. The
Leeson estimate of ``pn`` (tt, schematic) then gave -103.0 dBc/Hz at 1 MHz, because the FM term of the
bias resistors (-104.2 dBc/Hz) dominated the tank term. The
``make pn SWEEP=rbias`` sweep at typical gave a flat minimum of -107.6 dBc/Hz
between 1 and 2 kohm, so the resistors are now drawn for 1.5 kohm (1.6 kohm
with their contact heads, as ``pn`` measures it). The varactor's own
parallel resistance falls from about 4.8 kohm to 2.5 kohm, which the tail
margin absorbs.

Analytic gate term far above the .ac term
-----------------------------------------

The analytic gate term 1/(Rg (w0 C)^2) with the model's 95 ohm finger
resistance gives about 19 kohm differential for the pair, while the .ac run
of the pair gives about 6 kohm (``rp``, tt, schematic) for everything the high frequency adds to its
real part. The rfmode=1 model adds the NQS channel and the substrate network
to the gate resistor, and both load the tank. The budget therefore uses the
.ac term and prints the analytic one beside it. The architecture's 2.6 kohm
floor for the pair's loss still holds.

Transients slower than budgeted
-------------------------------

Every rfmode=1 instance uses the kit's NQS model, and the 48 pair fingers,
24 buffer fingers, 36 varactor cells and 7 bank switches make one 0.5 ps step
cost about 10 ms. One 3.4 ns transient takes about 50 s, so ``tune`` at tt takes
about 20 minutes against the 5 minutes of the CPU budget. The bank's
pull-downs, which only set DC levels, were moved to rfmode=0. No other device
can drop rfmode=1 without changing the loss it shows.

Multi-finger varactors lose Q
-----------------------------

A single varactor device of several fingers gave half the capacitance range
for the same loss as small cells, because the kit's RF model scales its bulk
resistance with the finger count over the width. The varactor is therefore 18
one-finger cells of 3 um by 0.2 um a side.

Tiny time steps at the cold corners
-----------------------------------

With ``reltol=1e-4`` the integrator took steps of about 0.03 ps in ``osc`` at
ss_cold and ff_cold, so one 3.4 ns transient ran for over eight minutes. The local
truncation error of some fast internal node of the rfmode=1 model, not the
0.5 ps maximum step, set the step. With the default ``reltol=1e-3`` the same
transient returns to the 0.5 ps grid. In ``osc`` at tt the code 4 frequency moved
by 75 ppm and the amplitude by under 0.01 %, so every bench now runs at the
default tolerance.

Band legs over-corrected when cold
----------------------------------

With the reference made proportional to absolute temperature and nothing else
changed, ``tune`` at codes 0, 1, 6 and 7 (schematic, run through the
crossings configuration) gave 0.89 to 1.01 V at ss_hot, 0.95 to 1.15 V at
ff_cold, 0.89 to 1.05 V at ff, 85 C, 1.08 V and 0.98 to 1.15 V at ss, -40 C,
1.32 V. The tail rose from 3.5 mA at codes 0 and 1 to 5.0 mA at codes 6 and 7,
a step of 43 %, while the tank's loss grows by about 30 % over the band when
cold, so codes 6 and 7 ran 15 % above codes 0 and 1 there. When slow and hot
the loss grows by the full 43 %, so a single step can only split the two. The
tail now steps by 0.15 mA a code through binary band0, band1 and band2 legs,
from 3.5 mA at code 0 to 4.55 mA at code 7. ``tune`` then gives 0.96 to
1.01 V at tt, 0.87 to 0.97 V at ss_hot, 0.97 to 1.06 V at ff_cold and 1.00 to
1.05 V at ss, -40 C, 1.32 V (schematic).

Start-up bench paced by its noise source
----------------------------------------

The seeded noise current of ``startup`` took a new value every 5 ps. Every
new value is a breakpoint of the integrator, so a 2 ps maximum step saved only
5 % of the 525 CPU seconds of the bench at tt. With a new value every 20 ps
(still 25 GHz wide, with the sinc roll-off at 10 GHz taken into the gain), a
2 ps step and a 6 ns window the bench takes 275 CPU seconds. The same noise
sequence at 1 ps and 2 ps steps gave the same t90 within 1 % for every code
(``startup``, tt, schematic).

Extraction simulates every finger
---------------------------------

The extraction of the drawn core writes every finger of a multi-finger device
as a device of its own. With the bank switches drawn as 24 fingers of 2.5 um
and the mirror as 2 um fingers, the core would hold 168 switch fingers with
the RF gate network and 191 mirror fingers. A 1 ns transient of the whole VCO
written that way took 27.3 CPU seconds against 7.2 for the schematic (tt,
code 4). The switch's gate sits at a virtual ground of the differential tank,
so it carries no tank current, and the switches are now modelled with
rfmode=0 (the bank's loss at code 7 moves by 0.2 % in a block .ac at tt) and
drawn as six 10 um fingers. The mirror uses 10 um fingers, with 6 um fingers
for the 0.15 mA band-leg unit. The drawn core then holds 193 transistors, and
``osc`` at tt took 111 CPU seconds on the extracted core against 80 on the
schematic.

Tank voltage as the starting condition
--------------------------------------

An ``.ic`` holds its nodes through the operating point, and the coil is a
short there, so a tank held at a differential V drives V / R through the
coil's 3.7 ohm. That current, not the tank voltage, stores the starting
energy. A 1 V ``.ic`` would start the tank at about 12 V. The oscillating
benches therefore set the ``.ic`` to A R / (w L), which is the expected
amplitude A over the coil's Q (79 mV for 0.95 V at 10 GHz and 27 C), and the
command benches compute it at each point's temperature and expected
frequency. Settling within 1 % then takes 5 to 10 cycles.

Amplitude-only points short of cycles at ss_cold
------------------------------------------------

``tune`` on the extracted core at ss_cold stopped because five of its
amplitude-only points (the lossiest Vtune, 2 ps steps) had not held within
1 % over their last ten cycles. The tank started near 1 V and settled to
0.91 to 0.93 V over about ten cycles, and those points ran 18 cycles. They
now run 22 cycles, and every kick aims at 0.95 V, the middle of the
amplitudes seen over the corners.

Band and amplitude moved by the extraction
------------------------------------------

The first ``tune`` runs on the extracted core (with the 16 fF fixed MIM and a
3.5 mA core leg) put the band at 9.42 to 11.05 GHz at tt and its low edge at
9.589 GHz at ff_cold, above the 9.5 GHz limit, and the amplitude rose by about
5 % to 1.11 V at ff_cold. The extracted pair carries less gate loss than the
schematic's, and the drawn wiring and the rfmode=0 switches added less
capacitance than the estimate they replaced. The fixed MIM grew to 34 fF
(3.35 um squares), which centres the band at 10.0 GHz at tt, and the core leg
fell to 3.25 mA. ``tune`` (extracted) then gave 9.23 to 10.76 GHz and 0.94
to 0.99 V at tt, 9.41 to 10.85 GHz and 0.97 to 1.05 V at ff_cold and 9.02 to
10.64 GHz and 0.86 to 0.94 V at ss_hot.

Larger fixed MIM shorted the tank
---------------------------------

Grown about its old centre, the fixed MIM's bottom plate reached the via
stack of the other half's crossing arm, and LVS reported tank_p and tank_n
shorted. With its inner edge held in place it then grew towards the
varactors, and DRC flagged a TopMetal1 space of under 1.64 um (TM1.b). The
fixed MIM now keeps both its inner edge and its top edge and grows away from
the tank axis and downwards.

Block runs lost their cells when the core was drawn
---------------------------------------------------

Once ``vco_core`` was a drawn cell, the netlist that signoff hands the command
benches held only its flat extraction, so the block runs of ``rp``, ``pn``
and ``tune`` (each block driven alone) stopped with an unknown subcircuit.
The benches now include the blocks' own schematics wherever the cell netlist
does not define them, and outside signoff they use the core that
``make layout`` extracted. Earlier, when the blocks moved into ``vco_core``,
``rp`` and ``pn`` had stopped on their probe of the tail node, which is now
``xvco.xcore.tail``, and every probe of an inner net names the core.

Band short of 9.5 GHz at ss with fast passives
----------------------------------------------

``make crossings`` with a 14.7 fF bank step and a 34 fF fixed MIM (extracted)
put the band's low edge at 9.534 GHz at ss, 85 C, 1.08 V with the fast
passives, while its high edge at ff, -40 C, 1.32 V with the slow passives was
10.537 GHz. The MIM corner moves the whole band by about 3.5 % and the process
corner moves it the other way, so no trim of the fixed MIM alone reaches both
edges. The bank's unit MIM grew from 5.8 to 6.1 um squares (step 17.0 fF in a
block .ac at tt) and the fixed MIM fell to 27 fF, which widens the band at its
low end by about 1.4 % and raises its high end by about 0.5 %. The crossings
table gives the figures of the present design.

Tail margin under its aim at ss_hot
-----------------------------------

The CI run with the 3.25 mA core leg gave a least tail ratio of 2.91 at ss_hot
(codes 5 to 7 fell from 2.99 to 2.91), which meets the specification's 2.5 but
not the ratio of 3 that the design aims for there. The larger bank step adds
loss at the high codes, and at ss_hot the loss grows over the band faster than
the 0.15 mA leg step (the ratio fell from 3.43 at code 0 to 2.91 at code 7),
while at ff_cold the same step already lifts code 7's amplitude 4 % above
code 0's. The core leg went back to 3.5 mA. The CI run in the README then
gives 3.10 at ss_hot, code 7, with the largest amplitude at 1.07 V at ff_cold.

Quasi-static model 1 % slow
---------------------------

The first fit of the tank model took every charge from quasi-static sweeps
(the varactor gate against its voltage, the tank circuit's capacitance over
code and Vtune, and the pair's capacitance and current against a DC
differential voltage). At tt it read 0.3 to 1.2 % below the transistors and
its amplitude was 0.77 to 0.82 V against 0.98 to 1.02 V. With the pair's
current scaled to give the right amplitude it still read 0.9 to 1.3 % low. A
driven run of the tank circuit at 1.0 V showed why: its fundamental
capacitance is 6 to 10 fF below what the sweeps predict, and its conductance
0.7 to 0.9 mS more negative. In the DC sweep the tail node follows the
differential voltage, while in oscillation the tail capacitance holds it near
its mean. The fit now drives the tank circuit at two amplitudes at the band's
four corners of code and Vtune and scales the pair's current and shifts the
capacitance to match there. At tt the model then reads within 0.2 % of the
transistors (model bench at tt, first version of this calibration).

Buffer fault that stopped the bench
-----------------------------------

The first version of the planted circuit fault wrote the buffer's input
fingers at 24 um, which adds about 260 fF to the tank and so puts it near
7.5 GHz by hand. The osc transient, sized in cycles of the band's own
frequencies, then ended before the envelope settled, so the row was not
measured at all rather than missed. The planted
slip is now 4 um fingers, which lowers code 4 to 9.478 GHz at tt, a figure
that misses oscillates_typical.

Model calibration short of cycles at ss_cold
--------------------------------------------

The first run of the model bench at ss_cold stopped before any comparison,
because the uncalibrated model, started from the .ic of a 0.95 V amplitude,
settled near 0.75 V and left 19 measured cycles of the 20 needed in its
first transient. That run only sets the frequency of the driven runs, and
the model's transients cost little, so the calibration's first runs and the
model's table now run twice as many cycles as the compared transients. The
compared transients keep the transistors' cycle count and step. The model
bench then passed at ss_cold (0.340 %, CI run).

Band-select block too small for its floorplan
---------------------------------------------

The first floorplan of the flow, a 150 um square die, stopped global
placement at 135 % utilisation (GPL-0301) once the real logic replaced a
smaller stand-in. The die is now 200 um square, and the routed block holds
1,103 cells with no route violation (CI run, flow).

Phase noise missed once every mirror term was counted
-----------------------------------------------------

The phase-noise estimate of the version before this one counted the tail's
noise near 2 w0 only. Its low-frequency noise moves the frequency through the
tail current, and the pn bench now counts it through the measured pushing.
Run on that version's circuits with the tank lines in place (``pn``, tt,
extracted core, outside CI), the bench picked code 1 at 10.154 GHz and
measured -72.6 kHz/uA from the core leg and -23.3 kHz/uA from the buffer's
leg, which moves the buffer's input capacitance. The mirror gave 101.5 pA/rtHz
at 1 MHz into the tail, mostly the reference diode's flicker noise mirrored by
every leg on its gate. The low-frequency term came to -103.5 dBc/Hz at
1 MHz and the estimate to -102.3 dBc/Hz, which misses the specification's
-104. The same bench on the same circuits before the lines were added gave
-103.8 dBc/Hz for that term at code 2. Every mirror device now has L 1 um,
and a 4 pF tail capacitor keeps the mirror's noise near 2 w0 off the pair.

Gate filter too slow to charge at start-up
------------------------------------------

The first fix filtered the legs' shared gate: 3 Mohm of rhigh in eight
segments and a 6 pF MIM (3.4e-16 ohm F^2 with the legs' 4.6 pF), with two
series switches of 20 and 10 um that shorted the resistor for about 35 ns
after the enable edge. On the schematic it took the estimate to -108.5 dBc/Hz
at 1 MHz (``pn``, tt, schematic, outside CI). Drawn and extracted, the gate
settled far too slowly: once the diode conducts, the reference's share left
to charge the gate falls, and the gate follows with the time constant of its
10.6 pF over the diode's 8 mS plus the switches' 200 ohm, about 3.4 ns. At tt
the gate was still 11 mV short at 15 ns (8 % of the tail current) and code 0
reached 90 % of its amplitude only after about 12.5 ns. At ss, -40 C with the
reference 10 % low the tank had not started by 15.5 ns (``startup``, extracted
core, outside CI). Wider switches would only bring the time constant down to
the diode's own 1.3 ns, and the legs' gate leakage (about 2 nA at L 1 um)
through the resistor caps it near 3 Mohm, so a smaller capacitor cannot buy
the same noise. The filter was removed from the circuit and the layout.

Tank lines stalled the integrator at the enable edge
----------------------------------------------------

With the lines' 6.1 pH a side between the coil and the core, every start-up
transient stopped at the enable edge with "timestep too small", on the
extracted core of the version before this one as well. The inductance
resonates with the core's capacitance near 100 GHz, far above what 2 ps steps
resolve, and the enable edge excites it. The lines' subcircuit now puts
100 ohm across each inductance, which adds 1.5 mohm of loss a side at 10 GHz
against the line's own 90 mohm, and the start-up runs go through.

Tail capacitor slowed the settled transients
--------------------------------------------

With the 4 pF tail capacitor, a settled transient that starts from the
operating point overshot by 10 to 15 % and needed about 20 cycles to settle,
because the operating point leaves the tail node about 0.11 V below the level
it holds once the pair swings (0.49 against 0.60 V at tt). The transients now
take an operating point at their own code first and start the tail node
0.11 V above it, which settles within 9 to 13 cycles at every locked corner
(``osc``-type runs at codes 0 and 7, schematic). The slowest, ss_cold, still
needs about 14 cycles, so the settled transients run 35 cycles instead of 32
and the amplitude-only points 26 instead of 22.

Alters lost at a reset in the start-up deck
-------------------------------------------

The start-up deck needs a reset before each run to set the tail node's
starting level, and a reset drops every earlier alter. The first version
lost the noise source's gain that way and ran with a 1 S transconductance,
which stopped at the first noise sample. Every run now sets its band code,
its enable waveform and the noise gain after the reset. An operating point
also takes a source's dc value, not its waveform's value at time zero, so the
noise density and the disabled state are taken with enable held low by its dc
value. The deck of the version before this one ran its noise analysis with
the VCO enabled for that reason.

Phase-noise stretch row still missed
------------------------------------

The stretch row asks for -109 dBc/Hz at 1 MHz. Three ways were tried, each
with every mirror term counted.

1. The filtered gate above (3 Mohm and 6 pF, the mirror at L 1 um, the tail
   capacitor): -108.5 dBc/Hz on the schematic (``pn``, tt, outside CI), and
   its start-up failed once drawn, as described above.
2. The mirror at L 1 um with the tail capacitor and no filter, the version
   that landed: -106.18 dBc/Hz (CI run of that version, pn, tt). The tail capacitor takes
   F_tail from 1.7 to 0.03 and the tank term to -112.7 dBc/Hz, but the
   mirror's low-frequency term, -107.90 dBc/Hz, now dominates. Its
   64 pA/rtHz at 1 MHz is the legs' own flicker noise (about 31 pA/rtHz) and
   the diode's, mirrored by every leg.
3. The mirror at L 2 um, judged from block runs only (``.noise`` of the
   mirror alone at tt, outside CI): 48.8 against 66.3 pA/rtHz at 1 MHz,
   2.7 dB less, which would put the estimate near -107.8 dBc/Hz. The gate
   capacitance would grow four times to about 20 pF, which the reference
   charges in about 9 ns before the tank starts, so it was not drawn.

Reaching -109 needs the low-frequency term near -115 dBc/Hz, about 7 dB
below the landed figure. Both ways to that are blocked here: the filter by
the diode's settling and the legs' gate leakage, and longer devices by the
start-up time. A thick-oxide mirror, whose gate leaks far less and so takes a
filter resistor of tens of megohms, was not tried.

With the band2 segment, the drawn buffer and the divider beside it, the
estimate reads -106.58 dBc/Hz (CI run of commit b6948bf, pn, tt); the run of
commit 40b125a read -106.82, when the first of the three pushing runs was
10 cycles longer than the other two (phase-noise notes).

KVCO spread
-----------

The kvco_spread stretch row (at most 1.5) stood at 1.537 to 1.589 in the
version before the varactor segment, with no change of the tank made for it.
KVCO there fell from 712.6 MHz/V at code 0 to 448.5 at code 7 (kvco, tt),
close to the f^3 law of a fixed varactor. The first attempt, a band2 segment
of 5 cells a side on coupling MIMs of its own, tuned at codes 4 to 7 and
parked at vss otherwise, meets it at every corner: 1.253 at tt, 1.219 at
ss_hot, 1.216 at ss_cold and 1.242 at ff_cold (kvco bench at each corner,
extracted core, before the tail's lift was learned from run to run). The
f^3 law predicted 1.24 at tt.

Crossings stopped by a row set at tt only
-----------------------------------------

The first ``make crossings`` of this version stopped after its first batch,
because ``signoff sim`` exits 1 when any row misses, and oscillates_typical,
which the specification sets at tt only, read 9.397 GHz at ff, -40 C,
1.32 V with the slow passives. The band rows held there (10.610 GHz at the
high edge). The target now lets every batch run and leaves the verdicts to
the crossings table, which marks such a row without a verdict and stops on a
batch that wrote no figures. The two reference batches were then run by hand
with the target's own commands.

Two rows of the CI run not measured as meant
--------------------------------------------

The CI run of this version's circuits ended SIGNOFF FAIL on two rows. The
power bench gave no figure at tt, because its standby transients started the
tail node at the swinging level of an enabled circuit; with enable low the
tail capacitor then charged through the pair in subthreshold, and the supply
current still fell by 4 % in the last quarter of the 20 ns run, which the
post script refuses. The standby runs now take the tail node's start from the
disabled operating point (power bench at tt, 11.559 mW, standby 1.11 uA at
code 0 and 82.0 uA at code 7). The start-up bench's ``startup_gate`` read
1.073 % at ff_cold, because it sampled the legs' gate at 15 ns, where the
tail's ripple at 2 w0 couples 1.9 mV peak to peak against a 0.98 mV step for
1 % of the tail current. Its mean over the last 0.5 ns is 0.007 % from the
operating point, and the post script now reads the mean.

Standby current left by the band bits
-------------------------------------

Gating the bottom of the bank's divider with enable took the standby current
at code 0 from 93 to 1.1 uA (power bench, tt), but with every band bit high
it is still 82 uA. A bit that is high turns on its pull-down devices, which
hold its switch nodes at vss, and the two 50 kohm feeds then draw current
from the divider's mid node through its upper 6.5 kohm leg. A PMOS on
enable_n now gates the upper leg as well. That left the mirror legs'
subthreshold leakage, because their shared gate was the iref pin, held at
38 to 57 mV while the steering device sinks the live reference. The legs'
gate is now parted from the pin by a PMOS switch and pulled to vss by a
switch of its own, and standby is 0.395 uA at code 0 and 0.433 uA at code 7
(power bench, tt, extracted core).

Model less accurate with the tail capacitor
-------------------------------------------

With the tail capacitor the model's largest frequency error over the 24
compared points grew to 0.860 % at tt and 1.081 % at ss_cold (CI run), from
at most 0.47 % over the Vtune ends before, and its amplitude reads 8 to 9.5 %
high. The driven runs' capacitance shifts now change with Vtune differently
at codes 0 and 7, which the plane of the model's large-signal capacitance
cannot follow, and the model reads slow at nearly every point. The row holds
with 0.4 % to spare. A term in code times Vtune was then added to the plane,
fitted from the four calibration points, with a varactor term of the
segment's own. That left code 0 and 1 at mid Vtune, whose cause was the
model's tank lines being free in common mode (below).

Impulse-sensitivity linearity check
-----------------------------------

On this version the doubled impulse at the first phase read the tank's
Gamma as -0.468 against -0.392 for the single one (``make isf CODE=2``, tt),
19 % apart, where the version before agreed within 3 %. The run's start
rings the supply at 2.2 GHz, and that ring has not died away by the first
impulse, so the first phase reads least well. The estimate at 1 MHz
(-107.2 dBc/Hz) lies 1.0 dB from the Leeson one (-106.2 dBc/Hz).

CI time and CPU far over the aims
---------------------------------

The CI run of this version's circuits took 140 minutes and 518 CPU minutes,
against 45 to 57 minutes and 274 to 358 CPU minutes for the version before
and an allowance of 50 more CPU minutes. The mirror's longer devices and the
tail capacitor's start cost cycles in every transient (40 instead of 32), the
start-up bench runs 16 transients instead of 8, and the model bench 24
compared points instead of 16. The crossings and four shorter benches ran
beside it at lower priority. Its last half hour was one model run alone, so
tune, kvco and model now run their transients in three processes side by
side, which printed the same figures at tt in less than half the time. No
full CI run of that change was made. The next version's CI run took 63.5
minutes and 458.5 CPU minutes. With start-up at four codes and shorter edge
runs, tune's mismatch samples at the Vtune ends only, settled transients of
30 cycles started nearer their settled state, kvco in three processes and
the KLU solver, the landing run of the version with the varactor segment took
40.7 minutes and 289.3 CPU minutes (CI time notes).

Package ring at the start of every settled transient
----------------------------------------------------

A settled transient starts with the tail node 0.11 V above its operating
point, where the tail capacitor holds it once the pair swings. That ``.ic``
also starves the pair at the starting operating point, so the package's
0.5 nH started with less than the oscillator's supply current and rang with
the 10 pF decoupling at 2.2 GHz. The envelope overshot by 3 to 4 % and took
10 to 16 cycles to settle within 1 % (tt, codes 0 and 7 at the Vtune ends,
extracted core), which is why the settled runs needed 40 cycles. The supply
node is now held at its own operating level by ``.ic`` as well, so the
package carries the oscillator's current from the first step. The envelope
then settles within 3 to 4 cycles, and the settled transients run 30 cycles.
On the same points the frequency moved by at most 0.001 % and the amplitude
by 0.13 %, and ``osc`` at tt gave 9.6652 GHz and 0.6061 V against 9.6645 GHz
and 0.605 V with 40 cycles.

Settled transients short of cycles at ss_cold
---------------------------------------------

With 30 cycles a run, every kvco point at ss_cold stopped with 14 to 19
measured cycles after its envelope settled, where 20 are needed, and ``osc``
failed there the same way (kvco and osc benches, ss_cold, extracted core).
Three causes added up. The tail node's lift once the pair swings is 0.10 to
0.11 V at tt, ss_hot and ff_cold but 0.14 to 0.15 V at ss_cold, so a run
started 0.11 V up overshot by 5 % and took 1.5 ns to settle. The osc deck's
fixed kick of 79 mV, sized at 27 C, starts the colder and lower-loss coil
about 18 % high. And at codes 6 and 7 at ss_cold the envelope still creeps by
about 1 % for 1 ns while the varactors' gates relax through their feeds.

Each deck's first run now starts 0.11 V up and runs 10 cycles longer, and
every run's settled tail level over its last ten cycles sets the lift of the
next one. The osc deck scales its kick to each code's frequency and to the
coil's resistance at the corner's temperature, read from a B-source, and runs
code 7 for 32 cycles. A point of a command bench that still leaves fewer than
20 measured cycles runs once more, 14 cycles longer (2 of 16 points in kvco
at ss_cold). At ss_cold the second run of code 0 then settled within 0.33 ns
instead of 1.47 ns.

Segment switch's n-well left floating
-------------------------------------

Once the varactor segment and the gated bank divider were drawn on the same
core, LVS found the segment switch's PMOS n-well and source on a vdd line of
their own, not joined to vdd. The Metal3 vdd spine stopped at the bank's top
switch, below the segment switch's vdd line. The spine now runs on up to that
line, and DRC, LVS, extraction and the project's kit-rule script pass.

Start-up gate probe on the wrong node
-------------------------------------

With the legs' gate parted from the iref pin by its own switch, the start-up
bench still timed ``v(iref)`` as the legs' gate, which is the reference
diode's node ahead of the switch and not what the legs see. The decks now
probe the legs' own gate, ``xvco.xcore.mirror_gate``.

Model's tank lines free in common mode
--------------------------------------

The model bench at tt read 0.854 % slow and 8.1 % low in amplitude at code 0,
Vtune 0.5 V, and 0.55 % and 4.4 % at code 1, while every other point was
within 0.35 % and 3.4 % (model bench, tt, extracted core, before this fix).
The model's table showed code 0 stalling between Vtune 0.55 and 0.75 V
with its amplitude down to 0.87 V. The model's bank, pair and loss are all
differential, so its tank lines saw only the varactor sides to common mode,
and with the coil's halves those resonate between 19 and 26 GHz, across
twice the frequency of codes 0 and 1. The varactors' even harmonic drove
that resonance, and the model's tank common mode swung 0.55 to 0.66 V peak
to peak at code 0 between Vtune 0.5 and 0.65 V. The tank circuit shows each
line 406 to 531 fF and 16 to 19 mS to common mode at twice the frequency,
which damps it. The driven calibration runs hold the common mode with their
sources, so they never showed the fault. The tank sweep now also drives both
lines in phase at twice each code's frequency, and the model puts what its
varactors do not show on each line as a capacitance and a conductance that
carry the lines' mean alone, and the model's common mode at code 0, Vtune
0.5 V now swings 0.04 V peak to peak. With the old loss fit and calibration this
alone brought the 24 points within 0.24 % and 3.3 % at tt (the model rerun
on the same fit, not a bench run).

Varactor loss fitted as a dip
-----------------------------

The loss fit took the varactors' loss in Vtune as one Gaussian on their
gates and found -0.30 mS at 0.2 V, 0.1 V wide, a negative bump that stood in
for the low loss below the channel's step. After the bias resistors' share
the loss is a step of about 90 uS where the channel forms (0.34 V at tt) with
a bump above it near 0.42 V, on a sweep of 0.1 V steps that barely resolved
either. The step also grows from code to
code as f squared (90 uS at code 0, 80 uS at code 3), which the old term,
one conductance at every code, could not follow. The tuning sweep now steps
0.05 V, the fit takes a step and a bump with heights that may not go
negative, and the model holds the loss as a channel resistance in series with
each gate's charge. A conductance beside the gate would dissipate most at the
swing's peaks, where the channel carries no current. The driven runs also
set a loss slope in Vtune, because the pair's scale they gave differed by 4
to 5 % between Vtune 0.3 and 0.8 V and the mean missed both. The
model bench at tt then gave 0.136 % and 2.89 % (model bench, tt, extracted
core).

Noise analysis refused by the KLU solver
----------------------------------------

With KLU as the benches' solver, the first all-code start-up run at ss_cold
stopped at its ``.noise`` run, which sizes the tank's noise source, because
ngspice has no noise analysis with KLU. The decks with a noise analysis (the
start-up decks and the pn bench's) now switch to the sparse solver for it and
back to KLU after it.

Standby over 5 uA at ff, 85 C
-----------------------------

With the legs' gate at vss and the bank's divider gated, standby is well
under 5 uA at every locked corner (0.43 uA at tt, 0.002 uA at ss_cold, power
bench, extracted core), but the crossing at ff, 85 C, 1.32 V with the
reference 10 % high gave 13.5 uA at code 7 and 12.3 uA at code 0 (make
crossings, power, extracted core). It is the subthreshold leakage of the
684 um of mirror legs with their gate at vss, which the tail node's voltage
and the fast, hot devices set. It does not depend on the reference, so
standby at ff, 85 C exceeds 5 uA at both ends of the supply range with the
reference nominal too (12.2 uA at 1.08 V and 13.5 uA at 1.32 V, power bench
of the crossings configuration, extracted core and buffer, commit bf10ee7).
Only a
switch in series with the tail path would stop it, and that would take the
tail's headroom at the slow corners.
The case is listed as not met.

Reference pin toward the supply after enable falls
--------------------------------------------------

The iref_stress row holds the reference pin while enabled and at the
enabling edge, the only edge that the startup bench sees. When enable
falls, enable_n rises through its 24 kohm pull-up over a few nanoseconds,
and the gate switch parts the mirror legs' gate from the pin before the
steering device conducts. A reference that keeps driving then charges the
pin toward the supply, above it at the slow corners, for several
nanoseconds until the steering device pulls it to vss. It stays under the
kit's 1.6 V, so no row is missed. The circuit is unchanged, and the
datasheet now limits the iref_stress figure to the enabled state and the
enabling edge. A steering device that conducts before the gate switch opens
would shorten the excursion. No bench measures the disabling edge.

Buffer fault not measured at ss_hot
-----------------------------------

The first CI run of this version met all 29 rows, in 40 minutes and 289 CPU
minutes, but ended SIGNOFF FAIL because the planted buffer fault
(``buffer_load_decimal``) was not caught as meant. With the buffer's loads at
a tenth, the osc runs at ss_hot and ss_cold took 1.0 to 1.2 ns to settle, and
code 4's run of 30 cycles kept only 18 to 19 measured cycles, so the bench
gave no figure instead of a missed ``drives_load``. Codes 4 and 7 now run 34
cycles, and with the fault the bench reads 0.185 V at ss_hot and 0.153 V at
ss_cold (osc bench on a copy with the fault applied), a clear miss.

Frequency still settling at the end of the ss_cold start-up record
------------------------------------------------------------------

The all-code start-up run at ss_cold stopped in its post script, because with
code 0 held for 16 ns the frequency was still 0.18 % off at the end of the
record (make startup-codes, ss_cold). The bank's off-bit nodes float in
standby and recharge through their 50 kohm feeds after the edge, slowest at
ss_cold. The all-code run now holds code 0 for 80 ns, which gives 33.8 ns to
settle within 0.1 %, and the CI bench prints the error at its record's end
where the record is too short to show the settling time.

Divider's first cut did not divide
----------------------------------

The first divider bench at tt (schematic buffer and divider) gave no divided
output at any of the five input frequencies. Two causes stacked. The replica
held the clock gates at 0.82 V, so both clock devices of each latch sat deep
in triode at once and the latches never left their balance point, and a
divider with no mismatch rests at that point after the operating point. The
bench now starts the I and Q outputs 0.3 V apart, and the replica biases the
clock devices near threshold, so the AC-coupled clock switches them on and
off in turn.

Divider too slow at the slow corners
------------------------------------

With the clock devices switching, the first sizes gave 0.27 V at ss_cold and
0.19 V at ss_hot at 11.2 GHz against the 0.3 V of ``divider_swing``
(sweeps outside signoff on the divider bench's deck), because the 20 fF pin
loads and the latches' own gates left a time constant close to half a clock
period. The latches now run more current through lower loads with wider
clock devices, and the hold pair is narrower than the track pair, which sets
the self-oscillation frequency near the middle of the band. The schematic
then gave 0.398 V at ss_hot (divider bench, schematic).

Circuit faults on a drawn cell not caught
-----------------------------------------

Once the buffer was drawn, a probe configuration with the buffer fault
``buffer_load_decimal`` and the osc bench at tt reported the fault as not
caught. The patch changed only the buffer's schematic, while the benches
simulate the netlist extracted from the layout, so the swing did not move.
The two buffer faults and the divider fault now plant the same slip in the
schematic and in the layout script, with the layout rebuilt as the fault's
build step, so LVS still matches and the bench sees the slip. The decimal
slip of the buffer's loads moved from their length to their width, because
a 0.22 um long rppd shorts its own heads in the layout. The probe then
caught it at 0.094 V against 0.4 V.

Extracted divider lost lock at ss_hot
-------------------------------------

Sized on the schematic, the divider met every divider row, but drawn and
extracted each output carried about 16 fF more, 5 fF of it to its
complement, and the divider lost lock at 10.5 and 11.2 GHz at ss_hot and at
11.2 GHz at ss_cold (divider bench, extracted). Lower loads (360 instead of
520 ohm) with a shorter feed brought every point back into lock, but left
0.277 V at 11.2 GHz, ss_hot. Each step that made the latches faster then
cost lock at 8.5 GHz, ff_cold, where the divider runs fastest and its clock
is weakest: a shorter feed, clock devices of 44 or 48 um, an 8 um hold pair,
loads of 310 ohm. Steps that widened the lock range at both ends were
larger coupling MIMs (18 um, 0.280 V alone) and a wider track pair (16 and
18 um, 0.290 to 0.293 V with the 18 um MIMs). With 18 um MIMs, an 18 um
track pair, loads of 340 ohm and a 3.1 kohm feed the divider gave 0.302 V
at ss_hot and still divided at 8.5 GHz, ff_cold (divider bench, extracted,
both corners), but it lost lock at ff_cold in its own configuration's bench,
whose ideal 10 GHz clock is weaker than the buffer's there. A 12 um hold pair
brought the lock back, and 44 um clock devices with 330 ohm loads then gave
0.309 V at ss_hot (divider bench, extracted). The margin at both ends is
still small. A bias that gives the slow,
hot corner more current than the fast, cold one, such as one taken from the
reference, is the next step if the divider is sized again.

VCO's drive fell when the divider sat in the top level
------------------------------------------------------

With the divider inside the top level and off, the harness's 40 fF still on
the buffer's outputs, the buffer drove the divider's clock couplings on top
of the 40 fF, and ``drives_load`` fell to 0.361 V at ss_cold and 0.378 V at
ff_cold (osc, extracted core and buffer, 18 um MIMs). The specification
judges the VCO with 40 fF in place of the divider, so the divider is now a
cell beside the VCO whose clock inputs are the buffer's outputs, and the
locked rows keep the harness's 40 fF. ``drives_load`` is 0.519 V at ss_cold
again (osc, extracted core and buffer). The chain bench adds the divider to
the 40 fF, which is the heavier load.

Divider at the fast, hot crossing
---------------------------------

At ff, 85 C, 1.32 V the divider bench's 8.5 GHz point did not divide
(signoff sim crossings/crossings.toml divider, extracted buffer and
divider), while 9.0 to 11.2 GHz divided with at least 0.75 V. The divider's
feed follows the supply, so it runs its most current and its highest
self-oscillation there, and the low end of its lock range moves up. The VCO
does not reach 8.5 GHz at that crossing, and the chain bench there divides
exactly at codes 0, 4 and 7 (signoff sim crossings/crossings.toml chain).
The case stays on the pending list until the divider's bias is reworked.

Two fault patches broken in the CI run
--------------------------------------

The fresh-clone CI run of commit 40b125a met every row but ended SIGNOFF FAIL
on two faults. The divider fault's patch had been rewritten in place by a
command that read its opening lines from the file it was writing, so the
lines that name it a deliberate test bug were lost. The buffer finger fault,
moved into the layout script as 4 um fingers, shorted tank_p to out_n in the
drawn row, because the row's straps assume 2 um fingers, so the extraction
failed instead of a row. The divider patch got its opening lines back, and
the finger slip is now the input fingers drawn at L 0.26 um, which extracts
cleanly and moves oscillates_typical to 9.437 GHz at tt (osc on a patched
copy). The full CI run was not repeated after the fix.

Divider fault build lost the kit's PCell module
-----------------------------------------------

The next CI run met every row but ended SIGNOFF FAIL on the divider fault:
its build stopped with ``No such file or directory:
'/tmp/via_stack_code_pre.py'``. The kit's PCell library writes each
preprocessed module to the shared temporary folder under a fixed name,
imports it and deletes it, so the fault's layout build and another layout
build started at the same moment deleted each other's file. The layout
scripts' shared drawing steps now import the library inside a temporary
folder of their own. The three layout scripts started together draw the
same polygons, references and labels as before, one after another.
The run of commit b6948bf ended SIGNOFF PASS on all four configurations
with its four faults caught.

CI over the divider version's cap
---------------------------------

The first CI run of the divider version took 419.9 CPU minutes and 61.6
minutes on 8 cores, against a cap of 349 CPU minutes (60 more than the
289.3 of the version before) and 60 minutes. The divider and chain benches
account for about 33 CPU minutes (0.9 a divider run, 5.0 a chain run, at tt
alone). The VCO benches cost the same as before on the same machine (tune
at tt 739 CPU seconds for the version before and 757 for this one, side by
side), so most of the rest came from a machine that ran the same bench
about 15 % slower than on the day the version before landed (tune at tt 739
against 648 CPU seconds). The four chain runs started last and set the end
of the run. The settled
transients of the command benches had allowed 10 cycles of settling and a
deck's first run 10 more at every corner, where only ss_cold needs them:
every settled transient of that run settled within 4 cycles at tt, ss_hot
and ff_cold. They now allow 5 there, the osc deck runs 26 cycles at tt and
ff_cold, and the project's own rows start with the chain and the divider.
The next run took 336.7 CPU minutes and 46.1 minutes (commit b6948bf, CI
time notes).

The same circuits and benches then took 379.4 and 420.5 CPU minutes (51.8
and 57.5 minutes) in fresh-clone runs of commits e6fbfe6 and f0e1b7b, which
changed only the documents and gave the same figures. Nothing else ran on
the machine, and the sign-off of ``signoff/boctune.toml`` alone took 26 %
longer than in the landing run, so the machine's speed varies that much
from run to run. The cap holds only on the quicker runs. Holding it on the
slowest run seen needs about 17 % less CPU time from the benches, which
has not been done, so the cap is on the pending list.
