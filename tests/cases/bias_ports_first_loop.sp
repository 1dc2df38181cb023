* Bias with the ladder's tap as the pump reference input
.subckt bias vdd vss en vlad icp_ref ib_amp1 ib_amp2 ib_ref
Rload ib_ref vss 1k
.ends bias
