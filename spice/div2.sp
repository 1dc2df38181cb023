* Static master-slave divide-by-two, four quadrature phases

.subckt div2 vdd vss ck ckb i q ib qb

* master, transparent while ck is high: i = not q
Nm1pd m1p q vdd vdd pmos_lvt l=20n nfin=6 $ half again the pull-down, centres the duty from ss to ff
Nm1pc i ckb m1p vdd pmos_lvt l=20n nfin=6 $ clock next to the output for a fast clock-to-output
Nm1nc i ck m1n vss nmos_lvt l=20n nfin=4 $ drives about 3 fF of loads in under 20 ps
Nm1nd m1n q vss vss nmos_lvt l=20n nfin=4 $ same as the clocked device
Nm2pd m2p qb vdd vdd pmos_lvt l=20n nfin=6 $ mirror of the i side
Nm2pc ib ckb m2p vdd pmos_lvt l=20n nfin=6 $ mirror of the i side
Nm2nc ib ck m2n vss nmos_lvt l=20n nfin=4 $ mirror of the i side
Nm2nd m2n qb vss vss nmos_lvt l=20n nfin=4 $ mirror of the i side

* master keeper
Nmkp1 i ib vdd vdd pmos_lvt l=20n nfin=1 $ weak, loses to the clocked stack when written
Nmkn1 i ib vss vss nmos_lvt l=20n nfin=1 $ weak, loses to the clocked stack when written
Nmkp2 ib i vdd vdd pmos_lvt l=20n nfin=1 $ weak, loses to the clocked stack when written
Nmkn2 ib i vss vss nmos_lvt l=20n nfin=1 $ weak, loses to the clocked stack when written

* slave, transparent while ckb is high: q = i
Ns1pd s1p ib vdd vdd pmos_lvt l=20n nfin=6 $ same stack as the master
Ns1pc q ck s1p vdd pmos_lvt l=20n nfin=6 $ same stack as the master
Ns1nc q ckb s1n vss nmos_lvt l=20n nfin=4 $ same stack as the master
Ns1nd s1n ib vss vss nmos_lvt l=20n nfin=4 $ same stack as the master
Ns2pd s2p i vdd vdd pmos_lvt l=20n nfin=6 $ same stack as the master
Ns2pc qb ck s2p vdd pmos_lvt l=20n nfin=6 $ same stack as the master
Ns2nc qb ckb s2n vss nmos_lvt l=20n nfin=4 $ same stack as the master
Ns2nd s2n i vss vss nmos_lvt l=20n nfin=4 $ same stack as the master

* slave keeper
Nskp1 q qb vdd vdd pmos_lvt l=20n nfin=1 $ same as the master keeper
Nskn1 q qb vss vss nmos_lvt l=20n nfin=1 $ same as the master keeper
Nskp2 qb q vdd vdd pmos_lvt l=20n nfin=1 $ same as the master keeper
Nskn2 qb q vss vss nmos_lvt l=20n nfin=1 $ same as the master keeper

* wire load
Cwm1p m1p vss {0.15f*wire_scale}
Cwm1n m1n vss {0.15f*wire_scale}
Cwm2p m2p vss {0.15f*wire_scale}
Cwm2n m2n vss {0.15f*wire_scale}
Cws1p s1p vss {0.15f*wire_scale}
Cws1n s1n vss {0.15f*wire_scale}
Cws2p s2p vss {0.15f*wire_scale}
Cws2n s2n vss {0.15f*wire_scale}
.ends div2
