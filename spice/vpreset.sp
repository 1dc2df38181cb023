* Preset ladder and filter preset switches

.subckt vpreset vdd vss en preset_en tap0 tap1 tap2 tap3 vctrl vc1 vtune vlad

* enable
Nen_n enb en vss vss nmos_lvt l=20n nfin=4 $ drives the ladder switch gate
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=4 $ drives the ladder switch gate

* ladder
* The enable switch is about 3.5 ohm at tt and that much is taken out of Rtop.
* What remains over the corners scales every tap alike, as a small change in vdd would.
Nlad_en ltop enb vdd vdd pmos_lvt l=20n nfin=2048 $ 3.5 ohm, 0.5% of the ladder
Rtop ltop lad15 {206.5*res_scale}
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
R1 lad1 vlad {21*res_scale}
Rbot vlad vss {210*res_scale}

* preset enable drivers
* The tap switches take the delayed ped, so they open after the node switches and the bus
* stays tied to the ladder while the node switches release their charge.
Npe1_n pe1 preset_en vss vss nmos_lvt l=20n nfin=2 $ input stage, light load on preset_en
Npe1_p pe1 preset_en vdd vdd pmos_lvt l=20n nfin=2 $ input stage
Npe2_n pe pe1 vss vss nmos_lvt l=20n nfin=8 $ fanout 4, drives the node switch NMOS gates
Npe2_p pe pe1 vdd vdd pmos_lvt l=20n nfin=8 $ fanout 4
Npe3_n peb pe vss vss nmos_lvt l=20n nfin=48 $ fast, so peb rises while pe is still falling
Npe3_p peb pe vdd vdd pmos_lvt l=20n nfin=48 $ fast, so peb rises while pe is still falling
Npe4_n ped peb vss vss nmos_lvt l=20n nfin=8 $ drives the 16 NAND gates
Npe4_p ped peb vdd vdd pmos_lvt l=20n nfin=8 $ drives the 16 NAND gates

* tap predecode
Ninv0_n tb0 tap0 vss vss nmos_lvt l=20n nfin=1 $ logic only
Ninv0_p tb0 tap0 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Ninv1_n tb1 tap1 vss vss nmos_lvt l=20n nfin=1 $ logic only
Ninv1_p tb1 tap1 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Ninv2_n tb2 tap2 vss vss nmos_lvt l=20n nfin=1 $ logic only
Ninv2_p tb2 tap2 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Ninv3_n tb3 tap3 vss vss nmos_lvt l=20n nfin=1 $ logic only
Ninv3_p tb3 tap3 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nlo0_pa lo0m tap0 vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nlo0_pb lo0 tap1 lo0m vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nlo0_na lo0 tap0 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nlo0_nb lo0 tap1 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nlo1_pa lo1m tb0 vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nlo1_pb lo1 tap1 lo1m vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nlo1_na lo1 tb0 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nlo1_nb lo1 tap1 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nlo2_pa lo2m tap0 vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nlo2_pb lo2 tb1 lo2m vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nlo2_na lo2 tap0 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nlo2_nb lo2 tb1 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nlo3_pa lo3m tb0 vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nlo3_pb lo3 tb1 lo3m vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nlo3_na lo3 tb0 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nlo3_nb lo3 tb1 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nhi0_pa hi0m tap2 vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nhi0_pb hi0 tap3 hi0m vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nhi0_na hi0 tap2 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nhi0_nb hi0 tap3 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nhi1_pa hi1m tb2 vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nhi1_pb hi1 tap3 hi1m vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nhi1_na hi1 tb2 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nhi1_nb hi1 tap3 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nhi2_pa hi2m tap2 vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nhi2_pb hi2 tb3 hi2m vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nhi2_na hi2 tap2 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nhi2_nb hi2 tb3 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nhi3_pa hi3m tb2 vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nhi3_pb hi3 tb3 hi3m vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nhi3_na hi3 tb2 vss vss nmos_lvt l=20n nfin=1 $ logic only
Nhi3_nb hi3 tb3 vss vss nmos_lvt l=20n nfin=1 $ logic only

* tap select
Nd0_pa selb0 lo0 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd0_pb selb0 hi0 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd0_pc selb0 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd0_na selb0 lo0 d0a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd0_nb d0a hi0 d0b vss nmos_lvt l=20n nfin=8 $ three in series
Nd0_nc d0b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns0_n sel0 selb0 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns0_p sel0 selb0 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd1_pa selb1 lo1 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd1_pb selb1 hi0 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd1_pc selb1 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd1_na selb1 lo1 d1a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd1_nb d1a hi0 d1b vss nmos_lvt l=20n nfin=8 $ three in series
Nd1_nc d1b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns1_n sel1 selb1 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns1_p sel1 selb1 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd2_pa selb2 lo2 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd2_pb selb2 hi0 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd2_pc selb2 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd2_na selb2 lo2 d2a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd2_nb d2a hi0 d2b vss nmos_lvt l=20n nfin=8 $ three in series
Nd2_nc d2b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns2_n sel2 selb2 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns2_p sel2 selb2 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd3_pa selb3 lo3 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd3_pb selb3 hi0 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd3_pc selb3 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd3_na selb3 lo3 d3a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd3_nb d3a hi0 d3b vss nmos_lvt l=20n nfin=8 $ three in series
Nd3_nc d3b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns3_n sel3 selb3 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns3_p sel3 selb3 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd4_pa selb4 lo0 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd4_pb selb4 hi1 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd4_pc selb4 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd4_na selb4 lo0 d4a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd4_nb d4a hi1 d4b vss nmos_lvt l=20n nfin=8 $ three in series
Nd4_nc d4b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns4_n sel4 selb4 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns4_p sel4 selb4 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd5_pa selb5 lo1 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd5_pb selb5 hi1 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd5_pc selb5 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd5_na selb5 lo1 d5a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd5_nb d5a hi1 d5b vss nmos_lvt l=20n nfin=8 $ three in series
Nd5_nc d5b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns5_n sel5 selb5 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns5_p sel5 selb5 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd6_pa selb6 lo2 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd6_pb selb6 hi1 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd6_pc selb6 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd6_na selb6 lo2 d6a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd6_nb d6a hi1 d6b vss nmos_lvt l=20n nfin=8 $ three in series
Nd6_nc d6b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns6_n sel6 selb6 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns6_p sel6 selb6 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd7_pa selb7 lo3 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd7_pb selb7 hi1 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd7_pc selb7 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd7_na selb7 lo3 d7a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd7_nb d7a hi1 d7b vss nmos_lvt l=20n nfin=8 $ three in series
Nd7_nc d7b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns7_n sel7 selb7 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns7_p sel7 selb7 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd8_pa selb8 lo0 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd8_pb selb8 hi2 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd8_pc selb8 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd8_na selb8 lo0 d8a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd8_nb d8a hi2 d8b vss nmos_lvt l=20n nfin=8 $ three in series
Nd8_nc d8b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns8_n sel8 selb8 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns8_p sel8 selb8 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd9_pa selb9 lo1 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd9_pb selb9 hi2 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd9_pc selb9 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd9_na selb9 lo1 d9a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd9_nb d9a hi2 d9b vss nmos_lvt l=20n nfin=8 $ three in series
Nd9_nc d9b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns9_n sel9 selb9 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns9_p sel9 selb9 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd10_pa selb10 lo2 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd10_pb selb10 hi2 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd10_pc selb10 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd10_na selb10 lo2 d10a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd10_nb d10a hi2 d10b vss nmos_lvt l=20n nfin=8 $ three in series
Nd10_nc d10b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns10_n sel10 selb10 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns10_p sel10 selb10 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd11_pa selb11 lo3 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd11_pb selb11 hi2 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd11_pc selb11 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd11_na selb11 lo3 d11a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd11_nb d11a hi2 d11b vss nmos_lvt l=20n nfin=8 $ three in series
Nd11_nc d11b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns11_n sel11 selb11 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns11_p sel11 selb11 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd12_pa selb12 lo0 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd12_pb selb12 hi3 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd12_pc selb12 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd12_na selb12 lo0 d12a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd12_nb d12a hi3 d12b vss nmos_lvt l=20n nfin=8 $ three in series
Nd12_nc d12b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns12_n sel12 selb12 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns12_p sel12 selb12 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd13_pa selb13 lo1 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd13_pb selb13 hi3 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd13_pc selb13 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd13_na selb13 lo1 d13a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd13_nb d13a hi3 d13b vss nmos_lvt l=20n nfin=8 $ three in series
Nd13_nc d13b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns13_n sel13 selb13 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns13_p sel13 selb13 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd14_pa selb14 lo2 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd14_pb selb14 hi3 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd14_pc selb14 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd14_na selb14 lo2 d14a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd14_nb d14a hi3 d14b vss nmos_lvt l=20n nfin=8 $ three in series
Nd14_nc d14b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns14_n sel14 selb14 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns14_p sel14 selb14 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Nd15_pa selb15 lo3 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd15_pb selb15 hi3 vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd15_pc selb15 ped vdd vdd pmos_lvt l=20n nfin=4 $ pulls the switch PMOS gates up
Nd15_na selb15 lo3 d15a vss nmos_lvt l=20n nfin=8 $ three in series, sized for the switch gates
Nd15_nb d15a hi3 d15b vss nmos_lvt l=20n nfin=8 $ three in series
Nd15_nc d15b ped vss vss nmos_lvt l=20n nfin=8 $ three in series
Ns15_n sel15 selb15 vss vss nmos_lvt l=20n nfin=8 $ drives the switch NMOS gates
Ns15_p sel15 selb15 vdd vdd pmos_lvt l=20n nfin=8 $ drives the switch NMOS gates

* tap switches
Ntg0_n vlad sel0 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg0_p vlad selb0 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg1_n lad1 sel1 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg1_p lad1 selb1 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg2_n lad2 sel2 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg2_p lad2 selb2 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg3_n lad3 sel3 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg3_p lad3 selb3 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg4_n lad4 sel4 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg4_p lad4 selb4 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg5_n lad5 sel5 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg5_p lad5 selb5 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg6_n lad6 sel6 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg6_p lad6 selb6 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg7_n lad7 sel7 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg7_p lad7 selb7 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg8_n lad8 sel8 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg8_p lad8 selb8 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg9_n lad9 sel9 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg9_p lad9 selb9 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg10_n lad10 sel10 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg10_p lad10 selb10 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg11_n lad11 sel11 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg11_p lad11 selb11 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg12_n lad12 sel12 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg12_p lad12 selb12 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg13_n lad13 sel13 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg13_p lad13 selb13 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg14_n lad14 sel14 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg14_p lad14 selb14 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg15_n lad15 sel15 bus vss nmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder
Ntg15_p lad15 selb15 bus vdd pmos_slvt l=20n nfin=256 $ about 21 ohm at mid-rail, small beside the ladder

* filter node switches
Nsw_vc1_n bus pe vc1 vss nmos_lvt l=20n nfin=1536 $ about 5 ohm, lvt to keep the off leakage into C1 low
Nsw_vc1_p bus peb vc1 vdd pmos_lvt l=20n nfin=1536 $ about 5 ohm, lvt to keep the off leakage into C1 low
Nsw_vctrl_n bus pe vctrl vss nmos_slvt l=20n nfin=16 $ 0.62 pF node, settles in well under 1 ns
Nsw_vctrl_p bus peb vctrl vdd pmos_slvt l=20n nfin=16 $ 0.62 pF node, settles in well under 1 ns
Nsw_vtune_n bus pe vtune vss nmos_slvt l=20n nfin=8 $ 0.3 pF node
Nsw_vtune_p bus peb vtune vdd pmos_slvt l=20n nfin=8 $ 0.3 pF node

* release charge compensation
* The dummies were sized by simulation to cancel both the channel charge of the vc1 switch and
* the ladder dip it causes, which leaves under 0.1 mV on the filter at release at every corner.
Ndm_vc1_n vc1 peb vc1 vss nmos_lvt l=20n nfin=1600 $ NMOS charge at the low taps
Ndm_vc1_p vc1 pe vc1 vdd pmos_lvt l=20n nfin=1376 $ PMOS charge at the high taps

* wire load
Cwenb enb vss {0.15f*wire_scale}
Cwltop ltop vss {0.15f*wire_scale}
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
Cwpe1 pe1 vss {0.15f*wire_scale}
Cwpe pe vss {0.15f*wire_scale}
Cwpeb peb vss {0.15f*wire_scale}
Cwped ped vss {0.15f*wire_scale}
Cwtb0 tb0 vss {0.15f*wire_scale}
Cwtb1 tb1 vss {0.15f*wire_scale}
Cwtb2 tb2 vss {0.15f*wire_scale}
Cwtb3 tb3 vss {0.15f*wire_scale}
Cwlo0m lo0m vss {0.15f*wire_scale}
Cwlo0 lo0 vss {0.15f*wire_scale}
Cwlo1m lo1m vss {0.15f*wire_scale}
Cwlo1 lo1 vss {0.15f*wire_scale}
Cwlo2m lo2m vss {0.15f*wire_scale}
Cwlo2 lo2 vss {0.15f*wire_scale}
Cwlo3m lo3m vss {0.15f*wire_scale}
Cwlo3 lo3 vss {0.15f*wire_scale}
Cwhi0m hi0m vss {0.15f*wire_scale}
Cwhi0 hi0 vss {0.15f*wire_scale}
Cwhi1m hi1m vss {0.15f*wire_scale}
Cwhi1 hi1 vss {0.15f*wire_scale}
Cwhi2m hi2m vss {0.15f*wire_scale}
Cwhi2 hi2 vss {0.15f*wire_scale}
Cwhi3m hi3m vss {0.15f*wire_scale}
Cwhi3 hi3 vss {0.15f*wire_scale}
Cwselb0 selb0 vss {0.15f*wire_scale}
Cwd0a d0a vss {0.15f*wire_scale}
Cwd0b d0b vss {0.15f*wire_scale}
Cwsel0 sel0 vss {0.15f*wire_scale}
Cwselb1 selb1 vss {0.15f*wire_scale}
Cwd1a d1a vss {0.15f*wire_scale}
Cwd1b d1b vss {0.15f*wire_scale}
Cwsel1 sel1 vss {0.15f*wire_scale}
Cwselb2 selb2 vss {0.15f*wire_scale}
Cwd2a d2a vss {0.15f*wire_scale}
Cwd2b d2b vss {0.15f*wire_scale}
Cwsel2 sel2 vss {0.15f*wire_scale}
Cwselb3 selb3 vss {0.15f*wire_scale}
Cwd3a d3a vss {0.15f*wire_scale}
Cwd3b d3b vss {0.15f*wire_scale}
Cwsel3 sel3 vss {0.15f*wire_scale}
Cwselb4 selb4 vss {0.15f*wire_scale}
Cwd4a d4a vss {0.15f*wire_scale}
Cwd4b d4b vss {0.15f*wire_scale}
Cwsel4 sel4 vss {0.15f*wire_scale}
Cwselb5 selb5 vss {0.15f*wire_scale}
Cwd5a d5a vss {0.15f*wire_scale}
Cwd5b d5b vss {0.15f*wire_scale}
Cwsel5 sel5 vss {0.15f*wire_scale}
Cwselb6 selb6 vss {0.15f*wire_scale}
Cwd6a d6a vss {0.15f*wire_scale}
Cwd6b d6b vss {0.15f*wire_scale}
Cwsel6 sel6 vss {0.15f*wire_scale}
Cwselb7 selb7 vss {0.15f*wire_scale}
Cwd7a d7a vss {0.15f*wire_scale}
Cwd7b d7b vss {0.15f*wire_scale}
Cwsel7 sel7 vss {0.15f*wire_scale}
Cwselb8 selb8 vss {0.15f*wire_scale}
Cwd8a d8a vss {0.15f*wire_scale}
Cwd8b d8b vss {0.15f*wire_scale}
Cwsel8 sel8 vss {0.15f*wire_scale}
Cwselb9 selb9 vss {0.15f*wire_scale}
Cwd9a d9a vss {0.15f*wire_scale}
Cwd9b d9b vss {0.15f*wire_scale}
Cwsel9 sel9 vss {0.15f*wire_scale}
Cwselb10 selb10 vss {0.15f*wire_scale}
Cwd10a d10a vss {0.15f*wire_scale}
Cwd10b d10b vss {0.15f*wire_scale}
Cwsel10 sel10 vss {0.15f*wire_scale}
Cwselb11 selb11 vss {0.15f*wire_scale}
Cwd11a d11a vss {0.15f*wire_scale}
Cwd11b d11b vss {0.15f*wire_scale}
Cwsel11 sel11 vss {0.15f*wire_scale}
Cwselb12 selb12 vss {0.15f*wire_scale}
Cwd12a d12a vss {0.15f*wire_scale}
Cwd12b d12b vss {0.15f*wire_scale}
Cwsel12 sel12 vss {0.15f*wire_scale}
Cwselb13 selb13 vss {0.15f*wire_scale}
Cwd13a d13a vss {0.15f*wire_scale}
Cwd13b d13b vss {0.15f*wire_scale}
Cwsel13 sel13 vss {0.15f*wire_scale}
Cwselb14 selb14 vss {0.15f*wire_scale}
Cwd14a d14a vss {0.15f*wire_scale}
Cwd14b d14b vss {0.15f*wire_scale}
Cwsel14 sel14 vss {0.15f*wire_scale}
Cwselb15 selb15 vss {0.15f*wire_scale}
Cwd15a d15a vss {0.15f*wire_scale}
Cwd15b d15b vss {0.15f*wire_scale}
Cwsel15 sel15 vss {0.15f*wire_scale}
Cwbus bus vss {0.15f*wire_scale}

.ends vpreset
