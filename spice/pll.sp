* BOWRIQ top level: the leaf blocks and the routed nets between them

.subckt pll vdd vss ref clk_i clk_q clk_ib clk_qb fb band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4
+ ndiv0 ndiv1 preset_en tap0 tap1 tap2 tap3 div_hold near enable bias_fast

* Bias, ring reference and preset
Xbias vdd vss enable icp_ref ib_amp1 ib_amp2 ib_ref bias
Xring_ref vdd vss enable ref bias_fast ib_ref vbn_ring ib_pfd ring_ref
Xpreset vdd vss enable preset_en tap0 tap1 tap2 tap3 vctrl vc1 vtune vpreset

* Detector, pump and filter
Xpfd vdd vss ref fb preset_en ib_pfd up upb dn dnb near pfd
Xcp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp_ref vctrl dump ea1_out vbp_up cp
Xea1 vdd vss vctrl dump ea1_out ib_amp1 enable cp_amp
Xea2 vdd vss dump ea1_out vbp_up ib_amp2 enable cp_amp
Xlf vctrl vc1 vtune vss lf

* Oscillator and dividers
Xring vdd vss vtune vbn_ring band0 band1 band2 band3 ck ckb ring
Xdiv2 vdd vss ck ckb i q ib qb div2
Xdivn vdd vss i ndiv0 ndiv1 div_hold fb divn
Xload_q vdd vss q divn_load
Xload_ib vdd vss ib divn_load
Xload_qb vdd vss qb divn_load

* Sampling clock buffers
Xbuf_i vdd vss i clk_i clkbuf
Xbuf_q vdd vss q clk_q clkbuf
Xbuf_ib vdd vss ib clk_ib clkbuf
Xbuf_qb vdd vss qb clk_qb clkbuf

* Routed nets
Cw_ref ref vss {1f*wire_scale}
Cw_fb fb vss {1f*wire_scale}
Cw_near near vss {1f*wire_scale}
Cw_up up vss {1f*wire_scale}
Cw_upb upb vss {1f*wire_scale}
Cw_dn dn vss {1f*wire_scale}
Cw_dnb dnb vss {1f*wire_scale}
Cw_vctrl vctrl vss {1f*wire_scale}
Cw_vc1 vc1 vss {1f*wire_scale}
Cw_vtune vtune vss {1f*wire_scale}
Cw_dump dump vss {1f*wire_scale}
Cw_ea1_out ea1_out vss {1f*wire_scale}
Cw_vbp_up vbp_up vss {1f*wire_scale}
Cw_icp_ref icp_ref vss {1f*wire_scale}
Cw_ib_amp1 ib_amp1 vss {1f*wire_scale}
Cw_ib_amp2 ib_amp2 vss {1f*wire_scale}
Cw_vbn_ring vbn_ring vss {1f*wire_scale}
Cw_ib_ref ib_ref vss {1f*wire_scale}
Cw_ib_pfd ib_pfd vss {1f*wire_scale}
Cw_bias_fast bias_fast vss {1f*wire_scale}
Cw_ck ck vss {1f*wire_scale}
Cw_ckb ckb vss {1f*wire_scale}
Cw_i i vss {1f*wire_scale}
Cw_q q vss {1f*wire_scale}
Cw_ib ib vss {1f*wire_scale}
Cw_qb qb vss {1f*wire_scale}
Cw_clk_i clk_i vss {1f*wire_scale}
Cw_clk_q clk_q vss {1f*wire_scale}
Cw_clk_ib clk_ib vss {1f*wire_scale}
Cw_clk_qb clk_qb vss {1f*wire_scale}
.ends pll
