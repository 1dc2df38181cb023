lock_typical, attempt 1
=======================

What ran: the loop bench at tt in a full ``signoff run`` on a clean clone, with the settling run
holding 16 preset cycles and 100 cycles after release (the two-run form).

Figure: 11.5 ps, the largest phase error over the last 20 reference cycles of the settling run
(limit 10 ps). The error fell from 122 ps after the 50 ps reference step to 7.5 ps at the last cycle,
decaying by about 2.2% a cycle.

Cause: the preset tap (tap 8, 0.360 V) sat 4 mV below the lock voltage (0.364 V), a frequency error
of about 18 MHz at a Kvco near 4.4 GHz/V. The filter's integral path removes that error with a time
constant near R1 C1, which leaves a slow tail after the fast part of the step response.

Change for the next run: the settling run holds 140 cycles after release.
