boctune divider driven from an ideal tank voltage, 0.7 V differential
.include benches/divider_harness.spice

* 32 input cycles a point, the last 16 measured
* Against an 80-cycle record at 0.5 ps, this reads the swing within 0.6 % and the
* I/Q phase within 0.05 degree. 1 ps steps alone move the swing by about 0.1 %.

.control
set wr_singlescale
set wr_vecnames

alterparam f_in = 8.5e9
reset
tran 1p 3.765n 0 1p
let clock = v(tank_p) - v(tank_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let current = i(vdivider)
wrdata divider_8p5.txt clock in_phase quadrature current
destroy all

alterparam f_in = 9.0e9
reset
tran 1p 3.556n 0 1p
let clock = v(tank_p) - v(tank_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let current = i(vdivider)
wrdata divider_9p0.txt clock in_phase quadrature current
destroy all

alterparam f_in = 10.0e9
reset
tran 1p 3.2n 0 1p
let clock = v(tank_p) - v(tank_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let current = i(vdivider)
wrdata divider_10p0.txt clock in_phase quadrature current
destroy all

alterparam f_in = 10.5e9
reset
tran 1p 3.048n 0 1p
let clock = v(tank_p) - v(tank_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let current = i(vdivider)
wrdata divider_10p5.txt clock in_phase quadrature current
destroy all

alterparam f_in = 11.2e9
reset
tran 1p 2.857n 0 1p
let clock = v(tank_p) - v(tank_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let current = i(vdivider)
wrdata divider_11p2.txt clock in_phase quadrature current
destroy all
.endc
.end
