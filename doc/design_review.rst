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
     - Logic bench cases cold_1609, cold_2406 and cold_3203 search against the behavioural
       loop with the target of 128. Row band_search (bench model) runs the RTL's own search in
       Icarus over the 103 grid targets against the corner's fitted curves.
   * - R2
     - A four-step binary search keeps the band on one fixed side of the target
       (2859.375 MHz needed -9.1 % of tuning on the upper band) and never counts band 0.
     - serious
     - A fifth count at the neighbouring band keeps the nearer one, and the chosen band is
       checked at the outer taps. An end band that fails sets calibration failed.
     - Logic bench cases beyond_band_0 (band 0 counted fifth) and beyond_band_15, both
       ending in calibration failed, and the loop bench's band choice by the same search.
       Row band_search (bench model) over every grid target.
   * - R3
     - With C1/C2 of 30 and the third pole at 4.5 times the bandwidth, the phase margin was
       50.6 degrees at ss with a perfect trim.
     - serious
     - C1/C2 about 80, zero at 0.08 and third pole at 6 times the bandwidth, target 1.45 MHz,
       trim error within 15 %.
     - The filter values are in the lf cell. Rows phase_margin, bw_low and bw_high (bench
       model, from the fitted blocks and the calibrated codes), and a budget test that sweeps
       rscale and cscale from 0.8 to 1.2 against codes 0 and 15 (tests/test_budget.py).
   * - R4
     - Trim taps at 0.40 and 0.60 vdd over 512 cycles differ by 26 to 28 counts, so one count
       is 7.6 % and the bandwidth stack reached 27 to 31 %.
     - serious
     - Taps at 0.35 and 0.65 vdd, 2048 cycles per tap, pump code as 16 + code (4 + code since
       finding V2).
     - The ladder taps are checked in the pump bench (ladder_err_mv). Logic bench cases
       trim_code_0 and trim_code_15 trim at both ends of the code range. Rows bw_low and bw_high
       (bench model).
   * - R5
     - A pump current from a threshold or constant-gm reference moves 1.5 to 1.7 times
       between ss and ff, which spans the whole bandwidth window.
     - serious
     - The pump's unit current is a fixed fraction of vdd across a resistor of the filter's
       kind, so Icp x R1 follows only the supply.
     - Pump bench (icp6_ua, icp_code0_ua, icp_code15_ua and unit_per_volt_na at every corner). Rows bw_low and
       bw_high (bench model).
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
     - Bench lockwin (leads and lags of 0.5 and 1.5 Tw) at every corner, and logic bench case
       held_fast (ring 1.48 % fast), which never shows lock and drops it within 16 cycles.
   * - R8
     - A PFD enabled on the restart edge misses one edge of the first pair and sees a 3.8 ns
       pulse of the wrong sign, so relock took 1.55 to 1.9 us.
     - serious
     - The PFD flip-flops are held in reset through standby and released with the pump hold
       on the falling reference edge after the restart.
     - Row loop_correction (bench loop, started at standby exit with this sequence), and
       logic bench cases standby_slow and standby_fast, which exit with both signs of error.
       Rows lock_correction (bench lock, ten cycles from both signs of a 100 ps error) and
       relock (bench model, both signs of the exit error at 1.6, 2.4 and 3.2 GHz).
   * - R9
     - Ideal band capacitors and an R-referenced bias move the ring by up to 1.44 between
       corners, needing a 3.5 to 1 bank where 2.8 to 1 was possible.
     - serious
     - Kvco/f about 0.55 per volt, bank sized at the ss window, tt coverage 1.3 to 4.0 GHz,
       bias that tracks the band capacitors.
     - Rows range_low, range_high and band_overlap (bench osc) at every corner, with wires 1
       and 2, own row ring_spread, and range_low_hot with fast devices at 125 C (finding V11).
       The bias tracks the band capacitors (finding Q3). The osc bench at the crossings is in
       doc/crossings.md, run on revision dde0924, before the self-biased bias.
   * - R10
     - The settling run was not budgeted, and the whole CI came to about 740 CPU minutes.
     - serious
     - Settling run from the model's locked vctrl, at most 0.5 us, longest runs first, CI at
       60 minutes.
     - Every bench prints its CPU time (cpu_min). The loop bench's 40-cycle run takes about 25
       CPU minutes (finding Q1). The lock bench's settling run takes about 10 CPU minutes and
       each ten-cycle run about 5 at tt, within the plan's 20 and 8.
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
     - Bench loop releases all three on one edge, and the control logic does the same
       (logic bench standby cases). Row relock (bench model) at 1.6, 2.4 and 3.2 GHz.
   * - R13
     - A write of N on an fdiv edge can divide once by a mixed word.
     - minor
     - N and F are handed over by request and acknowledge and applied at a divider cycle
       boundary.
     - Logic bench case int_extremes: N and F change together on a rising fdiv edge. Own row
       divider_handover (bench divider) writes N as the logic does, 13 to 6 at 3.6 GHz and 6 to
       13 at 1.3 GHz, at the latest time that the flow's constraints allow at 3.6 GHz, and row
       flow_setup holds the logic to that time.
   * - R14
     - A starved ring at 1 mW gives about 10 ps of jitter at ss, and R3 adds about 3 ps.
     - minor
     - The ring gets about 3 mW and the budget counts both filter resistors.
     - Row jitter (bench model at ss): ring stages from charge kicks, the bias chain, pump and
       both resistors from .noise, labelled an estimate.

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
       operating point, within 20 ps). With the tracking bias and a 440-fin diode it gives
       +0.1, -84.8 and +47.4 ps at tt, ss and ff (CI run of 29be81d), so it stands on the
       pending list. The relock model does not hold the restart drift yet.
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
       (43.6 MHz), so the case held. With the tracking bias the pole is 55.5 MHz at tt (CI of
       this revision has the corners), own row tuning_pole keeps it above ten times the
       bandwidth, and the model's fit measures it the same way and puts it into vco_model and
       the phase-margin budget.
   * - S4
     - A new INT in auto mode keeps the old band and may never lock while STATUS shows
       calibration done, and INT and FRAC take effect separately.
     - serious
     - FRAC waits for the INT write, which applies both. In auto mode that write clears lock
       and repeats band search and gain trim, at standby exit if made in standby.
     - Logic bench case int_write (lock cleared, N and F changed together, recalibrated and
       relocked) and case refused_writes.

Review of the first loop
------------------------

The first loop on transistors was reviewed once its benches had run. Each case below was seen in
that design, and is entered here with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The 40-cycle transistor run did not finish within its 50-minute CI limit. The core held
       969 FinFETs (354 in the divider), spent 12 ns in powered standby before the release,
       and a step of 5 ps or more stopped on the TSPC stack nodes.
     - serious
     - Lean divider (127 FinFETs) and detector (36) and lock window (26) from gate leaves,
       static controls through resistors, no powered standby, KLU and a 2.5 ps step.
     - Bench loop prints cpu_min: 37.9 at wires 1 and 37.2 at wires 2 in the CI run of 09aead3,
       search and fit included, over the plan's 25 since the settled reads and the sampled
       hold. Rows loop_count, loop_correction and power, met in CI. The ten-cycle runs of bench
       lock take 7 to 8 CPU minutes each, within the plan's 8. The modulator benches were made
       three times cheaper (134 to 46 CPU minutes) with every fraction, seed and cycle kept. The
       whole CI took 101.7 minutes and 731 CPU minutes, over the plan's 60 minutes on 8 cores,
       so the case is open for CI as a whole.
   * - Q2
     - Kvco/f falls to 0.28 per volt at ss against 0.55 at tt, so the highest pump code gives
       0.88 MHz at ss, below the 1.125 MHz floor.
     - serious
     - Not fixed. Five attempts are recorded in doc/failures.md: switched-capacitor
       degeneration of 290 to 420 fF, three headers, and followers widened from 16 to 96
       fins. Kvco/f stays at 0.27 per volt at ss against 0.58 at tt as the benches read it,
       4 ns after the ring's release. Read after the rail settles it is 0.41 against 0.73
       (development runs), a 2.3 to 1 spread against the trim's 1.94 to 1, so part of the
       case lies in the reading. A study on copies of the leaves found a sixth candidate at
       91 % of tt at ss and ff, not yet in the design.
     - Own row kvco_spread (bench osc, kvco_ratio_pct) and rows bw_low, bw_high and
       phase_margin (bench model), which stand on the pending list at ss.
   * - Q3
     - At a fixed band and vctrl the ring runs at 0.77 of tt at ss and 1.6 times tt at ff,
       because the bias does not track the band capacitors.
     - serious
     - The ring bias is a self-biased reference under a 370 fF capacitor of the band bank's
       kind switched at the reference, and the transconductor's followers are degenerated by
       switched capacitors. The oscillator has a ref input. Every ring deck starts from the
       bias's settled state.
     - Own row ring_spread (bench osc), rows range_low, range_high and band_overlap at every
       corner, and range_low_hot with fast devices at 125 C (finding V11); the figures are in
       the README and the margins.
   * - Q4
     - The loop bench powered the core up from 0 V about 14 ns before releasing the pump, while
       its amplifiers and the ring bias were still settling.
     - serious
     - Every loop run starts from the standby operating point with the filter held at its
       preset, found by gmin stepping with a 1 Gohm shunt on every node.
     - Bench loop prints pump_bias_drift_mv (0.004 mV at tt) and fails a run whose vctrl does
       not start at its preset.
   * - Q5
     - The finished 40-cycle run gave count_errors 1 and correction_ps -151: the ring's preset
       was read during its restart, and the transistor divider set the modulus one cycle late,
       which moved the pattern's mean 208 ps early.
     - serious
     - The search reads the ring after its rail has settled. The lean divider adds the carry
       to N directly and takes its first swallow decision one input period after the fdiv
       edge, so the carry acts in its own cycle and the preset of 8 centres the pattern.
     - Bench loop: count_errors 0 and correction_ps 157.9 at tt (157.1 at wires 2). Bench
       divider_start (divider and modulator on transistors from release): 10 long cycles in
       every 16-cycle window at tt, ss and ff (row divider_first_window).
   * - Q6
     - The osc bench loads out_div with a 4-fin inverter, correction_ps includes the ring's own
       drift after release, and the ladder error is measured at no load.
     - minor
     - The loop bench measures the ring's drift in its open run and prints
       correction_less_drift_ps beside correction_ps. The osc bench loads out_div with the
       divider's first 2/3 cell, running. The pump bench forces the filter's input through the
       ladder with the lf cell behind it.
     - Bench loop (ring_drift_ps), bench osc, and row ladder_error (bench pump), met at every
       corner.
   * - Q7
     - Supply jitter is 28.4 ps at ff against 15 ps.
     - serious
     - The transconductor's p half, whose resistor ran from vdd, carried the ripple, found by
       quieting each part's supply in turn at ff. That half now runs from vdd through 1 kohm
       and 20 pF (28.4 to 18.1 ps). The remaining 11 ps were there with no ripple at all: the
       reference's switched capacitors move the ring's edges at 250 MHz. The bench now repeats
       its ripple run on a quiet supply and takes the edge-by-edge difference as the supply's
       share, and prints the rippled and quiet figures beside it.
     - Row supply_jitter (bench supply, tie_pp_ps): 8.15 ps at ff in a development run, with
       18.13 ps rippled and 10.99 ps quiet. The reference-rate pattern itself is printed as
       tie_pp_quiet_ps and is not yet reduced.
   * - Q8
     - pump_mismatch is 5.17 % at ss, where the up path stacks source, cascode, steering and
       hold gates in about 150 mV, and hold leakage is 4.37 nA at ss.
     - minor
     - In hold both currents steer to the dummy through NOR-gated switches, with no series
       hold gate. The replica amplifier's halves each drive an output device into the sink's
       diode, the code bits switch the units' gates, and the released ladder rests at vss.
     - Rows pump_mismatch (0.12 % at ss), pump_hold_leak (0.78 nA at ss) and ladder_error,
       met at tt, ss and ff with wires 1 and 2 in development runs of bench pump.

Review of the landed design at three corners
--------------------------------------------

The design as landed at revision 40048f2 was reviewed at tt, ss and ff. Each case below was seen in
that design and is entered here with its fix and the run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Every tuning curve was read 4 ns after the ring's release, inside the rail's 4.5 ns
       settling, so Kvco/f read 0.59, 0.29 and 0.85 per volt at tt, ss and ff against 0.73, 0.41
       and 0.96 settled, and band_overlap read -8 % at ss.
     - serious
     - One read, ``settled_frequency`` in bustar/osc.py, within 0.1 % of the frequency 40 ns after
       the release, for the osc bench, the fit, the supply bench and the loop and lock searches.
       One stepped run for each control voltage keeps its cost.
     - Tests in tests/test_osc.py (a ring relaxing with 4.5 ns read within 0.1 % where a read
       from 4 ns is 1 % off, a slower one refused, garbled edges). Rows band_overlap and
       band_overlap_wires2 (bench osc); own rows ring_nominal and kvco_nominal at tt hold the
       bench's normalisers within 1 %.
   * - V2
     - The pump code spanned 1.94 to 1 while settled Kvco/f spread 2.3 to 1 from ss to ff, so
       the trim could not reach the bandwidth at ss.
     - serious
     - Icp = Iunit x (4 + code), 4.75 to 1, with Iunit of 250 nA, and the trim target moved
       with it (2322). A base of 6 left code 0 at ff, and so did a base of 5, because band 0
       near 1.6 GHz needs 5.25 units at ff while the grid needs up to 16.0 at ss. The sixth ring candidate brought Kvco/f
       to 91 % of tt at ss and ff, but bent its curves 1.8 to 2 to 1, so the first ring is kept and row kvco_spread stays open.
     - Pump bench (icp_code0_ua, icp6_ua, icp_code15_ua, code_ratio at every corner); logic
       bench case int_extremes (trim at codes 0 and 15); rows bw_low, bw_high and
       phase_margin (bench model), which print the trimmed code at each frequency.
   * - V3
     - The trim failed calibration for any band whose target lay outside its taps at 0.35 and
       0.65 vdd, half the range rows' window: 32 grid targets at ss and 6 at ff.
     - serious
     - The two trim counts, carried on by 13/32 of their difference, judge the band over
       0.15 V to vdd - 0.15 V at any supply in the range; the tap on the target's side is
       counted last and the filter parks there.
     - Row band_search (bench model) runs the search and the trim's decision in Icarus over
       every grid target; logic bench cases beyond_low_tap and window_miss; budget tests on
       bent curves and on the ring fitted at ff.
   * - V4
     - The jitter estimate built its loop from the early-read Kvco and the ring's noise gain
       from settled rail kicks, and 59 % of its variance at ss was the bias filter's 5 kohm.
     - serious
     - The loop and the rail noise take one fitted gain, and the estimate fails where the
       rail kicks differ from it by over 25 %. The bias filter is 2.5 kohm and 130 pF.
     - Row jitter (bench model at ss); tests in tests/test_jitter.py.
   * - V5
     - A fixed 440-fin standby diode held the rail, so the restart error was -84.8 ps at ss and
       +47.4 ps at ff.
     - serious
     - The header samples the running rail onto 2 pF, and in standby an amplifier drives a
       2000-fin sink to hold the rail at the sample. The hold's droop over 10 us comes from
       its leakage.
     - Rows restart_error and restart_error_wires2 (bench osc) at every corner, with
       standby_ua and running_ma printed; tests in tests/test_restart.py.
   * - V6
     - The switched-capacitor bias and transconductor put a 250 MHz phase modulation on the
       ring, about -28 dBc at ff.
     - serious
     - 1 kohm between the transconductor's diode node and the header gate, 1.6 pF holds and
       slvt 32-fin switches in the transconductor.
     - Own row ref_spur (bench supply, every corner), with period_jitter_pp_ps printed; tests
       in tests/test_ripple.py.
   * - V7
     - CI took 106 of its 120 minutes and 642 CPU minutes on 8 cores.
     - serious
     - Relock runs start from the calibrated locked state, the fit measures six bands a column
       and takes the rest from a spline of the period, the lock bench's settling run steps at
       5 ps away from the reference edges, the supply bench settles once for each control
       voltage, and independent runs of the lock, loop, model, logic and flow benches go side by
       side on cores that stand idle. Benches share identical simulations within a sign-off
       (the lock bench takes the model bench's fit), and the tuning reads step at 5 ps with held
       load gates. The lock and loop benches start their transistor search from the fitted
       table, a second pacer keeps the settling run at ff on its 5 ps step, the logic bench
       passes its digital nets without bridges, and the flow runs on one thread.
     - The wall and CPU minutes of the clean-clone CI run in the README: 49.1 minutes and 327 CPU
       minutes for revision f6d159b, within the plan's 60 minutes and 400 CPU minutes on that
       day's machine, on which the unchanged benches ran about twice as fast as in the run of
       09aead3 (101.7 minutes, 731 CPU minutes). Tests of the shared runs
       (tests/test_simcache.py) and of the 5 ps reads (tests/test_osc.py, tests/test_fit.py).
   * - V8
     - Matching was run on the modulator alone, and the osc and supply benches never at the
       crossings.
     - minor
     - Bench pump_mc runs ten seeds at tt; the model bench gives the spur at the worst seed's
       currents; make crossings runs the osc and supply benches on a committed revision.
     - Row pump_mismatch_seeds; figures seed_mismatch_pct and static_offset_ps (bench pump_mc)
       and spur_worst_seed_dbc (bench model at tt); doc/crossings.md.
   * - V9
     - The behavioural divider hung when N moved from 6 to 12 or 13.
     - serious
     - The model takes a new N where a cycle ends and ends a cycle only after its half-way
       point.
     - An Icarus test over every change of ratio from 6..13 to 6..13 at every count, with the
       hanging model kept as a failing input; logic bench case int_extremes. Own row
       divider_handover showed that the transistor divider took a write on the falling fdiv
       edge one cycle early or as a mixed word, so N now moves on the rising edge.
   * - V10
     - At standby exit the model's first divider edge led its reference edge by about one ring
       period, 150 ps further off than the transistors.
     - minor
     - The model's restart is fitted at each corner to the transistor core's open run.
     - Figures exit_error_core_ps and exit_error_model_ps (bench model). The core itself still
       exits about 274 ps early at tt.
   * - V11
     - Fast devices, 125 C: band 0 at 0.15 V ran at 1.91 GHz; the bias followed temperature
       and supply.
     - serious
     - Self-biased reference under the switched capacitor, larger where devices are slow.
     - Rows range_low_hot (osc) and band_search_hot (model).
