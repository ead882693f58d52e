* boctune top level
.subckt vco out_p out_n vtune band0 band1 band2 enable iref vdd vss
xcore tank_p tank_n buffer_tail vtune band0 band1 band2 enable iref vdd vss vco_core

* coil, outside the drawn cells
* The coil lands on the lines' feed, and the lines carry its current to the core's blocks.
xcoil line_p line_n vdd vco_coil
xlines line_p line_n tank_p tank_n vco_lines

* buffer, a drawn cell of its own
* The divide-by-two (vco_divider) is a drawn cell placed beside the buffer, with
* its clock inputs on out_p and out_n and its enable on the same net as here.
xbuffer tank_p tank_n out_p out_n buffer_tail vdd vss vco_buffer

* centre-tap decoupling, 10 pF
xdecouple vdd vss cap_cmim w=81.6u l=81.6u

* wire loads between the drawn cells, the divider's included, from the floorplan
xwires tank_p tank_n buffer_tail out_p out_n enable vss vco_wires
.ends vco
