# Control logic

`bustar_ctrl` starts the loop, searches the band, trims the pump for constant bandwidth, flags lock, parks the loop in standby and holds the registers. It runs on the 250 MHz reference, except for a small fdiv domain that counts divider cycles and holds the N and F that the divider and modulator see. Both directions cross by four-phase request and acknowledge through two-flop synchronisers.

| File | Block |
|---|---|
| bustar_ctrl.sv | top level |
| ctrl_registers.sv | register block |
| ctrl_sequencer.sv | start-up, calibration and standby sequencer |
| ctrl_band_search.sv | band search |
| ctrl_gain_trim.sv | gain trim |
| ctrl_window.sv | count window in the reference domain |
| ctrl_fdiv_domain.sv | fdiv counter and the N and F registers |
| ctrl_handover.sv | reference side of the N and F handover |
| ctrl_lock.sv | lock and loss-of-lock detection |
| ctrl_sync.sv | two-flop synchroniser |

## Ports

`ref`, `int` and `force` are SystemVerilog keywords, so those ports are named `ref_clk`, `int_n` and `force_tap`.

| Port | Dir | Bits | Core pin | Description |
|---|---|---|---|---|
| ref_clk | in | 1 | ref | reference clock |
| reset_n | in | 1 | | asynchronous reset, active low, released on ref_clk |
| reg_addr | in | 3 | | register address |
| reg_wdata | in | 8 | | write data |
| reg_we | in | 1 | | one write in every ref_clk cycle in which it is high |
| reg_rdata | out | 8 | | read data of reg_addr, combinational |
| standby | in | 1 | | standby request, asynchronous |
| lock | out | 1 | | lock flag |
| band | out | 4 | band0 to band3 | ring band |
| code | out | 4 | code0 to code3 | pump code, Icp = Iunit x (4 + code) |
| hold | out | 1 | hold | pump hold and detector reset, changes on the falling ref_clk edge |
| force_tap | out | 2 | force0, force1 | ladder tap: 0 released, 1 is 0.35 vdd, 2 is 0.50 vdd, 3 is 0.65 vdd |
| run | out | 1 | run | ring running |
| restart | out | 1 | restart | divider and modulator held in reset, accumulator preset to 8 |
| int_n | out | 4 | n0 to n3 | N, from the fdiv domain |
| frac_f | out | 4 | f0 to f3 | F, from the fdiv domain |
| fdiv | in | 1 | fdiv | divider output, clock of the fdiv domain |
| wide | in | 1 | wide | lock window flag, read on the rising ref_clk edge |

## Registers

| Address | Name | Bits | Reset | Writes |
|---|---|---|---|---|
| 0 | INT | N in 3:0 | 9 | 6 to 12; any other value is refused and the old one kept |
| 1 | FRAC | F in 3:0 | 10 | 0 to 15; reaches the divider only with the next INT write |
| 2 | BAND | band in 3:0 | 8 | 0 to 15, in manual mode only; calibration writes it in auto mode |
| 3 | PUMP | code in 3:0 | 4 | as BAND |
| 4 | MODE | run 0, auto 1, standby enable 2 | 0 | refused if any of bits 7:3 is set |
| 5 | STATUS | lock 0, calibration done 1, calibration failed 2, band at end of range 3 | 0 | read only |
| 6, 7 | | | 0 | ignored |

## Operation

Setting MODE run starts the ring, divider and modulator on one rising reference edge, with the ladder holding vctrl at the middle tap and the pump held. After 768 cycles, which cover the bias start-up and the filter's settling from a discharged start, manual mode closes the loop. Auto mode first calibrates:

1. The band search counts fdiv over 128 reference cycles for each trial band, with the modulator running, so the target is 128 for every N and F. Four binary steps keep the bit of each band that counts below 128. The search keeps the band whose count lies nearest 128 of all that it counted, which covers both neighbours of the target, and counts band 0 fifth where the steps end there.
2. The gain trim forces one outer tap, waits 768 cycles for the filter and counts fdiv over 2048 cycles, then does the same at the other. The tap on the target's side comes last, so that the filter ends near the locked voltage: where the kept band counted 128 or more at the middle tap, the 0.65 vdd tap is counted first and the 0.35 vdd tap last. The difference D of the two counts is the ring's gain over the taps, wherever the target lies.
3. The same counts judge the band over the range window, 0.15 V to vdd - 0.15 V. Each count is carried on by 13/32 of D away from the other tap, and the band holds the target where the low end lies at or below 2048 and the high end at or above it. The logic does not know vdd, so 13/32 is the largest extension in 32nds that keeps both ends inside the window from 0.665 to 0.735 V, as the comment on `EXTEND` derives. Where the band does not hold the target, or D is not positive, calibration fails, the ring stops and STATUS shows calibration failed, with band at end of range if the band is 0 or 15.
4. The pump code is the least one for which (4 + code + 1/2) D reaches 2322. That puts Icp x Kvco / N nearest its value for 1.45 MHz, as the comment on `TRIM_TARGET` derives.
5. vctrl is parked, then the ladder is released, and the pump and detector follow on the next falling edge. Where the target lies beyond the last tap or within a quarter of the tap span of it, the park holds that tap for another 256 cycles. Otherwise it moves vctrl to the middle tap for 768 cycles, so that the filter settles there.

Lock is set after 32 consecutive cycles without `wide` and cleared after 4 wide cycles in any 16. Leaving the closed loop clears it.

With MODE standby enable set, `standby` holds the pump and resets the detector on a falling edge, then stops the ring and holds the divider and modulator in reset on the next rising edge. Band, pump code and filter voltage are kept. When `standby` falls, the ring, divider and modulator restart together on a rising edge and hold is released on the falling edge that follows, so that the detector sees a rising reference edge first.

An INT write hands N and F over together and clears lock. The reference side holds the new pair still and raises a request, and the fdiv domain loads both on the first rising fdiv edge after its synchroniser sees the request, then acknowledges. The transistor divider's cells read N from the first input edge after the output edge, so the cycle that this fdiv edge starts is divided by the new N. The modulator clocks the old F on the same edge and adds the new F from the next one, which has the same effect as a change of F at the next cycle boundary. In auto mode the write also restarts calibration. In standby the write is kept until the exit, which then goes through a fresh start.

The hand-over holds only if N and F reach the core inside a window after the rising fdiv edge at the block's `fdiv` port:

| Bound | Value | Reason |
|---|---|---|
| N and F, earliest | 30 ps after fdiv | the modulator's flip-flops clock the old F on the same edge |
| N, latest | 230 ps after fdiv | the divider reads N from the next ring edge, 278 ps after its own input edge at 3.6 GHz, and its output follows that edge by up to about 26 ps |
| F, latest | 300 ps before the next rising fdiv edge | the modulator's adders and flip-flops |

`flow/bustar_ctrl.sdc` states these bounds. The latest bound on N cannot be met through the clock tree at the slow library, whose two buffer levels take about 80 ps of the window, so `flow/handover_clock.tcl` moves the clock pins of the four N flip-flops onto the fdiv port net after clock tree synthesis. N is held inverted in those flip-flops, because their only output is inverting, so each pin is driven by a flip-flop through its port buffer alone. A load on the falling fdiv edge does not work with this divider, because its output is high for one ring period only and its cells are already reading the running cycle by then.

Note that `wide` changes 45 to 90 ps after the rising reference edge. In the routed block the clock tree reaches the first flop of its synchroniser about 150 ps after `ref_clk` at the slow library, so the flow delays `wide` with hold buffers; a flow run without hold repair fails there.

## Parameters

| Parameter | Value | Use |
|---|---|---|
| START_CYCLES | 768 | bias start-up and filter settling at the middle tap before the search or the closed loop |
| SETTLE_CYCLES | 768 | filter settling at a forced tap, 3.1 us, which is 2.0 time constants of (R1 + ladder) x C1 at tt and 1.4 at ss |
| PARK_CYCLES | 256 | last tap held between the trim and the closed loop |
| MID_PARK_CYCLES | 768 | middle tap held between the trim and the closed loop, as long as a settle |
| BASE | 4 | pump units at code 0 |
| TRIM_TARGET | 2322 | (4 + code) x D for 1.45 MHz |
| EXTEND | 13 | extension of each tap count in 32nds of D, to 0.152 V at 0.665 V and 0.168 V at 0.735 V |
| search window | 128 cycles | target count 128 |
| trim window | 2048 cycles | one count is under 0.5 % of D |
| handshake time-out | 64 cycles | a stopped fdiv reads as a count of 0 |

## Verification

`make -C model` builds the RTL through Verilator into `build/model/ctrl_model.so`. `python3 benches/logic.py` runs the self-checking bench around the behavioural loop (every case, or the ones you name), and `python3 benches/logic_reset.py` runs the reset test in Icarus. Through signoff they are the `logic` and `reset` benches.

The bench closes the loop on the behavioural pump, filter, ring, divider, modulator, detector, ladder and lock window, and checks each case against what the simulation itself shows, for example the search against its own fdiv counts at each trial band. Steps of up to 35 ps with reltol 1e-2 keep every case under 2 CPU minutes, except int_extremes, which calibrates twice (about 3.6). The trapezoidal rule then runs the behavioural ring a few per cent slow, which the calibration absorbs like any other tuning error. Cases that judge only counts and the order of the controls with the ring below 2 GHz (window_miss, ring_below_range and beyond_band_0) run at steps of up to 70 ps, where the ring runs about 4 % slow, and each places its ring for that. Above 2 GHz the slowing at that step is not known well enough to place a band beyond its window, so beyond_band_15 keeps the finer step.

| Case | Checks |
|---|---|
| cold_1609, cold_2406, cold_3203 | release order, search steps and kept band, order of the outer taps, their counts and judgement, trim code, park tap, release order, lock, registers |
| beyond_low_tap | band 8 holds the target only below its low tap (bands 15 % apart, ring gain 0.35 per volt): it calibrates and locks between 0.15 V and the low tap |
| window_miss | neither band next to 1796.875 MHz can hold it over the judged window (ring gain 0.06 per volt, target 3.0 % from the middle of bands 3 and 4): calibration fails without band at end of range |
| ring_below_range | calibration fails at band 15 with the ring far below range |
| beyond_band_0, beyond_band_15 | target 2 % beyond the end band's judged window: band 0 counted, calibration fails with band at end of range |
| held_fast | ring held 1.5 % fast after lock: lock drops within 16 cycles of the first wide cycle and never returns |
| standby_slow, standby_fast | entry and exit order, ring stopped and codes and vctrl held in standby, relock within 1 us, exit errors of both signs |
| int_extremes | the largest INT change each way while locked in auto mode (6.4375 to 12.8125 and back): FRAC waits for INT, each INT write clears lock, N and F change together on a rising fdiv edge, calibration repeats and the loop locks again. The ring's gain is set to 1.5 and then 0.24 per volt at the writes, which puts the trim at code 0 and then code 15 |
| refused_writes | out-of-range, manual-only and read-only writes keep the old value |

The reset test drives every input, asserts reset with fdiv stopped and reads every address in reset and after it. It prints `unknown_outputs`, the output bits still unknown.

No bench runs the transistor modulator with F written on its clock edge. It was run outside the benches at 600 MHz with F changed 0 and 30 ps after its clock at ff, 30 ps after it at tt and 180 ps after it at ss, five changes of F in each run (10 to 5, 0 to 15, 15 to 0, 3 to 12 and 7 to 9). Every carry and accumulator word matched a modulus-16 accumulator that adds the new F from the next edge on.
