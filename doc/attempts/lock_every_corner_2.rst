lock_every_corner, attempt 2
============================

What ran: the loop bench at tt, ss and ff in the full ``signoff run`` of 2026-12-21 (commit dca4a49) on a
clean clone, in the two-run form. At tt and ss the bench stopped after its simulations in the spur
window's bookkeeping (fixed in 18147ac); their figures come from that run's saved decks and logs read
again by the fixed bench, without ngspice. ff ran to its end.

Changes since attempt 1: the settling run starts with preset_en low from an operating point with the
filter held at the tap (the ladder on had stopped the DC sweep of temperature at ff), runs again with a
10 ps step limit where the 20 ps limit stops with "timestep too small" (ff), and ends 20 cycles past the
model's settling time, at most 240 cycles.

Figures (largest phase error over the last 20 reference cycles, limit 10 ps):

- tt: 6.75 ps, met. Tap 6 for a fitted lock voltage of 0.327 V; 150 cycles predicted, 170 run.
- ss: 8.86 ps, met. Tap 6 for 0.292 V, 12 mV off; 208 predicted, 228 run.
- ff: 10.17 ps, not met. Tap 8 for 0.370 V, 8.4 mV off; 98 predicted, 118 run; mean over the last 20
  cycles -7.32 ps. The model agrees with the run to 12.4% on the step response, but at ff the
  transistor loop's tail is a little slower than the model's, so the run ends just before it holds
  10 ps.

Cause: the preset's 20 mV tap and its straight-line prediction leave up to 12 mV of offset, which the
loop's slow pole takes 100 to 210 cycles to remove (design review FL-3); the run ends as soon as the
model expects 20 locked cycles.

Change for the next attempt: a tap prediction through the counts at taps 0, 7 and 15, or a finer
preset, so that every corner starts within a few mV and the settling runs shorten.
