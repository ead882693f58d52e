boctune supply power at band code 7 and standby current, Vtune 0.55 V
.include circuits/vco.spice
.include circuits/vco_core.spice
.include benches/harness.spice

* start near a 0.95 V amplitude, as in the osc bench
.param kick=0.079 tail_start=0.5
.ic v(xvco.tank_p)={vdd+kick/2} v(xvco.tank_n)={vdd-kick/2} v(xvco.xcore.tail)={tail_start}
.save v(xvco.tank_p) v(xvco.tank_n) i(vsupply) v(xvco.xcore.tail)
* The tail capacitor holds the tail node near its swinging level, 0.11 V above
* the operating point, so each run starts it there after an operating point at
* its code. A reset drops every alter, so the code is set again after it.

.control
set wr_singlescale
set wr_vecnames
let high = @vsupply[dc]
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = high
op
let start = v(xvco.xcore.tail) + 0.11
alterparam tail_start = $&start
destroy all
reset
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = high

* 40 cycles at 9.0 GHz
tran 1p 4.44n 0 1p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let current = -i(vsupply)
let supply = @vsupply[dc]
wrdata power_code7.txt tank current
echo "supply_v = $&supply"
destroy all

* standby, enable low, at codes 7 and 0
* Code 7 puts every band bit's pull-downs on the bank's feeds and code 0 none. The
* kick is set to zero, but the .ic still holds the tank at
* exactly vdd while the supply node sits lower by the drop on 0.2 ohm. The coil then
* starts with a common-mode current that rings with the decoupling and the package
* for about 10 ns, so the post script averages over the second half of 20 ns.
alterparam kick = 0
reset
alter venable dc = 0
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = high
* The tail node starts where the disabled circuit holds it, or the tail capacitor
* would charge through the pair in subthreshold for far longer than the run.
op
let start = v(xvco.xcore.tail)
alterparam tail_start = $&start
destroy all
reset
alter venable dc = 0
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = high
tran 10p 20n
let current = -i(vsupply)
wrdata standby_code7.txt current
destroy all

* The disabled tail node sits elsewhere at code 0, where the legs are parted from it,
* so its start is taken again from that code's operating point.
reset
alter venable dc = 0
op
let start = v(xvco.xcore.tail)
alterparam tail_start = $&start
destroy all
reset
alter venable dc = 0
tran 10p 20n
let current = -i(vsupply)
wrdata standby_code0.txt current
.endc
.end
