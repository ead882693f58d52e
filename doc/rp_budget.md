# The parallel-resistance budget

The design is built around the tank's parallel-resistance budget,
Rp = Rcoil || Rbank || Rvar || RnMOS || Rbuf. Each term is 1/Re(Y) of its block
from an .ac run at the resonance w0 of the whole core, and the sum is checked
against 2/gm of the pair at the critical tail current, where Re(Y) of the
whole core crosses zero. The critical point comes from the extracted core,
found by a bracketed secant search on the reference level, and the block terms
from the blocks' own schematics driven at that core's w0. `make rp CORNER=ss
BAND=5` (extracted core from `make layout` of this version, ss_hot, code 5)
prints:

```
code 5, Vtune 0.55 V, f0 9.194 GHz, critical reference level 0.326 (0.390 mA), tail node 0.429 V
term        R crit (ohm)  R design (ohm)   C (fF)
coil                 381             381     27.2
lines               8179            8179      0.5
bank                4305            4305    185.8
varactor            2119            2119     78.1
pair                2413            1688     93.4
buffer              3856            2648     25.6
lines' analytic term (w0 L)^2 / r 7421 ohm
sum with gate term 243 ohm, without 251 ohm
sum at the design current 226 ohm
gate term from .ac 6902 ohm, analytic 1/(Rg (w0 C)^2) 23302 ohm (Rg 95.1 ohm, C 3.36 fF a finger)
analytic gate term of the finger as extracted (pre_layout=0) 57270 ohm (Rg 95.1 ohm, C 2.14 fF a finger, before the wiring's own capacitance)
blocks' Im(Y)/w0 410.6 fF (coil's own capacitance only) against 1/(w0^2 L) 428.1 fF (the rest is wiring)
pair gm 8.17 mS, gds 0.539 mS, gm/gds 15.2 at the critical point, gm/gds 18.3 at the design point
transistor value 2/gm 245 ohm, agreement 0.9 %
critical tail ratio at Vtune 0.15 to 0.95 V: 3.41, 3.40, 3.24, 3.09, 3.06, 3.06, 3.05, 3.05, 3.05
```

The pair's term is its loss only, referred to its own low-frequency real
part. The gate term from .ac is what the high frequency adds to the pair's
real part, and it stays well below the analytic 1/(Rg (w0 C)^2) of the kit's
95 ohm finger resistance, because the rfmode=1 model also loses power in its
NQS channel and substrate network. The finger as extracted (pre_layout=0)
drops the model's own estimate of the layout capacitance, which the
extraction then adds as wiring, so its analytic gate term is higher again.

The coil's term is the coil seen through the tank lines' inductance, and the
lines' term is what their resistance adds, so the sum stays exact. The
analytic (w0 L)^2 / r of the lines' 0.19 ohm differential is printed beside
it as a check.
