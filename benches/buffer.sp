boctune output buffer driven from an ideal 0.7 V differential tank at 10 GHz

* supply, 0.2 ohm and 0.5 nH of package
vsupply supply 0 {vdd}
rsupply supply supply_l 0.2
lsupply supply_l vdd 0.5n

* tank, differential sine centred on vdd through 50 ohm a side
vtank_p tank_p_drive 0 dc {vdd} sin({vdd} 0.35 10e9 0 0 0)
vtank_n tank_n_drive 0 dc {vdd} sin({vdd} -0.35 10e9 0 0 0)
rtank_p tank_p_drive tank_p 50
rtank_n tank_n_drive tank_n 50

* tail from a mirror leg, 1 mA reference at 27 C, proportional to absolute temperature
bref 0 ref_gate i=1m*(temper+273.15)/300.15
rref_source ref_gate 0 1meg
xref ref_gate ref_gate 0 0 sg13_lv_nmos w=80u l=1u ng=8
xleg buffer_tail ref_gate 0 0 sg13_lv_nmos w=320u l=1u ng=32

xbuffer tank_p tank_n out_p out_n buffer_tail vdd 0 vco_buffer

* divider input, 40 fF a side
xload_p out_p 0 cap_cmim w=5.1u l=5.1u
xload_n out_n 0 cap_cmim w=5.1u l=5.1u

.save v(out_p) v(out_n) v(buffer_tail)

* 30 cycles, 1 ps steps
.control
set wr_singlescale
set wr_vecnames
tran 1p 3n 0 1p
let out = v(out_p) - v(out_n)
let tail = v(buffer_tail)
wrdata buffer_out.txt out tail
.endc
.end
