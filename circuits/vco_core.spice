* boctune drawn core: pair, tail mirror, band bank and varactors
.subckt vco_core tank_p tank_n buffer_tail vtune band0 band1 band2 enable iref vdd vss
xpair tank_p tank_n tail vss vco_pair
xtail iref enable band0 band1 band2 tail buffer_tail enable_n mirror_gate vdd vss vco_tail
xbank tank_p tank_n band0 band1 band2 enable enable_n vdd vss vco_bank
xvaractor tank_p tank_n vtune band2 vdd vss vco_varactor

.ends vco_core
