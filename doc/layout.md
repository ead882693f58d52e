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
462 wiring capacitances, 1012 fF in all (CI run of commit b6948bf). `make kit-rules` runs the
project's own measurement of LU.b (every N+ area outside a well within 20 um
of a substrate tie) and of the wide-metal spacing rules on the GDS. In the
CI run of commit b6948bf every one of its 1581 um^2 of N+ lies within 10.9 um of one of 20
ties, and no wide-metal space is short. The plot is made by `doc/plot_layout.py`.

The extraction writes every finger as a device of its own, so the bank
switches and the mirror are drawn in wide fingers to keep the transient cost
down (see the failure notes).

## Buffer and divider

![vco_buffer layout](plots/vco_buffer_layout.png)

`layout/vco_buffer.py` draws the buffer's 24 input fingers in one row in
common-centroid order (ABBA three times, units of two fingers around a
drain) with a dummy at each end, the two loads mirrored about the row's axis
beside a vdd bar, the tank inputs on the left and the outputs on the right.
Its planted fault contacts one side's gates on the wrong side of the row, so
each tank line drives the other output, and LVS catches it.

![vco_divider layout](plots/vco_divider_layout.png)

`layout/vco_divider.py` draws the divider's two latches as mirror images
about the cell's vertical axis, so I and Q see the same wiring, with each
pair in ABBA order. The clock MIMs sit below the latches and tap each clock
line halfway between the two gates it drives. The bias replica, the feed and
the NAND sit at the left. Both scripts keep the netlist's sizes as constants
at their top, and a circuit fault in either block is planted in the
schematic and in the script alike, so that LVS still matches and the bench
sees it.

![floorplan](plots/floorplan.png)

`layout/floorplan.py` reads the three cells' GDS, places the buffer beside
the core at the coil's feed and the divider beside the buffer's outputs,
marks a 200 um footprint for the coil above the core, and writes the wire
loads between the cells into `circuits/vco_wires.spice` from the lengths of
straight routes and the kit's area and edge capacitance per metal (Magic's
extraction rules). The two tank taps are matched in length. The top level
instantiates the generated subcircuit, so a new floorplan is one run of the
script.
