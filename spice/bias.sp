* Bias: beta multiplier for the amplifiers and ring, pump current from a vdd fraction

.subckt bias vdd vss en icp_ref ib_amp1 ib_amp2 vbn_ring

* enable
Nen_n enb en vss vss nmos_lvt l=20n nfin=2 $ logic only, about 30 small gates
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=2 $ logic only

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
* The tails couple a few fC into this node when the ring starts, so it is
* driven at 100 uA to settle that within about a nanosecond.
Nrg_p vbn_ring vbp vdd vdd pmos_lvt l=20n nfin=40 $ 20 units, 100 uA
Nrg_n vbn_ring vbn_ring vss vss nmos_lvt l=20n nfin=20 $ ring tails mirror this diode at 5 uA a fin
Nrg_off vbn_ring enb vss vss nmos_lvt l=20n nfin=2 $ turns the ring tails off while disabled
Crg vbn_ring vss {2p*cap_scale}

* reference divider
* The switch is about 0.9 kOhm at tt and that much is taken out of Rd_top.
Nrd_en dtop enb vdd vdd pmos_lvt l=20n nfin=8 $ 0.25% of the divider, the rest of it tracks res_scale
Rd_top dtop vlad {249.1k*res_scale}
Rd_bot vlad vss {100k*res_scale}

* pump reference amplifier
* The tail comes from the beta multiplier, not from vbpr. A tail fed by its own output
* made the loop bistable, and ngspice lost the operating point at ff on the way.
Nota_t1 tail vbp tm vdd pmos_lvt l=20n nfin=2 $ about 3 uA, sets out near the Vgs of Ndrv at every corner
Nota_t2 tm vbp vdd vdd pmos_lvt l=20n nfin=2 $ stacked with Nota_t1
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
Ntie_tm tm en vdd vdd pmos_rvt l=20n nfin=1
Ntie_dm dm en vdd vdd pmos_rvt l=20n nfin=1
Ntie_pm pm en vdd vdd pmos_rvt l=20n nfin=1
Ntie_im im en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia1 ia1 en vdd vdd pmos_rvt l=20n nfin=1
Ntie_ia2 ia2 en vdd vdd pmos_rvt l=20n nfin=1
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
Cwtm tm vss {0.15f*wire_scale}
Cwdm dm vss {0.15f*wire_scale}
Cwpm pm vss {0.15f*wire_scale}
Cwim im vss {0.15f*wire_scale}
Cwia1 ia1 vss {0.15f*wire_scale}
Cwia2 ia2 vss {0.15f*wire_scale}

.ends bias
