* boctune bench harness: supply, pins, reference and divider load
* The band sources start at code 0 and every deck alters them.

* device under test and its 40 fF divider load per side
xvco out_p out_n vtune band0 band1 band2 enable iref vdd 0 vco
xload_p out_p 0 cap_cmim w=5.1u l=5.1u
xload_n out_n 0 cap_cmim w=5.1u l=5.1u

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

* reference, 1 mA at 27 C and proportional to absolute temperature
* ref_level carries the tolerance (1 nominal), so a search can alter it.
vref_level ref_level 0 {iref_scale}
bref 0 iref i=1m*v(ref_level)*(temper+273.15)/300.15
riref_source iref 0 1meg
