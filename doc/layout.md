# Layout

![vco_core layout](plots/vco_core_layout.png)

`layout/vco_core.py` places the kit's PCells through `$PYTHON_EXE` and wires
them with straight straps. The pair is a common-centroid array (ABAB over
BABA) with a dummy at each end and mirrored cross-coupling on Metal2. The tail
mirror interleaves its reference diode with the legs, with dummies at the row
ends, and the 4 pF tail capacitor sits over its upper rows with a short, wide
TopMetal1 strap to the tail node's risers. The bank's unit MIMs sit under the
TopMetal1 tank lines, symmetric about the tank axis, with their switches
between them, and the two varactor halves are mirrored about the same axis.
The band2 segment's cells sit outboard of the varactor's main coupling MIMs,
mirrored in the same way, with its transmission gate and park device above
the vtune strap.
The coil's feed is labelled `tank_p` and `tank_n` on TopMetal1 in the middle
of the tank lines, and every other port is labelled on metal in the top cell
too. The core covers 82.8 by 218.5 um (18095 um^2) and extraction adds
462 wiring capacitances, 1012 fF in all (CI run). `make kit-rules` runs the
project's own measurement of LU.b (every N+ area outside a well within 20 um
of a substrate tie) and of the wide-metal spacing rules on the GDS. In the
CI run every one of its 1581 um^2 of N+ lies within 10.9 um of one of 20
ties, and no wide-metal space is short. The plot is made by `doc/plot_layout.py`.

The extraction writes every finger as a device of its own, so the bank
switches and the mirror are drawn in wide fingers to keep the transient cost
down (see the failure notes).
