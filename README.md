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

The table is filled from the CI run of `signoff run signoff/bowriq.toml`. Every figure comes from a
schematic simulation in ngspice (no layout is drawn on this kit), at wire_scale 1 unless marked.

| Figure | Value | Corner | Source | Run |
|---|---|---|---|---|
| PFD reset pulse | 38.7 ps | tt | schematic | pfd bench |
| near decisions wrong, -300 to +300 ps | 0 | tt | schematic | pfd bench |

The loop bench uses the two-run form: a settling run with the ring and dividers as a behavioural model
fitted at that corner, and the whole pll on transistors alone for ten reference cycles, started in
lock. See `doc/design_notes.rst` for why.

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
