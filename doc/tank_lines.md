# The tank lines

The two tank lines are TopMetal1, 8 um wide and 112.5 um long at a 28 um
pitch, from the pair at one end to the varactors' coupling MIMs at the
other, with the bank's rows and the fixed MIM along them. Extraction here is
capacitance only, so `layout/tank_lines.py` computes each stretch's self
inductance and the mutual inductance between stretches from closed-form
expressions for straight bars (parallel filaments of unequal length from
Grover's Inductance Calculations and Ruehli's Inductance Calculations in a
Complex Integrated Circuit Environment, with the bar's own geometric mean
distance, which matches Greenhouse's straight-bar formula), and each
stretch's resistance at 10 GHz with the skin depth (Yue and Wong's strip
expression). Each stretch is weighted by the tank current it
carries, the capacitive current of every block beyond it seen from the
coil's feed, and the script prints the series inductance and resistance a
side for code 0 and code 7 at both Vtune ends.

| feed, width | L a side, code 0 at 0.15 V | R a side | L, code 7 at 0.95 V |
|---|---|---|---|
| varactor end, 5 um (version before this one) | 17.5 pH | 0.290 ohm | 13.8 pH |
| middle (y = -71.5 um), 8 um, before the varactor segment | 6.15 pH | 0.090 ohm | 6.04 pH |
| middle (y = -67.5 um), 8 um, with the segment outboard of the varactor | 6.48 pH | 0.093 ohm | 5.94 pH |

The coil's feed now sits where the weighted inductance is least, between the
bank's fourth and fifth rows, and the lines are as wide as the bank's MIMs
allow. The whole line has 81.7 pH of self and 29.6 pH of mutual inductance.
The code 0 values at Vtune 0.15 V, where the band's high edge lies, form
`circuits/vco_lines.spice`, which sits between the coil and the core's tank
pins in the top level and in the model bench's deck alike. Every VCO bench
runs with it, and the Rp budget counts the lines' resistance as a term of
its own. With the lines in, code 4 at tt fell from 9.673 to 9.554 GHz
(`osc`, tt, extracted core, before the fixed MIM was retrimmed), of which
0.44 % came from the wider lines' capacitance and 0.80 % from their
inductance and resistance. The fixed MIM was then cut from 28 to 15 fF, and
to 5.5 fF when the parked varactor segment took its place (`make layout`
prints the figures above).
