* Bias: beta multiplier for the amplifiers and ring, ladder-referenced pump current

.subckt bias vdd vss en vlad icp_ref ib_amp1 ib_amp2 vbn_ring

* enable
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 $ logic only, drives three small gates
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic only

* beta multiplier
Nmp1 vbn vbp vdd vdd pmos_lvt l=20n nfin=2 $ 5 uA unit, 2.5 uA a fin keeps Vsg near 0.31 V
Nmp2 vbp vbp vdd vdd pmos_lvt l=20n nfin=2 $ matches Nmp1
Nmn1 vbn vbn vss vss nmos_lvt l=20n nfin=2 $ moderate inversion at 5 uA
Nmn2 vbp vbn src vss nmos_lvt l=20n nfin=16 $ K = 8 gives about 85 mV across Rs
Rs src vss {16.6k*res_scale}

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

* amplifier bias outputs
Nia1a ib_amp1 vbp ia1 vdd pmos_lvt l=20n nfin=5 $ 5.2 uA into the amplifier diode near 0.18 V, stacked against DIBL
Nia1b ia1 vbp vdd vdd pmos_lvt l=20n nfin=4 $ one fin less than Nia1a trims the pair to 5 uA
Nia2a ib_amp2 vbp ia2 vdd pmos_lvt l=20n nfin=5 $ as Nia1a
Nia2b ia2 vbp vdd vdd pmos_lvt l=20n nfin=4 $ as Nia1b

* ring tail reference
Nrg_p vbn_ring vbp vdd vdd pmos_lvt l=20n nfin=8 $ 4 units, 20 uA
Nrg_n vbn_ring vbn_ring vss vss nmos_lvt l=20n nfin=4 $ ring tails mirror this diode at 5 uA a fin
Nrg_off vbn_ring enb vss vss nmos_lvt l=20n nfin=1 $ turns the ring tails off while disabled
Crg vbn_ring vss {1p*cap_scale}

* pump reference amplifier
* Most of the tail comes from vbpr, so the load density follows Iref over res_scale
* and the output rests at the same Vgs as Ndrv. The small vbp share starts it.
Nota_t1 tail vbpr tm vdd pmos_lvt l=20n nfin=2 $ 2.5 uA, a quarter of Iref, stacked like Ndio
Nota_t2 tm vbpr vdd vdd pmos_lvt l=20n nfin=2 $ stacked with Nota_t1
Nota_s1 tail vbp ts1 vdd pmos_lvt l=20n nfin=1 $ three in series give a fraction of a uA for start-up
Nota_s2 ts1 vbp ts2 vdd pmos_lvt l=20n nfin=1 $ start-up stack
Nota_s3 ts2 vbp vdd vdd pmos_lvt l=20n nfin=1 $ start-up stack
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

* wire load
Cwenb enb vss {0.15f*wire_scale}
Cwvbn vbn vss {0.15f*wire_scale}
Cwvbp vbp vss {0.15f*wire_scale}
Cwsrc src vss {0.15f*wire_scale}
Cwkx kx vss {0.15f*wire_scale}
Cwst st vss {0.15f*wire_scale}
Cwtail tail vss {0.15f*wire_scale}
Cwvbpr vbpr vss {0.15f*wire_scale}
Cwts1 ts1 vss {0.15f*wire_scale}
Cwts2 ts2 vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}
Cwx x vss {0.15f*wire_scale}
Cwxs xs vss {0.15f*wire_scale}
Cwda da vss {0.15f*wire_scale}
Cwrs rs vss {0.15f*wire_scale}
Cwds ds vss {0.15f*wire_scale}
Cwos os vss {0.15f*wire_scale}
Cwdv dv vss {0.15f*wire_scale}
Cwy y vss {0.15f*wire_scale}
Cwtm tm vss {0.15f*wire_scale}
Cwdm dm vss {0.15f*wire_scale}
Cwpm pm vss {0.15f*wire_scale}
Cwim im vss {0.15f*wire_scale}
Cwia1 ia1 vss {0.15f*wire_scale}
Cwia2 ia2 vss {0.15f*wire_scale}

.ends bias
