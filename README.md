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

Every figure below is from the schematic (transistor benches with estimated wire loads), from the full `signoff run` made at the end of the first session in a clean clone of revision ba5dddc. The benches were only refactored after it, and the pump, buffer, pfd, lockwin and osc benches gave the same figures at tt when run again. Rows named `_wires2` are the same benches with every wire load doubled. A blank corner is one where the row is not judged. Where a figure says "no figure", the bench gave none at that corner (see the pending list), or the run had not reached it when the session ended. The rows of the loop model, the control logic and its flow are not built yet and stand on the pending list.

| Row | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| range_low | <= 1.6 GHz | 1.2390 | 1.0550 | 1.9842 | pending |
| range_high | >= 3.2 GHz | 3.9625 | 3.0813 | 6.0822 | pending |
| band_overlap | >= 20 % | 57.60 | 4.10 | 63.36 | pending |
| modulator_count | <= 0 | 0 | 0 | 0 | met |
| modulator_reset | <= 1 cycles | 0 | 0 | 0 | met |
| modulator_mismatch | <= 0 | 0 |  |  | met |
| modulator_mismatch_seeds | >= 10 | 10 |  |  | met |
| supply_jitter | <= 15 ps | 7.456 | 12.380 | 28.394 | pending |
| loop_count | <= 0 | no figure |  |  | pending |
| loop_correction | >= 50 ps | no figure |  |  | pending |
| loop_agreement | <= 20 % | no figure |  |  | pending |
| power | <= 44 mW | no figure |  |  | pending |
| range_low_wires2 | <= 1.6 GHz | 1.2387 | 1.0548 | 1.9838 | pending |
| range_high_wires2 | >= 3.2 GHz | 3.9548 | 3.0761 | 6.0697 | pending |
| band_overlap_wires2 | >= 20 % | 57.80 | 4.50 | 63.15 | pending |
| modulator_count_wires2 | <= 0 | 0 | 0 | 0 | met |
| modulator_reset_wires2 | <= 1 cycles | 0 | 0 | 0 | met |
| modulator_mismatch_wires2 | <= 0 | 0 |  |  | met |
| supply_jitter_wires2 | <= 15 ps | 7.583 | 12.419 | 28.352 | pending |
| loop_count_wires2 | <= 0 | no figure |  |  | pending |
| loop_correction_wires2 | >= 50 ps | no figure |  |  | pending |
| loop_agreement_wires2 | <= 20 % | no figure |  |  | pending |
| power_wires2 | <= 44 mW | no figure |  |  | pending |
| modulator_mismatch_seeds_wires2 | >= 10 | 10 |  |  | met |
| pump_mismatch | <= 5 % | 2.708 | 5.171 | no figure | pending |
| pump_hold_leak | <= 2.5 nA | 0.1191 | 4.369 | no figure | pending |
| ladder_error | >= -10 <= 10 mV | -6.555 | -8.556 | no figure | pending |
| buffer_swing | >= 90 % | 99.37 | 93.62 | 100.7 | met |
| divider_ratio | <= 0 | no figure | 0 | no figure | pending |
| divider_first_edge | <= 0 | no figure | 0 | no figure | pending |
| restart_error | >= -20 <= 20 ps | 11.925 | -177.587 | 89.332 | pending |
| ring_power | <= 3.5 mW | 2.2181 |  |  | met |
| tuning_pole | >= 14.5 MHz | 22.7 | 10.5 | 43.6 | pending |
| pfd_sign | <= 0 | 0 | 0 | 0 | met |
| pfd_enable | <= 0 | 0 | 0 | 0 | met |
| lockwin_cycles | <= 0 | 0 | 0 | 0 | met |
| lockwin_window | >= 0.9 <= 1.8 ns | 1.3129 | 1.5036 | 1.2737 | met |
| modulator_settle | <= 150 ps | 49.0 | 64.7 | 38.9 | met |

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

The `loop` bench closes the whole loop on transistors at 2406.25 MHz (N = 9, F = 10, pump code 8). It first picks the band as the control logic will, by a binary search at vctrl = vdd/2 followed by a count at the neighbouring band, and finds the locked control voltage by a secant search on the oscillator alone. The core is then powered up in standby with the filter preset to that voltage and the ring rail and header gate preset to the standby voltages of the oscillator runs, because they would otherwise take about 30 ns to settle. Ring, divider and modulator are released together (the accumulator preset to 8), and the detector reset and pump hold are released on the following falling reference edge. A first run with the loop held open measures the time from the release to the first divider edge, so that the reference can be placed to lead that edge by exactly 200 ps in the second run, which lasts 40 reference cycles.

| Figure | Meaning |
|---|---|
| `count_errors` | sliding windows of 16 divider periods whose count of N+1 periods differs from 10, or that hold a period other than N or N+1 |
| `correction_ps` | phase error removed, from the first divider edge to the mean of the last 8, with the modulator's own pattern taken out about its mean; positive toward lock |
| `power_mw` | supply power over the last 16 reference cycles, buffer driving the tile load (0.5 pF, 50 ohm, 0.5 pF) |
| `cpu_min` | CPU minutes of the bench's simulations |

The bench is well over the plan's budget of 25 CPU minutes. In the full run at the end of the first session, the oscillator and latency runs took a few minutes, and the 40-cycle run at tt reached its own one-hour limit in ngspice after about 50 CPU minutes of one core, sharing the machine with the other benches, without finishing. The bench is therefore held to 50 minutes in CI, and its rows stand on the pending list until it is made faster. With a 2 ps step limit, which the control nodes need, every FinFET evaluation costs about 8 us, and the whole core runs at roughly 10 to 15 CPU seconds a simulated nanosecond. The lock transient plot (`doc/plots/lock.png`) is not drawn yet, because no all-transistor run of this revision of the bench had finished when the session ended.

The tuning plot `doc/plots/tuning.png` is drawn by `bustar/plots.py` from the `osc` bench at tt (schematic, wires 1).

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
