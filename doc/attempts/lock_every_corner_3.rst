lock_every_corner, attempt 3
============================

What ran: the loop bench at tt, ss and ff in the full ``signoff run`` of 2026-12-21 (commit e1bf026) on a
clean clone, in the two-run form.

Change since attempt 2: the settling run lasts at least 130 reference cycles. At ff in attempt 2 the
transistor loop's phase error was still falling as exp(-n / 31) at the run's end, cycle 118, 20 cycles
past the model's 98, and its largest value over the last 20 cycles was 10.17 ps. The same run held
6.52 ps at cycle 111, which is where the last 20 cycles of a 130-cycle run begin. tt and ss already ran
170 and 228 cycles, so their runs are unchanged.

Figures (largest phase error over the last 20 reference cycles, limit 10 ps):

FIGURES

The cause of the slow settling is still the preset's quantisation (FL-3): a tap prediction through the
counts at taps 0, 7 and 15, or a finer preset, would shorten every settling run.
