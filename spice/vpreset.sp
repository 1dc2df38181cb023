* Preset ladder and filter preset switches

.subckt vpreset vdd vss en preset_en tap0 tap1 tap2 tap3 vctrl vc1 vtune

* enable
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 $ logic only
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic only

* preset enable drivers
* pe and peb switch the filter nodes and the ladder itself, so the ladder draws its 1 mA only
* while en and preset_en are both high. A longer taper made the operating point at ff fail.
Npe1_pa pe1 preset_en vdd vdd pmos_lvt l=20n nfin=2 $ NAND of en and preset_en, light load on the inputs
Npe1_pb pe1 en vdd vdd pmos_lvt l=20n nfin=2 $ NAND of en and preset_en
Npe1_na pe1 en pe1m vss nmos_lvt l=20n nfin=4 $ NAND of en and preset_en
Npe1_nb pe1m preset_en vss vss nmos_lvt l=20n nfin=4 $ NAND of en and preset_en
Npe1_tie pe1m enb vss vss nmos_lvt l=20n nfin=1 $ ties the stack node while en is low
Npe2_n pe2 pe1 vss vss nmos_lvt l=20n nfin=8 $ taper
Npe2_p pe2 pe1 vdd vdd pmos_lvt l=20n nfin=8 $ taper
Npe3_n pe3 pe2 vss vss nmos_lvt l=20n nfin=40 $ taper
Npe3_p pe3 pe2 vdd vdd pmos_lvt l=20n nfin=40 $ taper
Npe_n pe pe3 vss vss nmos_lvt l=20n nfin=256 $ fanout about 20, node switch NMOS gates, PMOS dummy, ladder foot
Npe_p pe pe3 vdd vdd pmos_lvt l=20n nfin=256 $ fanout about 20, node switch NMOS gates, PMOS dummy, ladder foot
Npeb_n peb pe vss vss nmos_lvt l=20n nfin=256 $ fanout about 28, node switch PMOS gates, NMOS dummy, ladder head
Npeb_p peb pe vdd vdd pmos_lvt l=20n nfin=256 $ as Npeb_n

* ladder
* The two enable switches are about 2 and 3 ohm at tt, taken out of Rtop and Rbot. rvt keeps
* their off leakage low. While the ladder is off, the keeper holds it near mid-rail, so that
* the tap switches and the C1 switch stay reverse biased and leak next to nothing into the filter.
Nlad_top ltop peb vdd vdd pmos_rvt l=20n nfin=4096 $ about 2 ohm, 0.3% of the ladder
Rtop ltop lad15 {208.0*res_scale}
R15 lad15 lad14 {21*res_scale}
R14 lad14 lad13 {21*res_scale}
R13 lad13 lad12 {21*res_scale}
R12 lad12 lad11 {21*res_scale}
R11 lad11 lad10 {21*res_scale}
R10 lad10 lad9 {21*res_scale}
R9 lad9 lad8 {21*res_scale}
R8 lad8 lad7 {21*res_scale}
R7 lad7 lad6 {21*res_scale}
R6 lad6 lad5 {21*res_scale}
R5 lad5 lad4 {21*res_scale}
R4 lad4 lad3 {21*res_scale}
R3 lad3 lad2 {21*res_scale}
R2 lad2 lad1 {21*res_scale}
R1 lad1 lad0 {21*res_scale}
Rbot lad0 lbot {207.1*res_scale}
Nlad_bot lbot pe vss vss nmos_rvt l=20n nfin=2048 $ about 3 ohm
Nkeep_en kt enb vdd vdd pmos_rvt l=20n nfin=1 $ keeper off while disabled
Rkeep_top kt ltop {40k*res_scale}
Rkeep_bot lbot vss {40k*res_scale}


* tap drivers
* A binary tree of transmission gates takes tap k to the bus, one level for each code bit. Every
* gate of a level turns off through a wide device and on through a narrow one, so that when a bit
* changes its old gate opens within about 80 ps and its new gate closes 0.1 to 0.7 ns after the
* code, 68 ps after the old one opened at the closest (bit 3 at ff; development deck of vpreset at
* tt, ss and ff): two taps are never joined. With 2-fin slow devices the new gate closed up to
* 1.4 ns late at ss, and a preset that steps the tap under preset_en came 0.97 mV short there after
* 16 cycles against 0.85 mV with these (the loop bench's preset run at ss). tb and tbb buffer
* the code so that the logic drives small inputs only. 138 devices in all; the one-hot decode
* before it had 396, half the cost of every settling-run time step.
Ntb0_n tb0 tap0 vss vss nmos_lvt l=20n nfin=8 $ input buffer, 16 fins of load on the code
Ntb0_p tb0 tap0 vdd vdd pmos_lvt l=20n nfin=8 $ input buffer
Ntbb0_n tbb0 tb0 vss vss nmos_lvt l=20n nfin=32 $ drives two gate drivers of 132 fins
Ntbb0_p tbb0 tb0 vdd vdd pmos_lvt l=20n nfin=32 $ as Ntbb0_n
Ng1n0_n g1n0 tb0 vss vss nmos_lvt l=20n nfin=128 $ NMOS gates of the tap 1 side: fast off
Ng1n0_p g1n0 tb0 vdd vdd pmos_lvt l=20n nfin=4 $ slow on
Ng1p0_n g1p0 tbb0 vss vss nmos_lvt l=20n nfin=4 $ PMOS gates of the tap 1 side: slow on
Ng1p0_p g1p0 tbb0 vdd vdd pmos_lvt l=20n nfin=128 $ fast off
Ng0n0_n g0n0 tbb0 vss vss nmos_lvt l=20n nfin=128 $ NMOS gates of the tap 0 side: fast off
Ng0n0_p g0n0 tbb0 vdd vdd pmos_lvt l=20n nfin=4 $ slow on
Ng0p0_n g0p0 tb0 vss vss nmos_lvt l=20n nfin=4 $ PMOS gates of the tap 0 side: slow on
Ng0p0_p g0p0 tb0 vdd vdd pmos_lvt l=20n nfin=128 $ fast off
Ntb1_n tb1 tap1 vss vss nmos_lvt l=20n nfin=8 $ input buffer, 16 fins of load on the code
Ntb1_p tb1 tap1 vdd vdd pmos_lvt l=20n nfin=8 $ input buffer
Ntbb1_n tbb1 tb1 vss vss nmos_lvt l=20n nfin=32 $ drives two gate drivers of 132 fins
Ntbb1_p tbb1 tb1 vdd vdd pmos_lvt l=20n nfin=32 $ as Ntbb1_n
Ng1n1_n g1n1 tb1 vss vss nmos_lvt l=20n nfin=128 $ NMOS gates of the tap 1 side: fast off
Ng1n1_p g1n1 tb1 vdd vdd pmos_lvt l=20n nfin=4 $ slow on
Ng1p1_n g1p1 tbb1 vss vss nmos_lvt l=20n nfin=4 $ PMOS gates of the tap 1 side: slow on
Ng1p1_p g1p1 tbb1 vdd vdd pmos_lvt l=20n nfin=128 $ fast off
Ng0n1_n g0n1 tbb1 vss vss nmos_lvt l=20n nfin=128 $ NMOS gates of the tap 0 side: fast off
Ng0n1_p g0n1 tbb1 vdd vdd pmos_lvt l=20n nfin=4 $ slow on
Ng0p1_n g0p1 tb1 vss vss nmos_lvt l=20n nfin=4 $ PMOS gates of the tap 0 side: slow on
Ng0p1_p g0p1 tb1 vdd vdd pmos_lvt l=20n nfin=128 $ fast off
Ntb2_n tb2 tap2 vss vss nmos_lvt l=20n nfin=8 $ input buffer, 16 fins of load on the code
Ntb2_p tb2 tap2 vdd vdd pmos_lvt l=20n nfin=8 $ input buffer
Ntbb2_n tbb2 tb2 vss vss nmos_lvt l=20n nfin=32 $ drives two gate drivers of 132 fins
Ntbb2_p tbb2 tb2 vdd vdd pmos_lvt l=20n nfin=32 $ as Ntbb2_n
Ng1n2_n g1n2 tb2 vss vss nmos_lvt l=20n nfin=128 $ NMOS gates of the tap 1 side: fast off
Ng1n2_p g1n2 tb2 vdd vdd pmos_lvt l=20n nfin=4 $ slow on
Ng1p2_n g1p2 tbb2 vss vss nmos_lvt l=20n nfin=4 $ PMOS gates of the tap 1 side: slow on
Ng1p2_p g1p2 tbb2 vdd vdd pmos_lvt l=20n nfin=128 $ fast off
Ng0n2_n g0n2 tbb2 vss vss nmos_lvt l=20n nfin=128 $ NMOS gates of the tap 0 side: fast off
Ng0n2_p g0n2 tbb2 vdd vdd pmos_lvt l=20n nfin=4 $ slow on
Ng0p2_n g0p2 tb2 vss vss nmos_lvt l=20n nfin=4 $ PMOS gates of the tap 0 side: slow on
Ng0p2_p g0p2 tb2 vdd vdd pmos_lvt l=20n nfin=128 $ fast off
Ntb3_n tb3 tap3 vss vss nmos_lvt l=20n nfin=8 $ input buffer, 16 fins of load on the code
Ntb3_p tb3 tap3 vdd vdd pmos_lvt l=20n nfin=8 $ input buffer
Ntbb3_n tbb3 tb3 vss vss nmos_lvt l=20n nfin=32 $ drives two gate drivers of 132 fins
Ntbb3_p tbb3 tb3 vdd vdd pmos_lvt l=20n nfin=32 $ as Ntbb3_n
Ng1n3_n g1n3 tb3 vss vss nmos_lvt l=20n nfin=128 $ NMOS gates of the tap 1 side: fast off
Ng1n3_p g1n3 tb3 vdd vdd pmos_lvt l=20n nfin=4 $ slow on
Ng1p3_n g1p3 tbb3 vss vss nmos_lvt l=20n nfin=4 $ PMOS gates of the tap 1 side: slow on
Ng1p3_p g1p3 tbb3 vdd vdd pmos_lvt l=20n nfin=128 $ fast off
Ng0n3_n g0n3 tbb3 vss vss nmos_lvt l=20n nfin=128 $ NMOS gates of the tap 0 side: fast off
Ng0n3_p g0n3 tbb3 vdd vdd pmos_lvt l=20n nfin=4 $ slow on
Ng0p3_n g0p3 tb3 vss vss nmos_lvt l=20n nfin=4 $ PMOS gates of the tap 0 side: slow on
Ng0p3_p g0p3 tb3 vdd vdd pmos_lvt l=20n nfin=128 $ fast off

* tap tree
* Four gates in series: 1024 fins at the ladder (about 5 ohm at mid-rail), 2048 above (about
* 2.5 ohm), 15 ohm in all with the root switch, against the ladder's own 180 ohm at mid-rail.
* With half these widths the preset error at ss rose from 0.69 to 0.89 mV (development deck of
* vpreset and lf at ss, a preset from tap 15 to tap 6). slvt keeps them on at the ends of the
* ladder at ss; their leakage stays on the ladder side of the root and node switches.
* bit 0: ladder pairs onto t1_0 .. t1_7
Nt1_0a_n lad0 g0n0 t1_0 vss nmos_slvt l=20n nfin=1024 $ tap 0 side, about 5 ohm with its PMOS
Nt1_0a_p lad0 g0p0 t1_0 vdd pmos_slvt l=20n nfin=1024 $ tap 0 side
Nt1_0b_n lad1 g1n0 t1_0 vss nmos_slvt l=20n nfin=1024 $ tap 1 side
Nt1_0b_p lad1 g1p0 t1_0 vdd pmos_slvt l=20n nfin=1024 $ tap 1 side
Nt1_1a_n lad2 g0n0 t1_1 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_1a_p lad2 g0p0 t1_1 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_1b_n lad3 g1n0 t1_1 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_1b_p lad3 g1p0 t1_1 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_2a_n lad4 g0n0 t1_2 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_2a_p lad4 g0p0 t1_2 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_2b_n lad5 g1n0 t1_2 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_2b_p lad5 g1p0 t1_2 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_3a_n lad6 g0n0 t1_3 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_3a_p lad6 g0p0 t1_3 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_3b_n lad7 g1n0 t1_3 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_3b_p lad7 g1p0 t1_3 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_4a_n lad8 g0n0 t1_4 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_4a_p lad8 g0p0 t1_4 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_4b_n lad9 g1n0 t1_4 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_4b_p lad9 g1p0 t1_4 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_5a_n lad10 g0n0 t1_5 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_5a_p lad10 g0p0 t1_5 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_5b_n lad11 g1n0 t1_5 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_5b_p lad11 g1p0 t1_5 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_6a_n lad12 g0n0 t1_6 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_6a_p lad12 g0p0 t1_6 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_6b_n lad13 g1n0 t1_6 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_6b_p lad13 g1p0 t1_6 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_7a_n lad14 g0n0 t1_7 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_7a_p lad14 g0p0 t1_7 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0a
Nt1_7b_n lad15 g1n0 t1_7 vss nmos_slvt l=20n nfin=1024 $ as Nt1_0b
Nt1_7b_p lad15 g1p0 t1_7 vdd pmos_slvt l=20n nfin=1024 $ as Nt1_0b
* bit 1: onto t2_0 .. t2_3
Nt2_0a_n t1_0 g0n1 t2_0 vss nmos_slvt l=20n nfin=2048 $ about 2.5 ohm with its PMOS
Nt2_0a_p t1_0 g0p1 t2_0 vdd pmos_slvt l=20n nfin=2048 $ about 2.5 ohm with its NMOS
Nt2_0b_n t1_1 g1n1 t2_0 vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_0b_p t1_1 g1p1 t2_0 vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_1a_n t1_2 g0n1 t2_1 vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_1a_p t1_2 g0p1 t2_1 vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_1b_n t1_3 g1n1 t2_1 vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_1b_p t1_3 g1p1 t2_1 vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_2a_n t1_4 g0n1 t2_2 vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_2a_p t1_4 g0p1 t2_2 vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_2b_n t1_5 g1n1 t2_2 vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_2b_p t1_5 g1p1 t2_2 vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_3a_n t1_6 g0n1 t2_3 vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_3a_p t1_6 g0p1 t2_3 vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_3b_n t1_7 g1n1 t2_3 vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt2_3b_p t1_7 g1p1 t2_3 vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
* bit 2: onto t3_0 and t3_1
Nt3_0a_n t2_0 g0n2 t3_0 vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt3_0a_p t2_0 g0p2 t3_0 vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt3_0b_n t2_1 g1n2 t3_0 vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt3_0b_p t2_1 g1p2 t3_0 vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt3_1a_n t2_2 g0n2 t3_1 vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt3_1a_p t2_2 g0p2 t3_1 vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt3_1b_n t2_3 g1n2 t3_1 vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt3_1b_p t2_3 g1p2 t3_1 vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
* bit 3: onto the tree's root
Nt4_a_n t3_0 g0n3 tree vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt4_a_p t3_0 g0p3 tree vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt4_b_n t3_1 g1n3 tree vss nmos_slvt l=20n nfin=2048 $ as Nt2_0a
Nt4_b_p t3_1 g1p3 tree vdd pmos_slvt l=20n nfin=2048 $ as Nt2_0a

* root switch
* The tree reaches the bus only while presetting, so that with the ladder off the bus floats between
* off switches, as it did behind the one-hot decode's tap switches. It was added when the preset run
* at ff (filter at tap 0, -40 C) found no operating point with the bus on the tree, but that run
* failed again with it in the full run of 9ddd496; the preset run now starts at the lock tap instead
* (design notes). ped follows peb, so on release the node switches open first, then the root.
Nped_n ped peb vss vss nmos_lvt l=20n nfin=64 $ drives the 2048-fin root NMOS gate
Nped_p ped peb vdd vdd pmos_lvt l=20n nfin=64 $ as Nped_n
Nroot_n tree ped bus vss nmos_slvt l=20n nfin=2048 $ about 2.5 ohm with its PMOS, as a tree level
Nroot_p tree peb bus vdd pmos_slvt l=20n nfin=2048 $ about 2.5 ohm with its NMOS

* filter node switches
Nsw_vc1_n bus pe vc1 vss nmos_lvt l=20n nfin=1536 $ about 5 ohm, lvt to keep the off leakage into C1 low
Nsw_vc1_p bus peb vc1 vdd pmos_lvt l=20n nfin=1536 $ about 5 ohm, lvt to keep the off leakage into C1 low
Nsw_vctrl_n bus pe vctrl vss nmos_slvt l=20n nfin=16 $ 0.62 pF node, settles in well under 1 ns
Nsw_vctrl_p bus peb vctrl vdd pmos_slvt l=20n nfin=16 $ 0.62 pF node, settles in well under 1 ns
Nsw_vtune_n bus pe vtune vss nmos_slvt l=20n nfin=8 $ 0.3 pF node
Nsw_vtune_p bus peb vtune vdd pmos_slvt l=20n nfin=8 $ 0.3 pF node

* release charge compensation
* The dummies were sized by simulation to cancel the channel charge of the vc1 switch and
* the ladder dip it causes, which leaves 0.1 mV or less on the filter at release at every corner.
Ndm_vc1_n vc1 peb vc1 vss nmos_lvt l=20n nfin=1600 $ NMOS charge at the low taps
Ndm_vc1_p vc1 pe vc1 vdd pmos_lvt l=20n nfin=1376 $ PMOS charge at the high taps

* wire load
Cwenb enb vss {0.15f*wire_scale}
Cwpe1 pe1 vss {0.15f*wire_scale}
Cwpe1m pe1m vss {0.15f*wire_scale}
Cwpe2 pe2 vss {0.15f*wire_scale}
Cwpe3 pe3 vss {0.15f*wire_scale}
Cwpe pe vss {0.15f*wire_scale}
Cwpeb peb vss {0.15f*wire_scale}
Cwltop ltop vss {0.15f*wire_scale}
Cwlbot lbot vss {0.15f*wire_scale}
Cwkt kt vss {0.15f*wire_scale}
Cwlad0 lad0 vss {0.15f*wire_scale}
Cwlad1 lad1 vss {0.15f*wire_scale}
Cwlad2 lad2 vss {0.15f*wire_scale}
Cwlad3 lad3 vss {0.15f*wire_scale}
Cwlad4 lad4 vss {0.15f*wire_scale}
Cwlad5 lad5 vss {0.15f*wire_scale}
Cwlad6 lad6 vss {0.15f*wire_scale}
Cwlad7 lad7 vss {0.15f*wire_scale}
Cwlad8 lad8 vss {0.15f*wire_scale}
Cwlad9 lad9 vss {0.15f*wire_scale}
Cwlad10 lad10 vss {0.15f*wire_scale}
Cwlad11 lad11 vss {0.15f*wire_scale}
Cwlad12 lad12 vss {0.15f*wire_scale}
Cwlad13 lad13 vss {0.15f*wire_scale}
Cwlad14 lad14 vss {0.15f*wire_scale}
Cwlad15 lad15 vss {0.15f*wire_scale}
Cwtb0 tb0 vss {0.15f*wire_scale}
Cwtbb0 tbb0 vss {0.15f*wire_scale}
Cwg1n0 g1n0 vss {0.15f*wire_scale}
Cwg1p0 g1p0 vss {0.15f*wire_scale}
Cwg0n0 g0n0 vss {0.15f*wire_scale}
Cwg0p0 g0p0 vss {0.15f*wire_scale}
Cwtb1 tb1 vss {0.15f*wire_scale}
Cwtbb1 tbb1 vss {0.15f*wire_scale}
Cwg1n1 g1n1 vss {0.15f*wire_scale}
Cwg1p1 g1p1 vss {0.15f*wire_scale}
Cwg0n1 g0n1 vss {0.15f*wire_scale}
Cwg0p1 g0p1 vss {0.15f*wire_scale}
Cwtb2 tb2 vss {0.15f*wire_scale}
Cwtbb2 tbb2 vss {0.15f*wire_scale}
Cwg1n2 g1n2 vss {0.15f*wire_scale}
Cwg1p2 g1p2 vss {0.15f*wire_scale}
Cwg0n2 g0n2 vss {0.15f*wire_scale}
Cwg0p2 g0p2 vss {0.15f*wire_scale}
Cwtb3 tb3 vss {0.15f*wire_scale}
Cwtbb3 tbb3 vss {0.15f*wire_scale}
Cwg1n3 g1n3 vss {0.15f*wire_scale}
Cwg1p3 g1p3 vss {0.15f*wire_scale}
Cwg0n3 g0n3 vss {0.15f*wire_scale}
Cwg0p3 g0p3 vss {0.15f*wire_scale}
Cwt1_0 t1_0 vss {0.15f*wire_scale}
Cwt1_1 t1_1 vss {0.15f*wire_scale}
Cwt1_2 t1_2 vss {0.15f*wire_scale}
Cwt1_3 t1_3 vss {0.15f*wire_scale}
Cwt1_4 t1_4 vss {0.15f*wire_scale}
Cwt1_5 t1_5 vss {0.15f*wire_scale}
Cwt1_6 t1_6 vss {0.15f*wire_scale}
Cwt1_7 t1_7 vss {0.15f*wire_scale}
Cwt2_0 t2_0 vss {0.15f*wire_scale}
Cwt2_1 t2_1 vss {0.15f*wire_scale}
Cwt2_2 t2_2 vss {0.15f*wire_scale}
Cwt2_3 t2_3 vss {0.15f*wire_scale}
Cwt3_0 t3_0 vss {0.15f*wire_scale}
Cwt3_1 t3_1 vss {0.15f*wire_scale}
Cwtree tree vss {0.15f*wire_scale}
Cwped ped vss {0.15f*wire_scale}
Cwbus bus vss {0.15f*wire_scale}

.ends vpreset
