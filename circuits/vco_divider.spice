* boctune divide-by-two, I and Q at half the VCO frequency
.subckt vco_divider out_p out_n i_p i_n q_p q_n enable div_enable vdd vss

* Stack at ss, -40 C, 1.08 V: the load drops 0.25 V at the low output, the track
* pair's gate sits at 0.83 to 1.08 V and its VGS is about 0.6 V, so the latch's
* common source sits near 0.3 to 0.45 V. The clock devices have no tail under them
* and take all of it. Their gates are AC-coupled from the buffer and biased from a
* replica of their own, so the buffer's 0.78 V common mode never sets their current.

* clock coupling, 100 fF a side
* Four times the two clock gates on each phase, so the latch sees 80 % of the buffer's swing.
* The bias resistors put the high-pass corner near 160 MHz. AC coupling also drops
* the buffer's offset, so the clock's duty cycle holds the I/Q phase.
xcouple_p out_p clock_p cap_cmim w=8.1u l=8.1u
xcouple_n out_n clock_n cap_cmim w=8.1u l=8.1u
xbias_p bias clock_p vss rppd w=0.5u l=19u b=0
xbias_n bias clock_n vss rppd w=0.5u l=19u b=0

* master on clock_p gives I, slave on clock_n gives Q
xmaster q_n q_p clock_p clock_n i_p i_n vdd vss vco_divider_latch
xslave i_p i_n clock_n clock_p q_p q_n vdd vss vco_divider_latch

* clock bias replica, about 100 uA
* One clock device's finger at a sixth of its width, so each clock device idles near
* 0.6 mA. The rppd feed makes the latch current follow (vdd - VGS) / R, and with rppd
* loads the output swing follows a resistor ratio, not the sheet.
xreplica bias bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xfeed feed bias vss rppd w=1u l=24u b=0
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

* loads, 500 ohm
* 1 mA through 500 ohm gives about 0.5 V differential. With 20 fF of pin load and
* about 20 fF of own and next-stage gates the output settles in 20 ps, under half a
* clock period at 11.2 GHz.
xload_p vdd q_p vss rppd w=2u l=3.6u b=0
xload_n vdd q_n vss rppd w=2u l=3.6u b=0

* track pair, 3 um a side, gm R about 2 at 0.5 mA a side
xtrack_p q_n d_p track vss sg13_lv_nmos w=3u l=0.13u ng=2
xtrack_n q_p d_n track vss sg13_lv_nmos w=3u l=0.13u ng=2

* hold pair, cross-coupled, the same size so its loop gain is the track pair's
xhold_p q_n q_p hold vss sg13_lv_nmos w=3u l=0.13u ng=2
xhold_n q_p q_n hold vss sg13_lv_nmos w=3u l=0.13u ng=2

* clock devices, 6 um, no tail
xclock_track track clock_track vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xclock_hold hold clock_hold vss vss sg13_lv_nmos w=6u l=0.13u ng=4

.ends vco_divider_latch
