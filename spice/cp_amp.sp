* Pump error amplifier, complementary inputs, two stages

.subckt cp_amp vdd vss inp inn out ib en

* bias
Nbias ib ib vss vss nmos_lvt l=20n nfin=64 $ takes the 5 uA input, wide so its copies match
Ntailn tailn ib vss vss nmos_lvt l=20n nfin=16 $ 1:4 copy, 1.25 uA for the NMOS pair
Npset pset ib vss vss nmos_lvt l=20n nfin=16 $ 1:4 copy feeding the PMOS bias diode
Npdiode pset pset vdd vdd pmos_lvt l=20n nfin=16 $ PMOS bias diode, same density as its copies
Ntailp tailp pset vdd vdd pmos_lvt l=20n nfin=16 $ 1.25 uA for the PMOS pair
Nload2 out pset vdd vdd pmos_lvt l=20n nfin=128 $ 8:1 of Npdiode (about 15 uA at tt), so EA1 can lift ea1_out 0.2 V above dump when DN pulls dump low

* input pairs
Nin1 pfold inp tailn vss nmos_rvt l=20n nfin=512 $ subthreshold, 512 fins give 0.63 mV pair offset
Nin2 pmirror inn tailn vss nmos_rvt l=20n nfin=512 $ matched to Nin1
Nip1 nfold inp tailp vdd pmos_rvt l=20n nfin=512 $ subthreshold, 512 fins give 0.63 mV pair offset
Nip2 nmirror inn tailp vdd pmos_rvt l=20n nfin=512 $ matched to Nip1

* The mirrors are stacked pairs of wide subthreshold devices, low enough in voltage that the input
* pairs keep their drain headroom near either rail. Source degeneration would cut their offset
* further but made the operating point fail to converge with these widths.

* folding mirrors
Npf1 pfold pfold pfoldm vdd pmos_lvt l=20n nfin=512 $ diode on the NMOS inp drain, wide for offset
Npf2 pfoldm pfold vdd vdd pmos_lvt l=20n nfin=512 $ stacked for area and output resistance
Npc1 nmirror pfold pcopym vdd pmos_lvt l=20n nfin=512 $ copies the NMOS inp current into nmirror
Npc2 pcopym pfold vdd vdd pmos_lvt l=20n nfin=512 $ stacked like its diode
Nnf1 nfold nfold nfoldm vss nmos_lvt l=20n nfin=512 $ diode on the PMOS inp drain, wide for offset
Nnf2 nfoldm nfold vss vss nmos_lvt l=20n nfin=512 $ stacked for area and output resistance
Nnc1 pmirror nfold ncopym vss nmos_lvt l=20n nfin=512 $ copies the PMOS inp current into pmirror
Nnc2 ncopym nfold vss vss nmos_lvt l=20n nfin=512 $ stacked like its diode

* summing diodes and first-stage output
Npm1 pmirror pmirror pmirrorm vdd pmos_lvt l=20n nfin=512 $ carries NMOS inn plus PMOS inp currents
Npm2 pmirrorm pmirror vdd vdd pmos_lvt l=20n nfin=512 $ stacked for area and output resistance
Npo1 stage1 pmirror pouterm vdd pmos_lvt l=20n nfin=512 $ 1:1 copy into the first-stage output
Npo2 pouterm pmirror vdd vdd pmos_lvt l=20n nfin=512 $ stacked like its diode
Nnm1 nmirror nmirror nmirrorm vss nmos_lvt l=20n nfin=512 $ carries PMOS inn plus NMOS inp currents
Nnm2 nmirrorm nmirror vss vss nmos_lvt l=20n nfin=512 $ stacked for area and output resistance
Nno1 stage1 nmirror nouterm vss nmos_lvt l=20n nfin=512 $ 1:1 copy into the first-stage output
Nno2 nouterm nmirror vss vss nmos_lvt l=20n nfin=512 $ stacked like its diode

* second stage and compensation
* Cc is driven from out through a source follower, not tied to out directly. Current through Cc then
* never reaches out, so the zero that Rz adds stays in the left half-plane whatever the output stage's
* bias; with Rz = 3k from stage1 straight to out, mismatch that halved Nout's current left 1/gm above Rz
* and EA2's loop oscillated near 9 MHz. Rz plus the follower's 1/gm, times Cc, is 27 ns, close to the
* pump's Rsense times Cdump (12 to 16 ns), so the zero takes back most of the phase of the pole that
* the dump node puts in both loops.
Nout out stage1 vss vss nmos_rvt l=20n nfin=8 $ carries the Nload2 current with its gate near mid-rail, where stage1 balances
Nfol vdd out buf vss nmos_lvt l=20n nfin=48 $ follower, about 1.2 kOhm at 40 uA
Nsink buf ib vss vss nmos_lvt l=20n nfin=512 $ 8:1 of Nbias, 40 uA
Cc stage1 ccz {8p*cap_scale} $ 10 pF with Rz 1.8k kept 5 deg more at ff but left 2.5 mV of ripple at ss after a code step (seed 2)
Rz ccz buf {2.2k*res_scale} $ more raises the crossover at ff, less loses the zero's phase there

* start-up preset
* While disabled, stage1 is tied to out and buf to vss, so Nout sits as a diode and Cc holds about the
* 0.13 to 0.23 V it carries in operation. From the rails instead, both amplifiers slewed 2.5 uA into Cc
* and the pump took 2.5 us to settle at ss.
Nen_n enb en vss vss nmos_rvt l=20n nfin=1 $ static inverter, minimum size
Nen_p enb en vdd vdd pmos_rvt l=20n nfin=1 $ static inverter, minimum size
Npre_s1 stage1 enb out vss nmos_rvt l=20n nfin=2 $ rvt keeps its leakage off stage1 in operation
Npre_buf buf enb vss vss nmos_rvt l=20n nfin=2 $ holds buf against Nfol with no bias

* wire load
Cwtailn tailn vss {0.15f*wire_scale}
Cwtailp tailp vss {0.15f*wire_scale}
Cwpset pset vss {0.15f*wire_scale}
Cwpfold pfold vss {0.15f*wire_scale}
Cwnfold nfold vss {0.15f*wire_scale}
Cwpmirror pmirror vss {0.15f*wire_scale}
Cwnmirror nmirror vss {0.15f*wire_scale}
Cwpfoldm pfoldm vss {0.15f*wire_scale}
Cwpcopym pcopym vss {0.15f*wire_scale}
Cwnfoldm nfoldm vss {0.15f*wire_scale}
Cwncopym ncopym vss {0.15f*wire_scale}
Cwpmirrorm pmirrorm vss {0.15f*wire_scale}
Cwpouterm pouterm vss {0.15f*wire_scale}
Cwnmirrorm nmirrorm vss {0.15f*wire_scale}
Cwnouterm nouterm vss {0.15f*wire_scale}
Cwstage1 stage1 vss {0.15f*wire_scale}
Cwbuf buf vss {0.15f*wire_scale}
Cwccz ccz vss {0.15f*wire_scale}
Cwenb enb vss {0.15f*wire_scale}
.ends cp_amp
