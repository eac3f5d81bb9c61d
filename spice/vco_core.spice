* VCO core: pair and tank

.subckt vco_core vdd vss ind_p ind_n vbn vtune vvar band0 band1 band2 band3 en
Xpair vdd vss ind_p ind_n vbn vco_pair
Xtank ind_p ind_n vtune vvar band0 band1 band2 band3 en vdd vss vco_tank
.ends vco_core
