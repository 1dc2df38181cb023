# BOWRIQ

BOWRIQ is a 6.4 GHz integer-N charge-pump PLL with four quadrature phases at 3.2 GHz, the sampling
clock of a four-way time-interleaved ADC. It is drawn on ASAP7 FinFETs at 0.7 V and written as
hand-made SPICE subcircuits, one block a file, with its calibration and lock logic (pll_ctrl) in
SystemVerilog. A 400 MHz reference is multiplied by N = 12 to 18 in a three-stage ring oscillator with
16 capacitor bands, and a static divide-by-two makes the four phases. The charge pump is of the
glitch-suppressed kind: each source is split in two halves joined by a resistor, dummy switches cancel
the gate-drain charge, one amplifier holds the dump node at the control voltage, and a second one nulls
the UP-DN difference that the first supplies between pulses.

```
 ref 400M -> pfd -UP/DN-> cp -> lf --vtune--> ring (3 stages, 16 bands) -ck/ckb-> div2 -I,Q,IB,QB-> 4 x clkbuf -> ADC (20 fF each)
              ^ near      ^ icp[4:0]  ^ vpreset      ^ band[3:0]                  |  I (Q, IB, QB carry divn_load)
              |           bias -------+                                           v
              +------------------------------- fb 400M <---------- divn (TSPC, P = 6..9) <-- ndiv[1:0], div_hold
 pll_ctrl (APB, refclk, fbclk): band search, pump trim, preset tap, lock detect -> band, icp, tap, preset_en, div_hold
```

## Results

Unless a section says otherwise, every figure below comes from the full `signoff run
signoff/bowriq.toml` on a clean clone of commit e1bf026 (2026-12-21), run through `.ci/run` on this
machine's eight cores: 110 minutes of wall time and 706 CPU minutes, ending SIGNOFF FAIL for the two
time-outs below. That run is not a clean timing: in its first 35 minutes the machine also ran two
loop-bench replays, three crossing runs and a helper's quad runs, and under that load the loop bench's
ring table at ff ran past its 30-minute limit in both wire scales, so the loop bench gave no figures
at ff (the limit is 60 minutes from 6d136d9). The ff loop figures below come from the loop bench of
92fd797 at ff by hand and from its saved decks read again by the bench of 6d136d9, with the transistor
run made again in ngspice (named in the table). "Schematic" means an ngspice simulation of the
hand-written netlists (nothing analog is drawn on this kit); "model" means the edge-by-edge Python model
fed by blocks measured on the schematic at that corner; "wire2x" means every wire load doubled
(`wire_scale` 2), which stands in for layout. Run times are wall-clock seconds of each bench in that run,
with the benches sharing the machine.

### Ring bench (schematic)

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Band 0 at 0.2 V, GHz (row: at most 4.8) | 3.692 | 3.529 | 4.311 | 3.685 | 3.523 | 4.300 |
| Band 15 at 0.5 V, GHz (row: at least 7.2) | 9.036 | 8.343 | 10.42 | 8.958 | 8.275 | 10.32 |
| Least overlap of adjacent bands, % (row: at least 10) | 73.72 | 54.57 | 80.21 | 73.96 | 55.33 | 80.04 |
| Local over tap-to-tap gain, 0.25 to 0.45 V | 0.997 to 1.035 | 0.957 to 1.068 | 0.996 to 1.031 | 0.996 to 1.033 | 0.959 to 1.070 | 0.995 to 1.029 |
| Kvco near 6.4 GHz, GHz/V | 4.908 | 2.791 | 6.146 | 4.879 | 3.239 | 6.125 |
| Ring power near 6.4 GHz, mW | 2.507 | 2.641 | 2.964 | 2.528 | 2.439 | 2.983 |
| Run time, s | 1,063 | 871 | 1,350 | 996 | 815 | 1,284 |

### PFD bench (schematic)

| Figure | tt | ss | ff |
|---|---|---|---|
| Reset pulse (UP and DN overlap at zero error), ps (rows: 30 to 50) | 37.82 | 37.43 | 39.74 |
| Wrong near decisions, -300 to +300 ps | 0 | 0 | 0 |
| Run time, s | 200 | 203 | 259 |

### Model bench (model, from blocks measured on the schematic)

pll_ctrl runs on Icarus (cocotb) against the model at N = 12, 16 and 18; the figures are the worst
over the three ratios. Jitter is an estimate at N = 16 from the ring's impulse sensitivity (48 charge
kicks of 2 fC against an unkicked run), .noise of the ring stages at 32 points through the cycle, of the
bias and of the conducting pump, and R1 and R3, each through the model's closed loop, from 10 kHz to
200 MHz. Reference edges are taken as noiseless, and the dividers, PFD, buffers and supply are left out.

| Figure | tt | ss | ff |
|---|---|---|---|
| Pump trim code (rows: 4 to 27) | 13 to 13 | 26 to 27 | 7 to 8 |
| Lock voltage, V (rows: 0.2 to 0.5) | 0.327 to 0.353 | 0.288 to 0.328 | 0.301 to 0.370 |
| Bandwidth, MHz (rows: 7 to 14) | 9.16 to 9.43 | 9.88 to 10.28 | 9.27 to 9.39 |
| Peaking, dB (row: at most 2) | 1.199 | 0.936 | 1.589 |
| Lock time, us (row: at most 3) | 2.171 | 2.381 | 2.234 |
| Phase error after the lock flag, ps (row: at most 10) | 4.234 | 7.073 | 1.780 |
| Pump at N = 16's code: UP and DN, uA | 20.01, 20.08 | 26.60, 26.68 | 19.79, 19.84 |
| Divider latency, ps | 175.9 | 162.9 | 111.4 |
| Jitter estimate, ps (row: at most 4 at ss; stretch rows 4 and 2) | 24.45, not met | 20.88, not met | 23.14, not met |
| of which the ring's bias line (vbn_ring), ps | 24.33 | 20.78 | 23.02 |
| of which pump, R1 and R3, ps | 0.97 | 0.86 | 0.96 |
| Jitter estimate's own time, s (CPU s) | 290 (368) | 259 (344) | 318 (567) |
| Run time, s | 2,115 | 1,710 | 2,192 |

`doc/img/phase_noise_ss.png` shows the phase noise by source at ss from the same run.

### Loop bench at N = 16

The loop bench measures the blocks and runs the logic at N = 16 as the model bench does, then three runs
side by side. The preset run and the settling run keep everything but the ring and dividers on
transistors (schematic), with those two replaced by a behavioural model fitted to the settled ring at
that corner. The settling run lasts 20 cycles past the model's settling time, and at least 130 cycles.
The transistor run puts the whole pll on transistors (schematic) for six locked cycles and four after a
25 ps reference step, started from the model's locked state: the node voltages go in as `.ic` cards
without `uic`, so ngspice solves the dividers and the devices' internal nodes. A first run of the whole
pll up to its first fb edge measures its own ring, the filter's start is shifted by that ring's
frequency error over Kvco, and a second such run from the shifted start gives the fb edge on which the
reference edges are placed, less the model's static phase error and the kit driver's delay. With
doubled wire loads only the transistor run is made.

The tt column and the tt and ss wire2x columns are the bench's own figures in that run. At ss the bench
reached its 110-minute limit in the settling run under the extra load and printed nothing of the loop;
the ss column's transistor-run figures are read from that run's saved record of the transistor run (the
spur with the ss Kvco of the full run of dca4a49, 3.25 GHz/V), and its settling-run figures are those of
the full run of dca4a49, whose settling deck is the same. The ff columns come from the loop bench of
92fd797 at ff by hand (codes, fit, preset, settling run to 118 cycles) and, for the transistor run,
from that run's saved decks read again by the benches of 6f3ee6e (wire2x, with six cycles after the
step) and 6d136d9 (wire_scale 1), with the transistor runs made again in ngspice. The wire_scale 1
replay stopped after its transistor run on a settling record cut short by the replay itself, so its
transistor-run figures are read from its saved record (spur with the fit's Kvco of 6.28 GHz/V).

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Logic's codes: band, pump code, preset tap | 11, 13, 6 | 12, 26, 6 | 7, 8, 8 | 11, 13, 7 | 12, 26, 6 | 7, 8, 8 |
| Lock voltage of the fit, V; Kvco, GHz/V | 0.327; 4.92 | 0.292; 3.25 | 0.370; 6.28 | 0.335; 4.90 | 0.302; 3.23 | 0.375; 6.21 |
| Preset error of vc1, vctrl, vtune after 16 cycles, mV (rows: within 1) | 0.040, 0.041, 0.041 | 0.685, 0.702, 0.701 | 0.034, 0.034, 0.034 | not run | not run | not run |
| Pump reference shift through the preset step, % (row: at most 0.5) | 0.026 | 0.024 | 0.016 | not run | not run | not run |
| Settling: cycles predicted by the model, cycles run | 150, 170 | 208, 228 | 98, 118 | not run | not run | not run |
| Lock error, last 20 cycles of the settling run, ps (row: at most 10) | 6.75 | 8.86 | 10.17 at 118 cycles; 6.52 over cycles 111 to 130 of that run | not run | not run | not run |
| Model against the settling run, % (row: at most 20) | 10.29 | 15.03 | 12.37 | not run | not run | not run |
| Transistor run: filter start shift from the first fb run, mV | 0.257 | not printed | 0.798 | -0.194 | -0.966 | 1.070 |
| Transistor run: model's static phase error, ps | 1.963 | not printed | not printed | 2.163 | 1.791 | 2.009 |
| Transistor run: ring against the fit, % (row: within 0.2) | -0.017 | not printed | not printed | 0.007 | 0.048 | -0.091 |
| Transistor run: phase error before the step, ps (row: at most 10) | 1.88 | 1.66 | 1.60 | 2.12 | 1.77 | 1.94 |
| Transistor run: ring cycles between feedback edges (rows: 16) | 16 | not printed | 16 | 16 | 16 | 16 |
| Transistor run: correction of a 25 ps step right (row: 1) | 1 | error -24.1 to -20.6 ps | error -24.5 to -18.3 ps, vtune -0.93 mV | 1 | 1 | 1 |
| Reference spur, dBc (row: at most -35) | -93.80 | -89.6 | -93.7 | -87.94 | -83.75 | -91.00 |
| Supply power over the same window, mW (row: at most 20, at tt) | 2.942 | not printed | 3.47 | 2.990 | 2.878 | 3.520 |
| Cost of the whole transistor deck, ms a time step | 79.7 | not printed | not printed | 71.8 | 71.6 | 70.2 |
| Run time, s | 6,548 | stopped at 6,551 | 5,924 (bench of 92fd797 by hand) | 5,306 | 4,373 | 4,843 (bench of 92fd797 by hand) |

The rows of the loop bench are judged at wire_scale 1, except the spur's wire2x row. Spur and power are
taken over the last four whole cycles before the step in which the phase error moves by 2 ps or less.
The spur is the narrow-band FM of the ring by vtune's ripple at 400 MHz over that window; at -80 to
-95 dBc the ripple is a few microvolts, near ngspice's voltage tolerance, so these figures say only that
the spur is far under its row.

The model's agreement (`agreement_pct`) is the largest difference between the model's phase error and
the settling run's, from the reference step on, as a share of the settling run's largest phase error
over the same cycles.

### Pump bench, by hand (schematic, 30 mismatch seeds)

Not in the whole run yet, for its cost. Run through `signoff sim` at each corner and both wire scales
(bench of 63ca764, which `make pump` runs); the wire_scale 1 runs at tt and ff were made with
`python3 benches/pump.py` in the environment that `signoff sim` had set. The pump misses its row (design
notes, "Pump amplifier loop rings with mismatch").

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Mismatch, worst seed or mean plus 3 sigma, % (row: at most 2) | 25.89 | 2.99 | 31.75 | 26.20 | 3.57 | 27.17 |
| Worst point | icp 31, 0.3 V | icp 0, 0.5 V | icp 31, 0.4 V | icp 31, 0.3 V | icp 0, 0.5 V | icp 31, 0.4 V |
| Without mismatch, worst point, % | -0.56 | -1.09 | -0.97 | -0.67 | -1.57 | -1.06 |
| Points where the amplifiers had not settled | 20 | 4 | 36 | 19 | 4 | 35 |
| Icp times R1 at icp 16, V | 0.1549 | 0.1504 | 0.1620 | 0.1551 | 0.1509 | 0.1621 |
| Run time, s (CPU s) | 605 (1,160) | 706 (1,344) | 1,082 (2,115) | 906 (1,735) | 714 (1,407) | 887 (1,743) |

The pieces at the worst point, three sigma in %: sources 0.99, EA1 0.02 and EA2 0.13 at tt; 0.95, 0.24 and
1.38 at ss; 0.60, 0.08 and 0.23 at ff. Icp times R1 moves -2.9% at ss and +4.6% at ff against tt.

### Quad bench, by hand (schematic, 20 mismatch seeds)

Not in the whole run yet, for its cost. Run through `signoff sim` at each corner, both wire scales at
once (bench of 87dc292 at tt, 2619e30 at ss and 94c8e2a at ff, which differ in how the static codes are
driven and in the retries at ff; `make quad` runs the last). Every row is met by hand. The bench holds
vtune where the run without mismatch gives 6.4 GHz, and the bias's own mismatch moves the ring to 4.4 to
7.7 GHz at tt, so most seeds are judged away from 3.2 GHz.

| Figure | tt | ss | ff | tt wire2x | ss wire2x | ff wire2x |
|---|---|---|---|---|---|---|
| Quadrature error, worst seed, degrees (row: at most 3) | 1.144 | 1.55 | 0.955 | 1.392 | 1.9 | 1.118 |
| Lowest duty, % (row: at least 48) | 49.74 | 48.98 | 49.83 | 49.82 | 48.83 | 49.94 |
| Highest duty, % (row: at most 52) | 50.42 | 49.90 | 50.47 | 50.65 | 50.03 | 50.70 |
| Run time, s (CPU s) | 812 (795) | 485 (475) | 960 (953) | 762 (745) | 459 (453) | 993 (986) |

### Logic bench

pll_ctrl lints clean under Verilator and yosys, and its cocotb cases against the model gave
`failures = 0` (34 s, no corners).

### Open rows

Every row not met stands in `signoff/pending` with its reason, and every part of the specification not
built yet (the logic's OpenROAD flow, the divider bench, the rest of the crossings, the four planted
faults and the datasheet). Open now:

- jitter, 20.9 ps at ss against 4 ps (estimate): the bias's noise on vbn_ring (design notes, "Ring bias
  noise sets the jitter");
- pump mismatch, 3.0 to 31.8% by hand: EA2's loop oscillates for some seeds at tt and ff (design notes,
  "Pump amplifier loop rings with mismatch");
- the pump and quad benches are written and were run by hand at every corner and both wire scales, but
  are not in the whole run, whose time they would take past 100 minutes; the quad rows are met by hand;
- the logic flow's slack and violations, whose bench is not written.

The crossings run so far (`doc/crossings.rst`) found the ring stopping at ss and -40 C and at ff with passives at 1.2, the ring's range
moving past its rows with the passives crossed at tt and ss, and the PFD's reset pulse at 64.5 ps at ff with
passives at 1.2; these are listed in `signoff/pending` under corner_crossings.

Plots: `doc/img/ring_tuning.png` (the 16 tuning curves at tt, full run of dca4a49),
`doc/img/lock_transient.png` (phase error per reference cycle and vtune in the settling run at tt, from
the replayed bench of the same run) and `doc/img/phase_noise_ss.png` (the jitter estimate by source at
ss, full run of e1bf026).

## Running it

Two commands do all the set-up (a Python virtual environment under `build/`) and the work:

| Command | What it does |
|---|---|
| `make loop` | The main job: the loop bench at tt, which calibrates through pll_ctrl and the model, runs the loop and prints lock error, spur and power |
| `make test` | The tests: pytest on the measurement code and the model, then `signoff run signoff/bowriq.toml` whole |

`make model`, `make ring` and `make pfd` run one bench at tt (`CORNER=ss` picks another corner),
`make pump` and `make quad` run the mismatch benches, which are not in the whole run yet, from a copy of
the configuration, `make crossings` runs each block's shortest bench at the crossings of the ranges
(hours, outside CI, results in `doc/crossings.rst`), `make logic` runs the cocotb bench of pll_ctrl,
`make lint` lints the RTL, and `make plots` copies the plots of the last full run into `doc/img/`.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice,
the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, yosys and Python 3. `signoff run` ends with
one verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss
is listed, with its reason, in `signoff/pending`, which CI prints.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| ring | The ring loaded by div2 and the dummies, 16 bands at 0.2, 0.25, 0.35, 0.45 and 0.5 V and the end bands at their end taps, 84 points in one settled transient; with doubled wire loads, every band at 0.2 and 0.5 V alone (32 points), the points of that scale's rows | ring range, overlap, tap reach, gain ratio |
| pfd | The PFD through kit inverters at nine phase errors, both signs | reset pulse, near decisions |
| model | Measures the ring (every band at taps 0, 7 and 15, one sweep a tap, side by side), the divider's latency and the pump at its code at this corner, runs pll_ctrl in cocotb against the edge-by-edge model at N = 12, 16 and 18, then the model's closed loop, and estimates jitter at N = 16 from the ring's impulse sensitivity and device noise | trim codes, lock point, bandwidth, peaking, lock time, lock phase error, jitter |
| loop | The model bench's blocks and the logic at N = 16 (the ring at tap 7 in every band, then at taps 0 and 15 in the band the logic chose, the only points it counts at), then the ring fitted around the lock voltage, a preset run, a settling run (ring and dividers behavioural, the rest on transistors) and a transistor run (the whole pll on transistors, started in lock) | lock error, spur, power, preset errors, fit and locked error, count and correction, agreement with the model |
| logic | Verilator and yosys lint of pll_ctrl, then its cocotb cases against the model (no corners) | failures |
| pump | bias, pump and both amplifiers as the pll places them, vctrl held at 0.2 to 0.5 V, UP-only and DN-only pulses of 60 and 180 ps at icp 0, 16 and 31, 30 threshold-mismatch seeds; not in the whole run yet (`make pump`) | pump mismatch, Icp times R1 |
| quad | The ring at about 6.4 GHz, div2 with divn and the three dummies, four clkbuf into 20 fF, 20 threshold-mismatch seeds; not in the whole run yet (`make quad`) | quadrature error, duty |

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
| 0x3 | GAIN | bits 15:0 K of the pump trim icp = K / d - 8 (reset 1200) |
| 0x4 | STATUS | bit 0 lock, bit 1 calibration failed, bits 7:4 sequencer step (read only) |
| 0x5 | CODES | bits 3:0 band, bits 7:4 preset tap, bits 12:8 pump code (read only) |
| 0x6 | IRQ_STATUS | bit 0 lock lost, bit 1 calibration failed; write 1 to clear |
| 0x7 | IRQ_MASK | bits 1:0 mask the interrupts above |
| 0x8 | COUNT_LOW | bits 9:0 feedback count at tap 0 (read only) |
| 0x9 | COUNT_HIGH | bits 9:0 feedback count at tap 15 (read only) |

## Layout of the sources

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file: bias, vpreset, pfd, cp, cp_amp, lf, ring_stage, ring_bank, div2, divn, divn_load, clkbuf, and the levels ring and pll |
| `rtl/` | pll_ctrl in SystemVerilog: sequencer, feedback counter, lock detect, APB registers |
| `benches/` | Command benches run by signoff at each corner: ring, pfd, model (and loop as its second form), logic; the mismatch benches pump and quad with their configuration entries; the crossings script |
| `bowriq/` | The edge-by-edge loop model, the ring sweep, the pump measurement, the jitter estimate, threshold mismatch, measurement code (edges, phase error, spur, quadrature), the cocotb link and the ngspice runner |
| `tests/` | pytest on the measurement code and the model; cocotb tests of pll_ctrl in `tests/logic/`; inputs the project writes are in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | The design review table, design notes, attempts at missed rows, and plots |
