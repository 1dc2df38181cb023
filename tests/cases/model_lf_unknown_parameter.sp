* Loop filter with a parameter the model cannot know

.subckt lf vctrl vc1 vtune vss
R1 vctrl vc1 {6.7k*res_scale*trim}
C1 vc1 vss {22p*cap_scale}
C2 vctrl vss {0.62p*cap_scale}
R3 vctrl vtune {5k*res_scale}
C3 vtune vss {0.3p*cap_scale}
.ends lf
