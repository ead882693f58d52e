* boctune bench harness: supply, pins, reference and the 10 GHz output's load
* The band sources start at code 0 and every deck alters them.

* device under test, its divider off, 40 fF on each 10 GHz output and 20 fF on each I/Q pin
xvco out_p out_n i_p i_n q_p q_n vtune band0 band1 band2 enable div_enable iref vdd 0 vco
xload_p out_p 0 cap_cmim w=5.1u l=5.1u
xload_n out_n 0 cap_cmim w=5.1u l=5.1u
xload_ip i_p 0 cap_cmim w=3.6u l=3.6u
xload_in i_n 0 cap_cmim w=3.6u l=3.6u
xload_qp q_p 0 cap_cmim w=3.6u l=3.6u
xload_qn q_n 0 cap_cmim w=3.6u l=3.6u

* supply, 0.2 ohm and 0.5 nH of package
vsupply supply 0 {vdd}
rsupply supply supply_l 0.2
lsupply supply_l vdd 0.5n

* control pins through their source impedances
vtune_source vtune_drive 0 0.55
rtune vtune_drive vtune 1k
vband0 band0_drive 0 0
rband0 band0_drive band0 50
vband1 band1_drive 0 0
rband1 band1_drive band1 50
vband2 band2_drive 0 0
rband2 band2_drive band2 50
venable enable_drive 0 {vdd}
renable enable_drive enable 50
* div_enable stays low unless a deck alters its pulse
vdiv_enable div_enable_drive 0 dc 0 pulse(0 0 0 50p 50p 1 2)
rdiv_enable div_enable_drive div_enable 50

* reference, 1 mA at 27 C and proportional to absolute temperature
* ref_level carries the tolerance (1 nominal), so a search can alter it.
vref_level ref_level 0 {iref_scale}
bref 0 iref i=1m*v(ref_level)*(temper+273.15)/300.15
riref_source iref 0 1meg
