* Tri-state phase-frequency detector with near-lock flag

.subckt pfd vdd vss ref fb rst ib_pfd up upb dn dnb near

* input inverters
Nrefin_n ref_b ref vss vss nmos_lvt l=20n nfin=2 $ two fins, a light load on the kit inverter that drives ref
Nrefin_p ref_b ref vdd vdd pmos_lvt l=20n nfin=2 $ two fins, a light load on the kit inverter that drives ref
Nrefck_n ref_clk ref_b vss vss nmos_lvt l=20n nfin=3 $ drives both clocked devices of the UP flop
Nrefck_p ref_clk ref_b vdd vdd pmos_lvt l=20n nfin=3 $ drives both clocked devices of the UP flop
Nfbin_n fb_b fb vss vss nmos_lvt l=20n nfin=2 $ same as the reference side, a light load on the divider
Nfbin_p fb_b fb vdd vdd pmos_lvt l=20n nfin=2 $ same as the reference side
Nfbck_n fb_clk fb_b vss vss nmos_lvt l=20n nfin=3 $ same as the reference side
Nfbck_p fb_clk fb_b vdd vdd pmos_lvt l=20n nfin=3 $ same as the reference side

* reset bias
* Plain gates are 1.7 times slower at ss than at ff, more than the 30 to 50 ps window allows, so the
* reset pulse and most of the sampling delay come from stages starved by ib_pfd. That current goes as
* vdd times a capacitor of our own kind over the reference period, so each starved delay is a ratio of
* capacitors and holds over corners and passive crossings alike.
Nbias_diode ib_pfd ib_pfd vss vss nmos_lvt l=20n nfin=1 $ mirror unit, 10 uA at tt
Nbias_nc vss ib_pfd vss vss nmos_lvt l=20n nfin=4 $ holds the mirror gate against the kicks of the starved stages

* UP flop, data tied high
Nupr_p up_pull reset vdd vdd pmos_lvt l=20n nfin=2 $ cuts the precharge path during reset to avoid a fight
Nupc_p up_pre ref_clk up_pull vdd pmos_lvt l=20n nfin=2 $ precharge while ref is low
Nupr_n up_pre reset vss vss nmos_lvt l=20n nfin=3 $ reset discharge, beats the keeper quickly
Nuph_p up_pre up_qb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, holds up_pre high while UP is set, regular Vt so it stays weak
Nuph_n up_pre up_qb up_hold vss nmos_rvt l=20n nfin=1 $ keeper, holds up_pre low after a reset while ref is high
Nuph_nc up_hold ref_d3 vss vss nmos_rvt l=20n nfin=1 $ ref from the sampling chain, late enough that the keeper is off while up_qb falls
Nupq_p up_qb up_pre vdd vdd pmos_lvt l=20n nfin=3 $ restores up_qb on reset
Nupq_nc up_qb ref_clk up_stack vss nmos_lvt l=20n nfin=3 $ clock at the output, it arrives last
Nupq_nd up_stack up_pre vss vss nmos_lvt l=20n nfin=3 $ evaluate stack, three fins for a fast set
Nupk_p up_qb up_q vdd vdd pmos_rvt l=20n nfin=1 $ keeper, one regular-Vt fin so it stays weak
Nupk_n up_qb up_q vss vss nmos_rvt l=20n nfin=1 $ keeper, one regular-Vt fin so it stays weak
Nupo_pq up_gate up_qb vdd vdd pmos_lvt l=20n nfin=4 $ series pull-up of the output NOR, drives the drivers and the sampler
Nupo_pr up_q reset up_gate vdd pmos_lvt l=20n nfin=4 $ series pull-up of the output NOR
Nupo_nq up_q up_qb vss vss nmos_lvt l=20n nfin=2 $ half the series pull-up
Nupo_nr up_q reset vss vss nmos_lvt l=20n nfin=2 $ ends the UP pulse on reset, before the flop has reset

* DN flop
Ndnr_p dn_pull reset vdd vdd pmos_lvt l=20n nfin=2 $ same as the UP flop
Ndnc_p dn_pre fb_clk dn_pull vdd pmos_lvt l=20n nfin=2 $ same as the UP flop
Ndnr_n dn_pre reset vss vss nmos_lvt l=20n nfin=3 $ same as the UP flop
Ndnh_p dn_pre dn_qb vdd vdd pmos_rvt l=20n nfin=1 $ same as the UP flop
Ndnh_n dn_pre dn_qb dn_hold vss nmos_rvt l=20n nfin=1 $ same as the UP flop
Ndnh_nc dn_hold fb_d3 vss vss nmos_rvt l=20n nfin=1 $ same as the UP flop
Ndnq_p dn_qb dn_pre vdd vdd pmos_lvt l=20n nfin=3 $ same as the UP flop
Ndnq_nc dn_qb fb_clk dn_stack vss nmos_lvt l=20n nfin=3 $ same as the UP flop
Ndnq_nd dn_stack dn_pre vss vss nmos_lvt l=20n nfin=3 $ same as the UP flop
Ndnk_p dn_qb dn_q vdd vdd pmos_rvt l=20n nfin=1 $ same as the UP flop
Ndnk_n dn_qb dn_q vss vss nmos_rvt l=20n nfin=1 $ same as the UP flop
Ndno_pq dn_gate dn_qb vdd vdd pmos_lvt l=20n nfin=4 $ same as the UP flop
Ndno_pr dn_q reset dn_gate vdd pmos_lvt l=20n nfin=4 $ same as the UP flop
Ndno_nq dn_q dn_qb vss vss nmos_lvt l=20n nfin=2 $ same as the UP flop
Ndno_nr dn_q reset vss vss nmos_lvt l=20n nfin=2 $ same as the UP flop

* reset gate
* UP and DN end one gate after reset rises, before the flops themselves have reset, so the pulse is
* mostly the starved fall of reset_b. The flops' own reset only has to finish before reset_b is released.
Nboth_pu both_up up_qb vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up of the NOR, in two stacks of opposite order so UP and DN see the same delay
Nboth_pd both dn_qb both_up vdd pmos_lvt l=20n nfin=2 $ same as the other stack
Nboth_qd both_dn dn_qb vdd vdd pmos_lvt l=20n nfin=2 $ same as the other stack
Nboth_qu both up_qb both_dn vdd pmos_lvt l=20n nfin=2 $ same as the other stack
Nboth_nu both up_qb vss vss nmos_lvt l=20n nfin=1 $ minimum, the release is not timing critical
Nboth_nd both dn_qb vss vss nmos_lvt l=20n nfin=1 $ minimum, the release is not timing critical
Nrstb_pr reset_bp rst vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up of the NOR, releases reset
Nrstb_pb reset_b both reset_bp vdd pmos_lvt l=20n nfin=2 $ series pull-up of the NOR, releases reset
Nrstb_nb reset_b both reset_tail vss nmos_lvt l=20n nfin=6 $ switch, wider than the starved device so it does not limit
Nrstb_ns reset_tail ib_pfd vss vss nmos_lvt l=20n nfin=4 $ starved pull-down, four times ib_pfd, sets the reset pulse
Nrstb_nr reset_b rst vss vss nmos_lvt l=20n nfin=1 $ static, not timing critical
Crstb reset_b vss {2.1f*cap_scale} $ sets the reset pulse with the starving current
Nreset_n reset reset_b vss vss nmos_lvt l=20n nfin=3 $ drives the reset fins of both flops and output NORs
Nreset_p reset reset_b vdd vdd pmos_lvt l=20n nfin=5 $ drives the reset fins of both flops and output NORs

* UP drivers
Nupi_n up_inv up_q vss vss nmos_lvt l=20n nfin=3 $ fanout of under three into the output stage
Nupi_p up_inv up_q vdd vdd pmos_lvt l=20n nfin=3 $ fanout of under three into the output stage
Nupt_n up_pass vdd up_q vss nmos_lvt l=20n nfin=2 $ pass gate in place of an inverter, so upb crosses with up
Nupt_p up_pass vss up_q vdd pmos_lvt l=20n nfin=2 $ trimmed with the n fins so upb meets up on both edges
Nupd_n up up_inv vss vss nmos_lvt l=20n nfin=4 $ four fins, so a 40 ps pulse still reaches 0.6 V at ss with doubled wire
Nupd_p up up_inv vdd vdd pmos_lvt l=20n nfin=4 $ four fins, so a 40 ps pulse still reaches 0.6 V at ss with doubled wire
Nupbd_n upb up_pass vss vss nmos_lvt l=20n nfin=4 $ same as up
Nupbd_p upb up_pass vdd vdd pmos_lvt l=20n nfin=4 $ same as up

* DN drivers
Ndni_n dn_inv dn_q vss vss nmos_lvt l=20n nfin=3 $ same as the UP drivers
Ndni_p dn_inv dn_q vdd vdd pmos_lvt l=20n nfin=3 $ same as the UP drivers
Ndnt_n dn_pass vdd dn_q vss nmos_lvt l=20n nfin=2 $ same as the UP drivers
Ndnt_p dn_pass vss dn_q vdd pmos_lvt l=20n nfin=2 $ same as the UP drivers
Ndnd_n dn dn_inv vss vss nmos_lvt l=20n nfin=4 $ same as the UP drivers
Ndnd_p dn dn_inv vdd vdd pmos_lvt l=20n nfin=4 $ same as the UP drivers
Ndnbd_n dnb dn_pass vss vss nmos_lvt l=20n nfin=4 $ same as the UP drivers
Ndnbd_p dnb dn_pass vdd vdd pmos_lvt l=20n nfin=4 $ same as the UP drivers

* sampling delay, ref side
* The sampling delay is clock-to-Q plus the reset pulse plus the sampler setup plus the 20 ps
* threshold. Like those it has starved stages for the pulse and plain gates for the rest, so
* the threshold moves by only a few ps over the corners. Only the edges that follow a rising
* ref are starved. Stacked fins on one gate are avoided because their middle node floats when
* both are off, and at ff (-40 C) ngspice then finds no operating point.
Nrefd1_n ref_d1 ref_b vss vss nmos_lvt l=20n nfin=2 $ two fins, so the wire is a small part of its load
Nrefd1_p ref_d1 ref_b vdd vdd pmos_lvt l=20n nfin=2 $ two fins, so the wire is a small part of its load
Nrefd2_n ref_d2 ref_d1 ref_t2 vss nmos_lvt l=20n nfin=4 $ switch of the starved pull-down
Nrefd2_s ref_t2 ib_pfd vss vss nmos_lvt l=20n nfin=2 $ starved pull-down, for the rising ref edge
Nrefd2_p ref_d2 ref_d1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Crefd2 ref_d2 vss {1.0f*cap_scale} $ sets the stage delay with the starving current
Nrefd3_n ref_d3 ref_d2 vss vss nmos_lvt l=20n nfin=2 $ two fins, so the wire is a small part of its load
Nrefd3_p ref_d3 ref_d2 vdd vdd pmos_lvt l=20n nfin=2 $ two fins, so the wire is a small part of its load
Nrefd4_n ref_d4 ref_d3 ref_t4 vss nmos_lvt l=20n nfin=4 $ switch of the starved pull-down
Nrefd4_s ref_t4 ib_pfd vss vss nmos_lvt l=20n nfin=2 $ starved pull-down, for the rising ref edge
Nrefd4_p ref_d4 ref_d3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Crefd4 ref_d4 vss {1.0f*cap_scale} $ sets the stage delay with the starving current
Nrefd5_n ref_d5 ref_d4 vss vss nmos_lvt l=20n nfin=2 $ two fins, so the wire is a small part of its load
Nrefd5_p ref_d5 ref_d4 vdd vdd pmos_lvt l=20n nfin=2 $ two fins, so the wire is a small part of its load
Nrefd6_n ref_d6 ref_d5 vss vss nmos_lvt l=20n nfin=2 $ plain gate delay, tracks clock-to-Q and the sampler setup
Nrefd6_p ref_d6 ref_d5 vdd vdd pmos_lvt l=20n nfin=2 $ plain gate delay, tracks clock-to-Q and the sampler setup
Nrefd6_c vss ref_d6 vss vss nmos_lvt l=20n nfin=8 $ gate load
Nrefd7_n ref_d7 ref_d6 vss vss nmos_lvt l=20n nfin=2 $ plain gate delay, tracks clock-to-Q and the sampler setup
Nrefd7_p ref_d7 ref_d6 vdd vdd pmos_lvt l=20n nfin=2 $ plain gate delay, tracks clock-to-Q and the sampler setup
Nrefd7_c vss ref_d7 vss vss nmos_lvt l=20n nfin=8 $ gate load
Nrefd8_n ref_d8 ref_d7 vss vss nmos_lvt l=20n nfin=2 $ two fins, so the wire is a small part of its load
Nrefd8_p ref_d8 ref_d7 vdd vdd pmos_lvt l=20n nfin=2 $ two fins, so the wire is a small part of its load
Nrefd9_n ref_late ref_d8 vss vss nmos_lvt l=20n nfin=2 $ two fins, so the wire is a small part of its load
Nrefd9_p ref_late ref_d8 vdd vdd pmos_lvt l=20n nfin=2 $ two fins, so the wire is a small part of its load

* sampling delay, fb side
Nfbd1_n fb_d1 fb_b vss vss nmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd1_p fb_d1 fb_b vdd vdd pmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd2_n fb_d2 fb_d1 fb_t2 vss nmos_lvt l=20n nfin=4 $ same as the ref side
Nfbd2_s fb_t2 ib_pfd vss vss nmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd2_p fb_d2 fb_d1 vdd vdd pmos_lvt l=20n nfin=1 $ same as the ref side
Cfbd2 fb_d2 vss {1.0f*cap_scale} $ same as the ref side
Nfbd3_n fb_d3 fb_d2 vss vss nmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd3_p fb_d3 fb_d2 vdd vdd pmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd4_n fb_d4 fb_d3 fb_t4 vss nmos_lvt l=20n nfin=4 $ same as the ref side
Nfbd4_s fb_t4 ib_pfd vss vss nmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd4_p fb_d4 fb_d3 vdd vdd pmos_lvt l=20n nfin=1 $ same as the ref side
Cfbd4 fb_d4 vss {1.0f*cap_scale} $ same as the ref side
Nfbd5_n fb_d5 fb_d4 vss vss nmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd5_p fb_d5 fb_d4 vdd vdd pmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd6_n fb_d6 fb_d5 vss vss nmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd6_p fb_d6 fb_d5 vdd vdd pmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd6_c vss fb_d6 vss vss nmos_lvt l=20n nfin=8 $ same as the ref side
Nfbd7_n fb_d7 fb_d6 vss vss nmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd7_p fb_d7 fb_d6 vdd vdd pmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd7_c vss fb_d7 vss vss nmos_lvt l=20n nfin=8 $ same as the ref side
Nfbd8_n fb_d8 fb_d7 vss vss nmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd8_p fb_d8 fb_d7 vdd vdd pmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd9_n fb_late fb_d8 vss vss nmos_lvt l=20n nfin=2 $ same as the ref side
Nfbd9_p fb_late fb_d8 vdd vdd pmos_lvt l=20n nfin=2 $ same as the ref side

* UP sampler, static master-slave
* rst forces the master to a far reading, so near stays low after a preset until both samplers
* have taken a real sample.
Nups_m_tn ups_m ref_d8 up_q vss nmos_lvt l=20n nfin=1 $ minimum load on the flop output it samples
Nups_m_tp ups_m ref_late up_q vdd pmos_lvt l=20n nfin=1 $ minimum load on the flop output it samples
Nups_mb_pm ups_mb_p ups_m vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up of the NOR, two fins
Nups_mb_pr ups_mb rst ups_mb_p vdd pmos_lvt l=20n nfin=2 $ series pull-up of the NOR, two fins
Nups_mb_nm ups_mb ups_m vss vss nmos_lvt l=20n nfin=1 $ minimum
Nups_mb_nr ups_mb rst vss vss nmos_lvt l=20n nfin=1 $ forces a far reading during rst
Nups_mf_n ups_mf ups_mb vss vss nmos_lvt l=20n nfin=1 $ minimum, master keeper
Nups_mf_p ups_mf ups_mb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, master keeper
Nups_mk_tn ups_m ref_late ups_mf vss nmos_lvt l=20n nfin=1 $ minimum, master keeper
Nups_mk_tp ups_m ref_d8 ups_mf vdd pmos_lvt l=20n nfin=1 $ minimum, master keeper
Nups_s_tn ups_s ref_late ups_mb vss nmos_lvt l=20n nfin=1 $ minimum
Nups_s_tp ups_s ref_d8 ups_mb vdd pmos_lvt l=20n nfin=1 $ minimum
Nups_o_n up_seen ups_s vss vss nmos_lvt l=20n nfin=1 $ minimum, drives one gate pair
Nups_o_p up_seen ups_s vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives one gate pair
Nups_sf_n ups_sf up_seen vss vss nmos_lvt l=20n nfin=1 $ minimum, slave keeper
Nups_sf_p ups_sf up_seen vdd vdd pmos_lvt l=20n nfin=1 $ minimum, slave keeper
Nups_sk_tn ups_s ref_d8 ups_sf vss nmos_lvt l=20n nfin=1 $ minimum, slave keeper
Nups_sk_tp ups_s ref_late ups_sf vdd pmos_lvt l=20n nfin=1 $ minimum, slave keeper

* DN sampler
Ndns_m_tn dns_m fb_d8 dn_q vss nmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_m_tp dns_m fb_late dn_q vdd pmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_mb_pm dns_mb_p dns_m vdd vdd pmos_lvt l=20n nfin=2 $ same as the UP sampler
Ndns_mb_pr dns_mb rst dns_mb_p vdd pmos_lvt l=20n nfin=2 $ same as the UP sampler
Ndns_mb_nm dns_mb dns_m vss vss nmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_mb_nr dns_mb rst vss vss nmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_mf_n dns_mf dns_mb vss vss nmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_mf_p dns_mf dns_mb vdd vdd pmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_mk_tn dns_m fb_late dns_mf vss nmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_mk_tp dns_m fb_d8 dns_mf vdd pmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_s_tn dns_s fb_late dns_mb vss nmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_s_tp dns_s fb_d8 dns_mb vdd pmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_o_n dn_seen dns_s vss vss nmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_o_p dn_seen dns_s vdd vdd pmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_sf_n dns_sf dn_seen vss vss nmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_sf_p dns_sf dn_seen vdd vdd pmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_sk_tn dns_s fb_d8 dns_sf vss nmos_lvt l=20n nfin=1 $ same as the UP sampler
Ndns_sk_tp dns_s fb_late dns_sf vdd pmos_lvt l=20n nfin=1 $ same as the UP sampler

* both samples low
Nraw_pu raw_mid up_seen vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up of the NOR, two fins
Nraw_pd near_raw dn_seen raw_mid vdd pmos_lvt l=20n nfin=2 $ series pull-up of the NOR, two fins
Nraw_nu near_raw up_seen vss vss nmos_lvt l=20n nfin=1 $ minimum, not timing critical
Nraw_nd near_raw dn_seen vss vss nmos_lvt l=20n nfin=1 $ minimum, not timing critical

* retiming clock, with a matching load on the fb chain
Nrett_n ref_retime ref_late vss vss nmos_lvt l=20n nfin=1 $ the only load on ref_late beside the sampler
Nrett_p ref_retime ref_late vdd vdd pmos_lvt l=20n nfin=1 $ the only load on ref_late beside the sampler
Nretc_n ret_clk ref_retime vss vss nmos_lvt l=20n nfin=1 $ minimum, the near register is not timing critical
Nretc_p ret_clk ref_retime vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the near register is not timing critical
Nfbt_n fb_dummy fb_late vss vss nmos_lvt l=20n nfin=1 $ load match for the ref chain
Nfbt_p fb_dummy fb_late vdd vdd pmos_lvt l=20n nfin=1 $ load match for the ref chain

* near register, static master-slave
Nret_m_tn ret_m ret_clk near_raw vss nmos_lvt l=20n nfin=1 $ minimum
Nret_m_tp ret_m ref_retime near_raw vdd pmos_lvt l=20n nfin=1 $ minimum
Nret_mb_pm ret_mb ret_m vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nret_mb_nm ret_mb ret_m vss vss nmos_lvt l=20n nfin=1 $ minimum
Nret_mf_n ret_mf ret_mb vss vss nmos_lvt l=20n nfin=1 $ minimum, master keeper
Nret_mf_p ret_mf ret_mb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, master keeper
Nret_mk_tn ret_m ref_retime ret_mf vss nmos_lvt l=20n nfin=1 $ minimum, master keeper
Nret_mk_tp ret_m ret_clk ret_mf vdd pmos_lvt l=20n nfin=1 $ minimum, master keeper
Nret_s_tn ret_s ref_retime ret_mb vss nmos_lvt l=20n nfin=1 $ minimum
Nret_s_tp ret_s ret_clk ret_mb vdd pmos_lvt l=20n nfin=1 $ minimum
Nret_o_n near_held ret_s vss vss nmos_lvt l=20n nfin=1 $ minimum, drives one gate pair
Nret_o_p near_held ret_s vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives one gate pair
Nret_sf_n ret_sf near_held vss vss nmos_lvt l=20n nfin=1 $ minimum, slave keeper
Nret_sf_p ret_sf near_held vdd vdd pmos_lvt l=20n nfin=1 $ minimum, slave keeper
Nret_sk_tn ret_s ret_clk ret_sf vss nmos_lvt l=20n nfin=1 $ minimum, slave keeper
Nret_sk_tp ret_s ref_retime ret_sf vdd pmos_lvt l=20n nfin=1 $ minimum, slave keeper

* near output, held low during rst
Nnear_ps near_p ret_s vdd vdd pmos_lvt l=20n nfin=2 $ series pair, 2 fF of logic input and wire
Nnear_pr near rst near_p vdd pmos_lvt l=20n nfin=2 $ series pair, 2 fF of logic input and wire
Nnear_ns near ret_s vss vss nmos_lvt l=20n nfin=1 $ 2 fF of logic input and wire
Nnear_nr near rst vss vss nmos_lvt l=20n nfin=1 $ 2 fF of logic input and wire

* DC paths for stack nodes
* The middle nodes of the NOR pull-ups float when both of their devices are off, as while rst is
* held, and at ff (-40 C) ngspice then finds no operating point. 100 MOhm to the gate output gives
* them a DC path and is far too slow to matter within a reference cycle.
Rleak_both_up both_up both {100meg*res_scale}
Rleak_both_dn both_dn both {100meg*res_scale}
Rleak_up_gate up_gate up_q {100meg*res_scale}
Rleak_dn_gate dn_gate dn_q {100meg*res_scale}

* wire load
Cwref_b ref_b vss {0.15f*wire_scale}
Cwref_clk ref_clk vss {0.15f*wire_scale}
Cwfb_b fb_b vss {0.15f*wire_scale}
Cwfb_clk fb_clk vss {0.15f*wire_scale}
Cwib_pfd ib_pfd vss {0.15f*wire_scale}
Cwup_pull up_pull vss {0.15f*wire_scale}
Cwreset reset vss {0.15f*wire_scale}
Cwup_pre up_pre vss {0.15f*wire_scale}
Cwup_qb up_qb vss {0.15f*wire_scale}
Cwup_hold up_hold vss {0.15f*wire_scale}
Cwref_d3 ref_d3 vss {0.15f*wire_scale}
Cwup_stack up_stack vss {0.15f*wire_scale}
Cwup_q up_q vss {0.15f*wire_scale}
Cwup_gate up_gate vss {0.15f*wire_scale}
Cwdn_pull dn_pull vss {0.15f*wire_scale}
Cwdn_pre dn_pre vss {0.15f*wire_scale}
Cwdn_qb dn_qb vss {0.15f*wire_scale}
Cwdn_hold dn_hold vss {0.15f*wire_scale}
Cwfb_d3 fb_d3 vss {0.15f*wire_scale}
Cwdn_stack dn_stack vss {0.15f*wire_scale}
Cwdn_q dn_q vss {0.15f*wire_scale}
Cwdn_gate dn_gate vss {0.15f*wire_scale}
Cwboth_up both_up vss {0.15f*wire_scale}
Cwboth both vss {0.15f*wire_scale}
Cwboth_dn both_dn vss {0.15f*wire_scale}
Cwreset_bp reset_bp vss {0.15f*wire_scale}
Cwreset_b reset_b vss {0.15f*wire_scale}
Cwreset_tail reset_tail vss {0.15f*wire_scale}
Cwup_inv up_inv vss {0.15f*wire_scale}
Cwup_pass up_pass vss {0.15f*wire_scale}
Cwdn_inv dn_inv vss {0.15f*wire_scale}
Cwdn_pass dn_pass vss {0.15f*wire_scale}
Cwref_d1 ref_d1 vss {0.15f*wire_scale}
Cwref_d2 ref_d2 vss {0.15f*wire_scale}
Cwref_t2 ref_t2 vss {0.15f*wire_scale}
Cwref_d4 ref_d4 vss {0.15f*wire_scale}
Cwref_t4 ref_t4 vss {0.15f*wire_scale}
Cwref_d5 ref_d5 vss {0.15f*wire_scale}
Cwref_d6 ref_d6 vss {0.15f*wire_scale}
Cwref_d7 ref_d7 vss {0.15f*wire_scale}
Cwref_d8 ref_d8 vss {0.15f*wire_scale}
Cwref_late ref_late vss {0.15f*wire_scale}
Cwfb_d1 fb_d1 vss {0.15f*wire_scale}
Cwfb_d2 fb_d2 vss {0.15f*wire_scale}
Cwfb_t2 fb_t2 vss {0.15f*wire_scale}
Cwfb_d4 fb_d4 vss {0.15f*wire_scale}
Cwfb_t4 fb_t4 vss {0.15f*wire_scale}
Cwfb_d5 fb_d5 vss {0.15f*wire_scale}
Cwfb_d6 fb_d6 vss {0.15f*wire_scale}
Cwfb_d7 fb_d7 vss {0.15f*wire_scale}
Cwfb_d8 fb_d8 vss {0.15f*wire_scale}
Cwfb_late fb_late vss {0.15f*wire_scale}
Cwups_m ups_m vss {0.15f*wire_scale}
Cwups_mb_p ups_mb_p vss {0.15f*wire_scale}
Cwups_mb ups_mb vss {0.15f*wire_scale}
Cwups_mf ups_mf vss {0.15f*wire_scale}
Cwups_s ups_s vss {0.15f*wire_scale}
Cwup_seen up_seen vss {0.15f*wire_scale}
Cwups_sf ups_sf vss {0.15f*wire_scale}
Cwdns_m dns_m vss {0.15f*wire_scale}
Cwdns_mb_p dns_mb_p vss {0.15f*wire_scale}
Cwdns_mb dns_mb vss {0.15f*wire_scale}
Cwdns_mf dns_mf vss {0.15f*wire_scale}
Cwdns_s dns_s vss {0.15f*wire_scale}
Cwdn_seen dn_seen vss {0.15f*wire_scale}
Cwdns_sf dns_sf vss {0.15f*wire_scale}
Cwraw_mid raw_mid vss {0.15f*wire_scale}
Cwnear_raw near_raw vss {0.15f*wire_scale}
Cwref_retime ref_retime vss {0.15f*wire_scale}
Cwret_clk ret_clk vss {0.15f*wire_scale}
Cwfb_dummy fb_dummy vss {0.15f*wire_scale}
Cwret_m ret_m vss {0.15f*wire_scale}
Cwret_mb ret_mb vss {0.15f*wire_scale}
Cwret_mf ret_mf vss {0.15f*wire_scale}
Cwret_s ret_s vss {0.15f*wire_scale}
Cwnear_held near_held vss {0.15f*wire_scale}
Cwret_sf ret_sf vss {0.15f*wire_scale}
Cwnear_p near_p vss {0.15f*wire_scale}
.ends pfd
