* Feedback divider, TSPC, divides the I phase by 6 + ndiv

.subckt divn vdd vss in ndiv0 ndiv1 hold fb

* Every device is slvt. With lvt the nodes between two off devices leak so
* little at ff (-40 C) that the operating point does not converge.

* clock buffer
Nckbp ckb in vdd vdd pmos_slvt l=20n nfin=3 $ small, sets the load on the I phase
Nckbn ckb in vss vss nmos_slvt l=20n nfin=3 $ small, sets the load on the I phase
Nckp ck ckb vdd vdd pmos_slvt l=20n nfin=6 $ fan-out of four into 28 clock gates
Nckn ck ckb vss vss nmos_slvt l=20n nfin=6 $ fan-out of four into 28 clock gates

* ratio select
Nndiv1bp ndiv1b ndiv1 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, static select
Nndiv1bn ndiv1b ndiv1 vss vss nmos_slvt l=20n nfin=1 $ minimum, static select
Nsel6p1 sel6_s1 ndiv1 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, static select
Nsel6p2 sel6 ndiv0 sel6_s1 vdd pmos_slvt l=20n nfin=1 $ minimum, static select
Nsel6n1 sel6 ndiv1 vss vss nmos_slvt l=20n nfin=1 $ minimum, static select
Nsel6n2 sel6 ndiv0 vss vss nmos_slvt l=20n nfin=1 $ minimum, static select
Nsel7to9p sel7to9 sel6 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, static select
Nsel7to9n sel7to9 sel6 vss vss nmos_slvt l=20n nfin=1 $ minimum, static select
Nsel8p1 sel8_s1 ndiv1b vdd vdd pmos_slvt l=20n nfin=1 $ minimum, static select
Nsel8p2 sel8 ndiv0 sel8_s1 vdd pmos_slvt l=20n nfin=1 $ minimum, static select
Nsel8n1 sel8 ndiv1b vss vss nmos_slvt l=20n nfin=1 $ minimum, static select
Nsel8n2 sel8 ndiv0 vss vss nmos_slvt l=20n nfin=1 $ minimum, static select
Nsel9bp1 sel9b ndiv1 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, static select
Nsel9bp2 sel9b ndiv0 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, static select
Nsel9bn1 sel9b ndiv1 sel9b_s1 vss nmos_slvt l=20n nfin=1 $ minimum, static select
Nsel9bn2 sel9b_s1 ndiv0 vss vss nmos_slvt l=20n nfin=1 $ minimum, static select
Nsel9p sel9 sel9b vdd vdd pmos_slvt l=20n nfin=1 $ minimum, static select
Nsel9n sel9 sel9b vss vss nmos_slvt l=20n nfin=1 $ minimum, static select
Nsel78p1 sel78_s1 sel6 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, static select
Nsel78p2 sel78 sel9 sel78_s1 vdd pmos_slvt l=20n nfin=1 $ minimum, static select
Nsel78n1 sel78 sel6 vss vss nmos_slvt l=20n nfin=1 $ minimum, static select
Nsel78n2 sel78 sel9 vss vss nmos_slvt l=20n nfin=1 $ minimum, static select
Nholdbp holdb hold vdd vdd pmos_slvt l=20n nfin=1 $ minimum, hold is slow
Nholdbn holdb hold vss vss nmos_slvt l=20n nfin=1 $ minimum, hold is slow

* Johnson counter. Terms t3 to t5 break the parasitic cycles of a plain
* Johnson counter, so the divider falls into its main cycle from any state
* without hold. hold gates only the first flop, the chain then flushes to all
* zeros, and a release close to a clock edge can delay the start but never
* split the count.

* The flops carry one-fin keepers on their dynamic nodes, so a stopped clock
* leaves almost no gate floating and the operating point converges. The
* output keeper also stops charge sharing with the stack node, which would
* otherwise pull a high output down to about 0.5 V for half of each cycle.

* counter flop 1
Nf1a xf1_s d1 vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nf1b xf1 ck xf1_s vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nf1c xf1 d1 vss vss nmos_slvt l=20n nfin=1 $ single pull-down, light data load
Nf1d yf1 ck vdd vdd pmos_slvt l=20n nfin=2 $ precharge within half a cycle at ss
Nf1e yf1 xf1 yf1_s vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nf1f yf1_s ck vss vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nf1g qb1 yf1 vdd vdd pmos_slvt l=20n nfin=2 $ output pull-up
Nf1h qb1 yf1 qb1_s vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nf1i qb1_s ck vss vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nf1kp qb1 q1 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high output, overridden by the stack
Nf1kn qb1 q1 vss vss nmos_slvt l=20n nfin=1 $ one fin, holds a low output, overridden by the pull-up
Nf1ky yf1 qb1 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high y, overridden by the evaluate stack
Nf1kx xf1 yf1 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high x while the clock is high
Nq1p q1 qb1 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output
Nq1n q1 qb1 vss vss nmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output

* counter flop 2
Nf2a xf2_s q1 vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nf2b xf2 ck xf2_s vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nf2c xf2 q1 vss vss nmos_slvt l=20n nfin=1 $ single pull-down, light data load
Nf2d yf2 ck vdd vdd pmos_slvt l=20n nfin=2 $ precharge within half a cycle at ss
Nf2e yf2 xf2 yf2_s vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nf2f yf2_s ck vss vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nf2g qb2 yf2 vdd vdd pmos_slvt l=20n nfin=2 $ output pull-up
Nf2h qb2 yf2 qb2_s vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nf2i qb2_s ck vss vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nf2kp qb2 q2 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high output, overridden by the stack
Nf2kn qb2 q2 vss vss nmos_slvt l=20n nfin=1 $ one fin, holds a low output, overridden by the pull-up
Nf2ky yf2 qb2 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high y, overridden by the evaluate stack
Nf2kx xf2 yf2 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high x while the clock is high
Nq2p q2 qb2 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output
Nq2n q2 qb2 vss vss nmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output

* counter flop 3
Nf3a xf3_s q2 vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nf3b xf3 ck xf3_s vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nf3c xf3 q2 vss vss nmos_slvt l=20n nfin=1 $ single pull-down, light data load
Nf3d yf3 ck vdd vdd pmos_slvt l=20n nfin=2 $ precharge within half a cycle at ss
Nf3e yf3 xf3 yf3_s vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nf3f yf3_s ck vss vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nf3g qb3 yf3 vdd vdd pmos_slvt l=20n nfin=2 $ output pull-up
Nf3h qb3 yf3 qb3_s vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nf3i qb3_s ck vss vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nf3kp qb3 q3 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high output, overridden by the stack
Nf3kn qb3 q3 vss vss nmos_slvt l=20n nfin=1 $ one fin, holds a low output, overridden by the pull-up
Nf3ky yf3 qb3 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high y, overridden by the evaluate stack
Nf3kx xf3 yf3 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high x while the clock is high
Nq3p q3 qb3 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output
Nq3n q3 qb3 vss vss nmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output

* counter flop 4
Nf4a xf4_s q3 vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nf4b xf4 ck xf4_s vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nf4c xf4 q3 vss vss nmos_slvt l=20n nfin=1 $ single pull-down, light data load
Nf4d yf4 ck vdd vdd pmos_slvt l=20n nfin=2 $ precharge within half a cycle at ss
Nf4e yf4 xf4 yf4_s vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nf4f yf4_s ck vss vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nf4g qb4 yf4 vdd vdd pmos_slvt l=20n nfin=2 $ output pull-up
Nf4h qb4 yf4 qb4_s vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nf4i qb4_s ck vss vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nf4kp qb4 q4 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high output, overridden by the stack
Nf4kn qb4 q4 vss vss nmos_slvt l=20n nfin=1 $ one fin, holds a low output, overridden by the pull-up
Nf4ky yf4 qb4 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high y, overridden by the evaluate stack
Nf4kx xf4 yf4 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high x while the clock is high
Nq4p q4 qb4 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output
Nq4n q4 qb4 vss vss nmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output

* counter flop 5
Nf5a xf5_s q4 vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nf5b xf5 ck xf5_s vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nf5c xf5 q4 vss vss nmos_slvt l=20n nfin=1 $ single pull-down, light data load
Nf5d yf5 ck vdd vdd pmos_slvt l=20n nfin=2 $ precharge within half a cycle at ss
Nf5e yf5 xf5 yf5_s vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nf5f yf5_s ck vss vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nf5g qb5 yf5 vdd vdd pmos_slvt l=20n nfin=2 $ output pull-up
Nf5h qb5 yf5 qb5_s vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nf5i qb5_s ck vss vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nf5kp qb5 q5 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high output, overridden by the stack
Nf5kn qb5 q5 vss vss nmos_slvt l=20n nfin=1 $ one fin, holds a low output, overridden by the pull-up
Nf5ky yf5 qb5 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high y, overridden by the evaluate stack
Nf5kx xf5 yf5 vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high x while the clock is high
Nq5p q5 qb5 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output
Nq5n q5 qb5 vss vss nmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output

* inverted taps
Nnq1p nq1 q1 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, drives two or three gates
Nnq1n nq1 q1 vss vss nmos_slvt l=20n nfin=1 $ minimum, drives two or three gates
Nnq2p nq2 q2 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, drives two or three gates
Nnq2n nq2 q2 vss vss nmos_slvt l=20n nfin=1 $ minimum, drives two or three gates
Nnq3p nq3 q3 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, drives two or three gates
Nnq3n nq3 q3 vss vss nmos_slvt l=20n nfin=1 $ minimum, drives two or three gates
Nnq4p nq4 q4 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, drives two or three gates
Nnq4n nq4 q4 vss vss nmos_slvt l=20n nfin=1 $ minimum, drives two or three gates

* feedback
Nt1p1 t1 ndiv1b vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt1p2 t1 q3 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt1n1 t1 ndiv1b t1_s1 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt1n2 t1_s1 q3 vss vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt2p1 t2 sel7to9 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt2p2 t2 q4 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt2n1 t2 sel7to9 t2_s1 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt2n2 t2_s1 q4 vss vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt3p1 t3 sel6 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt3p2 t3 q2 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt3p3 t3 nq1 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt3n1 t3 sel6 t3_s1 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt3n2 t3_s1 q2 t3_s2 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt3n3 t3_s2 nq1 vss vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt4p1 t4 sel8 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt4p2 t4 q3 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt4p3 t4 nq2 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt4n1 t4 sel8 t4_s1 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt4n2 t4_s1 q3 t4_s2 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt4n3 t4_s2 nq2 vss vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt5p1 t5 sel9 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt5p2 t5 q5 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt5p3 t5 nq2 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt5n1 t5 sel9 t5_s1 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt5n2 t5_s1 q5 t5_s2 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nt5n3 t5_s2 nq2 vss vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntap1 ta t1 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntap2 ta t2 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntap3 ta t3 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntan1 ta t1 ta_s1 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntan2 ta_s1 t2 ta_s2 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntan3 ta_s2 t3 vss vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntbp1 tb t4 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntbp2 tb t5 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntbp3 tb holdb vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntbn1 tb t4 tb_s1 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntbn2 tb_s1 t5 tb_s2 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ntbn3 tb_s2 holdb vss vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nd1p1 d1_s1 ta vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up
Nd1p2 d1 tb d1_s1 vdd pmos_slvt l=20n nfin=2 $ two-high pull-up
Nd1n1 d1 ta vss vss nmos_slvt l=20n nfin=1 $ minimum
Nd1n2 d1 tb vss vss nmos_slvt l=20n nfin=1 $ minimum

* The cycle end flop rises on the P-th rising edge of in after the counter
* starts. The retime flops below hand it on one cycle or half a cycle later.

* last state decode
Nlast6p1 last6 sel6 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast6p2 last6 q3 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast6p3 last6 nq2 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast6n1 last6 sel6 last6_s1 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast6n2 last6_s1 q3 last6_s2 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast6n3 last6_s2 nq2 vss vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast78p1 last78 sel78 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast78p2 last78 q4 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast78p3 last78 nq3 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast78n1 last78 sel78 last78_s1 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast78n2 last78_s1 q4 last78_s2 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast78n3 last78_s2 nq3 vss vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast9p1 last9 sel9 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast9p2 last9 q5 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast9p3 last9 nq4 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast9n1 last9 sel9 last9_s1 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast9n2 last9_s1 q5 last9_s2 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Nlast9n3 last9_s2 nq4 vss vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ndfbp1 dfb last6 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ndfbp2 dfb last78 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ndfbp3 dfb last9 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ndfbn1 dfb last6 dfb_s1 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ndfbn2 dfb_s1 last78 dfb_s2 vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack
Ndfbn3 dfb_s2 last9 vss vss nmos_slvt l=20n nfin=1 $ minimum, a full cycle of slack

* cycle end flop
Nea xe_s dfb vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Neb xe ck xe_s vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nec xe dfb vss vss nmos_slvt l=20n nfin=1 $ single pull-down, light data load
Ned ye ck vdd vdd pmos_slvt l=20n nfin=2 $ precharge within half a cycle at ss
Nee ye xe ye_s vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nef ye_s ck vss vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Neg qbe ye vdd vdd pmos_slvt l=20n nfin=2 $ output pull-up
Neh qbe ye qbe_s vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nei qbe_s ck vss vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nekp qbe qe vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high output, overridden by the stack
Nekn qbe qe vss vss nmos_slvt l=20n nfin=1 $ one fin, holds a low output, overridden by the pull-up
Neky ye qbe vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high y, overridden by the evaluate stack
Nekx xe ye vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high x while the clock is high
Nqep qe qbe vdd vdd pmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output
Nqen qe qbe vss vss nmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output
Nnqep nqe qe vdd vdd pmos_slvt l=20n nfin=1 $ minimum, drives two gates
Nnqen nqe qe vss vss nmos_slvt l=20n nfin=1 $ minimum, drives two gates

* The release is also sampled on the falling edge of in. When the falling
* edge saw it first, fb is retimed on a falling edge, otherwise on a rising
* edge. The first fb edge then comes P input cycles after the first edge of
* either sense that follows the release, which halves its spread.

* falling edge clock
Ncknp ckn ck vdd vdd pmos_slvt l=20n nfin=3 $ drives the two falling-edge flops
Ncknn ckn ck vss vss nmos_slvt l=20n nfin=3 $ drives the two falling-edge flops

* release delay, copy of the path into flop 1
Nrelap1 rela holdb vdd vdd pmos_slvt l=20n nfin=1 $ same as ta and tb
Nrelap2 rela vdd vdd vdd pmos_slvt l=20n nfin=1 $ same as ta and tb
Nrelap3 rela vdd vdd vdd pmos_slvt l=20n nfin=1 $ same as ta and tb
Nrelan1 rela holdb rela_s1 vss nmos_slvt l=20n nfin=1 $ same as ta and tb
Nrelan2 rela_s1 vdd rela_s2 vss nmos_slvt l=20n nfin=1 $ same as ta and tb
Nrelan3 rela_s2 vdd vss vss nmos_slvt l=20n nfin=1 $ same as ta and tb
Nrelbp1 relb_s1 rela vdd vdd pmos_slvt l=20n nfin=2 $ same as the d1 gate
Nrelbp2 relb vss relb_s1 vdd pmos_slvt l=20n nfin=2 $ same as the d1 gate
Nrelbn1 relb rela vss vss nmos_slvt l=20n nfin=1 $ minimum
Nrelbn2 relb vss vss vss nmos_slvt l=20n nfin=1 $ minimum

* release sampled on the falling edge
Nha xh_s relb vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nhb xh ckn xh_s vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nhc xh relb vss vss nmos_slvt l=20n nfin=1 $ single pull-down, light data load
Nhd yh ckn vdd vdd pmos_slvt l=20n nfin=2 $ precharge within half a cycle at ss
Nhe yh xh yh_s vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nhf yh_s ckn vss vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nhg qbh yh vdd vdd pmos_slvt l=20n nfin=2 $ output pull-up
Nhh qbh yh qbh_s vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nhi qbh_s ckn vss vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nhkp qbh h vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high output, overridden by the stack
Nhkn qbh h vss vss nmos_slvt l=20n nfin=1 $ one fin, holds a low output, overridden by the pull-up
Nhky yh qbh vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high y, overridden by the evaluate stack
Nhkx xh yh vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high x while the clock is high

Nhp h qbh vdd vdd pmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output
Nhn h qbh vss vss nmos_slvt l=20n nfin=1 $ minimum, restores the dynamic output

* edge order latch, set when the rising edge came first
Nrise_setp1 rise_set_s1 nq1 vdd vdd pmos_slvt l=20n nfin=1 $ minimum, half a cycle of slack
Nrise_setp2 rise_set h rise_set_s1 vdd pmos_slvt l=20n nfin=1 $ minimum, half a cycle of slack
Nrise_setn1 rise_set nq1 vss vss nmos_slvt l=20n nfin=1 $ minimum, half a cycle of slack
Nrise_setn2 rise_set h vss vss nmos_slvt l=20n nfin=1 $ minimum, half a cycle of slack
Nrise_firstp1 rise_first_s1 hold vdd vdd pmos_slvt l=20n nfin=1 $ minimum, static once set
Nrise_firstp2 rise_first rise_firstb rise_first_s1 vdd pmos_slvt l=20n nfin=1 $ minimum, static once set
Nrise_firstn1 rise_first hold vss vss nmos_slvt l=20n nfin=1 $ minimum, static once set
Nrise_firstn2 rise_first rise_firstb vss vss nmos_slvt l=20n nfin=1 $ minimum, static once set
Nrise_firstbp1 rise_firstb_s1 rise_set vdd vdd pmos_slvt l=20n nfin=1 $ minimum, static once set
Nrise_firstbp2 rise_firstb rise_first rise_firstb_s1 vdd pmos_slvt l=20n nfin=1 $ minimum, static once set
Nrise_firstbn1 rise_firstb rise_set vss vss nmos_slvt l=20n nfin=1 $ minimum, static once set
Nrise_firstbn2 rise_firstb rise_first vss vss nmos_slvt l=20n nfin=1 $ minimum, static once set

* retime data
Ndrp1 dr_s1 nqe vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up
Ndrp2 dr rise_firstb dr_s1 vdd pmos_slvt l=20n nfin=2 $ two-high pull-up
Ndrn1 dr nqe vss vss nmos_slvt l=20n nfin=1 $ minimum
Ndrn2 dr rise_firstb vss vss nmos_slvt l=20n nfin=1 $ minimum
Ndfp1 df_s1 nqe vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up
Ndfp2 df rise_first df_s1 vdd pmos_slvt l=20n nfin=2 $ two-high pull-up
Ndfn1 df nqe vss vss nmos_slvt l=20n nfin=1 $ minimum
Ndfn2 df rise_first vss vss nmos_slvt l=20n nfin=1 $ minimum

* retime on the rising edge
Nra xr_s dr vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nrb xr ck xr_s vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nrc xr dr vss vss nmos_slvt l=20n nfin=1 $ single pull-down, light data load
Nrd yr ck vdd vdd pmos_slvt l=20n nfin=2 $ precharge within half a cycle at ss
Nre yr xr yr_s vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nrf yr_s ck vss vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nrg qbr yr vdd vdd pmos_slvt l=20n nfin=2 $ output pull-up
Nrh qbr yr qbr_s vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nri qbr_s ck vss vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nrkp qbr qr vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high output, overridden by the stack
Nrkn qbr qr vss vss nmos_slvt l=20n nfin=1 $ one fin, holds a low output, overridden by the pull-up
Nrky yr qbr vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high y, overridden by the evaluate stack
Nrkx xr yr vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high x while the clock is high

* retime on the falling edge
Nfa xf_s df vdd vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nfb xf ckn xf_s vdd pmos_slvt l=20n nfin=2 $ two-high pull-up, sized up
Nfc xf df vss vss nmos_slvt l=20n nfin=1 $ single pull-down, light data load
Nfd yf ckn vdd vdd pmos_slvt l=20n nfin=2 $ precharge within half a cycle at ss
Nfe yf xf yf_s vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nff yf_s ckn vss vss nmos_slvt l=20n nfin=2 $ evaluate stack, faster than the output stage
Nfg qbf yf vdd vdd pmos_slvt l=20n nfin=2 $ output pull-up
Nfh qbf yf qbf_s vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nfi qbf_s ckn vss vss nmos_slvt l=20n nfin=2 $ output stack, balanced with the pull-up
Nfkp qbf qf vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high output, overridden by the stack
Nfkn qbf qf vss vss nmos_slvt l=20n nfin=1 $ one fin, holds a low output, overridden by the pull-up
Nfky yf qbf vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high y, overridden by the evaluate stack
Nfkx xf yf vdd vdd pmos_slvt l=20n nfin=1 $ one fin, holds a high x while the clock is high

* restore and merge
Nqrp qr qbr vdd vdd pmos_slvt l=20n nfin=2 $ restores the dynamic output, drives 5 fins
Nqrn qr qbr vss vss nmos_slvt l=20n nfin=2 $ restores the dynamic output, drives 5 fins
Nqfp qf qbf vdd vdd pmos_slvt l=20n nfin=2 $ restores the dynamic output, drives 5 fins
Nqfn qf qbf vss vss nmos_slvt l=20n nfin=2 $ restores the dynamic output, drives 5 fins
Nfbnp1 fbn_s1 qr vdd vdd pmos_slvt l=20n nfin=3 $ two-high pull-up
Nfbnp2 fbn qf fbn_s1 vdd pmos_slvt l=20n nfin=3 $ two-high pull-up
Nfbnn1 fbn qr vss vss nmos_slvt l=20n nfin=2 $ pulls down fast for the rising fb
Nfbnn2 fbn qf vss vss nmos_slvt l=20n nfin=2 $ pulls down fast for the rising fb

* output gate, fb held low by hold
Nfbp1 fb_s1 fbn vdd vdd pmos_slvt l=20n nfin=4 $ two-high, sharp rising fb into 2 fF
Nfbp2 fb hold fb_s1 vdd pmos_slvt l=20n nfin=4 $ two-high, sharp rising fb into 2 fF
Nfbn1 fb fbn vss vss nmos_slvt l=20n nfin=2 $ holds fb low against the route
Nfbn2 fb hold vss vss nmos_slvt l=20n nfin=2 $ holds fb low against the route

* wire load
Cwckb ckb vss {0.15f*wire_scale}
Cwck ck vss {0.15f*wire_scale}
Cwndiv1b ndiv1b vss {0.15f*wire_scale}
Cwsel6_s1 sel6_s1 vss {0.15f*wire_scale}
Cwsel6 sel6 vss {0.15f*wire_scale}
Cwsel7to9 sel7to9 vss {0.15f*wire_scale}
Cwsel8_s1 sel8_s1 vss {0.15f*wire_scale}
Cwsel8 sel8 vss {0.15f*wire_scale}
Cwsel9b sel9b vss {0.15f*wire_scale}
Cwsel9b_s1 sel9b_s1 vss {0.15f*wire_scale}
Cwsel9 sel9 vss {0.15f*wire_scale}
Cwsel78_s1 sel78_s1 vss {0.15f*wire_scale}
Cwsel78 sel78 vss {0.15f*wire_scale}
Cwholdb holdb vss {0.15f*wire_scale}
Cwxf1_s xf1_s vss {0.15f*wire_scale}
Cwd1 d1 vss {0.15f*wire_scale}
Cwxf1 xf1 vss {0.15f*wire_scale}
Cwyf1 yf1 vss {0.15f*wire_scale}
Cwyf1_s yf1_s vss {0.15f*wire_scale}
Cwqb1 qb1 vss {0.15f*wire_scale}
Cwqb1_s qb1_s vss {0.15f*wire_scale}
Cwq1 q1 vss {0.15f*wire_scale}
Cwxf2_s xf2_s vss {0.15f*wire_scale}
Cwxf2 xf2 vss {0.15f*wire_scale}
Cwyf2 yf2 vss {0.15f*wire_scale}
Cwyf2_s yf2_s vss {0.15f*wire_scale}
Cwqb2 qb2 vss {0.15f*wire_scale}
Cwqb2_s qb2_s vss {0.15f*wire_scale}
Cwq2 q2 vss {0.15f*wire_scale}
Cwxf3_s xf3_s vss {0.15f*wire_scale}
Cwxf3 xf3 vss {0.15f*wire_scale}
Cwyf3 yf3 vss {0.15f*wire_scale}
Cwyf3_s yf3_s vss {0.15f*wire_scale}
Cwqb3 qb3 vss {0.15f*wire_scale}
Cwqb3_s qb3_s vss {0.15f*wire_scale}
Cwq3 q3 vss {0.15f*wire_scale}
Cwxf4_s xf4_s vss {0.15f*wire_scale}
Cwxf4 xf4 vss {0.15f*wire_scale}
Cwyf4 yf4 vss {0.15f*wire_scale}
Cwyf4_s yf4_s vss {0.15f*wire_scale}
Cwqb4 qb4 vss {0.15f*wire_scale}
Cwqb4_s qb4_s vss {0.15f*wire_scale}
Cwq4 q4 vss {0.15f*wire_scale}
Cwxf5_s xf5_s vss {0.15f*wire_scale}
Cwxf5 xf5 vss {0.15f*wire_scale}
Cwyf5 yf5 vss {0.15f*wire_scale}
Cwyf5_s yf5_s vss {0.15f*wire_scale}
Cwqb5 qb5 vss {0.15f*wire_scale}
Cwqb5_s qb5_s vss {0.15f*wire_scale}
Cwq5 q5 vss {0.15f*wire_scale}
Cwnq1 nq1 vss {0.15f*wire_scale}
Cwnq2 nq2 vss {0.15f*wire_scale}
Cwnq3 nq3 vss {0.15f*wire_scale}
Cwnq4 nq4 vss {0.15f*wire_scale}
Cwt1 t1 vss {0.15f*wire_scale}
Cwt1_s1 t1_s1 vss {0.15f*wire_scale}
Cwt2 t2 vss {0.15f*wire_scale}
Cwt2_s1 t2_s1 vss {0.15f*wire_scale}
Cwt3 t3 vss {0.15f*wire_scale}
Cwt3_s1 t3_s1 vss {0.15f*wire_scale}
Cwt3_s2 t3_s2 vss {0.15f*wire_scale}
Cwt4 t4 vss {0.15f*wire_scale}
Cwt4_s1 t4_s1 vss {0.15f*wire_scale}
Cwt4_s2 t4_s2 vss {0.15f*wire_scale}
Cwt5 t5 vss {0.15f*wire_scale}
Cwt5_s1 t5_s1 vss {0.15f*wire_scale}
Cwt5_s2 t5_s2 vss {0.15f*wire_scale}
Cwta ta vss {0.15f*wire_scale}
Cwta_s1 ta_s1 vss {0.15f*wire_scale}
Cwta_s2 ta_s2 vss {0.15f*wire_scale}
Cwtb tb vss {0.15f*wire_scale}
Cwtb_s1 tb_s1 vss {0.15f*wire_scale}
Cwtb_s2 tb_s2 vss {0.15f*wire_scale}
Cwd1_s1 d1_s1 vss {0.15f*wire_scale}
Cwlast6 last6 vss {0.15f*wire_scale}
Cwlast6_s1 last6_s1 vss {0.15f*wire_scale}
Cwlast6_s2 last6_s2 vss {0.15f*wire_scale}
Cwlast78 last78 vss {0.15f*wire_scale}
Cwlast78_s1 last78_s1 vss {0.15f*wire_scale}
Cwlast78_s2 last78_s2 vss {0.15f*wire_scale}
Cwlast9 last9 vss {0.15f*wire_scale}
Cwlast9_s1 last9_s1 vss {0.15f*wire_scale}
Cwlast9_s2 last9_s2 vss {0.15f*wire_scale}
Cwdfb dfb vss {0.15f*wire_scale}
Cwdfb_s1 dfb_s1 vss {0.15f*wire_scale}
Cwdfb_s2 dfb_s2 vss {0.15f*wire_scale}
Cwxe_s xe_s vss {0.15f*wire_scale}
Cwxe xe vss {0.15f*wire_scale}
Cwye ye vss {0.15f*wire_scale}
Cwye_s ye_s vss {0.15f*wire_scale}
Cwqbe qbe vss {0.15f*wire_scale}
Cwqbe_s qbe_s vss {0.15f*wire_scale}
Cwqe qe vss {0.15f*wire_scale}
Cwnqe nqe vss {0.15f*wire_scale}
Cwckn ckn vss {0.15f*wire_scale}
Cwrela rela vss {0.15f*wire_scale}
Cwrela_s1 rela_s1 vss {0.15f*wire_scale}
Cwrela_s2 rela_s2 vss {0.15f*wire_scale}
Cwrelb_s1 relb_s1 vss {0.15f*wire_scale}
Cwrelb relb vss {0.15f*wire_scale}
Cwxh_s xh_s vss {0.15f*wire_scale}
Cwxh xh vss {0.15f*wire_scale}
Cwyh yh vss {0.15f*wire_scale}
Cwyh_s yh_s vss {0.15f*wire_scale}
Cwqbh qbh vss {0.15f*wire_scale}
Cwqbh_s qbh_s vss {0.15f*wire_scale}
Cwh h vss {0.15f*wire_scale}
Cwrise_set_s1 rise_set_s1 vss {0.15f*wire_scale}
Cwrise_set rise_set vss {0.15f*wire_scale}
Cwrise_first_s1 rise_first_s1 vss {0.15f*wire_scale}
Cwrise_first rise_first vss {0.15f*wire_scale}
Cwrise_firstb rise_firstb vss {0.15f*wire_scale}
Cwrise_firstb_s1 rise_firstb_s1 vss {0.15f*wire_scale}
Cwdr_s1 dr_s1 vss {0.15f*wire_scale}
Cwdr dr vss {0.15f*wire_scale}
Cwdf_s1 df_s1 vss {0.15f*wire_scale}
Cwdf df vss {0.15f*wire_scale}
Cwxr_s xr_s vss {0.15f*wire_scale}
Cwxr xr vss {0.15f*wire_scale}
Cwyr yr vss {0.15f*wire_scale}
Cwyr_s yr_s vss {0.15f*wire_scale}
Cwqbr qbr vss {0.15f*wire_scale}
Cwqbr_s qbr_s vss {0.15f*wire_scale}
Cwqr qr vss {0.15f*wire_scale}
Cwxf_s xf_s vss {0.15f*wire_scale}
Cwxf xf vss {0.15f*wire_scale}
Cwyf yf vss {0.15f*wire_scale}
Cwyf_s yf_s vss {0.15f*wire_scale}
Cwqbf qbf vss {0.15f*wire_scale}
Cwqbf_s qbf_s vss {0.15f*wire_scale}
Cwqf qf vss {0.15f*wire_scale}
Cwfbn_s1 fbn_s1 vss {0.15f*wire_scale}
Cwfbn fbn vss {0.15f*wire_scale}
Cwfb_s1 fb_s1 vss {0.15f*wire_scale}

.ends divn
