# Crossings of the specification's ranges

The corners tt, ss and ff hold each process with one supply, temperature and passive scale. The specification's ranges also allow their crossings, and each block's shortest bench is run once at each of them, outside CI, before the corners count as closed. `make crossings` exports a committed revision (HEAD unless `REVISION` names another) with git archive, builds its netlists and models there, runs the benches through `signoff sim` with `--corner` and `--at`, reads the figures that each bench prints in its own log, and holds them against the limits of the revision's rows. The readings in this file are the script's own reading, not signoff's verdict. Every wire load stays at the schematic estimate (wires = 1).

The runs were made on revision 277ede0, exported with git archive into `/work/scratch/lead/cross_final/tree_277ede0`, where its own Makefile built the netlists and models. The runs of lockwin, pump, buffer, ring_step, divider_start, divider, modulator were read from an earlier invocation, whose state was this: The runs were made on revision dde0924, exported with git archive into `/work/scratch/lead/cross_blocks/tree_dde0924`, where its own Makefile built the netlists and models. The work tree stood at revision 230298b. The runs of supply were read from an earlier invocation, whose state was this: The runs were made on revision dde0924, exported with git archive into `/work/scratch/lead/cross_supply/tree_dde0924`, where its own Makefile built the netlists and models. The runs of osc were read from an earlier invocation, whose state was this: The runs were made on revision dde0924, exported with git archive into `/work/scratch/lead/cross_osc/tree_dde0924`, where its own Makefile built the netlists and models.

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
| oscillator: ring, bias, transconductor, header | ring_step | its shortest bench, about 1.2 CPU minutes, and it runs the switched-capacitor bias from power-up and the transconductor, the parts that meet R, C and devices together |
| divider (with the modulator at N = 9, F = 10) | divider_start | about 4 CPU minutes, and it counts every cycle from the release |
| divider | divider | about 5 to 7 CPU minutes, every ratio from 6 to 13 at 1.3 and 3.6 GHz on the divider alone, so that the divider is run even where divider_start cannot hold the modulator's leaves |
| modulator | modulator | its shortest bench, about 2 CPU minutes, every fraction from 0 to 15 |
| oscillator and its bias on a rippled supply | supply | the supply-induced jitter row, 6 to 8 CPU minutes a run |
| oscillator: bands, range, restart and spread | osc | the range, overlap, restart and spread rows, which the passive scales move most because the band capacitors and the switched-capacitor bias follow C while the devices do not, 13 to 22 CPU minutes a run |

These benches are left out of the crossings:

- modulator_mc: ten mismatch seeds, drawn at tt alone
- loop: whole core, about 27 CPU minutes a run, its rows are set at tt alone
- lock: whole core and settling run, 27 to 30 CPU minutes a run, not a block bench
- model: fitted loop, about 20 CPU minutes a run, not a block bench
- logic: control logic around the behavioural loop, on which no corner bears
- reset: zero-delay Icarus run, on which no corner bears

## Slow and cold

Corner ss with temp = -40, wires = 1.

| Bench | Row | Figure | Limit | Reading (own reading, not signoff's verdict) | cpu_min |
|---|---|---|---|---|---|
| pfd | pfd_sign | 0 | <= 0 | met | 0.89 |
| pfd | pfd_enable | 0 | <= 0 | met | 0.89 |
| lockwin | lockwin_cycles | 0 | <= 0 | met | 1.16 |
| lockwin | lockwin_window | 0.9135 | >= 0.9 <= 1.8 ns | met | 1.16 |
| pump | pump_mismatch | 0.3599 | <= 5 % | met | 0.82 |
| pump | pump_hold_leak | 0.09913 | <= 2.5 nA | met | 0.82 |
| pump | ladder_error | 4.258 | >= -10 <= 10 mV | met | 0.82 |
| buffer | buffer_swing | 94.94 | >= 90 % | met | 0.11 |
| ring_step | tuning_pole | 29.8 | >= 14.5 MHz | met | 3.02 |
| divider_start | divider_first_window | 0 | <= 0 | met | 6.86 |
| divider | divider_ratio | 0 | <= 0 | met | 8 |
| divider | divider_handover | 2 | <= 0 | missed | 8 |
| divider | divider_first_edge | 0 | <= 0 | met | 8 |
| modulator | modulator_count | 0 | <= 0 | met | 2.96 |
| modulator | modulator_reset | 0 | <= 1 cycles | met | 2.96 |
| modulator | modulator_settle | 55.2 | <= 150 ps | met | 2.96 |
| supply | supply_jitter | 6.743 | <= 15 ps | met | 6.66 |
| supply | ref_spur | -69.62 | <= -40 dBc | met | 6.66 |
| osc | range_low | 1.0409 | <= 1.6 GHz | met | 17.69 |
| osc | range_high | 3.3803 | >= 3.2 GHz | met | 17.69 |
| osc | band_overlap | 65.88 | >= 20 % | met | 17.69 |
| osc | restart_error | -4.49 | >= -20 <= 20 ps | met | 17.69 |
| osc | ring_spread | 77.04 | >= 80 <= 120 % | missed | 17.69 |
| osc | kvco_spread | 106.85 | >= 85 <= 115 % | met | 17.69 |
| osc | ring_nominal | 77.04 | >= 99 <= 101 % | missed (row set at tt alone) | 17.69 |
| osc | kvco_nominal | 106.85 | >= 99 <= 101 % | missed (row set at tt alone) | 17.69 |
| osc | ring_power | 2.6151 | <= 3.5 mW | met (row set at tt alone) | 17.69 |

## Fast and hot at low supply

Corner ff with vdd = 0.665, temp = 125, wires = 1.

| Bench | Row | Figure | Limit | Reading (own reading, not signoff's verdict) | cpu_min |
|---|---|---|---|---|---|
| pfd | pfd_sign | 0 | <= 0 | met | 0.87 |
| pfd | pfd_enable | 0 | <= 0 | met | 0.87 |
| lockwin | lockwin_cycles | 0 | <= 0 | met | 1.28 |
| lockwin | lockwin_window | 1.3878 | >= 0.9 <= 1.8 ns | met | 1.28 |
| pump | pump_mismatch | 1.154 | <= 5 % | met | 0.46 |
| pump | pump_hold_leak | 1.54 | <= 2.5 nA | met | 0.46 |
| pump | ladder_error | 1.992 | >= -10 <= 10 mV | met | 0.46 |
| buffer | buffer_swing | 100.6 | >= 90 % | met | 0.08 |
| ring_step | tuning_pole | 55.6 | >= 14.5 MHz | met | 2.78 |
| divider_start | divider_first_window | 0 | <= 0 | met | 6.34 |
| divider | divider_ratio | 0 | <= 0 | met | 8.62 |
| divider | divider_handover | 2 | <= 0 | missed | 8.62 |
| divider | divider_first_edge | 0 | <= 0 | met | 8.62 |
| modulator | modulator_count | 0 | <= 0 | met | 3.03 |
| modulator | modulator_reset | 0 | <= 1 cycles | met | 3.03 |
| modulator | modulator_settle | 50.4 | <= 150 ps | met | 3.03 |
| supply | supply_jitter | 6.697 | <= 15 ps | met | 5.75 |
| supply | ref_spur | -54.05 | <= -40 dBc | met | 5.75 |
| osc | range_low | 1.7823 | <= 1.6 GHz | missed | 16.94 |
| osc | range_high | 5.1137 | >= 3.2 GHz | met | 16.94 |
| osc | band_overlap | 62.11 | >= 20 % | met | 16.94 |
| osc | restart_error | 27.631 | >= -20 <= 20 ps | missed | 16.94 |
| osc | ring_spread | 124.81 | >= 80 <= 120 % | missed | 16.94 |
| osc | kvco_spread | 87.58 | >= 85 <= 115 % | met | 16.94 |
| osc | ring_nominal | 124.81 | >= 99 <= 101 % | missed (row set at tt alone) | 16.94 |
| osc | kvco_nominal | 87.58 | >= 99 <= 101 % | missed (row set at tt alone) | 16.94 |
| osc | ring_power | 2.3344 | <= 3.5 mW | met (row set at tt alone) | 16.94 |

## Slow devices, R and C at 0.8

Corner ss with rscale = 0.8, cscale = 0.8, wires = 1.

| Bench | Row | Figure | Limit | Reading (own reading, not signoff's verdict) | cpu_min |
|---|---|---|---|---|---|
| pfd | pfd_sign | 0 | <= 0 | met | 0.8 |
| pfd | pfd_enable | 0 | <= 0 | met | 0.8 |
| lockwin | lockwin_cycles | 0 | <= 0 | met | 1.28 |
| lockwin | lockwin_window | 1.2104 | >= 0.9 <= 1.8 ns | met | 1.28 |
| pump | pump_mismatch | 2.538 | <= 5 % | met | 0.46 |
| pump | pump_hold_leak | 0.7878 | <= 2.5 nA | met | 0.46 |
| pump | ladder_error | -2.753 | >= -10 <= 10 mV | met | 0.46 |
| buffer | buffer_swing | 100.6 | >= 90 % | met | 0.07 |
| ring_step | tuning_pole | 43.3 | >= 14.5 MHz | met | 2.43 |
| divider_start | divider_first_window | 0 | <= 0 | met | 6.63 |
| divider | divider_ratio | 0 | <= 0 | met | 8.53 |
| divider | divider_handover | 2 | <= 0 | missed | 8.53 |
| divider | divider_first_edge | 0 | <= 0 | met | 8.53 |
| modulator | modulator_count | 0 | <= 0 | met | 2.73 |
| modulator | modulator_reset | 0 | <= 1 cycles | met | 2.73 |
| modulator | modulator_settle | 65.7 | <= 150 ps | met | 2.73 |
| supply | supply_jitter | 7.449 | <= 15 ps | met | 6.04 |
| supply | ref_spur | -61.32 | <= -40 dBc | met | 6.04 |
| osc | range_low | 1.4107 | <= 1.6 GHz | met | 18.14 |
| osc | range_high | 4.0282 | >= 3.2 GHz | met | 18.14 |
| osc | band_overlap | 54.68 | >= 20 % | met | 18.14 |
| osc | restart_error | 30.225 | >= -20 <= 20 ps | missed | 18.14 |
| osc | ring_spread | 97.99 | >= 80 <= 120 % | met | 18.14 |
| osc | kvco_spread | 76.71 | >= 85 <= 115 % | missed | 18.14 |
| osc | ring_nominal | 97.99 | >= 99 <= 101 % | missed (row set at tt alone) | 18.14 |
| osc | kvco_nominal | 76.71 | >= 99 <= 101 % | missed (row set at tt alone) | 18.14 |
| osc | ring_power | 2.1473 | <= 3.5 mW | met (row set at tt alone) | 18.14 |

## Fast devices, R and C at 1.2

Corner ff with rscale = 1.2, cscale = 1.2, wires = 1.

| Bench | Row | Figure | Limit | Reading (own reading, not signoff's verdict) | cpu_min |
|---|---|---|---|---|---|
| pfd | pfd_sign | 0 | <= 0 | met | 0.86 |
| pfd | pfd_enable | 0 | <= 0 | met | 0.86 |
| lockwin | lockwin_cycles | 0 | <= 0 | met | 1.21 |
| lockwin | lockwin_window | 1.4429 | >= 0.9 <= 1.8 ns | met | 1.21 |
| pump | pump_mismatch | 0.3434 | <= 5 % | met | 0.52 |
| pump | pump_hold_leak | 0.1864 | <= 2.5 nA | met | 0.52 |
| pump | ladder_error | -2.662 | >= -10 <= 10 mV | met | 0.52 |
| buffer | buffer_swing | 96.16 | >= 90 % | met | 0.1 |
| ring_step | tuning_pole | 42.6 | >= 14.5 MHz | met | 5.15 |
| divider_start | divider_first_window | 0 | <= 0 | met | 7.54 |
| divider | divider_ratio | 0 | <= 0 | met | 8.26 |
| divider | divider_handover | 2 | <= 0 | missed | 8.26 |
| divider | divider_first_edge | 0 | <= 0 | met | 8.26 |
| modulator | modulator_count | 0 | <= 0 | met | 3.44 |
| modulator | modulator_reset | 0 | <= 1 cycles | met | 3.44 |
| modulator | modulator_settle | 39.5 | <= 150 ps | met | 3.44 |
| supply | supply_jitter | 5.318 | <= 15 ps | met | 5.87 |
| supply | ref_spur | -56.57 | <= -40 dBc | met | 5.87 |
| osc | range_low | 1.3752 | <= 1.6 GHz | met | 19.55 |
| osc | range_high | 4.6675 | >= 3.2 GHz | met | 19.55 |
| osc | band_overlap | 74.16 | >= 20 % | met | 19.55 |
| osc | restart_error | 1.748 | >= -20 <= 20 ps | met | 19.55 |
| osc | ring_spread | 105.48 | >= 80 <= 120 % | met | 19.55 |
| osc | kvco_spread | 110.72 | >= 85 <= 115 % | met | 19.55 |
| osc | ring_nominal | 105.48 | >= 99 <= 101 % | missed (row set at tt alone) | 19.55 |
| osc | kvco_nominal | 110.72 | >= 99 <= 101 % | missed (row set at tt alone) | 19.55 |
| osc | ring_power | 3.5138 | <= 3.5 mW | missed (row set at tt alone) | 19.55 |

Note that ring_step ran again at a finer step (2p to 1p).
Note that osc ran again at a finer step (2p to 1p).

## CPU time

The `cpu_min` column is the figure that each bench prints for its own simulations. The whole `signoff sim` process of each run took these CPU minutes:

| Bench | Slow and cold | Fast and hot at low supply | Slow devices, R and C at 0.8 | Fast devices, R and C at 1.2 |
|---|---|---|---|---|
| pfd | 0.94 | 0.92 | 0.84 | 0.89 |
| lockwin | 1.20 | 1.33 | 1.32 | 1.25 |
| pump | 0.86 | 0.49 | 0.49 | 0.56 |
| buffer | 0.15 | 0.12 | 0.10 | 0.14 |
| ring_step | 3.08 | 2.85 | 2.51 | 5.23 |
| divider_start | 6.92 | 6.39 | 6.69 | 7.59 |
| divider | 8.08 | 8.70 | 8.62 | 8.35 |
| modulator | 3.01 | 3.08 | 2.78 | 3.48 |
| supply | 6.74 | 5.84 | 6.13 | 5.95 |
| osc | 17.83 | 17.08 | 18.30 | 19.71 |

The runs took 196.5 CPU minutes in all.
