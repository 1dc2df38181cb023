* Three-stage ring with a band bank on every node, ck and ckb from the last stage

.subckt ring vdd vss vtune vbn_ring band0 band1 band2 band3 ck ckb

* stages, crossed from the last back to the first
Xstage1 vdd vss ckb ck p1 n1 vtune vbn_ring ring_stage
Xstage2 vdd vss p1 n1 p2 n2 vtune vbn_ring ring_stage
Xstage3 vdd vss p2 n2 ck ckb vtune vbn_ring ring_stage

* band banks
Xbank_p1 vdd vss p1 band0 band1 band2 band3 ring_bank
Xbank_n1 vdd vss n1 band0 band1 band2 band3 ring_bank
Xbank_p2 vdd vss p2 band0 band1 band2 band3 ring_bank
Xbank_n2 vdd vss n2 band0 band1 band2 band3 ring_bank
Xbank_ck vdd vss ck band0 band1 band2 band3 ring_bank
Xbank_ckb vdd vss ckb band0 band1 band2 band3 ring_bank

* wire load
Cwp1 p1 vss {0.15f*wire_scale}
Cwn1 n1 vss {0.15f*wire_scale}
Cwp2 p2 vss {0.15f*wire_scale}
Cwn2 n2 vss {0.15f*wire_scale}
.ends ring
