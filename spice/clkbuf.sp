* Two-inverter clock buffer into one ADC sampling switch

.subckt clkbuf vdd vss in out
Nn1 mid in vss vss nmos_lvt l=20n nfin=6 $ fanout of about three into the output stage
Np1 mid in vdd vdd pmos_lvt l=20n nfin=8 $ set with the div2 pull-up to centre the duty from ss to ff
Nn2 out mid vss vss nmos_lvt l=20n nfin=20 $ 21 fF at 20 to 80% in about 14 ps
Np2 out mid vdd vdd pmos_lvt l=20n nfin=24 $ a fifth wider than the pull-down for equal edges

* wire load
Cwmid mid vss {0.15f*wire_scale}
.ends clkbuf
