boctune divider alone, clocked at 10 GHz from an ideal source in place of the buffer

* supply, 0.2 ohm and 0.5 nH of package
vsupply supply 0 {vdd}
rsupply supply supply_l 0.2
lsupply supply_l vdd 0.5n

* buffer output, 0.25 V a side around vdd - 0.3 V through the buffer's 150 ohm loads
vclock_p clock_p_drive 0 dc {vdd-0.3} sin({vdd-0.3} 0.25 10e9 0 0 0)
vclock_n clock_n_drive 0 dc {vdd-0.3} sin({vdd-0.3} -0.25 10e9 0 0 0)
rclock_p clock_p_drive out_p 150
rclock_n clock_n_drive out_n 150

xdivider out_p out_n i_p i_n q_p q_n enable div_enable vdd 0 vco_divider

* next stage, 20 fF a pin
xload_ip i_p 0 cap_cmim w=3.6u l=3.6u
xload_in i_n 0 cap_cmim w=3.6u l=3.6u
xload_qp q_p 0 cap_cmim w=3.6u l=3.6u
xload_qn q_n 0 cap_cmim w=3.6u l=3.6u

* control pins through 50 ohm
venable enable_drive 0 {vdd}
renable enable_drive enable 50
vdiv_enable div_enable_drive 0 {vdd}
rdiv_enable div_enable_drive div_enable 50

* A divider with no mismatch sits at its balance point after the operating point,
* so the outputs start apart.
.ic v(i_p)={vdd-0.1} v(i_n)={vdd-0.4} v(q_p)={vdd-0.1} v(q_n)={vdd-0.4}
.save v(out_p) v(out_n) v(i_p) v(i_n) v(q_p) v(q_n)

* 40 input cycles
.control
set wr_singlescale
set wr_vecnames
tran 1p 4n 0 1p
let clock = v(out_p) - v(out_n)
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
wrdata divider_alone.txt clock in_phase quadrature
.endc
.end
