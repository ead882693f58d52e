* boctune output buffer
.subckt vco_buffer tank_p tank_n out_p out_n buffer_tail vdd vss

* loads
* 150 ohm with the 4 mA tail gives a 0.6 V full switch, and with about 60 fF of
* load, drain and Cgd the output pole stays under 10 ps
xload_p vdd out_p vss rppd w=4u l=2.2u b=0
xload_n vdd out_n vss rppd w=4u l=2.2u b=0

* input pair, gates DC-coupled to the tank at vdd
* 12 fingers of 2 um a side run 2 mA at about 80 uA/um. buffer_tail sits at 0.38 V
* at typical and the tank sees about 24 fF differential. The drain on out_n takes tank_p
* so out_p follows tank_p.
xin_p01 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_p02 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_p03 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_p04 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_p05 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_p06 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_p07 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_p08 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_p09 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_p10 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_p11 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_p12 out_n tank_p buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

xin_n01 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_n02 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_n03 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_n04 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_n05 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_n06 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_n07 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_n08 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_n09 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_n10 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_n11 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xin_n12 out_p tank_n buffer_tail vss sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

.ends vco_buffer
