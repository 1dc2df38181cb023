* Bias: beta multiplier for the amplifiers and the ring reference, pump current from a vdd fraction

.subckt bias vdd vss en icp_ref ib_amp1 ib_amp2 ib_ref

* enable
Nen_n enb en vss vss nmos_lvt l=20n nfin=2 $ logic only, about 30 small gates
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=2 $ logic only

* beta multiplier
* The threshold spread falls only with the fin count, so every device here and every copy of it is a
* stack of wide devices in series. The length also keeps the copies out of weak inversion, where a few
* mV of threshold would move their current by several percent.
Nmp1_1 vbn vbp mp1_1 vdd pmos_slvt l=20n nfin=12 $ 12 in series for matching, slvt for headroom at ss
Nmp1_2 mp1_1 vbp mp1_2 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp1_1
Nmp1_3 mp1_2 vbp mp1_3 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp1_1
Nmp1_4 mp1_3 vbp mp1_4 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp1_1
Nmp1_5 mp1_4 vbp mp1_5 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp1_1
Nmp1_6 mp1_5 vbp mp1_6 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp1_1
Nmp1_7 mp1_6 vbp mp1_7 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp1_1
Nmp1_8 mp1_7 vbp mp1_8 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp1_1
Nmp1_9 mp1_8 vbp mp1_9 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp1_1
Nmp1_10 mp1_9 vbp mp1_10 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp1_1
Nmp1_11 mp1_10 vbp mp1_11 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp1_1
Nmp1_12 mp1_11 vbp vdd vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp1_1
Nmp2_1 vbp vbp mp2_1 vdd pmos_slvt l=20n nfin=12 $ diode, equal to the mp1 stack
Nmp2_2 mp2_1 vbp mp2_2 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp2_1
Nmp2_3 mp2_2 vbp mp2_3 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp2_1
Nmp2_4 mp2_3 vbp mp2_4 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp2_1
Nmp2_5 mp2_4 vbp mp2_5 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp2_1
Nmp2_6 mp2_5 vbp mp2_6 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp2_1
Nmp2_7 mp2_6 vbp mp2_7 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp2_1
Nmp2_8 mp2_7 vbp mp2_8 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp2_1
Nmp2_9 mp2_8 vbp mp2_9 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp2_1
Nmp2_10 mp2_9 vbp mp2_10 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp2_1
Nmp2_11 mp2_10 vbp mp2_11 vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp2_1
Nmp2_12 mp2_11 vbp vdd vdd pmos_slvt l=20n nfin=12 $ stacked with Nmp2_1
Nmn1_1 vbn vbn mn1_1 vss nmos_lvt l=20n nfin=32 $ 8 in series, 256 fins in all
Nmn1_2 mn1_1 vbn mn1_2 vss nmos_lvt l=20n nfin=32 $ stacked with Nmn1_1
Nmn1_3 mn1_2 vbn mn1_3 vss nmos_lvt l=20n nfin=32 $ stacked with Nmn1_1
Nmn1_4 mn1_3 vbn mn1_4 vss nmos_lvt l=20n nfin=32 $ stacked with Nmn1_1
Nmn1_5 mn1_4 vbn mn1_5 vss nmos_lvt l=20n nfin=32 $ stacked with Nmn1_1
Nmn1_6 mn1_5 vbn mn1_6 vss nmos_lvt l=20n nfin=32 $ stacked with Nmn1_1
Nmn1_7 mn1_6 vbn mn1_7 vss nmos_lvt l=20n nfin=32 $ stacked with Nmn1_1
Nmn1_8 mn1_7 vbn vss vss nmos_lvt l=20n nfin=32 $ stacked with Nmn1_1
Nmn2_1 vbp vbn mn2_1 vss nmos_lvt l=20n nfin=256 $ K = 8 gives about 70 mV across Rs
Nmn2_2 mn2_1 vbn mn2_2 vss nmos_lvt l=20n nfin=256 $ stacked with Nmn2_1
Nmn2_3 mn2_2 vbn mn2_3 vss nmos_lvt l=20n nfin=256 $ stacked with Nmn2_1
Nmn2_4 mn2_3 vbn mn2_4 vss nmos_lvt l=20n nfin=256 $ stacked with Nmn2_1
Nmn2_5 mn2_4 vbn mn2_5 vss nmos_lvt l=20n nfin=256 $ stacked with Nmn2_1
Nmn2_6 mn2_5 vbn mn2_6 vss nmos_lvt l=20n nfin=256 $ stacked with Nmn2_1
Nmn2_7 mn2_6 vbn mn2_7 vss nmos_lvt l=20n nfin=256 $ stacked with Nmn2_1
Nmn2_8 mn2_7 vbn src vss nmos_lvt l=20n nfin=256 $ stacked with Nmn2_1
Rs src vss {13.6k*res_scale}

* start-up
* The kick path runs from vbp to vbn, so it turns off once vbn sits above st
* and never loads the core in normal operation.
Nsu_pu st vbn vdd vdd pmos_rvt l=20n nfin=1 $ strong at vbn = 0, under 1 uA once running
Nsu_pd st vbn vss vss nmos_slvt l=20n nfin=4 $ slvt, outpulls Nsu_pu at every corner and holds st under 20 mV
Nsu_kick kx st vbn vss nmos_lvt l=20n nfin=2 $ pulls vbp down and vbn up from the zero state
Nsu_ken vbp en kx vss nmos_lvt l=20n nfin=2 $ opens the kick path while disabled

* power-down
Npd_bp vbp en vdd vdd pmos_lvt l=20n nfin=1 $ small, only has to hold vbp at vdd
Npd_bn vbn enb vss vss nmos_lvt l=20n nfin=1 $ small, only has to hold vbn at vss

* bias outputs
Nia1_1 ib_amp1 vbp ia1_1 vdd pmos_slvt l=20n nfin=12 $ 5 uA into the amplifier diode, a copy of the mp2 stack
Nia1_2 ia1_1 vbp ia1_2 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia1_1
Nia1_3 ia1_2 vbp ia1_3 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia1_1
Nia1_4 ia1_3 vbp ia1_4 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia1_1
Nia1_5 ia1_4 vbp ia1_5 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia1_1
Nia1_6 ia1_5 vbp ia1_6 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia1_1
Nia1_7 ia1_6 vbp ia1_7 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia1_1
Nia1_8 ia1_7 vbp ia1_8 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia1_1
Nia1_9 ia1_8 vbp ia1_9 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia1_1
Nia1_10 ia1_9 vbp ia1_10 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia1_1
Nia1_11 ia1_10 vbp ia1_11 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia1_1
Nia1_12 ia1_11 vbp vdd vdd pmos_slvt l=20n nfin=12 $ stacked with Nia1_1
Nia2_1 ib_amp2 vbp ia2_1 vdd pmos_slvt l=20n nfin=12 $ as Nia1_1
Nia2_2 ia2_1 vbp ia2_2 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia2_1
Nia2_3 ia2_2 vbp ia2_3 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia2_1
Nia2_4 ia2_3 vbp ia2_4 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia2_1
Nia2_5 ia2_4 vbp ia2_5 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia2_1
Nia2_6 ia2_5 vbp ia2_6 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia2_1
Nia2_7 ia2_6 vbp ia2_7 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia2_1
Nia2_8 ia2_7 vbp ia2_8 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia2_1
Nia2_9 ia2_8 vbp ia2_9 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia2_1
Nia2_10 ia2_9 vbp ia2_10 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia2_1
Nia2_11 ia2_10 vbp ia2_11 vdd pmos_slvt l=20n nfin=12 $ stacked with Nia2_1
Nia2_12 ia2_11 vbp vdd vdd pmos_slvt l=20n nfin=12 $ stacked with Nia2_1
Nref_1 ib_ref vbp ref_1 vdd pmos_slvt l=20n nfin=12 $ 5 uA into the sink of ring_ref, long for output resistance
Nref_2 ref_1 vbp ref_2 vdd pmos_slvt l=20n nfin=12 $ stacked with Nref_1
Nref_3 ref_2 vbp ref_3 vdd pmos_slvt l=20n nfin=12 $ stacked with Nref_1
Nref_4 ref_3 vbp ref_4 vdd pmos_slvt l=20n nfin=12 $ stacked with Nref_1
Nref_5 ref_4 vbp ref_5 vdd pmos_slvt l=20n nfin=12 $ stacked with Nref_1
Nref_6 ref_5 vbp ref_6 vdd pmos_slvt l=20n nfin=12 $ stacked with Nref_1
Nref_7 ref_6 vbp ref_7 vdd pmos_slvt l=20n nfin=12 $ stacked with Nref_1
Nref_8 ref_7 vbp ref_8 vdd pmos_slvt l=20n nfin=12 $ stacked with Nref_1
Nref_9 ref_8 vbp ref_9 vdd pmos_slvt l=20n nfin=12 $ stacked with Nref_1
Nref_10 ref_9 vbp ref_10 vdd pmos_slvt l=20n nfin=12 $ stacked with Nref_1
Nref_11 ref_10 vbp ref_11 vdd pmos_slvt l=20n nfin=12 $ stacked with Nref_1
Nref_12 ref_11 vbp vdd vdd pmos_slvt l=20n nfin=12 $ stacked with Nref_1

* reference divider
* The switch is about 0.9 kOhm at tt and that much is taken out of Rd_top.
Nrd_en dtop enb vdd vdd pmos_lvt l=20n nfin=8 $ 0.25% of the divider, the rest of it tracks res_scale
Rd_top dtop vlad {249.1k*res_scale}
Rd_bot vlad vss {100k*res_scale}

* pump reference amplifier
* The tail comes from the beta multiplier, not from vbpr. A tail fed by its own output
* made the loop bistable, and ngspice lost the operating point at ff on the way.
Nota_t_1 tail vbp ota_t_1 vdd pmos_slvt l=20n nfin=7 $ about 3 uA, 7 fins against the core's 12
Nota_t_2 ota_t_1 vbp ota_t_2 vdd pmos_slvt l=20n nfin=7 $ stacked with Nota_t_1
Nota_t_3 ota_t_2 vbp ota_t_3 vdd pmos_slvt l=20n nfin=7 $ stacked with Nota_t_1
Nota_t_4 ota_t_3 vbp ota_t_4 vdd pmos_slvt l=20n nfin=7 $ stacked with Nota_t_1
Nota_t_5 ota_t_4 vbp ota_t_5 vdd pmos_slvt l=20n nfin=7 $ stacked with Nota_t_1
Nota_t_6 ota_t_5 vbp ota_t_6 vdd pmos_slvt l=20n nfin=7 $ stacked with Nota_t_1
Nota_t_7 ota_t_6 vbp ota_t_7 vdd pmos_slvt l=20n nfin=7 $ stacked with Nota_t_1
Nota_t_8 ota_t_7 vbp ota_t_8 vdd pmos_slvt l=20n nfin=7 $ stacked with Nota_t_1
Nota_t_9 ota_t_8 vbp ota_t_9 vdd pmos_slvt l=20n nfin=7 $ stacked with Nota_t_1
Nota_t_10 ota_t_9 vbp ota_t_10 vdd pmos_slvt l=20n nfin=7 $ stacked with Nota_t_1
Nota_t_11 ota_t_10 vbp ota_t_11 vdd pmos_slvt l=20n nfin=7 $ stacked with Nota_t_1
Nota_t_12 ota_t_11 vbp vdd vdd pmos_slvt l=20n nfin=7 $ stacked with Nota_t_1
Nota_x1 out x xs vdd pmos_lvt l=20n nfin=2 $ PMOS pair for the 0.2 V input, two in series for gain
Nota_x2 xs x tail vdd pmos_lvt l=20n nfin=2 $ stacked with Nota_x1
Nota_r1 da vlad rs vdd pmos_lvt l=20n nfin=2 $ matches Nota_x1
Nota_r2 rs vlad tail vdd pmos_lvt l=20n nfin=2 $ matches Nota_x2
Nota_d1 da da ds vss nmos_lvt l=20n nfin=1 $ load diode, two in series for gain
Nota_d2 ds da vss vss nmos_lvt l=20n nfin=1 $ stacked with Nota_d1
Nota_o1 out da os vss nmos_lvt l=20n nfin=1 $ matches Nota_d1
Nota_o2 os da vss vss nmos_lvt l=20n nfin=1 $ matches Nota_d2
Cc out vss {0.1p*cap_scale}
Npd_o out enb vss vss nmos_lvt l=20n nfin=1 $ holds out low while disabled

* reference current
* Ndrv runs at the load's current density, so out needs no offset to carry Iref.
* Rlev lifts the Npass drain to 0.38 of vdd, where the pump's reference diode sits, so Npass and Nicp
* see similar Vds.
Ndrv1 vbpr out dv vss nmos_lvt l=20n nfin=6 $ 1.6 uA a fin, the load density
Ndrv2 dv out vss vss nmos_lvt l=20n nfin=6 $ stacked like the load
Ndio1 vbpr vbpr dm vdd pmos_lvt l=20n nfin=8 $ 10 uA diode for the pump mirror, two in series for output resistance
Ndio2 dm vbpr vdd vdd pmos_lvt l=20n nfin=8 $ stacked with Ndio1
Npd_r vbpr en vdd vdd pmos_lvt l=20n nfin=1 $ holds vbpr at vdd while disabled
Npass1 y vbpr pm vdd pmos_lvt l=20n nfin=8 $ equal to Ndio1, carries vlad/Rb
Npass2 pm vbpr vdd vdd pmos_lvt l=20n nfin=8 $ equal to Ndio2
Rlev y x {6.6k*res_scale}
Rb x vss {20k*res_scale}
Nicp1 icp_ref vbpr im vdd pmos_lvt l=20n nfin=8 $ equal to Npass1, Iref out to the pump
Nicp2 im vbpr vdd vdd pmos_lvt l=20n nfin=8 $ equal to Npass2

* disabled state
* Every node that would sit between two off devices is tied to a rail, because at -40 C
* such a node leaks so little that the operating point fails. rvt keeps the ties' leakage
* under a nA at 125 C.
Ntie_dm dm en vdd vdd pmos_rvt l=20n nfin=1
Ntie_pm pm en vdd vdd pmos_rvt l=20n nfin=1
Ntie_im im en vdd vdd pmos_rvt l=20n nfin=1
Ntie_tail tail enb vss vss nmos_rvt l=20n nfin=1
Ntie_xs xs enb vss vss nmos_rvt l=20n nfin=1
Ntie_rs rs enb vss vss nmos_rvt l=20n nfin=1
Ntie_da da enb vss vss nmos_rvt l=20n nfin=1
Ntie_ds ds enb vss vss nmos_rvt l=20n nfin=1
Ntie_os os enb vss vss nmos_rvt l=20n nfin=1
Ntie_dv dv enb vss vss nmos_rvt l=20n nfin=1
Ntie_icp icp_ref enb vss vss nmos_rvt l=20n nfin=1
Ntie_amp1 ib_amp1 enb vss vss nmos_rvt l=20n nfin=1
Ntie_amp2 ib_amp2 enb vss vss nmos_rvt l=20n nfin=1
Ntie_ref ib_ref enb vss vss nmos_rvt l=20n nfin=1

* stack nodes
Ntie_mp1_1 mp1_1 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp1_2 mp1_2 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp1_3 mp1_3 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp1_4 mp1_4 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp1_5 mp1_5 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp1_6 mp1_6 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp1_7 mp1_7 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp1_8 mp1_8 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp1_9 mp1_9 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp1_10 mp1_10 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp1_11 mp1_11 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp2_1 mp2_1 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp2_2 mp2_2 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp2_3 mp2_3 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp2_4 mp2_4 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp2_5 mp2_5 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp2_6 mp2_6 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp2_7 mp2_7 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp2_8 mp2_8 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp2_9 mp2_9 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp2_10 mp2_10 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mp2_11 mp2_11 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_mn1_1 mn1_1 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn1_2 mn1_2 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn1_3 mn1_3 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn1_4 mn1_4 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn1_5 mn1_5 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn1_6 mn1_6 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn1_7 mn1_7 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn2_1 mn2_1 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn2_2 mn2_2 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn2_3 mn2_3 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn2_4 mn2_4 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn2_5 mn2_5 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn2_6 mn2_6 enb vss vss nmos_rvt l=20n nfin=1
Ntie_mn2_7 mn2_7 enb vss vss nmos_rvt l=20n nfin=1
Ntie_ia1_1 ia1_1 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia1_2 ia1_2 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia1_3 ia1_3 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia1_4 ia1_4 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia1_5 ia1_5 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia1_6 ia1_6 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia1_7 ia1_7 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia1_8 ia1_8 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia1_9 ia1_9 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia1_10 ia1_10 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia1_11 ia1_11 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2_1 ia2_1 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2_2 ia2_2 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2_3 ia2_3 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2_4 ia2_4 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2_5 ia2_5 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2_6 ia2_6 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2_7 ia2_7 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2_8 ia2_8 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2_9 ia2_9 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2_10 ia2_10 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2_11 ia2_11 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ref_1 ref_1 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ref_2 ref_2 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ref_3 ref_3 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ref_4 ref_4 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ref_5 ref_5 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ref_6 ref_6 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ref_7 ref_7 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ref_8 ref_8 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ref_9 ref_9 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ref_10 ref_10 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ref_11 ref_11 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ota_t_1 ota_t_1 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ota_t_2 ota_t_2 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ota_t_3 ota_t_3 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ota_t_4 ota_t_4 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ota_t_5 ota_t_5 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ota_t_6 ota_t_6 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ota_t_7 ota_t_7 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ota_t_8 ota_t_8 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ota_t_9 ota_t_9 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ota_t_10 ota_t_10 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ota_t_11 ota_t_11 en vdd vdd pmos_rvt l=20n nfin=1

* wire load
Cwenb enb vss {0.15f*wire_scale}
Cwvbn vbn vss {0.15f*wire_scale}
Cwvbp vbp vss {0.15f*wire_scale}
Cwsrc src vss {0.15f*wire_scale}
Cwkx kx vss {0.15f*wire_scale}
Cwst st vss {0.15f*wire_scale}
Cwdtop dtop vss {0.15f*wire_scale}
Cwvlad vlad vss {0.15f*wire_scale}
Cwtail tail vss {0.15f*wire_scale}
Cwvbpr vbpr vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}
Cwx x vss {0.15f*wire_scale}
Cwxs xs vss {0.15f*wire_scale}
Cwda da vss {0.15f*wire_scale}
Cwrs rs vss {0.15f*wire_scale}
Cwds ds vss {0.15f*wire_scale}
Cwos os vss {0.15f*wire_scale}
Cwdv dv vss {0.15f*wire_scale}
Cwy y vss {0.15f*wire_scale}
Cwdm dm vss {0.15f*wire_scale}
Cwpm pm vss {0.15f*wire_scale}
Cwim im vss {0.15f*wire_scale}

* stack nodes
Cwmp1_1 mp1_1 vss {0.15f*wire_scale}
Cwmp1_2 mp1_2 vss {0.15f*wire_scale}
Cwmp1_3 mp1_3 vss {0.15f*wire_scale}
Cwmp1_4 mp1_4 vss {0.15f*wire_scale}
Cwmp1_5 mp1_5 vss {0.15f*wire_scale}
Cwmp1_6 mp1_6 vss {0.15f*wire_scale}
Cwmp1_7 mp1_7 vss {0.15f*wire_scale}
Cwmp1_8 mp1_8 vss {0.15f*wire_scale}
Cwmp1_9 mp1_9 vss {0.15f*wire_scale}
Cwmp1_10 mp1_10 vss {0.15f*wire_scale}
Cwmp1_11 mp1_11 vss {0.15f*wire_scale}
Cwmp2_1 mp2_1 vss {0.15f*wire_scale}
Cwmp2_2 mp2_2 vss {0.15f*wire_scale}
Cwmp2_3 mp2_3 vss {0.15f*wire_scale}
Cwmp2_4 mp2_4 vss {0.15f*wire_scale}
Cwmp2_5 mp2_5 vss {0.15f*wire_scale}
Cwmp2_6 mp2_6 vss {0.15f*wire_scale}
Cwmp2_7 mp2_7 vss {0.15f*wire_scale}
Cwmp2_8 mp2_8 vss {0.15f*wire_scale}
Cwmp2_9 mp2_9 vss {0.15f*wire_scale}
Cwmp2_10 mp2_10 vss {0.15f*wire_scale}
Cwmp2_11 mp2_11 vss {0.15f*wire_scale}
Cwmn1_1 mn1_1 vss {0.15f*wire_scale}
Cwmn1_2 mn1_2 vss {0.15f*wire_scale}
Cwmn1_3 mn1_3 vss {0.15f*wire_scale}
Cwmn1_4 mn1_4 vss {0.15f*wire_scale}
Cwmn1_5 mn1_5 vss {0.15f*wire_scale}
Cwmn1_6 mn1_6 vss {0.15f*wire_scale}
Cwmn1_7 mn1_7 vss {0.15f*wire_scale}
Cwmn2_1 mn2_1 vss {0.15f*wire_scale}
Cwmn2_2 mn2_2 vss {0.15f*wire_scale}
Cwmn2_3 mn2_3 vss {0.15f*wire_scale}
Cwmn2_4 mn2_4 vss {0.15f*wire_scale}
Cwmn2_5 mn2_5 vss {0.15f*wire_scale}
Cwmn2_6 mn2_6 vss {0.15f*wire_scale}
Cwmn2_7 mn2_7 vss {0.15f*wire_scale}
Cwia1_1 ia1_1 vss {0.15f*wire_scale}
Cwia1_2 ia1_2 vss {0.15f*wire_scale}
Cwia1_3 ia1_3 vss {0.15f*wire_scale}
Cwia1_4 ia1_4 vss {0.15f*wire_scale}
Cwia1_5 ia1_5 vss {0.15f*wire_scale}
Cwia1_6 ia1_6 vss {0.15f*wire_scale}
Cwia1_7 ia1_7 vss {0.15f*wire_scale}
Cwia1_8 ia1_8 vss {0.15f*wire_scale}
Cwia1_9 ia1_9 vss {0.15f*wire_scale}
Cwia1_10 ia1_10 vss {0.15f*wire_scale}
Cwia1_11 ia1_11 vss {0.15f*wire_scale}
Cwia2_1 ia2_1 vss {0.15f*wire_scale}
Cwia2_2 ia2_2 vss {0.15f*wire_scale}
Cwia2_3 ia2_3 vss {0.15f*wire_scale}
Cwia2_4 ia2_4 vss {0.15f*wire_scale}
Cwia2_5 ia2_5 vss {0.15f*wire_scale}
Cwia2_6 ia2_6 vss {0.15f*wire_scale}
Cwia2_7 ia2_7 vss {0.15f*wire_scale}
Cwia2_8 ia2_8 vss {0.15f*wire_scale}
Cwia2_9 ia2_9 vss {0.15f*wire_scale}
Cwia2_10 ia2_10 vss {0.15f*wire_scale}
Cwia2_11 ia2_11 vss {0.15f*wire_scale}
Cwref_1 ref_1 vss {0.15f*wire_scale}
Cwref_2 ref_2 vss {0.15f*wire_scale}
Cwref_3 ref_3 vss {0.15f*wire_scale}
Cwref_4 ref_4 vss {0.15f*wire_scale}
Cwref_5 ref_5 vss {0.15f*wire_scale}
Cwref_6 ref_6 vss {0.15f*wire_scale}
Cwref_7 ref_7 vss {0.15f*wire_scale}
Cwref_8 ref_8 vss {0.15f*wire_scale}
Cwref_9 ref_9 vss {0.15f*wire_scale}
Cwref_10 ref_10 vss {0.15f*wire_scale}
Cwref_11 ref_11 vss {0.15f*wire_scale}
Cwota_t_1 ota_t_1 vss {0.15f*wire_scale}
Cwota_t_2 ota_t_2 vss {0.15f*wire_scale}
Cwota_t_3 ota_t_3 vss {0.15f*wire_scale}
Cwota_t_4 ota_t_4 vss {0.15f*wire_scale}
Cwota_t_5 ota_t_5 vss {0.15f*wire_scale}
Cwota_t_6 ota_t_6 vss {0.15f*wire_scale}
Cwota_t_7 ota_t_7 vss {0.15f*wire_scale}
Cwota_t_8 ota_t_8 vss {0.15f*wire_scale}
Cwota_t_9 ota_t_9 vss {0.15f*wire_scale}
Cwota_t_10 ota_t_10 vss {0.15f*wire_scale}
Cwota_t_11 ota_t_11 vss {0.15f*wire_scale}

.ends bias
