* boctune tail mirror with enable
.subckt vco_tail iref enable band1 band2 tail buffer_tail vdd vss

* reference diode
* 10 fingers of 4 um at L 0.5 um carry 1 mA at 25 uA/um (gm/ID about 6.5), which keeps
* the shared gate near 2 pF with every leg on it
xref iref iref vss vss sg13_lv_nmos w=40u l=0.5u ng=10

* core leg, 3.5 mA for code 0
xcore tail iref vss vss sg13_lv_nmos w=140u l=0.5u ng=35

* band legs follow band1 and band2 so the amplitude holds across the coil's Q
* band1 leg adds 0.5 mA, band2 leg adds 1 mA
xleg1 leg1 iref vss vss sg13_lv_nmos w=20u l=0.5u ng=5
xleg2 leg2 iref vss vss sg13_lv_nmos w=40u l=0.5u ng=10

* leg switches, wide so each drops under 20 mV and the tail node keeps its headroom
xswitch1 tail band1 leg1 vss sg13_lv_nmos w=10u l=0.13u ng=5
xswitch2 tail band2 leg2 vss sg13_lv_nmos w=20u l=0.13u ng=10

* buffer leg, 4 mA
xbuffer buffer_tail iref vss vss sg13_lv_nmos w=160u l=0.5u ng=40

* enable inverter
* The pull-up is a 24 kohm rppd, 50 uA from vdd while enabled. Only the enabling edge
* must be fast, and that is the pull-down's edge.
xpullup vdd enable_n vss rppd w=0.5u l=46u b=0
xinverter enable_n enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reference steering while disabled
* Steering the live 1 mA reference to vss holds iref near 40 mV, so the pin never charges
* towards the source's compliance in standby and the mirror gate starts from ground.
xsteer iref enable_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10

.ends vco_tail
