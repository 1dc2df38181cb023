* Bias with its own pump reference, ports on a continuation line
.subckt bias vdd vss en
+ icp_ref ib_amp1 ib_amp2 vbn_ring
Rload vbn_ring vss 1k
.ends bias
