# BUSTAR

BUSTAR is a fractional-N charge-pump PLL clock generator for the per-tile clocks of a many-tile accelerator, designed on the ASAP7 predictive FinFET PDK. From a 250 MHz reference it makes 1.6 to 3.2 GHz on a 15.625 MHz grid (fout = 250 MHz x (N + F/16), N from 6 to 12, F from 0 to 15). A first-order accumulator modulator of modulus 16, built at transistor level from transmission-gate full adders and transmission-gate flip-flops, sits inside the loop and picks the larger divider modulus. A standby state parks the loop with its band, pump code and filter voltage held, so that a tile leaving idle relocks quickly. It is a pre-layout design at 0.7 V +-5 % from -40 to 125 C.

```
 ref ──►┌─────┐ up/dn ┌──────┐ icp ┌────────┐ vctrl ┌──────────────────┐ ring ┌─────┐
        │ pfd ├──────►│  cp  ├────►│   lf   ├──────►│ vco: ring, bands │─────►│ buf ├──► clk_out
    ┌──►└──┬──┘       └──▲───┘     │ ladder │       │ header, bias     │      └─────┘
    │      │             │ code    └───▲────┘       └────────┬─────────┘
    │  ┌───▼─────┐       │ hold        │ force               │ band, run
    │  │ lockwin ├─► wide ─────────────┴────── control ────────┘
    │  └─────────┘
    │  fdiv ┌──────────┐ carry ┌─────────────┐
    └───────┤ div 6-13 │◄──────┤ sdm, mod 16 │◄── F
            │   TSPC   ├──────►│ TG adders   │
            └────▲─────┘ fdiv  └─────────────┘
                 └── ring tap
```

Every analog block is a transistor-level circuit: the leaf cells are xschem schematics in `xschem/`, and the assemblies (oscillator, divider, modulator and the analog core) are hand-written SPICE in `spice/`. The first cut of the leaf schematics was placed on a grid by scripts that are not kept in the repository, with each device joined by net labels and its size reason written beside it. The `.sch` files are the design source from here on. `make netlist` netlists them and adds a 0.15 fF x wires capacitor to ground on every local net of every leaf and assembly. Behavioural twins of the oscillator, divider, modulator, detector, pump and filter are in `model/`. The control logic is not built yet, so the benches drive the core's controls from ideal sources through the project's own inverters.

## Results

RESULTS_TABLE

## What you need

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs every bench at the tt, ss and ff corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands on the pending list (`signoff/pending`). |
| ngspice 45 with OSDI, OpenVAF, Verilator | Simulation, the behavioural twins |
| xschem | Netlisting the leaf cells |
| Python 3 with numpy, scipy, matplotlib and pytest | Benches, measurements and tests (installed by `make setup`) |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models and cards |

On a fresh machine of this kind, two commands do all the set-up and the work:

```
make loop     # the transistor loop bench at tt
make check    # the tests, then signoff run over every bench and corner
```

`make bench BENCH=osc CORNER=ss` runs one bench at one corner while you design, and `make plots` redraws the plots in `doc/plots/` from the last `osc` and `loop` runs at tt.

## The loop bench

The `loop` bench closes the whole loop on transistors at 2406.25 MHz (N = 9, F = 10, pump code 8). It first picks the band as the control logic will, by a binary search at vctrl = vdd/2 followed by a count at the neighbouring band, and finds the locked control voltage by a secant search on the oscillator alone. The core is then powered up in standby with the filter preset to that voltage. Ring, divider and modulator are released together (the accumulator preset to 8), and the detector reset and pump hold are released on the following falling reference edge. A first run with the loop held open measures the time from the release to the first divider edge, so that the reference can be placed to lead that edge by exactly 200 ps in the second run, which lasts 40 reference cycles.

| Figure | Meaning |
|---|---|
| `count_errors` | sliding windows of 16 divider periods whose count of N+1 periods differs from 10, or that hold a period other than N or N+1 |
| `correction_ps` | phase error removed, from the first divider edge to the mean of the last 8, with the modulator's own pattern taken out about its mean; positive toward lock |
| `power_mw` | supply power over the last 16 reference cycles, buffer driving the tile load (0.5 pF, 50 ohm, 0.5 pF) |
| `cpu_min` | CPU minutes of the bench's simulations |

LOOP_TEXT

## Swapping blocks

The loop was first closed with every block behavioural, then the behavioural blocks were swapped for their transistors one at a time. Each row below is one run of the `loop` bench at tt (schematic where a block is transistors), with `BUSTAR_MODEL_BLOCKS` naming the blocks that stay behavioural. The lock window, ladder, buffer and control inverters are transistors in every run.

| Behavioural in the run | count_errors | correction_ps | start, end error (ps) | power_mw | cpu_min |
|---|---|---|---|---|---|
| vco, div, sdm, pfd, cp, lf | 0 | 165.9 | 226.4, 60.5 | 1.51 | 7.7 |
| div, sdm, pfd, cp, lf (oscillator swapped) | 0 | 56.2 | 226.0, 169.8 | 3.72 | 15.2 |
| div, sdm, cp, lf (detector swapped) | 0 | 57.9 | 226.0, 168.1 | 3.72 | 20.0 |
| div, sdm, lf (pump swapped) | 0 | 52.6 | 227.3, 174.7 | 3.74 | 27.1 |
| div, sdm (filter swapped) | 0 | 69.3 | 225.1, 155.8 | 3.74 | 26.9 |
| sdm (divider swapped) | not finished: stopped after about 70 minutes to free the cores for the full run | | | | |
| none | see the loop bench figures above | | | | |

These runs were made with an earlier revision of the bench, which drove the static controls through 1 kohm and powered the core up for 40 ns before the release, so their CPU times are longer than the final bench's. The start error is the residual after the modulator's pattern is taken out about its mean, which with the behavioural divider lies about 26 ps above the raw 200 ps. The correction fell from 166 ps to about 56 ps when the oscillator was swapped. Two effects of the transistor ring show in these runs. Its phase error grows by about 30 ps over the first 8 cycles after the release, so it starts about 0.1 % slow while its rail settles, and its frequency follows a vctrl step with a time constant of about 7 ns (bench ring_step). How much each costs has not been separated yet.

## Status

Rows that are not met, and every part of the specification not built yet, stand in `signoff/pending` with their reasons and best figures. `doc/design_review.rst` lists the review findings of the plan and what covers each, and `doc/failures.md` keeps the design failures met so far.

## Sources

| Title | Authors | Used for |
|---|---|---|
| Design of a Digital Sigma-Delta Converter for a Fractional PLL (in Spanish) | M. Cebey, J. Oreggioni | the modulator's bit slice, the K+M and K-M coding with sign feedback, the NAND reset in the flip-flop |
| Digitally Controlled Oscillator for an All-Digital Phase-Locked Loop (in Russian) | R. I. Khalirbaginov | equal loads on every ring node, frequency search by counting |
