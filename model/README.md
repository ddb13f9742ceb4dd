# Behavioural loop model

The behavioural loop closes the PLL in ngspice on models of every block, so that long runs and corner sweeps cost seconds instead of hours. Each model has exactly the port list of its transistor twin with `_model` appended, takes its digital inputs as analog voltages sensed at vdd/2, and drives every digital output rail to rail with 20 ps edges. You can therefore swap one block at a time for its transistors.

## Blocks

| Subckt | Ports | Built from |
|---|---|---|
| `vco_model` | vdd vss vctrl band0 band1 band2 band3 run out_div out_buf | Verilog-A quadrature resonator (vco_model.va) |
| `div_model` | vdd vss in n0 n1 n2 n3 mod rst out | Verilator module (div_model.v) in d_cosim |
| `sdm_model` | vdd vss clk f0 f1 f2 f3 rst carry | Verilator module (sdm_model.v) in d_cosim |
| `pfd_model` | vdd vss ref fb en up upb dn dnb | XSPICE d_dff, d_and, d_or |
| `cp_model` | vdd vss up upb dn dnb code0 code1 code2 code3 hold out | Verilog-A current sources (cp_model.va) |
| `lf_model` | vss in out | R and C |
| `ladder_model` | vdd vss force0 force1 out | Verilog-A tap sources (ladder_model.va) |
| `lockwin_model` | vdd vss ref up dn wide | XSPICE d_or, d_buffer, d_and, d_dff |
| `ctrl_model` | the ports of `bustar_ctrl` (see below) | the RTL under rtl/ through Verilator, in d_cosim |

The oscillator integrates a quadrature pair whose rotation rate is 2π f(band, vctrl), with f = f_mid(band) x (1 + 0.55 x (vctrl - vdd/2)) and f_mid geometric from 1.45 GHz (band 0) to 3.6 GHz (band 15). Its output is a tanh of the in-phase state, so the edge timing comes from the resonator state and not from a thresholded waveform. When `run` is low the state is pulled to the bottom of the cycle and both outputs sit low. The first rising edge after `run` rises comes a quarter period later.

The divider rises on the input edge that ends a cycle of N + mod input periods and falls after N/2 periods. It samples `mod` on that falling edge and applies it to the rest of the same cycle, so a carry raised on fdiv rising edge k lengthens the interval that ends at edge k + 1. With the modulator preset to 8, the first fdiv edge then sits near the centre of the quantisation pattern. `rst` high holds the output low and restarts the count, and the first output edge after release comes N input edges later.

The modulator adds F to a 4-bit accumulator on every rising `clk` and raises `carry` for the cycle after each overflow. `rst` high presets the accumulator to 8 and clears `carry`.

The detector has two flip-flops with a common reset through an AND gate. The reset path is 60 ps (40 ps in the AND and 20 ps in the flip-flop). `en` low holds both flip-flops in reset.

The pump sources Iunit x (16 + code) while up is above upb and sinks it while dn is above dnb. Iunit is 2.5 uA / 24 at tt and follows vdd / (0.7 V x rscale), as the real pump's reference does. `hold` high turns both currents off. Both currents fold back within about 50 mV of their rail.

The ladder forces `out` to 0.35, 0.50 or 0.65 of the supply for force codes 1, 2 and 3, each tap behind its string's Thevenin resistance (12 kohm x rscale in all) and 1 kohm for its gate. Code 0 releases it. It stands in for the transistor ladder in long runs, where that cell's 40 FinFETs would cost more than the rest of the loop.

The lock window ANDs up or dn with its own copy delayed by `tw` (1.3 ns by default, the tt figure of bench lockwin) and sets `wide` from that. The flag is cleared 70 ps after each rising reference edge unless the AND is still high. The delay is a transport delay, because an inertial one lost its cancellations in the loop decks. Two pulses less than `tw` apart can therefore set `wide` once more than the transistor cell would, which happens only after a pulse of nearly a whole cycle.

`ctrl_model` is the control logic itself. Its ports are those of `bustar_ctrl` in the core's names (ref, reset_n, reg_addr0 to 2, reg_wdata0 to 7, reg_we, standby, fdiv, wide, reg_rdata0 to 7, lock, band0 to 3, code0 to 3, hold, force0, force1, run, restart, n0 to 3, f0 to 3). The register port, reset_n, standby and lock face the tile's logic, so they are XSPICE digital nodes that a deck drives with a `d_source` and reads with `eprvcd`. Only ref, fdiv and wide are sensed and only the core's controls are driven through bridges, because every bridge port costs time at every iteration.

The filter copy has R1 = 27 kohm, C1 = 50 pF, C2 = 0.6 pF, R3 = 36.6 kohm and C3 = 0.5 pF (third pole 8.7 MHz), each scaled by rscale or cscale. C3 was kept small beside C2 to avoid pulling the second pole in. A linear model of the loop with this filter gives 1.37 MHz and 62 degrees of phase margin at tt.

## Building

```
make -C model
```

This compiles the Verilog-A files with openvaf, builds the Verilog through Verilator (ngspice's `vlnggen`) and writes `build/model/models.sp`. The control logic is built from rtl/ under the wrapper ctrl_model.v, and it is rebuilt whenever the RTL changes. Include that one file in a deck to get every model. It loads the three OSDI libraries itself through `pre_osdi`, and the deck must define `vdd`, `rscale` and `cscale`.

Note the following hazards when you use the models in your own decks:

- Every d_cosim instance in one deck must have its own `irreversible` number, or ngspice crashes. `div_model` uses 1, `sdm_model` 2 and `ctrl_model` 3, so a deck can hold one of each. Any other d_cosim instance must use 4 or above.
- Verilator starts every register at zero, so an asynchronous reset that is already low at time zero never fires. Drive reset_n high at time zero and then low.
- vlnggen names the class of every library Vlng, and d_cosim opens libraries with RTLD_GLOBAL. A second library would then silently run the first one's logic. The Makefile therefore relinks each library with only `Cosim_setup` exported (exports.map).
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

`tests/test_model.py` compiles both Verilog-A files, checks that `div_model` divides by N and then N + 1 when `mod` rises (N = 6, 9, 11, 12), that `sdm_model` gives exactly F carries in 16 clocks from its preset (F = 0, 1, 10, 15), and checks the edge measurements on known, missing and garbled inputs. It runs in about 10 s.
