pump_mismatch, attempt 2
========================

What changed: EA2's Miller capacitor is driven through a source follower on the amplifier's output
(8 pF, no zero resistor), in both amplifiers, so no seed's loop has a zero in the right half-plane.
The bench takes each pulse's charge over 95 ns instead of 1.5 ns, judges every seed's EA2 loop by an
.ac loop gain, and counts an unstable seed apart from the mismatch.

What ran: the pump bench of c36c903 (10 threshold-mismatch seeds and a run without mismatch, icp 0, 16
and 31, vctrl 0.2, 0.3, 0.4 and 0.5 V) through ``signoff sim`` at tt, ss and ff and both wire scales,
by hand; 284b5c6 changes only how a record's repeated time points are read. The 30-seed set at tt ran
on 284b5c6.

=========  ==========  ===============  ======================  ========  ===============
Corner     Figure, %   Worst point      Without mismatch, %     Unstable  Least margin
=========  ==========  ===============  ======================  ========  ===============
tt         2.174       icp 0, 0.2 V     +0.748                  0         80.1 deg
tt wire2x  2.189       icp 31, 0.5 V    -1.628                  0         79.9 deg
ss         3.104       icp 0, 0.5 V     -1.383                  0         82.3 deg
ss wire2x  3.507       icp 0, 0.5 V     -1.860                  0         82.2 deg
ff         2.615       icp 31, 0.5 V    -1.823                  0         59.5 deg
ff wire2x  2.544       icp 31, 0.5 V    -1.827                  0         59.2 deg
tt, 30     2.261                                                0         79.1 deg
=========  ==========  ===============  ======================  ========  ===============

Pieces at the worst point, three sigma in %: sources 0.50, EA1 0.14 and EA2 1.39 at tt; 0.37, 0.60 and
1.41 at ss; 0.56, 0.50 and 0.22 at ff.

Cause: the loop is stable now, and what is left is mostly systematic. At icp 0 and 0.2 V EA2's own input
offset (1.66 mV over the 30 kOhm sense resistor, 55 nA) is 0.7% of the 7.8 uA current. At icp 31 and
0.5 V the pump loses 1.3 to 1.8% while dump moves during a pulse (a 1 pF dump capacitor brings it to
-0.51%, but leaves EA2 7.5 deg at ff). EA2's sense error adds about 1.4% at three sigma at tt and ss.
A 60 kOhm sense resistor halves that piece but left EA2 42.5 deg at ff (5 seeds).

Change for the next attempt: a sense path with more gain ahead of EA2 that does not load its loop (for
example a gain stage on the sense resistor, with EA2's crossover held by its own capacitor), and dump
held closer to vctrl during a pulse by a faster EA1 rather than a larger capacitor.
