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
       of (1.2 V)^2 over the flow's reported power, now 32.1 kohm for 44.8 uW. The routed controller
       first drew 71.7 uW, because the kit's flip-flop takes about 53 fJ a cycle at its clock pin.
       Clock gates, a history written in place and a lighter clock tree brought it to 44.8 uW (design
       notes).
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
       same limits once SWSOA is set, which the sign-off runs do, and the rows device_limits_vbatstep
       and device_limits_startup hold the count of its warnings in the transient to 0.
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
