Design review
=============

The plan was reviewed before design started, by working concrete cases through it by hand and with
slot-level charge-balance scripts of its own equations. No circuit was simulated in the review. A second
reading of the plan added cases S1 and S2. The table gives each finding, the fix taken into the design,
and the test or run that covers it. Where a covering row is still unmet or its part is not built, the
row is listed in signoff/pending with its measured figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At VBAT 0.72 V and 50 uA a code step every slot, against a code that reaches VO four to five
       slots later, limit-cycles over 15 to 22 codes.
     - serious
     - A 16-slot fire count with a hold band of 9 to 11 fires and one step per window. Fast steps only
       when the last 8 slots hold 8 fires or at most 2. Reset empties every bit, so the code is used at
       share and needs no register in each cell.
     - loop_stability (steady.code_span) at the four points of VBAT and load, every corner. The code's
       waveform at 0.72 V and 50 uA is described in the design notes. ctrl_bench checks every code
       step against the search's rules and the settled code span at the four points, with the
       controller RTL around the model.
   * - R2
     - At VBAT 0.86 V, 200 uA and the ff corner, the ripple budget left out one slot of load droop and
       the decision latency, and reached 42 to 58 mV.
     - serious
     - Ripple is budgeted as (Q + I T)/C_O with 800 pF of decap. The latched decision gates stack in
       pumpdrv, and the divider has MIM speed-up capacitors.
     - ripple_vbat_low, ripple_vbat_high, ripple_change, and the project rows divider_lag (at most
       3 ns) and stack_delay (strobe to the middle of the stack transfer, at most 25 ns).
   * - R3
     - At ss, 0 C and VBAT 0.72 V the VBAT-side PMOS switches have 0.16 V of overdrive, and 80 pF of
       flying capacitance gave too little current reserve at one fire per slot.
     - serious
     - CFLY is 100 pF, and the switches are sized from an ss block run.
     - the project row firing_fraction_slow (steady.firing_fraction at most 0.83 at ss, 0.72 V,
       200 uA), function_low and vo_mean_low at ss.
   * - R4
     - At tt, 0.78 V and no load, a controller with a code register in each cell burns 30 to 35 uW and
       pushes the no-load input power past 100 uW.
     - serious
     - The controller holds one code for all cells. Its supply current is drawn by a resistor from VO
       of (1.2 V)^2 over the flow's reported power, now 74.4 kohm for 19.36 uW. The routed controller
       first drew 71.7 uW, because the kit's flip-flop takes about 53 fJ a cycle at its clock pin.
       Clock gates, a history written in place and a lighter clock tree brought it to 44.8 uW, and the
       firing-level search to 19.36 uW (L8, design notes).
     - noload_power (noload.pin_uw) and the project row ctrl_power (ctrl_flow.power_uw, at most
       20 uW). Both are missed and listed in signoff/pending: 44.8 uW, and 179.2 uW at no load.
   * - R5
     - The simulation budget of CI was 2.5 times short, and the longest run passed the 30 minute limit
       of a single run.
     - serious
     - One operating point a steady run of 4 us, a separate VBAT ramp run, start-up cut to 7 us, and
       minutes set on every whole-pump bench.
     - CPU seconds per simulated microsecond and CI wall time, recorded in the README.
   * - R6
     - A fast VBAT ramp with the code lagging lifts the top plate past 1.65 V, and the top-plate charge
       switch conducts back into VBAT during stack while VO is low.
     - minor
     - The charge switch's n-well and gate off-level follow max(VBAT, top plate). The bench ramps VBAT
       over 2 us and the search steps toward less gain first.
     - the project row top_plate_peak (vbatstep.vtop_peak at most 1.65 V), startup_settle.
   * - R7
     - The 0.66 V stretch row is out of reach with 100 pF of flying capacitance.
     - minor
     - None. The steady run at 0.66 V, 200 uA and tt fires in every slot and holds a mean VO of
       1.166 V on the schematic, so the row is met there so far. It stays a printed stretch row.
     - lowvbat_stretch_low, lowvbat_stretch_high (printed).
   * - S1
     - RST_N released as soon as VBAT is up, while VO still lags behind VBAT, lets the controller's
       flip-flops leave reset before their supply works, and pre_n can wake high and open the
       precharge switch.
     - serious
     - RST_N must stay low until VO has settled at VBAT, at least 1 us after VBAT reaches 0.72 V. The
       start-up bench releases it 1 us after the step and reports VO at release.
     - the project rows startup_release_level (startup.vo_release at least 0.71 V) and dff_reset
       (ctrl_path.dff_reset_ok, the kit's flip-flop resets at 0.70 V and at the corner's VBAT).
   * - S2
     - A 4 us steady run holds five search windows, so a search whose direction is swapped still keeps
       the code span within 4 and passes loop_stability.
     - serious
     - The transistor row stays. A run of the controller RTL around the model for at least 100 us at
       the four points of VBAT and load must hold the settled code span to 4 codes.
     - the project rows model_code_span_* (model bench, settled code span over 100 us at the four
       points, every corner, at most 4 codes) and the settling checks of ctrl_bench.

Review of the first schematic design
------------------------------------

The schematic design was read a second time (netlists, benches and the report of a clean-clone CI
run), and the code search was traced at two points. The findings and what covers them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ss, VBAT 0.72 V, 50 uA: fast steps take the code from 31 down to 2 while VO is still rising
       towards 1.2 V, then back up to 17, and it settles at 18 only at 3.45 us, so the steady window
       from 3 to 5 us reports a span of 5 codes. At tt, 0.86 V, 200 uA the code still climbs one step
       a window at 4.2 us.
     - serious
     - A new code reaches VO four to five slots later, so the controller takes a fast step at most once
       every three slots (a 2-bit hold-off counter loaded on every step). Four slots settled without
       undershoot but took 6 us to bring the code to 0 at ss, 0.72 V, 200 uA (design notes).
     - loop_stability at the four points of VBAT and load, every corner. The 15 us trace at ss,
       0.72 V, 50 uA is described in the design notes.
   * - L2
     - The top-plate row allowed 1.65 V, above the 1.6 V that the sg13_lv model cards set on every
       terminal pair. The share switch sees the whole top-plate voltage with its gate at 0 V.
     - serious
     - The project row top_plate_peak is held to 1.6 V, and a new row well_peak holds the wells WT and
       WO to the same limit. The device-limit check of the kit's model is switched on in every run.
     - top_plate_peak and well_peak on the vbatstep bench, every corner. The kit's model checks the
       same limits once SWSOA is set, which the sign-off runs do. The rows device_limits_vbatstep
       and device_limits_startup hold to 0 the number of terminal-pair voltages above those limits
       at the accepted time points, from the saved node voltages of every transistor; the kit's own
       warning lines, which also count the solver's trial solutions, are printed beside them (design
       notes, Device limits at the accepted time points).
   * - L3
     - The comparator's random offset was 5.3 mV sigma against the plan's 3 mV, and three mismatch
       samples already spread mean VO from 1.187 to 1.217 V.
     - serious
     - A current-limiting tail runs the input pair near weak inversion, which raises the
       preamplifier's gain before the latch from about 3 to about 9, and the pair grew to 2 um by
       4 um. The latch devices have longer channels. The sigma is 2.44 mV over 30 samples at tt. The
       comparator and divider draw 5.67 uA, still above the plan's 3 uA, which is listed as open.
     - comparator_offset_sigma (comparator bench, 30 fixed-seed samples at tt, sigma at most 3 mV).
   * - L4
     - The controller's outputs entered the blocks from dac bridges with a fixed 1.2 V high level, also
       while VO was 0.72 V during start-up, which a controller supplied from VO cannot do.
     - minor
     - Each output passes through the kit's sg13g2_buf_1 supplied from VO, the cell that the
       synthesised controller will end in.
     - startup_settle, startup_peak and startup_release_level at every corner.
   * - L5
     - The XSPICE flip-flop that retimed dec did not cure the timestep stops that it was added for.
     - minor
     - Removed. The comparator's SR latch holds dec from one decision to the next strobe, so the
       controller's rising-edge sample is the same without it.
     - the whole-pump benches at every corner.
   * - L6
     - CI took 44 to 53 minutes against the 30 that it aims at, before any extracted view.
     - serious
     - The solver is not where the time goes, and the runs cannot be cut to the plan's lengths,
       because a search that settles without diving needs about 4.4 us from VBAT at ss, 0.72 V,
       200 uA. The steady bench runs 6 us and measures its last 1.6 us (two search windows), so the
       floor is set by the 26 steady runs that the locked rows ask for. The drawn pump cell is
       simulated with the fingers of each transistor merged into one multi-finger device, which took
       a steady run at tt, 0.86 V, 50 uA from 10.7 to 7.0 minutes (design notes). The measured wall time is in the README.
     - CI wall time and CPU seconds per simulated microsecond, recorded in the README.
   * - L7
     - Magic's cap_cmim generator draws at most 30 um a side, and the pump's MIM exceeds the kit's
       recommended maximum for a chip (MIM.gR).
     - minor
     - The unit is 30 um square, CFLY is a group of repeated units, and the schematic repeats the same
       instances.
     - LVS of the drawn pump cell (signoff/pumpcell.toml). The MIM area against MIM.gR is stated in
       the datasheet (Area and MIM).

Review of the drawn and modelled design
---------------------------------------

The design with the drawn pump cell was read a third time (the controller RTL and flow report, the
comparator schematic, the whole-pump decks, the agreement bench and the pending list) together with
the report of a clean-clone CI run, and a VBAT-ramp run at ff with the code saved. The findings and what
covers them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L8
     - The routed controller drew 44.8 uW at 20 MHz against its 20 uW budget, and each microwatt on VO
       costs about four at the cell with no load: noload_power gave 179.2 uW at tt against 100 uW.
       Six flip-flops and four clock gates took the clock in every slot, and 14 buffers balanced the
       gated clocks against the ungated ones.
     - serious
     - One 4-bit firing level, held as a Gray-coded count with a top bit, replaces the slot counter,
       the 16-slot count and the 8-slot history. The flow builds no balancing buffers and no port
       buffers, and one kept kit buffer drives the seven registers on the free clock. The routed
       controller draws 19.36 uW at the set point and 12.23 uW with the no-load decisions (ctrl_flow, commit fbbbe9e) (design notes, Controller power within budget).
     - ctrl_power; noload_power.
   * - L8a
     - The flow took its power from a run with the code held, but with no load the code sits at 31
       and the search asked for a step up whenever its hold-off ran out, so the hold gate opened in most
       slots.
     - serious
     - No step is asked and no gate opens toward an end that the code has reached. The flow repeats
       its activity run with the no-load decisions and reports that power too, and the noload bench
       sets its own stand-in from it.
     - ctrl_bench (requests at an end, the hold gate's enable in every slot); noload_power with its
       own stand-in.
   * - L9
     - With no load every fire at code 31 empties about 30% of CFLY's charge from the array.
     - minor
     - The no-load input power is recorded at three VBAT (README). A light-load mode waits for a
       review of its own.
     - noload bench at 0.72, 0.78 and 0.86 V, tt (recorded, not a row).
   * - L10
     - The window search followed a VBAT change too slowly: at ff the ramp's 0.86 V window measured
       codes of 13 and below against about 27 settled, and ripple_change gave 15.38 mV.
     - serious
     - The firing level steps the code whenever it leaves its bounds, toward more gain at most every
       second slot and toward less gain in every slot (design notes, Search too slow for the
       benches' windows). On the model at ff the code settles at 31 by 10 us and the ripple change is
       1.4 mV. On transistors at ff (vbatstep bench, commit 7a1b3e0, pump cell extracted, other blocks schematic) the code reads 0 at 6.5 us, 14 at 8 us, 30 at 9.5 us and 31 from 10 us, and the ripple change is 0.61 mV.
     - ripple_change and loop_stability at every corner; the vbatstep bench prints the code across
       the ramp and its span in each window.
   * - L11
     - The comparator's preamplifier drove its outputs DIP and DIM to about 1.76 V when the tail turned on at each strobe, past the kit's 1.6 V terminal-pair limits, which the start-up and VBAT ramp runs counted as 14,681 to 74,494 warnings.
     - serious
     - Cascodes MCP and MCM, with their gates on VO, stand between the input pair and DIP and DIM, and gate capacitors from the pair's drains to TAIL hold those drains down (design notes, Preamplifier outputs above VO). DIP peaks at 1.29 V at ss and the offset sigma is 2.55 mV. The start-up run at ss went from 36,951 warnings to 698, none on the preamplifier. The kit's card prints its warning at every evaluation of a device, so the lines that remained (2,373 in the start-up at tt and 6,353 in the VBAT ramp at ff, clean-clone CI run of commit ea9f7f1) count the solver's trial solutions. The device-limit rows now count terminal-pair voltages above 1.6 V at the accepted time points, from the saved node voltages of all 600 transistors: the same two decks gave none, with the highest pair at 1.523 and 1.543 V, on the comparator's FIRE gate (design notes, Device limits at the accepted time points). In the clean-clone CI run of commit 766ae4c both rows gave 0 at every corner, with the highest pair at 1.543 V (VBAT ramp, ff).
     - device_limits_startup and device_limits_vbatstep at the accepted time points, with device_limits_live_accepted showing that the check sees a real overstress; comparator_offset_sigma.
   * - L12
     - CI took 80 minutes and 574 CPU minutes on 8 cores, and 110 minutes for the same commit a few hours later, against the 120 that a run may take. The runs were packed well, so the time lay in the work itself, about 270 us of whole-pump transient at about 95 CPU seconds per simulated microsecond.
     - serious
     - The locked file lists the longest rows first, so the VBAT ramps start at once. The time points were
       traced in one steady run: device evaluation takes 85 to 88% of the CPU, the linear solver 7 to
       9%, and the points bunch in the 6 ns after each clock rise, because ngspice lowers trtol to 1
       whenever XSPICE devices are present. Three attempts were made: xtrtol 3 with KLU (a quarter less
       CPU, but three tt runs of the clean-clone CI stopped with "timestep too small" and the no-load
       power moved by 7 uW, so it was taken out), bridge edges of 1 ns (no fewer points) and a run
       without the device-limit check (no less CPU). The floor is the locked rows' whole-pump
       transient at about 144 CPU seconds per simulated microsecond in the closing clean-clone run (654 CPU minutes and 88 minutes of wall time for 272 us, commit 766ae4c; 724 and 97 in the run of commit ea9f7f1), and the README states it.
     - CI wall time, CPU minutes and CPU seconds per simulated microsecond in the README.

Review of the firing-level search
---------------------------------

The search of commit 7bd76f2 was read against start-up, the four steady points, the load step and VBAT
ramps in both directions, by a review that had no part in its design, before any transistor run of it.
Every case was run on the real-number model around the RTL, with the block parameters of each corner,
and some in Icarus alone. No binding row failed on the model. The findings:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At 200 uA the pump fires in about half the slots, so a step up, which needs a skip with the
       level at its floor, comes about every second slot, and 31 codes take about 3 us against the
       2 us ramp. The code still moves in the 9.5 to 11 us window: span 4 at ff (31 from 9.96 us),
       5 at ss. The ripple change on the model is 1.4 mV at ff, 2.1 mV at tt and 3.2 mV at ss.
     - minor
     - The vbatstep bench's 0.86 V window moved from 9.5 to 11 us to 10.5 to 12 us, which adds 1 us to each of the three ramp runs, about 3.5 CPU minutes of CI at 70 CPU seconds per simulated microsecond. The bench prints the code's span in each window and the code every 0.5 us across the ramp.
     - ripple_change; the code span of each window, printed by the vbatstep bench.
   * - C2
     - With the code delayed by one more slot than the model's own latency, the code limit-cycles
       between 14 and 18 at ff, 0.72 V, 50 uA (span 4), and with four slots between 14 and 20. The
       window search held a span of 0 to 1 at every delay up to four slots. A step up keeps the level
       at its floor, so steps up repeat until VO responds.
     - minor on the model, serious if the transistors respond a slot later
     - None in the search, because the restart that would cure it slows the ramp's climb (span 5 and 11.5 mV at ff on the model). On transistors at ss, VBAT 0.72 V and 50 uA (the steady deck run to 15 us outside CI, commit 7a1b3e0) the code stays within 2 codes from 5 to 15 us and ends at 17.
     - loop_stability at every corner; the steady trace at ss, 0.72 V, 50 uA in the design notes.
   * - C3
     - A falling VBAT ramp (0.86 to 0.72 V in 2 us, 200 uA) lets VO dip to 1.1479 V at ff for a few
       slots, because steps toward more gain come at most every second slot. The window search gave
       1.134 V.
     - minor
     - None. No row covers a falling ramp, and the dip stays far above the load step's 1.00 V.
     - recorded here.
   * - C4
     - The reset synchroniser runs on the hold gate's clock. A runt on rst_n that clears only its
       first stage waited for the next code step, which at code 31 with no load never comes, and then
       reset the controller while VO was at 1.2 V.
     - minor
     - The hold gate also opens while the first stage is low, so the reset follows within one slot.
     - ctrl_reset (a forced runt on the first stage at code 31 with every decision a skip must reset
       the controller within three slots).
   * - C5
     - The ctrl_path bench copied a path from history_q[3], which no longer exists. The routed
       netlist's longest register path is now 2.32 ns (armed_q into phase_q), shorter than the copy.
     - minor
     - The bench now copies two paths of the routed search: armed_q into phase_q[0], the netlist's critical path, which changes only after a release, and top_q into code[2], the longest from a register that changes while the pump runs. The longer takes 9.38 ns at ss and VBAT 0.72 V, which leaves 39.79 ns of the slot (kit cells as transistors, commit d57fca0). After the strobe's upset fix and the faster search the copies were taken again from the routed search of commit cddd826: armed_q into code[1], the netlist's critical path (7 gates, 47.46 ns of slack at the slow corner), and phase_q[1] into code[1] (6 gates). The longer takes 9.62 ns at ss and VBAT 0.72 V, which leaves 39.55 ns of the slot (kit cells as transistors, commit f0873fc).
     - logic_path_slot.
   * - C6
     - The model's parameter files of the review carried the 32.1 kohm stand-in of the old controller.
       With 74.1 kohm the settled codes at 0.72 V, 50 uA rise by about 3 and the ramp at ff settles by
       9.40 us instead of 9.96 us.
     - minor
     - The model bench takes the stand-in from the netlist in every CI run.
     - model rows at every corner.

Review of the closed specification
----------------------------------

The design of commit a7c1231 was read (the controller RTL, the comparator schematic, the device-limit
check at the accepted time points, the VBAT-ramp, no-load and steady decks, the sign-off configuration
and the pending list) and its search was run on the real-number model in Icarus. The findings and what
covers them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L13
     - The strobe enable run_q was set only on a falling edge of the hold gate's clock, and that gate
       opened only until the ring was armed, while the synchroniser's first stage was low, or for a
       code step. If run_q was cleared alone with the ring armed (a runt or an upset), no strobe came
       and dec held its last decision. At code 31 with every decision a skip (no load, 0.78 V) or at
       code 0 with every decision a fire (0.72 V, 200 uA) no step is asked, so the gate stayed shut. With
       run_q forced low for 0.3 ns an RTL bench around the model saw no strobe in the next 20 us, and
       VO left the window within about 3 us.
     - serious
     - The hold gate also opens while run_q is low, and armed_q holds once it is set, so an upset
       costs one strobe and no unarmed slot. In regulation the gate opens in the same slots as before.
       The routed controller draws 19.73 uW at the set point and 11.72 uW with the no-load decisions
       (ctrl_flow, commit cddd826), and the stand-ins on VO are 73.0 and 122.9 kohm.
     - ctrl_reset: a forced runt on run_q at code 31 with every decision a skip, and at code 0 with
       every decision a fire, must each see a strobe within three slots and 20 strobes in the next 20
       slots. Both cases fail on the RTL of commit a7c1231. ctrl_power.
   * - L14
     - A step down restarted the firing level at 8, so the code moved toward more gain at most every
       second slot, about 10 codes/us, against the 15.5 codes/us that a fall of VBAT from 0.86 to
       0.72 V in 2 us needs at 200 uA. On the model that fall left VO at 1.157 V at ss (1.153 V at
       ff) and at 1.148 V with the comparator's offset at 2 sigma, and a fall in 200 ns held VO near
       1.116 V for about 2 us. A fast fall is a real case, because a radio or sensor on the same cell
       pulls VBAT down through its 10 ohm.
     - medium
     - A step down restarts the level at 11, so the code steps toward more gain in every slot while
       every slot fires. On the model a 200 ns fall leaves VO at 1.118 V or above and back in the
       window within 1.705 us at every corner with the offset 9 mV below the corner's own (1.107 V and
       2.755 us with the old pace). On transistors at ss the same step gives 1.124 V and 1.664 us
       (make vbatfall, commit 5e80e28). L1's start-up still holds (span 0 to 2 codes from 4.4 to 6 us
       at ss, 0.72 V, 50 uA). The late-slot case C2 now gives 4 codes at every corner on the model,
       against 1 before, and the steady run at ss, 0.72 V, 50 uA holds a 3-code limit cycle on
       transistors, so the search has one slot less of latency margin (design notes, Search toward
       more gain after a fall of VBAT).
     - model_vbatfall_droop, model_vbatfall_recovery, model_vbatfall_droop_offset and
       model_vbatfall_recovery_offset at every corner (model, held to the load step's bars of 1.00 V
       and 3 us); the pace check in ctrl_bench; loop_stability at every corner; the transistor run in
       the design notes.
   * - L15
     - No row showed that the bottom plate's ground and VBAT switches wait for each other. The gap rows
       measure at 0.4 V from the rail, and with either interlock taken away the two switches' gate
       chains race to within about 40 ps on the passing side, so every gap row still passed. The
       planted driver slip of the time failed driver_gap_share at ss only.
     - medium
     - The pumpcell bench carries two more slices whose first-off switch has its gate loaded with seven
       times its own gate capacitance, so that only the interlock holds the other switch back, and
       takes a switch as conducting from 0.1 uA times W/L with VBAT across it. driver_gap_interlock,
       the lower of the two gaps, is 0.084 to 0.300 ns on the design and -0.030 to -0.227 ns with
       either interlock taken away, at tt, ss and ff (pumpcell bench, commit 0fff9d3). The planted
       driver slip now takes GRB in place of GCB at the VBAT switch's gate and is aimed at that row.
       The share-sense slip stays as a second planted fault and is caught at ss only.
     - driver_gap_interlock at every corner; the planted faults pumpdrv_bottom_interlock and
       pumpdrv_share_sense.
   * - L12 again
     - A clean clone of commit a7c1231 was stopped after 65 minutes in an hour 2.3 to 3.3 times slower
       than the fastest seen, because it would not end within the 120 minutes that CI may take. The
       run cost about 55 steady decks of that commit (tt, 0.78 V, 200 uA).
     - serious
     - The steady and load-step benches start with VO at 1.2 V and, with the faster search, the steady
       bench measures from 3.0 us, and the pump driver lost 8 of its 102 transistors. The clean-clone run
       of commit c52b3f1 took 57 minutes and 423 CPU minutes, 38.5 decks against the 658 CPU seconds of
       the deck run alone in the same hour, against the aim of 19, and about 187 minutes in an hour 3.3
       times slower. The locked rows' windows alone come to about 20 decks at the present cost for each
       simulated microsecond, so the aim needs fewer time points for each microsecond or a change of the
       verification plan. ci-time stays in the pending list.
     - CI wall time, CPU minutes and decks in the README.
