# BOWRIQ

BOWRIQ is a 6.4 GHz integer-N charge-pump PLL with four quadrature phases at 3.2 GHz, the sampling
clock of a four-way time-interleaved ADC. It is designed on ASAP7 FinFETs at 0.7 V and written as
hand-made SPICE subcircuits, one block a file, with its calibration and lock logic (pll_ctrl) in
SystemVerilog. A 400 MHz reference is multiplied by N = 12 to 18 in a three-stage ring oscillator with
16 capacitor bands, and a static divide-by-two makes the four phases. The charge pump is of the
glitch-suppressed kind: each source is split in two halves joined by a resistor, dummy switches cancel
the gate-drain charge, one amplifier holds the dump node at the control voltage, and a second one nulls
the UP-DN difference that the first supplies between pulses. The ring's tail current comes from
ring_ref, which forces 4/7 of vdd across a capacitor switched at the reference frequency, so the ring's
tail current follows f_ref, vdd and a capacitor of the ring's own kind. The ring's frequency at fixed
codes still moves with temperature and supply: band 0 at 0.2 V runs about 17% slower at ss and -40 C
than at ss and 125 C (2.809 against 3.366 GHz on the schematic, from `make crossings` and the whole
run of 5411237, ring tables below).

```
 ref 400M -> pfd -UP/DN-> cp -> lf --vtune--> ring (3 stages, 16 bands) -ck/ckb-> div2 -I,Q,IB,QB-> 4 x clkbuf -> ADC (20 fF each)
              ^ near      ^ icp[4:0]  ^ vpreset      ^ band[3:0]                  |  I (Q, IB, QB carry divn_load)
              |           bias -------+          ring_ref (ref, bias_fast) -> vbn_ring, ib_pfd    v
              +------------------------------- fb 400M <---------- divn (TSPC, P = 6..9) <-- ndiv[1:0], div_hold
 pll_ctrl (APB, refclk, fbclk): band search, pump trim, preset tap, lock detect -> band, icp, tap, preset_en, div_hold, bias_fast
```

## Results

The bench times below, and the loop, model and divider benches' tables, come from the whole run of
9d23866 through `.ci/run` on a clean clone by hand (6,152 s, `SIGNOFF OPEN`, every miss on
`signoff/pending`). The other tables come from the whole
`signoff run signoff/bowriq.toml` of commit 5411237 (2026-12-24), run through `.ci/run` on a clean
clone on this machine's eight cores, by hand, the first whole run in which every bench ran to its end
on ring_ref. It took 8,064 s, over CI's 120
minutes, and ended `SIGNOFF FAIL`: every row was met but the pump's mismatch at ss and the logic
flow's rows, which are listed, and the rows that `signoff/pending` still listed from before, which
that run met and which have since left it. Every row's figure at every place is in
`doc/results.rst`, generated from the whole run of 9d23866 by `make results`. Tables marked with an older run say
so. "Schematic" means an ngspice simulation
of the hand-written netlists (nothing analog is drawn on this kit); "model" means the edge-by-edge
Python model fed by blocks measured on the schematic at that corner; "wire2x" means every wire load
doubled (`wire_scale` 2), which stands in for layout. Run times are wall-clock seconds of each bench,
and CPU seconds of the bench and every process it waited for.

### Ring bench (schematic)

The ring runs on ring_ref, clocked by ref at 400 MHz with the bypass closed and started from its
settled state. With doubled wire loads the bench runs every band at 0.2 and 0.5 V alone, the points of
that scale's rows, so the gain, Kvco, power and the spread are given at wire_scale 1. The spread comes
from a DC Monte Carlo (seeds 1 to 200) of the bias block, ring_ref's stand-in (Cs as a resistor of
1/(Cs f_ref)) and the three stages' converter and tail mirrors, so those four rows are estimates. The
3 sigma points shift ring_ref's tail diode (Ndio_a and Ndio_b) by the threshold that moves the three
tails' mean current by 3 sigma, settle ring_ref again and run the ring at that one point.

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Band 0 at 0.2 V and tap 0, GHz (row: at most 4.8) | 3.472 | 3.366 | 3.550 | 3.467 | 3.361 | 3.544 |
| Band 15 at 0.5 V and tap 15, GHz (row: at least 7.2) | 9.832 | 9.243 | 10.30 | 9.749 | 9.154 | 10.19 |
| Least overlap of adjacent bands, % (row: at least 10) | 67.61 | 43.39 | 80.17 | 68.10 | 44.88 | 80.21 |
| Local over tap-to-tap gain, 0.25 to 0.45 V | 0.994 to 1.031 | 0.957 to 1.068 | 0.992 to 1.036 | not run | not run | not run |
| Kvco near 6.4 GHz, GHz/V (row: at least 1) | 4.702 | 3.317 | 7.406 | not run | not run | not run |
| Ring power near 6.4 GHz, mW | 2.604 | 2.474 | 2.461 | not run | not run | not run |
| Tail current spread, sigma, % (row: at most 1.75; estimate) | 1.058 | 0.827 | 1.428 | not run | not run | not run |
| ib_amp1 and ib_amp2 spread, sigma, % (row: at most 5; estimate) | 2.488 | 1.776 | 3.237 | not run | not run | not run |
| Band 0 at tap 0, tail 3 sigma high, GHz (row: at most 4.8) | 3.572 | 3.414 | 3.753 | not run | not run | not run |
| Band 15 at tap 15, tail 3 sigma low, GHz (row: at least 7.2) | 9.644 | 9.059 | 10.24 | not run | not run | not run |
| ring_ref within 1% and 0.1% of its tail current after enable, ns | 48.8, 99.8 | 109.8, 173.0 | 43.5, 101.5 | 48.8, 100.0 | 109.8, 173.0 | 43.5, 101.2 |
| Settling left after the first segment, % (check: at most 0.1) | 0.0234 | 0.0181 | 0.0231 | 0.0300 | 0.0184 | 0.0250 |
| Run time, s (CPU s) | 1,292 (1,041) | 1,101 (874) | 1,583 (1,220) | 647 (526) | 506 (424) | 734 (587) |

The lowest margin of either end is 26% (band 0 at ff under 3 sigma), against the 0.75 times 3 sigma
plus 3% (6.2% at ff's 1.43%) that the plan asks for. The run times are longer than their CPU times
because the runs shared the eight cores with other benches and, for the first 50 minutes, with the
crossings run below.

The spread was drawn once more on seeds 7001 to 7200, which no other run uses (`make ring-spread-fresh`
on 6a86362, 28 to 45 s a corner). The tail current's sigma reads 1.074, 0.797 and 1.458% at tt, ss and
ff (row: at most 1.75), and the amplifier bias's 2.69, 1.92 and 3.48% (row: at most 5). The two sets
differ by at most 8%, about what two draws of 200 seeds give (a sigma's standard error is 5%). At ff
the tail row keeps 17% of margin and the amplifier row 30%.

### Ring at the crossings (schematic, reach-only form)

`make crossings` ran `benches/ring.py --reach` and the pfd bench at each crossing, one at a time beside
the whole run (ca910b7 to b3c5d46, doc/crossings.rst). The same rows gate the whole run at each
crossing's own corner.

| Crossing | Band 0 at 0.2 V and tap 0, GHz (row: at most 4.8) | Band 15 at 0.5 V and tap 15, GHz (row: at least 7.2) |
|---|---|---|
| ss at -40 C | 2.809 | 8.344 |
| ff at 125 C and 0.665 V | 4.440 | 11.61 |
| tt, passives 0.8 | 3.606 | 10.36 |
| tt, passives 1.2 | 3.379 | 9.525 |
| ss, passives 0.8 | 3.756 | 10.10 |
| ff, passives 1.2 | 3.447 | 9.656 |

The tightest point is band 0 at ff, 125 C and 0.665 V, 7.5% under its row. Before ring_ref the same
crossings ran from 1.87 to 14.67 GHz and three of them could not hold 6.4 GHz.

### PFD bench (schematic)

The starved reset and sampling stages take ib_pfd from ring_ref, held at its settled state, with ib_ref
an ideal source of the bias block's current at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Reset pulse (UP and DN overlap at zero error), ps (rows: 30 to 50) | 37.00 | 37.74 | 37.04 |
| Wrong near decisions, -300 to +300 ps | 0 | 0 | 0 |
| Run time, s (CPU s) | 431 (260) | 330 (201) | 322 (218) |

At the six crossings (`make crossings`, ca910b7 to b3c5d46) the pulse is 35.2 to 40.7 ps with no wrong
near decision: 40.72 ps at ss and -40 C, 36.34 ps at ff, 125 C and 0.665 V, 37.75 ps at tt with passives
at 0.8, 36.55 ps at tt with 1.2, 37.23 ps at ss with 0.8 and 35.16 ps at ff with 1.2. Before ring_ref the pulse was 64.5 ps at ff with passives at 1.2. The whole
run of 2b60831 found no operating point for the held rst case at ss and -40 C; b3c5d46 gives the pfd
decks a 1 GOhm shunt on every node, as the ring deck has, and that crossing then ran through.

### Model bench (model, from blocks measured on the schematic)

pll_ctrl runs on Icarus (cocotb) against the model at N = 12, 16 and 18; the figures are the worst
over the three ratios. Jitter is an estimate at N = 16 from the ring's impulse sensitivity, .noise of
the ring stages at 32 points through the cycle, of the bias and of the conducting pump, and R1 and R3,
each through the model's closed loop, from 10 kHz to 200 MHz. The sensitivity comes from two ring runs
kicked at the same 48 instants, one with 2 fC and one with -4 fC, and the tail's DC term from +10 and
-10 uA static steps into one tail. The -4 fC shifts must be -2 times the 2 fC ones and the two static
steps must agree, each within 10% unless the error is within three standard errors of itself.
Reference edges are taken as noiseless, and the dividers, PFD, buffers and supply are left out.

The table is from the whole run of 9d23866 through `.ci/run` on a clean clone. The model bench's CPU
time there leaves out the decks that the loop bench of the same corner ran first and it took: the rough
ring run, the tap 7 table, the divider's latency, the pump's start and the bypass step, and at tt the
pump at its code. The ring table now measures taps 0 and 15 only in the chosen bands, and at ss that
moved the most bandwidth over the ratios from 11.20 MHz (whole run of 78ff46a, every band at each tap)
to 10.76 MHz, and the least pump code from 25 to 24 (design notes, "The model bench's ring table").

| Figure | tt | ss | ff |
|---|---|---|---|
| Pump trim code (rows: 4 to 27) | 13 to 13 | 24 to 26 | 5 to 5 |
| Lock voltage, V (rows: 0.2 to 0.5) | 0.348 to 0.370 | 0.267 to 0.340 | 0.330 to 0.375 |
| Bandwidth, MHz (rows: 7 to 14) | 9.74 to 10.12 | 10.55 to 10.76 | 9.06 to 9.30 |
| Peaking, dB (row: at most 2) | 1.156 | 0.909 | 1.613 |
| Lock time, us (row: at most 3) | 2.711 | 2.809 | 2.564 |
| Largest phase error from the lock flag to the end of the run, ps (row: at most 10) | 4.053 | 6.275 | 1.494 |
| Pump start from enable, us; margin to loop closing, us | 0.167; 2.142 | 0.633; 1.676 | 0.159; 2.150 |
| Bypass step of vbn_ring at acquisition, % of the ring's frequency | -0.0124 | -0.0067 | -0.0434 |
| Divider latency, ps | 205.1 | 145.8 | 45.7 |
| Jitter estimate, ps (row: at most 4 at ss; stretch rows 4 and 2) | 2.425 | 2.139 | 2.999 |
| of which the ring's bias line (vbn_ring, bias and ring_ref's stand-in), ps | 0.839 (12.0%) | 0.621 (8.4%) | 1.204 (16.1%) |
| of which the ring's tail and output nodes, ps | 1.878, 0.889 | 1.634, 0.896 | 2.287, 1.048 |
| of which pump, R1 and R3, ps | 0.417, 0.608, 0.563 | 0.461, 0.516, 0.488 | 0.395, 0.762, 0.695 |
| Run time, s (CPU s; of which the jitter estimate, s) | 1,906 (820; 1,181) | 2,307 (874; 861) | 3,028 (1,531; 402) |

The estimate reads 2.14 ps at ss, where the row sits, and 3.00 ps at ff, which meets the stretch row of
4 ps at every corner and misses the one of 2 ps. The sensitivity runs open ring_ref's bypass, as in lock
(design notes, "ring_ref's ripple in the sensitivity runs").

Lock time is taken from the phase error, the first cycle from which it stays under 10 ps. The pump's
start from enable is measured at each corner, and the model's loop takes no pump charge before it; the
logic closes the loop 1.7 to 2.0 us after the pump has settled, so the start does not move the lock time.

`doc/img/phase_noise_ss.png` shows the phase noise by source at ss from the whole run of 5411237.

At the crossings (`make crossings` on fefe122, doc/crossings.rst) the model bench met every row but the
stretch row of 2 ps at five of the six. At ss and -40 C it gave no figure, since the pump's start-up
deck ran past its 30 minutes beside the whole run, and that crossing stays open in `signoff/pending`.

| Crossing | Pump codes | Bandwidth, MHz | Peaking, dB | Lock time, us | Jitter at N = 16, ps (estimate) |
|---|---|---|---|---|---|
| ff at 125 C and 0.665 V | 11 to 12 | 9.94 to 10.71 | 1.516 | 2.546 | 2.619 |
| tt, passives 0.8 | 7 to 8 | 9.33 to 9.56 | 1.581 | 2.569 | 2.787 |
| tt, passives 1.2 | 19 | 10.19 to 10.45 | 0.923 | 2.681 | 2.251 |
| ss, passives 0.8 | 13 to 14 | 9.50 to 9.69 | 1.562 | 2.551 | 2.423 |
| ff, passives 1.2 | 16 | 9.65 to 10.39 | 0.947 | 2.639 | 2.387 |

### Loop bench at N = 16

The loop bench measures the blocks and runs the logic at N = 16 as the model bench does, the ring
where the logic counts: every band at tap 7, then the chosen band at taps 0 and 15. Then
three runs go side by side. The preset run and the settling run keep everything but the ring and
dividers on transistors (schematic), with those two replaced by a behavioural model fitted to the
settled ring at that corner, and ring_ref in its held form, its output copies at their settled gate
voltage, which feeds the pfd's ib_pfd as the whole block does. In the settling run the bias block is
its held form too, its output stacks at the operating point's gate voltages; the preset run keeps the
whole block, whose pump reference it reads. The settling run takes a charge tolerance of 1e-16
against the header's 1e-17, which cut its time points by 40% at tt and moved each cycle's phase error
by at most 0.11 ps, the lock error from 13.068 to 12.963 ps (design notes, "Cost of the settling run"). The preset run starts at the lock tap with the ladder off, presets to the
far end of the ladder for 16 cycles and steps the code back to the lock tap under preset_en; the errors
are read 16 cycles after that step. The settling run lasts 20 cycles past the model's settling time,
with at least 150 and at most 240 cycles. The transistor run puts the whole pll on transistors (schematic) for six locked
cycles and four after a 25 ps reference step, started from the model's locked state: the node voltages
go in as `.ic` cards without `uic`, so ngspice solves the dividers and the devices' internal nodes. A
first run of the whole pll with the divider held measures its own ring over the last reference cycle
of the 5 ns before release, the filter's start is shifted
by that ring's frequency error over Kvco, and a second run from the shifted start, with the divider
released at 5 ns, gives the first fb edge, on which the reference edges are placed, less the model's static phase error and the kit driver's delay.
With doubled wire loads only the transistor run is made, and the whole run leaves that form out to stay
inside CI's time (`BOWRIQ_LOOP_WIRE2X=1` runs it by hand); its spur row stands in `signoff/pending`
with the figures of the whole run of 5411237.

The table's first three columns are from the whole run of 9d23866 through `.ci/run` on a clean clone,
where the settling runs lasted 177, 212 and 150 cycles at a charge tolerance of 1e-16; the wire2x columns and the figures in brackets
are from the whole run of 5411237, where the settling run lasted until the model held 5 ps, half the
row, and met it at every corner. That length took the whole run past CI's 120 minutes, so lock_typical
and lock_every_corner stay open with the shorter runs.

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Logic's codes: band, pump code, preset tap | 10, 13, 9 | 11, 26, 7 | 10, 5, 6 | 10, 13, 9 | 11, 26, 7 | 10, 5, 6 |
| Lock voltage of the fit, V; Kvco, GHz/V | 0.370; 4.76 | 0.312; 3.30 | 0.331; 7.43 | 0.376; 4.72 | 0.323; 3.27 | 0.335; 7.38 |
| Preset tap against the fit's lock voltage, mV | 10.54 | 11.45 | 5.16 | 3.73 | -0.40 | 1.03 |
| Preset error of vc1, vctrl, vtune 16 cycles after the step from the far end, mV (rows: within 1) | -0.093, -0.094, -0.094 | 0.721, 0.737, 0.737 | -0.004, -0.005, -0.004 | not run | not run | not run |
| Pump reference shift through the preset, % (row: at most 0.5) | 0.009 | 0.008 | 0.010 | not run | not run | not run |
| Settling: cycles for the model to hold 10 ps, cycles run (5 ps and its run length in 5411237) | 157, 177 (185, 205) | 192, 212 (228, 240) | 97, 150 (116, 150) | not run | not run | not run |
| Lock error, last 20 cycles of the settling run, ps (row: at most 10) | **12.96** (8.753) | **12.81** (9.494) | 7.236 (7.289) | not run | not run | not run |
| Mean error over those cycles, ps | -11.27 (-7.824) | -11.58 (-8.629) | -6.671 (-6.720) | not run | not run | not run |
| Model against the settling run, % (row: at most 20) | 13.59 | 16.03 | 14.10 | not run | not run | not run |
| Bypass step at acquisition, % of the ring (rows: within 0.2) | -0.0124 | -0.0067 | -0.0434 | -0.0157 | -0.0066 | -0.0370 |
| Transistor run: filter start shift from the first fb run, mV | -0.811 | -1.261 | -0.454 | -1.156 | -1.539 | -0.324 |
| Transistor run: model's static phase error, ps | 1.273 | 2.932 | -1.432 | 1.741 | 4.541 | -0.560 |
| Transistor run: ring against the fit, % (row: within 0.2) | 0.051 | 0.056 | -0.002 | 0.076 | 0.066 | -0.016 |
| Transistor run: phase error before the step, ps (row: at most 10) | 1.24 | 2.89 | 2.83 | 1.70 | 4.55 | 2.01 |
| Transistor run: ring cycles between feedback edges (rows: 16) | 16 to 16 | 16 to 16 | 16 to 16 | 16 to 16 | 16 to 16 | 16 to 16 |
| Transistor run: correction of a 25 ps step right (row: 1) | 1 | 1 | 1 | 1 | 1 | 1 |
| Transistor run: vbn_ring drift, uV (row: at most 40) | 4.05 | 2.88 | 0.19 | 5.64 | 2.02 | 0.17 |
| Reference spur, dBc (row: at most -35) | -82.84 | -79.70 | -82.42 | -81.41 | -74.10 | -80.79 |
| Supply power over the same window, mW (row: at most 20, at tt) | 3.330 | 3.210 | 3.215 | 3.376 | 3.260 | 3.261 |
| Cost of the whole transistor deck, ms a time step | 70.5 | 66.9 | 62.7 | 72.0 | 55.0 | 58.5 |
| Run time, s (CPU s) | 3,115 (5,321) | 2,927 (4,571) | 3,917 (6,961) | 5,641 (4,155) | 3,444 (2,332) | 5,070 (3,907) |

The settling runs end with a mean error of -6.7 to -11.6 ps that is still shrinking, against a static
phase error of 1.3 to 2.9 ps in the model: the transistor loop's tail is slower than the model's
(design notes, "Lock error at tt on ring_ref").

The preset tap is the one nearest where a quadratic through the logic's counts at taps 0, 7 and 15
meets the target. At ss it chose tap 7, 11.5 mV from the fitted lock voltage, and the preset rows
there keep 26% of their 1 mV after the step back from the far end of the ladder.

The rows of the loop bench are judged at wire_scale 1, except the spur's wire2x row. Spur and power are
taken over the last four whole cycles before the step in which the phase error moves by 2 ps or less.
The spur is the narrow-band FM of the ring by vtune's ripple at 400 MHz over that window; at -80 to
-95 dBc the ripple is a few microvolts, near ngspice's voltage tolerance, so these figures say only that
the spur is far under its row.

The model's agreement (`agreement_pct`) is the largest difference between the model's phase error and
the settling run's, from the reference step on, as a share of the settling run's largest phase error
over the same cycles.

### Pump bench (schematic, 10 mismatch seeds)

The first table is from the whole run of 5411237 through `.ci/run` on a clean clone, by hand. The whole run takes seeds 1 to 10 at every corner and both wire
scales. The bias block's new core raised EA2's share of 3 sigma at ss, and the row misses there; the
pump issue takes the pump's margin.

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Mismatch, % (row: at most 2) | 1.256 | **2.268** | 1.174 | 1.416 | **2.428** | 1.233 |
| Worst point | icp 31, 0.5 V | icp 0, 0.3 V | icp 0, 0.4 V | icp 31, 0.5 V | icp 0, 0.2 V | icp 31, 0.5 V |
| Without mismatch there, % | -0.354 | -0.564 | +0.008 | -0.506 | -0.486 | -0.449 |
| 3 sigma of sources, EA1, EA2, % | 0.22, 0.42, 0.73 | 0.05, 0.47, 1.36 | 0.42, 0.01, 0.92 | 0.27, 0.45, 0.71 | 0.16, 0.97, 1.42 | 0.18, 0.32, 0.69 |
| Unstable seeds (row: 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| EA2 phase margin, least, deg (row: at least 45) | 72.4 | 86.7 | 50.4 | 72.4 | 86.7 | 50.4 |
| EA2 crossover, MHz | 30.5 | 2.8 | 57.7 | 30.3 | 2.8 | 57.5 |
| Start from enable, us (row: at most 1) | 0.167 | 0.633 | 0.159 | 0.165 | 0.633 | 0.160 |
| Icp times R1 at icp 16, V | 0.1635 | 0.1587 | 0.1706 | 0.1638 | 0.1592 | 0.1707 |
| Run time, s (CPU s) | 457 (696) | 448 (659) | 520 (691) | 478 (622) | 457 (588) | 503 (683) |

The second table is from the full run of 5984763, before ring_ref and the bias block's new core.

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Mismatch, % (row: at most 2) | 0.986 | 1.551 | 0.997 | 1.127 | 1.811 | 0.963 |
| Worst point | icp 0, 0.4 V | icp 31, 0.5 V | icp 0, 0.4 V | icp 0, 0.4 V | icp 0, 0.5 V | icp 0, 0.4 V |
| Without mismatch there, % | +0.509 | -0.023 | +0.022 | +0.483 | +0.410 | +0.133 |
| 3 sigma of sources, EA1, EA2, % | 0.26, 0.08, 0.53 | 0.63, 1.18, 0.04 | 0.50, 0.17, 0.70 | 0.25, 0.23, 0.70 | 0.94, 0.52, 0.28 | 0.47, 0.09, 0.73 |
| Unstable seeds (row: 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| EA2 phase margin, least, deg (row: at least 45) | 71.8 | 87.1 | 51.1 | 71.8 | 87.0 | 51.0 |
| Start from enable, us (row: at most 1) | 0.169 | 0.503 | 0.113 | 0.168 | 0.504 | 0.112 |
| Icp times R1 at icp 16, V | 0.1630 | 0.1571 | 0.1703 | 0.1633 | 0.1576 | 0.1704 |
| Run time, s (CPU s) | 265 (395) | 242 (373) | 335 (435) | 302 (403) | 280 (368) | 348 (465) |

The full set of 30 seeds ran through `make pump-sweep` on e379d23 (2026-12-23, the design of the
whole run), all six side by side. The mismatch row is met everywhere. At ss seeds 11 and 15 count as
unstable at both wire scales: after a code step at 0.5 V dump decayed without ringing and was still
moving by 2.1 mV in the 100 ns before the pulses, against the ripple test's 2 mV. EA2 crosses over at
2.6 MHz at ss and 69 MHz at ff, so this is a slow settle at the slow corner rather than an oscillation,
but the bench counts it, and it stays open in `signoff/pending`.

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Mismatch, % (row: at most 2) | 1.036 | 1.715 | 1.042 | 1.216 | 1.907 | 1.075 |
| Worst point | icp 31, 0.5 V | icp 0, 0.3 V | icp 31, 0.5 V | icp 31, 0.5 V | icp 0, 0.5 V | icp 31, 0.5 V |
| Without mismatch there, % | -0.362 | -0.723 | -0.399 | -0.505 | +0.410 | -0.451 |
| 3 sigma of sources, EA1, EA2, % | 0.30, 0.52, 0.55 | 0.41, 0.24, 0.94 | 0.37, 0.41, 0.47 | 0.31, 0.53, 0.57 | 1.04, 0.80, 0.55 | 0.34, 0.38, 0.48 |
| Unstable seeds (row: 0) | 0 | 2 | 0 | 0 | 2 | 0 |
| EA2 phase margin, least, deg (row: at least 45) | 71.0 | 82.5 | 48.2 | 71.0 | 82.4 | 48.1 |
| Start from enable, us (row: at most 1) | 0.169 | 0.503 | 0.113 | 0.168 | 0.504 | 0.112 |
| Icp times R1 at icp 16, V | 0.1630 | 0.1571 | 0.1703 | 0.1633 | 0.1576 | 0.1704 |
| Run time, s (CPU s) | 660 (784) | 645 (730) | 723 (893) | 699 (813) | 645 (744) | 734 (904) |

The sense resistor and the dump capacitor are switched with the trim code and the steering switches
are transmission gates (design notes, "Sense resistor and dump capacitor fixed across the trim" and
"DN switch out of gate drive"; three attempts under `doc/attempts`). What is left is spread fairly
evenly over the sources, EA1's offset and EA2's sense.

### Quad bench (schematic, 10 mismatch seeds)

The whole run takes seeds 1 to 10 at every corner and both wire scales, each retuned to 6.4 GHz. The
ring runs on ring_ref, held at its settled state, with ib_ref an ideal source of the bias block's
current at that corner, as in the ring bench. The first table is from the whole run of 5411237 through
`.ci/run` on a clean clone, by hand.

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Quadrature error, worst seed, deg (row: at most 3) | 0.793 | 1.099 | 0.665 | 1.014 | 1.317 | 0.745 |
| Lowest duty, % (row: at least 48) | 49.748 | 48.868 | 49.947 | 49.758 | 48.694 | 50.050 |
| Highest duty, % (row: at most 52) | 50.406 | 49.802 | 50.449 | 50.597 | 49.901 | 50.668 |
| Worst distance from 6.4 GHz, % | 0.743 | 0.519 | 0.664 | 0.771 | 0.511 | 0.457 |
| Range failures | 0 | 0 | 0 | 0 | 0 | 0 |
| Run time, s (CPU s) | 528 (575) | 523 (622) | 820 (820) | 506 (571) | 578 (581) | 965 (881) |

The second table is from the full run of 5984763, before ring_ref.

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Quadrature error, worst seed, deg (row: at most 3) | 1.087 | 1.397 | 0.902 | 1.317 | 1.764 | 1.044 |
| Lowest duty, % (row: at least 48) | 49.721 | 49.017 | 49.859 | 49.811 | 48.873 | 49.993 |
| Highest duty, % (row: at most 52) | 50.298 | 49.665 | 50.425 | 50.455 | 49.697 | 50.611 |
| Worst distance from 6.4 GHz, % | 0.389 | 0.332 | 0.507 | 0.392 | 0.307 | 0.488 |
| Range failures | 0 | 0 | 0 | 0 | 0 | 0 |
| Run time, s (CPU s) | 479 (524) | 502 (536) | 872 (833) | 457 (477) | 479 (508) | 855 (798) |

The full set of 20 seeds ran through the sweep configuration that `make quad-sweep` writes, on 3b8e6af
(2026-12-22, before ring_ref; it has not run since), at every corner and both wire scales. Every seed was retuned to within 0.61% of 6.4 GHz,
none was a range failure, and every row is met.

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Quadrature error, worst seed, deg (row: at most 3) | 1.124 | 1.518 | 0.902 | 1.317 | 1.790 | 1.044 |
| Lowest duty, % (row: at least 48) | 49.72 | 48.95 | 49.86 | 49.80 | 48.84 | 49.99 |
| Highest duty, % (row: at most 52) | 50.42 | 49.92 | 50.46 | 50.65 | 50.06 | 50.69 |
| Worst distance from 6.4 GHz, % | 0.61 | 0.45 | 0.51 | 0.57 | 0.61 | 0.49 |
| Run time, s (CPU s) | 803 (799) | 850 (846) | 1,178 (1,173) | 783 (779) | 837 (834) | 1,173 (1,168) |

### Divider bench (schematic)

The table is from the whole run of 9d23866 through `.ci/run` on a clean clone, with ring_ref and the pfd
in their held forms. At ff the low run goes through under trap (design notes, "Count run that stalls
at ff").

The transistor ring with its loads as the pll places them drives div2 and divn at band 15 and tap 15 and
at 4.8 GHz, at wire_scale 1. The ring runs on ring_ref's held form (its output copies, with g held at
the settled voltage and no reference clock) with ib_ref as in the quad bench, the pfd is placed as its
fb input stages, div_hold and ndiv come through kit inverters, and every static code through 1 kOhm
(design notes, "The divider bench on ring_ref's held form"). Each point is one run, in which divn is held for 16 ring cycles, set and
released for P = 6, 7, 8 and 9 in turn, and each ratio is judged from its own release.

| Figure | tt | ss | ff |
|---|---|---|---|
| Count errors, P = 6 to 9 (row: 0) | 0 | 0 | 0 |
| Fastest ring counted (band 15, tap 15), GHz | 9.8151 | 9.1723 | 10.4812 |
| Low point, GHz | 4.7943 | 4.7826 | 4.7963 |
| Fewest fb periods counted for a ratio | 8 | 8 | 8 |
| Run time, s (CPU s) | 1,198 (1,481) | 1,093 (1,446) | 1,510 (2,007) |

### Logic bench

pll_ctrl lints clean under Verilator and yosys. Its 23 cocotb cases run against the model with tables
made by `tests/logic/make_cases.py`: lock at N = 12 to 18 on slow and fast banks, the end bands, the
nearer band, a search that cannot succeed at N = 12 and 18, a gap between bands and a band out of order
(both must end in cal_fail through the bracket test), a restart in START's last cycle and in PRESET and
TRACK, the preset tap against a Python reference of the quadratic for ten sets of counts, lock loss,
registers and overrides, an NDIV write, and the reset case in an Icarus process of its own. Every case
that calibrates checks that div_hold is low and bias_fast high through every count window. In the
logic bench of 0bc8f1a by hand every case passed (`failures = 0`, 28 s, no corners); lock came at
2.00 to 2.52 us on those tables.

### Open rows

Every row not met stands in `signoff/pending` with its reason, and every part of the specification not
built yet (the logic's OpenROAD flow, the rest of the crossings, the four planted faults and the
datasheet). Open now:

- pump mismatch at ss, 2.27% (2.43% with doubled wire loads) against 2%, since the bias block's new
  core moved the amplifiers' bias (the pump issue);
- the whole run's time, 6,152 s through `.ci/run` in the whole run of 9d23866, inside CI's 120
  minutes on that day but over the plan's 75, set by the loop bench at ff, which ends 100 minutes in;
- the lock error rows, 12.96 and 12.81 ps at tt and ss against 10 in the whole run of 9d23866, met
  only with a settling run longer than CI's time allows;
- seeds 11 and 15 of the 30-seed pump sweep at ss, which settle too slowly after a code step at 0.5 V
  for the bench's ripple test (the pump issue);
- the logic flow's slack and violations, whose bench is not written;
- the plan's whole-loop budget (a preset within 3 mV, settling in about 80 cycles), which a count-based
  preset with 20 mV taps cannot reach (design notes, "Preset from three counts");
- the model bench at ss and -40 C, and the ring bench's full form and the pump, quad and divider
  benches at the crossings.

The jitter row at ss, open since the first closed loop at 20.9 ps, is met at 2.14 ps with ring_ref's
low-pass on vbn_ring (estimate, whole run of 5411237).

Plots: `doc/img/ring_tuning.png` (the 16 tuning curves at tt) and `doc/img/phase_noise_ss.png` (the
jitter estimate by source at ss) from the whole run of 5411237, and `doc/img/lock_transient.png` (phase
error per reference cycle and vtune in the settling run at tt) from the same run.

## Running it

Two commands do all the set-up (a Python virtual environment under `build/`) and the work:

| Command | What it does |
|---|---|
| `make loop` | The main job: the loop bench at tt, which calibrates through pll_ctrl and the model, runs the loop and prints lock error, spur and power |
| `make test` | The tests: pytest on the measurement code and the model, then `signoff run signoff/bowriq.toml` whole |

`make model`, `make ring`, `make pfd`, `make pump`, `make quad` and `make divider` run one bench at tt
(`CORNER=ss` picks another corner). `make pump-sweep` and `make quad-sweep` run the pump and quad benches
with their full seed sets (30 and 20 seeds, against the first 10 in the whole run) at every corner and
both wire scales, outside CI. `make crossings` runs each block's shortest bench at the crossings of the
ranges (hours, outside CI, results in `doc/crossings.rst`), `make logic` runs the cocotb bench of
pll_ctrl, `make lint` lints the RTL, and `make plots` copies the plots of the last full run into
`doc/img/`.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice,
the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, yosys and Python 3. `signoff run` ends with
one verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss
is listed, with its reason, in `signoff/pending`, which CI prints.

## Benches

| Bench | What it runs | Rows | Time a run in the whole run of 9d23866, s |
|---|---|---|---|
| ring | ring_ref's settling run from rest, then the ring on ring_ref loaded by div2 and the dummies, 16 bands at 0.2, 0.25, 0.35, 0.45 and 0.5 V and the end bands at their end taps, 84 points in one settled transient; with doubled wire loads, every band at 0.2 and 0.5 V alone (32 points); at wire_scale 1 the DC Monte Carlo of the tail current (200 seeds) and the two 3 sigma points | ring range, overlap, tap reach, gain ratio, Kvco, tail and amplifier bias spread, 3 sigma reach | 544 to 2,605 |
| ring_reach | The same ring at bands 0 and 15, at 0.2 and 0.5 V and their end taps, in one transient, at the six crossings | ring range at each crossing | 384 to 641 |
| pfd | ring_ref's settling run, then the PFD on ib_pfd through kit inverters at nine phase errors, both signs, every case from the same settled state | reset pulse, near decisions | 301 to 877 |
| model | Measures the ring (every band at tap 7, then the bands that the logic chose at N = 12, 16 and 18 at taps 0 and 15, the only points it counts at), the divider's latency and the pump at its code at this corner, runs pll_ctrl in cocotb against the edge-by-edge model at N = 12, 16 and 18, then the model's closed loop, and estimates jitter at N = 16 from the ring's impulse sensitivity and device noise | trim codes, lock point, bandwidth, peaking, lock time, lock phase error, jitter | 1,906 to 3,028 |
| loop | The model bench's blocks and the logic at N = 16 (the ring at tap 7 in every band, then at taps 0 and 15 in the band the logic chose, the only points it counts at), then the ring fitted around the lock voltage, a preset run, a settling run (ring and dividers behavioural, the rest on transistors) and a transistor run (the whole pll on transistors, started in lock) | lock error, spur, power, preset errors, fit and locked error, count and correction, agreement with the model | 2,927 to 3,917 (wire2x not run) |
| logic | Verilator and yosys lint of pll_ctrl, then its cocotb cases against the model (no corners) | failures | 36 |
| pump | Bias, pump and both amplifiers as the pll places them, vctrl held at 0.2 to 0.5 V, UP-only and DN-only pulses of 60 and 180 ps at icp 0, 16 and 31, each charge taken over 95 ns; EA2's loop gain (.ac) at icp 0, 16 and 31 and 0.2 and 0.5 V; the start from enable; 10 threshold-mismatch seeds (30 in `make pump-sweep`) | pump mismatch, unstable seeds, EA2 phase margin, start time, Icp times R1 | 542 to 779 |
| quad | The ring retuned to 6.4 GHz for each seed, div2 with divn and the three dummies, four clkbuf into 20 fF, measured after three time constants of div2's input coupling over at least 8 cycles; 10 threshold-mismatch seeds (20 in `make quad-sweep`) | quadrature error, duty | 693 to 2,259 |
| divider | The transistor ring with its loads as the pll places them, ring_ref and the pfd in their held forms, one run at band 15 and tap 15 and one at 4.8 GHz; in each, divn is held, set and released for P = 6 to 9 in turn, as the logic does on an NDIV write, and div2 and divn count over at least 8 fb periods a ratio | count errors | 1,093 to 1,510 |

In the whole run of 9d23866 (through `.ci/run` on a clean clone, by hand, with nothing else on the machine) the
benches took, in CPU seconds of each bench and every process it waited for (doc/results.rst has every
run; the loop bench's three runs with doubled wire loads exit at once and print no times; a deck that
two benches of a corner share counts in the bench that ran it):

| Bench | Runs with times | Wall time a run, s | CPU time, all runs, s |
|---|---|---|---|
| ring | 6 of 6 | 544 to 2,605 | 5,758 |
| ring_reach | 6 of 6 | 384 to 641 | 2,502 |
| pfd | 9 of 9 | 301 to 877 | 2,635 |
| model | 3 of 3 | 1,906 to 3,028 | 3,225 |
| loop | 3 of 6 | 2,927 to 3,917 | 16,853 |
| logic | 1 of 1 | 36 | 33 |
| pump | 6 of 6 | 542 to 779 | 5,589 |
| quad | 6 of 6 | 693 to 2,259 | 5,505 |
| divider | 3 of 3 | 1,093 to 1,510 | 4,934 |
| all | 43 of 46 | | 47,034 |

That run took 6,152 s in all through `.ci/run` (102.5 minutes, pytest and the set-up included) and
ended `SIGNOFF OPEN`. The 47,034 CPU-s are 131% of the 36,000 CPU-s of 75 minutes on 8 cores, on a day
when the pump bench, which no change since has touched, took 1.39 times its CPU time in the whole run
of 78ff46a (5,690 s, 40,344 CPU-s) and 0.69 times that in the whole run of b825d7e (9,003 s, stopped
by time-outs). The loop bench is the longest chain: its runs start 27, 27 and 35 minutes in at tt, ss
and ff, behind the ring, pump and quad benches, which come first in the row order, and the one at ff
ended 100 minutes in. Its settling runs (177, 212 and 150 cycles) now take a charge tolerance of 1e-16
(design notes, "Cost of the settling run") and hold the bias block in its held form (design notes,
"The bias block held in the settling deck"); the loop bench took 3,115, 2,927 and 3,917 s at tt, ss
and ff, against 5,679, 5,278 and 6,176 s in the whole run of b825d7e. The model bench takes its ring
table as the loop bench does and the divider bench runs ring_ref and the pfd in their held forms
(design notes, "The model bench's ring table" and "The divider bench on ring_ref's held form"). Every
deck of the loop and divider benches runs at the normal priority and every other deck five steps lower,
any deck that two benches of a corner run alike runs once a build (design notes, "Shared runs of one
deck"), and the benches of one corner share one settling run of ring_ref from rest. The whole run leaves
out the loop bench with doubled wire loads (10,394 CPU-s in the whole run of 5411237, one row, which
stands in `signoff/pending`).

Mismatch is a random threshold shift (`delvtrand`) on every FinFET of the IP, with a sigma of 10 mV for a
single fin and 10 mV over the square root of the fin count otherwise, drawn by ngspice from the bench's
fixed seeds (ASAP7 has no mismatch models). The jitter figures are estimates from simulated
sensitivities and device noise: ngspice's devices are silent in a transient, so no transient's jitter
is reported as random jitter.

## Register map of pll_ctrl

APB, 16-bit data, 4-bit word address, no wait states.

| Address | Name | Fields |
|---|---|---|
| 0x0 | CONTROL | bit 0 recal (write 1 restarts the sequence), bit 1 band override enable, bit 2 pump code override enable |
| 0x1 | NDIV | bits 1:0 ndiv (N = 2 (ndiv + 6)); a write restarts the sequence; reset 2 (N = 16) |
| 0x2 | OVERRIDE | bits 3:0 band (reset 8), bits 12:8 pump code (reset 16) |
| 0x3 | GAIN | bits 15:0 K of the pump trim, icp = (K + d / 2) / d - 8 in whole numbers, so K / d rounded, with d = COUNT_HIGH - COUNT_LOW and the result held to 0 to 31 (reset 1200) |
| 0x4 | STATUS | bit 0 lock, bit 1 calibration failed, bits 7:4 sequencer step (read only, table below) |
| 0x5 | CODES | bits 3:0 band, bits 7:4 preset tap, bits 12:8 pump code (read only) |
| 0x6 | IRQ_STATUS | bit 0 lock lost, bit 1 calibration failed; write 1 to clear |
| 0x7 | IRQ_MASK | bits 1:0 mask the interrupts above |
| 0x8 | COUNT_LOW | bits 9:0 feedback count at tap 0 (read only) |
| 0x9 | COUNT_HIGH | bits 9:0 feedback count at tap 15 (read only) |
| 0xA | COUNT_MID | bits 9:0 feedback count at tap 7 (read only) |

Each gain count is taken over 128 reference cycles on both fb edges, so 256 is the target. The
sequencer steps, as STATUS reads them:

| Step | Name | What it does | Reference cycles |
|---|---|---|---|
| 0 | START | enable, bias_fast high, bias, ring_ref and ring settle (`START_CYCLES`) | 100 |
| 1 | SEARCH | four successive-approximation counts at tap 7 | 256 |
| 2 | NEAREST | counts band b + 1 at tap 7 and keeps the nearer band | 80 |
| 3 | CHOOSE | sets the chosen band | 1 |
| 4 | GAIN_MID | count at tap 7 | 144 |
| 5 | GAIN_LOW | count at tap 0 | 144 |
| 6 | GAIN_HIGH | count at tap 15, then the bracket test: COUNT_LOW <= 256 <= COUNT_HIGH, else FAIL | 144 |
| 7 | PREDICT | bias_fast low; the tap nearest where a quadratic through the three counts meets 256 | 17 |
| 8 | DIVIDE_ICP | pump code from the count difference | 18 |
| 9 | PRESET | div_hold high, filter at the predicted tap | 16 |
| 10 | TRACK | divider released on a reference edge, loop closed, lock detector running | |
| 11 | FAIL | cal_fail and irq | |

Writing NDIV or setting recal starts the sequence again from its first cycle, whatever step it is in.
The codes of one calibration do not hold lock over the whole range of temperature and supply. After a
large change of either, the lock voltage can leave 0.2 to 0.5 V and the loop can lose lock. IRQ_STATUS
bit 0 is then set and the sequence runs again from START, and the clock is not locked until it reaches
TRACK. Software that must choose that moment writes recal after a change of temperature or supply.
With the band override set, START goes straight to GAIN_MID, and the bracket test still applies. Every count's snapshot sees the fb
edges from 12 reference cycles after the band or tap output changes, since the outputs are registered
and the fb count crosses three flops into the refclk domain; the window itself is 128 cycles long.
pll_ctrl's output `bias_fast` closes the bypass of ring_ref's low-pass on vbn_ring (100 kOhm and 20 pF),
so that the tail current settles inside START and the counts see the settled ring. START lasts 100
cycles (250 ns) because ring_ref is within 1% of its final tail current 49 ns after enable at tt and
121 ns at ss and -40 C, and within 0.1% 100 ns and 169 ns after (ring bench at tt by hand on 9131d0b,
and ring_reach at ss and -40 C by hand on ca910b7 through `make crossings`). The bypass opens in PREDICT, before acquisition.

## Layout of the sources

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file: bias, ring_ref, vpreset, pfd, cp, cp_amp, lf, ring_stage, ring_bank, div2, divn, divn_load, clkbuf, and the levels ring and pll |
| `rtl/` | pll_ctrl in SystemVerilog: sequencer, feedback counter, lock detect, APB registers |
| `benches/` | Command benches run by signoff at each corner: ring (and ring_reach as its reach-only form at the crossings), pfd, pump, quad, divider, model (and loop as its second form), and logic without corners; the crossings script and the results page's generator |
| `bowriq/` | The edge-by-edge loop model, ring_ref's settled state and DC stand-in, the DC Monte Carlo and the tail spread, the ring sweep, the pump measurement, the jitter estimate, threshold mismatch, measurement code (edges, phase error, spur, quadrature), the cocotb link and the ngspice runner |
| `tests/` | pytest on the measurement code and the model; cocotb tests of pll_ctrl in `tests/logic/`; inputs the project writes are in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | The design review table, design notes, attempts at missed rows, and plots |
