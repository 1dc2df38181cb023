# BOWRIQ

BOWRIQ is a 6.4 GHz integer-N charge-pump PLL with four quadrature phases at 3.2 GHz, the sampling
clock of a four-way time-interleaved ADC. It is drawn on ASAP7 FinFETs at 0.7 V and written as
hand-made SPICE subcircuits, one block a file. A 400 MHz reference is multiplied by N = 12 to 18 in a
three-stage ring oscillator with 16 capacitor bands, and a static divide-by-two makes the four phases.
The charge pump is of the glitch-suppressed kind: each source is split in two halves joined by a
resistor, dummy switches cancel the gate-drain charge, one amplifier holds the dump node at the control
voltage, and a second one nulls the UP-DN difference that the first supplies between pulses.

```
 ref 400M -> pfd -UP/DN-> cp -> lf --vtune--> ring (3 stages, 16 bands) -ck/ckb-> div2 -I,Q,IB,QB-> 4 x clkbuf -> ADC (20 fF each)
              ^ near      ^ icp[4:0]  ^ vpreset      ^ band[3:0]                  |  I (Q, IB, QB carry divn_load)
              |           bias -------+                                           v
              +------------------------------- fb 400M <---------- divn (TSPC, P = 6..9) <-- ndiv[1:0], div_hold
```

## Results

Every figure below comes from a schematic simulation in ngspice (no layout is drawn on this kit), in
the full `signoff run signoff/bowriq.toml` on a clean clone of the first-loop commit (21b4a33), at
wire_scale 1 unless marked. Run times are wall-clock seconds in that run, with eight benches sharing
eight cores.

| Figure | Value | Corner | Bench |
|---|---|---|---|
| Ring, band 0 at 0.2 V | 3.92 GHz | tt | ring |
| Ring, band 15 at 0.5 V | 9.46 GHz | tt | ring |
| Ring, least overlap of adjacent bands | 69.8% | tt | ring |
| Ring, band 0 at tap 0 and band 15 at tap 15 | 3.92 and 9.46 GHz | tt | ring |
| Ring, local gain over secant, 0.25 to 0.45 V | 0.996 to 1.052 | tt | ring |
| Ring, Kvco near 6.4 GHz | 4.86 GHz/V | tt | ring |
| Ring power near 6.4 GHz | 2.50 mW | tt | ring |
| Ring, band 0 at 0.2 V and band 15 at 0.5 V | 3.73 and 8.77 GHz | ss | ring |
| Ring, least band overlap | 53.3% | ss | ring |
| Ring, band 0 at 0.2 V and band 15 at 0.5 V, doubled wire loads | 3.91 and 9.38 GHz | tt | ring |
| Ring bench run time | 2,096 s | tt | ring |
| Loop calibration: band, pump code, preset tap | 9, 2 (22.5 uA), 8 | tt | loop |
| Preset error of vc1, vctrl and vtune after 16 cycles | -0.027, -0.026, -0.027 mV | tt | loop |
| Lock error, last 20 cycles of the settling run (100 cycles) | 11.5 ps, not met | tt | loop, settling run |
| Ring cycles between feedback edges | 16 in every cycle | tt | loop, transistor run |
| Reference spur from vtune ripple | -47.6 dBc | tt | loop, transistor run |
| Supply power with four 20 fF loads | 3.70 mW | tt | loop, transistor run |
| Cost of the whole transistor deck | 55 ms a time step | tt | loop, transistor run |
| Loop bench run time (calibration, settling, transistors) | 1,097 + 1,871 + 1,129 s | tt | loop |

In the same run the PFD bench was stopped by its 10-minute limit with eight benches sharing the
machine, so its figures come from the same bench run by hand on the committed netlist, at each corner:
a reset pulse of 38.7 ps at tt, 51.1 ps at ss and 30.4 ps at ff, and no wrong near decision at any of
nine phase errors from -300 to +300 ps at any corner. The bench now has 30 minutes.

The lock row was missed in that run by a slow tail from the preset tap's 4 mV offset (see
`doc/attempts/lock_typical_1.rst`). The settling run now holds 140 cycles after release, and the
divider latency is measured after a full flush of the counter, which that run got wrong (it read
-2.49 ns, so the transistor run did not start in lock and its correction check failed). Neither change
has been through a full run yet. A check of the transistor run by hand at tt shows the ring on
transistors about 2% slower than the behavioural fit at the settled vtune, so that run drifts out of
lock and its correction check still fails (see `doc/design_notes.rst`). At ff the loop bench stops in its first operating point and the ring bench
stops with "timestep too small" (see `doc/design_notes.rst`), so those rows stay open.

The loop bench uses the two-run form, because one whole-loop run on transistors would take about two
hours a corner. A settling run keeps everything but the ring and dividers on transistors, with those
two replaced by a behavioural model fitted at that corner. A second run puts the whole pll on
transistors alone for ten reference cycles, started in lock, to check the count and the sign of a
correction. Each figure of the loop bench is printed under the run that made it.

## Running it

Two commands do all the set-up (a Python virtual environment under `build/`) and the work:

| Command | What it does |
|---|---|
| `make loop` | The main job: the whole loop on transistors at tt, printing lock error, spur and power |
| `make test` | The tests: pytest on the measurement code, then `signoff run signoff/bowriq.toml` whole |

`make ring` and `make pfd` run one bench at tt (`CORNER=ss` picks another corner), and `make plots`
copies the typical corner's plots from the last full run into `doc/img/`.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice,
the ASAP7 kit under `$PDK_ROOT` and Python 3. `signoff run` ends with one verdict line. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is listed, with its reason,
in `signoff/pending`, which CI prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file: bias, vpreset, pfd, cp, cp_amp, lf, ring_stage, ring_bank, div2, divn, divn_load, clkbuf, and the levels ring and pll |
| `benches/` | Command benches run by signoff at each corner: ring, pfd, loop |
| `bowriq/` | Measurement code (edges, phase error, spur, quadrature) and the ngspice runner |
| `tests/` | pytest on the measurement code; inputs the project writes are in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | The design review table, design notes, attempts at missed rows, and plots |

Plots from the same run, at tt: `doc/img/ring_tuning.png` (the 16 tuning curves) and
`doc/img/lock_transient.png` (phase error per reference cycle and vtune in the settling run).
