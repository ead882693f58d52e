* boctune divide-by-two, I and Q at half the VCO frequency
.subckt vco_divider out_p out_n i_p i_n q_p q_n enable div_enable vdd vss

* Stack at ss, -40 C, 1.08 V and 11.2 GHz: the outputs swing between 0.60 and
* 0.96 V, so the track pair's gates sit at most 0.96 V and their common sources move
* between 0.05 and 0.18 V. The clock devices have no tail under them and work as
* switches in triode across those 0.05 to 0.18 V, with their gates at 0.61 to 0.87 V.
* Their gates are AC-coupled from the buffer and biased from a replica of their own,
* so the buffer's common mode never sets their current.

* clock coupling, 490 fF a side
* The gates see about 80 % of the buffer's swing, which widens the lock range at
* both ends of the band (300 fF gave 0.277 V at 11.2 GHz, ss_hot, extracted, against
* 0.290 V now with the wider track pair). The bias resistors, about 1.2 kohm,
* put the high-pass corner near 270 MHz, so the gates recover from the first
* cycles' charge within about 2 ns and the testbench can stay short.
* AC coupling drops the buffer's offset, so the clock's duty cycle holds the I/Q phase.
xcouple_p out_p clock_p cap_cmim w=18u l=18u
xcouple_n out_n clock_n cap_cmim w=18u l=18u
xbias_p bias clock_p vss rppd w=0.5u l=2u b=0
xbias_n bias clock_n vss rppd w=0.5u l=2u b=0

* master on clock_p gives I, slave on clock_n gives Q
xmaster q_n q_p clock_p clock_n i_p i_n vdd vss vco_divider_latch
xslave i_p i_n clock_n clock_p q_p q_n vdd vss vco_divider_latch

* clock bias replica, one 2 um finger of a clock device
* The feed, about 3.1 kohm, sets the latch current. At 2.9 kohm the extracted divider
* lost lock at 8.5 GHz, ff_cold, and at 3.4 kohm it gave 0.293 V at 11.2 GHz, ss_hot.
xreplica bias bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xfeed feed bias vss rppd w=1u l=12u b=0
xfeed_switch feed disable vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* off state: no feed, bias and clock gates at vss
xbias_off bias disable vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* disable = not (enable and div_enable), so standby turns the divider off too
xnand_pa disable enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pb disable div_enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_na disable enable nand_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand_nb nand_mid div_enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends vco_divider

* one CML latch with a tail-less clock pair
.subckt vco_divider_latch d_p d_n clock_track clock_hold q_p q_n vdd vss

* loads, about 330 ohm
* Set with the hold pair and the feed for the extracted wiring, about 16 fF an
* output. At 520 ohm the divider lost lock above 10 GHz at ss_hot. The output only
* partly settles in half a clock period at 11.2 GHz, so the loads are sized for the
* swing there rather than for I R.
* Drawn 4 um wide, not 2, because a mismatch of the slave's loads moves Q's edges,
* and four times the area halves it for about 1.3 fF more on each output.
xload_p vdd q_p vss rppd w=4u l=4.8u b=0
xload_n vdd q_n vss rppd w=4u l=4.8u b=0

* track pair, 18 um
* At 6 um the divider lost lock at 11.2 GHz, ss_hot, and at 10 um it gave 6 % less
* swing there. At 20 um the gain no longer pays for the load on the other latch.
xtrack_p q_n d_p track vss sg13_lv_nmos w=18u l=0.13u ng=9
xtrack_n q_p d_n track vss sg13_lv_nmos w=18u l=0.13u ng=9

* hold pair, cross-coupled, 12 um
* Narrower than the track pair. Its width sets the self-oscillation frequency and
* the lock range at 8.5 GHz, ff_cold, where the divider runs fastest and its clock
* is weakest. At 8 and 10 um the extracted divider lost lock there when driven
* from the ideal clock of its own configuration's bench.
xhold_p q_n q_p hold vss sg13_lv_nmos w=12u l=0.13u ng=6
xhold_n q_p q_n hold vss sg13_lv_nmos w=12u l=0.13u ng=6

* clock devices, 44 um
* At 24 um the swing at 11.2 GHz, ss_hot, fell by 16 %, and at 48 um the divider
* lost lock at 8.5 GHz, ff_cold.
xclock_track track clock_track vss vss sg13_lv_nmos w=44u l=0.13u ng=22
xclock_hold hold clock_hold vss vss sg13_lv_nmos w=44u l=0.13u ng=22

.ends vco_divider_latch
