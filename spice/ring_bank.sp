* Band bank: binary switched capacitors on one ring node, a 1 bit removes its capacitor

.subckt ring_bank vdd vss node b0 b1 b2 b3

* switch drivers
Ndrv_n0 on0 b0 vss vss nmos_rvt l=20n nfin=1 $ static, only holds the switch gate
Ndrv_p0 on0 b0 vdd vdd pmos_rvt l=20n nfin=1 $ static, only holds the switch gate
Ndrv_n1 on1 b1 vss vss nmos_rvt l=20n nfin=1 $ as Ndrv_n0
Ndrv_p1 on1 b1 vdd vdd pmos_rvt l=20n nfin=1 $ as Ndrv_p0
Ndrv_n2 on2 b2 vss vss nmos_rvt l=20n nfin=1 $ as Ndrv_n0
Ndrv_p2 on2 b2 vdd vdd pmos_rvt l=20n nfin=1 $ as Ndrv_p0
Ndrv_n3 on3 b3 vss vss nmos_rvt l=20n nfin=1 $ as Ndrv_n0
Ndrv_p3 on3 b3 vdd vdd pmos_rvt l=20n nfin=1 $ as Ndrv_p0

* capacitors and switches
* A removed capacitor keeps its bottom plate pulled to vdd. Left floating, the
* plate swings below vss with the node and turns its own switch back on. The weak
* pull-up takes up to 4 ns at ss to lift the plate of bit 3, well inside the 16
* reference cycles that calibration waits after a band change.
C0 node plate0 {9.7f*cap_scale} $ a bank ratio near 2.9 to 1, so both ends keep their margin under 3 sigma of the tail current
Nsw0 plate0 on0 vss vss nmos_lvt l=20n nfin=13 $ about 350 ohm, Q near 9 with 8.1 fF at 6.4 GHz
Npull0 plate0 on0 vdd vdd pmos_rvt l=20n nfin=1 $ weak, many times the capacitor's impedance
C1 node plate1 {19.4f*cap_scale} $ binary
Nsw1 plate1 on1 vss vss nmos_lvt l=20n nfin=26 $ scaled with the capacitor for equal Q
Npull1 plate1 on1 vdd vdd pmos_rvt l=20n nfin=1 $ as Npull0
C2 node plate2 {38.8f*cap_scale} $ binary
Nsw2 plate2 on2 vss vss nmos_lvt l=20n nfin=52 $ scaled with the capacitor for equal Q
Npull2 plate2 on2 vdd vdd pmos_rvt l=20n nfin=1 $ as Npull0
C3 node plate3 {77.6f*cap_scale} $ binary
Nsw3 plate3 on3 vss vss nmos_lvt l=20n nfin=104 $ scaled with the capacitor for equal Q
Npull3 plate3 on3 vdd vdd pmos_rvt l=20n nfin=1 $ as Npull0

* wire load
Cwon0 on0 vss {0.15f*wire_scale}
Cwon1 on1 vss {0.15f*wire_scale}
Cwon2 on2 vss {0.15f*wire_scale}
Cwon3 on3 vss {0.15f*wire_scale}
Cwplate0 plate0 vss {0.15f*wire_scale}
Cwplate1 plate1 vss {0.15f*wire_scale}
Cwplate2 plate2 vss {0.15f*wire_scale}
Cwplate3 plate3 vss {0.15f*wire_scale}
.ends ring_bank
