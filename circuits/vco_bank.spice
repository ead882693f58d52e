* Binary-weighted switched MIM band bank for the VCO tank
.subckt vco_bank tank_p tank_n band0 band1 band2 enable enable_n vdd vss

* bit 0, weight 1
* Unit MIM of 57 fF per side gives a 17 fF differential step once the
* off switch parasitics are in series. The step is set by the crossings:
* with 14.7 fF the band missed 9.5 GHz at ss with fast passives.
XCP0_0 tank_p sw0_p cap_cmim w=6.1u l=6.1u
XCN0_0 tank_n sw0_n cap_cmim w=6.1u l=6.1u
* 60 um per unit keeps the on-state Q near 50, so the bank Q_eff at code 7
* stays above 90. The gate of a switch across the differential tank sits at a
* virtual ground, so its resistance carries no tank current. The switch is
* therefore modelled without the RF gate network (rfmode=0, which moves the
* bank's loss at code 7 by 0.2 %) and drawn in six 10 um fingers, because
* extraction simulates every finger as a device of its own.
XSW0_0 sw0_p band0 sw0_n vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u rfmode=0
* Pull-downs only set the DC level of an on bit, so they stay minimum size
* to add little off-state capacitance.
XPDP0 sw0_p band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u rfmode=0
XPDN0 sw0_n band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u rfmode=0
* 50 kohm feeds keep the off-state loss negligible and draw about 10 uA each
* from the mid node when the bit is on.
XRBP0 mid sw0_p vss rppd w=0.5u l=96u b=0
XRBN0 mid sw0_n vss rppd w=0.5u l=96u b=0

* bit 1, weight 2
* unit MIM per side, repeated
XCP1_0 tank_p sw1_p cap_cmim w=6.1u l=6.1u
XCP1_1 tank_p sw1_p cap_cmim w=6.1u l=6.1u
XCN1_0 tank_n sw1_n cap_cmim w=6.1u l=6.1u
XCN1_1 tank_n sw1_n cap_cmim w=6.1u l=6.1u
* unit switch, repeated
XSW1_0 sw1_p band1 sw1_n vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u rfmode=0
XSW1_1 sw1_p band1 sw1_n vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u rfmode=0
* pull-downs
XPDP1 sw1_p band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u rfmode=0
XPDN1 sw1_n band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u rfmode=0
* bias feeds, 50 kohm
XRBP1 mid sw1_p vss rppd w=0.5u l=96u b=0
XRBN1 mid sw1_n vss rppd w=0.5u l=96u b=0

* bit 2, weight 4
* unit MIM per side, repeated
XCP2_0 tank_p sw2_p cap_cmim w=6.1u l=6.1u
XCP2_1 tank_p sw2_p cap_cmim w=6.1u l=6.1u
XCP2_2 tank_p sw2_p cap_cmim w=6.1u l=6.1u
XCP2_3 tank_p sw2_p cap_cmim w=6.1u l=6.1u
XCN2_0 tank_n sw2_n cap_cmim w=6.1u l=6.1u
XCN2_1 tank_n sw2_n cap_cmim w=6.1u l=6.1u
XCN2_2 tank_n sw2_n cap_cmim w=6.1u l=6.1u
XCN2_3 tank_n sw2_n cap_cmim w=6.1u l=6.1u
* unit switch, repeated
XSW2_0 sw2_p band2 sw2_n vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u rfmode=0
XSW2_1 sw2_p band2 sw2_n vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u rfmode=0
XSW2_2 sw2_p band2 sw2_n vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u rfmode=0
XSW2_3 sw2_p band2 sw2_n vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u rfmode=0
* pull-downs
XPDP2 sw2_p band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u rfmode=0
XPDN2 sw2_n band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u rfmode=0
* bias feeds, 50 kohm
XRBP2 mid sw2_p vss rppd w=0.5u l=96u b=0
XRBN2 mid sw2_n vss rppd w=0.5u l=96u b=0

* Off switch nodes sit at vdd/2 rather than vdd, because a node at vdd plus
* the coupled tank swing would exceed 1.6 V on the off switch. 6.5 kohm per
* leg keeps the divider below 0.2 mA with every bit on.
XRDT mid_high mid vss rppd w=1u l=25u b=0
XRDB mid mid_low vss rppd w=1u l=25u b=0

* divider switches
* Both legs are gated, because through the upper leg alone every high bit's
* feeds draw 12 uA each into its pull-downs in standby. The nodes then float:
* with a bit high they follow its pull-downs to vss, and at code 0 they settle
* between the switches' leakages (about 0.59 V at tt). Both levels are below
* the vdd/2 of operation, so at the enable edge an off switch sees at most
* the swing above vdd/2, and the 1.6 V limit holds at ff_cold. The upper switch
* matches the lower one's on resistance, so mid keeps its level.
XRDP mid_high enable_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XRDS mid_low enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* fixed tank capacitance, 5.5 fF differential
* Trimmed on the extracted core with the tank lines' inductance in place, so the
* band reaches past 9.5 and 10.5 GHz by about the same margin at the passives'
* crossings, the tightest cases. It gave up 9.7 fF to the varactor's band2 segment,
* whose parked cells load the tank at every code. It is placed across the tank,
* and the two 2.7 fF halves face opposite ways so the bottom-plate parasitic splits
* evenly between the sides.
XCFP tank_p tank_n cap_cmim w=1.3u l=1.3u
XCFN tank_n tank_p cap_cmim w=1.3u l=1.3u
.ends vco_bank
