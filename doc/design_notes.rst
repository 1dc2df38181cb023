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

The first notes come from the pump's own design decks at tt, ss and ff (schematic, wire_scale 1), which
are outside the repository. Later ones name the pump bench run that showed them.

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

**Trim range against the ring's gain.** The ring's gain at 6.4 GHz came out at 2.8 to 6.2 GHz/V over the
corners, against the plan's 2.5. Holding Icp times Kvco over N at the plan's value then needs about 16 to
33 uA, and the first range, (16 + icp) times 1.25 uA, put ff below code 0. The pump gives
(8 + icp) times 1.0 uA at tt now, 8 to 39 uA: the reference diode is 20 fins (0.5 uA a fin) and the fixed
part 8 fins a half. The logic sets icp = K / d - 8 from the gain count d.

**Long pulses starved by the dump node.** While one source steers to vctrl, the other alone pulls on the
dump node, whose 33 fF moved 43 mV in 60 ps at icp 16 (tt). The pulse current sagged from 28 to 21 uA,
slopes over 60 ps came out 8% below the DC current and UP and DN differed by 1.9%. A 1 pF capacitor
restored the currents but rang the EA2 loop at about 8 MHz with 17% overshoot, because the sense
resistor and the dump capacitance add a pole to that loop. Cdump was set to 0.1 pF and Rsense to 30 kOhm: -0.68%
at 60 ps at tt, icp 16, and EA2 overshoots at most 9.0% (tt, icp 31).

**Static fb offsets upset EA2.** A fixed offset leaves one source on vctrl for longer every cycle, and
EA2 moves the UP current (about 2.4% at 60 ps) until the dump node again gets no net current. The pump
measurement therefore alternates +60 and -60 ps with a zero cycle after each, after a warm-up period, so
every measured cycle has the same history.

**Kit cells stop trapezoidal runs.** Pump decks stopped with "timestep too small" at the kit inverter's
internal drain node (``xref_drive.n_m0_d``) whenever the step could grow past about 5 ps. Damping
(xmu 0.3 and 0.4), vntol and itl4 helped only in some cases. Second-order Gear with a 20 ps limit ran
every case, within 0.2% on the currents and 0.14 points on mismatch of a 2 ps trapezoidal run.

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
the pll converges without ``divn``. The transistor runs therefore take the operating point of the pll
without its clock blocks, with the filter nodes held at the wanted voltage, and give it with the
filter, the ring's tail bias and its clock pair to the whole pll as ``.ic`` cards. They started with
``uic`` at first; they now start without it (see *Transistor run not locked at its start* below), and
ngspice, holding every named node, solves the dividers and the models' internal nodes at tt and at ff.

**Divider latency read before the counter flushed.** The loop bench measured the divider's latency from
a hold released 0.8 ns into a run that starts from rest, before the counter had flushed, so the first
fb edge came at the release and the latency read -2.49 ns. The transistor run then released hold a
whole cycle late and did not start in lock (the CI run of the first loop). Hold is now released 2 ns
in, and a latency outside 0 to a quarter of a reference period fails the bench.

**Transistor run not locked at its start.** In the full run of 23cc543 the transistor run's ring came
within 0.1% of the fit wherever it ran, yet its phase error before the step was 11.8 ps at tt and
9.8 ps at ss, so no four cycles stayed within 3 ps and neither spur nor power was measured. Two causes
were found. First, the run started with ``uic``: the first deck of that run at tt, run again to 30 ns
with the filter traced (development run), showed vc1 falling from 327.0 to 324.4 mV in the first 50 ps
while vctrl rose to 338 mV. The internal nodes of the 1,536-fin vc1 switch and its 1,600- and 1,376-fin
dummies start at zero under ``uic`` and draw about 60 fC from C1; vtune then followed vc1 1.8 mV low and
the ring ran 0.14% slow, 4.4 ps a cycle. The same deck with its ``.ic`` cards kept and ``uic`` dropped
converged at tt and at ff (ngspice holds every named node and solves the dividers and the internal
nodes), held vc1, vctrl and vtune within 2 uV over 13 ns, and ran the ring at 156.27 ps a cycle at tt.
Second, the reference's PWL edges were put on the fb edges of the first run, but the ref pin crosses
half supply a kit inverter's delay later: with the clean start, the transistor run at ss (in a full run
of ce1803b, stopped once that run had shown it) began 8.6 ps off and stayed between -8.6 and -9.6 ps through its six locked cycles. The bench now measures
that delay in a small deck of the driver and the PFD's input (``reference_driver_ps``: 8.53 ps at ss
and 5.39 ps at ff in development runs, the same in the full run of dca4a49) and leads the edges by it.

**Settling run at ff stops at a step limit.** With the start above, the settling run at ff converged
but stopped 9 ns after release with "timestep too small" at the reference driver, after singular-matrix
warnings on the internal drain nodes of the vc1 PMOS dummy and a PFD gate-load device, both devices
whose drain and source are one node (development run of the CI deck, and the same in the stopped full
run of ce1803b, where the 10 ps run below went on past that point). The same deck with a 10 ps step limit, or with gear integration, ran through that point to
80 ns; ``pivtol`` of 1e-20 did not, and ``rshunt`` of 1e12 or ``reltol`` of 3e-4 lost the operating
point. The bench keeps the 20 ps limit, which tt and ss need for their time, and runs the deck again
with 10 ps where ngspice stops with "timestep too small"; it prints a line when it does. At -40 C the
20 ps run has stopped that way in every run since (the full run of 9ddd496 and the loop benches at ff by
hand), and the failed run cost time on what is now the sign-off's longest bench (6,241 s at ff by hand
for ae517f3, 62 minutes of it the 10 ps run), so at -40 C the run starts at 10 ps.

**Bench limits under a full run.** With eight benches on eight cores, the PFD bench's ten runs did not
finish in its 10-minute limit, although they take under 4 minutes alone. It has 30 minutes now.

**The whole run passed CI's two hours.** CI of 0b0d817 stopped at its 7,200 s limit before
``signoff run`` printed a verdict. The loop bench at ss alone needed more: its ring table took 1,300 s
and its settling run (227 cycles at ss) some 5,000 s at about 44 ms a time step with eight benches on
the machine (full run of e1bf026, which that bench did not finish). Four changes cut it. The preset
ladder's one-hot decode was half of every settling step (see *The preset decode cost half of every
settling step*); the ring table sweeps each tap on its own, side by side, where one sweep waited out a
0.15 V vtune step twice in every band (168 ns of ring time at tt, now three sweeps of about 50 ns); the
loop bench, which runs the logic at N = 16 alone, sweeps every band at tap 7 only and then its chosen
band at taps 0 and 15; and every ring sweep settles its first point for 14 ns, not 20, since the stiffer
ring bias settles within 0.01% by 9 ns at ss. The ring bench at wire_scale 2 runs only the points of
its rows (0.2 and 0.5 V in every band), 80 ns of ring time against 136. With the first two changes the
six loop runs, side by side on the machine with 10 to 24 ngspice processes, took 3,479 to 4,579 s, the
loop bench at ss 4,500 s (development runs of 7736702 through ``signoff sim``).

The full run of f4eae32 through ``.ci/run`` on a clean clone, with nothing else on the machine, took
2,934 s in all, against 6,493 s for the CI of 3e7a8e6. Its longest bench was the loop bench at ff
(2,566 s), and the whole transistor deck cost 29 to 39 ms a time step, against 67 to 96 ms in the full
run of 9ddd496, which shared the machine with development runs from 50 minutes in. The preset from three
counts took 20 cycles off the settling run at ss, and the jitter estimate's two ring runs are 4 ns
shorter than before, which together account for only a few minutes of the difference. We have not
found what else made the CI of 3e7a8e6 slow.

**Lock error at tt on ring_ref.** The loop bench at tt by hand on 1fc4917 met every loop row but
lock_typical: the logic chose tap 9, 10.5 mV from the fitted lock voltage, the model held 10 ps from
cycle 157, and the run of 177 cycles still read 13.06 ps over its last 20. In the whole run of 5411237
the settling runs end with a mean error of -7.82, -8.63 and -6.72 ps over their last 20 cycles at tt, ss
and ff, against a static phase error of 1.27, 2.93 and -1.43 ps in the model, and the whole-transistor
run started in lock reads only 1.2 to 2.8 ps. Run until the model
held 5 ps (205, 240 and 150 cycles) the row read 8.75, 9.49 and 7.29 ps, but that cost the whole run its
place inside CI's 120 minutes (8,064 s by hand), so the run is back to 20 cycles past the model's
settling time and both lock rows stay open. In the whole run of 25fd3ab, at that length, the mean over the
last 20 cycles was -11.35 ps at tt (177 cycles) and -11.63 ps at ss (212), against -7.82 and -8.63 ps
after 205 and 240 cycles, so most of it is a tail that is still decaying, slower in the transistor loop
than in the model, and not a static offset. Why the tail is slower is not found yet. One part of the
error is the
settling run's own feedback edge: with the pfd, pump, amplifiers and bias at tt (code 13, vctrl held at
0.370 V, ten cycles at zero offset, by hand), fb driven as the behavioural divider drives it (a tanh edge
through 300 Ohm) gives no net charge with fb 2.56 ps ahead of ref at the pins, and fb through a kit
inverter as the pump bench drives it 0.57 ps ahead, so the behavioural edge alone accounts for about 2 ps.

**Whole run past CI's time.** The whole run of 5411237 took 8,064 s and 60,086 CPU-s, more than the
57,600 CPU-s of 120 minutes on eight cores. The loop bench took 32,522 of them. Its six runs start
behind the ring, pump and quad benches, which come first in the row order, and each ran 3,444 to
6,578 s beside the others. The whole run now leaves out the loop bench with doubled wire loads (10,394
CPU-s, one row) and keeps the shorter settling runs, about 12,400 CPU-s less in all. With the two
schedule changes of the next two notes, the whole run of 25fd3ab took 6,046 s through .ci/run on a clean
clone, with the divider bench at ff stopped at its 45 minutes (below). The bench itself still has to be
made cheaper.

**The settling run's cost a cycle.** The settling deck at tt by hand (band 10, pump code 13, tap 9, on a
machine otherwise idle, 37134d7's parent) takes about 10 s and 800 time steps for each reference cycle
after release, against 17 to 25 CPU-s a cycle in the whole run of 5411237, where eight benches and their
decks shared the cores. About 370 of the steps fall within 200 ps of the rising edges and 315 around the
falling ones, and with ring_ref's clock held still the deck took a third fewer steps, so ring_ref's
switched capacitor sets a third of the cost. A looser
truncation tolerance would take fewer steps, but with trtol at 2, 3 or 7, in trapezoidal or second-order
Gear, and with cshunt 1e-17 or rshunt 1e9 beside trtol 7, every run stopped with "timestep too small" on
the reference driver's inner node at the first falling edge of ref after release, with KLU and with the
default solver; Gear at trtol 1 took 31% more steps. So the deck keeps trapezoidal integration at trtol
1, and two changes go to the schedule instead: the benches of one corner share one settling run of
ring_ref from rest (next note), and decks run at two priorities, which changes no result. In the whole
run of 25fd3ab through .ci/run on a clean clone (6,046 s, against 8,064 s for 5411237), only the loop
bench's settling runs kept the normal priority, and every other deck ran five steps lower. The settling
runs then took 90 to 99% of a core, but the loop bench's transistor runs, at the lower priority, ended up
to 25 minutes after them, and the divider bench at ff, which starts 59 minutes in, ran its low run past
its 30 minutes, went on in Gear and was stopped at its 45, so divider_count had no value at ff. Every deck
of the loop and divider benches now keeps the normal priority, and the rest run five steps lower.

**ring_ref held in the settling and preset decks.** In those two decks the ring is behavioural and reads
vtune alone, so ring_ref's only part in them is the pfd's ib_pfd. They now place ring_ref's held form
(``ring_ref.held_cell``): its output copies, low-pass, bypass and enable devices, with g held by a source
at its settled voltage, and ref_ring still. The loop bench at tt by hand on this change (band 10, code 13,
tap 9, 177 cycles, beside the model bench) gave each cycle's phase error within 0.02 ps of the same bench
on 22f1c4d with the switched block, and the same lock error (13.063 against 13.06 ps), static error,
agreement and preset errors. The settling run took 122,222 time points against 148,100, 51.8 minutes
against about 68, and the preset run 1.7 minutes against 6.1. The transistor run keeps the whole block.

In the whole run of c6f7f0c the settling run at ss wrote three rows at 433.445 ns, the same time to the
ten digits that ngspice prints, after a rejected step, and the loop bench stopped on "time is not
strictly increasing". The loop bench now drops all but the last row of such a run of equal times in the
settling and transistor records, as the pump bench did already (``ngspice.distinct``). Read so, that
run's record gives 12.900 ps over its last 20 cycles (mean -11.621 ps), against 12.91 and -11.63 ps with
the switched block in the whole run of 25fd3ab.

**The bias block held in the settling deck.** The settling deck's subject is the loop, and the bias block
only sets the pump's reference and the two amplifiers' tails, each through a stack of output devices from
vbp or vbpr. The deck now places the block's held form (``bowriq/bias.py``): those stacks, the ties on
their nets and their wire loads, with vbp, vbpr and enb held by sources at the voltages of the deck's own
operating point; 133 of the block's 209 devices go. On c6f7f0c's settling deck at tt cut 10 cycles after
release, by hand, the held form took 214 s against 279 s for the whole block, and gave every cycle's
phase error within 0.007 ps and the filter's end voltages within 0.1 uV. The preset run keeps the whole
block, since its preset_icp_ref row reads the block's output through the preset.
The loop bench at tt by hand on e53325b (band 10, code 13, tap 9, 177 cycles) gave every cycle's phase
error within 0.01 ps of the whole run of c6f7f0c at tt, with the whole block: lock error 13.068 against
13.063 ps, mean -11.350 against -11.348 ps, and the filter's end voltages within 0.07 uV, in 122,166 time
points against 122,222.
In the whole run of b825d7e at ss (212 cycles) every cycle was within 0.023 ps of c6f7f0c's run at ss,
read with ``ngspice.distinct``: lock error 12.911 against 12.900 ps, the filter within 0.16 uV.
At ff (150 cycles, default solver) every cycle was within 0.017 ps: lock error 7.298 against 7.300 ps.
The loop bench there took 5,679, 5,278 and 6,176 s at tt, ss and ff, on a day slower than c6f7f0c's.

**Time-outs on a slow day.** The whole run of b825d7e through .ci/run on a clean clone by hand ran on a
day when the pump bench took 1.0 to 1.4 times its time in the whole run of c6f7f0c. Three benches were
stopped at their time-outs, so their rows had no value there: the ring bench at ff at 60 minutes, in its
3 sigma runs after 32 minutes of its main ring deck; the quad bench at ff with doubled wire loads at 40;
and the model bench at tt at 60, in its jitter estimate. The divider bench at ff started 108 minutes in,
behind the loop and model benches, which held every slot. A time-out is a failure and never a pass; the
model and ring benches now get 90 minutes, quad 60, and pfd, pump and ring_reach 45. That cannot bring
the whole run inside CI's 120 minutes on such a day: only less work can.

**The model bench's ring table.** The model bench measured every band at taps 0, 7 and 15, three sweeps
of 16 points side by side, though the logic counts at tap 7 in its band search and at taps 0 and 15 in
its chosen band alone; in the whole run of c6f7f0c its ring decks took 10,578 s of run time over the
three corners. It now takes the table as the loop bench does: every band at tap 7, the band search at
N = 12, 16 and 18, and the chosen bands at taps 0 and 15 in one sweep, with a band measured once more
where a later run of the logic ends in one not measured yet. On 682720a by hand (tt, ss and ff side by
side, beside the loop bench at tt and the divider bench), against the whole run of 78ff46a, the pump
codes were the same, the lock voltages within 1.3 mV, the lock times within 0.0003 us, the lock phase
errors within 0.007 ps and the jitter estimates within 0.004 ps; the bandwidths moved by up to 0.2% at
tt and ff, and the most at ss read 11.01 against 11.20 MHz, each of the three bands there having taken
its own 0.3 V vtune step within the sweep. The sweep now takes the chosen bands at tap 0 and then at
tap 15, one 0.3 V step. In the whole run of 9d23866 that form gave at ss the most bandwidth 10.76 MHz
and pump codes 24 to 26, and band 11 at N = 16 read 10.55 MHz in the model bench against 10.79 MHz in
the loop bench's two-point sweep of the same band in the same run: the order of a sweep moves the
local gain at the lock voltage by about 2% at ss, inside the rows' 7 to 14 MHz. At tt and ff the whole
run's bandwidths are within 0.3% of 78ff46a's. The model bench took 1,906, 2,307 and 3,028 s there, and
820, 874 and 1,531 CPU-s, the decks it shared with the loop bench of its corner counted in the loop's.

**KLU at ff in the settling and preset decks.** At ff (-40 C) KLU finds no operating point for either deck,
and both run on the default solver, which found it by dynamic gmin stepping (whole run of c6f7f0c). On
c6f7f0c's settling deck at ff cut to 2 ns, by hand, KLU alone gave NaN in its first iteration, and with
noopiter, gminsteps=20, rshunt at 1e9 or 1e12 Ohm, gmin=1e-15, pivrel at 0.1 or 0.5 or pivtol=1e-20 it
went through gmin and source stepping and stopped in the transient operating point with "timestep too
small". The held bias block did not change that. Not found yet; the decks keep the fallback.

**The first run of the transistor chain.** The transistor run waits on two runs of the whole pll from
rest: one that reads the ring's frequency and one from the filter shifted by that frequency's error,
which gives the first fb edge. The first read the ring between release and its first fb edge, 13 ns of
whole-pll time, though only the frequency was used. It now ends at the release with the divider held and
reads the last reference cycle before it (``first_ring_ghz``), and the ring runs 5 ns before release, not
10 ns. On 22f1c4d at tt the ring read 6.40386 GHz over 2.5 to 5 ns and 6.40377 GHz over the cycles after
release at 10 ns, and the change between the window's halves is printed (``first_ring_drift_pct``,
0.0026% at tt). The loop bench at tt by hand then gave the same transistor-run figures to within 0.31 dB
of spur, 0.003 ps of locked error and 0.0012% of fit error, and its chain of three runs took 29 minutes
against 37.

**Shared runs of one deck.** The loop and model benches of a corner each ran the rough ring run, the
table at tap 7, the divider's latency and its operating point, the pump's start and the bypass step,
the same decks to the byte. Each deck now runs once a build: ``ngspice.run`` keys it by its text less
comment lines, with every included file read in place (the corner's header, the bench's cells and the
project's netlists), runs it under build/decks with a lock, and gives each bench that asks a copy of what
it wrote. A run that fails is not kept. The loop and model benches at tt by hand, started together, took
seven decks from each other's runs; the model bench took 961 s and 1,705 CPU-s.

**One settling run of ring_ref a corner.** Each bench took ring_ref's settled state from its own run from
rest, about 50 s alone at tt, in each of the 30 to 40 runs of the whole sign-off. The state is now kept
under build/ring_ref_states, keyed by the settle deck without its include lines, the corner's header and
the netlists of ring_ref and bias; the first bench at a corner runs it under a lock and the others read it.
Two processes at tt by hand gave the same 46 node voltages, one from its run and one from the file.

Phase-frequency detector
------------------------

These come from the PFD bench (``benches/pfd.py``) and from development decks at tt, ss and ff.

**No operating point with dynamic flops.** The first flops left nodes floating at DC and ngspice found
no operating point. The near samplers and the near register are static master-slave flops now, and the
set flops carry keepers on ``up_qb`` and ``up_pre`` (and their DN twins).

**UP stopped pulsing after the first cycle.** The ``up_pre`` keeper was clocked from a delay tap of the
wrong polarity, so it fought the precharge and held the node at 0.49 V. It is clocked from a tap of the
reference's own polarity now.

**near was 1 at +100 ps.** The sampling delay was shorter than clock-to-Q plus the reset pulse. The
delay must be about clock-to-Q plus the reset pulse plus the 20 ps threshold. The lagging input's pulse
is always just the reset pulse, so the same margin sets the threshold for both signs.

**No operating point at ff from stacked fins.** The sampling delay used stacked fins, whose middle nodes
float at -40 C when both fins are off. Inverters loaded by 5 or 6 fins of gate replace them.

**Reset pulse too long.** The keepers stretched the reset pulse to 47 to 51 ps. With regular-Vt one-fin
keepers, a 3-fin reset pull-down and minimum reset delay devices it was 38.7 ps at tt, but still 51.1 ps
at ss and 30.4 ps at ff, outside its own 30 to 50 ps rows.

**Reset pulse wider than the window over the corners.** A reset pulse made of plain gates cannot fit
30 to 50 ps at every corner. An lvt inverter is 1.72 times slower at ss than at ff (slvt 1.63, rvt
1.84), and the window allows only 1.67, so trimming one delay could not fix it. The pulse now comes from
a starved fall of ``reset_b``, fed by a small beta multiplier whose current moves by only 5% over the
corners, and UP and DN are switched off by NOR gates one gate after ``reset`` rises, so the flops' own
reset is no longer part of the pulse. The PFD bench gives 37.8, 37.4 and 39.7 ps at tt, ss and ff, and
39.8, 38.1 and 42.1 ps with doubled wire loads. The bias costs 28 uA (20 uW at tt).

**near threshold followed the corners once the pulse was flat.** The sampling delay must equal
clock-to-Q plus the reset pulse plus the sampler's setup plus the threshold. Once the pulse stopped
scaling, an all-gate chain would have given about 14 ps at ff and 53 ps at ss. The chain now mixes the
same starved stages, each fed a sharp edge by a plain gate, with loaded plain gates. Found by bisection
on the sampler outputs in development decks, the threshold is 21.1, 21.1 and 25.0 ps at tt, ss and ff,
the same for both signs within 0.5 ps.

**Unequal sampler clocks and lagging pulses.** ``ref_late`` drove 10 gate fins and ``fb_late`` 6, which
skewed the near threshold between the two signs. The near register has its own clock buffer now, and
both sampler clocks drive 6 fins. In a single series stack the device nearer the output switches faster,
so the lagging DN pulse was 34.1 ps against 37.4 ps for UP at ss with doubled wire loads. Two stacks of
opposite order make both 36.7 ps.

**No operating point at ff with the reset held.** The middle nodes of the NOR pull-ups float while rst is
held, and ngspice found no operating point at -40 C. 100 MOhm times res_scale from each middle node to
its gate output fixes it and is far too slow to matter within a reference cycle.

**Runt pulses at ss with doubled wire loads.** With 3-fin drivers a 40 ps pulse reached only 0.57 V and
UPB fell 2.5 ps early. The drivers are 4 fins now, the pre-drivers 3 and the pass gate 2n/2p. The skew is
under 1 ps except on the lagging pulse at 10 ps of phase error with doubled wire loads (2.0 ps at ss).

**UPB early.** The pass gate that stands in for an inverter on the UPB side was faster than the inverter,
so UPB crossed 1.8 ps early. With 2 n-fins and 1 p-fin the skew was 0.4 ps at tt.

**PFD bench time.** A 5 ps step limit changes the overlap and skews by under 0.1 ps against 1 ps and runs
about four times faster. The bench takes about 1.5 to 2 minutes a corner alone.

**Reset pulse over the crossings.** The reset and sampling delays were stages starved by the pfd's
own beta multiplier, whose current went as a PTAT quantity over a resistor. The corners hid that, and
at ff with passives at 1.2 the pulse was 64.5 ps with two wrong near decisions (crossings run of
4ef9d6e). The stages now mirror ib_pfd, a 10 uA copy from ring_ref, and load ideal capacitors on
cap_scale (2.1 fF on reset_b, 1.0 fF on each starved chain stage), so each delay is a ratio of
capacitors over the reference period. With an ideal source in ring_ref's place the pulse held at 35.8
to 40.9 ps over the three corners and six crossings with no wrong decision (pfd bench by hand on the
tree before ring_ref was placed), and with ring_ref itself it is 37.21 ps at tt (pfd bench by hand on
c417562 with the real ring_ref placed, 536 s). 1.25 fF on the chains left near on up to 25 to 30 ps, so they are 1.0 fF.

Ring and div2
-------------

These come from the ring bench (``benches/ring.py``) and development decks through ``bowriq/ring.py``.

**Ring bench stopped at ff.** The ring bench held the bias at an operating point of its own with ``.ic``
on every bias node, while the rest of the deck found its own. The time step collapsed at the enable
inverter's output (``xbias.enb``, held at 1 uV), 21.7 ns into a run at ff with a 1 TOhm shunt and at the
first time point at tt with a 1 GOhm shunt. The ring deck now sets only the ring's kick and div2's state,
and a 1 GOhm shunt on every node (0.7 nA at most) lets the whole deck find its operating point by
source stepping. Every corner and wire scale runs through.

**Ring frequencies taken before the ring settled.** A ring started from rest kicks vbn_ring through the
overlap capacitance of its tail devices, and the bias relaxes it with a time constant of 2.2 ns at ff,
4 ns at tt and 5.3 ns at ss. Band 8 at 0.35 V started 5.4%, 3.7% and 2.1% fast and came within 0.1% after
about 10, 14 and 16 ns. The sweep now holds its first point for 20 ns, compares the frequency over the
last two 3 ns spans of that segment, and fails when more than 0.1% may be left. The ring bench printed
0.05% at tt, 0.07% at ss and 0.02% at ff.

**Slow band changes.** A bank bit that removes its capacitor lets the plate rise through a one-fin
pull-up, so the ring takes about 0.8, 1.5, 3 and 4 ns at ss to come within 0.05% after bit 0, 1, 2 or 3
turns on. A sweep that measured after 3 cycles read bands 4, 8 and 12 up to 0.3% low, which showed as a
gain ratio of 0.963 at tt instead of 0.998. The sweep waits for the largest bit turned on and visits the
bands in Gray code order. Calibration waits 16 reference cycles after a band change, so the loop never
sees this.

**vtune steps kick the bias.** A 0.1 V vtune step moves the tail nodes and kicks vbn_ring by about
0.1 mV. At ff the ring is then 0.13% fast half a nanosecond after a falling step. Band ends and taps read
within 0.1% of points held for 30 cycles after 45 cycles of settling, but middle points read up to 0.18%
high and Kvco about 1% low. We kept the faster order. The loop bench fits its own points around the lock
voltage with a long first segment.

**Ring bench end-time check.** The ring bench printed its stop time with five digits in the deck but
checked the end of the run against the unrounded value, so a run could fail its own end check by a few
parts per million (seen at ss with doubled wire loads). It compares against the printed value now.

**Ring bench run time.** Points were measured over 20 cycles at a 2 ps step, 1,349 to 2,096 s a run with
eight benches sharing the machine. The bench now runs one transient of 84 points, each with 2 cycles of
settling and a 5-cycle window at a step of at most 3 ps (40 points a cycle of the fastest point), after
a 6 ns rough run that sizes the windows. Going from 6-cycle to 5-cycle windows moved no figure by more
than 0.01%. A run took 453 to 663 s alone.

**Slow ring at a crossing.** At ss and -40 C band 0 at 0.19 V ran at 1.87 GHz, and the ring bench
stopped with one cycle in a window, because its rough run sized every window for a ring of 3 GHz. The
windows made without an estimate are now sized for 1 GHz, with an 8 ns first segment in the rough run.
Where no band holds 6.4 GHz the bench still prints its reach figures, leaves out Kvco, the 6.4 GHz band,
its vtune and the power there, and gives the reason on stderr, so that only ``ring_kvco`` fails.

Feedback divider
----------------

These come from development decks of ``divn`` at tt, ss and ff, driven by a kit inverter.

**Runt on fb.** The retime flops first drove the output gate from their dynamic nodes. When fb moved,
Miller charge pulled the unselected flop's floating node low and fb bounced to 0.18 V. Both outputs are
restored through inverters before they are merged.

**TSPC output sag.** A high TSPC output fell to 0.49 V during every clock-low half cycle, from charge
sharing with the stack node and its wire load. A one-fin keeper driven by the restored output holds it.

**No operating point at ff with lvt.** Nodes between two off lvt devices leak only about a femtoamp at
-40 C, and gmin stepping does not reach the OSDI devices. Every divider device is slvt now, with
keepers on the dynamic nodes.

**Parasitic counter cycles.** A plain Johnson counter has extra cycles at P = 6, 8 and 9 that persist
unless hold is asserted. Self-correcting feedback terms, found by enumerating all 32 states, make every
state fall into the P-cycle.

**Count run that stalls at ff.** In the whole run of 2b60831 the low run at ff stopped with "timestep
too small" 28 ns in, where div_hold rises after the first segment, at the cold corners' 2 ps step, and
its rerun at 1 ps ran past 30 minutes on the loaded machine. Driving ndiv through kit inverters, as
pll_ctrl's outputs would, moved the complaint from the ndiv source to bias_fast's, and 1 kOhm in series
with every static source moved it to the hold driver's supply, but the run still stopped at the same
instant, and so it did with the hold edge widened to 30 ps. Gear integration with the series resistors
got through at the same 2 ps step, with the ring 0.03% slower than under trap and 12 ring cycles in
every fb cycle as before, where gear alone had stopped there too (development decks at ff cut at 34 ns).
The bench now feeds every static code through 1 kOhm, about a tie cell's output resistance, and keeps
the ndiv inverters, and with them the whole low run at ff went through under trap at 2 ps with no count
error (divider bench at ff by hand on bf43cf6, 1,157 s). A count run that still stalls runs again with
gear instead of at half the step, and the bench drops the repeated points that gear writes where it
steps back.

In the whole runs of 25fd3ab and c6f7f0c the low run at ff went past its 30 minutes under trap, ran
again in gear and the bench stopped at its 45. c6f7f0c's low deck at ff ran through under trap by hand
(69,362 time points) in 29 minutes of one core beside four other runs, with no count error at P = 6
to 9 and the ring at 4.7988 GHz, so it was slow, not stalled. A
count run past its time now fails without a second run, the count runs get 70 minutes and the bench 90.
Gear at a 3 ps step on the same deck stopped at 1.8 ns with "timestep too small" on the ref driver, so
the 2 ps step stays.

**The divider bench on ring_ref's held form.** The count runs placed ring_ref whole, clocked at f_ref
through a kit inverter, and the pfd whole for its load on fb, held in reset: 250 devices beside the
ring and dividers that a count never reads. The count runs now place ring_ref's held form (its output
copies with g held at the settled voltage, no switched capacitor and no reference clock) and the pfd as
its fb input inverter and the two stages it drives, 6 of its 179 devices, with their wire loads. Every
P counted 2P ring cycles at tt, ss and ff with no count error, the fastest ring at 9.8151, 9.1723 and
10.4812 GHz against 9.8282, 9.1779 and 10.5056 in the whole run of 5411237 (without ring_ref's ripple
the ring runs up to 0.2% slower), and the bench took 987, 900 and 1,192 s (1,241, 1,147 and 1,478
CPU-s) beside the model bench at three corners and the loop bench at tt (divider bench of the held
forms by hand, tt and ss together, ff alone). In the whole run of 9d23866 it took 1,198, 1,093 and
1,510 s and 4,934 CPU-s in all, against 937 to 1,287 s and 3,963 CPU-s in the whole run of 78ff46a and
8,289 CPU-s in that of b825d7e, on a day when the pump bench took 1.39 and 0.69 times their CPU time. Without the reference driver
a 3 ps step at ff still stopped, at 0.8 ns with "timestep too small" on band0, and gear at 3 ps at
2 ns on the same node, so the cold corners keep 2 ps.

**Release spread.** The first fb edge comes P input cycles after the first input edge of either sense
that follows the release, plus 43 to 46 ps at tt. Counting from the rising edge only would spread the
first edge over a whole input cycle, so the release is also sampled on the falling edge.

Bias and preset ladder
----------------------

These come from development decks of ``bias`` and ``vpreset`` at tt, ss and ff.

**Pump reference offset.** The reference amplifier's output first rested far from the voltage of the
pump's diode while its gain was only about 10, which gave 5 mV of offset at tt and 12 mV at ss. The
amplifier now drives an NMOS at the load's current density into a PMOS diode, and most of its tail
current comes from the reference itself, so the output rests at the load's Vgs. The offset is 0.5 mV
or less.

**Slow reference start.** 1 pF of compensation charged from the small start-up current took 360 ns.
0.1 pF is enough and the reference is within 1% in 38 to 50 ns.

**Mirror output resistance.** A single 20 nm PMOS mirror let the pump reference follow the load voltage
by 3 to 4%. The mirror is two devices in series now, and a level resistor sets the reference device's
drain near the pump diode's voltage.

**Start-up at ff.** The lvt pull-down of the start-up node was too weak at -40 C and left the kick device
partly on. It is slvt with 4 fins, and the enable gating moved to an NMOS in series with the kick device,
which also cured a wrong operating point at ff.

**Ladder settling at ss.** 30 Ohm ladder units with smaller switches gave C1 a time constant of about
11 ns and a 4 mV error after 40 ns at ss. 21 Ohm units and larger switches bring every node within
0.65 mV of the ladder's own tap at ss, for 952 uA of ladder current at tt. A 256-fin ladder enable
switch put a 2.6% scale error on the taps, so it is 2048 fins and its resistance is taken out of the
top resistor.

**Leakage and charge on C1.** An slvt switch leaked 79 nA into C1's plate at ss, so the C1 switch is lvt
(26 nA or less). Charge released when ``preset_en`` fell stepped the filter by 0.72 mV. The node
switches now open before the tap switches, and dummy switches on vc1 cancel the channel charge, which
leaves 0.1 mV or less.

**Reference tied to the ladder.** The bias amplifier took its reference from the ladder's tap 0, which
also drives the preset bus. A preset step from the far end of the ladder moved the pump reference by
3.7% at tt (loop bench, first loop), and the ladder drew 0.95 mA all the time. The bias has its own
divider now (249.1 k over 100 k, of R1's resistor kind, switched by the enable) and the ladder draws
current only while both ``en`` and ``preset_en`` are high. The preset run of the loop's development
deck gives 0.15% at tt and 0.14% at ss through the same step (schematic, wire_scale 1).

**Kick on the ring's tail bias.** A ring started from rest pulls a few fC through its tail devices'
overlap capacitance into vbn_ring, whose 20 uA diode and 1 pF relaxed it with a time constant of about
4 ns at tt (design review FL-1). The diode now runs at 100 uA with 2 pF, which cuts the time constant
to about a nanosecond for 80 uA more. vtune's 5 mV sag at start is not mended in the circuit: it comes
from the same start of the ring, which the IP goes through once, and relaxes through R3 C3 (1.5 ns at
tt) long before calibration counts. The loop bench's transistor run lets the ring run 5 ns before the
divider is released, so that both have settled when the first reference edge comes.

**Stacks floating when disabled.** With ``en`` low, the stacked PMOS sources' middle nodes sat between
two off devices, about a femtoamp at -40 C. Every such node is tied to a rail through an rvt device
while the block is disabled.

**Tap changes joined two taps.** The tap decode was not break-before-make, so a tap change could join
two ladder taps for a gate delay. Each select then needed the code and a copy delayed by about 150 ps to
agree: a change opened the old tap at once and closed the new one only after the delay.

**The preset decode cost half of every settling step.** That one-hot decode (delayed code, predecode,
sixteen three-input selects, sixteen tap switches) was 396 of the settling deck's some 810 devices, and
a settling deck with the ladder taken out ran at 16 ms a time step against 32 ms with it (development
runs of the tt settling deck of e1bf026's full run, 74 ns each, side by side). The settling runs at ss
then took longer than CI allows. The taps now reach the bus through a binary tree of transmission gates,
one level a code bit, 138 devices in the block with its root switch. Each level's gates turn off through
a wide device and on through a narrow one, so a changed bit opens its old gate within about 80 ps and
closes the new one 0.1 to 0.7 ns after the code, which keeps the change break-before-make. The tree is 1024 and 2048 fins a gate: at half
those widths the preset error at ss rose from 0.69 to 0.89 mV; at these it is 0.04, 0.70 and -0.01 mV at
tt, ss and ff, against 0.04, 0.69 and 0.03 before (development deck of vpreset and the filter, a preset
from tap 15 to tap 6 over 16 reference cycles).

**No operating point for the preset run at ff.** With the tree's root driving the bus directly, the bus
sat at the ladder keeper's voltage while the ladder was off, and the loop bench's preset run at ff,
which started with the filter at tap 0 at -40 C, failed its operating point ("timestep too small" on the
reference driver after gmin and source stepping failed; development run of 7736702). Run alone, the same
deck failed with a smaller gmin, gear integration, a shunt on every node and the filter given as
``.nodeset``, and converged once a root switch, closed by ped and peb as the tap switches were before,
left the bus floating between off switches. The root switch stays, but in the full run of 9ddd496 the
preset run at ff failed its operating point again with it. The preset run now starts as the settling
run does, with the filter at the lock tap and the ladder off, whose operating point converges at every
corner; preset_en rises with the code at the far end of the ladder, which drives the filter there, and
16 cycles later the code steps back to the lock tap under preset_en, as the sequencer steps from its
gain counts to the lock tap. The errors 16 cycles after that step are 0.07, 0.85 and 0.03 mV at tt, ss
and ff (the preset run alone on the codes and cells of 9ddd496's full run, with the tree's slow devices
at 4 fins), and the pump reference moves 0.016% at most.

**Bias spread.** The beta multiplier's 2-fin core spread the ring's tail current by 14 to 28% (1 sigma)
and the amplifiers' bias with it. The core and every copy are now stacks of wide devices in series, 12
slvt PMOS of 12 fins and 8 lvt NMOS of 32 and 256 fins. Our mismatch model's spread falls only with the
fin count, and the length keeps the copies out of weak inversion. Over seeds 1 to 200 (bias block alone,
by hand) ib_amp spreads by 2.5, 1.8 and 3.2% at tt, ss and ff. Every stack node has a tie for the
disabled state, because the operating point at -40 C fails without them, and the block has 209 devices.

Ring reference
--------------

ring_ref sets the ring's tail current from the reference clock. A capacitor Cs of 156 fF is switched
at f_ref by two non-overlapping phases of ref, and an amplifier holds the node it is emptied from at
4/7 of vdd, so the source carries vdd C f_ref (25 uA at tt). Copies of the source give the ring's tail
diode 400 uA and the pfd 10 uA. The tail current then follows f_ref, vdd and a capacitor of the ring's
own kind, which the corners and their crossings move together. The ring's frequency at fixed codes
still moves with temperature and supply. These notes come from development decks of the
block alone, with three ring tail stacks and a pfd diode as loads, and from the ring and pfd benches at
tt by hand, as each says.

**Reference divider too slow.** The 4/7 divider (150 and 200 kOhm) first had 2 pF across its lower leg,
a time constant of 172 ns. After 400 ns from enable at tt it still sat at 0.352 V instead of 0.4 V, and
the tail current with it. The noise it was meant to filter reaches the tails only through the 100 kOhm
and 20 pF low-pass, so 0.2 pF (17 ns) is enough, and vbn_ring is then within 1% 49 ns and within 0.1%
100 ns after enable at tt.

**Settled state taken at the wrong phase of ref.** The first settling run ended 0.1 ns before a rising
edge of ref, while the ring bench's ref rises 1 ns into its run. Cs stayed joined to x for 0.9 ns more
than in any steady cycle, x rose by 70 mV, and the amplifier took over 15 ns to bring g back, so the
ring drifted by 0.25% every 1.5 ns and the ring bench stopped with 0.66% left to settle at tt. The
settling run now ends as long before a rising edge as the bench's own first edge comes after its start,
and each bench asks for the state at its own first edge. The same deck then holds g within 0.7 mV and
the ring within 0.15% from the first cycle, and what is left is the ring's own start kick on vbn_ring,
which relaxes in about 6 ns as before.

**Bias block in the settling run.** With the bias block in it, the settling run took 190 s at tt, 140 s
of them in the bias's 209 devices. ring_ref's current does not follow ib_ref, which feeds only 1.25 of
the amplifier's 10 uA of tail and the start kick, so the run and the pfd bench's cases take ib_ref as an
ideal source of the bias block's current at that corner, read from the bias block's own operating
point. The run then takes 60 s at tt.

**Amplifier tail out of range at ff.** In an earlier build the amplifier's whole tail came from ib_ref.
At ff, 125 C and 0.665 V the pair then left its range on 4 of 200 seeds, and the tail current spread by
7.3%. Most of the tail (8.75 of 10 uA) now comes from a copy of the source itself, so the pair's bias
follows the current it has to carry, and 1.25 uA from ib_ref keeps the amplifier alive at start.

**Start kick that waited on x.** The first start kick tied g to its replica until x reached the
divider, and at ss and -40 C x never got there, so the kick held on. The kick now lasts a fixed time
from enable (250 kOhm and 200 fF, about 35 ns), in which g is tied to a diode that carries four times
the source current, so g starts near its final level.

**Cs not emptied at ss.** With 8-fin switches Cs did not settle within a half period at ss and 0.665 V,
so the current fell short of vdd C f_ref. The switch to x is a transmission gate of 24 and 24 fins and
the one to vss 12 fins.

**No operating point.** Cs is open at DC, so an operating point finds ring_ref with its output off.
DC analyses (the Monte Carlo, the bias-line .noise) use a stand-in in which Cs and its switches become
one resistor of 1/(Cs f_ref), and their figures are estimates. Every transient holds ring_ref's nodes
with ``.ic`` cards from the settling run of that bench and corner.

**ring_ref's clock in the whole-pll decks.** The loop bench places the PFD's reference edges where the
run needs them, and before the first one ref stays low. Given ring_ref's ref, the PFD then saw edges
before the first fb edge and held UP until it came, which moved vctrl by about 0.16 V. In the bench's
copy of the pll, ring_ref takes its clock from a port of its own (ref_ring), a 400 MHz clock from the
first edge that its settled state was taken for. The settling run's reference grid is aligned with it,
so there both are one clock. In the transistor run, whose grid follows the first fb edge, ring_ref runs
at another phase of the same frequency. That is a departure from the pll, where one ref drives both: it
moves the phase of ring_ref's ripple against the PFD's edges, which the low-pass on vbn_ring takes
down to the spur row's share. The operating point helpers of those decks use the DC stand-in, since the
temperature sweep that finds them at -40 C does not hold ``.ic`` cards.

**Bypass step smaller than the drift.** ``bias_fast_step_pct`` reads the ring across the opening of the
bypass in the ring bench's deck at the chosen band and vtune. In the loop bench at tt (by hand on
ca910b7's tree, the model part) it read -0.0136%, while the ring still drifted by -0.0175% every 6 ns
before the opening, from the ring's start kick on vbn_ring. Corrected for that drift the step is about
+0.005%. Both are far inside the 0.2% that 3 mV of preset is worth, so the deck was left as it is.

**Quad seeds on a nominal ring_ref.** Each mismatch seed of the quad bench starts from ring_ref's
settled state without mismatch, and ring_ref then relaxes to its own state. Between the short and the
final window the ring slowed by 0.13 to 0.24% on seeds 1, 6 and 7 at tt, so the retune error rose to
0.72% (against 0.39% before ring_ref), inside the bench's 1% tolerance (quad bench at tt by hand on
the tree of 2b60831). A settling run for each seed would cost more than the seed itself.

**Bias block in the quad and divider decks.** With ring_ref placed, the quad and divider benches
carried the whole bias block as well, and each run cost about twice its CPU time before ring_ref (quad
6,933 CPU-s over six runs, divider about 1,500 a run, whole run of 2b60831). Neither bench's figures
follow ib_ref, so both now take it as an ideal source of the bias block's current at that corner, as the
ring bench and ring_ref's settling run do. The quad bench at ff then took 616 CPU-s and met its rows
(0.665 deg, duty 49.95 to 50.45%; by hand on 70e3fda).

**Faults found by the whole run of 2b60831.** Four decks failed in the first whole run with ring_ref
placed. The loop bench's reference delay deck still placed the pfd with its old port list, so every
loop run would have stopped at its transistor run; it now feeds ib_pfd from a 10 uA source (1fc4917).
The pump bench left the bias block's ib_ref open, and at ff and -40 C its EA2 loop deck found no
operating point; the pump's decks now load ib_ref with ring_ref's 8-fin input diode, and the pump bench
at ff then read 1.174% and 50.4 deg (08afc21 by hand). The pfd's held rst case found no operating point
at ss and -40 C until every node had a 1 GOhm shunt, as the ring deck has (b3c5d46, that crossing then
read 40.72 ps). The divider's low run at ff stopped with "timestep too small" on the ndiv1 source at
the cold corners' 2 ps step, and its rerun at 1 ps ran past 30 minutes on the loaded machine; that one
is still open.

Simulator at -40 C
------------------

**No operating point at ff.** At ff (-40 C) ngspice's operating point of the pll without its clock
blocks failed from zero: the node voltages turned to NaN on an early Newton iteration, and gmin
stepping, source stepping and the transient operating point all failed, with or without preset, while
every block converged on its own. Removing any one block but the preset ladder did not help, and
turning off the models' GIDL or gate current did not either. A DC sweep of temperature from 27 C, each
point starting from the one before, converges in the same deck, so every bench that needs a settled
start now takes it from such a sweep (``bowriq.ngspice.settled_nodes``): the pump, preset and settling
runs give it to their own operating point as ``.nodeset``, and the whole-pll transistor decks hold
it with ``.ic`` while ngspice solves the dividers. With the pump and PFD of this issue the sweep still stopped near
-38 C; there the state at -40 C is the end of a 20 ns transient at -40 C started from the last point
found, with the filter held by a source, and the bench prints a line that says so. The circuit is not
changed for this, and the cause inside the model is not found.

**No operating point for the settling run at ff.** In the full run of this issue the loop bench stopped
at ff: the settling run's operating point, taken with preset_en high (the ladder on) and the filter
left floating in the DC sweep, stopped at -33.3 C, and the transient's own Newton solve then failed
from the 20 ns transient's voltages, at "timestep too small" on the reference driver. With the ladder
on, the sweep also stops short at -37 C in 1 C steps (development run of the divider latency's
operating point at ff). The settling run now starts as the sequencer leaves the pll, with preset_en
low, and raises it 25 ns in, after the span in which an operating point may come from a transient; its
``.nodeset`` comes from the operating point with the filter held at the tap by a source and the ladder
off, which sweeps to -40 C at ff. The preset run takes its start the same way. A development run of the
settling deck at ff (band 7, code 8, tap 8) then converged and held the filter at the tap.

**Starting from .ic kicked the pump.** The first form of the fix started each transient with ``uic`` and
``.ic`` on every node of the swept operating point. The models' internal nodes cannot be named in
``.ic`` and start at zero, and the kick that gives at the first step moved the pump's currents by 3.5%
and its charge at zero offset from -0.03 to -0.2 fC a cycle at tt (pump at code 8, 0.34 V, development
runs of ``bowriq/pump.py``). In a full run that charge set a 12 ps static phase error in the model at tt
and ff, and the model bench failed. The pump, preset and settling runs now solve their own operating
point, started from the swept voltages with ``.nodeset``.

**No operating point for the latency deck at ff.** In the full run of 37a42bf (after the pump's
transmission-gate switches) the model and loop benches both stopped at ff at the divider's latency: the
whole-pll deck, started from its ``.ic`` cards, found no operating point at -40 C (gmin stepping, source
stepping and the transient operating point all failed, "timestep too small" on the reference driver's
inner node), while the same deck at ff with doubled wire loads converged. ``gminsteps`` and ``srcsteps``
of 50, ``gmin`` 1e-11, ``gshunt`` 1e-12 and ``.nodeset`` in place of ``.ic`` all failed on the failing
deck; ``rshunt`` 1e9 and KLU both found it, KLU in 102 s, with the same latency to 0.1 ps (111.3 ps).
With KLU on every deck, the loop bench at ff then stopped at the preset and settling runs, whose
operating points KLU did not find; the default solver found the preset run's, and neither the settling
run's. The cause was the kit inverters and ties that drive the pll's inputs: their nodes had no start
value, and at -40 C Newton from zero fails. They now get ``.nodeset`` cards from the same operating
point as the pll (``outside_nodes`` in the model bench), and the settling deck at ff converged in 3 s
with either solver. The whole-pll decks, the settling run and the preset run use KLU, which on the tt
decks of 37a42bf gave the same time points for 23% less time on the transistor run and 30% of the time
on the settling run, and run again with the default solver where a KLU run fails (in the full run of
5984763 KLU stopped the preset run at tt 0.17 ns in, at "timestep too small", a deck that the default
solver runs in 29 s); the bench says when it does. The circuit is not changed for this.

**Settling run too short at ff.** The same loop bench at ff then read 11.03 ps over the last 20 cycles of its
130-cycle settling run, against the 10 ps of the lock rows. The run had not settled: the phase error swung
to -170 ps after release, as before, and its tail fell as exp(-n / 46), -12.6 ps at cycle 106, three cycles
before the model's prediction of 109, and -7.5 ps at cycle 130. The settling run now lasts at least 150
cycles, as tt's already did; only ff runs longer, by 20 cycles.

**Latency deck at ss and -40 C.** At that crossing neither solver found the operating point of the
model bench's latency deck, "timestep too small" on the reference driver's inner node, though every
node of the pll had its ``.ic`` card and the drivers their ``.nodeset`` cards (make crossings on
70e3fda). Started from the same cards with ``uic`` it ran and gave 82 ps. Only the dividers' edges are
read there, and the nodes left at zero settle in the 2 ns before the release, so the bench now runs
that deck with ``uic`` where both solvers fail, and says so.

**First time point of the bypass-step deck.** At tt with passives at 1.2 the deck that reads the ring
across the bypass's opening (band 11, 0.323 V) stopped at its first time point, "timestep too small"
on div2's s1p, at its step and at half of it, and ran at 0.3231 V (make crossings on 96e3be9, deck by
hand). Its retry now moves vtune by 0.1 mV, about 0.01% of the ring, against a step read as a ratio.

Open items
----------

**Preset from three counts (FL-3).** The logic used to preset the filter to the tap on a straight line
between the counts at taps 0 and 15, and the tuning curve's bend left it up to 12 mV from the lock
voltage (tap 6 for 0.292 V at ss). It now counts the chosen band at taps 7, 0 and 15 and presets the tap
nearest where a quadratic through the three counts meets the target. In the loop bench of 0bc8f1a at ss
(``signoff sim``) it chose tap 5, 7.1 mV below the fitted lock voltage of 0.2921 V, and the model's
settling time fell from 206 to 186 cycles. The lock error was 6.50 ps and the whole bench took 1,510 s
beside its own wire2x run.

The plan's budget of a preset within 3 mV and about 80 settling cycles is not met, and a count-based
preset cannot meet it. A tap is 20 mV, so the nearest tap alone can be 10 mV off (7 mV at tt and ss, 9
mV at ff for the lock voltages of the full run of 9ddd496). The quadratic itself is close: with exact
counts from the ring table of the loop bench of 0bc8f1a at ss it meets the target at 0.2935 V, 1.4 mV
from the fitted 0.2921 V, where a straight line through the end counts meets it 6.5 mV off. A count of
128 cycles also resolves only 1 in 256, which is 5.1 mV at tt's 4.9 GHz/V and 7.7 mV at ss's 3.25 GHz/V,
so even a finer ladder would need counts four times as long, and the lock time would pass 3 us. The
settling tail itself decays with the filter's zero (R1 C1 is 147 ns, 59 cycles, at tt and 85 cycles at
ss), so each halving of the offset saves only about 45 cycles: the model gives 19 cycles from 0 mV, 100
from 2.5 mV, 145 from 5 mV and 194 from 10 mV at ss. The settling run still ends 20 cycles past the
model's prediction, at least 150 and at most 240 cycles. The budget stays open in ``signoff/pending`` as
``settling_budget``.

Counting at tap 7 as well adds 144 cycles to the gain step, so lock time rose by 0.1 to 0.4 us against
the logic's own tables (2.55 us at most, typical table at N = 18, cosimulation of 0bc8f1a) and to 2.63 us
at ss in the model bench (0bc8f1a by hand), against 3 us.

**Spur window one sample short.** With the transistor run on lock, the loop bench found its first spur
window in the full run of dca4a49 and stopped at tt, ss and tt with doubled wires: the record handed to
the spur measurement began at the first sample after the window's first reference edge, so it held
four cycles less one time step, and the measurement, which counts whole cycles, refused it. The record
now starts an eighth of a cycle early; power is still taken over the window alone. The figures of those
three runs come from their saved decks and logs, read again by the fixed bench.

**Transistor run drifts where the fit is 0.05% off.** The transistor run started from the model's lock
voltage, and the ring of the whole pll differs from the fit of the ring alone by -0.016% (tt) to -0.093%
(ff, doubled wires), 0.4 to 2.3 ps a cycle of drift before the slow loop corrects it. Where the drift
passed about 1 ps a cycle no four cycles stayed within 3 ps and neither spur nor power was measured (ff,
and ss and ff with doubled wires, full run of dca4a49). The first fb run now also records the ring, and
the filter's three nodes start shifted by the frequency error over Kvco (0.80 mV at ff, 1.07 mV at ff
with doubled wires, loop bench of 92fd797 at ff by hand). Shifting the start moves the ring's phase at
release by up to 10 ps, which put the first fb edge 9.8 ps early at ff with doubled wires when the edge
was only scaled, so a second fb run from the shifted start places the reference edges.

**Static phase error against the spur window.** The spur window asked for four cycles within 3 ps of zero.
The loop holds a static phase error of its own (about 2 ps in the model at every corner; the settling
runs' means over their last 20 cycles, 5.6, -7.8 and -7.3 ps at tt, ss and ff in the full run of
dca4a49, still hold some of the settling tail, which at ff was still falling), so a run started on zero
error moves towards it and a window within 3 ps of zero need not exist. The reference edges now lead the
fb edges by the model's own static phase error at lock, and a window is four whole cycles in which the
phase error moves by 2 ps or less.

**Pump amplifier loop rings with mismatch.** The pump bench's first runs (30 seeds, 63ca764 by hand at every
corner and both wire scales) found the UP-current loop through EA2 oscillating at about 8.5 MHz, up to
250 mV peak to peak on the dump node, for two seeds at tt and six at ff at icp 16 and 31; a 1 ns step
limit gives the same growing oscillation. That mode is the one that the dump capacitor and the sense
resistor add to EA2's loop (see "Long pulses starved by the dump node"), and a threshold offset moves
the loop's gain enough to leave it without margin. Without mismatch the pump is also -1.5% off at the
range's ends (icp 31 at 0.5 V at tt, icp 0 at 0.5 V at ss with doubled wires), and at ss, where no seed
oscillates, EA2's sense error is the largest piece (1.38% at 3 sigma at icp 0, 0.5 V). Mismatch reads
25.9% at tt, 3.0% at ss and 31.8% at ff. EA2's compensation and the systematic error at the range's
ends are still to be redesigned.

**EA2's zero crossed over with the bias.** The zero resistor of a Miller-compensated stage is only as good
as its match to 1/gm of the output device. Seed 15 at tt halves both amplifiers' bias, 1/gm of Nout
rises from 3.17 to 5.65 kOhm, past Rz = 3 kOhm, and EA2's loop went from 62.5 deg to -10 deg (.ac loop
gain at icp 16 and 0.35 V). The Rsense and Cdump pole that we first blamed costs only about 15 deg at
9 MHz. We now drive the 8 pF Miller capacitor from a source follower on the output (40 uA, about
1.2 kOhm), so the capacitor never feeds the output forward and the zero stays in the left half-plane at
any bias. The pump bench reads the least margin over the nominal run and 10 seeds at six points: 80.1
deg at tt, 82.3 at ss and 59.5 at ff (c36c903 by hand). The follower costs about 56 uW for both
amplifiers. A 3 pF capacitor in EA1 alone started the pump faster but cost EA2 20 deg at ff, and a
60 kOhm sense resistor halved EA2's sense error but left 42.5 deg at ff, so neither was kept.

**Pump start from enable.** With the follower in place, both amplifiers started with their outputs at the
rails and slewed 2.5 uA into the 8 pF capacitor, so the pump settled 0.84 us after enable at tt, 2.52 us
at ss and 1.37 us at ff (pump bench of c36c903, ``settle_us``). At ss that came after the logic closes
the loop (2.16 us), and the model bench, whose loop takes no pump charge before the pump has settled,
gave a lock time of 3.04 us against 3 us. EA2 settled only after its output had slewed down to the UP
sources' gate voltage, and meanwhile the DN source alone pulled dump to 0.07 V and wound EA1 up. While
disabled, each amplifier now ties stage1 to its output and holds buf at vss, so Nout sits as a diode
and the capacitor starts near the 0.13 to 0.23 V it carries in operation. The pump settles in 0.22 us
at tt, 0.46 us at ss and 0.05 us at ff (pump bench of e4b9f9b), and the two switches are off in
operation (rvt, gates at vss). Shorting the capacitor alone gave 1.51 us at ss, and holding buf at vss
alone 1.90 us (development decks from the model bench's start run at ss).

**Charge that arrives after the pulse.** The pump bench took each pulse's charge over 1.5 ns, while EA2
still delivered part of it for tens of nanoseconds, so both currents read about 3.6% low and the
mismatch 0.5 points off. Every window is now 95 ns, the same for the short and long pulse, so a static
current cancels in their difference. The error that is left without mismatch (about -1.3% at icp 31 and
0.5 V) grows with how far dump moves during a pulse and is the pump's own (attempt 2 of pump_mismatch
under ``doc/attempts``).

**Sense resistor and dump capacitor fixed across the trim.** With 30 kOhm and 0.1 pF the pump missed
its 2% row at every corner (2.33, 3.13 and 2.93% over 10 seeds, full run of ee5e570). EA2's offset over
the sense resistor cost about 1.5% at three sigma at icp 0, and at icp 31 dump moved up to 70 mV
during an isolated pulse, which cost -1.3% at 0.5 V. Neither part could grow, because EA2's loop gain
goes as the sense resistance times Icp, so its crossover spread 3 to 1 over the codes, and the Rsense
times Cdump pole sat inside that loop. Both are now switched with the trim bits, so resistance times
Icp stays between 0.40 and 0.54 V and resistance times Cdump between 12 and 16 ns at every code, and a
2.2 kOhm resistor in series with the 8 pF capacitor, behind the follower, puts a zero near that pole.
The capacitors' bottom-plate switches need 16 fins for every 30 fF: with 4 fins for 480 fF the switched
part came in only after the pulse and icp 31 at 0.5 V stayed at -0.88% (tt, without mismatch).

**DN switch out of gate drive.** The switched sense and dump parts alone left 2.33% at ss with doubled
wire loads, -1.21% of it without mismatch at 0.4 to 0.5 V. There the NMOS DN switch has under 0.2 V of
gate drive, and a wider switch made the error larger. Every steering switch and its dummy is now a
transmission gate, which took that case to between -0.29 and +0.41% and the whole to 0.99, 1.55 and
1.00% at tt, ss and ff, and 1.13, 1.81 and 0.96% with doubled wire loads (pump bench of 1fd3cf0 by
hand, attempt 3 of pump_mismatch). The pump's currents rose by 0.3 to 0.9%, as pulses no longer lose
charge in a weak switch. Each switch pin now loads the PFD with 1.09 to 1.19 fF (.ac at 1 GHz, tt,
pin low and high), against 0.33 to 0.79 fF before, still under the 1.5 fF the PFD bench puts on it.

**Ring bias noise sets the jitter.** The first jitter estimate (model bench of 650cbac at ss by hand, schematic) gives 20.9 ps at
ss against 4 ps, and 99% of it is the white noise of the beta multiplier's core loop on vbn_ring (about
30 nV/sqrt(Hz) from 1 to 30 MHz, mostly from ``Nmp2`` and ``Rs`` by ngspice's own breakdown). It reaches
every tail through the 20 to 1 mirror, filtered only by ``Crg`` (2 pF, a corner near 150 MHz), and the
ring's gain to vbn_ring is about 12 times Kvco. The ring's own noise (1.8 to 2.2 ps) and the pump and
filter (0.9 to 1.0 ps) are close to their budgets. A low-pass on vbn_ring with a corner near 100 kHz
would bring the bias term under 1 ps (estimate from the tt data), at the cost of a slower bias start,
which the ring and loop benches' start times would then have to follow. It is still to be built.

**The jitter estimate's own check.** The first estimate read 48 kicks of 2 fC, every fifth of 1 fC,
against an unkicked run and checked that the half kicks moved the phase half as far. In the full run of
9ddd496 the tail's half kicks came 18.7% off at tt and 14.3% off at ff against 10%, so those corners had
no jitter figure. Edge noise alone explains much of it: with 12 fs on each edge the check failed in 49%
of 300 seeds on a perfectly linear synthetic ring. The simulator adds a second error. Each kick's
breakpoints cut the time step, and the trapezoidal rule's phase lag depends on the step, so every kick
moved the simulated phase by about 2.8 mrad whatever its charge (kicks of 2e-21 C against none, at tt).
That is 15% of a 2 fC kick's shift and 30% of a half kick's. Two quiet runs of the same ring can also
differ in frequency by about 2e-4 for the same reason, so no run can be read against another's clock.
The old kick plan had a third fault: its golden-ratio spacing fell on four phases per node type when the
period was 0.26% off its estimate (development harness), and the fit then gave the tail five times its
rms. In the benches the estimate was within 0.03%, so the old figures were hardly moved by it.

We now kick two runs at the same instants, one with 2 fC and one with -4 fC, 24 phases per node type,
2.545 cycles apart, which sweeps each node's phase in steps of 0.09 cycle and stays spread with the
period 1% off. Each kind of crossing follows a spline fitted to both runs, which takes up the uniform
step, and the -4 fC shifts are regressed on the 2 fC ones (slope -0.5). The tail's DC term, which carries
the tail current's noise, comes from +10 uA and -10 uA steps into one tail after the kicks, each read over
10 cycles against 10 quiet cycles of its own run, and the two must agree. A check fails only when its
error is over 10% and over three standard errors of itself, taken from the edge noise. At tt the slope
errors were 0.57% (output, sigma 0.60%) and 1.28% (tail, sigma 0.43%), the tail's static steps agreed to
1.48%, and the static DC term was -0.00858 rad/fC against -0.00851 from the kicks (model bench of fadada0
at tt by hand). The two runs are 28.9 ns each against 31.0 ns before. The estimate gave 24.76 ps at tt and
23.98 ps at ff, 99% from the bias line (same runs).

**ring_ref's ripple in the sensitivity runs.** In the whole run of 2b60831 the tail's +10 and -10 uA
steps came 23.5% apart at ff, so that corner had no jitter figure, and 9.2% apart at tt. The two runs
were read over 10 ring cycles before and after the step, and the bypass was closed (bias_fast high), so
ring_ref's ripple at f_ref reached the tails unfiltered. vbn_ring rippled by 50 uV peak to peak at ff
with a 2.5 ns period, and between the windows both runs moved by the same 300 to 400 ppm, which reads
as asymmetry. Read over one reference period (bb55d41) the steps passed, but the tail's kick check then failed at
ff (11.3% against 10%), since the ripple also moves the kicks' phases. The sensitivity runs now open the
bypass, as in lock, and read each window over at least one reference period. The asymmetry fell to
1.33% at ss and 3.39% at ff, and the estimate reads 2.14 ps at ss, as before, and 3.00 ps at ff (model
bench at ss and ff by hand on 2400b28).

**Cost of the settling run.** The settling run takes 558 to 700 time steps a reference cycle, about 15 to
20 s a cycle at tt. ``trtol`` of 7, ``reltol`` of 3e-3, gear integration and 40 or 50 ps step limits all
stop with "timestep too small" at a reference edge; only ``trtol=1`` with a 20 ps limit runs through
(development decks at tt from the settling deck of ``benches/model.py``). In the settling deck at tt of
85afe45, cut 10 cycles after release, 697 points fell in each cycle after release: about 330 within
200 ps of the rising reference edge, about 280 within 200 ps of the falling one, and the rest at the
20 ps limit, with a median step of 0.69 ps. ``trtol`` of 3 and of 7 and gear at ``trtol`` 7 stopped at
the first reference edges on the reference driver's inner node ``xref_drive.n_m0_d``, and so did a
charge tolerance ``chgtol`` of 1e-15. At 1e-16 against the header's 1e-17 the first 40 cycles after
release took 24,198 points against 37,636 and 406 against 706 CPU-s, with the phase error within
0.047 ps every cycle and the filter's three nodes within 1.1 uV at the end. Over the whole 177 cycles
of that deck the run at 1e-16 took 72,883 points against 122,166 (1,734 CPU-s beside other runs) and
gave a lock error of 12.963 against 13.068 ps and a mean over the last 20 cycles of -11.266 against
-11.350 ps, every cycle within 0.107 ps, the largest differences in the tail, where the static error
rests on the pump's charge balance (loop bench of 85afe45 at tt and its settling deck at 1e-16, by
hand). The settling deck now runs at 1e-16, and a run that stops with "timestep too small" goes again
at the header's tolerance. Its lock figures carry that 0.11 ps, against a row of 10 ps that they miss
by 3 ps at tt and ss. In the whole run of 9d23866 every settling run went through at 1e-16 without a
second run: lock errors 12.963, 12.808 and 7.236 ps at tt, ss and ff against 13.068, 12.911 and 7.298
in the whole run of b825d7e at 1e-17, and the loop bench took 3,115, 2,927 and 3,917 s against 5,679,
5,278 and 6,176.

Attempts at missed rows
-----------------------

Each attempt at a row that is still missed is kept as a page of its own under ``doc/attempts``, with
what was changed, the figure and the run that made it:

.. list-table::
   :header-rows: 1

   * - Row
     - Attempts
   * - jitter
     - ``jitter_1`` (model bench of 650cbac at ss)
   * - lock_every_corner
     - ``lock_every_corner_1`` (23cc543), ``lock_every_corner_2`` (dca4a49)
   * - lock_typical
     - ``lock_typical_1``
   * - pump_mismatch
     - ``pump_mismatch_1`` (63ca764, EA2 oscillating), ``pump_mismatch_2`` (c36c903, follower-driven
       Miller capacitor and 95 ns charge windows), ``pump_mismatch_3`` (1fd3cf0, sense resistor and
       dump capacitor switched with the trim code, transmission-gate switches; met with 10 seeds)
