* boctune tank lines, TopMetal1 from the coil's feed to the core's blocks
* Values from layout/vco_core.py (tank_line_l_c0_v015_ph, tank_line_r_c0_v015_ohm): each
* line's inductance and 10 GHz resistance weighted by the tank current of its stretches,
* code 0 at Vtune 0.15 V, where the band's high edge binds. Extraction sees neither.
* The band2 segment's parked cells at the top of the lines and the smaller fixed MIM
* moved the feed to y = -67.49 um and the printout to 6.475 pH and 0.0932 ohm.
.subckt vco_lines coil_p coil_n tank_p tank_n

* one side each, no coupling: the mutual of the two lines is already in each L
lline_p coil_p line_p 6.475p
rline_p line_p tank_p 0.0932 tc1=3.9e-3
lline_n coil_n line_n 6.475p
rline_n line_n tank_n 0.0932 tc1=3.9e-3

* damping
* 100 ohm across each inductance damps its resonance with the core's capacitance near
* 100 GHz, which the enable edge excites and which otherwise stalls the integrator at
* 2 ps steps. At 10 GHz it adds 1.5 mohm to the line's 90 mohm.
rdamp_p coil_p line_p 100
rdamp_n coil_n line_n 100

.ends vco_lines
