* Glitch-suppressed steering charge pump with 5-bit current trim

.subckt cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp_ref vctrl dump ea1_out vbp_up

* reference diode
Nref1 icp_ref icp_ref refm vss nmos_lvt l=20n nfin=20 $ 10 uA at 0.5 uA a fin, the density of every source
Nref2 refm icp_ref vss vss nmos_lvt l=20n nfin=20 $ stacked like the sources

* trim gate lines
Ninvn0 icpb0 icp0 vss vss nmos_rvt l=20n nfin=1 $ static inverter, minimum size
Ninvp0 icpb0 icp0 vdd vdd pmos_rvt l=20n nfin=1 $ static inverter, minimum size
Npassn0 gaten0 icp0 icp_ref vss nmos_rvt l=20n nfin=1 $ static, rvt keeps leakage off icp_ref
Noffn0 gaten0 icpb0 vss vss nmos_rvt l=20n nfin=1 $ holds an unused DN gate line low
Npassp0 gatep0 icpb0 vbp_up vdd pmos_rvt l=20n nfin=1 $ static, rvt keeps leakage off vbp_up
Noffp0 gatep0 icp0 vdd vdd pmos_rvt l=20n nfin=1 $ holds an unused UP gate line high
Ninvn1 icpb1 icp1 vss vss nmos_rvt l=20n nfin=1 $ static inverter, minimum size
Ninvp1 icpb1 icp1 vdd vdd pmos_rvt l=20n nfin=1 $ static inverter, minimum size
Npassn1 gaten1 icp1 icp_ref vss nmos_rvt l=20n nfin=1 $ static, rvt keeps leakage off icp_ref
Noffn1 gaten1 icpb1 vss vss nmos_rvt l=20n nfin=1 $ holds an unused DN gate line low
Npassp1 gatep1 icpb1 vbp_up vdd pmos_rvt l=20n nfin=1 $ static, rvt keeps leakage off vbp_up
Noffp1 gatep1 icp1 vdd vdd pmos_rvt l=20n nfin=1 $ holds an unused UP gate line high
Ninvn2 icpb2 icp2 vss vss nmos_rvt l=20n nfin=1 $ static inverter, minimum size
Ninvp2 icpb2 icp2 vdd vdd pmos_rvt l=20n nfin=1 $ static inverter, minimum size
Npassn2 gaten2 icp2 icp_ref vss nmos_rvt l=20n nfin=1 $ static, rvt keeps leakage off icp_ref
Noffn2 gaten2 icpb2 vss vss nmos_rvt l=20n nfin=1 $ holds an unused DN gate line low
Npassp2 gatep2 icpb2 vbp_up vdd pmos_rvt l=20n nfin=1 $ static, rvt keeps leakage off vbp_up
Noffp2 gatep2 icp2 vdd vdd pmos_rvt l=20n nfin=1 $ holds an unused UP gate line high
Ninvn3 icpb3 icp3 vss vss nmos_rvt l=20n nfin=1 $ static inverter, minimum size
Ninvp3 icpb3 icp3 vdd vdd pmos_rvt l=20n nfin=1 $ static inverter, minimum size
Npassn3 gaten3 icp3 icp_ref vss nmos_rvt l=20n nfin=1 $ static, rvt keeps leakage off icp_ref
Noffn3 gaten3 icpb3 vss vss nmos_rvt l=20n nfin=1 $ holds an unused DN gate line low
Npassp3 gatep3 icpb3 vbp_up vdd pmos_rvt l=20n nfin=1 $ static, rvt keeps leakage off vbp_up
Noffp3 gatep3 icp3 vdd vdd pmos_rvt l=20n nfin=1 $ holds an unused UP gate line high
Ninvn4 icpb4 icp4 vss vss nmos_rvt l=20n nfin=1 $ static inverter, minimum size
Ninvp4 icpb4 icp4 vdd vdd pmos_rvt l=20n nfin=1 $ static inverter, minimum size
Npassn4 gaten4 icp4 icp_ref vss nmos_rvt l=20n nfin=1 $ static, rvt keeps leakage off icp_ref
Noffn4 gaten4 icpb4 vss vss nmos_rvt l=20n nfin=1 $ holds an unused DN gate line low
Npassp4 gatep4 icpb4 vbp_up vdd pmos_rvt l=20n nfin=1 $ static, rvt keeps leakage off vbp_up
Noffp4 gatep4 icp4 vdd vdd pmos_rvt l=20n nfin=1 $ holds an unused UP gate line high

* Each source is a stack of two. Only the lower device of a trim stack is switched, so an
* unused stack never leaves its middle node floating (the operating point fails at -40 C if it does).

* DN half feeding the vctrl switch
Ndnoutfixa dnout icp_ref dnoutfix vss nmos_lvt l=20n nfin=8 $ 8 fixed half-units of 0.5 uA (4 uA)
Ndnoutfixb dnoutfix icp_ref vss vss nmos_lvt l=20n nfin=8 $ lower half of the stack
Ndnout0a dnout icp_ref dnout0 vss nmos_lvt l=20n nfin=1 $ icp0, 1 half-unit of 0.5 uA
Ndnout0b dnout0 gaten0 vss vss nmos_lvt l=20n nfin=1 $ lower half of the stack, switched by icp0
Ndnout1a dnout icp_ref dnout1 vss nmos_lvt l=20n nfin=2 $ icp1, 2 half-units of 0.5 uA
Ndnout1b dnout1 gaten1 vss vss nmos_lvt l=20n nfin=2 $ lower half of the stack, switched by icp1
Ndnout2a dnout icp_ref dnout2 vss nmos_lvt l=20n nfin=4 $ icp2, 4 half-units of 0.5 uA
Ndnout2b dnout2 gaten2 vss vss nmos_lvt l=20n nfin=4 $ lower half of the stack, switched by icp2
Ndnout3a dnout icp_ref dnout3 vss nmos_lvt l=20n nfin=8 $ icp3, 8 half-units of 0.5 uA
Ndnout3b dnout3 gaten3 vss vss nmos_lvt l=20n nfin=8 $ lower half of the stack, switched by icp3
Ndnout4a dnout icp_ref dnout4 vss nmos_lvt l=20n nfin=16 $ icp4, 16 half-units of 0.5 uA
Ndnout4b dnout4 gaten4 vss vss nmos_lvt l=20n nfin=16 $ lower half of the stack, switched by icp4

* DN half feeding the dump switch
Ndndumpfixa dndump icp_ref dndumpfix vss nmos_lvt l=20n nfin=8 $ 8 fixed half-units of 0.5 uA (4 uA)
Ndndumpfixb dndumpfix icp_ref vss vss nmos_lvt l=20n nfin=8 $ lower half of the stack
Ndndump0a dndump icp_ref dndump0 vss nmos_lvt l=20n nfin=1 $ icp0, 1 half-unit of 0.5 uA
Ndndump0b dndump0 gaten0 vss vss nmos_lvt l=20n nfin=1 $ lower half of the stack, switched by icp0
Ndndump1a dndump icp_ref dndump1 vss nmos_lvt l=20n nfin=2 $ icp1, 2 half-units of 0.5 uA
Ndndump1b dndump1 gaten1 vss vss nmos_lvt l=20n nfin=2 $ lower half of the stack, switched by icp1
Ndndump2a dndump icp_ref dndump2 vss nmos_lvt l=20n nfin=4 $ icp2, 4 half-units of 0.5 uA
Ndndump2b dndump2 gaten2 vss vss nmos_lvt l=20n nfin=4 $ lower half of the stack, switched by icp2
Ndndump3a dndump icp_ref dndump3 vss nmos_lvt l=20n nfin=8 $ icp3, 8 half-units of 0.5 uA
Ndndump3b dndump3 gaten3 vss vss nmos_lvt l=20n nfin=8 $ lower half of the stack, switched by icp3
Ndndump4a dndump icp_ref dndump4 vss nmos_lvt l=20n nfin=16 $ icp4, 16 half-units of 0.5 uA
Ndndump4b dndump4 gaten4 vss vss nmos_lvt l=20n nfin=16 $ lower half of the stack, switched by icp4

* UP half feeding the vctrl switch
Nupoutfixa upout vbp_up upoutfix vdd pmos_lvt l=20n nfin=8 $ 8 fixed half-units of 0.5 uA (4 uA)
Nupoutfixb upoutfix vbp_up vdd vdd pmos_lvt l=20n nfin=8 $ lower half of the stack
Nupout0a upout vbp_up upout0 vdd pmos_lvt l=20n nfin=1 $ icp0, 1 half-unit of 0.5 uA
Nupout0b upout0 gatep0 vdd vdd pmos_lvt l=20n nfin=1 $ lower half of the stack, switched by icp0
Nupout1a upout vbp_up upout1 vdd pmos_lvt l=20n nfin=2 $ icp1, 2 half-units of 0.5 uA
Nupout1b upout1 gatep1 vdd vdd pmos_lvt l=20n nfin=2 $ lower half of the stack, switched by icp1
Nupout2a upout vbp_up upout2 vdd pmos_lvt l=20n nfin=4 $ icp2, 4 half-units of 0.5 uA
Nupout2b upout2 gatep2 vdd vdd pmos_lvt l=20n nfin=4 $ lower half of the stack, switched by icp2
Nupout3a upout vbp_up upout3 vdd pmos_lvt l=20n nfin=8 $ icp3, 8 half-units of 0.5 uA
Nupout3b upout3 gatep3 vdd vdd pmos_lvt l=20n nfin=8 $ lower half of the stack, switched by icp3
Nupout4a upout vbp_up upout4 vdd pmos_lvt l=20n nfin=16 $ icp4, 16 half-units of 0.5 uA
Nupout4b upout4 gatep4 vdd vdd pmos_lvt l=20n nfin=16 $ lower half of the stack, switched by icp4

* UP half feeding the dump switch
Nupdumpfixa updump vbp_up updumpfix vdd pmos_lvt l=20n nfin=8 $ 8 fixed half-units of 0.5 uA (4 uA)
Nupdumpfixb updumpfix vbp_up vdd vdd pmos_lvt l=20n nfin=8 $ lower half of the stack
Nupdump0a updump vbp_up updump0 vdd pmos_lvt l=20n nfin=1 $ icp0, 1 half-unit of 0.5 uA
Nupdump0b updump0 gatep0 vdd vdd pmos_lvt l=20n nfin=1 $ lower half of the stack, switched by icp0
Nupdump1a updump vbp_up updump1 vdd pmos_lvt l=20n nfin=2 $ icp1, 2 half-units of 0.5 uA
Nupdump1b updump1 gatep1 vdd vdd pmos_lvt l=20n nfin=2 $ lower half of the stack, switched by icp1
Nupdump2a updump vbp_up updump2 vdd pmos_lvt l=20n nfin=4 $ icp2, 4 half-units of 0.5 uA
Nupdump2b updump2 gatep2 vdd vdd pmos_lvt l=20n nfin=4 $ lower half of the stack, switched by icp2
Nupdump3a updump vbp_up updump3 vdd pmos_lvt l=20n nfin=8 $ icp3, 8 half-units of 0.5 uA
Nupdump3b updump3 gatep3 vdd vdd pmos_lvt l=20n nfin=8 $ lower half of the stack, switched by icp3
Nupdump4a updump vbp_up updump4 vdd pmos_lvt l=20n nfin=16 $ icp4, 16 half-units of 0.5 uA
Nupdump4b updump4 gatep4 vdd vdd pmos_lvt l=20n nfin=16 $ lower half of the stack, switched by icp4

* half joining resistors, 15 mV at icp 31
Rdn dnout dndump {750*res_scale}
Rup upout updump {750*res_scale}

* steering switches
* Each switch is a transmission gate. With NMOS alone the DN switch has under 0.2 V of gate drive at
* 0.5 V and ss, and without mismatch the pump read -1.2% at 0.4 and 0.5 V with doubled wire loads on
* its gates (ss), against -0.2 to +0.4% at 0.5 V now. The PMOS halves carry DN at the top of the range,
* and the NMOS halves of the UP switches do the same at the bottom.
Nswdn vctrl dn dnout vss nmos_lvt l=20n nfin=8 $ alone, 37 mV drop at icp 31 (31 uA) at ss with vctrl at 0.2 V
Npswdn vctrl dnb dnout vdd pmos_lvt l=20n nfin=8 $ conducts where Nswdn runs out of gate drive
Nswdnd dump dnb dndump vss nmos_lvt l=20n nfin=8 $ matched to Nswdn
Npswdnd dump dn dndump vdd pmos_lvt l=20n nfin=8 $ matched to Npswdn
Nswup vctrl upb upout vdd pmos_lvt l=20n nfin=8 $ alone, 50 mV drop at icp 31 (31 uA) at ss with vctrl at 0.5 V
Nnswup vctrl up upout vss nmos_lvt l=20n nfin=8 $ conducts where Nswup runs out of gate drive
Nswupd dump up updump vdd pmos_lvt l=20n nfin=8 $ matched to Nswup
Nnswupd dump upb updump vss nmos_lvt l=20n nfin=8 $ matched to Nnswup

* dummies with floating sources
Ndmdn vctrl dnb dnfloat vss nmos_lvt l=20n nfin=8 $ equal to Nswdn, cancels its gate-drain charge
Npdmdn vctrl dn pdnfloat vdd pmos_lvt l=20n nfin=8 $ equal to Npswdn
Ndmdnd dump dn dndfloat vss nmos_lvt l=20n nfin=8 $ equal to Nswdnd
Npdmdnd dump dnb pdndfloat vdd pmos_lvt l=20n nfin=8 $ equal to Npswdnd
Ndmup vctrl up upfloat vdd pmos_lvt l=20n nfin=8 $ equal to Nswup
Nndmup vctrl upb nupfloat vss nmos_lvt l=20n nfin=8 $ equal to Nnswup
Ndmupd dump upb updfloat vdd pmos_lvt l=20n nfin=8 $ equal to Nswupd
Nndmupd dump up nupdfloat vss nmos_lvt l=20n nfin=8 $ equal to Nnswupd

* The models give a floating source no leakage path and the operating point then fails, so each
* floating source is kept at its drain through 100 MOhm. This carries no DC current and is open
* at the reference rate.
Rkdn dnfloat vctrl {100meg*res_scale}
Rkdnd dndfloat dump {100meg*res_scale}
Rkup upfloat vctrl {100meg*res_scale}
Rkupd updfloat dump {100meg*res_scale}
Rkpdn pdnfloat vctrl {100meg*res_scale}
Rkpdnd pdndfloat dump {100meg*res_scale}
Rknup nupfloat vctrl {100meg*res_scale}
Rknupd nupdfloat dump {100meg*res_scale}

* sense resistor and dump capacitor, switched with the trim code
* EA2 reads the UP-DN difference across the sense resistor, and its loop gain goes as that resistance
* times Icp. Each trim bit adds a resistor in parallel and a capacitor in proportion to the current it
* adds, so resistance times Icp stays between 0.40 V (icp 0) and 0.54 V (icp 31) and resistance times
* Cdump between 12 and 16 ns. EA2's loop then crosses over at about the same frequency at every code,
* and 1 mV of EA2 offset costs 0.25% of Icp at icp 0, where a fixed 30k left 0.43%.
Rsense ea1_out dump {50k*res_scale} $ 0.6 V over 12 uA; sized for the fixed 8 uA alone it cost EA2 14 deg at ff and icp 0 (nominal)
Rsense0 ea1_out rsense0 {600k*res_scale} $ icp0 adds 1 uA, 0.6 V over 1 uA
Rsense1 ea1_out rsense1 {300k*res_scale} $ icp1 adds 2 uA
Rsense2 ea1_out rsense2 {150k*res_scale} $ icp2 adds 4 uA
Rsense3 ea1_out rsense3 {75k*res_scale} $ icp3 adds 8 uA
Rsense4 ea1_out rsense4 {37.5k*res_scale} $ icp4 adds 16 uA
Nrsn0 rsense0 icp0 dump vss nmos_lvt l=20n nfin=1 $ conducts at the bottom of the vctrl range
Nrsp0 rsense0 icpb0 dump vdd pmos_lvt l=20n nfin=1 $ conducts at the top
Nrsn1 rsense1 icp1 dump vss nmos_lvt l=20n nfin=1
Nrsp1 rsense1 icpb1 dump vdd pmos_lvt l=20n nfin=1
Nrsn2 rsense2 icp2 dump vss nmos_lvt l=20n nfin=1
Nrsp2 rsense2 icpb2 dump vdd pmos_lvt l=20n nfin=1
Nrsn3 rsense3 icp3 dump vss nmos_lvt l=20n nfin=2 $ twice the fins for half the resistor
Nrsp3 rsense3 icpb3 dump vdd pmos_lvt l=20n nfin=2
Nrsn4 rsense4 icp4 dump vss nmos_lvt l=20n nfin=4
Nrsp4 rsense4 icpb4 dump vdd pmos_lvt l=20n nfin=4

* While only one source steers to vctrl, the other one alone pulls on dump, and the pump lost charge in
* proportion to how far dump moved (at 0.1 pF, 70 mV and -1.3% at icp 31 and 0.5 V). Cdump grows with
* Icp so that a 180 ps pulse moves dump about 6 mV at every code.
Cdump dump vss {240f*cap_scale} $ the fixed 8 uA of Icp, 30 fF a uA
Cdump0 dump cdump0 {30f*cap_scale}
Cdump1 dump cdump1 {60f*cap_scale}
Cdump2 dump cdump2 {120f*cap_scale}
Cdump3 dump cdump3 {240f*cap_scale}
Cdump4 dump cdump4 {480f*cap_scale}

* Each bottom-plate switch has 16 fins for every 30 fF, so that its capacitor is on dump within a
* pulse. With 4 fins for 480 fF the switched part came in only after the pulse, and icp 31 at 0.5 V
* stayed at -0.88% without mismatch (tt).
Ncd0 cdump0 icp0 vss vss nmos_lvt l=20n nfin=16
Ncd1 cdump1 icp1 vss vss nmos_lvt l=20n nfin=32
Ncd2 cdump2 icp2 vss vss nmos_lvt l=20n nfin=64
Ncd3 cdump3 icp3 vss vss nmos_lvt l=20n nfin=128
Ncd4 cdump4 icp4 vss vss nmos_lvt l=20n nfin=256

* An open switch leaves its bottom plate with no DC path, so each one is held to vss through 100 MOhm,
* as the dummies' floating sources are.
Rkcd0 cdump0 vss {100meg*res_scale}
Rkcd1 cdump1 vss {100meg*res_scale}
Rkcd2 cdump2 vss {100meg*res_scale}
Rkcd3 cdump3 vss {100meg*res_scale}
Rkcd4 cdump4 vss {100meg*res_scale}

* wire load
Cwrefm refm vss {0.15f*wire_scale}
Cwicpb0 icpb0 vss {0.15f*wire_scale}
Cwgaten0 gaten0 vss {0.15f*wire_scale}
Cwgatep0 gatep0 vss {0.15f*wire_scale}
Cwicpb1 icpb1 vss {0.15f*wire_scale}
Cwgaten1 gaten1 vss {0.15f*wire_scale}
Cwgatep1 gatep1 vss {0.15f*wire_scale}
Cwicpb2 icpb2 vss {0.15f*wire_scale}
Cwgaten2 gaten2 vss {0.15f*wire_scale}
Cwgatep2 gatep2 vss {0.15f*wire_scale}
Cwicpb3 icpb3 vss {0.15f*wire_scale}
Cwgaten3 gaten3 vss {0.15f*wire_scale}
Cwgatep3 gatep3 vss {0.15f*wire_scale}
Cwicpb4 icpb4 vss {0.15f*wire_scale}
Cwgaten4 gaten4 vss {0.15f*wire_scale}
Cwgatep4 gatep4 vss {0.15f*wire_scale}
Cwdnout dnout vss {0.15f*wire_scale}
Cwdnoutfix dnoutfix vss {0.15f*wire_scale}
Cwdnout0 dnout0 vss {0.15f*wire_scale}
Cwdnout1 dnout1 vss {0.15f*wire_scale}
Cwdnout2 dnout2 vss {0.15f*wire_scale}
Cwdnout3 dnout3 vss {0.15f*wire_scale}
Cwdnout4 dnout4 vss {0.15f*wire_scale}
Cwdndump dndump vss {0.15f*wire_scale}
Cwdndumpfix dndumpfix vss {0.15f*wire_scale}
Cwdndump0 dndump0 vss {0.15f*wire_scale}
Cwdndump1 dndump1 vss {0.15f*wire_scale}
Cwdndump2 dndump2 vss {0.15f*wire_scale}
Cwdndump3 dndump3 vss {0.15f*wire_scale}
Cwdndump4 dndump4 vss {0.15f*wire_scale}
Cwupout upout vss {0.15f*wire_scale}
Cwupoutfix upoutfix vss {0.15f*wire_scale}
Cwupout0 upout0 vss {0.15f*wire_scale}
Cwupout1 upout1 vss {0.15f*wire_scale}
Cwupout2 upout2 vss {0.15f*wire_scale}
Cwupout3 upout3 vss {0.15f*wire_scale}
Cwupout4 upout4 vss {0.15f*wire_scale}
Cwupdump updump vss {0.15f*wire_scale}
Cwupdumpfix updumpfix vss {0.15f*wire_scale}
Cwupdump0 updump0 vss {0.15f*wire_scale}
Cwupdump1 updump1 vss {0.15f*wire_scale}
Cwupdump2 updump2 vss {0.15f*wire_scale}
Cwupdump3 updump3 vss {0.15f*wire_scale}
Cwupdump4 updump4 vss {0.15f*wire_scale}
Cwdnfloat dnfloat vss {0.15f*wire_scale}
Cwdndfloat dndfloat vss {0.15f*wire_scale}
Cwupfloat upfloat vss {0.15f*wire_scale}
Cwupdfloat updfloat vss {0.15f*wire_scale}
Cwpdnfloat pdnfloat vss {0.15f*wire_scale}
Cwpdndfloat pdndfloat vss {0.15f*wire_scale}
Cwnupfloat nupfloat vss {0.15f*wire_scale}
Cwnupdfloat nupdfloat vss {0.15f*wire_scale}
Cwrsense0 rsense0 vss {0.15f*wire_scale}
Cwcdump0 cdump0 vss {0.15f*wire_scale}
Cwrsense1 rsense1 vss {0.15f*wire_scale}
Cwcdump1 cdump1 vss {0.15f*wire_scale}
Cwrsense2 rsense2 vss {0.15f*wire_scale}
Cwcdump2 cdump2 vss {0.15f*wire_scale}
Cwrsense3 rsense3 vss {0.15f*wire_scale}
Cwcdump3 cdump3 vss {0.15f*wire_scale}
Cwrsense4 rsense4 vss {0.15f*wire_scale}
Cwcdump4 cdump4 vss {0.15f*wire_scale}
.ends cp
