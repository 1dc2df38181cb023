pump_mismatch, attempt 3
========================

What changed: the sense resistor and the dump capacitor are switched with the trim bits, so resistance
times Icp stays between 0.40 and 0.54 V and resistance times Cdump between 12 and 16 ns at every code
(50 kOhm and 240 fF fixed, each bit adding a resistor and a capacitor in proportion to its current). A
zero resistor of 2.2 kOhm in series with the 8 pF capacitor, behind the follower, puts a zero near that
pole. Every steering switch and its dummy is a transmission gate. The bench's EA2 piece reads the
sense resistance at each code.

What ran: nominal decks of one point each from the bench's own netlist (a driver outside the
repository) for every variant, then the pump bench of 1fd3cf0 (10 threshold-mismatch seeds and a run
without mismatch) through ``signoff sim`` at tt, ss and ff and both wire scales, by hand, and seeds 1
to 30 at ss, wire_scale 1.

=========  ==========  ===============  ===================  ========  ============  ========
Corner     Figure, %   Worst point      Without mismatch, %  Unstable  Least margin  Start, us
=========  ==========  ===============  ===================  ========  ============  ========
tt         0.986       icp 0, 0.4 V     +0.509               0         71.8 deg      0.169
tt wire2x  1.127       icp 0, 0.4 V     +0.483               0         71.8 deg      0.168
ss         1.551       icp 31, 0.5 V    -0.023               0         87.1 deg      0.503
ss wire2x  1.811       icp 0, 0.5 V     +0.410               0         87.0 deg      0.504
ff         0.997       icp 0, 0.4 V     +0.022               0         51.1 deg      0.113
ff wire2x  0.963       icp 0, 0.4 V     +0.133               0         51.0 deg      0.112
ss, 30     1.715       icp 0, 0.3 V     -0.723               2         82.5 deg
=========  ==========  ===============  ===================  ========  ============  ========

Pieces at the worst point, three sigma in % (sources, EA1, EA2): 0.26, 0.08, 0.53 at tt; 0.63, 1.18,
0.04 at ss; 0.50, 0.17, 0.70 at ff. The currents came out 0.3 to 0.9% higher than with NMOS or PMOS
switches alone (icp 16: 24.33 against 24.10 uA at tt), and ``icp_r1_v`` about 1% higher.

The variants on the way, each judged first without mismatch at the corner that limits it:

=============================================  ==============================================================
Variant                                        Result
=============================================  ==============================================================
Cdump 1 pF                                     -0.51% at icp 31 and 0.5 V (tt), EA2 13.8 deg at ff
Cdump 1 pF, Rz 3, 6 or 12 kOhm                 EA2 26.0, -18.7, -85.9 deg at ff
Switched, 0.6 V and 12 fF/uA                   EA2 48.9 deg at ff, -0.81% (tt)
Switched, 0.8 V and 5 fF/uA                    52.2 deg, -1.07%
Switched, 0.6 V and 30 fF/uA, 4-fin switches   48.3 deg, -0.88%: the capacitors came in after the pulse
The same with 16 fins for every 30 fF          48.7 deg, -0.54%
The same with Cc 10 pF and Rz 1.8 kOhm         59.3 deg. Bench: 1.151 / 1.756 / 1.071% at tt / ss / ff,
                                               but seed 2 at ss rode 2.5 mV after a code step (unstable)
Cc 8 pF and Rz 2.2 kOhm                        Bench 1.193 / 1.797 / 1.099%, and 2.329% at ss with doubled
                                               wire loads (-1.21% without mismatch at 0.4 to 0.5 V)
rvt mirrors in the amplifier                   EA2 offset at ss 1.34 to -0.38 mV, but -0.89% at icp 31
                                               and 0.5 V (ss), not kept
DN switches as transmission gates              ss with doubled wire loads -0.29 to +0.31% at 0.5 V
All switches as transmission gates             kept (table above)
=============================================  ==============================================================

Cause: EA2's loop gain went as the sense resistance times Icp, so a fixed resistor large enough for
icp 0 put EA2's crossover too high at icp 31, and the Rsense times Cdump pole sat inside that loop.
Scaling both with the code keeps the crossover and the pole where they are at every code, and icp 0
gets 50 kOhm against 30 (Rsense times Icp 0.40 V against 0.23 V). At ss with doubled wire loads the NMOS DN switch had
under 0.2 V of gate drive at 0.4 to 0.5 V, and the pump lost charge there. Transmission gates carry the
current at both ends of the range.

Open after this attempt: in the 30-seed sweep at ss, seeds 11 and 15 still move 2.1 mV in the 100 ns
before the pulses after a code step at 0.5 V, against the ripple test's 2 mV. A faster amplifier
settles them but takes EA2's margin at ff under about 50 deg.
