boctune supply power, band code 7, Vtune 0.55 V
.include circuits/vco.spice
.include circuits/vco_core.spice
.include benches/harness.spice

* start near a 0.95 V amplitude, as in the osc bench
.param kick=0.079
.ic v(xvco.tank_p)={vdd+kick/2} v(xvco.tank_n)={vdd-kick/2}
.save v(xvco.tank_p) v(xvco.tank_n) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
let high = @vsupply[dc]
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = high

* 36 cycles at 9.0 GHz
tran 1p 4n 0 1p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let current = -i(vsupply)
let supply = @vsupply[dc]
wrdata power_code7.txt tank current
echo "supply_v = $&supply"
.endc
.end
