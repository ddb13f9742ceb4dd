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

Every analog block is a transistor-level circuit: the leaf cells are xschem schematics in `xschem/`, and the assemblies (oscillator, divider, modulator and the analog core) are hand-written SPICE in `spice/`. The detector, lock window and divider are drawn from gate leaves (inverter, NAND, NOR, transmission gate, pass-gate AND, OR and XOR, and TSPC flip-flops with their logic merged into the first stage), each a schematic of its own. The other leaves were first placed on a grid by scripts that are not kept in the repository, with each device joined by net labels and its size reason written beside it; they are still to be redrawn. `make netlist` netlists every leaf, keeps each leaf's own subcircuit (a gate is a cell of its own) and adds a 0.15 fF x wires capacitor to ground on every local net of every leaf and assembly. Behavioural twins of the oscillator, divider, modulator, detector, pump, filter, ladder and lock window are in `model/`.

The control logic is synthesisable SystemVerilog in `rtl/` (top `bustar_ctrl`, see `rtl/README.md`): registers, start-up sequencer, band search, gain trim, lock detection, standby and the hand-over of N and F into the fdiv domain. Its self-checking bench (`logic`) runs it through Verilator in ngspice's d_cosim around the behavioural loop, and `reset` checks in Icarus that every output is known after reset. The transistor benches do not hold the logic yet: they drive the core's controls from sources through resistors or the project's own inverters.

## Results

Every figure below comes from the one full `signoff run` of `.ci/run` in a clean clone of revision c8787ee (empty HOME, 8 cores). Figures of transistor benches are from the schematic with estimated wire loads, and rows named `_wires2` are the same benches with every wire load doubled. The logic rows come from the behavioural loop with the control logic in d_cosim (`logic`) and from Icarus (`reset`). A blank corner is one where the row is not judged. "no figure" means the bench gave none at that corner, and "not built" means the bench or model behind the row does not exist yet. Every row that is not met stands on the pending list with its reason.

| Row | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| range_low | <= 1.6 GHz | 1.239 | 1.055 | 1.9842 | pending |
| range_high | >= 3.2 GHz | 3.9625 | 3.0813 | 6.0822 | pending |
| band_overlap | >= 20 % | 57.6 | 4.1 | 63.36 | pending |
| modulator_count | <= 0 | 0 | 0 | 0 | met |
| modulator_reset | <= 1 cycles | 0 | 0 | 0 | met |
| modulator_mismatch | <= 0 | 0 |  |  | met |
| modulator_mismatch_seeds | >= 10 | 10 |  |  | met |
| supply_jitter | <= 15 ps | 7.456 | 12.38 | 28.394 | pending |
| loop_count | <= 0 | 0 |  |  | met |
| loop_correction | >= 50 ps | 157.93 |  |  | met |
| loop_agreement | <= 20 % | not built |  |  | not built |
| power | <= 44 mW | 3.749 |  |  | met |
| lock_settle | <= 100 ppm | not built | not built | not built | not built |
| lock_flag | >= 1 | not built | not built | not built | not built |
| lock_count | <= 0 | not built | not built | not built | not built |
| lock_correction | >= 10 ps | not built | not built | not built | not built |
| agreement | <= 20 % | not built | not built | not built | not built |
| bw_low | >= 1.125 MHz | not built | not built | not built | not built |
| bw_high | <= 1.875 MHz | not built | not built | not built | not built |
| phase_margin | >= 55 deg | not built | not built | not built | not built |
| band_search | <= 0 | not built | not built | not built | not built |
| relock | <= 1.0 us | not built | not built | not built | not built |
| jitter | <= 12 ps |  | not built |  | not built |
| spur | <= -30 dBc | not built |  |  | not built |
| logic_bench | <= 0 | 0 |  |  | met |
| logic_cases | >= 8 | 13 |  |  | met |
| logic_reset | <= 0 | 0 |  |  | met |
| flow_violations | <= 0 | not built |  |  | not built |
| flow_setup | >= 0 ns | not built |  |  | not built |
| flow_hold | >= 0 ns | not built |  |  | not built |
| range_low_wires2 | <= 1.6 GHz | 1.2387 | 1.0548 | 1.9838 | pending |
| range_high_wires2 | >= 3.2 GHz | 3.9548 | 3.0761 | 6.0697 | pending |
| band_overlap_wires2 | >= 20 % | 57.8 | 4.5 | 63.15 | pending |
| modulator_count_wires2 | <= 0 | 0 | 0 | 0 | met |
| modulator_reset_wires2 | <= 1 cycles | 0 | 0 | 0 | met |
| modulator_mismatch_wires2 | <= 0 | 0 |  |  | met |
| supply_jitter_wires2 | <= 15 ps | 7.583 | 12.419 | 28.352 | pending |
| loop_count_wires2 | <= 0 | 0 |  |  | met |
| loop_correction_wires2 | >= 50 ps | 157.05 |  |  | met |
| loop_agreement_wires2 | <= 20 % | not built |  |  | not built |
| power_wires2 | <= 44 mW | 3.755 |  |  | met |
| lock_settle_wires2 | <= 100 ppm | not built | not built | not built | not built |
| lock_flag_wires2 | >= 1 | not built | not built | not built | not built |
| lock_count_wires2 | <= 0 | not built | not built | not built | not built |
| lock_correction_wires2 | >= 10 ps | not built | not built | not built | not built |
| agreement_wires2 | <= 20 % | not built | not built | not built | not built |
| bw_low_wires2 | >= 1.125 MHz | not built | not built | not built | not built |
| bw_high_wires2 | <= 1.875 MHz | not built | not built | not built | not built |
| phase_margin_wires2 | >= 55 deg | not built | not built | not built | not built |
| band_search_wires2 | <= 0 | not built | not built | not built | not built |
| relock_wires2 | <= 1.0 us | not built | not built | not built | not built |
| jitter_wires2 | <= 12 ps |  | not built |  | not built |
| spur_wires2 | <= -30 dBc | not built |  |  | not built |
| modulator_mismatch_seeds_wires2 | >= 10 | 10 |  |  | met |
| restart_error | >= -20 <= 20 ps | 11.925 | -177.587 | 89.332 | pending |
| ring_power | <= 3.5 mW | 2.2181 |  |  | met |
| tuning_pole | >= 14.5 MHz | 22.7 | 10.5 | 43.6 | pending |
| divider_ratio | <= 0 | 0 | 0 | 0 | met |
| divider_first_edge | <= 0 | 0 | 0 | 0 | met |
| divider_first_window | <= 0 | 0 | 0 | 0 | met |
| modulator_settle | <= 150 ps | 49 | 64.7 | 38.9 | met |
| pfd_sign | <= 0 | 0 | 0 | 0 | met |
| pfd_enable | <= 0 | 0 | 0 | 0 | met |
| lockwin_cycles | <= 0 | 0 | 0 | 0 | met |
| lockwin_window | >= 0.9 <= 1.8 ns | 1.1594 | 1.4774 | 1.0369 | met |
| pump_mismatch | <= 5 % | 2.708 | 5.171 | no figure | pending |
| pump_hold_leak | <= 2.5 nA | 0.1191 | 4.369 | no figure | pending |
| ladder_error | >= -10 <= 10 mV | -6.555 | -8.556 | no figure | pending |
| buffer_swing | >= 90 % | 99.37 | 93.62 | 100.7 | met |

The run took 56 minutes of wall time and 280 CPU minutes on 8 cores: the spec check 43 minutes and the planted fault (the logic bench again on the patched copy) 12. The largest benches are the mismatch seeds of the modulator (85 CPU minutes at wires 1 and 2), the modulator over all fractions (48), the transistor loop (41), the oscillator (30), the logic bench and its fault (25) and the divider benches (27). On a machine of 2 cores this comes to well over CI's 120 minutes, so CI needs cheaper modulator benches before it fits there.

## What you need

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs every bench at the tt, ss and ff corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands on the pending list (`signoff/pending`). |
| ngspice 45 with OSDI, OpenVAF, Verilator | Simulation, the behavioural twins, the control logic in d_cosim |
| Icarus Verilog | The control logic's reset test |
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

The `loop` bench closes the whole loop on transistors at 2406.25 MHz (N = 9, F = 10, pump code 8). It first picks the band as the control logic will, by a binary search at vctrl = vdd/2 followed by a count at the neighbouring band, and finds the locked control voltage by a secant search on the oscillator alone, read from 12 to 18 ns after the oscillator's release so that its rail has settled. Every run of the core then starts from the standby operating point: pump held, detector in reset, ring stopped, divider and modulator in reset, with the filter held at the locked voltage. Ring, divider and modulator are released together (accumulator preset to 8), and the detector reset and pump hold are released on the following falling reference edge. A first run with the loop held open measures the time from the release to the first divider edge and the ring's own phase drift after its restart. The second run releases the core so that a reference edge leads the first divider edge by exactly 200 ps, and lasts 40 reference cycles.

| Figure | Meaning |
|---|---|
| `count_errors` | sliding windows of 16 divider periods whose count of N+1 periods differs from 10, or that hold a period other than N or N+1 |
| `correction_ps` | phase error removed, from the first divider edge to the mean of the last 8, with the modulator's own pattern taken out about its mean; positive toward lock |
| `correction_less_drift_ps` | the same with the ring's own restart drift, measured in the open run, taken out |
| `ring_drift_ps` | phase the ring loses after the first divider edge while its rail settles from the restart, loop open |
| `power_mw` | supply power over the last 16 reference cycles, buffer driving the tile load (0.5 pF, 50 ohm, 0.5 pF) |
| `pump_bias_drift_mv` | largest move of the pump's reference and source bias nodes over the run, averaged over each reference period |
| `cpu_min` | CPU minutes of the bench's simulations |

The core holds 606 FinFETs: divider 127, modulator 196, pump 93, oscillator 78, detector 36, ladder 36, lock window 26, buffer 12. With a step limit of 2.5 ps, KLU and a 1 Gohm shunt on every node, the run costs about 7 CPU seconds a simulated nanosecond, and the whole bench about 20 CPU minutes at each wire load (schematic, tt, CI run: 20.9 minutes at wires 1 and 19.6 at wires 2), within the plan's 25. A step of 5 ps stops the divider's TSPC stages at ff, so the step stays at 2.5 ps. Edges move by under 5 ps over the 40 cycles against a 2 ps step.

The lock transient plot `doc/plots/lock.png` is drawn by `bustar/plots.py` from the `loop` bench at tt (schematic, wires 1), and the tuning plot `doc/plots/tuning.png` from the `osc` bench at tt (schematic, wires 1).

## Swapping blocks

The loop was first closed with every block behavioural, then the behavioural blocks were swapped for their transistors one at a time. Each row below is one run of the `loop` bench at tt (schematic where a block is transistors), with `BUSTAR_MODEL_BLOCKS` naming the blocks that stay behavioural. The lock window, ladder, buffer and control inverters are transistors in every run.

| Behavioural in the run | count_errors | correction_ps | start, end error (ps) | power_mw | cpu_min |
|---|---|---|---|---|---|
| vco, div, sdm, pfd, cp, lf | 0 | 165.9 | 226.4, 60.5 | 1.51 | 7.7 |
| div, sdm, pfd, cp, lf (oscillator swapped) | 0 | 56.2 | 226.0, 169.8 | 3.72 | 15.2 |
| div, sdm, cp, lf (detector swapped) | 0 | 57.9 | 226.0, 168.1 | 3.72 | 20.0 |
| div, sdm, lf (pump swapped) | 0 | 52.6 | 227.3, 174.7 | 3.74 | 27.1 |
| div, sdm (filter swapped) | 0 | 69.3 | 225.1, 155.8 | 3.74 | 26.9 |
| div, sdm, from the standby operating point | 0 | 179.6 | 226.1, 46.5 | 3.74 | 14.2 |
| none (lean divider and detector, from the standby operating point) | 0 | 157.9 | 225.9, 68.0 | 3.75 | 20.5 |

The first five runs were made with the first session's bench, which powered the core up from zero 12 to 40 ns before the release, and with the first divider, detector and lock window. The pump's reference and replica amplifiers were still settling when the pump was released, which cost most of the correction once the oscillator was transistors. The sixth run, with the first detector and lock window, starts from the standby operating point, and the last is the final bench with every block on transistors. The start error is the residual after the modulator's pattern is taken out about its mean, which lies about 26 ps above the raw 200 ps. The transistor ring still loses about 12 ps after the first divider edge while its rail settles from the restart (`ring_drift_ps`), and its frequency follows a vctrl step with a time constant of about 7 ns (bench ring_step).

## Status

Rows that are not met, and every part of the specification not built yet, stand in `signoff/pending` with their reasons and best figures. `doc/design_review.rst` lists the review findings of the plan and what covers each, and `doc/failures.md` keeps the design failures met so far.

## Sources

| Title | Authors | Used for |
|---|---|---|
| Design of a Digital Sigma-Delta Converter for a Fractional PLL (in Spanish) | M. Cebey, J. Oreggioni | the modulator's bit slice, the K+M and K-M coding with sign feedback, the NAND reset in the flip-flop |
| Digitally Controlled Oscillator for an All-Digital Phase-Locked Loop (in Russian) | R. I. Khalirbaginov | equal loads on every ring node, frequency search by counting |
