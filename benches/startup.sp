boctune start-up from the enable edge, every band code at Vtune 0.55 V
.include circuits/vco.spice
.include circuits/vco_core.spice
.include benches/harness.spice

* enable rises at 0.5 ns with a 50 ps edge, set in the control block

* seeded tank noise
* A unit gaussian sequence, new value every 20 ps, drives a transconductance
* across the tank. The control block sets its gain from the tank's own .noise
* density at 10 GHz, with the VCO disabled. Each new value is a breakpoint, so
* a faster sequence costs time steps. 2 ps steps give the t90 of 1 ps steps
* within 1 %, because only the envelope and the mirror gate are timed.
vnoise noise 0 dc 0 ac 1 trrandom(2 20p 0 1 0)
gnoise xvco.tank_p xvco.tank_n noise 0 1

.control
set wr_singlescale
set wr_vecnames
let high = @vsupply[dc]
alter @venable[pwl] = [ 0 0 0.5n 0 0.55n $&high ]

* noise current density across the tank, referred to the gaussian source
noise v(xvco.tank_p, xvco.tank_n) vnoise lin 1 10g 10g
let density = inoise_spectrum
* held samples roll off as sinc(f T), 0.935 at 10 GHz
let gain = density * sqrt(1 / (2 * 20e-12)) / 0.935
echo "tank_noise_density_a = $&density"
alter @gnoise[gain] = gain
destroy all
save v(xvco.tank_p) v(xvco.tank_n) v(iref) v(xvco.xcore.tail)

* code 0
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
tran 2p 6n 0 2p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code0.txt tank v(iref) v(xvco.xcore.tail)
destroy all

* code 1
alter vband0 dc = high
alter vband1 dc = 0
alter vband2 dc = 0
tran 2p 6n 0 2p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code1.txt tank v(iref) v(xvco.xcore.tail)
destroy all

* code 2
alter vband0 dc = 0
alter vband1 dc = high
alter vband2 dc = 0
tran 2p 6n 0 2p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code2.txt tank v(iref) v(xvco.xcore.tail)
destroy all

* code 3
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = 0
tran 2p 6n 0 2p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code3.txt tank v(iref) v(xvco.xcore.tail)
destroy all

* code 4
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = high
tran 2p 6n 0 2p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code4.txt tank v(iref) v(xvco.xcore.tail)
destroy all

* code 5
alter vband0 dc = high
alter vband1 dc = 0
alter vband2 dc = high
tran 2p 6n 0 2p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code5.txt tank v(iref) v(xvco.xcore.tail)
destroy all

* code 6
alter vband0 dc = 0
alter vband1 dc = high
alter vband2 dc = high
tran 2p 6n 0 2p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code6.txt tank v(iref) v(xvco.xcore.tail)
destroy all

* code 7
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = high
tran 2p 6n 0 2p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code7.txt tank v(iref) v(xvco.xcore.tail)
destroy all
.endc
.end
