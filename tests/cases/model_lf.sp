* Loop filter with round values, read by the model tests

.subckt lf vctrl vc1 vtune vss
R1 vctrl vc1 {10k*res_scale}
C1 vc1 vss {20p*cap_scale}
C2 vctrl vss
+ {0.5p*cap_scale}
R3 vtune vctrl 4000
C3 vtune vss {(0.1p + 0.2p)*cap_scale} ; both halves
.ends lf
