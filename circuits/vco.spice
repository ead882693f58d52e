* boctune top level
.subckt vco out_p out_n vtune band0 band1 band2 enable iref vdd vss

* core
xpair tank_p tank_n tail vss vco_pair
xtail iref enable band1 band2 tail buffer_tail vdd vss vco_tail
xbank tank_p tank_n band0 band1 band2 vdd vss vco_bank
xvaractor tank_p tank_n vtune vss vco_varactor

* coil and buffer, outside the drawn core
xcoil tank_p tank_n vdd vco_coil
xbuffer tank_p tank_n out_p out_n buffer_tail vdd vss vco_buffer

* centre-tap decoupling, 10 pF
xdecouple vdd vss cap_cmim w=81.6u l=81.6u

* estimated wire loads
* The tank lines join five blocks and carry 25 fF differential in the capacitance budget.
xwire_tank_p tank_p vss cparasitic c=50f
xwire_tank_n tank_n vss cparasitic c=50f
xwire_tail tail vss cparasitic c=10f
xwire_buffer_tail buffer_tail vss cparasitic c=10f
xwire_out_p out_p vss cparasitic c=5f
xwire_out_n out_n vss cparasitic c=5f
xwire_vtune vtune vss cparasitic c=10f
xwire_iref iref vss cparasitic c=20f
xwire_enable enable vss cparasitic c=10f
xwire_band0 band0 vss cparasitic c=15f
xwire_band1 band1 vss cparasitic c=15f
xwire_band2 band2 vss cparasitic c=15f

.ends vco
