# The parallel-resistance budget

The design is built around the tank's parallel-resistance budget,
Rp = Rcoil || Rbank || Rvar || RnMOS || Rbuf. Each term is 1/Re(Y) of its block
from an .ac run at the resonance w0 of the whole core, and the sum is checked
against 2/gm of the pair at the critical tail current, where Re(Y) of the
whole core crosses zero. The critical point comes from the extracted core,
found by a bracketed secant search on the reference level, and the block terms
from the blocks' own schematics driven at that core's w0. `make rp CORNER=ss
BAND=5` (extracted core from `make layout`, ss_hot, code 5) prints:

```
code 5, Vtune 0.55 V, f0 9.263 GHz, critical reference level 0.309 (0.369 mA), tail node 0.433 V
term        R crit (ohm)  R design (ohm)   C (fF)
coil                 386             386     26.6
lines               8639            8639      0.5
bank                4239            4239    196.5
varactor            2705            2705     61.0
pair                2441            1682     93.0
buffer              3896            2619     25.3
lines' analytic term (w0 L)^2 / r 7830 ohm
sum with gate term 251 ohm, without 261 ohm
sum at the design current 233 ohm
gate term from .ac 6825 ohm, analytic 1/(Rg (w0 C)^2) 22984 ohm (Rg 95.1 ohm, C 3.36 fF a finger)
analytic gate term of the finger as extracted (pre_layout=0) 56501 ohm (Rg 95.1 ohm, C 2.14 fF a finger, before the wiring's own capacitance)
blocks' Im(Y)/w0 402.9 fF (coil's own capacitance only) against 1/(w0^2 L) 421.8 fF (the rest is wiring)
pair gm 7.89 mS, gds 0.526 mS, gm/gds 15.0 at the critical point, gm/gds 18.3 at the design point
transistor value 2/gm 253 ohm, agreement 0.8 %
critical tail ratio at Vtune 0.15 to 0.95 V: 3.53, 3.52, 3.39, 3.26, 3.23, 3.23, 3.23, 3.22, 3.22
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
analytic (w0 L)^2 / r of the lines' 0.18 ohm differential is printed beside
it as a check.
