* Dummy load for the Q, IB and QB phases, equal to the divn input

.subckt divn_load vdd vss in

* The first inverter must switch as it does in divn, because the Miller charge
* of its drains is about a fifth of what it draws from the phase. A gate-only
* dummy would load the phase some 20% less.

* copy of the divn clock buffer
Nckbp ckb in vdd vdd pmos_slvt l=20n nfin=3 $ same as divn, matches the input charge
Nckbn ckb in vss vss nmos_slvt l=20n nfin=3 $ same as divn, matches the input charge
Nckp ck ckb vdd vdd pmos_slvt l=20n nfin=6 $ same as divn, loads ckb alike
Nckn ck ckb vss vss nmos_slvt l=20n nfin=6 $ same as divn, loads ckb alike

* wire load
Cwckb ckb vss {0.15f*wire_scale}
Cwck ck vss {0.15f*wire_scale}

.ends divn_load
