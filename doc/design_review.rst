Design review findings
======================

The plan was reviewed before any circuit was designed, by reviewers who had only the
requirements and the plan. Each finding below was shown with a failing case, and the plan was
changed as the fix says. The last column names the run or test that covers the finding now, or
says plainly that the part which will cover it is not built yet. Figures in the failing cases
come from the reviewers' hand and Python arithmetic on the plan, not from simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search compared the divider count over 128 reference cycles with 128 x (N + F/16),
       so every band read as too slow and calibration failed at every setting.
     - serious
     - The target count is 128 for every N and F, counted with the modulator running.
     - Not built yet: the control logic and its bench (row band_search) come with the logic.
   * - R2
     - A four-step binary search keeps the band on one fixed side of the target
       (2859.375 MHz needed -9.1 % of tuning on the upper band) and never counts band 0.
     - serious
     - A fifth count at the neighbouring band keeps the nearer one, and the chosen band is
       checked at the outer taps. An end band that fails sets calibration failed.
     - The loop bench picks its preset band by the same search with the neighbour count.
       Row band_search and the logic cases beyond band 0 and band 15 are not built yet.
   * - R3
     - With C1/C2 of 30 and the third pole at 4.5 times the bandwidth, the phase margin was
       50.6 degrees at ss with a perfect trim.
     - serious
     - C1/C2 about 80, zero at 0.08 and third pole at 6 times the bandwidth, target 1.45 MHz,
       trim error within 15 %.
     - The filter values are in the lf cell. Rows phase_margin, bw_low and bw_high need the
       model and are not built yet.
   * - R4
     - Trim taps at 0.40 and 0.60 vdd over 512 cycles differ by 26 to 28 counts, so one count
       is 7.6 % and the bandwidth stack reached 27 to 31 %.
     - serious
     - Taps at 0.35 and 0.65 vdd, 2048 cycles per tap, pump code as 16 + code.
     - The ladder taps are checked in the pump bench (ladder_err_mv). The trim itself is in the
       control logic, not built yet.
   * - R5
     - A pump current from a threshold or constant-gm reference moves 1.5 to 1.7 times
       between ss and ff, which spans the whole bandwidth window.
     - serious
     - The pump's unit current is a fixed fraction of vdd across a resistor of the filter's
       kind, so Icp x R1 follows only the supply.
     - Pump bench (icp8_ua at every corner). Rows bw_low and bw_high need the model.
   * - R6
     - A starved ring with a supply-independent current swinging rail to rail has
       (df/f)/(dV/V) near 1, 45 ps peak-to-peak for 10 mV at 100 MHz.
     - serious
     - The ring runs from its own rail through a PMOS current-source header, decoupled by
       50 pF, with the header gates bypassed to vdd.
     - Row supply_jitter (bench supply) at every corner, with wires 1 and 2.
   * - R7
     - Sampling up and dn at Tw after the reference edge misses a dn pulse, so a VCO 1.5 %
       fast was declared locked and never lost lock.
     - serious
     - lockwin flags a pulse of either sign wider than Tw by ANDing up or dn with its own
       delayed copy.
     - Bench lockwin (leads and lags of 0.5 and 1.5 Tw). The logic case with the ring held
       1.5 % fast is not built yet.
   * - R8
     - A PFD enabled on the restart edge misses one edge of the first pair and sees a 3.8 ns
       pulse of the wrong sign, so relock took 1.55 to 1.9 us.
     - serious
     - The PFD flip-flops are held in reset through standby and released with the pump hold
       on the falling reference edge after the restart.
     - Row loop_correction (bench loop, started at standby exit with this sequence), which
       stands on the pending list because the bench does not yet finish within its CI limit.
       Rows lock_correction and relock are not built yet.
   * - R9
     - Ideal band capacitors and an R-referenced bias move the ring by up to 1.44 between
       corners, needing a 3.5 to 1 bank where 2.8 to 1 was possible.
     - serious
     - Kvco/f about 0.55 per volt, bank sized at the ss window, tt coverage 1.3 to 4.0 GHz,
       bias that tracks the band capacitors.
     - Rows range_low, range_high and band_overlap (bench osc) at every corner, with wires 1
       and 2. The slow-cold and fast-hot crossings are not run yet.
   * - R10
     - The settling run was not budgeted, and the whole CI came to about 740 CPU minutes.
     - serious
     - Settling run from the model's locked vctrl, at most 0.5 us, longest runs first, CI at
       60 minutes.
     - The loop bench prints its CPU time (cpu_min). Its 40-cycle transistor run took over
       50 CPU minutes without finishing, against 25 in the budget, so the case still holds for
       that run. The settling run is not built yet.
   * - R11
     - An accumulator reset to 0 starts at the edge of the quantisation pattern, 182 ps late at
       F = 10.
     - minor
     - The reset presets the accumulator to 8.
     - Bench modulator (reset_cycles against the pattern from preset 8) and bench loop.
   * - R12
     - A ring released before the divider gives up to one VCO period of start error, 625 ps at
       1.6 GHz.
     - minor
     - Ring, divider and modulator are released on the same reference edge, the ring from
       its stopped state.
     - Bench loop releases all three on one edge. Row relock is not built yet.
   * - R13
     - A write of N on an fdiv edge can divide once by a mixed word.
     - minor
     - N and F are handed over by request and acknowledge and applied at a divider cycle
       boundary.
     - Not built yet: the control logic.
   * - R14
     - A starved ring at 1 mW gives about 10 ps of jitter at ss, and R3 adds about 3 ps.
     - minor
     - The ring gets about 3 mW and the budget counts both filter resistors.
     - Row jitter needs the model and its budget, not built yet.

Second review
-------------

A second reading of the plan found four more cases. Each is entered here with its state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In standby the header still feeds the 50 pF ring rail, which charges toward vdd, so the
       ring restarts fast and fdiv gains about 1.2 ns.
     - serious
     - The rail is held at its running voltage in standby by a 252-fin diode load that runb
       switches in.
     - Own row restart_error (bench osc, the 20th edge after a release from the standby
       operating point, within 20 ps). It holds at tt (+11.9 ps) and misses at ss (-177.6 ps)
       and ff (+89.3 ps), because the diode matches the running rail at tt only. Feeding the
       restart error to the relock model is not built yet.
   * - S2
     - If fdiv stops, up sticks high, the AND in lockwin rises once, and an edge-capture
       flip-flop reports no wide pulse, so lock is declared with no feedback clock.
     - serious
     - wide is level-sensitive: a set-dominant latch is set by the AND level and its clear is
       gated off while the AND is high.
     - Own row lockwin_cycles (bench lockwin, with fdiv stopped after a few cycles); it holds at
       tt, ss and ff.
   * - S3
     - The header gate bypass and the ring rail add poles between vctrl and frequency that
       cost 3 to 5 degrees of phase margin, which a static tuning curve does not show.
     - serious
     - Measure the ring's response to a small vctrl step and put its poles in the model.
     - Bench ring_step steps vctrl by 10 mV at band 8 about mid-rail and times 63 % of the
       frequency change (schematic, wires 1). It took 7.0 ns at tt, a pole near 23 MHz that
       costs about 3.7 degrees at 1.45 MHz, 15.2 ns at ss (10.5 MHz) and 3.7 ns at ff
       (43.6 MHz), so the case holds. Own row tuning_pole keeps the pole above ten times the
       bandwidth and misses at ss, which stands on the pending list. Putting the pole into the
       model and the budget is not built yet.
   * - S4
     - A new INT in auto mode keeps the old band and may never lock while STATUS shows
       calibration done, and INT and FRAC take effect separately.
     - serious
     - FRAC waits for the INT write, which applies both. In auto mode that write clears lock
       and repeats band search and gain trim, at standby exit if made in standby.
     - Not built yet: the control logic.
