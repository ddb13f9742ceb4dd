# Behavioural loop model

The behavioural loop closes the PLL in ngspice on models of every block, so that long runs and corner sweeps cost seconds instead of hours. Each model has exactly the port list of its transistor twin with `_model` appended, takes its digital inputs as analog voltages sensed at vdd/2, and drives every digital output rail to rail with 20 ps edges. You can therefore swap one block at a time for its transistors.

## Blocks

| Subckt | Ports | Built from |
|---|---|---|
| `vco_model` | vdd vss ref vctrl band0 band1 band2 band3 run out_div out_buf | Verilog-A quadrature resonator (vco_model.va) |
| `div_model` | vdd vss in n0 n1 n2 n3 mod rst out | Verilator module (div_model.v) in d_cosim |
| `sdm_model` | vdd vss clk f0 f1 f2 f3 rst carry | Verilator module (sdm_model.v) in d_cosim |
| `pfd_model` | vdd vss ref fb en up upb dn dnb | XSPICE d_dff, d_and, d_or |
| `cp_model` | vdd vss up upb dn dnb code0 code1 code2 code3 hold out | Verilog-A current sources (cp_model.va) |
| `lf_model` | vss in out | R and C |
| `ladder_model` | vdd vss force0 force1 out | Verilog-A tap sources (ladder_model.va) |
| `lockwin_model` | vdd vss ref up dn wide | XSPICE d_or, d_buffer, d_and, d_dff |
| `ctrl_model` | the ports of `bustar_ctrl` (see below) | the RTL under rtl/ through Verilator, in d_cosim |

The oscillator integrates a quadrature pair whose rotation rate is 2π f(band, vctrl). Its output is a tanh of the in-phase state, so the edge timing comes from the resonator state and not from a thresholded waveform. When `run` is low the state is pulled to the bottom of the cycle and both outputs sit low. The first rising edge after `run` rises comes `restart` periods later, a quarter period by default. A longer restart holds the stopped state for the periods in between (an internal node counts them at the ring's own frequency), and a shorter one parks the state nearer its first edge. The `ref` pin matches the transistor oscillator's port list and is not connected inside the model.

The tuning curve of each band is given by its frequency at three control voltages (`f<band>_0` to `f<band>_2` at `v0`, `v1` and `v2`). Between them the frequency follows the parabola through the three points, and outside them it carries on along the parabola's end slope, so both the frequency and its slope are continuous. `bustar.fit.curve` computes the same curve for the budget. A band whose three values are left at zero follows the geometric curve f = f_mid(band) x (1 + kvco x (vctrl - vdd/2)), with f_mid geometric from `f_low` (band 0) to `f_high` (band 15). With no table at all, the defaults (1.45 GHz, 3.6 GHz and 0.55 per volt) give the curve that the logic bench is built around.

| Parameter | Default | Meaning |
|---|---|---|
| `f_low`, `f_high`, `kvco` | 1.45 GHz, 3.6 GHz, 0.55 /V | geometric curve for bands without a table |
| `v0`, `v1`, `v2` | 0.15, 0.35, 0.55 V | control voltages of the table |
| `f0_0` to `f15_2` | 0 | frequency of each band at each table voltage |
| `pole` | 0 | tuning pole in Hz, a first-order lag from vctrl to the frequency; 0 leaves it out |
| `trap_step` | 0 | step in s at which the resonator is pre-warped, and the step bound while the ring runs |
| `restart` | 0.25 | ring periods from the rising `run` to the first rising output edge |
| `step_edge` | 0.5 ps | step bound across each output edge |

The trapezoidal rule turns the resonator by 2 atan(ωh/2) in a step h instead of ωh, so at a 35 ps step a 3.2 GHz ring runs about 4 % slow. A deck whose step is held at h can set `trap_step` to h, and the model then integrates at (2/h) tan(ωh/2), which restores the frequency to within about 0.3 %. Steps shorter than h then run slightly fast, so leave it at 0 in decks with a fine step. While the ring runs, the model itself bounds the step to `trap_step`, so a deck can give the transient a far longer limit and step quickly through standby, where the ring is stopped.

The divider rises on the input edge that ends a cycle of N + mod input periods and falls after N/2 periods. It takes N on the first input edge of each cycle, as the transistor divider does, so a new N written on a rising fdiv edge divides the cycle that the edge starts. It samples `mod` on the falling edge and applies it to the rest of the same cycle, so a carry raised on fdiv rising edge k lengthens the interval that ends at edge k + 1. With the modulator preset to 8, the first fdiv edge then sits near the centre of the quantisation pattern. `rst` high holds the output low and restarts the count, and the first output edge after release comes N input edges later.

The modulator adds F to a 4-bit accumulator on every rising `clk` and raises `carry` for the cycle after each overflow. `rst` high presets the accumulator to 8 and clears `carry`.

The detector has two flip-flops with a common reset through an AND gate. The reset path is `reset_delay` (60 ps by default), of which 20 ps is in the flip-flop and the rest in the AND, so the narrowest up and dn pulses are that long. `en` low holds both flip-flops in reset. The divider's core delay is `delay` (40 ps by default), and its bridges add 11 ps to it between the input and output mid-rail crossings.

The pump sources Iunit x (base + code) while up is above upb and sinks it while dn is above dnb, with `base` 4 by default. Iunit is 250 nA at tt and follows vdd / (0.7 V x rscale), as the real pump's reference does. The card's `iunit_up` and `iunit_dn`, where they are not zero, set the two directions apart, and `leak` is a constant current into `out` (positive toward vdd) that flows whether or not the pump is held. `hold` high turns both pump currents off. All currents fold back within about 50 mV of their rail.

The ladder forces `out` to 0.35, 0.50 or 0.65 of the supply for force codes 1, 2 and 3, each tap behind its string's Thevenin resistance (12 kohm x rscale in all) and 1 kohm for its gate. Code 0 releases it. It stands in for the transistor ladder in long runs, where that cell's 40 FinFETs would cost more than the rest of the loop.

The lock window ANDs up or dn with its own copy delayed by `tw` (1.3 ns by default, the tt figure of bench lockwin) and sets `wide` from that. The flag is cleared 70 ps after each rising reference edge unless the AND is still high. The delay is a transport delay, because an inertial one lost its cancellations in the loop decks. Two pulses less than `tw` apart can therefore set `wide` once more than the transistor cell would, which happens only after a pulse of nearly a whole cycle.

`ctrl_model` is the control logic itself. Its ports are those of `bustar_ctrl` in the core's names (ref, reset_n, reg_addr0 to 2, reg_wdata0 to 7, reg_we, standby, fdiv, wide, reg_rdata0 to 7, lock, band0 to 3, code0 to 3, hold, force0, force1, run, restart, n0 to 3, f0 to 3). The register port, reset_n, standby and lock face the tile's logic, so they are XSPICE digital nodes that a deck drives with a `d_source` and reads with `eprvcd`. Only ref, fdiv and wide are sensed and only the core's controls are driven through bridges, because every bridge port costs time at every iteration.

The logic bench runs the same loop with the detector, lock window, divider, modulator and logic taken from `digital_model.sp` (`pfd_digital`, `lockwin_digital`, `div_digital`, `sdm_digital` and `ctrl_digital`). Their pins are XSPICE digital nodes, so N, F, the carry, wide, the detector enable and the pulses into the lock window pass between the blocks without bridges. Each such net keeps the 11 ps of the bridge pair it replaces (10 ps to mid-rail and 1 ps to sense). The deck senses ring, ref, fdiv, restart and hold at one `adc_bridge` for every block, and each block still drives its analog outputs through its own `dac_bridge`. Those five nets remain analog because a `d_cosim` core drops its earlier outputs when two of its inputs change at different times inside one analog step: inputs sensed from analog nets change only at analog time points, as in the bridged loop. The fitted loop of the model bench keeps the bridged blocks.

The filter copy `lf_model` has R1 = 27 kohm, C1 = 50 pF, C2 = 0.6 pF, R3 = 36.6 kohm and C3 = 0.5 pF, each scaled by rscale or cscale. It is the filter that the logic bench was built around and differs from the drawn filter (xschem/lf.sch, R3 = 80 kohm, C2 = 0.58 pF, C3 = 0.18 pF). The fitted loop uses `lf_fit`, which holds the drawn values.

## Fitted blocks

`bustar.fit.characterise` runs the transistor blocks at one corner and returns their figures, and `bustar.fit.model_cards` turns them into SPICE lines that a deck includes after `build/model/models.sp`. These lines define the fitted blocks under their own names, each with the ports of its twin, so that you swap a block by its name alone:

| Subckt | Built from | Fitted figures |
|---|---|---|
| `vco_fit` | `vco_model` | tuning table of every band at 0.15 V, vdd/2 and vdd - 0.15 V; tuning pole; restart from standby |
| `cp_fit` | `cp_model` | up and down unit currents at mid-rail; hold leakage with its sign |
| `pfd_fit` | `pfd_model` | narrowest up and dn pulse with both inputs together |
| `div_fit` | `div_model` | delay from the input edge that ends a cycle to the fdiv edge, N = 9 at 2406.25 MHz |
| `lf_fit` | R and C | the drawn filter's values, scaled by the deck's rscale and cscale |

The decks behind each figure follow the block benches: the ring as bench osc runs it, from its settled bias and transconductor state, one run for each control voltage that steps through the bands, each band read once it has settled (`bustar.osc.settled_frequency`), and the tuning pole from the 10 mV step of bench ring_step. The ring's restart is fitted after the calibration, because it needs the locked state at 2406.25 MHz (see Restart from standby). The pump figures come from the pump bench's DC deck, and the detector and divider figures from short transients of their leaves and assemblies. The model bench (`benches/model.py`) runs them, calibrates the fitted loop with the logic at 1609.375, 2406.25 and 3203.125 MHz and prints the budget and the band search.

## Held parameters

One figure of the model is held rather than fitted.

| Parameter | Held at | Transistors | Reason |
|---|---|---|---|
| `div_model` core delay | at least 40 ps (51 ps from input to output with the bridges) | 20 ps at tt, 26 ps at ss (divider delay deck of the fit) | With a core delay under 40 ps the logic and modulator d_cosim instances in the same deck report their XSPICE time behind their own at every divider edge (34,000 messages in a 35 us run at 9 ps, 1,700 in 1.5 us at 30 ps, none at 40 ps). |

The held delay adds about 31 ps to every divider edge. In lock the loop takes it out as a constant phase offset, and the fitted restart (next section) takes it out of the first edge after standby, so it is left only as extra delay inside the loop. The model bench gives its cost as `pm_min_held_divider_deg`, the least phase margin of the linear loop with that extra delay added (`bustar.budget.delayed_margin`), beside `pm_min_deg` without it. In the model bench at tt (wires 1, revision f831669) the held core lags the fitted divider by 30.7 ps, and the least phase margin falls from 66.209 to 66.194 degrees. At ss (revision 1fcb37a, recomputed with `bustar.budget` from that run's printed fit and calibrations) the excess is 24.8 ps and the margin falls from 59.379 to 59.367 degrees.

## Restart from standby

The transistor ring restarts from its stopped state more slowly than the resonator's quarter period, so the fitted ring's `restart` is set at each corner from the transistor core's own exit (`bustar.fit.restart_fit`). The model bench runs the whole core, open loop, from its standby operating point (filter held at the calibrated locked vctrl of 2406.25 MHz, N = 9, F = 10) to its first divider edge, as the loop bench's open run does. It then runs the fitted loop the same way and moves `restart` by the difference of the two latencies in ring periods. The restart is held in periods at 1609.375 and 3203.125 MHz, where no core run is made.

| Figure | Meaning |
|---|---|
| `first_edge_core_ps` | release to the core's first divider edge |
| `exit_error_core_ps` | that less one reference period, the core's exit error |
| `restart_periods` | fitted ring periods from the rising run to the ring's first rising edge |
| `exit_error_model_ps` | first divider edge less one reference period after the logic's release of the ring, in the model's relock runs at 2406.25 MHz, mean of both signs of the restart error |

In the model bench at tt (schematic core, wires 1, run of revision 8b02d95) the core's first divider edge came 3725.9 ps after the release, an exit error of -274.1 ps, where the model's came at 3491.5 ps. A restart of 0.814 periods put the model's at 3725.5 ps.

## Relock

Each relock run (`bustar/relock.py`) starts the fitted loop with the logic in manual mode at the calibrated band and code, with standby already requested. Through the logic's 768-cycle start the ring runs at a thousandth of its fitted frequency, because nothing is read there, and the logic enters standby as soon as the loop closes. In that first standby the ring gets its table back and every filter node is held for 40 ns at the vctrl where the calibrated band's fitted curve gives the target. That is where the deck's loop locks, within 0.2 mV in development runs at tt, while the calibration's own last microsecond still lies on the slow tail of its closing, 0.9 to 2.2 mV low. The loop then locks from the first exit. Its large capacitor stays held for the first 0.6 us, so that taking out the exit's phase error leaves no slow tail, and the loop runs free for 0.6 us more. A run that is not within 100 ppm over the 16 cycles before the second request fails. The second standby lasts 10 us, with the filter drooping under the fitted hold leakage, and relock is read over 1.2 us after its exit. Over the first 40 ns after that exit the ring's table is scaled so that it restarts 200 ps late or early, on top of its fitted restart.

The ring bounds its step to its pre-warp step while it runs, and the transient's own limit is 2 ns. The stopped ring in standby then costs about a tenth of the running loop per microsecond.

| Figure | Meaning |
|---|---|
| `relock_us` | worst time from the exit to within 100 ppm over 16 cycles with the lock flag set, over the three frequencies and both signs |
| `relock_1g6_slow_us` and the like | each run's relock time |
| `first_error_1g6_slow_ps` and the like | first divider edge after the exit less the nearest reference edge |
| `before_standby_1g6_slow_ppm` and the like | frequency error over the 16 cycles before the measured standby |

## Calibration and budget

The model bench (`signoff sim signoff/bustar.toml model --corner tt`) fits the blocks at its corner, then runs the fitted loop with the control logic from a cold start in auto mode at 1609.375, 2406.25 and 3203.125 MHz, exactly as the logic bench runs its cold starts (`bustar/model_deck.py` holds the deck for both). The ring is pre-warped for the deck's 35 ps step, so the locked vctrl lies within 2 mV of the fitted curve's own. Each calibration gives the band, the pump code, the locked vctrl and the two trim counts.

`bustar/budget.py` then builds the linear loop at 1.6, 2.4 and 3.2 GHz (N = 6.4, 9.625 and 12.8) from the trimmed code, the ring's gain at the locked vctrl on the fitted curve, the drawn filter at the corner's rscale and cscale, the ring's tuning pole and the reference's half-cycle sampling delay. The band search runs `rtl/ctrl_band_search.sv` and `rtl/ctrl_gain_trim.sv` themselves in Icarus (`benches/band_search_tb.sv`) on the counts that the fitted curves give at the middle tap and at the two trim taps for each of the 103 grid targets from 1609.375 to 3203.125 MHz. It counts the targets that the trim refuses or whose chosen band does not reach them between 0.15 V and vdd - 0.15 V.

| Figure | Meaning |
|---|---|
| `bw_min_mhz`, `bw_max_mhz` | least and greatest unity-gain bandwidth over the three ends |
| `pm_min_deg` | least phase margin over the three ends |
| `bw_1g6_mhz`, `pm_1g6_deg` and the like | each end's own bandwidth and margin |
| `band_1g6`, `code_1g6`, `vctrl_1g6_v` and the like | each calibration's band, pump code and locked vctrl |
| `vctrl_1g6_error_mv` and the like | locked vctrl less the fitted curve's vctrl for the same frequency |
| `search_misses`, `search_targets` | grid targets whose searched band cannot hold them, and targets searched |
| `search_code_min`, `search_code_max` | least and greatest pump code that the trim gives over the grid targets it calibrates |
| `cold_start_us`, `calibration_us` | release to lock, and release to calibration done, worst over the three calibrations |
| `pole_mhz`, `f_low_ghz`, `f_high_ghz`, `kvco_mid_per_v` | fitted tuning pole, band 0 at 0.15 V, band 15 at vdd - 0.15 V, and Kvco/f of band 8 at mid-rail |
| `cpu_min` | CPU minutes of the bench's simulations |

Where a calibration fails, the bench still prints the ends that calibrated, the band search and the relock runs of the frequencies that calibrated, and then exits with an error, so that the bandwidth, margin and relock rows have no figure.

## Building

```
make -C model
```

This compiles the Verilog-A files with openvaf, builds the Verilog through Verilator (ngspice's `vlnggen`) and writes `build/model/models.sp`. The control logic is built from rtl/ under the wrapper ctrl_model.v, and it is rebuilt whenever the RTL changes. Include that one file in a deck to get every model. It loads the three OSDI libraries itself through `pre_osdi`, and the deck must define `vdd`, `rscale` and `cscale`.

Note the following hazards when you use the models in your own decks:

- Every d_cosim instance in one deck must have its own `irreversible` number, or ngspice crashes. `div_model` uses 1, `sdm_model` 2 and `ctrl_model` 3, so a deck can hold one of each. Any other d_cosim instance must use 4 or above.
- Verilator starts every register at zero, so an asynchronous reset that is already low at time zero never fires. Drive reset_n high at time zero and then low.
- vlnggen names the class of every library Vlng, and d_cosim opens libraries with RTLD_GLOBAL. A second library would then silently run the first one's logic. The Makefile therefore relinks each library with only `Cosim_setup` exported (exports.map).
- With `div_model` given a core delay under 40 ps, the logic and modulator cores in the same deck report their XSPICE time behind their own at every divider edge (34,000 messages in a 35 us run at 9 ps, 1,700 in 1.5 us at 30 ps, none at 40 ps). The fitted divider therefore keeps a core delay of at least 40 ps, 51 ps from input to output, where the transistor divider takes 20 ps at tt and 26 ps at ss.
- adc_bridge senses an input only at analog time points. The loop deck bounds the step to 4 ps, and the oscillator bounds it to 0.5 ps around each output edge, so the divider edges are timed to about 0.5 ps.

## Running the loop

```
python3 model/loop_model.py [--corner tt|ss|ff] [--stop 3e-6]
```

The script writes `loop_model.sp` into `/tmp/run_model/loop_<corner>/`, runs it and prints its figures as `name = number`. The loop is set to 2406.25 MHz (N = 9, F = 10, pump code 8). The band is the one whose locked vctrl is nearest vdd/2 (band 8, 0.3895 V at tt), and the filter nodes start at that voltage. Ring, divider and modulator are released together at a time chosen so that the first fdiv edge trails a reference edge by 200 ps. The detector and pump are released on the falling reference edge before it. The reference is a 250 MHz pulse with 20 ps edges through 100 ohm.

The phase error of every reference cycle (fdiv rising edge minus the nearest reference rising edge) is written to `phase_error.txt` with the control voltage at that edge.

| Figure | Meaning |
|---|---|
| `first_error_ps` | error of the first fdiv edge |
| `error_1us_ps`, `error_2us_ps` | error of the cycle 1 us and 2 us after the first edge |
| `mean16_1us_ps`, `mean16_2us_ps` | mean error over 16 cycles from those points, which removes the modulator pattern |
| `settle_ppm` | fdiv frequency error against the reference over the last 16 cycles |
| `worst_ppm_last_500ns` | largest 16-cycle frequency error in the last 500 ns |
| `cpu_s` | ngspice CPU time |

Note that divider edges are timed to about 0.5 ps, which is about 8 ppm over 16 cycles. A `settle_ppm` of exactly zero means that the last 16 cycles repeated the previous 16 to within that step.

## Results

Runs of 3 us from the 200 ps start error:

| Corner | First error | Mean error at 1 us | Mean error at 2 us | settle_ppm | Worst ppm, last 500 ns | vctrl at end | CPU |
|---|---|---|---|---|---|---|---|
| tt | 201.5 ps | 5.1 ps | 4.5 ps | 0.0 | 7.8 | 0.3900 V | 57 s |
| ss | 201.5 ps | 10.9 ps | 9.0 ps | 0.0 | 7.8 | 0.3725 V | 60 s |
| ff | 201.5 ps | -0.7 ps | 2.7 ps | 0.0 | 7.8 | 0.4074 V | 44 s |

The single-cycle error swings about +-180 ps around its mean because of the first-order modulator at F = 10. The remaining mean offset of a few picoseconds comes mostly from the time-step sensing of the bridges and is not a property of the circuit.

## Tests

`tests/test_model.py` compiles both Verilog-A files, checks that `div_model` divides by N and then N + 1 when `mod` rises (N = 6, 9, 11, 12), that `sdm_model` gives exactly F carries in 16 clocks from its preset (F = 0, 1, 10, 15), and checks the edge measurements on known, missing and garbled inputs. It also runs the ring on a table (inside the window, on an end slope, and with no table), checks its tuning pole against a 20 MHz card, the pre-warp at a 35 ps step, the pump's fitted units and leakage, and the detector's and divider's delay parameters. It runs in about 20 s. `tests/test_fit.py` and `tests/test_budget.py` cover the fit, the cards, the budget and the band search.
