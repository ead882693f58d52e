boctune VCO into its divider at band codes 0, 4 and 7, Vtune 0.55 V, and div_enable toggled
.include circuits/vco.spice
.include circuits/vco_core.spice
.include benches/harness.spice

* the divider beside the buffer, 20 fF on each I/Q pin
* The 10 GHz outputs keep their 40 fF, so the buffer drives the divider and the
* output pins together.
xdivider out_p out_n i_p i_n q_p q_n enable div_enable vdd 0 vco_divider
xload_ip i_p 0 cap_cmim w=3.6u l=3.6u
xload_in i_n 0 cap_cmim w=3.6u l=3.6u
xload_qp q_p 0 cap_cmim w=3.6u l=3.6u
xload_qn q_n 0 cap_cmim w=3.6u l=3.6u
vdiv_enable div_enable_drive 0 dc 0 pulse(0 0 0 50p 50p 1 2)
rdiv_enable div_enable_drive div_enable 50

* start near a 0.95 V amplitude with the tail lifted, as in the osc bench
* The divider starts with its outputs apart, or it sits at its balance point with
* no mismatch.
.param kick=0.079 tail_start=0.5 supply_start=1.2
btemperature temperature 0 v=temper
.ic v(xvco.tank_p)={vdd+kick/2} v(xvco.tank_n)={vdd-kick/2} v(xvco.xcore.tail)={tail_start} v(vdd)={supply_start}
.ic v(i_p)={vdd-0.1} v(i_n)={vdd-0.4} v(q_p)={vdd-0.1} v(q_n)={vdd-0.4}
.save v(xvco.tank_p) v(xvco.tank_n) v(out_p) v(out_n) v(i_p) v(i_n) v(q_p) v(q_n) v(xvco.xcore.tail) v(vdd) v(temperature) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
let high = @vsupply[dc]
set tail_lift = 0.11
alter @vdiv_enable[pulse] = [ $&high $&high 0 50p 50p 1 2 ]

* code 0, 40 cycles
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
op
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
alter @vdiv_enable[pulse] = [ $&high $&high 0 50p 50p 1 2 ]
tran 1p 3.92n 0 1p
meas tran tail_settled avg v(xvco.xcore.tail) from=2.94n to=3.92n
let tail_lift = tail_settled - $tail_operating
set tail_lift = "$&tail_lift"
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let out = v(out_p) - v(out_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
wrdata chain_code0.txt tank out in_phase quadrature
destroy all

* code 7, 34 cycles
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = high
op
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
alter @vdiv_enable[pulse] = [ $&high $&high 0 50p 50p 1 2 ]
tran 1p 3.8n 0 1p
meas tran tail_settled avg v(xvco.xcore.tail) from=2.69n to=3.8n
let tail_lift = tail_settled - $tail_operating
set tail_lift = "$&tail_lift"
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let out = v(out_p) - v(out_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
wrdata chain_code7.txt tank out in_phase quadrature
destroy all

* code 4, div_enable low from 4 to 7 ns
* The divider's feed recharges the 490 fF clock couplings for about 3 ns after
* div_enable rises, so the last state holds 8 ns to see the divider start again.
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = high
op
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
alter @vdiv_enable[pulse] = [ $&high 0 4n 50p 50p 3n 20n ]
tran 1p 15n 0 1p
meas tran tail_settled avg v(xvco.xcore.tail) from=2.55n to=3.9n
let tail_lift = tail_settled - $tail_operating
set tail_lift = "$&tail_lift"
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let out = v(out_p) - v(out_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let current = -i(vsupply)
wrdata chain_code4.txt tank out in_phase quadrature current
destroy all
.endc
.end
