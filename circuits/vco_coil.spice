* boctune lumped coil, not drawn
.subckt vco_coil tank_p tank_n center

* 0.7 nH differential as two uncoupled 0.35 nH halves about the centre tap
* Series R gives Q 12 at 10 GHz and 27 C and follows aluminium's 3.9e-3 /K.
lhalf_p tank_p coil_p 0.35n
rhalf_p coil_p center 1.833 tc1=3.9e-3
lhalf_n tank_n coil_n 0.35n
rhalf_n coil_n center 1.833 tc1=3.9e-3

* winding self-capacitance, 15 fF differential
cself tank_p tank_n 15f

.ends vco_coil
