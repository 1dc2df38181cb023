* Bias with its own pump reference, ports on a continuation line
.subckt bias vdd vss en
+ icp_ref ib_amp1 ib_amp2 ib_ref
Rload ib_ref vss 1k
.ends bias
