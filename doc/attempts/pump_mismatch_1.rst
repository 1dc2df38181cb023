pump_mismatch, attempt 1
========================

What ran: the pump bench of 63ca764 (30 threshold-mismatch seeds and a run without mismatch, icp 0, 16
and 31, vctrl 0.2, 0.3, 0.4 and 0.5 V) through ``signoff sim`` at tt, ss and ff and both wire scales, by
hand. The wire_scale 1 runs at tt and ff were made with ``python3 benches/pump.py`` in the environment
that ``signoff sim`` had set, after a first run was stopped. The bench is not in the whole sign-off run
yet, for its cost (20 to 35 CPU-minutes a corner and wire scale).

Figures (``mismatch_pct``, the larger of the worst seed and the mean's size plus three sigma over the
range, limit 2%):

=========  ==========  ===============  ======================  ========================
Corner     Figure, %   Worst point      Without mismatch, %     Points not settled
=========  ==========  ===============  ======================  ========================
tt         25.89       icp 31, 0.3 V    -0.56                   20 (seeds 15, 24)
tt wire2x  26.20       icp 31, 0.3 V    -0.67                   19
ss         2.99        icp 0, 0.5 V     -1.09                   4
ss wire2x  3.57        icp 0, 0.5 V     -1.57                   4
ff         31.75       icp 31, 0.4 V    -0.97                   36 (six seeds)
ff wire2x  27.17       icp 31, 0.4 V    -1.06                   35
=========  ==========  ===============  ======================  ========================

Cause: with mismatch, the UP-current loop through EA2 oscillates near 8.5 MHz for some seeds at icp 16
and 31 (up to 250 mV peak to peak on the dump node), which is the mode that the dump capacitor and the
sense resistor add to that loop. Where nothing oscillates (ss), the pump is about 1.1 to 1.6% off without
mismatch at 0.5 V and EA2's sense error adds 1.38% at three sigma at icp 0.

Change for the next attempt: EA2's compensation made to hold its margin over the amplifier's gain
spread with mismatch (a lower-gain sense path or a dominant pole on vbp_up), and the systematic error at
the range's top end taken out of the UP source's headroom.
