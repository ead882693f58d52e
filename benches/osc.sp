boctune oscillation at band codes 0, 4 and 7, Vtune 0.55 V
.include circuits/vco.spice
.include circuits/vco_core.spice
.include benches/harness.spice

* start near a 0.95 V amplitude
* The operating point holds the tank at the .ic, so the coil's series resistance
* carries kick / R, and that current stores the energy. 79 mV is 0.95 V over the
* coil's Q at 10 GHz and 27 C. Each run scales it to its code's frequency and to
* the coil's resistance at the corner's temperature, read from a B-source, because
* a cold start 35 % too high takes ten cycles to settle.
.param kick=0.079 tail_start=0.5 supply_start=1.2
btemperature temperature 0 v=temper
.ic v(xvco.tank_p)={vdd+kick/2} v(xvco.tank_n)={vdd-kick/2} v(xvco.xcore.tail)={tail_start} v(vdd)={supply_start}
.save v(xvco.tank_p) v(xvco.tank_n) v(out_p) v(out_n) v(xvco.xcore.tail) v(vdd) v(temperature)
* The tail capacitor holds the tail node near its swinging level, 0.10 to 0.15 V
* above the operating point, so each run starts it there after an operating point
* at its code. The first run starts 0.11 V up and runs 40 cycles, and each run's
* settled tail over its last ten cycles sets the next run's lift. The lift starves
* the pair at the starting point, so the supply node is held at its operating
* level too, or the package rings for 15 cycles. A reset
* drops every alter, so the code is set again after it.

.control
set wr_singlescale
set wr_vecnames
let high = @vsupply[dc]
set tail_lift = 0.11

* 34 cycles (40 for the first) at the lowest frequency each code reaches over the corners,
* so a run that takes 1.2 ns to settle still measures 20 cycles. That length is kept
* at low supply (ss_hot, ss_cold): at ss_cold the envelope takes up to 17 cycles,
* and at both a buffer slip that loads the tank takes 10 to 12 (failure notes). At
* tt and ff_cold it settles within 4, the first run too (CI run of commit 40b125a),
* so there each run lasts 26 of those cycles. Each run reads the supply it runs at.
* 1 ps steps, from the convergence run in the bench notes

* code 0, at least 10.2 GHz
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
op
let stop = 3.92e-9 * (26 + 14 * (high lt 1.2)) / 40
set stop = "$&stop"
let from = stop - 0.98e-9
set from = "$&from"
let kick_run = 0.079 * 0.949 * (1 + 3.9e-3 * (v(temperature) - 27))
alterparam kick = $&kick_run
let start = v(xvco.xcore.tail) + $tail_lift
let tail_operating = v(xvco.xcore.tail)
set tail_operating = "$&tail_operating"
alterparam tail_start = $&start
let supply = v(vdd)
alterparam supply_start = $&supply
destroy all
reset
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
tran 1p $stop 0 1p
meas tran tail_settled avg v(xvco.xcore.tail) from=$from to=$stop
let tail_lift = tail_settled - $tail_operating
set tail_lift = "$&tail_lift"
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let out = v(out_p) - v(out_n)
wrdata osc_code0.txt tank out
destroy all

* code 4, at least 9.5 GHz
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = high
op
let stop = 3.6e-9 * (26 + 8 * (high lt 1.2)) / 34
set stop = "$&stop"
let from = stop - 1.05e-9
set from = "$&from"
let kick_run = 0.079 * 1.042 * (1 + 3.9e-3 * (v(temperature) - 27))
alterparam kick = $&kick_run
let start = v(xvco.xcore.tail) + $tail_lift
let tail_operating = v(xvco.xcore.tail)
set tail_operating = "$&tail_operating"
alterparam tail_start = $&start
let supply = v(vdd)
alterparam supply_start = $&supply
destroy all
reset
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = high
tran 1p $stop 0 1p
meas tran tail_settled avg v(xvco.xcore.tail) from=$from to=$stop
let tail_lift = tail_settled - $tail_operating
set tail_lift = "$&tail_lift"
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let out = v(out_p) - v(out_n)
wrdata osc_code4.txt tank out
destroy all

* code 7, at least 9.0 GHz
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = high
op
let stop = 3.8e-9 * (26 + 8 * (high lt 1.2)) / 34
set stop = "$&stop"
let from = stop - 1.11e-9
set from = "$&from"
let kick_run = 0.079 * 1.096 * (1 + 3.9e-3 * (v(temperature) - 27))
alterparam kick = $&kick_run
let start = v(xvco.xcore.tail) + $tail_lift
let tail_operating = v(xvco.xcore.tail)
set tail_operating = "$&tail_operating"
alterparam tail_start = $&start
let supply = v(vdd)
alterparam supply_start = $&supply
destroy all
reset
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = high
tran 1p $stop 0 1p
meas tran tail_settled avg v(xvco.xcore.tail) from=$from to=$stop
let tail_lift = tail_settled - $tail_operating
set tail_lift = "$&tail_lift"
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let out = v(out_p) - v(out_n)
wrdata osc_code7.txt tank out
.endc
.end
