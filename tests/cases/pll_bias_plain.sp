* top level with the bias on its own

.subckt pll vdd vss ref fb icp0 icp1 icp2 icp3 icp4 preset_en tap0 tap1 tap2 tap3
+ near enable bias_fast
Xbias vdd vss enable icp_ref ib_amp1 ib_amp2 ib_ref bias
Xring_ref vdd vss enable ref bias_fast ib_ref vbn_ring ib_pfd ring_ref
Xpreset vdd vss enable preset_en tap0 tap1 tap2 tap3 vctrl vc1 vtune vpreset
Xpfd vdd vss ref fb preset_en ib_pfd up upb dn dnb near pfd
Xcp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp_ref vctrl dump ea1_out vbp_up cp
Xea1 vdd vss vctrl dump ea1_out ib_amp1 cp_amp
Xea2 vdd vss dump ea1_out vbp_up ib_amp2 cp_amp
Xlf vctrl vc1 vtune vss lf
Cw_vc1 vc1 vss {1f*wire_scale}
Cw_dump dump vss {1f*wire_scale}
.ends pll
