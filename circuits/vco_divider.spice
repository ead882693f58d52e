* boctune divide-by-two, I and Q at half the VCO frequency
.subckt vco_divider out_p out_n i_p i_n q_p q_n enable div_enable vdd vss

* Stack at ss, -40 C, 1.08 V and 11.2 GHz: the outputs swing between 0.54 and
* 0.95 V, so the track pair's gates sit at most 0.95 V and their common source moves
* between 0.06 and 0.22 V. The clock devices have no tail under them and work as
* switches in triode across those 0.06 to 0.22 V, with their gates at 0.56 to 0.85 V.
* Their gates are AC-coupled from the buffer and biased from a replica of their own,
* so the buffer's common mode never sets their current.

* clock coupling, 300 fF a side
* The gates see about 70 % of the buffer's swing. The bias resistors, about 1.2 kohm,
* put the high-pass corner near 330 MHz, so the gates recover from the first
* cycles' charge within about 2 ns and the testbench can stay short.
* AC coupling drops the buffer's offset, so the clock's duty cycle holds the I/Q phase.
xcouple_p out_p clock_p cap_cmim w=14u l=14u
xcouple_n out_n clock_n cap_cmim w=14u l=14u
xbias_p bias clock_p vss rppd w=0.5u l=2u b=0
xbias_n bias clock_n vss rppd w=0.5u l=2u b=0

* master on clock_p gives I, slave on clock_n gives Q
xmaster q_n q_p clock_p clock_n i_p i_n vdd vss vco_divider_latch
xslave i_p i_n clock_n clock_p q_p q_n vdd vss vco_divider_latch

* clock bias replica, one 2 um finger of a clock device
* The feed, about 3.4 kohm, sets the latch current. At 2.6 kohm the extracted divider
* ran faster at ss_hot but lost lock at 8.5 GHz, ff_cold.
xreplica bias bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xfeed feed bias vss rppd w=1u l=13u b=0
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

* loads, about 360 ohm
* Set with the hold pair and the feed for the extracted wiring, about 16 fF an
* output. At 520 ohm the divider lost lock above 10 GHz at ss_hot. The output only
* partly settles in half a clock period at 11.2 GHz, so the loads are sized for the
* swing there rather than for I R.
* Drawn 4 um wide, not 2, because a mismatch of the slave's loads moves Q's edges,
* and four times the area halves it for about 1.3 fF more on each output.
xload_p vdd q_p vss rppd w=4u l=5.4u b=0
xload_n vdd q_n vss rppd w=4u l=5.4u b=0

* track pair, 14 um
* At 6 um the divider lost lock at 11.2 GHz, ss_hot, and at 10 um it gave 6 % less
* swing there. Wider pairs load the other latch's outputs.
xtrack_p q_n d_p track vss sg13_lv_nmos w=14u l=0.13u ng=7
xtrack_n q_p d_n track vss sg13_lv_nmos w=14u l=0.13u ng=7

* hold pair, cross-coupled, 10 um
* Narrower than the track pair. Its width sets the self-oscillation frequency. At
* 6 um it rose above 8 GHz at tt and the divider lost lock at 8.5 GHz, ff_cold.
* At 8 um the extracted divider lost lock at 8.5 GHz, ff_cold, and at 12 um it gave
* less swing at 11.2 GHz, ss_hot.
xhold_p q_n q_p hold vss sg13_lv_nmos w=10u l=0.13u ng=5
xhold_n q_p q_n hold vss sg13_lv_nmos w=10u l=0.13u ng=5

* clock devices, 40 um
* At 24 um the swing at 11.2 GHz, ss_hot, fell by 16 %.
xclock_track track clock_track vss vss sg13_lv_nmos w=40u l=0.13u ng=20
xclock_hold hold clock_hold vss vss sg13_lv_nmos w=40u l=0.13u ng=20

.ends vco_divider_latch
