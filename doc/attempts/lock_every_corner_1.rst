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
  run was cut at 200 to keep CI inside its time. Its mean error over those 20 cycles was -11.5 ps, a
  static phase error that the model (7.0 ps after the lock flag at ss) does not show, so the cut alone
  does not explain the miss.
- ff: no figure. The settling run's own operating point at -40 C fails, even when started from the
  voltages of a DC sweep of temperature as ``.nodeset``.

Causes: the preset's 20 mV tap leaves up to 12 mV of offset, which the loop's slow pole takes some 200
cycles to remove (design review FL-3); the static error at ss is not yet explained (candidates: leakage
of the preset switches into the filter with the ladder off at 125 C, and the pump's charge at zero
offset); the ff operating point is a simulator failure at -40 C.

Change for the next attempt: a finer preset or a quadratic tap prediction, a measurement of the filter
leakage at ss with the ladder off, and a settling-run start at ff from a solved operating point.
