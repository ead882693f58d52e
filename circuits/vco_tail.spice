* boctune tail mirror with enable
.subckt vco_tail iref enable band0 band1 band2 tail buffer_tail vdd vss

* reference diode
* 4 fingers of 10 um at L 0.5 um carry 1 mA at 25 uA/um (gm/ID about 6.5), which keeps
* the shared gate near 2 pF with every leg on it. The fingers are wide because
* extraction simulates every finger as a device of its own.
xref iref iref vss vss sg13_lv_nmos w=40u l=0.5u ng=4

* core leg, 3.5 mA for code 0
* Sized for a tail ratio of 3 at ss_hot, code 7, where the loss is highest.
xcore tail iref vss vss sg13_lv_nmos w=140u l=0.5u ng=14

* band legs, binary, 0.15 mA a code up to 4.55 mA at code 7
* The tank's loss grows about 30 % from code 0 to code 7 at the cold corners and 43 %
* when slow and hot, so the step splits the two. A steeper step puts the cold codes
* 6 and 7 15 % above codes 0 and 1, and a flatter one costs tail margin at ss_hot.
* Their 6 um fingers are the 0.15 mA unit.
xleg0 leg0 iref vss vss sg13_lv_nmos w=6u l=0.5u ng=1
xleg1 leg1 iref vss vss sg13_lv_nmos w=12u l=0.5u ng=2
xleg2 leg2 iref vss vss sg13_lv_nmos w=24u l=0.5u ng=4

* leg switches, 20 um a mA, so each drops under 20 mV and the tail keeps its headroom
xswitch0 tail band0 leg0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xswitch1 tail band1 leg1 vss sg13_lv_nmos w=6u l=0.13u ng=2
xswitch2 tail band2 leg2 vss sg13_lv_nmos w=12u l=0.13u ng=4

* buffer leg, 4 mA
xbuffer buffer_tail iref vss vss sg13_lv_nmos w=160u l=0.5u ng=16

* enable inverter
* The pull-up is a 24 kohm rppd, 50 uA from vdd while enabled. Only the enabling edge
* must be fast, and that is the pull-down's edge.
xpullup vdd enable_n vss rppd w=0.5u l=46u b=0
xinverter enable_n enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reference steering while disabled
* Steering the live 1 mA reference to vss holds iref near 40 mV, so the pin never charges
* towards the source's compliance in standby and the mirror gate starts from ground.
xsteer iref enable_n vss vss sg13_lv_nmos w=20u l=0.13u ng=2

.ends vco_tail
