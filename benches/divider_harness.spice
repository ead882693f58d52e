* boctune divider bench harness: tank source, buffer with its mirror leg, divider, loads
* f_in and the amplitude are parameters, so a sweep can alter them.
.param f_in=10e9 tank_amplitude=0.7

* supply, 0.2 ohm and 0.5 nH of package
vsupply supply 0 {vdd}
rsupply supply supply_l 0.2
lsupply supply_l vdd 0.5n

* tank, differential sine centred on vdd through 50 ohm a side
vtank_p tank_p_drive 0 dc {vdd} sin({vdd} {tank_amplitude/2} {f_in} 0 0 0)
vtank_n tank_n_drive 0 dc {vdd} sin({vdd} {-tank_amplitude/2} {f_in} 0 0 0)
rtank_p tank_p_drive tank_p 50
rtank_n tank_n_drive tank_n 50

* buffer and its mirror leg, the core's 1:4 at the core's L
vref_level ref_level 0 1
bref 0 ref_gate i=1m*v(ref_level)*(temper+273.15)/300.15
rref_source ref_gate 0 1meg
xref ref_gate ref_gate 0 0 sg13_lv_nmos w=80u l=1u ng=8
xleg buffer_tail ref_gate 0 0 sg13_lv_nmos w=320u l=1u ng=32
xbuffer tank_p tank_n out_p out_n buffer_tail vdd 0 vco_buffer
xwire_out_p out_p 0 cparasitic c=5f
xwire_out_n out_n 0 cparasitic c=5f

* divider with its own supply branch, so its current reads apart
vdivider vdd vdd_divider 0
xdivider out_p out_n i_p i_n q_p q_n enable div_enable vdd_divider 0 vco_divider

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
