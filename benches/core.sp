boctune drawn core with the lumped coil and its lines, band code 4 at Vtune 0.55 V
.include circuits/vco.spice
.include circuits/vco_buffer.spice
.include benches/harness.spice

* start near a 0.95 V amplitude, as in the osc bench
* The kick follows the coil's resistance at the corner's temperature, read from a
* B-source, so the cold corner does not start 35 % high.
.param kick=0.079 tail_start=0.5 supply_start=1.2
btemperature temperature 0 v=temper
.ic v(xvco.tank_p)={vdd+kick/2} v(xvco.tank_n)={vdd-kick/2} v(xvco.xcore.tail)={tail_start} v(vdd)={supply_start}
.save v(xvco.tank_p) v(xvco.tank_n) v(xvco.xcore.tail) v(vdd) v(temperature)
* The tail capacitor holds the tail node near its swinging level, 0.11 V above
* the operating point, so each run starts it there after an operating point at
* its code, with the supply node at its operating level so the package does not
* ring. A reset drops every alter, so the code is set again after it.

.control
set wr_singlescale
set wr_vecnames
let high = @vsupply[dc]
alter vband2 dc = high
op
let kick_run = 0.079 * 1.042 * (1 + 3.9e-3 * (v(temperature) - 27))
alterparam kick = $&kick_run
let start = v(xvco.xcore.tail) + 0.11
alterparam tail_start = $&start
let supply = v(vdd)
alterparam supply_start = $&supply
destroy all
reset
alter vband2 dc = high

* 30 cycles at 9.5 GHz, 1 ps steps
tran 1p 3.16n 0 1p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata core_code4.txt tank
.endc
.end
