boctune divider driven from an ideal tank voltage, 0.7 V differential
.include benches/divider_harness.spice

* 40 input cycles a point, the last 24 measured
* 0.5 ps steps hold the I/Q crossings to about 0.05 degrees

.control
set wr_singlescale
set wr_vecnames

alterparam f_in = 8.5e9
reset
tran 0.5p 4.706n 0 0.5p
let clock = v(tank_p) - v(tank_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let current = i(vdivider)
wrdata divider_8p5.txt clock in_phase quadrature current
destroy all

alterparam f_in = 9.0e9
reset
tran 0.5p 4.444n 0 0.5p
let clock = v(tank_p) - v(tank_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let current = i(vdivider)
wrdata divider_9p0.txt clock in_phase quadrature current
destroy all

alterparam f_in = 10.0e9
reset
tran 0.5p 4.0n 0 0.5p
let clock = v(tank_p) - v(tank_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let current = i(vdivider)
wrdata divider_10p0.txt clock in_phase quadrature current
destroy all

alterparam f_in = 10.5e9
reset
tran 0.5p 3.81n 0 0.5p
let clock = v(tank_p) - v(tank_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let current = i(vdivider)
wrdata divider_10p5.txt clock in_phase quadrature current
destroy all

alterparam f_in = 11.2e9
reset
tran 0.5p 3.572n 0 0.5p
let clock = v(tank_p) - v(tank_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let current = i(vdivider)
wrdata divider_11p2.txt clock in_phase quadrature current
destroy all
.endc
.end
