* Bias with an output that the ring deck does not load
.subckt bias vdd vss en icp_ref ib_amp1 ib_amp2 ib_amp3 vbn_ring
Rload vbn_ring vss 1k
.ends bias
