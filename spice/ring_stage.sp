* Ring delay cell: pseudo-differential inverters on a starved tail

.subckt ring_stage vdd vss inp inn outp outn vtune vbn_ring

* inverter pair
Npu_p outp inn vdd vdd pmos_lvt l=20n nfin=420 $ a sixth wider than the pull-down to make up the weaker PMOS fin
Npd_p outp inn tail vss nmos_lvt l=20n nfin=360 $ wide against the 1 mA tail so the tail sets the speed, and its gates are most of the band 15 load
Npu_n outn inp vdd vdd pmos_lvt l=20n nfin=420 $ as Npu_p
Npd_n outn inp tail vss nmos_lvt l=20n nfin=360 $ as Npd_p

* latch
Nlatch_up_p outp outn vdd vdd pmos_lvt l=20n nfin=60 $ a sixth of the inverter, keeps the sides complementary without stalling the edges
Nlatch_dn_p outp outn tail vss nmos_lvt l=20n nfin=60 $ as Nlatch_up_p, starved with the inverters
Nlatch_up_n outn outp vdd vdd pmos_lvt l=20n nfin=60 $ as Nlatch_up_p
Nlatch_dn_n outn outp tail vss nmos_lvt l=20n nfin=60 $ as Nlatch_dn_p

* fixed tail
Nfix1 tail vbn_ring fixm vss nmos_lvt l=20n nfin=380 $ about 0.9 mA from the 20 uA reference, stacked to 40 nm for flicker noise
Nfix2 fixm vbn_ring vss vss nmos_lvt l=20n nfin=380 $ lower half of the stack

* tuned tail
* A source resistor under a tail device would need about 0.3 V that the tail
* does not have at 0.7 V. We convert vtune to a current in a branch of its own
* and mirror that into the tail instead.
Nconv pgate vtune deg vss nmos_slvt l=20n nfin=60 $ weak inversion, Vgs near 0.13 V, so Rdeg sets the slope from 0.2 V up
Rdeg deg vss {7.5k*res_scale}
Npdiode1 pgate pgate pdiodem vdd pmos_slvt l=20n nfin=16 $ low Vsg leaves Nconv saturated at vtune = 0.5 V
Npdiode2 pdiodem pgate vdd vdd pmos_slvt l=20n nfin=16 $ lower half of the stack
Npmirror1 ngate pgate pmirrorm vdd pmos_slvt l=20n nfin=16 $ 1:1 copy of the converter current
Npmirror2 pmirrorm pgate vdd vdd pmos_slvt l=20n nfin=16 $ lower half of the stack
Nndiode1 ngate ngate ndiodem vss nmos_lvt l=20n nfin=8 $ reference of the 1:11 tail mirror
Nndiode2 ndiodem ngate vss vss nmos_lvt l=20n nfin=8 $ lower half of the stack
Ntune1 tail ngate tunem vss nmos_lvt l=20n nfin=88 $ 11 times the converter, 0.1 to 0.5 mA, about 20% of tuning at tt
Ntune2 tunem ngate vss vss nmos_lvt l=20n nfin=88 $ lower half of the stack

* load
Cload_p outp vss {50f*cap_scale} $ with the larger bank, centres both ends on the ring_ref tail current
Cload_n outn vss {50f*cap_scale} $ as Cload_p

* wire load
Cwtail tail vss {0.15f*wire_scale}
Cwfixm fixm vss {0.15f*wire_scale}
Cwpgate pgate vss {0.15f*wire_scale}
Cwdeg deg vss {0.15f*wire_scale}
Cwpdiodem pdiodem vss {0.15f*wire_scale}
Cwpmirrorm pmirrorm vss {0.15f*wire_scale}
Cwngate ngate vss {0.15f*wire_scale}
Cwndiodem ndiodem vss {0.15f*wire_scale}
Cwtunem tunem vss {0.15f*wire_scale}
.ends ring_stage
