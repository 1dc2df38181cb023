* Static master-slave divide-by-two, four quadrature phases

.subckt div2 vdd vss ck ckb i q ib qb

* clock restore
* We AC-couple each clock into an inverter self-biased at its own threshold, so it switches at the
* clock's mean. The ring swings from about 0.15 V to vdd, and latches clocked on it directly gave 44% duty.
Cck ck xck {10f*cap_scale}
Rck xck ckn {100k*res_scale}
Nckp ckn xck vdd vdd pmos_lvt l=20n nfin=12 $ strong pull-up sets the latch clock edges for 50% duty on the ring
Nckn ckn xck vss vss nmos_lvt l=20n nfin=5 $ drives 20 clock fins in a few ps
Cckb ckb xckb {10f*cap_scale}
Rckb xckb ckbn {100k*res_scale}
Nckbp ckbn xckb vdd vdd pmos_lvt l=20n nfin=12 $ as Nckp
Nckbn ckbn xckb vss vss nmos_lvt l=20n nfin=5 $ as Nckn

* master, transparent while ck is high: i = not q
Nm1pd m1p q vdd vdd pmos_lvt l=20n nfin=6 $ half again the pull-down, centres the duty from ss to ff
Nm1pc i ckn m1p vdd pmos_lvt l=20n nfin=6 $ clock next to the output for a fast clock-to-output
Nm1nc i ckbn m1n vss nmos_lvt l=20n nfin=4 $ drives about 3 fF of loads in under 20 ps
Nm1nd m1n q vss vss nmos_lvt l=20n nfin=4 $ same as the clocked device
Nm2pd m2p qb vdd vdd pmos_lvt l=20n nfin=6 $ mirror of the i side
Nm2pc ib ckn m2p vdd pmos_lvt l=20n nfin=6 $ mirror of the i side
Nm2nc ib ckbn m2n vss nmos_lvt l=20n nfin=4 $ mirror of the i side
Nm2nd m2n qb vss vss nmos_lvt l=20n nfin=4 $ mirror of the i side

* master keeper
Nmkp1 i ib vdd vdd pmos_lvt l=20n nfin=1 $ weak, loses to the clocked stack when written
Nmkn1 i ib vss vss nmos_lvt l=20n nfin=1 $ weak, loses to the clocked stack when written
Nmkp2 ib i vdd vdd pmos_lvt l=20n nfin=1 $ weak, loses to the clocked stack when written
Nmkn2 ib i vss vss nmos_lvt l=20n nfin=1 $ weak, loses to the clocked stack when written

* slave, transparent while ckb is high: q = i
Ns1pd s1p ib vdd vdd pmos_lvt l=20n nfin=6 $ same stack as the master
Ns1pc q ckbn s1p vdd pmos_lvt l=20n nfin=6 $ same stack as the master
Ns1nc q ckn s1n vss nmos_lvt l=20n nfin=4 $ same stack as the master
Ns1nd s1n ib vss vss nmos_lvt l=20n nfin=4 $ same stack as the master
Ns2pd s2p i vdd vdd pmos_lvt l=20n nfin=6 $ same stack as the master
Ns2pc qb ckbn s2p vdd pmos_lvt l=20n nfin=6 $ same stack as the master
Ns2nc qb ckn s2n vss nmos_lvt l=20n nfin=4 $ same stack as the master
Ns2nd s2n i vss vss nmos_lvt l=20n nfin=4 $ same stack as the master

* slave keeper
Nskp1 q qb vdd vdd pmos_lvt l=20n nfin=1 $ same as the master keeper
Nskn1 q qb vss vss nmos_lvt l=20n nfin=1 $ same as the master keeper
Nskp2 qb q vdd vdd pmos_lvt l=20n nfin=1 $ same as the master keeper
Nskn2 qb q vss vss nmos_lvt l=20n nfin=1 $ same as the master keeper

* wire load
Cwxck xck vss {0.15f*wire_scale}
Cwxckb xckb vss {0.15f*wire_scale}
Cwckn ckn vss {0.15f*wire_scale}
Cwckbn ckbn vss {0.15f*wire_scale}
Cwm1p m1p vss {0.15f*wire_scale}
Cwm1n m1n vss {0.15f*wire_scale}
Cwm2p m2p vss {0.15f*wire_scale}
Cwm2n m2n vss {0.15f*wire_scale}
Cws1p s1p vss {0.15f*wire_scale}
Cws1n s1n vss {0.15f*wire_scale}
Cws2p s2p vss {0.15f*wire_scale}
Cws2n s2n vss {0.15f*wire_scale}
.ends div2
