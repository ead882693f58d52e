boctune oscillation at band codes 0, 4 and 7, Vtune 0.55 V
.include circuits/vco.spice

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
iref_source 0 iref 1m
riref_source iref 0 1meg

* 0.1 V kick across the tank, which starts the coil near a tenth of its final current
.ic v(xvco.tank_p)={vdd+0.05} v(xvco.tank_n)={vdd-0.05}

.control
save v(xvco.tank_p) v(xvco.tank_n) v(out_p) v(out_n)
set wr_singlescale
set wr_vecnames
let high = @vsupply[dc]

* code 0
tran 0.5p 3.4n 0 0.5p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let out = v(out_p) - v(out_n)
wrdata osc_code0.txt tank out
destroy all

* code 4
alter vband2 dc = high
tran 0.5p 3.4n 0 0.5p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let out = v(out_p) - v(out_n)
wrdata osc_code4.txt tank out
destroy all

* code 7
alter vband0 dc = high
alter vband1 dc = high
tran 0.5p 3.4n 0 0.5p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let out = v(out_p) - v(out_n)
wrdata osc_code7.txt tank out
.endc
.end
