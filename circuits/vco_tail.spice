* boctune tail mirror with enable
.subckt vco_tail iref enable band0 band1 band2 tail buffer_tail enable_n mirror_gate vdd vss

* reference diode
* 8 fingers of 10 um at L 1 um carry 1 mA at 12.5 uA/um (gm/ID about 8). Every mirror
* device has the same L so the ratios hold over corners, and L 1 um halves the
* flicker noise that the legs put on the tail against L 0.5 um, at the cost of four
* times the gate capacitance, about 5 pF on the mirror gate with every leg. The fingers are wide
* because extraction simulates every finger as a device of its own.
xref mirror_gate mirror_gate vss vss sg13_lv_nmos w=80u l=1u ng=8

* core leg, 3.5 mA for code 0
* Sized for a tail ratio of 3 at ss_hot, code 7, where the loss is highest.
xcore tail mirror_gate vss vss sg13_lv_nmos w=280u l=1u ng=28

* band legs, binary, 0.15 mA a code up to 4.55 mA at code 7
* The tank's loss grows about 30 % from code 0 to code 7 at the cold corners and 43 %
* when slow and hot, so the step splits the two. A steeper step puts the cold codes
* 6 and 7 15 % above codes 0 and 1, and a flatter one costs tail margin at ss_hot.
xleg0 leg0 mirror_gate vss vss sg13_lv_nmos w=12u l=1u ng=2
xleg1 leg1 mirror_gate vss vss sg13_lv_nmos w=24u l=1u ng=4
xleg2 leg2 mirror_gate vss vss sg13_lv_nmos w=48u l=1u ng=8

* leg switches, 20 um a mA, so each drops under 20 mV and the tail keeps its headroom
xswitch0 tail band0 leg0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xswitch1 tail band1 leg1 vss sg13_lv_nmos w=6u l=0.13u ng=2
xswitch2 tail band2 leg2 vss sg13_lv_nmos w=12u l=0.13u ng=4

* buffer leg, 4 mA
* Its current moves the buffer's input capacitance and so the frequency, a third as
* much as the core leg's, so it shares the legs' L.
xbuffer buffer_tail mirror_gate vss vss sg13_lv_nmos w=320u l=1u ng=32

* tail capacitor
* 4 pF shorts the mirror's noise near 2 w0, so about 7 % of it reaches the pair
* instead of 80 %. Its time constant with the pair's sources stays near 0.05 ns, well
* under the envelope's, and under 8 pF the tail does not squeg.
xtail_cap tail vss cap_cmim w=51.6u l=51.6u

* enable inverter
* The pull-up is a 24 kohm rppd, 50 uA from vdd while enabled. Only the enabling edge
* must be fast, and that is the pull-down's edge. It discharges the reference switch's
* gate too, so at 4 um enable_n falls within 0.35 ns at ss_cold (1.6 ns at 1 um).
xpullup vdd enable_n vss rppd w=0.5u l=46u b=0
xinverter enable_n enable vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference steering while disabled
* Steering the live 1 mA reference to vss holds iref near 40 mV, so the pin never charges
* towards the source's compliance in standby.
xsteer iref enable_n vss vss sg13_lv_nmos w=20u l=0.13u ng=2

* reference switch and mirror gate pull-down
* At 40 to 57 mV on their gate the legs leak 4.3 uA at ss_hot, so in standby the gate is
* parted from the iref pin and pulled to vss. The switch sits in series with the
* reference, where its drop moves only the pin and neither the mirror's ratios nor its
* noise. Its n-well is tied to the pin, its source, to avoid body effect. The diode's
* gate sits above 0.5 V on a supply of 1.08 V at ss_cold, so no switch is strong there,
* and 1 mA drops 0.17 V (0.10 V at tt). An NMOS half would take off less than 5 mV at
* ss_cold, because its gate is only 0.5 V above the diode's.
xswitch mirror_gate enable_n iref iref sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
* only holds the gate against leakage
xgate_pulldown mirror_gate enable_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends vco_tail
