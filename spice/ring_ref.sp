* Ring reference: vdd*C*f_ref from a switched capacitor, mirrored into the ring tails' diode

.subckt ring_ref vdd vss en ref bias_fast ib_ref vbn_ring ib_pfd

* enable
Nen_n enb en vss vss nmos_lvt l=20n nfin=2 $ logic only
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=2 $ logic only

* non-overlapping phases
* phi1 connects Cs to x and phi2 empties it. The gap is one NOR and two inverters,
* about 15 ps at ss, so Cs never shorts x to vss.
Nrin_n refb ref vss vss nmos_lvt l=20n nfin=2 $ light load on the kit inverter that drives ref
Nrin_p refb ref vdd vdd pmos_lvt l=20n nfin=2 $ as Nrin_n
Nor1_pa n1m ref vdd vdd pmos_lvt l=20n nfin=8 $ series pull-up, twice the pull-down
Nor1_pb n1 phi2 n1m vdd pmos_lvt l=20n nfin=8 $ as Nor1_pa
Nor1_na n1 ref vss vss nmos_lvt l=20n nfin=4
Nor1_nb n1 phi2 vss vss nmos_lvt l=20n nfin=4
Nph1b_n phi1b n1 vss vss nmos_lvt l=20n nfin=6 $ drives the PMOS half of Ns1
Nph1b_p phi1b n1 vdd vdd pmos_lvt l=20n nfin=6
Nph1_n phi1 phi1b vss vss nmos_lvt l=20n nfin=6 $ drives the NMOS half of Ns1
Nph1_p phi1 phi1b vdd vdd pmos_lvt l=20n nfin=6
Nor2_pa n2m refb vdd vdd pmos_lvt l=20n nfin=8 $ as Nor1_pa
Nor2_pb n2 phi1 n2m vdd pmos_lvt l=20n nfin=8
Nor2_na n2 refb vss vss nmos_lvt l=20n nfin=4
Nor2_nb n2 phi1 vss vss nmos_lvt l=20n nfin=4
Nph2b_n phi2b n2 vss vss nmos_lvt l=20n nfin=6
Nph2b_p phi2b n2 vdd vdd pmos_lvt l=20n nfin=6
Nph2_n phi2 phi2b vss vss nmos_lvt l=20n nfin=6 $ drives Ns2
Nph2_p phi2 phi2b vdd vdd pmos_lvt l=20n nfin=6

* switched capacitor
* Cs draws Cs*vx*f_ref from x, 25 uA at 400 MHz. The switches are wide so that Cs
* settles to well under 0.1% in each phase at ss and 0.665 V.
Cs cs vss {156f*cap_scale} $ 25 uA at 4/7 of 0.7 V and 400 MHz
Ns1_n x phi1 cs vss nmos_lvt l=20n nfin=24 $ transmission gate, x sits mid-rail
Ns1_p x phi1b cs vdd pmos_lvt l=20n nfin=24 $ as Ns1_n
Ns2 cs phi2 vss vss nmos_lvt l=20n nfin=12 $ empties Cs to vss
Ch x vss {625f*cap_scale} $ four times Cs, holds x while Cs takes its charge

* reference fraction of vdd
Nfr_en ftop enb vdd vdd pmos_lvt l=20n nfin=4
Rfr_top ftop vfrac {150k*res_scale}
Rfr_bot vfrac vss {200k*res_scale} $ 4/7 of vdd
Cfr vfrac vss {0.2p*cap_scale} $ about 17 ns, settles inside the kick

* source
* The loop holds x at vfrac, so Nsrc carries exactly the switched capacitor's current.
* Rsrc and every copy's source resistor drop the same 0.1 V, so the copies follow
* the resistors as well as the fins.
Nsrc_a x g srcm vdd pmos_lvt l=20n nfin=160 $ stacked with Nsrc_b
Nsrc_b srcm g srcr vdd pmos_lvt l=20n nfin=160 $ 25 uA in weak inversion
Rsrc vdd srcr {4k*res_scale}

* amplifier
* The loads are the source scaled by 1/5, so g sits where Nsrc gives 25 uA when
* each side carries 5 uA, with no systematic offset.
Nin_xa dx x inm_x vss nmos_lvt l=20n nfin=128 $ wide pair, sigma of the offset about 0.6 mV
Nin_xb inm_x x tail vss nmos_lvt l=20n nfin=128 $ stacked with Nin_xa
Nin_fa g vfrac inm_f vss nmos_lvt l=20n nfin=128 $ as Nin_xa
Nin_fb inm_f vfrac tail vss nmos_lvt l=20n nfin=128 $ as Nin_xb
Nld_da dx dx ldm_d vdd pmos_lvt l=20n nfin=32 $ diode side, Nsrc over 5
Nld_db ldm_d dx ldr_d vdd pmos_lvt l=20n nfin=32
Rld_d vdd ldr_d {20k*res_scale}
Nld_oa g dx ldm_o vdd pmos_lvt l=20n nfin=32 $ output side, as Nld_da
Nld_ob ldm_o dx ldr_o vdd pmos_lvt l=20n nfin=32
Rld_o vdd ldr_o {20k*res_scale}
Cc g vdd {5p*cap_scale} $ dominant pole of the loop, well below f_ref

* tail
* A tail from ib_ref alone left the pair out of its range at ff, 125 C and 0.665 V
* under mismatch, so most of it follows the source current.
Nib ib_ref ib_ref vss vss nmos_lvt l=20n nfin=8 $ receives the 5 uA of ib_ref
Nt tail ib_ref vss vss nmos_lvt l=20n nfin=2 $ 1.25 uA, keeps the amplifier alive at start
Nself_a ts g selfm vdd pmos_lvt l=20n nfin=64 $ 10 uA copy of Nsrc
Nself_b selfm g selfr vdd pmos_lvt l=20n nfin=64
Rself vdd selfr {10k*res_scale}
Nts_d ts ts vss vss nmos_lvt l=20n nfin=8 $ receives the copy
Nts tail ts vss vss nmos_lvt l=20n nfin=7 $ 8.75 uA, tail of 10 uA in all

* start kick
* For about 35 ns after enable, kx ties g to a diode that carries four times Nsrc's
* current, so g starts near its final level instead of from vdd.
Rkick en ek {250k*res_scale}
Ckick ek vss {200f*cap_scale}
Ned1_n edb ek vss vss nmos_lvt l=20n nfin=1
Ned1_p edb ek vdd vdd pmos_lvt l=20n nfin=1
Ned2_n ed edb vss vss nmos_lvt l=20n nfin=1
Ned2_p ed edb vdd vdd pmos_lvt l=20n nfin=1
Nkx_pa kxm enb vdd vdd pmos_lvt l=20n nfin=2 $ kx is NOR of enb and ed
Nkx_pb kx ed kxm vdd pmos_lvt l=20n nfin=2
Nkx_na kx enb vss vss nmos_lvt l=20n nfin=1
Nkx_nb kx ed vss vss nmos_lvt l=20n nfin=1
Nrep_a gr gr repm vdd pmos_lvt l=20n nfin=640 $ four times Nsrc
Nrep_b repm gr repr vdd pmos_lvt l=20n nfin=640
Rrep vdd repr {1k*res_scale}
Nrep_s gr kx rept vss nmos_lvt l=20n nfin=160 $ switch
Nrep_t rept ib_ref vss vss nmos_lvt l=20n nfin=160 $ 100 uA from ib_ref
Nkick_n g kx gr vss nmos_lvt l=20n nfin=16 $ ties g to gr
Nkick_p g kxb gr vdd pmos_lvt l=20n nfin=16
Nkxb_n kxb kx vss vss nmos_lvt l=20n nfin=1
Nkxb_p kxb kx vdd vdd pmos_lvt l=20n nfin=1

* ring tail copy
* 16 times Nsrc into the tails' diode, so the stages' 380-fin tails carry about 0.9 mA.
Ncopy_a vdio g copym vdd pmos_lvt l=20n nfin=2560 $ 400 uA, wide for matching
Ncopy_b copym g copyr vdd pmos_lvt l=20n nfin=2560
Rcopy vdd copyr {250*res_scale}
Ndio_a vdio vdio diom vss nmos_lvt l=20n nfin=166 $ tail diode, stacked like the tails
Ndio_b diom vdio vss vss nmos_lvt l=20n nfin=166

* pfd copy
Npfd_a ib_pfd g pfdm vdd pmos_lvt l=20n nfin=64 $ 10 uA for the pfd's starved stages
Npfd_b pfdm g pfdr vdd pmos_lvt l=20n nfin=64
Rpfd vdd pfdr {10k*res_scale}

* low-pass and bypass
* Rlp and Clp take the copy's noise off the tails. The bypass is closed while
* bias_fast is high, so that the line settles inside START.
Rlp vdio vbn_ring {100k*res_scale}
Clp vbn_ring vss {20p*cap_scale}
Nfb_n fastb bias_fast vss vss nmos_lvt l=20n nfin=2
Nfb_p fastb bias_fast vdd vdd pmos_lvt l=20n nfin=2
Nbyp_n vdio bias_fast vbn_ring vss nmos_lvt l=20n nfin=64 $ about 100 ohm at the 0.3 V line
Nbyp_p vdio fastb vbn_ring vdd pmos_lvt l=20n nfin=64 $ as Nbyp_n

* power-down
Npd_g g en vdd vdd pmos_lvt l=20n nfin=2 $ turns every copy off
Npd_gr gr en vdd vdd pmos_lvt l=20n nfin=2
Npd_dio vdio enb vss vss nmos_lvt l=20n nfin=4
Npd_vbn vbn_ring enb vss vss nmos_lvt l=20n nfin=4 $ ring tails off while disabled
Npd_ts ts enb vss vss nmos_lvt l=20n nfin=1

* disabled state
Ntie_srcm srcm en vdd vdd pmos_rvt l=20n nfin=1
Ntie_selfm selfm en vdd vdd pmos_rvt l=20n nfin=1
Ntie_copym copym en vdd vdd pmos_rvt l=20n nfin=1
Ntie_pfdm pfdm en vdd vdd pmos_rvt l=20n nfin=1
Ntie_repm repm en vdd vdd pmos_rvt l=20n nfin=1
Ntie_diom diom enb vss vss nmos_rvt l=20n nfin=1
Ntie_tail tail enb vss vss nmos_rvt l=20n nfin=1

* wire load
Cwenb enb vss {0.15f*wire_scale}
Cwrefb refb vss {0.15f*wire_scale}
Cwn1 n1 vss {0.15f*wire_scale}
Cwn1m n1m vss {0.15f*wire_scale}
Cwn2 n2 vss {0.15f*wire_scale}
Cwn2m n2m vss {0.15f*wire_scale}
Cwphi1 phi1 vss {0.15f*wire_scale}
Cwphi1b phi1b vss {0.15f*wire_scale}
Cwphi2 phi2 vss {0.15f*wire_scale}
Cwphi2b phi2b vss {0.15f*wire_scale}
Cwcs cs vss {0.15f*wire_scale}
Cwx x vss {0.15f*wire_scale}
Cwftop ftop vss {0.15f*wire_scale}
Cwvfrac vfrac vss {0.15f*wire_scale}
Cwg g vss {0.15f*wire_scale}
Cwsrcm srcm vss {0.15f*wire_scale}
Cwsrcr srcr vss {0.15f*wire_scale}
Cwdx dx vss {0.15f*wire_scale}
Cwinm_x inm_x vss {0.15f*wire_scale}
Cwinm_f inm_f vss {0.15f*wire_scale}
Cwldm_d ldm_d vss {0.15f*wire_scale}
Cwldr_d ldr_d vss {0.15f*wire_scale}
Cwldm_o ldm_o vss {0.15f*wire_scale}
Cwldr_o ldr_o vss {0.15f*wire_scale}
Cwtail tail vss {0.15f*wire_scale}
Cwts ts vss {0.15f*wire_scale}
Cwselfm selfm vss {0.15f*wire_scale}
Cwselfr selfr vss {0.15f*wire_scale}
Cwek ek vss {0.15f*wire_scale}
Cwedb edb vss {0.15f*wire_scale}
Cwed ed vss {0.15f*wire_scale}
Cwkx kx vss {0.15f*wire_scale}
Cwkxb kxb vss {0.15f*wire_scale}
Cwkxm kxm vss {0.15f*wire_scale}
Cwgr gr vss {0.15f*wire_scale}
Cwrepm repm vss {0.15f*wire_scale}
Cwrepr repr vss {0.15f*wire_scale}
Cwrept rept vss {0.15f*wire_scale}
Cwcopym copym vss {0.15f*wire_scale}
Cwcopyr copyr vss {0.15f*wire_scale}
Cwvdio vdio vss {0.15f*wire_scale}
Cwdiom diom vss {0.15f*wire_scale}
Cwpfdm pfdm vss {0.15f*wire_scale}
Cwpfdr pfdr vss {0.15f*wire_scale}
Cwfastb fastb vss {0.15f*wire_scale}

.ends ring_ref
