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
