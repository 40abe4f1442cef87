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
       waveform at 0.72 V and 50 uA is described in the design notes.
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
     - The controller holds one code for all cells. Its supply current is drawn by a 72 kohm resistor
       from VO (20 uW at 1.2 V) until the flow reports its power.
     - noload_power (noload.pin_uw). The row on the flow's reported power waits for the controller's
       flow.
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
     - pending until the model exists (loop_stability_model in signoff/pending).
