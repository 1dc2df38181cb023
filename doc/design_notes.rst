Design notes
============

Each note below is a failure met while building BOWRIQ, with its cause and the fix that was kept.
Figures name the run that made them. All of them come from schematic simulations (no layout is drawn
on this kit) at wire_scale 1 unless a note says otherwise.

Simulator
---------

**Time step collapses around the PFD.** Transient runs with a maximum step of 10 or 20 ps stopped
with "timestep too small" at a reference edge, in the PFD alone and in the loop. The cause is
ngspice's default charge tolerance (``chgtol`` = 1e-14 C), which is larger than the whole charge of a
7 nm node (1 fF at 0.7 V is 7e-16 C), so the truncation-error estimate lets the step grow far too
long and Newton then fails. We set ``chgtol=1e-17`` for every run, in the ``[spice]`` options of the
sign-off configuration. A 20 ns PFD run then takes 1,148 steps with a 20 ps limit, against 20,026 at a
1 ps limit, with the same result.

Charge pump and amplifiers
--------------------------

These come from the pump's own design benches at tt, ss and ff (schematic, wire_scale 1), which are
development decks outside the repository. The pump bench with mismatch seeds is still to be written.

**Floating dummy sources.** The dummy switches of the glitch-suppressed pump have floating sources, and
the operating point failed because the models give such a node no leakage path. Each dummy source is
now held at its own drain through 100 MOhm times res_scale, which carries no current in operation.

**Trim stack left floating.** Switching both devices of a trim unit off left the middle node of the
stack floating, and the operating point failed at ff (-40 C). Only the lower device is switched now,
and the upper gate stays on the mirror line.

**Amplifier gain reversed near the rail.** With deep degeneration or slvt mirrors the error amplifier's
gain changed sign with its inputs near 0 V, so the pump latched with the dump node at vss and UP off.
The slvt diodes also sat below saturation at ss and gave 6 to 8 mV of offset. The mirrors are now lvt
and stacked, and the second stage runs at about 15 uA so that EA1 lifts its output above the dump node
from that state.

**Offset from one-fin bias devices.** One-fin tails and bias diodes dominated the amplifier offset. The
tails are now 16 fins and the bias diode 64, which gives a sigma of 0.82 to 0.85 mV over 20 seeds at tt.

**EA2 loop rang.** The UP-current loop through EA2 rang near 330 MHz (16 to 24% overshoot at ff, icp
31), because the pump's gain (gm of the UP source times the 20 kOhm sense resistor, about 20) makes that
loop much faster than EA1's with the same amplifier. Cc of 12 pF with a 3 kOhm zero resistor settles a
2 uA step in 14 to 84 ns with at most 5.7% overshoot.

**EA2 inputs swapped at the top level.** With EA2's inputs the other way round the pump latched at the
operating point (vbp_up at 0.70 V, UP off, dump at 0.03 V). The top level now has EA2's positive input
on dump and its negative input on EA1's output.

Whole loop
----------

**Cost of the whole transistor deck.** Before the loop bench was settled, one open-loop run of the
whole pll on transistors (about 1,100 FinFETs with the kit cells around it) was timed at tt: 2,609
time steps of at most 2 ps for 4 ns took 65 s, or 25 ms a step, with the other block benches running
on the same machine. Settling from the preset takes about 0.5 us, which is some 300,000 steps at 50
points a ring cycle, so one run would need about two hours a corner. The loop bench therefore uses the
two-run form. A settling run keeps the bias, preset ladder, PFD, pump, amplifiers and filter on
transistors and replaces the ring and both dividers by a behavioural model fitted at that corner
(frequency against vtune through three transistor points, and the divider's latency from hold). A
second run then puts the whole pll on transistors for 18 reference cycles, started in lock from the
settled filter, to show the count and the sign of a correction.

**No operating point with the feedback divider in place.** With ``divn`` in the whole pll, ngspice's
operating point fails after gmin and source stepping, although every block converges on its own and
the pll converges without ``divn``. The transistor runs therefore start with ``uic`` from the operating
point of the pll without its clock blocks, with the filter nodes held at the wanted voltage, while the
ring and dividers start from rest (the ring with a kick on ck and ckb).

