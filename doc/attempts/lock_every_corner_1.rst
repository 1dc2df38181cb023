lock_every_corner, attempt 1
============================

What ran: the loop bench at tt, ss and ff in the full ``signoff run`` of 2026-12-21 (commit 23cc543) on
a clean clone, in the two-run form: a settling run with the ring and dividers behavioural (fitted to
the settled ring at that corner) and everything else on transistors, from the preset tap through
release and a 50 ps reference step.

Figures (largest phase error over the last 20 reference cycles, limit 10 ps):

- tt: 4.40 ps, met. Tap 6 for a lock voltage of 0.327 V; the model predicted 150 cycles to hold
  10 ps and the run held 190.
- ss: 13.07 ps. Tap 6 for a lock voltage of 0.292 V, 12 mV off; the model predicted 208 cycles and the
  run was cut at 200 to keep CI inside its time. Its error was still the loop's slow tail, decaying
  by about 1.4% a cycle from -14.0 ps 25 cycles before the end to -10.03 ps at the last cycle, so the
  mean of -11.5 ps over the last 20 cycles is that tail, not a static error; the cut explains the miss.
  The filter's leakage at ss with the ladder off was checked apart: under 0.25 nA into each node
  (operating point of the pll without its clock blocks, filter held at 0.292 V).
- ff: no figure. The settling run's own operating point at -40 C fails, even when started from the
  voltages of a DC sweep of temperature as ``.nodeset``.

Causes: the preset's 20 mV tap leaves up to 12 mV of offset, which the loop's slow pole takes some 200
cycles to remove (design review FL-3), past the run's 200-cycle cut at ss; the ff operating point is a
simulator failure at -40 C.

Change for the next attempt: a finer preset or a quadratic tap prediction, so that the settling run
fits inside its cut, and a settling-run start at ff from a solved operating point.
