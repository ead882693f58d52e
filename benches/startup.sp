boctune start-up from the enable edge, every band code at Vtune 0.55 V
.include circuits/vco.spice

xvco out_p out_n vtune band0 band1 band2 enable iref vdd 0 vco
xload_p out_p 0 cap_cmim w=5.1u l=5.1u
xload_n out_n 0 cap_cmim w=5.1u l=5.1u

vsupply supply 0 {vdd}
rsupply supply supply_l 0.2
lsupply supply_l vdd 0.5n
vtune_source vtune_drive 0 0.55
rtune vtune_drive vtune 1k
vband0 band0_drive 0 0
rband0 band0_drive band0 50
vband1 band1_drive 0 0
rband1 band1_drive band1 50
vband2 band2_drive 0 0
rband2 band2_drive band2 50
iref_source 0 iref 1m
riref_source iref 0 1meg

* enable rises at 0.5 ns with a 50 ps edge
* A 1 ps step is enough here, because only the envelope and the mirror gate are
* timed. Frequency is never read from this bench.
venable enable_drive 0 pwl(0 0 0.5n 0 0.55n {vdd})
renable enable_drive enable 50

* seeded tank noise
* A unit gaussian sequence, new value every 5 ps (100 GHz wide), drives a
* transconductance across the tank. The control block sets its gain from the
* tank's own .noise density at 10 GHz, with the VCO disabled.
vnoise noise 0 dc 0 ac 1 trrandom(2 5p 0 1 0)
gnoise xvco.tank_p xvco.tank_n noise 0 1

.control
set wr_singlescale
set wr_vecnames
let high = @vsupply[dc]

* noise current density across the tank, referred to the gaussian source
noise v(xvco.tank_p, xvco.tank_n) vnoise lin 1 10g 10g
let density = inoise_spectrum
let gain = density * sqrt(1 / (2 * 5e-12))
echo "tank_noise_density_a = $&density"
alter @gnoise[gain] = gain
destroy all
save v(xvco.tank_p) v(xvco.tank_n) v(iref) v(xvco.tail)

* code 0
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
tran 1p 7n 0 1p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code0.txt tank v(iref) v(xvco.tail)
destroy all

* code 1
alter vband0 dc = high
alter vband1 dc = 0
alter vband2 dc = 0
tran 1p 7n 0 1p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code1.txt tank v(iref) v(xvco.tail)
destroy all

* code 2
alter vband0 dc = 0
alter vband1 dc = high
alter vband2 dc = 0
tran 1p 7n 0 1p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code2.txt tank v(iref) v(xvco.tail)
destroy all

* code 3
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = 0
tran 1p 7n 0 1p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code3.txt tank v(iref) v(xvco.tail)
destroy all

* code 4
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = high
tran 1p 7n 0 1p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code4.txt tank v(iref) v(xvco.tail)
destroy all

* code 5
alter vband0 dc = high
alter vband1 dc = 0
alter vband2 dc = high
tran 1p 7n 0 1p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code5.txt tank v(iref) v(xvco.tail)
destroy all

* code 6
alter vband0 dc = 0
alter vband1 dc = high
alter vband2 dc = high
tran 1p 7n 0 1p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code6.txt tank v(iref) v(xvco.tail)
destroy all

* code 7
alter vband0 dc = high
alter vband1 dc = high
alter vband2 dc = high
tran 1p 7n 0 1p
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata startup_code7.txt tank v(iref) v(xvco.tail)
destroy all
.endc
.end
