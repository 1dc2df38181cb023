* top level missing EA2

.subckt pll vdd vss ref fb icp0 icp1 icp2 icp3 icp4 preset_en near enable bias_fast
Xbias vdd vss enable icp_ref ib_amp1 ib_amp2 ib_ref bias
Xring_ref vdd vss enable ref bias_fast ib_ref vbn_ring ib_pfd ring_ref
Xpfd vdd vss ref fb preset_en ib_pfd up upb dn dnb near pfd
Xcp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp_ref vctrl dump ea1_out vbp_up cp
Xea1 vdd vss vctrl dump ea1_out ib_amp1 cp_amp
.ends pll
