* Preset ladder and filter preset switches

.subckt vpreset vdd vss en preset_en tap0 tap1 tap2 tap3 vctrl vc1 vtune

* enable
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 $ logic only
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic only

* preset enable drivers
* pe and peb switch the filter nodes and the ladder itself, so the ladder draws its 1 mA only
* while en and preset_en are both high. ped follows peb, so on release the node switches open
* first, then the tap switches. A longer taper made the operating point at ff fail.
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
Nped_n ped peb vss vss nmos_lvt l=20n nfin=16 $ 16 tap selects
Nped_p ped peb vdd vdd pmos_lvt l=20n nfin=16 $ as Nped_n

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

* delayed tap code
* Each tap select needs the code and its copy, delayed by about 150 ps, to agree. A change
* opens the old tap at once and closes the new one only after the delay, so two taps are
* never joined.
Nitb0_n tb0 tap0 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitb0_p tb0 tap0 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nids0a_n ds0a tb0 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nids0a_p ds0a tb0 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdds0a ds0a vss {4f*cap_scale}
Nids0b_n ds0b ds0a vss vss nmos_lvt l=20n nfin=1 $ logic only
Nids0b_p ds0b ds0a vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdds0b ds0b vss {4f*cap_scale}
Nitd0_n td0 ds0b vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitd0_p td0 ds0b vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdtd0 td0 vss {4f*cap_scale}
Nitdb0_n tdb0 td0 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitdb0_p tdb0 td0 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nitb1_n tb1 tap1 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitb1_p tb1 tap1 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nids1a_n ds1a tb1 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nids1a_p ds1a tb1 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdds1a ds1a vss {4f*cap_scale}
Nids1b_n ds1b ds1a vss vss nmos_lvt l=20n nfin=1 $ logic only
Nids1b_p ds1b ds1a vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdds1b ds1b vss {4f*cap_scale}
Nitd1_n td1 ds1b vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitd1_p td1 ds1b vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdtd1 td1 vss {4f*cap_scale}
Nitdb1_n tdb1 td1 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitdb1_p tdb1 td1 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nitb2_n tb2 tap2 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitb2_p tb2 tap2 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nids2a_n ds2a tb2 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nids2a_p ds2a tb2 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdds2a ds2a vss {4f*cap_scale}
Nids2b_n ds2b ds2a vss vss nmos_lvt l=20n nfin=1 $ logic only
Nids2b_p ds2b ds2a vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdds2b ds2b vss {4f*cap_scale}
Nitd2_n td2 ds2b vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitd2_p td2 ds2b vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdtd2 td2 vss {4f*cap_scale}
Nitdb2_n tdb2 td2 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitdb2_p tdb2 td2 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nitb3_n tb3 tap3 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitb3_p tb3 tap3 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nids3a_n ds3a tb3 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nids3a_p ds3a tb3 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdds3a ds3a vss {4f*cap_scale}
Nids3b_n ds3b ds3a vss vss nmos_lvt l=20n nfin=1 $ logic only
Nids3b_p ds3b ds3a vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdds3b ds3b vss {4f*cap_scale}
Nitd3_n td3 ds3b vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitd3_p td3 ds3b vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cdtd3 td3 vss {4f*cap_scale}
Nitdb3_n tdb3 td3 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nitdb3_p tdb3 td3 vdd vdd pmos_lvt l=20n nfin=1 $ logic only

* tap predecode
* NOR of the code and its delayed copy, one group for the low bits and one for the high bits.
* A stack node is tied to vdd while the device above it toward the output is off, because
* at -40 C a node between two off devices leaks too little for the operating point.
Nlo0_p0 lo0m1 tap0 vdd vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo0_p1 lo0m2 tap1 lo0m1 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo0_p2 lo0m3 td0 lo0m2 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo0_p3 lo0 td1 lo0m3 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo0_n0 lo0 tap0 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo0_n1 lo0 tap1 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo0_n2 lo0 td0 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo0_n3 lo0 td1 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo0_t1 lo0m1 tb1 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo0_t2 lo0m2 tdb0 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo0_t3 lo0m3 tdb1 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo0b_n lo0b lo0 vss vss nmos_lvt l=20n nfin=1 $ complement for the stack ties
Nlo0b_p lo0b lo0 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the stack ties
Nlo1_p0 lo1m1 tb0 vdd vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo1_p1 lo1m2 tap1 lo1m1 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo1_p2 lo1m3 tdb0 lo1m2 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo1_p3 lo1 td1 lo1m3 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo1_n0 lo1 tb0 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo1_n1 lo1 tap1 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo1_n2 lo1 tdb0 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo1_n3 lo1 td1 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo1_t1 lo1m1 tb1 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo1_t2 lo1m2 td0 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo1_t3 lo1m3 tdb1 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo1b_n lo1b lo1 vss vss nmos_lvt l=20n nfin=1 $ complement for the stack ties
Nlo1b_p lo1b lo1 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the stack ties
Nlo2_p0 lo2m1 tap0 vdd vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo2_p1 lo2m2 tb1 lo2m1 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo2_p2 lo2m3 td0 lo2m2 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo2_p3 lo2 tdb1 lo2m3 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo2_n0 lo2 tap0 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo2_n1 lo2 tb1 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo2_n2 lo2 td0 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo2_n3 lo2 tdb1 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo2_t1 lo2m1 tap1 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo2_t2 lo2m2 tdb0 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo2_t3 lo2m3 td1 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo2b_n lo2b lo2 vss vss nmos_lvt l=20n nfin=1 $ complement for the stack ties
Nlo2b_p lo2b lo2 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the stack ties
Nlo3_p0 lo3m1 tb0 vdd vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo3_p1 lo3m2 tb1 lo3m1 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo3_p2 lo3m3 tdb0 lo3m2 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo3_p3 lo3 tdb1 lo3m3 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nlo3_n0 lo3 tb0 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo3_n1 lo3 tb1 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo3_n2 lo3 tdb0 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo3_n3 lo3 tdb1 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nlo3_t1 lo3m1 tap1 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo3_t2 lo3m2 td0 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo3_t3 lo3m3 td1 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nlo3b_n lo3b lo3 vss vss nmos_lvt l=20n nfin=1 $ complement for the stack ties
Nlo3b_p lo3b lo3 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the stack ties
Nhi0_p0 hi0m1 tap2 vdd vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi0_p1 hi0m2 tap3 hi0m1 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi0_p2 hi0m3 td2 hi0m2 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi0_p3 hi0 td3 hi0m3 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi0_n0 hi0 tap2 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi0_n1 hi0 tap3 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi0_n2 hi0 td2 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi0_n3 hi0 td3 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi0_t1 hi0m1 tb3 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi0_t2 hi0m2 tdb2 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi0_t3 hi0m3 tdb3 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi0b_n hi0b hi0 vss vss nmos_lvt l=20n nfin=1 $ complement for the stack ties
Nhi0b_p hi0b hi0 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the stack ties
Nhi1_p0 hi1m1 tb2 vdd vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi1_p1 hi1m2 tap3 hi1m1 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi1_p2 hi1m3 tdb2 hi1m2 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi1_p3 hi1 td3 hi1m3 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi1_n0 hi1 tb2 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi1_n1 hi1 tap3 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi1_n2 hi1 tdb2 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi1_n3 hi1 td3 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi1_t1 hi1m1 tb3 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi1_t2 hi1m2 td2 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi1_t3 hi1m3 tdb3 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi1b_n hi1b hi1 vss vss nmos_lvt l=20n nfin=1 $ complement for the stack ties
Nhi1b_p hi1b hi1 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the stack ties
Nhi2_p0 hi2m1 tap2 vdd vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi2_p1 hi2m2 tb3 hi2m1 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi2_p2 hi2m3 td2 hi2m2 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi2_p3 hi2 tdb3 hi2m3 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi2_n0 hi2 tap2 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi2_n1 hi2 tb3 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi2_n2 hi2 td2 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi2_n3 hi2 tdb3 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi2_t1 hi2m1 tap3 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi2_t2 hi2m2 tdb2 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi2_t3 hi2m3 td3 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi2b_n hi2b hi2 vss vss nmos_lvt l=20n nfin=1 $ complement for the stack ties
Nhi2b_p hi2b hi2 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the stack ties
Nhi3_p0 hi3m1 tb2 vdd vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi3_p1 hi3m2 tb3 hi3m1 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi3_p2 hi3m3 tdb2 hi3m2 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi3_p3 hi3 tdb3 hi3m3 vdd pmos_lvt l=20n nfin=4 $ series of four, slow to select
Nhi3_n0 hi3 tb2 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi3_n1 hi3 tb3 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi3_n2 hi3 tdb2 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi3_n3 hi3 tdb3 vss vss nmos_lvt l=20n nfin=1 $ fast to deselect
Nhi3_t1 hi3m1 tap3 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi3_t2 hi3m2 td2 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi3_t3 hi3m3 td3 vdd vdd pmos_lvt l=20n nfin=1 $ stack tie
Nhi3b_n hi3b hi3 vss vss nmos_lvt l=20n nfin=1 $ complement for the stack ties
Nhi3b_p hi3b hi3 vdd vdd pmos_lvt l=20n nfin=1 $ complement for the stack ties

* tap select
Nd0_pa selb0 lo0 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd0_pb selb0 hi0 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd0_pc selb0 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd0_na selb0 lo0 d0a vss nmos_lvt l=20n nfin=8 $ three in series
Nd0_nb d0a hi0 d0b vss nmos_lvt l=20n nfin=8 $ three in series
Nd0_nc d0b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd0_ta d0a lo0b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd0_tb d0b hi0b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns0_n sel0 selb0 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns0_p sel0 selb0 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp0_n selp0 sel0 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp0_p selp0 sel0 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd1_pa selb1 lo1 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd1_pb selb1 hi0 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd1_pc selb1 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd1_na selb1 lo1 d1a vss nmos_lvt l=20n nfin=8 $ three in series
Nd1_nb d1a hi0 d1b vss nmos_lvt l=20n nfin=8 $ three in series
Nd1_nc d1b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd1_ta d1a lo1b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd1_tb d1b hi0b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns1_n sel1 selb1 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns1_p sel1 selb1 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp1_n selp1 sel1 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp1_p selp1 sel1 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd2_pa selb2 lo2 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd2_pb selb2 hi0 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd2_pc selb2 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd2_na selb2 lo2 d2a vss nmos_lvt l=20n nfin=8 $ three in series
Nd2_nb d2a hi0 d2b vss nmos_lvt l=20n nfin=8 $ three in series
Nd2_nc d2b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd2_ta d2a lo2b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd2_tb d2b hi0b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns2_n sel2 selb2 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns2_p sel2 selb2 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp2_n selp2 sel2 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp2_p selp2 sel2 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd3_pa selb3 lo3 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd3_pb selb3 hi0 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd3_pc selb3 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd3_na selb3 lo3 d3a vss nmos_lvt l=20n nfin=8 $ three in series
Nd3_nb d3a hi0 d3b vss nmos_lvt l=20n nfin=8 $ three in series
Nd3_nc d3b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd3_ta d3a lo3b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd3_tb d3b hi0b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns3_n sel3 selb3 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns3_p sel3 selb3 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp3_n selp3 sel3 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp3_p selp3 sel3 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd4_pa selb4 lo0 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd4_pb selb4 hi1 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd4_pc selb4 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd4_na selb4 lo0 d4a vss nmos_lvt l=20n nfin=8 $ three in series
Nd4_nb d4a hi1 d4b vss nmos_lvt l=20n nfin=8 $ three in series
Nd4_nc d4b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd4_ta d4a lo0b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd4_tb d4b hi1b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns4_n sel4 selb4 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns4_p sel4 selb4 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp4_n selp4 sel4 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp4_p selp4 sel4 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd5_pa selb5 lo1 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd5_pb selb5 hi1 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd5_pc selb5 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd5_na selb5 lo1 d5a vss nmos_lvt l=20n nfin=8 $ three in series
Nd5_nb d5a hi1 d5b vss nmos_lvt l=20n nfin=8 $ three in series
Nd5_nc d5b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd5_ta d5a lo1b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd5_tb d5b hi1b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns5_n sel5 selb5 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns5_p sel5 selb5 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp5_n selp5 sel5 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp5_p selp5 sel5 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd6_pa selb6 lo2 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd6_pb selb6 hi1 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd6_pc selb6 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd6_na selb6 lo2 d6a vss nmos_lvt l=20n nfin=8 $ three in series
Nd6_nb d6a hi1 d6b vss nmos_lvt l=20n nfin=8 $ three in series
Nd6_nc d6b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd6_ta d6a lo2b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd6_tb d6b hi1b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns6_n sel6 selb6 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns6_p sel6 selb6 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp6_n selp6 sel6 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp6_p selp6 sel6 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd7_pa selb7 lo3 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd7_pb selb7 hi1 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd7_pc selb7 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd7_na selb7 lo3 d7a vss nmos_lvt l=20n nfin=8 $ three in series
Nd7_nb d7a hi1 d7b vss nmos_lvt l=20n nfin=8 $ three in series
Nd7_nc d7b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd7_ta d7a lo3b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd7_tb d7b hi1b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns7_n sel7 selb7 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns7_p sel7 selb7 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp7_n selp7 sel7 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp7_p selp7 sel7 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd8_pa selb8 lo0 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd8_pb selb8 hi2 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd8_pc selb8 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd8_na selb8 lo0 d8a vss nmos_lvt l=20n nfin=8 $ three in series
Nd8_nb d8a hi2 d8b vss nmos_lvt l=20n nfin=8 $ three in series
Nd8_nc d8b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd8_ta d8a lo0b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd8_tb d8b hi2b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns8_n sel8 selb8 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns8_p sel8 selb8 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp8_n selp8 sel8 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp8_p selp8 sel8 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd9_pa selb9 lo1 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd9_pb selb9 hi2 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd9_pc selb9 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd9_na selb9 lo1 d9a vss nmos_lvt l=20n nfin=8 $ three in series
Nd9_nb d9a hi2 d9b vss nmos_lvt l=20n nfin=8 $ three in series
Nd9_nc d9b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd9_ta d9a lo1b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd9_tb d9b hi2b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns9_n sel9 selb9 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns9_p sel9 selb9 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp9_n selp9 sel9 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp9_p selp9 sel9 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd10_pa selb10 lo2 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd10_pb selb10 hi2 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd10_pc selb10 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd10_na selb10 lo2 d10a vss nmos_lvt l=20n nfin=8 $ three in series
Nd10_nb d10a hi2 d10b vss nmos_lvt l=20n nfin=8 $ three in series
Nd10_nc d10b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd10_ta d10a lo2b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd10_tb d10b hi2b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns10_n sel10 selb10 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns10_p sel10 selb10 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp10_n selp10 sel10 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp10_p selp10 sel10 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd11_pa selb11 lo3 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd11_pb selb11 hi2 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd11_pc selb11 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd11_na selb11 lo3 d11a vss nmos_lvt l=20n nfin=8 $ three in series
Nd11_nb d11a hi2 d11b vss nmos_lvt l=20n nfin=8 $ three in series
Nd11_nc d11b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd11_ta d11a lo3b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd11_tb d11b hi2b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns11_n sel11 selb11 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns11_p sel11 selb11 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp11_n selp11 sel11 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp11_p selp11 sel11 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd12_pa selb12 lo0 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd12_pb selb12 hi3 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd12_pc selb12 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd12_na selb12 lo0 d12a vss nmos_lvt l=20n nfin=8 $ three in series
Nd12_nb d12a hi3 d12b vss nmos_lvt l=20n nfin=8 $ three in series
Nd12_nc d12b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd12_ta d12a lo0b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd12_tb d12b hi3b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns12_n sel12 selb12 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns12_p sel12 selb12 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp12_n selp12 sel12 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp12_p selp12 sel12 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd13_pa selb13 lo1 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd13_pb selb13 hi3 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd13_pc selb13 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd13_na selb13 lo1 d13a vss nmos_lvt l=20n nfin=8 $ three in series
Nd13_nb d13a hi3 d13b vss nmos_lvt l=20n nfin=8 $ three in series
Nd13_nc d13b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd13_ta d13a lo1b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd13_tb d13b hi3b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns13_n sel13 selb13 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns13_p sel13 selb13 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp13_n selp13 sel13 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp13_p selp13 sel13 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd14_pa selb14 lo2 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd14_pb selb14 hi3 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd14_pc selb14 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd14_na selb14 lo2 d14a vss nmos_lvt l=20n nfin=8 $ three in series
Nd14_nb d14a hi3 d14b vss nmos_lvt l=20n nfin=8 $ three in series
Nd14_nc d14b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd14_ta d14a lo2b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd14_tb d14b hi3b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns14_n sel14 selb14 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns14_p sel14 selb14 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp14_n selp14 sel14 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp14_p selp14 sel14 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate
Nd15_pa selb15 lo3 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd15_pb selb15 hi3 vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd15_pc selb15 ped vdd vdd pmos_lvt l=20n nfin=4 $ NAND of lo, hi and ped
Nd15_na selb15 lo3 d15a vss nmos_lvt l=20n nfin=8 $ three in series
Nd15_nb d15a hi3 d15b vss nmos_lvt l=20n nfin=8 $ three in series
Nd15_nc d15b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Nd15_ta d15a lo3b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Nd15_tb d15b hi3b vss vss nmos_lvt l=20n nfin=1 $ stack tie
Ns15_n sel15 selb15 vss vss nmos_lvt l=20n nfin=24 $ NMOS switch gate
Ns15_p sel15 selb15 vdd vdd pmos_lvt l=20n nfin=24 $ NMOS switch gate
Nsp15_n selp15 sel15 vss vss nmos_lvt l=20n nfin=24 $ PMOS switch gate
Nsp15_p selp15 sel15 vdd vdd pmos_lvt l=20n nfin=24 $ PMOS switch gate

* tap switches
Ntg0_n lad0 sel0 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg0_p lad0 selp0 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg1_n lad1 sel1 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg1_p lad1 selp1 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg2_n lad2 sel2 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg2_p lad2 selp2 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg3_n lad3 sel3 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg3_p lad3 selp3 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg4_n lad4 sel4 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg4_p lad4 selp4 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg5_n lad5 sel5 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg5_p lad5 selp5 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg6_n lad6 sel6 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg6_p lad6 selp6 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg7_n lad7 sel7 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg7_p lad7 selp7 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg8_n lad8 sel8 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg8_p lad8 selp8 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg9_n lad9 sel9 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg9_p lad9 selp9 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg10_n lad10 sel10 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg10_p lad10 selp10 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg11_n lad11 sel11 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg11_p lad11 selp11 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg12_n lad12 sel12 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg12_p lad12 selp12 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg13_n lad13 sel13 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg13_p lad13 selp13 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg14_n lad14 sel14 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg14_p lad14 selp14 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg15_n lad15 sel15 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg15_p lad15 selp15 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder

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
Cwped ped vss {0.15f*wire_scale}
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
Cwds0a ds0a vss {0.15f*wire_scale}
Cwds0b ds0b vss {0.15f*wire_scale}
Cwtd0 td0 vss {0.15f*wire_scale}
Cwtdb0 tdb0 vss {0.15f*wire_scale}
Cwtb1 tb1 vss {0.15f*wire_scale}
Cwds1a ds1a vss {0.15f*wire_scale}
Cwds1b ds1b vss {0.15f*wire_scale}
Cwtd1 td1 vss {0.15f*wire_scale}
Cwtdb1 tdb1 vss {0.15f*wire_scale}
Cwtb2 tb2 vss {0.15f*wire_scale}
Cwds2a ds2a vss {0.15f*wire_scale}
Cwds2b ds2b vss {0.15f*wire_scale}
Cwtd2 td2 vss {0.15f*wire_scale}
Cwtdb2 tdb2 vss {0.15f*wire_scale}
Cwtb3 tb3 vss {0.15f*wire_scale}
Cwds3a ds3a vss {0.15f*wire_scale}
Cwds3b ds3b vss {0.15f*wire_scale}
Cwtd3 td3 vss {0.15f*wire_scale}
Cwtdb3 tdb3 vss {0.15f*wire_scale}
Cwlo0m1 lo0m1 vss {0.15f*wire_scale}
Cwlo0m2 lo0m2 vss {0.15f*wire_scale}
Cwlo0m3 lo0m3 vss {0.15f*wire_scale}
Cwlo0 lo0 vss {0.15f*wire_scale}
Cwlo0b lo0b vss {0.15f*wire_scale}
Cwlo1m1 lo1m1 vss {0.15f*wire_scale}
Cwlo1m2 lo1m2 vss {0.15f*wire_scale}
Cwlo1m3 lo1m3 vss {0.15f*wire_scale}
Cwlo1 lo1 vss {0.15f*wire_scale}
Cwlo1b lo1b vss {0.15f*wire_scale}
Cwlo2m1 lo2m1 vss {0.15f*wire_scale}
Cwlo2m2 lo2m2 vss {0.15f*wire_scale}
Cwlo2m3 lo2m3 vss {0.15f*wire_scale}
Cwlo2 lo2 vss {0.15f*wire_scale}
Cwlo2b lo2b vss {0.15f*wire_scale}
Cwlo3m1 lo3m1 vss {0.15f*wire_scale}
Cwlo3m2 lo3m2 vss {0.15f*wire_scale}
Cwlo3m3 lo3m3 vss {0.15f*wire_scale}
Cwlo3 lo3 vss {0.15f*wire_scale}
Cwlo3b lo3b vss {0.15f*wire_scale}
Cwhi0m1 hi0m1 vss {0.15f*wire_scale}
Cwhi0m2 hi0m2 vss {0.15f*wire_scale}
Cwhi0m3 hi0m3 vss {0.15f*wire_scale}
Cwhi0 hi0 vss {0.15f*wire_scale}
Cwhi0b hi0b vss {0.15f*wire_scale}
Cwhi1m1 hi1m1 vss {0.15f*wire_scale}
Cwhi1m2 hi1m2 vss {0.15f*wire_scale}
Cwhi1m3 hi1m3 vss {0.15f*wire_scale}
Cwhi1 hi1 vss {0.15f*wire_scale}
Cwhi1b hi1b vss {0.15f*wire_scale}
Cwhi2m1 hi2m1 vss {0.15f*wire_scale}
Cwhi2m2 hi2m2 vss {0.15f*wire_scale}
Cwhi2m3 hi2m3 vss {0.15f*wire_scale}
Cwhi2 hi2 vss {0.15f*wire_scale}
Cwhi2b hi2b vss {0.15f*wire_scale}
Cwhi3m1 hi3m1 vss {0.15f*wire_scale}
Cwhi3m2 hi3m2 vss {0.15f*wire_scale}
Cwhi3m3 hi3m3 vss {0.15f*wire_scale}
Cwhi3 hi3 vss {0.15f*wire_scale}
Cwhi3b hi3b vss {0.15f*wire_scale}
Cwselb0 selb0 vss {0.15f*wire_scale}
Cwd0a d0a vss {0.15f*wire_scale}
Cwd0b d0b vss {0.15f*wire_scale}
Cwsel0 sel0 vss {0.15f*wire_scale}
Cwselp0 selp0 vss {0.15f*wire_scale}
Cwselb1 selb1 vss {0.15f*wire_scale}
Cwd1a d1a vss {0.15f*wire_scale}
Cwd1b d1b vss {0.15f*wire_scale}
Cwsel1 sel1 vss {0.15f*wire_scale}
Cwselp1 selp1 vss {0.15f*wire_scale}
Cwselb2 selb2 vss {0.15f*wire_scale}
Cwd2a d2a vss {0.15f*wire_scale}
Cwd2b d2b vss {0.15f*wire_scale}
Cwsel2 sel2 vss {0.15f*wire_scale}
Cwselp2 selp2 vss {0.15f*wire_scale}
Cwselb3 selb3 vss {0.15f*wire_scale}
Cwd3a d3a vss {0.15f*wire_scale}
Cwd3b d3b vss {0.15f*wire_scale}
Cwsel3 sel3 vss {0.15f*wire_scale}
Cwselp3 selp3 vss {0.15f*wire_scale}
Cwselb4 selb4 vss {0.15f*wire_scale}
Cwd4a d4a vss {0.15f*wire_scale}
Cwd4b d4b vss {0.15f*wire_scale}
Cwsel4 sel4 vss {0.15f*wire_scale}
Cwselp4 selp4 vss {0.15f*wire_scale}
Cwselb5 selb5 vss {0.15f*wire_scale}
Cwd5a d5a vss {0.15f*wire_scale}
Cwd5b d5b vss {0.15f*wire_scale}
Cwsel5 sel5 vss {0.15f*wire_scale}
Cwselp5 selp5 vss {0.15f*wire_scale}
Cwselb6 selb6 vss {0.15f*wire_scale}
Cwd6a d6a vss {0.15f*wire_scale}
Cwd6b d6b vss {0.15f*wire_scale}
Cwsel6 sel6 vss {0.15f*wire_scale}
Cwselp6 selp6 vss {0.15f*wire_scale}
Cwselb7 selb7 vss {0.15f*wire_scale}
Cwd7a d7a vss {0.15f*wire_scale}
Cwd7b d7b vss {0.15f*wire_scale}
Cwsel7 sel7 vss {0.15f*wire_scale}
Cwselp7 selp7 vss {0.15f*wire_scale}
Cwselb8 selb8 vss {0.15f*wire_scale}
Cwd8a d8a vss {0.15f*wire_scale}
Cwd8b d8b vss {0.15f*wire_scale}
Cwsel8 sel8 vss {0.15f*wire_scale}
Cwselp8 selp8 vss {0.15f*wire_scale}
Cwselb9 selb9 vss {0.15f*wire_scale}
Cwd9a d9a vss {0.15f*wire_scale}
Cwd9b d9b vss {0.15f*wire_scale}
Cwsel9 sel9 vss {0.15f*wire_scale}
Cwselp9 selp9 vss {0.15f*wire_scale}
Cwselb10 selb10 vss {0.15f*wire_scale}
Cwd10a d10a vss {0.15f*wire_scale}
Cwd10b d10b vss {0.15f*wire_scale}
Cwsel10 sel10 vss {0.15f*wire_scale}
Cwselp10 selp10 vss {0.15f*wire_scale}
Cwselb11 selb11 vss {0.15f*wire_scale}
Cwd11a d11a vss {0.15f*wire_scale}
Cwd11b d11b vss {0.15f*wire_scale}
Cwsel11 sel11 vss {0.15f*wire_scale}
Cwselp11 selp11 vss {0.15f*wire_scale}
Cwselb12 selb12 vss {0.15f*wire_scale}
Cwd12a d12a vss {0.15f*wire_scale}
Cwd12b d12b vss {0.15f*wire_scale}
Cwsel12 sel12 vss {0.15f*wire_scale}
Cwselp12 selp12 vss {0.15f*wire_scale}
Cwselb13 selb13 vss {0.15f*wire_scale}
Cwd13a d13a vss {0.15f*wire_scale}
Cwd13b d13b vss {0.15f*wire_scale}
Cwsel13 sel13 vss {0.15f*wire_scale}
Cwselp13 selp13 vss {0.15f*wire_scale}
Cwselb14 selb14 vss {0.15f*wire_scale}
Cwd14a d14a vss {0.15f*wire_scale}
Cwd14b d14b vss {0.15f*wire_scale}
Cwsel14 sel14 vss {0.15f*wire_scale}
Cwselp14 selp14 vss {0.15f*wire_scale}
Cwselb15 selb15 vss {0.15f*wire_scale}
Cwd15a d15a vss {0.15f*wire_scale}
Cwd15b d15b vss {0.15f*wire_scale}
Cwsel15 sel15 vss {0.15f*wire_scale}
Cwselp15 selp15 vss {0.15f*wire_scale}
Cwbus bus vss {0.15f*wire_scale}

.ends vpreset
