# Crossings of the specification's ranges

The corners tt, ss and ff hold each process with one supply, temperature and passive scale. The specification's ranges also allow their crossings, and each block's shortest bench is run once at each of them, outside CI, before the corners count as closed. `make crossings` runs them through `signoff sim` with `--corner` and `--at`, reads the figures that each bench prints in its own log, and holds them against the limits of the rows in `signoff/`. The readings in this file are the script's own reading, not signoff's verdict. Every wire load stays at the schematic estimate (wires = 1).

The run started on revision 814db9b with these files changed in the work tree: `signoff/bustar.toml`, `signoff/parts/cp.toml`, `signoff/parts/div.toml`, `signoff/parts/flow.toml`, `signoff/parts/model.toml`, `signoff/parts/sdm.toml`, `signoff/pending`, `xschem/buf.sch`, `xschem/core_inv.sch`, `xschem/cp.sch`, `xschem/inv.sym`, `xschem/ladder.sch`, `xschem/lf.sch`, `xschem/nand2.sym`, `xschem/nor2.sym`, `xschem/ring_gm.sch`, `xschem/sdm_drv.sch`, `xschem/sdm_fa.sch`, `xschem/sdm_ff.sch`, `xschem/sdm_ffs.sch`, `xschem/tg.sch`, `xschem/tg.sym`. The runs of pfd, lockwin, pump, divider, modulator were read from an earlier invocation, whose state was this: The run started on revision 814db9b with these files changed in the work tree: `signoff/parts/cp.toml`, `signoff/parts/flow.toml`, `signoff/parts/sdm.toml`, `xschem/buf.sch`, `xschem/core_inv.sch`, `xschem/cp.sch`, `xschem/inv.sym`, `xschem/ladder.sch`, `xschem/lf.sch`, `xschem/nand2.sym`, `xschem/nor2.sym`, `xschem/ring_gm.sch`, `xschem/sdm_drv.sch`, `xschem/sdm_fa.sch`, `xschem/sdm_ff.sch`, `xschem/sdm_ffs.sch`, `xschem/tg.sch`, `xschem/tg.sym`. These leaf netlists were older than their schematics, and the benches ran them as they stood: `buf.sp`, `core_inv.sp`, `sdm_ff.sp`. The runs of ring_step, divider_start were read from an earlier invocation, whose state was this: The run started on revision 814db9b with these files changed in the work tree: `signoff/bustar.toml`, `signoff/parts/cp.toml`, `signoff/parts/div.toml`, `signoff/parts/flow.toml`, `signoff/parts/model.toml`, `signoff/parts/sdm.toml`, `signoff/pending`, `xschem/buf.sch`, `xschem/core_inv.sch`, `xschem/cp.sch`, `xschem/inv.sym`, `xschem/ladder.sch`, `xschem/lf.sch`, `xschem/nand2.sym`, `xschem/nor2.sym`, `xschem/ring_gm.sch`, `xschem/sdm_drv.sch`, `xschem/sdm_fa.sch`, `xschem/sdm_ff.sch`, `xschem/sdm_ffs.sch`, `xschem/tg.sch`, `xschem/tg.sym`.

| Crossing | Devices | vdd (V) | temp (C) | rscale, cscale |
|---|---|---|---|---|
| Slow and cold | ss | 0.665 | -40 | 1.2, 1.2 |
| Fast and hot at low supply | ff | 0.665 | 125 | 0.8, 0.8 |
| Slow devices, R and C at 0.8 | ss | 0.665 | 125 | 0.8, 0.8 |
| Fast devices, R and C at 1.2 | ff | 0.735 | -40 | 1.2, 1.2 |

## Benches

| Block | Bench | Why this bench |
|---|---|---|
| detector | pfd | its only bench, under a CPU minute |
| lock window | lockwin | its only bench, under a CPU minute, with the real detector ahead of it |
| pump, filter, trim ladder | pump | their only bench, under a CPU minute |
| output buffer | buffer | its only bench, a few FinFETs on the clock root load |
| oscillator: ring, bias, transconductor, header | ring_step | about 1.2 CPU minutes against 4 to 5 for supply and 11 to 20 for osc, and it runs the switched-capacitor bias from power-up and the transconductor, the parts that meet R, C and devices together |
| divider (with the modulator at N = 9, F = 10) | divider_start | about 4 CPU minutes, and it counts every cycle from the release |
| divider | divider | about 5 to 7 CPU minutes, every ratio from 6 to 13 at 1.3 and 3.6 GHz on the divider alone, so that the divider is run even where divider_start cannot hold the modulator's leaves |
| modulator | modulator | its shortest bench, about 2 CPU minutes, every fraction from 0 to 15 |

These benches are left out of the crossings:

- osc: 11 to 20 CPU minutes a run, the oscillator is run by ring_step
- supply: 4 to 5 CPU minutes a run, the oscillator is run by ring_step
- modulator_mc: ten mismatch seeds, drawn at tt alone
- loop: whole core, about 27 CPU minutes a run, its rows are set at tt alone
- lock: whole core and settling run, 27 to 30 CPU minutes a run, not a block bench
- model: fitted loop, about 28 CPU minutes a run, not a block bench
- logic: control logic around the behavioural loop, on which no corner bears
- reset: zero-delay Icarus run, on which no corner bears

## Slow and cold

Corner ss with temp = -40, wires = 1.

| Bench | Row | Figure | Limit | Reading (own reading, not signoff's verdict) | cpu_min |
|---|---|---|---|---|---|
| pfd | pfd_sign | 0 | <= 0 | met | 0.59 |
| pfd | pfd_enable | 0 | <= 0 | met | 0.59 |
| lockwin | lockwin_cycles | 0 | <= 0 | met | 0.81 |
| lockwin | lockwin_window | 0.9135 | >= 0.9 <= 1.8 ns | met | 0.81 |
| pump | pump_mismatch | 0.01662 | <= 5 % | met | 0.39 |
| pump | pump_hold_leak | 0.09913 | <= 2.5 nA | met | 0.39 |
| pump | ladder_error | 4.258 | >= -10 <= 10 mV | met | 0.39 |
| buffer | buffer_swing | 94.94 | >= 90 % | met | 0.08 |
| ring_step | tuning_pole | 45.7 | >= 14.5 MHz | met | 1.5 |
| divider_start | divider_first_window | 0 | <= 0 | met | 4.83 |
| divider | divider_ratio | 0 | <= 0 | met | 6.67 |
| divider | divider_first_edge | 0 | <= 0 | met | 6.67 |
| modulator | modulator_count | 0 | <= 0 | met | 2.13 |
| modulator | modulator_reset | 0 | <= 1 cycles | met | 2.13 |
| modulator | modulator_settle | 55.2 | <= 150 ps | met | 2.13 |

## Fast and hot at low supply

Corner ff with vdd = 0.665, temp = 125, wires = 1.

| Bench | Row | Figure | Limit | Reading (own reading, not signoff's verdict) | cpu_min |
|---|---|---|---|---|---|
| pfd | pfd_sign | 0 | <= 0 | met | 0.62 |
| pfd | pfd_enable | 0 | <= 0 | met | 0.62 |
| lockwin | lockwin_cycles | 0 | <= 0 | met | 0.76 |
| lockwin | lockwin_window | 1.3878 | >= 0.9 <= 1.8 ns | met | 0.76 |
| pump | pump_mismatch | 0.1626 | <= 5 % | met | 0.31 |
| pump | pump_hold_leak | 1.547 | <= 2.5 nA | met | 0.31 |
| pump | ladder_error | 1.992 | >= -10 <= 10 mV | met | 0.31 |
| buffer | buffer_swing | 100.6 | >= 90 % | met | 0.07 |
| ring_step | tuning_pole | 64.7 | >= 14.5 MHz | met | 1.58 |
| divider_start | divider_first_window | 0 | <= 0 | met | 3.96 |
| divider | divider_ratio | 0 | <= 0 | met | 4.59 |
| divider | divider_first_edge | 0 | <= 0 | met | 4.59 |
| modulator | modulator_count | 0 | <= 0 | met | 1.7 |
| modulator | modulator_reset | 0 | <= 1 cycles | met | 1.7 |
| modulator | modulator_settle | 50.4 | <= 150 ps | met | 1.7 |

## Slow devices, R and C at 0.8

Corner ss with rscale = 0.8, cscale = 0.8, wires = 1.

| Bench | Row | Figure | Limit | Reading (own reading, not signoff's verdict) | cpu_min |
|---|---|---|---|---|---|
| pfd | pfd_sign | 0 | <= 0 | met | 0.61 |
| pfd | pfd_enable | 0 | <= 0 | met | 0.61 |
| lockwin | lockwin_cycles | 0 | <= 0 | met | 0.72 |
| lockwin | lockwin_window | 1.2104 | >= 0.9 <= 1.8 ns | met | 0.72 |
| pump | pump_mismatch | 0.1623 | <= 5 % | met | 0.27 |
| pump | pump_hold_leak | 0.7988 | <= 2.5 nA | met | 0.27 |
| pump | ladder_error | -2.753 | >= -10 <= 10 mV | met | 0.27 |
| buffer | buffer_swing | 100.6 | >= 90 % | met | 0.07 |
| ring_step | tuning_pole | 56.4 | >= 14.5 MHz | met | 1.49 |
| divider_start | divider_first_window | 0 | <= 0 | met | 4.1 |
| divider | divider_ratio | 0 | <= 0 | met | 5.16 |
| divider | divider_first_edge | 0 | <= 0 | met | 5.16 |
| modulator | modulator_count | 0 | <= 0 | met | 1.9 |
| modulator | modulator_reset | 0 | <= 1 cycles | met | 1.9 |
| modulator | modulator_settle | 65.7 | <= 150 ps | met | 1.9 |

## Fast devices, R and C at 1.2

Corner ff with rscale = 1.2, cscale = 1.2, wires = 1.

| Bench | Row | Figure | Limit | Reading (own reading, not signoff's verdict) | cpu_min |
|---|---|---|---|---|---|
| pfd | pfd_sign | 0 | <= 0 | met | 0.53 |
| pfd | pfd_enable | 0 | <= 0 | met | 0.53 |
| lockwin | lockwin_cycles | 0 | <= 0 | met | 0.7 |
| lockwin | lockwin_window | 1.4429 | >= 0.9 <= 1.8 ns | met | 0.7 |
| pump | pump_mismatch | 0.03136 | <= 5 % | met | 0.48 |
| pump | pump_hold_leak | 0.1858 | <= 2.5 nA | met | 0.48 |
| pump | ladder_error | -2.662 | >= -10 <= 10 mV | met | 0.48 |
| buffer | buffer_swing | 96.16 | >= 90 % | met | 0.08 |
| ring_step | tuning_pole | 60.7 | >= 14.5 MHz | met | 2.39 |
| divider_start | divider_first_window | 0 | <= 0 | met | 4.25 |
| divider | divider_ratio | 0 | <= 0 | met | 6.49 |
| divider | divider_first_edge | 0 | <= 0 | met | 6.49 |
| modulator | modulator_count | 0 | <= 0 | met | 2.05 |
| modulator | modulator_reset | 0 | <= 1 cycles | met | 2.05 |
| modulator | modulator_settle | 39.5 | <= 150 ps | met | 2.05 |

Note that ring_step ran again at a finer step (2p to 1p).

## CPU time

The `cpu_min` column is the figure that each bench prints for its own simulations. The whole `signoff sim` process of each run took these CPU minutes:

| Bench | Slow and cold | Fast and hot at low supply | Slow devices, R and C at 0.8 | Fast devices, R and C at 1.2 |
|---|---|---|---|---|
| pfd | 0.61 | 0.65 | 0.64 | 0.56 |
| lockwin | 0.84 | 0.80 | 0.74 | 0.73 |
| pump | 0.41 | 0.33 | 0.30 | 0.50 |
| buffer | 0.12 | 0.09 | 0.10 | 0.11 |
| ring_step | 1.55 | 1.62 | 1.54 | 2.44 |
| divider_start | 4.87 | 4.00 | 4.15 | 4.29 |
| divider | 6.73 | 4.63 | 5.21 | 6.55 |
| modulator | 2.17 | 1.74 | 1.93 | 2.08 |

The runs took 63.0 CPU minutes in all.
