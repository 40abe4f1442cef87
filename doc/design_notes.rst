Design notes
============

Each entry gives a failure met during design, its cause and the fix. Figures name the bench that
showed them. They are from the schematic with estimated wire and bottom-plate loads, except where an
entry or section says that the pump cell was extracted.

Precharge switch
----------------

Reverse leakage after release
  With the n-well and the gate's off-level taken from a cross-coupled well selector between VBAT and
  VO, the precharge bench drew 1.9 to 2.4 mA back from VO into VBAT at the ss and tt corners once VO had
  been lifted to 1.2 V. The selector's device had only VO - VBAT (about 0.45 V) of gate drive, stayed
  below threshold and left the well, and the gate buffer supplied from it, near 0.43 V. The well and the
  pull-up side of the gate buffer now sit on VO, which is the higher rail whenever the pump runs. The
  leakage is below 1 nA at ss and tt and 0.2 uA at ff (precharge bench).

Gate left floating before VO rises
  With the whole gate buffer on VO, the buffer had no supply at the start of the VBAT step, the gate
  floated, and at ss VO reached only 0.21 V by 1.1 us. The pull-down side is now driven by an inverter
  supplied from VBAT, so the gate is held at 0 V from the moment VBAT rises. At ss, 0 C, VO is within
  10 mV of VBAT 475 ns after the step starts, and 3.7 mV below VBAT at 1.1 us (precharge bench, 6 kohm).

Pump cell and drivers
---------------------

Wells behind the top plate
  With a cross-coupled selector on WT, the top plate rose 0.52 V above WT at the start of stack, and the
  top-plate charge switch saw 0.52 V of source-gate voltage. The well switches that tie WT and WO to the
  top plate are now held on by GSB for the whole stack. The top plate stays within 0.20 V of WT and the
  switch's source-gate voltage within 0.28 V (pumpcell bench, tt, ss and ff).

Incomplete share at ss
  The share gate was enabled from GCT, whose high level is WT, and WT droops to about 0.59 V at ss, too
  low for a logic input. The shared level at code 31 reached only 0.889 of VBAT against 0.70 expected.
  A 4 um replica of the charge switch, with its source on WT and its gate on GCT and a weak pull-down,
  now senses that the charge switch is off at its own threshold and feeds the share gate's NOR.

Share switch before the charge switch was off
  With delay-only ordering the share switch turned on up to 0.45 ns before the charge switch was off at
  ss. The replica sense and a 12 um pull-up on GCT give a positive gap at every corner (0.13 ns at ss).

Driver wire loads
  The driver schematic had no wire loads. It now carries estimated loads at 0.17 fF/um, the signal
  wire capacitance of the kit's OpenROAD platform, for a floor plan with the selects under the array's
  switches and the rest under the plate switches 200 um away: 17 fF on each input, 34 fF on GRB and GSH,
  which cross between the two groups, and 3 to 7 fF on the other outputs and on the internal nets with
  several loads. At tt the driver charge per fire at code 0 rose from 1.566 to 1.717 pC and the share
  gap from 0.561 to 0.684 ns, and the stack-entry and stack-exit gaps stayed at 0.19 and 0.15 ns. At ss
  and ff the driver charge is 1.653 and 1.862 pC, the smallest gap 0.121 ns (stack exit, ff) and the
  stack delay at ss 14.56 ns against 14.49 ns before (pumpcell and stack_delay benches, pump cell
  extracted, driver schematic).

Bottom-plate interlock row
  The ground switch MCB and the VBAT switch MSB each wait for the other to be off, but the gap rows
  stay positive without either interlock (entry "Bottom-plate interlocks not shown by the gap rows"),
  because the two gate chains race to within 40 ps and nothing in the nominal bench delays one of
  them. The pumpcell bench therefore carries two more slices, each with the gate of the switch that
  turns off first loaded with seven times that switch's own gate capacitance (200 fF on GCB against
  28 fF for MCB, 1.25 pF on GSB against 177 fF for MSB and the well switches). Only an interlock can
  hold the other switch back behind such a slowed gate. Each switch counts as conducting from the
  constant-current threshold, 0.1 uA times W/L with VBAT across it, read from a replica of the switch
  on buffered copies of its gate and of VBAT. driver_gap_interlock takes the lower of the stack-entry
  gap of the slice with the slow MCB and the stack-exit gap of the slice with the slow MSB, and must
  be at least 0 ns, so that the two switches never conduct at once.

  The slips are those of the entry "Bottom-plate interlocks not shown by the gap rows", applied to
  copies of the driver of commit abf6a0b (the bench of commit 777da8a, which gives the same gaps).
  Figures are in ns, pump cell extracted and driver schematic.

  ====================================  ======  ======  ======
  driver_gap_interlock                  tt      ss      ff
  ====================================  ======  ======  ======
  design (commit abf6a0b)               0.191   0.303   0.084
  VBAT switch gate on GRB, not GCB      -0.193  -0.171  -0.227
  ground switch gate on GST, not GSB    -0.089  -0.030  -0.151
  ====================================  ======  ======  ======

  On the same copies the gap rows at 0.4 V still pass (stack entry 0.038, 0.053 and 0.023 ns with the
  first slip, stack exit 0.036, 0.048 and 0.020 ns with the second). The two slices add about 30 s to
  each corner of the bench (about 47 CPU seconds in place of 17 at tt).

Driver transistor count
  The four drivers held 408 of the 600 transistors of the whole pump. Two groups were folded without
  changing the logic of any output. The share NAND of shr and arm_n, with the inverter that made shr,
  is now the first two inputs of the GSH gate, a NOR of shr_n, ARM, GRB and mct_on, and the SHR
  inverter is 2 um since it drives that gate. The selects, GS = RST or (GSH and the code bit), are each an AOI of RST,
  GSH and the code bit with a 4 um output stage, in place of the RST, select and five code inverters
  and a six-transistor gate for each bit. Each driver now has 94 transistors in place of 102, and the
  pump 568 in place of 600.

  A steady deck cut to 1.5 us (tt, VBAT 0.78 V, 200 uA, pump cell extracted, other blocks schematic,
  a scratch copy outside the repository) was run with the driver of commit abf6a0b and with that of
  commit 0fff9d3, side by side in the same hour. It took 219.1 CPU seconds with 12,629 accepted time
  points before and 199.9 CPU seconds with 12,576 after, a ratio of 0.912. The steady bench itself
  at tt, VBAT 0.72 V and 200 uA, run the same way with signoff sim, took 625.1 and 576.6 CPU seconds
  (ratio 0.922). Its mean VO moved from 1.2019 to 1.2020 V, the ripple from 21.18 to 21.01 mV, the
  efficiency from 62.83 to 63.60% and the settled firing fraction from 0.656 to 0.625, with a code
  span of 1 in both.

  The pumpcell and stack_delay benches (pump cell extracted, driver schematic) gave these figures
  before (commit abf6a0b) and after (commit 0fff9d3).

  ==============================  ===============  ===============  ===============
  Figure                          tt               ss               ff
  ==============================  ===============  ===============  ===============
  driver charge per fire (pC)     1.718 / 1.595    1.651 / 1.538    1.865 / 1.724
  pumpcell_reserve                0.3657 / 0.3619  0.6268 / 0.6207  0.2634 / 0.2603
  stack-entry gap (ns)            0.190 / 0.190    0.237 / 0.236    0.150 / 0.149
  stack-exit gap (ns)             0.149 / 0.149    0.185 / 0.184    0.121 / 0.120
  share gap (ns)                  0.684 / 0.772    0.537 / 0.643    0.776 / 0.858
  driver_gap_interlock (ns)       0.191 / 0.191    0.303 / 0.300    0.084 / 0.084
  stack delay (ns)                11.307 / 11.307  14.544 / 14.547  9.122 / 9.124
  vtop_peak of this bench (V)     1.307 / 1.307    1.317 / 1.317    1.371 / 1.371
  pumpcell_gain (%)               0.214 / 0.215    0.469 / 0.470    0.153 / 0.153
  ==============================  ===============  ===============  ===============

  The share gap grows by 0.08 to 0.11 ns, as expected from four PMOS in series in the GSH gate in
  place of three. The driver charge falls by 7 to 8%.

  With the driver of commit 0fff9d3, the VBAT ramp bench at ff gave soa_overs 0 (highest pair
  1.542 V), top_plate_peak 1.337 V, well_peak 1.337 V, ripple 22.7 and 25.0 mV and a ripple change of
  2.3 mV, and the start-up bench at ss, VBAT 0.72 V, gave soa_overs 0 (highest pair 1.525 V), a settling
  time of 3.967 us, a peak of 1.214 V and a release level of 0.7147 V (one run each, pump cell
  extracted, other blocks schematic, 19.6 and 11.6 CPU minutes). The other whole-pump benches and
  corners were not run with this driver.

Comparator and divider
----------------------

Kick-back onto the reference
  The input pair pulled a 10 kohm reference down by 170 mV, so every decision came out high. The
  reference input now passes through 325 kohm onto 2 pF, the same source network as the divider tap, so
  the kick-back is equal on both inputs.

Strobe delay too long
  The gate that holds FIRE back for 2 ns after the strobe gave about 10 ns, because the rhigh's own
  capacitance and the inverter's gate had not been counted. The delay capacitor was removed and the
  resistor shortened.

Whole pump
----------

Timestep too small in whole-pump runs
  With gear integration at reltol 1e-3, two of three mismatch samples at tt, VBAT 0.72 V and 200 uA
  stopped with "timestep too small" (at 23 ns and at 2.7 us). Trapezoidal integration at reltol 1e-3
  ran both to the end, but then five of 24 runs at ss stopped the same way, the nominal run at VBAT
  0.72 V and 50 uA among them (at 2.6591 us). Every stop falls about 4 ns after a clock edge, where the
  comparator resolves and the armed cell starts to stack, with the co-simulated controller a little
  ahead of the analog time (ngspice reports "XSPICE time is behind vtime" at each clock edge, because
  Verilator cannot step back). Retiming dec onto the falling clock edge, a single-threshold bridge on
  dec, rshunt, tighter abstol and vntol, a larger gmin and trapezoidal damping left the stop at the
  same time. Reltol 2e-4 and 1e-4 run through it, and the sign-off options use reltol 1e-4 with
  trapezoidal integration, at about 145 CPU seconds per simulated microsecond at ss. The retiming of
  dec was kept, because it leaves the controller's inputs changing only at clock edges.

Steady window inside the start-up
  The first steady bench ran 4 us and measured from 2.5 us. At tt, 0.72 V and 50 uA it reported a code
  span of 9. An 8 us run of the same point showed that this was the end of the start-up, not a limit
  cycle. The code stays at 31 for 13 slots while VO rises from VBAT, steps down in fast steps to 5 by
  slot 39 as eight fires in eight slots continue, steps back up in fast steps to 16 by slot 58 once VO
  has overshot and at most two of eight slots fire, and then moves by window steps to 18 at slot 85
  (4.25 us). From there it holds at 18 with 10 fires in every 16 slots, inside the hold band, up to the
  end of the run at 8 us. The steady bench then ran 5 us and measured from 3 us, after the fast steps,
  and its code span still included the last window steps of the start-up. Since the hold-off on fast
  steps it runs 6 us and measures from 4.4 us (entry "Code search diving at the end of the start-up").

Ripple window inside the start-up
  The first VBAT ramp bench measured the 0.72 V ripple from 2 to 3 us. At tt it gave 45.6 mV there,
  against 18.7 mV in the steady run at the same point, and a ripple change of 18.5 mV, because VO was
  still settling from the start at VBAT (start-up settles near 2.9 us). The bench now holds 0.72 V until
  4.5 us and measures from 3.5 to 4.5 us, ramps to 0.86 V by 6.5 us and measures from 8 to 9.5 us. The
  change is then 10.3 mV at tt and at most 11.0 mV at ss (vbatstep bench).

Stack delay bench without a decision
  The first strobe-to-stack bench switched VREF between slots to make only the armed slot decide low.
  The comparator's reference input filters VREF through 325 kohm and 2 pF, so the reference never moved
  within a slot and FIRE never rose. The bench now holds VO at 1.15 V, so every strobe decides low, and
  only the armed slot stacks.

Code search diving at the end of the start-up
  At ss, VBAT 0.72 V and 50 uA the search took a fast step in every slot while eight of eight slots
  fired. A new code reaches VO only four to five slots after it is set, and VO was still rising, so
  the code fell from 31 to 2 by 2.1 us, climbed back to 17 by 3.3 us and settled at 18 at 3.45 us. The
  steady window from 3 to 5 us then held a span of 5 codes. A 2-bit hold-off counter, loaded on every
  step, now lets a fast step follow only after a set number of slots.

  A 15 us trace of that point (ss, 0.72 V, 50 uA, steady deck run to 15 us, schematic pump cell with
  estimated loads, the dec retiming flip-flop still in place) with a four-slot hold-off held the code at
  31 for 13 slots and then stepped it once every four slots to 16 at 3.45 us, while VO rose from
  0.93 V to 1.200 V. One window step took it to 17 at 5.05 us, and it held 17 up to 15 us with 11 or 12
  fires in every 20 slots. There was no dive. The same hold-off at 200 uA (15 us trace, same set-up
  with the kit's output buffers) was too slow, because there the code and not VO limits the rise. VO
  reached 1.2 V only at 6.05 us, with the code at 3, and the code reached 0 at 9.05 us.

  Traces of 8 us at the same two points with the extracted pump cell compared hold-offs of two and
  three slots. With two, the code undershot to 9 at 50 uA (it settles at 17) and needed 3.9 us to
  climb back by window steps. With three, it undershot to 11 at 3.1 us and then climbed one step a
  window, and at 200 uA VO reached 1.2 V at 4.4 us with the code at 2, reaching 0 at 5.05 us. The
  controller uses three slots. The steady bench runs 6 us and measures from 4.4 us, two search windows
  before its end, and the VBAT ramp bench holds 0.72 V up to 6 us.

Controller outputs at a fixed level
  The dac bridges drove 1.2 V into the blocks' input inverters also while VO was at VBAT during the
  start-up, which a controller supplied from VO cannot do. Every output now passes through the kit's
  sg13g2_buf_1 supplied from VO. The dec retiming flip-flop was removed at the same time, because the
  timestep stops that it was meant to cure had been cured by reltol 1e-4. In a 0.4 us run at tt (a short
  deck outside the repository) the code line C4 and PRE_N sat at 0.892 V, the level of VO at that time.

Pump cell layout
----------------

The figures in this section are from the drawn cell: Magic's extraction, the kit's KLayout deck,
Magic's full rules and the pumpcell_share bench on the extracted netlist, unless an entry says
schematic.

Array plates off ground
  The first LVS of the drawn cell (signoff extract) found the array's Metal5 bottom-plate sheet as a
  net of its own that held the bottom plates of all five bits. The Metal5 strip from the ground rail
  touched the sheet only at a corner. The strip now overlaps the sheet by 4 um.

Bulk tap beside the gate ring
  The first KLayout run reported 11 M1.e, 22 M2.b and 4 M2.d errors. The Metal1 pad drawn under each
  guard ring for the bulk contact made the ring wider than 0.3 um, so M1.e asked 0.22 um against the
  generator's gate ring at 0.20 um. The pad now joins the ring through two 0.2 um necks. The gate's
  Metal2 exit left a 5 nm notch beside the generator's gate contacts and now covers them (0.72 um
  wide). The unused gate pad of each single-finger switch was below the minimum Metal2 area and is
  extended.

TopMetal1 straps across MIM edges
  Magic's full rules reported 273 MIM.e errors where TopMetal1 straps between flying-capacitor units
  crossed a MIM edge, which the KLayout deck passed. The flying capacitor's top plates are now joined
  by one TopMetal2 line a column, and the lines go down to the top-plate rail. Magic also flagged every
  stacked via that had no metal past its edge (M2.c1 to M5.c1 and V2.c1 to V4.c1, 1,160 boxes), so each metal now runs
  0.05 um past the via in one direction.

Magic's rules on the GDS read back
  On the GDS read back, Magic's full rules report MIM.e around every MIM unit (556 boxes). A single
  cap_cmim from the kit's generator, written and read back alone, gives 4 of the same boxes, so the
  read-back layers are the cause. make drc runs Magic's rules on the cell as the script drew it
  (flattened), where they find no error, and the KLayout decks on the GDS.

Dummy units in netgen
  netgen keeps the dummy units, whose plates are both on GND, as one merged capacitor, and reported a
  device mismatch. make lvs removes every capacitor with both terminals on one net before netgen, as
  signoff's LVS does with shorted dummies.

Share bench with GSB at VBAT
  The first pumpcell_share bench drove the off-level of GSB from VBAT and gave a gain error of 2.7% at
  code 31 on the schematic (tt). With GSB at 0.78 V and WO near VO, the well switch from the top plate to
  WO conducted, and the shared level crept up by about 80 uV/ns. The drivers hold GSB at VO while the
  cell shares, and the bench now does the same. The error is then 0.017% on the schematic and 0.25% on
  the extracted cell (tt).

Crossings
---------

The shortest bench of each block was run once, outside CI, at the crossings that the specification's
ranges allow. Each run is ``signoff sim`` of one bench at one point. The precharge bench was run on
commit d975de9 from the schematic with the estimated wire and bottom-plate loads, and its cells have not
changed since. The pumpcell and ctrl_path benches were run on commit 36a0c2e, once at each point, into
build/signoff/cross_BENCH_POINT (ff072 for ff at 0.72 V). In the pumpcell runs the pump cell is the
extracted layout and the driver is its schematic of 94 transistors. In the ctrl_path runs the kit's
cells are simulated as transistors. The two corners with passives against the transistors are not in the
locked limits, so they were given in a configuration that includes signoff/cahrex.toml and adds them.

.. list-table::
   :header-rows: 1

   * - Point
     - Transistors
     - Resistors and capacitors
     - VBAT
     - Temperature
   * - slow and cold (the ss corner)
     - ss
     - wcs
     - 0.72 V
     - 0 C
   * - fast and hot at low supply (``--corner ff --at temp=70 --at vdd=0.72``)
     - ff
     - bcs
     - 0.72 V
     - 70 C
   * - ss_bcs
     - ss
     - bcs
     - 0.72 V
     - 0 C
   * - ff_wcs
     - ff
     - wcs
     - 0.86 V
     - 70 C

Every row of the three benches is met at every point. The tt and ff columns are the same benches at the
locked corners, for comparison.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - ff, 0.72 V
     - ss_bcs
     - ff_wcs
   * - precharge_drop
     - at most 10 mV
     - 2.25
     - 3.75
     - 1.56
     - 1.81
     - 3.75
     - 1.56
   * - precharge_leakage
     - at most 1 uA
     - 0.0040
     - 0.0002
     - 0.203
     - 0.230
     - 0.0001
     - 0.203
   * - pumpcell_gain
     - at most 1%
     - 0.215
     - 0.470
     - 0.153
     - 0.146
     - 0.321
     - 0.129
   * - pumpcell_driver_charge
     - at most 2 pC
     - 1.59
     - 1.54
     - 1.72
     - 1.70
     - 1.51
     - 1.76
   * - pumpcell_reserve
     - at most 0.83
     - 0.362
     - 0.621
     - 0.260
     - 0.588
     - 0.685
     - 0.219
   * - driver_gap_stack_entry
     - at least 0 ns
     - 0.190
     - 0.236
     - 0.149
     - 0.160
     - 0.235
     - 0.150
   * - driver_gap_stack_exit
     - at least 0 ns
     - 0.149
     - 0.184
     - 0.120
     - 0.133
     - 0.183
     - 0.121
   * - driver_gap_share
     - at least 0 ns
     - 0.772
     - 0.643
     - 0.858
     - 0.570
     - 0.523
     - 0.963
   * - driver_gap_interlock
     - at least 0 ns
     - 0.191
     - 0.300
     - 0.084
     - 0.099
     - 0.297
     - 0.087
   * - dff_reset
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - logic_path_slot
     - at least 0 ns
     - 45.38
     - 39.55
     - 47.30
     - 46.17
     - 39.87
     - 47.25

The reserve and the share gap have their smallest margins at ss_bcs. With the bcs capacitors a fire at
code 0 carries 16.8 pC against 18.6 pC at ss, so the reserve rises from 0.621 to 0.685, and the share
gap is the smallest of all points. The interlock gap is smallest at the fast corners, 0.084 ns at ff and
0.087 ns at ff_wcs. The logic path has its least slack at ss. Since the pump cell is extracted, the
gain, reserve and charge figures are those of the drawn capacitors.

Leakage below the printed unit
  At ss and ss_bcs the precharge bench printed a leakage of 0.00019 and 0.00008 uA, and signoff took
  the figure for one printed without its unit prefix, so the row was not measured at the ss corner. The
  figure is correct in uA. The bench now lists leak_ua in as_printed.

Device voltage limits
---------------------

The kit's PSP model checks the six terminal-pair voltages of every sg13_lv device against the 1.6 V of
its model card only when the netlist parameter SWSOA is 1. The kit's MOS library sets SWSOA to 0 on its
first line. ``.option warn=1`` and ``maxwarns`` have no effect on these devices. The parameter must be
set after the model library, because a ``.param SWSOA=1`` ahead of it is overridden by the library's own
line. In a sign-off configuration this is a file holding ``.param SWSOA=1`` given in ``[spice]
include``, which signoff places after the models. Each warning is a line of the run's log:

.. code-block:: text

   OSDI(debug) n.xdut.nsg13_lv_nmos: PSP103VA: Vds=1.69008 has exceeded Vds_max=1.6

The model prints a line for each terminal pair each time it is evaluated, so the count grows with the
Newton iterations and is not a number of devices or of time points. benches/soa_check.sp holds the drain
of one sg13_lv_nmos at 1.5 V and then at 1.7 V. It printed 806, 806 and 800 lines at tt, ss and ff, all
from the 1.7 V step, none without the parameter and none with only ``.option warn=1 maxwarns=10``
(schematic). The operating point's iterates warn too, with values of up to 188 kV, so
benches/soa_count.py counts only the lines that follow the start of the transient.

With the check on, the precharge bench gives no warning at tt, ss, ff, ff at 0.72 V, ss_bcs and ff_wcs,
and the ctrl_path bench none at ss and ff_wcs (schematic). The pumpcell bench gave the failures below.

Share gate's sense node kicked below ground
  With the check on, the pumpcell bench gave 1122 warnings in the transient at tt, all on MNSENSE (Vgd
  up to 1.70 V) and MPGSH2 (Vgb up to 1.72 V). When GSH falls at the end of share, the gate of MPGSH2
  couples the fall into mct_on, which only the 0.3/2 um pull-down holds, and mct_on went to -0.52 V at
  tt, -0.47 V at ss and -0.56 V at ff. A 4 um cap_cmim (about 25 fF) from mct_on to ground now holds the
  dip to -0.24, -0.21 and -0.28 V, and the highest Vgd and Vgb to 1.43 to 1.48 V. The share gap grows
  from 0.337 to 0.566 ns at tt and from 0.125 to 0.373 ns at ss (pumpcell bench, schematic).

GST gate's inner node kicked below ground
  At ss the same run then gave 327 warnings on MNGST0, with Vds up to 1.626 V. The node gst_1 between
  MNGST0 and MNGST1 went to -0.45 V when stack and msb_on fall at the end of stack. A second 4 um
  cap_cmim on gst_1 holds it to -0.32 V and the Vds of MNGST0 to 1.50 V. The stack delay is unchanged
  (14.6 ns at ss, 11.2 ns at tt, stack_delay bench, schematic).

Warnings from rejected iterates at ff
  After both capacitors the pumpcell bench gives no warning at tt, ss and ss_bcs, and 30, 18 and 16
  lines at ff, ff at 0.72 V, and ff_wcs. They name the SHR input inverter, its buffer and MPCHG1, with
  values of 1.60 to 1.90 V. The saved waveform of the same run keeps SHR within 0 to 1.2 V and shr_n
  within -0.016 to 1.218 V, so these lines come from Newton iterates that were not accepted. A count of
  zero therefore cannot yet be required of the pumpcell bench at ff.

Device limits at the accepted time points
  The rows device_limits_startup and device_limits_vbatstep first held the kit's warning lines in the
  transient to 0. After the comparator's cascodes the clean-clone CI run of commit ea9f7f1 still gave
  2,373 lines in the start-up at tt and 6,353 in the VBAT ramp at ff, most with 1.8 to 35 V on a 1.2 V
  rail. The kit's card prints its warnings with ``$strobe``, and the compiled model prints them at every
  evaluation, not at the accepted time points: one sg13_lv_nmos held at 1.7 V for 1 us at tt (a deck
  outside the repository) gave 108 accepted time points and 434 lines, two evaluations of two pairs
  (Vds, Vdb) at each point. A count of lines therefore counts the solver's trial solutions, which are
  no state of the circuit, and no design can bring it to zero with certainty.

  benches/soa_accepted.py now forms the same six pairs as the card from the node voltages that ngspice
  keeps at its accepted time points, on the card's inner gate, source, drain and bulk nodes where the
  device has them, for every sg13_lv transistor of the expanded netlist, with the limits read from the
  kit's cards. The two rows hold the number of points above the limits to 0; the warning lines are
  still printed (soa_warnings). The start-up deck at tt and the VBAT ramp deck at ff of that CI run,
  rerun outside the repository with every vector kept, gave 0 points above 1.6 V in all 600
  transistors (pump cell extracted). The highest pairs are on the comparator's FIRE gate: Vgd of MFP1
  1.523 V at tt and 1.543 V at ff, where DSB, the delayed strobe's inverse, dips about 0.3 V below
  ground, then Vgb of each driver's MPGSH2 (1.43 and 1.47 V) and Vgd of MNSENSE (1.42 and 1.47 V).
  In the clean-clone CI run of commit 766ae4c, which runs the check, every start-up and VBAT ramp run
  gave 0 points above the limits, with the highest pair at 1.5231, 1.5232 and 1.5341 V in the start-up
  at tt, ss and ff and 1.5288, 1.5254 and 1.5431 V on the VBAT ramp (soa_peak), each on the FIRE gate (MFP1 at tt and ff, MFN2 at ss); the kit's lines in the
  same runs were 2,373, 428, 1,164 and 1,900, 300, 6,353. The least margin to 1.6 V is therefore 57 mV,
  on the FIRE gate at ff.
  The row device_limits_live_accepted shows that the same check sees the stepped drain of
  benches/soa_check.sp (398 points above the limit at tt, two pairs at 199 points). Keeping every
  vector costs about 1 GB of memory and a 1 to 2 GB raw file for each run, which the check removes once
  read. The two reruns took 14 and 24 minutes with the machine otherwise idle; in the CI run, without the
  kept vectors and with eight runs sharing the cores, the same decks took 18 and 30 minutes, so the two
  are not a like-for-like measure of what keeping the vectors costs.

Planted driver fault
--------------------

Two slips are planted in pumpdrv. The first (tests/faults/pumpdrv_bottom_interlock.patch) gives the
series input of the VBAT switch's gate NOR GRB in place of GCB, so the VBAT switch no longer waits for
the ground switch. On a copy of commit 0fff9d3 with the patch applied, driver_gap_interlock gives
-0.193 ns at tt, -0.183 ns at ss and -0.227 ns at ff against 0.191, 0.300 and 0.084 ns on the clean
design, so the row fails at every corner (pumpcell bench, pump cell extracted, driver schematic). The
ground switch's gate on GST in place of GSB, on the same commit, gives -0.090, -0.030 and -0.151 ns.

The second (tests/faults/pumpdrv_share_sense.patch) connects the share gate's mct_on input to the
logic signal charge, so the share switch waits for the logic that turns the top-plate charge switch
off and not for the switch itself. On commit f80af29 the pumpcell bench gives a share gap of
-0.042 ns at tt, -0.307 ns at ss, -0.359 ns at ss_bcs and -0.026 ns at ff at 0.72 V, so
driver_gap_share fails there. At ff the gap stays at +0.020 ns and at ff_wcs at +0.033 ns, so the slip
is not caught at the ff corner (schematic). With the driver's wire loads the same slip gives -0.175 ns
at ss but +0.029 ns at tt and +0.067 ns at ff (pumpcell bench), so only ss catches it.
On commit 0fff9d3 it gives +0.085 ns at tt, -0.101 ns at ss and +0.110 ns at ff, so it is still
caught at ss only.

Bottom-plate interlocks not shown by the gap rows
  Each of the following slips was run on the pumpcell bench at tt, ss and ff on commit d975de9, and
  none made a gap row fail. The VBAT switch's gate taking GRB in place of GCB, so that it no longer waits for the ground
  switch, gave an entry gap of 0.026, 0.035 and 0.015 ns. The ground switch's gate taking GST in place
  of GSB gave an exit gap of 0.062, 0.085 and 0.037 ns. Without its interlock, the ground switch's gate
  chain and the VBAT switch's buffer race to within 40 ps, and the 0.4 V thresholds of the gap rows place
  that race on the passing side. Exchanging the two feedback nets stops the drivers altogether, and the
  bench then has no figure. The interlocks are therefore needed for margin, and no gap row at 0.4 V
  shows that they are in place. driver_gap_interlock does (entry "Bottom-plate interlock row").

Comparator offset and supply current
------------------------------------

The comparator's random input offset is held by the project row comparator_offset_sigma, the sigma of
offset_mv over 30 fixed-seed mismatch samples of the comparator bench at tt. The bench's input passes
through a divider of its own, so the divider's ratio mismatch is part of the figure.

Random offset above budget
  The first comparator was estimated at 5.3 mV sigma from ten seeds at tt (comparator bench,
  schematic), against the plan's 3 mV. Its cause was found with a working deck (not committed) that
  runs the comparator bench's offset ramp at tt with a voltage source in series with one gate at a
  time, 5 mV on the input pair and 20 mV on the latch devices. The shift of the trip point per volt of
  gate offset gives each pair's share of the input-referred offset, which was then scaled by the
  kit's Vt mismatch for that pair's area. The preamplifier's tail switch let the pair run at a large
  overdrive, so the preamplifier gave a gain of only about 3 before the latch decided, and the small
  latch devices contributed as much as the input pair.

  The tail switch is now 0.3 um by 1 um. It limits the current, so the pair runs near weak inversion
  and the preamplifier's gain rises to about 9. The pair is twice the area, the latch devices have
  longer channels, and the divider's resistors are twice as long. The reference resistor RREF follows
  the divider's source resistance to 650 kohm, which keeps the kick-back equal on both inputs.
  The row is met at 2.44 mV sigma (30 samples, offsets from -2.88 to 7.87 mV).

  ========================== ========================= ========================
  Device                     Before (W/L, um)          After (W/L, um)
  ========================== ========================= ========================
  MIP, MIM (input pair)      4/1, 2 fingers            2/4, 2 fingers
  MT1 (preamplifier tail)    0.5/0.13                  0.3/1
  MAP, MAM (latch inputs)    0.6/0.2                   0.6/0.3
  MLP, MLM (latch PMOS)      1/0.13                    1/0.2
  MNP, MNM (latch NMOS)      0.5/0.13                  0.5/0.2
  RREF (rhigh)               0.5/110, 325 kohm         0.5/220, 650 kohm
  RT, RB (divider, rhigh)    1/460, 650 kohm each      1/920, 1.3 Mohm each
  ========================== ========================= ========================

  =================== =========================== ========================== =======================
  Pair                Share of its gate offset    Input-referred sigma,      Input-referred sigma,
                      at the input, after         before (mV)                after (mV)
  =================== =========================== ========================== =======================
  MIP, MIM            1.00                        2.76                       1.95
  MAP, MAM            0.11 (0.31 before)          2.81                       0.83
  MLP, MLM            0.05 (0.21 before)          1.83                       0.35
  MNP, MNM            0.04 (0.08 before)          1.62                       0.65
  divider ratio       1                           about 1.0                  about 0.7
  =================== =========================== ========================== =======================

  The divider figures are estimates from the kit's rhigh mismatch for the resistors' area. The root sum of
  squares of the after column is 2.35 mV, against the 2.44 mV that the 30 samples give.

Supply current above budget
  The comparator and divider drew 5.45 uA from VO at tt against the plan's 3 uA (comparator bench and
  divider bench, schematic, nominal runs without mismatch). Of that, 1.94 uA charges the FIRE load of
  170 fF (the four pumpdrv inputs and their wire) in the comparator bench, where about half of the
  strobes decide low. That share is set by the pump drivers and grows with the firing fraction. The
  resized comparator draws more, because the preamplifier's charge per strobe grows with the pair's
  area and drain width, which matching needs. A wide, short pair (8 um by 1 um, latch inputs 1 um by
  0.3 um) took 3.47 uA at 2.18 mV sigma over the same 30 samples. The narrow, long pair (2 um by 4 um)
  with the smaller latch inputs takes 3.15 uA at 2.44 mV sigma. The divider's longer resistors halve
  its current.

  ================================ ================ ================
  Current from VO, tt (uA)         Before           After
  ================================ ================ ================
  comparator, without FIRE load    2.61             3.15
  FIRE load                        1.94             2.07
  divider                          0.90             0.45
  total                            5.45             5.67
  ================================ ================ ================

  The 3 uA budget cannot be reached by resizing. The FIRE load alone takes about 2 uA, and the
  preamplifier empties both of its output nodes in every strobe, so its charge follows the area
  that sets the offset. A preamplifier whose tail charges a small capacitor (dynamic bias) stops
  the discharge at about half the supply and would be the next step. It has not been designed or
  simulated.

  With the resized blocks, the noload bench at tt gives 90.7 uW of input power at no load (schematic,
  one run), against the specification's 100 uW and 90.8 uW before.

Corners and crossings
~~~~~~~~~~~~~~~~~~~~~

The block rows were run on the final comparator and divider at the three corners and once at each
crossing of the specification's ranges, with `signoff sim` and no mismatch samples (schematic). The
comparator benches set VO themselves (1.2 V, and 0.72 to 1.26 V in comparator_lowvo), so VBAT reaches
only stack_delay. The ss corner is already at 0 C and VBAT 0.72 V, so the slow and cold crossing is the
ss corner run again with the temperature set to 0 C. The fast and hot crossing at low supply is the ff
corner at 70 C with VBAT 0.72 V for stack_delay; the other three benches refuse a VBAT because their
decks never use it, and were run at ff and 70 C. The crossings of passives against transistors use a
configuration outside the repository that includes the sign-off configuration and adds two corners:
ss transistors with bcs resistors, capacitors and HBTs at 0.72 V and 0 C, and ff transistors with wcs
resistors, capacitors and HBTs at 0.86 V and 70 C.

======================== ============= ===== ===== ====== ======= =========== ======= =======
Row                      Limit         tt    ss    ff     ss, 0 C ff, 70 C,   ss, bcs ff, wcs
                                                                  VBAT 0.72 V
======================== ============= ===== ===== ====== ======= =========== ======= =======
comparator_offset_sigma  at most 3 mV  2.44  \-    \-     \-      \-          \-      \-
comparator_offset        within 3 mV   0.12  0.12  0.12   0.12    0.12        0.12    0.12
comparator_decision      at most 10 ns 3.01  4.09  2.76   4.09    2.76        3.31    2.94
comparator_low_supply    0 strobes     0     0     0      0       0           0       0
comparator_high_decision 0 strobes     0     0     0      0       0           0       0
stack_delay              at most 22 ns 11.05 14.52 8.50   14.52   8.62        13.04   9.79
divider_lag              at most 3 ns  0.002 0.003 -0.007 0.003   -0.007      0.003   -0.001
======================== ============= ===== ===== ====== ======= =========== ======= =======

Every row is met at every corner and crossing, so no crossing row was added. The slowest low-VO
decision is 11.4 ns from the strobe at ss (comparator_lowvo, VO 0.72 V), inside the 24 ns that the
bench allows. The divider's lag is negative at ff because the speed-up capacitors then carry 3% more
than the step (step_err_pct), which leaves the lag well inside its limit.

Preamplifier outputs above VO
  With the kit's terminal-pair check on, the start-up bench at ss reported 43,732 warnings in its
  transient (pump cell extracted), and the comparator bench alone at ss 24,895. Nearly all come from the
  preamplifier: its outputs DIP and DIM reach about 1.76 V while VO is 1.2 V, so the input pair's
  drain-to-bulk voltage and the latch inputs' gate-to-drain voltage pass 1.6 V. The comparator before
  its resizing also warned on the same bench (1,518 lines, from the nodes XP and XM below ground).

  A trace of one strobe on the comparator bench at ss (schematic, the bench's deck run outside the
  repository with the inner nodes saved) shows the cause. While the strobe is low the tail switch is
  off and TAIL floats at 0.385 V, so the 2 um by 4 um input pair is below threshold. When CK rises, TAIL
  falls to 0.1 V within 2 ns and the pair's channel forms. The electrons of that channel come partly
  from the drains, and DIP and DIM, which hold only a few femtofarads and are no longer held by the
  reset switches, rise from 1.200 V to 1.745 and 1.754 V within 0.5 ns. They then fall as the pair
  discharges them, and the latch decides about 2 ns after the strobe.

  Holding the reset switches MRP and MRM on until DR, the delayed strobe of the FIRE gate, so that VO
  supplies the channel's charge, kept DIP and DIM at or below 1.235 V and removed every preamplifier
  warning (same bench at ss). The decision time grew from 4.11 to 4.60 ns and the core current from 3.01
  to 3.24 uA. The offset, however, grew: 14 of 30 fixed-seed samples at tt had more than the 10 mV that
  the bench's ramp covers. With the mismatch of MRP and MRM taken out of two of the worst samples
  (mm_ok=0), they gave 2.1 and 1.9 mV, so the slow release of those two switches by DR's RC edge set the
  offset. A sharp release, through one more inverter after DSB, gave 3.4, -2.6, 0.1, 8.4, 0.4, -0.6,
  3.1 and 2.9 mV on eight samples, against 2.6, 0.9, -0.4, 5.4, 2.1, -1.9, 2.1 and 1.6 mV for the
  comparator as it is. Larger latch inputs (up to 2 um by 0.5 um) and keeping the latch in reset up to
  DR did not bring the offset down. The likely reason, not checked by a run, is that the kick lets DIP
  and DIM fall through about 0.9 V before the latch's PMOS inputs turn on, against 0.35 V from VO, and
  the gain of an integrating preamplifier in weak inversion grows with that swing.

  The input pair now drives DIP and DIM through cascodes MCP and MCM (0.3 um by 0.13 um), whose gates
  are on VO, so the pair's drains NP and NM sit at about 0.75 V between strobes. The channel charge that
  the tail's turn-on draws from the drains is taken from NP and NM, and the cascodes cut them off from
  DIP and DIM as they rise. The pair must remove that charge again before DIP and DIM fall, so its
  differential part, which carries the input, reaches DIP and DIM as a difference in time and the gain
  is kept. The pair holds 123 fF of gate (15.4 fF/um2 by 2 um by 4 um), and about 5 fC was drawn from
  each drain. A bleed in the tail was set aside, because in weak inversion the channel charge follows
  the current, so a bleed of a tenth of the tail current leaves nine tenths of the kick and draws
  current all the time. Capacitance that holds the kick on DIP and DIM to 0.3 V needs about 25 fF on
  each node, which would slow the decision about fourfold and cost about 1 uA. With the cascodes alone
  NP reached 1.9 V. Gate capacitors from NP and NM to TAIL (MKP and MKM, 1 um by 0.5 um) pull them down
  as TAIL falls, so NP peaks at 0.88 V at tt. A capacitor of the same size to ground gave 1.06 V and drew
  0.13 uA more. A cascode gated by CK failed, because NP and TAIL sit near ground between strobes with
  the pair's channel formed, and DIP and DIM collapsed to 30 mV within 1 ns of the strobe. DIP now peaks
  at 1.29 V at ss. On commit a02c607 (comparator schematic) the offset sigma is 2.55 mV over 30 samples
  at tt, the decision takes 3.39, 4.07 and 3.33 ns at tt, ss and ff, and the core current is 3.35 uA
  at tt against 3.26 uA before on the same bench. The comparator bench at ss went from 14,373 warnings
  to 51, all in its first few hundred nanoseconds, where the comparator before gave the same devices
  and counts. The start-up run at ss (pump cell extracted) went from 36,951 to 698 warnings, none on
  the preamplifier. Of those 698, 317 carry values of 2 to 12.6 V on a 1.2 V rail and all come in the
  first 2 us, in the comparator's output latch and DEC driver, the drivers' share gates and the output
  buffers xbshr, so they are the solver's iterates, which the count includes. A 2 us cut of the same
  deck gave 508 with this comparator and 1,307 with the one before. The share gates' warnings at 1.63
  to 1.71 V are taken up in the entry Device limits at the accepted time points (section Device
  voltage limits), which finds no accepted time point above 1.6 V.

Cost of the extracted pump cell
  With the pump cell extracted in all four slices, the whole pump at ss took 261 CPU seconds per
  simulated microsecond in a 6 us steady run (0.72 V, 200 uA, eight runs sharing the cores), against
  136 before on the schematic. The same 1 us start-up deck at ss took 272 s with the extracted cell and
  151 s with the schematic one, 247 s with the comparator before its resizing, and 274 s with the
  device-limit check on against 272 s without it. The entry "Extracted transistors finger by finger"
  shows that the cost lay in the extracted transistors, not in the coupling capacitors. At reltol 2e-4 the extracted deck took 194 s, and VO at 1 us moved by 0.2 mV
  (0.8935 V against 0.8937 V). A clean-clone CI run at reltol 2e-4 ended SIGNOFF OPEN with exit 0
  in 97 minutes. It stopped one run, the stretch point at tt, VBAT 0.66 V, 200 uA, with "timestep too
  small" at 18.7 ns, which gates nothing. The sign-off runs use reltol 2e-4, because at 1e-4 the same
  work is estimated at about 130 minutes, past the 120 minutes that CI is given. With the fingers
  merged (entry "Extracted transistors finger by finger") the clean-clone run of commit cc2d15a took
  73 minutes.

Extracted transistors finger by finger
  Magic's extraction of the pump cell holds 70 transistors and 137 MIM instances, where the schematic
  has 15 transistors (each with ng fingers) and 105 units: every finger is a device of its own, and the
  32 dummy units stay in with both plates on GND. On the kit's PSP cards one sg13_lv_pmos of 60 um
  with ng=6 took 85.3 fC of gate charge for a 1.2 V step, and six separate 10 um devices with the same
  total areas 97.4 fC, 14% more; the drain junction charge of the nmos pair differed by 0.7% (short
  decks outside the repository, tt). The whole-pump benches therefore simulate the drawn cell through
  layout/merge_fingers.py, which merges the fingers of each transistor into one device with ng fingers
  and summed areas, drops the dummies and keeps every MIM unit and every parasitic capacitor. signoff
  matches the merged netlist to the schematic (netgen: circuits match uniquely) before it simulates it.

  The first merger also joined each set of MIM units into one instance with m units. The steady bench
  at tt, 0.72 V, 200 uA (6 us, one thread for each run, three runs at once) took 1,270 s with Magic's
  netlist, 839 s with that merged one and 886 s with the schematic pump cell. It
  gave vo_mean 1.2014, 1.2023 and 1.2019 V, ripple 16.3, 19.4 and 20.7 mV, efficiency 61.49, 60.50 and
  61.53%, a firing fraction of 0.656, 0.688 and 0.688 and a code span of 0 in each. One fire more or less
  in the 32-slot window moves the efficiency by about 3%, so the three agree within the window's
  resolution. The pumpcell bench at tt gave a gain error of 0.216% (merged) against 0.214% (Magic's
  netlist), a driver charge of 1.566 against 1.497 pC, and gaps within 0.05 ns of each other.

  With that netlist, two long runs stopped with "timestep too small": the clean-clone CI run of commit
  cc2d15a at tt, 0.86 V, 50 uA, mismatch sample 2 (4.608 us), and make mismatch at tt, 0.72 V,
  200 uA, sample 27 (4.658 us). The Newton iterates before each stop reached kilovolts on a PMOS of the
  kit's buffer on code bit 4. The same two decks, with the pump cell's units kept as drawn and only the
  fingers merged, ran to the end (vo_mean 1.1999 and 1.1989 V, ripple 20.9 and 20.0 mV, code span 0),
  and the first also with Magic's netlist (1.1992 V, 20.8 mV), in 7.0 minutes against 10.7 (four runs
  at once). Why the joined units stopped them was not found: one instance of m units puts one series
  resistor of 55 mohm/m and one mismatch draw in place of m of each. The merger now keeps the units.
  With it, the steady bench at tt at the four points of VBAT and load, nominal and with the three
  fixed-seed mismatch samples that CI runs (16 runs, 24 minutes on 8 cores, commit 2e59670), ran every
  run to the end, with mean VO from 1.1932 to 1.2112 V over the samples and a code span of at most 2.
  The start-up, load-step, no-load and VBAT ramp benches at their corners (10 runs, commit 09a6e80) ran
  to the end too: start-up settles by 4.66 us with a peak of 1.213 V, the load step's lowest VO is
  1.178 V, the no-load input power is 82.0 uW, the ripple change is at most 12.0 mV and the top-plate
  peak 1.368 V.

Real-number model
-----------------

The model (rtl/cahrex_model.sv) advances the four cells once a slot with the charge equations of
charge, share, stack and reset, and moves VO between slots with its loads. Its parameters come from
two short decks run at the corner by the model bench, the pump cell with its driver
(benches/model_pumpcell.sp) and the comparator with its divider (benches/model_comparator.sp). The
capacitances are measured at the corner, CFLY is the array unit times the 74 flying units counted in
the pump cell's netlist, and the controller's supply stands in as the resistor of the whole-pump
netlist, which the bench reads from it in every run. The precharge switch keeps the module's default of
12 ohm, because it acts only before the controller runs.

The parameters below are from the block runs of ``make model-sweep`` (pump cell extracted, other
blocks schematic, VBAT at the corner's value).


Parameter                       tt     ss     ff
=============================== ====== ====== ======
CFLY (pF)                       100.5  110.8  90.6
array unit (pF)                 1.358  1.497  1.225
capacitance on VO (pF)          1202   1324   1083
charge loop switches (ohm)      116    196    85
stack loop switches (ohm)       83     140    60
bottom-plate charge per fire    1.87%  1.84%  1.89%
driver charge, code 0 (pC)      1.57   1.48   1.73
driver charge, code 31 (pC)     1.88   1.79   2.07
comparator offset (mV)          -0.05  -0.05  -0.05
comparator current (uA)         2.84   2.60   3.19
FIRE charge per low decision    230 fC 250 fC 210 fC
divider (Mohm)                  2.72   3.62   1.85
strobe to FIRE (ns)             2.97   4.12   2.51
strobe to stack (ns)            3.93   5.53   3.07
stack time (ns)                 22.6   21.6   23.0
=============================== ====== ====== ======

With these, the model with the controller RTL holds a mean VO of 1.1987 to 1.2064 V and a code span
of 0 over 30 to 130 us at VBAT 0.72 and 0.86 V and 50 and 200 uA at every corner (model bench). The
agreement bench at VBAT 0.78 V and 200 uA compares the efficiency over the steady deck's window of 4.4
to 6 us, model against transistors with the pump cell extracted.

====== ========== =========== ==========
Corner Model      Transistors Difference
====== ========== =========== ==========
tt     42.80%     43.98%      1.19 pp
ss     43.15%     44.82%      1.67 pp
ff     45.36%     43.87%      1.49 pp
====== ========== =========== ==========

The bench also steps VBAT down at 200 uA. The model settles at 0.86 V, VBAT falls to 0.72 V in 200 ns
from 20 us, and the bench prints the least VO from 20 to 30 us and the recovery time, from the start of
the step until VO stays inside 1.15 to 1.25 V. The recovery is counted to the end of the last slot in
which VO leaves the window, and a run that ends outside it gives 99 us. The step is run once with the
corner's comparator offset and once with that offset 9 mV lower, three times the 3 mV sigma budget,
which lowers VO by about 18 mV. Both runs are held to the load step's bars, VO at least 1.00 V and back
in the window within 3 us. With the search of commit a604b6e (model bench, pump cell extracted, other
blocks schematic, 73.0 kohm stand-in):

====== ======== ======== ================== ==================
Corner Least VO Recovery Least VO, -9 mV    Recovery, -9 mV
====== ======== ======== ================== ==================
tt     1.1321 V 1.505 us 1.1300 V           1.455 us
ss     1.1385 V 1.405 us 1.1236 V           1.705 us
ff     1.1319 V 1.405 us 1.1179 V           1.655 us
====== ======== ======== ================== ==================

The search of commit 6f64ac4, which stepped toward more gain at most every second slot, gave 1.1199,
1.1145 and 1.1147 V with recoveries of 2.305, 2.655 and 2.355 us at tt, ss and ff, and with the offset
moved 1.1189, 1.1068 and 1.1079 V with 2.255, 2.755 and 2.455 us (same bench, 74.4 kohm stand-in).

Stack cut short by FIRE
  The first fit of the stack loop took the transfer to run to the end of the slot. In the pump cell
  run at tt the drive decayed with a time constant of 8.6 ns over the 10 ns after the middle of the
  transfer, but 34.5 mV of its 359 mV was still left at the end of the slot, which over the 40 ns
  from the middle gives 23.5 ns. The stack gate in pumpdrv is ARM and FIRE, and FIRE falls with the
  strobe, so the transfer stops about 25 ns after the clock edge. The stack loop is now fitted over
  the bench's FIRE pulse (r_stack 83 ohm at tt), and the model stacks for the FIRE pulse of the
  comparator run.

Controller library built with the model
  The first ``make model-sweep`` rebuilt build/cosim, and Verilator, given every file in rtl/, stopped
  on the delays of the model (NEEDTIMINGOPT) and left no controller library. The cosimulation is now
  built from rtl/cahrex_ctrl.sv alone.

Operating point by source stepping at ss
  The first model sweep stopped at ss, because the pump cell run printed "Dynamic gmin stepping
  failed" and the model bench took that line for a stopped run. ngspice had gone on to find the
  operating point by source stepping, and the transient ran to its end. The first agreement run at
  ss stopped on the same message, which there shared a line with a device-limit warning of the
  operating point, after its steady run had ended normally (efficiency 44.82%). The second stopped
  on "source stepping failed", after which ngspice found the operating point by a transient and again
  ran the deck to its end. A failed stepping is now no stop, because ngspice prints an error line when
  its last method, the transient operating point, fails too. Known-answer cases hold both recovered
  logs and a failed one.

Comparator slip outside the offset search
  The first slip tried, MIM with a channel length of 0.4 um, moved the trip out of the coarse ramp of
  VO from 1.0 to 1.4 V. The comparator deck, run alone at tt on the patched netlist, gave no figure,
  so the model bench would stop, which is no catch. The slip kept in tests/faults/comparator_input_finger.patch enters MIM
  as one finger of 1 um. Its comparator run at tt gives an offset of -50.5 mV, and the model's mean VO
  falls to 1.099 to 1.108 V at the four points (model bench at tt, on a patched copy).

Controller logic
----------------

The figures in this section come from the controller's RTL in Icarus (ctrl_reset, ctrl_bench) and
from the kit's stock OpenROAD flow (ctrl_flow), whose routed netlist is timed one corner at a time with
its extracted wires and a 5% derate. For the RTL of commit cddd826 the flow gives no routing violation,
setup and hold slacks of 7.441 and 0.368 ns at the slow corner and 8.642 and 0.098 ns at the fast one,
strobe-gate slacks of 0.644 and 0.209 ns, and a power of 19.73 uW at the set point and 11.72 uW with
the no-load decisions. The whole-pump netlist's stand-in is 73.0 kohm, (1.2 V)^2 over 19.73 uW, and
the noload bench sets 122.9 kohm for 11.72 uW.

Controller power above budget
  The routed controller first drew 71.7 uW from VO at 20 MHz (ctrl_flow, the kit's typical Liberty at
  1.2 V and 25 C), against the plan's 20 uW, and 75.3 uW once its activity run was mended (Activity run
  with three fires in eight). By the kit's Liberty each sg13g2_dfrbpq_1 takes about 53 fJ at its clock
  pin in every cycle, or 1.06 uW at 20 MHz with its data held, against the 36 fJ of the plan, so the 30
  flip-flops alone pass the budget. With the stand-in resistor at 20.1 kohm, (1.2 V)^2 over 71.7 uW,
  the noload bench at tt gave 266.7 uW of input power against the specification's 100 uW. The steady
  bench at ss, VBAT 0.72 V and 200 uA gave an efficiency of 47.9% against 50%, a ripple of 48.0 mV
  against 40 mV and a firing fraction of 0.906 against 0.83 (pump cell extracted, other blocks
  schematic, one run each).

  Three ways of cutting the power without changing what the controller does were tried in turn: clock
  gates, fewer register changes in each slot, and a lighter clock tree. Each change was checked with
  ctrl_bench (no failure), ctrl_reset (no unknown) and a scratch Icarus run that compared every output
  with the RTL of commit 341c18b each nanosecond over 22.7 ms of random decisions and 20 resets, with
  no difference. The figures below come from ctrl_flow with five fires in every eight slots, in the
  order in which the changes were made. Every run has no routing violation and 30 flip-flops, and the
  slacks are setup and hold.

  ============================================  ==========  ============  ============  ===========
  Change                                        Power (uW)  Slow (ns)     Fast (ns)     Clock gates
  ============================================  ==========  ============  ============  ===========
  none                                          75.3        7.285, 0.366  8.562, 0.096  0
  hold and fire gates                           66.7        7.294, 0.378  8.579, 0.100  2
  half-window sum in place of the fire count    67.8        7.312, 0.389  8.590, 0.104  3
  gates, clock tree of buf_1 and buf_2          60.9        7.355, 0.386  8.607, 0.104  2
  gates, history written in place, same tree    49.5        7.228, 0.392  8.554, 0.104  2
  the above with a clock tree of buf_1 only     46.7        7.183, 0.401  8.536, 0.109  2
  the above with the history's halves gated     44.8        7.189, 0.362  8.539, 0.093  4
  ============================================  ==========  ============  ============  ===========

  The hold gate clocks the synchroniser, the armed flag, the code and the hold-off. It opens until the
  ring is armed and while the search steps or waits out its hold-off. The fire gate clocks the ring and
  the fire count, and opens on a fire and at a window end. Every gate is the kit's sg13g2_lgcp_1, which
  OpenSTA times with the Liberty's clock-gating checks. The two gates cut the flip-flops from 45.7 to
  32.1 uW, but the clock tree rose from 15.7 to 21.7 uW, because each gated clock has its own tree of
  sg13g2_buf_4 and the flow adds 9 delay buffers to balance the ungated registers against the gates.
  A further gate, open once the ring is armed, on the registers that change in every slot gave 51.3 uW
  in place of 49.5 uW, with 11 delay buffers in place of 10, so it was not kept. Without the fire gate the
  buf_1 tree gives 46.7 uW as with it. The fire gate is kept, because it stays shut in more slots at
  lighter loads, where fewer cells fire. The power at those loads has not been run.

  The first attempt at fewer register changes formed the window's count from a 4-bit sum of its first
  eight slots, kept at slot 7 on a third gate, and the history's last seven slots. Every window decision
  is the same, but the adders that it needs in every slot raised the other cells from 12.8 to 18.8 uW,
  so it was dropped. The second writes the 8-slot history in place at the slot counter's low three bits
  instead of shifting it, which toggled most of its bits in every slot. Only the count of its fires is
  used, and that does not depend on the order. Each half of the history then takes its own gate, open
  in the four slots of each eight that write it.

  The clock tree was first built from sg13g2_buf_1 and sg13g2_buf_2 (CTS_BUF_LIST). Adding
  -delay_buffer_derate 0 to the tree's options left the same 11 delay buffers and 60.9 uW, so it was
  not kept. A tree of sg13g2_buf_1 alone gives the final 44.8 uW, with the flip-flops at 21.6 uW, the
  clock tree at 15.4 uW (4.4 uW of it in the 14 delay buffers) and the other cells at 7.8 uW. The output
  buffers that the flow adds take 1.70 uW of the 44.8 uW, so the whole-pump decks, which simulate those
  buffers as transistors, count them twice.

  The resistor that stands in for the controller on VO is now 32.1 kohm, (1.2 V)^2 over 44.8 uW. With
  it (commit e80a4ce, pump cell extracted, other blocks schematic, one run each) the steady bench at ss,
  VBAT 0.72 V and 200 uA gives an efficiency of 54.3%, a ripple of 34.3 mV and a firing fraction of
  0.8125 (26 fires in the 32 slots of the window, one fire short of the 0.83 limit), so those three rows
  are met again. The start-up at ss settles in 4.86 us with a peak of 1.211 V. The agreement bench gives
  2.11 pp at tt and 0.31 pp at ss. The noload bench at tt gives 179.2 uW against the specification's
  100 uW, so noload_power stays listed. The gated controller still spends 21.6 uW in its flip-flops
  alone, so the 20 uW budget needs a search with fewer registers on the 20 MHz clock, which has not
  been designed.

Activity run with three fires in eight
  The flow's activity run drove dec from a pattern with five ones in eight slots, and a high dec skips,
  so only three slots in eight fired. Each window then held 6 fires, and the code sat at 31 and asked
  for a step up at every window end. The power of 71.7 uW and the first figures of the changes above
  came from that run. The pattern now holds three ones, and the run fails unless the ring steps 1250
  times in the 2000 slots that it records and the code holds. With the same routed netlists the power
  rose from 71.7 to 75.3 uW before the changes and from 44.6 to 46.7 uW after the change to a tree of
  sg13g2_buf_1.

Critical path after the hold-off
  The ctrl_path bench first copied a path from a netlist that was synthesised before the fast-step
  hold-off, then the path from history_q[3] into code[2], which went with the window search, and then
  armed_q into phase_q[0] and top_q into code[2] of an earlier netlist of the firing-level search. It
  now copies two register paths of the routed netlist of the RTL at commit eceff77, in which armed_q
  holds once set, the hold gate also opens while run_q is low and a step down restarts the level at 11. The slow-corner
  critical path runs from armed_q through a buffer, the fire decode, the level compare and the code step
  into code[1] (7 gates, 47.46 ns of setup slack in OpenSTA). Because armed_q changes only once after
  each release, the bench also copies the longest path from a register that changes while the pump
  runs, from phase_q[1] through a buffer, the level compare and the code step into code[1] (6 gates,
  1.79 ns from clock to D, 47.73 ns of slack). The paths from the code into phase_q[2] have less slack
  (47.58 ns from code[0]) only because they launch on the hold gate's clock and are captured on the
  register clock, which is 0.27 ns earlier in that check. Their gates take 1.46 ns, and the bench clocks
  every flop from one clock. Each net carries its other gate inputs and its extracted wire capacitance.

  With kit cells as transistors at the corner's VBAT (ctrl_path bench at commit f0873fc, one run at
  each corner), the armed_q path is the longer at every corner, and dff_reset_ok is 1 at each.

  .. list-table::
     :header-rows: 1

     * - Corner
       - VBAT
       - armed_q path
       - phase_q[1] path
       - Slack in the slot
     * - ss
       - 0.72 V
       - 9.62 ns
       - 9.13 ns
       - 39.55 ns
     * - tt
       - 0.78 V
       - 3.79 ns
       - 3.60 ns
       - 45.38 ns
     * - ff
       - 0.86 V
       - 1.87 ns
       - 1.77 ns
       - 47.30 ns

Strobe gate timing
  OpenSTA infers no clock-gating check on the kit's and2 that forms STROBE from clk and run_q, so the
  flow's timing script finds the gate as the only driver of the strobe net and gives it two data
  checks: run_q must settle before clk rises and must hold until clk has fallen. Multicycle settings
  move these zero-cycle checks to the next rising edge and to the falling edge that launches run_q. The
  script stops if the driver is not an and2 between clk and run_q. On the routed netlist of commit
  c7ebd0c the hold check is the tighter one, at 0.651 ns at the slow corner and 0.21 ns at the fast
  one, and the setup slack is about 24 ns. Naming the gate as a kit cell in the RTL was tried first,
  but it changed the synthesis of the rest of the controller and raised the power to 20.17 uW, above
  the 20 uW budget, so the RTL keeps its plain AND.

Planted controller fault
  The planted slip (tests/faults/ctrl_up_restart.patch) restarts the firing level at its middle, 8, on
  a step up, as a step down restarts it at 11, so steps toward less gain come at most every second slot.
  With it applied to a copy of commit 5e80e28, `signoff sim` gives ctrl_bench 3854 failures, from the
  search-step and hold-gate checks, and 0 without it. The slip before it restarted the level at 11
  after a step down, which is now the search's own pace (entry Search toward more gain after a fall of
  VBAT). It gave 1525 failures on commit 7bd76f2. The first slip shortened the search window and went
  with the window.

Ripple change at ff with the controller's load
  The clean-clone CI run of commit 31f3299, the first with the controller's stand-in at 32.1 kohm in
  every whole-pump bench, gave a ripple change of 15.38 mV at ff across the VBAT ramp against the
  specification's 15 mV (12.1 mV at tt and 7.7 mV at ss). The same bench gave 12.0 mV at ff with the
  72 kohm stand-in (commit cc2d15a). The cause was the window search's slow climb after the ramp, so
  the 0.86 V window measured codes far below the settled one (entry Search too slow for the benches'
  windows).

Controller fault voided by its own report
  In the clean-clone CI run of commit 31f3299 the planted controller slip made ctrl_bench count 917
  failures, but the bench reported each failed check on a line that began with "error:", and signoff
  voids a run that prints an error, so the fault gave no value and was not counted as caught. The
  bench and the reset test now report failed checks as "miss:". With the slip applied to a copy,
  `signoff sim` gives ctrl_bench 917 failures, and the clean bench gives 0.

Search too slow for the benches' windows
  The window search stepped once per 16-slot window and took fast steps only when the last eight slots
  held at most two fires or all eight. At ff, VBAT 0.86 V and 200 uA the firing fraction only moves
  from about 0.30 at code 0 to 0.62 at code 31, so after the VBAT ramp the fast steps stopped near code
  10 and the rest of the climb ran at one code per window. The vbatstep bench's 0.86 V window then
  measured codes of 13 and below against about 27 settled, and ripple_change gave 15.38 mV at ff.

  The window, its count and the history are replaced by one firing level, kept in 4 bits. A fire adds
  3 and a skip takes 5, so the level holds still where five slots in eight fire, and it saturates at 0
  and 15. The code steps down (more gain) when the next level reaches 14 and up when it falls to 1. A
  step down restarts the level at 8, from which two fires reach the upper bound, so steps toward more
  gain come at most every second slot. A step up keeps the level, so the code climbs in every slot
  while the level stays at its floor. No step is asked toward code 31 or 0 once reached, and the hold
  gate then stays shut.

  Two paces were run on the model first (real-number model, block parameters of each corner, pump cell
  extracted, other blocks schematic). With the three-slot hold-off on every step (commit 34dbce2) the
  code could not settle in time: 31 steps take 4.65 us, so the steady window at 0.72 V and 200 uA
  opened with a span of 3 codes at every corner, and across the VBAT ramp at ff the code read 15 at
  9.5 us and 24 at 11 us against 31 settled, with a ripple change of 9.1 mV. Levels that never
  restarted held limit cycles of 6 to 10 codes at 50 uA. With the pace of commit 7bd76f2 every steady
  point has a span of at most 1 code in the 4.4 to 6 us window at tt, ss and ff, the code reaches 0 at
  0.72 V and 200 uA by 3.2 us, and across the ramp at ff it reads 12 at 8 us, 27 at 9.5 us and 31 from
  10 us, with a ripple change of 1.4 mV. The falling ramp settles at 0 by 10.3 us. From reset at ss,
  0.72 V and 50 uA the code falls to 7 and settles at 15 by 4.4 us with VO at most 1.2063 V, which is
  the start-up dive of the review's case L1 held to 8 codes. A load step from 50 to 200 uA at 3.5 us
  leaves VO at or above 1.1707 V (ss, 0.72 V), with a copy of the model bench that switches the load.

Controller power within budget
  The firing-level search brought the routed controller from 44.8 to 18.72 uW at the set point and
  11.73 uW with the no-load decisions (ctrl_flow on commit 7bd76f2, typical Liberty at 1.2 V, 16
  flip-flops). At the set point the flip-flops take 11.04 uW, the other cells 5.73 uW and the clock
  buffers and gate 1.95 uW. The steps, each measured with the same flow on the search's
  earlier cuts, were: no delay buffers that balance the gated clocks against clk and no port buffers,
  because the pump netlist ends every output in its own buffer (37.0 to 29.8 uW); a 4-bit level, then
  held as a Gray-coded count with a top bit, so that one flip-flop of its low bits changes in a slot
  (27.5, then 22.9 uW); the ring and the fired flag off their gate, which was open in most slots; the
  strobe's enable flop on the hold gate's clock (21.5 uW); and one kept kit buffer in front of the
  seven registers on clk, in place of a three-buffer tree (19.4 uW). Two builds with no buffer on clk
  gave 20.1 and 18.7 uW but broke the fanout limit of 8, so they were dropped. The setup and hold slacks
  are 7.559 and 0.390 ns at the slow corner and 8.690 and 0.105 ns at the fast one. Opening the hold
  gate also while the reset synchroniser's first stage is low (Review of the firing-level search) moved
  the routed figures to 19.36 uW at the set point and 12.23 uW with no load, and the slacks to 7.783
  and 0.421 ns at slow and 8.792 and 0.120 ns at fast (ctrl_flow on commit fbbbe9e).

  The flow now repeats its activity run with one fire in every eight slots and the code at 31, as with
  no load, and reports that power as well. The whole-pump netlist's stand-in was then 74.4 kohm,
  (1.2 V)^2 over 19.36 uW, and the noload bench set 117.7 kohm for the 12.23 uW of the no-load
  decisions.

No-load input power at three VBAT
  With the firing-level search and the 117.7 kohm stand-in, the noload bench at tt (commit 315ef75 with
  reltol 2e-4 alone, pump cell extracted, other blocks schematic, one run each) gives 63.4 uW at VBAT
  0.78 V and 47.6 uW at 0.86 V, with the code at 31 through the whole window, and 285.5 uW at 0.72 V,
  where the code does not rail but moves between 21 and 28. At 0.72 V the least gain, 1.70 at code 31,
  leaves too little margin above 1.2 V for the comparator, the divider, the controller and the
  bottom-plate losses, so the search holds a code in the twenties, and every fire there empties the
  array's share of CFLY's charge to ground. The row is stated at tt only, and a light-load mode that
  would remove this loss waits for a review of its own.

Strobe stopped by an upset of its enable
  run_q, the strobe's enable, is set only on a falling edge of the hold gate's clock, and the gate
  opened only until the ring was armed, while the synchroniser's first stage was low and for a code
  step. If run_q was cleared alone while the ring stayed armed, by a runt or an upset, no strobe came
  and dec kept its last decision. At code 31 with every decision a skip (no load at 0.78 V) or at code
  0 with every decision a fire (0.72 V, 200 uA) no step is asked at an end of the code, so the gate
  stayed shut for good and VO left the window. The gate now also opens while run_q is low, so run_q is
  set again at the next falling edge. armed_q, once set, now holds until reset (its next value is
  armed_q or run_q), so an upset costs one strobe and leaves no unarmed slot. In regulation run_q is
  high, and the gate opens in the same slots as before.

  ctrl_reset forces run_q low for 0.3 ns, once at code 31 with every decision a skip and once at code 0
  with every decision a fire, and fails unless a strobe comes within three slots and each of the next
  20 slots strobes. On the RTL of commit a7c1231 each case fails when run alone, and on commit a3a69e2
  both pass with no unknown output. A scratch Icarus run compared every output of the two RTLs each
  nanosecond over 3.2 ms of random decisions and 40 resets and found no difference. The routed
  controller of a3a69e2 drew 19.84 uW at the set point and 12.26 uW with no load, with setup and hold
  slacks of 7.942 and 0.405 ns at the slow corner and 8.849 and 0.115 ns at the fast one and strobe-gate
  slacks of 0.632 and 0.204 ns (ctrl_flow).

Search toward more gain after a fall of VBAT
  A step down restarted the firing level at 8, so the code moved toward more gain at most every second
  slot, about 10 codes per us. A fall of VBAT from 0.86 to 0.72 V in 2 us at 200 uA needs about 15.5
  codes per us, and after a fall in 200 ns the model at ss with the offset 9 mV lower dipped to
  1.1068 V and took 2.755 us to return to the window, 0.245 us inside the 3 us bar (model bench, commit
  6f64ac4). A step down now restarts the level at 11, a Gray count of 1 with the top bit set, from which
  one fire reaches the upper bound, so the code steps toward more gain in every slot while every slot
  fires. One skip takes the level to 6, which needs three fires to step again. Steps up are unchanged.
  After the fall the code now reaches 0 within 2 us of the start of the step (25, 15, 5 and 0 at 20.5,
  21, 21.5 and 22 us at ss), and the step-down figures of both searches are in the section Real-number
  model. Over a fall in 2 us (0.86 to 0.72 V from 20 to 22 us at 200 uA, scratch copy of the model bench,
  parameters of the model bench of commit a604b6e) the old search left VO at 1.1586, 1.1517 and 1.1540 V at tt, ss and ff,
  and with the offset 9 mV lower at 1.1492, 1.1371 and 1.1421 V, outside the window for 2.6, 3.2 and
  2.9 us. The new one keeps VO at or above 1.1890 V, and 1.1708 V with the offset moved, inside the
  window at every corner.

  ctrl_bench's reference now restarts the level at 11. Its pace check fails a step up less than two
  slots after a step down and a fire that follows a step down without a further step down, and the
  bench fails unless steps down in consecutive slots are seen. The RTL of commit a3a69e2 gives 1287
  failures in this bench. The flow's set-point activity first held the code at 30, because the level
  reached its upper bound once after release, so its pattern is rotated by one slot, with the same five
  fires in eight.

  Both searches were run on the model with scratch copies of the model bench, with the parameters of
  each corner's block runs (model bench of commit a604b6e, 73.0 kohm stand-in), against the start-up
  case L1 and the late-slot case C2 of the section Review of the firing-level search. From reset at ss,
  VBAT 0.72 V and 50 uA, with VO precharged through the model's precharge switch until release at
  100 ns, the code reads every 0.2 us:

  ====== ==================================================================================
  Search Code at 0.2, 0.4, ... 6.0 us
  ====== ==================================================================================
  old    31 30 28 26 24 22 20 18 16 14 12 10 8 10 13 15 17 17 17 17 17 17 17 17 17 17 17 18 18 18
  new    31 29 25 21 17 13 9 5 1 0 0 3 6 9 12 14 16 17 17 17 17 17 17 17 17 17 18 18 18 18
  ====== ==================================================================================

  The new search dives to code 0 at ss (2 at tt, 3 at ff) against 8 (12 at tt and ff) and climbs back
  by 3.6 us. The span from 4.4 to 6 us, the steady bench's window, is 1 code at ss, 2 at tt and 0 at ff
  (old: 1, 1 and 1), so L1 holds. For C2 the model takes the code of the slot before, one slot later than
  its own latency, at ff, 0.72 V and 50 uA. Over 30 to 130 us its span is then 4 codes (17 to 21) with the new search against 1 with
  the old, and 4 against 1 at tt and ss as well. With two more slots the new search gives 4, 4 and 1
  codes at tt, ss and ff and the old 4, 3 and 3. Over 10 to 60 us at each corner, with the stand-in at
  68, 73 and 78 kohm and the offset moved by -3, 0 and +3 mV, one late slot gives at most 3 codes with
  the old search, and with the new one 4 codes at 12 of the 27 points and 5 at three (tt at 68 kohm and
  +3 mV, ss at 78 kohm and -3 mV, ff at 78 kohm and +3 mV). Without the late slot both searches
  hold at most 2 codes at all 27 points. L1 and C2 hold at their own points, so the new pace is kept,
  but it spends one slot of the margin for latency: one more slot of delay takes it to the limit of
  4 codes, which the old search reached only with two.

  The model bench at every corner meets its rows with the new search: mean VO 1.1988 to 1.2063 V, code
  span 0 to 2 over 30 to 130 us (commit a604b6e).

  The step was run once on transistors at ss with the new search (benches/vbatfall.sp through ``make
  vbatfall CORNER=ss``, commit 5e80e28, pump cell extracted, other blocks schematic, 16 CPU minutes).
  VBAT is held at 0.86 V to 4.5 us and falls to 0.72 V by 4.7 us at 200 uA. VO averages 1.2026 V from
  3.5 to 4.5 us with the code at 31, falls to 1.124 V after the step and stays inside the window from
  6.164 us, a recovery of 1.664 us. The code reads 28, 18 and 8 at 5, 5.5 and 6 us and 0 from 6.5 us.
  The model at ss gives 1.1385 V and 1.405 us for the same step.

  The steady bench was run once at 0.72 V and 50 uA at each corner with the new search (pump cell
  extracted, other blocks schematic, ss and tt on commit 52f191d, ff on commit 02d3866). The code's
  span from 4.4 to 6 us is 1 code at tt, 3 at ss and 1 at ff, with mean VO of 1.2009, 1.2009 and
  1.2000 V. The old search's worst span at that point was 2 codes (clean-clone CI run of commit
  766ae4c). A scratch copy of the steady deck run to 10 us at ss (commit 02d3866) shows that the 3 codes
  are a limit cycle and not a slow settling. The code reads 0 at 2.0 us, 17 at 3.6 us, and from then to
  10 us it moves between 14 and 17, repeating every 1.8 us:

  ====== ============================================================================
  Time   Code every 0.2 us
  ====== ============================================================================
  1.0 us 17 13 9 5 1 0 0 1 5 8 10 12 15 17 17 14 14 16 17 15 14 15 17 17
  5.8 us 15 15 16 17 15 14 15 17 17 15 15 16 17 15 14 15 17 17 15 15 16 17 (10.0 us)
  ====== ============================================================================

  On the model without a late slot the settled span at that point is 1 code, and with one late slot 4,
  so the transistors respond between the two. The row loop_stability (at most 4 codes) is met with one
  code to spare at ss, against two with the old search.

Settling from reset on the model
  The steady bench starts with VO precharged to VBAT, the code at 31 from reset and release at 100 ns.
  The model starts at 0 V and its precharge switch brings VO within about 3% of VBAT by release. On
  the model with that start (commit a604b6e, scratch copy of the model bench, parameters of each
  corner's block runs), the table gives the clock edge from which the code stays within its settled
  codes (those of 30 to 130 us), the edge from which it stays within one code of them, and the code's
  span from 4.4 to 6 us. Edges are counted from release, the first at 105 ns.

  ====== =============== ======= ================ ================ =====
  Corner Point           Settled Settled at       Within one code  Span
  ====== =============== ======= ================ ================ =====
  tt     0.72 V, 50 uA   19-20   5.655 us (112)   3.005 us (59)    2
  tt     0.72 V, 200 uA  0-2     1.705 us (33)    1.655 us (32)    1
  tt     0.86 V, 50 uA   31      1.655 us (32)    1.605 us (31)    0
  tt     0.86 V, 200 uA  31      2.605 us (51)    2.505 us (49)    0
  ss     0.72 V, 50 uA   17-18   3.455 us (68)    3.355 us (66)    1
  ss     0.72 V, 200 uA  0       1.805 us (35)    1.755 us (34)    0
  ss     0.86 V, 50 uA   31      2.055 us (40)    2.005 us (39)    0
  ss     0.86 V, 200 uA  30-31   3.305 us (65)    3.155 us (62)    0
  ff     0.72 V, 50 uA   18-19   4.255 us (84)    2.855 us (56)    0
  ff     0.72 V, 200 uA  0       1.805 us (35)    1.755 us (34)    0
  ff     0.86 V, 50 uA   31      1.605 us (31)    1.555 us (30)    0
  ff     0.86 V, 200 uA  31      2.655 us (52)    2.555 us (50)    0
  ====== =============== ======= ================ ================ =====

  With the old search the latest edge was 4.405 us at ff, 0.72 V and 200 uA, and the latest within one
  code 3.505 us at the same point. At tt, 0.72 V and 50 uA the new search holds 18 to 20 from 4.4 to 6 us
  and reaches its settled 19 to 20 only at 5.655 us.

Simulation cost
---------------

Solver tolerance with the controller's XSPICE devices
  Whenever XSPICE devices are present, ngspice lowers trtol from 7 to 1 unless xtrtol is set, and that
  doubled the whole pump's time points, which bunch in the 6 ns after each clock rise and about 3 ns
  around its fall. Device evaluation takes 85 to 88% of the CPU and the linear solver 7 to 9%. On
  commit 3919183 the steady bench at tt, VBAT 0.78 V and 200 uA (pump cell extracted, other blocks
  schematic) took 545 CPU seconds with xtrtol 3 and KLU against 712 with KLU alone, with 35,158 accepted
  time points against 50,267, and mean VO, ripple, efficiency, code span and firing fraction moved by at
  most 0.06 mV, 0.01 mV, 0.01 pp and nothing. At ss, 0.72 V and 200 uA they moved by at most 0.35 mV
  and 0.02 pp. With xtrtol 5 the code stepped from 15 to 14 inside the tt window and the ripple rose from
  21.4 to 48.4 mV, and with xtrtol 7 the efficiency at tt moved by 1.03 pp. Bridge edges of 1 ns gave
  no fewer time points, and a run without the device-limit check took the same CPU, so neither was
  changed. The load step's least VO at tt moved from 1.1834 to 1.1792 V.

  xtrtol 3 and KLU were taken into the sign-off runs on commit 51885db, with the comparator's cascodes,
  and were taken out again. In the clean-clone CI run of that commit three runs at tt stopped with
  "timestep too small" (steady at VBAT 0.72 V and 50 uA at 3.21 us, the VBAT ramp at 4.86 us and no
  load at 2.51 us), so the run was stopped. Each option alone ran the no-load and the 0.72 V, 50 uA
  steady decks at tt to the end, but xtrtol 3 moved the no-load input power from 63.4 to 70.6 uW and its
  mean VO from 1.2034 to 1.2105 V (one run each), and KLU alone saved no time on the steady deck at tt
  (712 against 698 CPU seconds). The larger steps
  also raised the device-limit count, which includes the Newton iterates of the transient: the start-up
  run at ss, VBAT 0.72 V, gave 15,452 warnings with both options against 698 with reltol alone, and
  9,694 of the 15,452 carry 2 to 35 V on a 1.2 V rail, nearly all in the comparator's output latch and
  DEC driver. The sign-off runs therefore keep reltol 2e-4 alone.

Where a whole-pump run spends its time
  The steady deck was cut to 1.5 us and run once at tt, VBAT 0.78 V and 200 uA with the sign-off header
  (scratch deck outside the repository, RTL of commit a7c1231, pump cell extracted, other blocks
  schematic, reltol 2e-4). It took 174.5 CPU seconds. ngspice's counters give 12,629 accepted and 4,545
  rejected time points (26% of the 17,174 tried) and 55,282 Newton iterations, 3.2 for each point tried
  and 4.4 for each point accepted. Of the 165.8 s of the transient, loading the matrix (device
  evaluation) took 143.3 s (86%), factoring 13.0 s (8%), the truncation check 3.3 s and solving 2.5 s.

  After the first 0.2 us each 50 ns slot holds 464 accepted points. 54% of them fall in the 6 ns after
  the clock rises, with peaks from 1 to 2 ns and from 4 to 5 ns after it, and 33% in the 5 ns from its
  fall, with a peak from 1 to 3 ns after it. The other 31 ns of the slot hold 13%. The clock rise is
  followed by the bridge events of the clock, the strobe and the ring's lines (0.6 to 1.0 ns after it),
  which switch the drivers into share, charge and reset, then by the comparator's decision and the stack
  entry that FIRE starts, and by the dec event at 7.2 ns. The fall stops the strobe, ends the stack and
  resets the comparator. 84% of the points follow a clock or strobe event within 6 ns, 1% the dec event,
  and 15% no bridge event. 155 of the 157 steps that were cut by 4 or more fall within 2 ns of a clock
  edge, at the clock source's breakpoints. Of the 600 transistors, the four pumpdrv instances hold 408
  (68%), the kit's 19 output buffers 76, the four pump cells 60, the comparator 49 and the precharge
  switch 7.

Runs repeated under two names
  signoff starts one run for each bench, corner and set of ``at`` values that a row names, and does not
  merge two sets that give the same deck. function_low and function_high run the steady deck at the
  corner's own VBAT and 200 uA, so at ss (0.72 V) and at ff (0.86 V) the run is the same simulation as
  the vo_mean run at that VBAT and load. The two run folders of ``signoff sim signoff/cahrex.toml steady
  --corner ss`` (ss_iload_200u and ss_iload_200u_vdd_0.72) hold the same deck and the same cells, byte
  for byte. The agreement bench runs the steady deck at 0.78 V and 200 uA at every corner, which at tt
  is the function run again. Three of the 31 runs of the steady deck therefore repeat another. The rows
  that ask for them are in the locked limits, so the project cannot merge them.

Settling before the steady window
  The steady bench started with VO precharged to VBAT and measured from 4.4 to 6 us, so 4.4 of its 6 us
  went to the start. Two things set that time: the search's pace toward more gain from code 31 after
  reset, and the rise of VO from VBAT, which makes every slot fire and drives the code past its settled
  value at 50 uA. The pace is the controller's. The start is the bench's: the cell source now starts at
  1.2 V, so VO sits at 1.2 V when the precharge switch opens two clock edges after release (release at 1
  ns, PRE_N high at 55 ns), and falls to the row's VBAT from 60 to 70 ns, before the first cell is
  armed. The controller still starts from reset at code 31. Cell 0, which shares from 55 ns, keeps the
  1.2 V of the start, so its first stack lifts its top plate to 1.377 V at ss, 0.72 V, 200 uA and 1.373
  V at ff, 0.86 V, 200 uA, against 1.26 to 1.30 V in the later stacks (0.5 us runs of the new deck,
  scratch copies). That is within the kit's 1.6 V, and the steady bench has no device-limit row. The
  VBAT ramp bench keeps its start from 0.72 V, because its top-plate and device-limit rows cover the
  whole run.

  Both were run on transistors with scratch copies of the new deck that print the figures of every 1.6
  us window from 1.0 to 4.4 us and the code and decision of every slot (sign-off header, pump cell
  extracted, other blocks schematic, reltol 2e-4, one run each). With the search of commit a7c1231
  (steps toward more gain at most every second slot) the code needs 62 slots to reach 0 at 0.72 V and
  200 uA (3.25 us at ss), so no window could open before 3.4 us. At ss, 0.72 V and 50 uA it fell to 13
  and was back at 17 by 3.0 us, and at ff, 0.72 V and 50 uA it fell to 14 and held 15 to 17 from 3.0 us.
  At ff, 0.86 V and 200 uA the code held 31 from the start. A window from 3.6 us would have cut the run
  to 5.2 us.

  With the search of commit cddd826 (Search pace: a step toward more gain in every slot while every slot
  fires), merged at a038908 with the 73.0 kohm stand-in, the code reads, every 0.2 us:

  ====================== ==========================================================================
  Point                  Code at 0.2, 0.4, ... 5.0 us
  ====================== ==========================================================================
  ss, 0.72 V, 200 uA     31 27 23 19 15 11 7 3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
  ss, 0.72 V, 50 uA      31 31 31 28 24 20 16 12 9 9 12 14 16 17 16 16 16 16 17 19 18 17 16 16 16
  ff, 0.72 V, 50 uA      31 31 31 29 25 21 17 13 10 10 12 15 16 15 15 15 16 15 15 16 16 15 15 16 15
  ff, 0.86 V, 200 uA     31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 - -
  tt, 0.72 V, 50 uA      31 31 31 30 26 22 18 14 10 11 13 15 17 16 16 16 18 19 19 18 17 17 17 17 17
  tt, 0.66 V, 200 uA     31 27 23 19 15 11 7 3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
  tt, 0.78 V, 200 uA     31 31 29 25 21 17 15 15 14 14 14 14 14 14 14 14 14 14 14 14 14 14 14 - -
  ====================== ==========================================================================

  At 0.72 V and 200 uA the code reaches 0 at 1.75 us and VO is inside its ripple from 2.2 us. At 50 uA
  the code falls to 9 (10 at tt and ff) and is back by 2.7 us (2.6 us at tt, 2.4 us at ff), and from
  there its span over any 33 slots is 3 codes at ss and tt (16 to 19) and 1 at ff. At ff, 0.86 V and 200
  uA the code holds 31 from reset. The 16 to 19 is a wander of the settled search, not the end of the
  start: at ss it comes at 3.8 to 4.2 us. The loop_stability figure therefore reads 3 codes in the new
  window, against 2 in the results table of commit 766ae4c. The bench now measures from 3.0 to 4.6 us.
  The figures of each window start show where it settles:

  ====================== ================================ ================================ ================================
  Point                  From 2.2 us                      From 3.0 us (the new window)     From 3.4 us
  ====================== ================================ ================================ ================================
  ss, 0.72 V, 200 uA     1.20002 V, 17.66 mV, 63.86%, 0   1.19981 V, 17.64 mV, 63.75%, 0   1.20006 V, 17.66 mV, 63.74%, 0
  ss, 0.72 V, 50 uA      1.20058 V, 11.23 mV, 20.99%, 5   1.20012 V, 7.69 mV, 19.17%, 3    1.20007 V, 7.56 mV, 19.59%, 3
  ff, 0.72 V, 50 uA      1.19993 V, 11.78 mV, 21.66%, 4   1.19986 V, 11.77 mV, 20.95%, 1   1.19985 V, 11.78 mV, 20.36%, 1
  ff, 0.86 V, 200 uA     1.20195 V, 23.57 mV, 35.17%, 0   1.20175 V, 23.51 mV, 35.79%, 0   (run to 4.6 us)
  tt, 0.72 V, 50 uA      1.20042 V, 11.68 mV, 20.83%, 6   1.20027 V, 8.33 mV, 20.43%, 3    1.20015 V, 7.70 mV, 19.57%, 2
  tt, 0.66 V, 200 uA     1.14173 V, 37.35 mV, 56.26%, 0   1.15079 V, 16.68 mV, 60.05%, 0   1.15263 V, 12.43 mV, 60.91%, 0
  ====================== ================================ ================================ ================================

  Each cell gives mean VO, ripple, efficiency and code span. The efficiency of a settled window moves by
  up to 1.5 pp with the window's start, because one fire more or less in its 32 slots shifts the energy
  drawn. At 0.66 V (the stretch row) VO never reaches the set point and creeps up with the code at 0,
  from 1.1432 V at 3.0 us to 1.1534 V at 5.0 us, so its mean depends on the window in the old bench as
  in the new. The new window gives 1.15079 V there, against 1.1503 V of the clean-clone run of commit
  766ae4c.

  On commit 0180b55 and its parent a038908, both decks at tt, 0.78 V and 200 uA were started together
  (scratch decks with the sign-off header). The new deck took 452.5 CPU seconds against 565.2, a ratio
  of 0.80, with 37,202 accepted points against 47,263. The ratio is above the 0.77 of the run lengths,
  because the start, in which more slots fire, costs more for each microsecond than the settled part.
  The figures moved within the spread of a settled window: mean VO 1.20105 against 1.20127 V, ripple
  21.01 against 20.27 mV, efficiency 45.00 against 45.11%, code span 0 against 1, firing fraction 0.625
  and code 14 in both. The parent's start from VBAT drove the code to 4 at 1.6 us and it climbed back to
  15 by 2.9 us and stepped to 14 at 4.4 us, inside the old window. The new deck holds 14 from 1.7 us.
  Mean VO at the hardest points is 1.1998 to 1.2018 V, and the low end is below the 1.201 V of the
  results table of commit 766ae4c. The same start with the search of commit a7c1231 and the old window
  (4.4 to 6 us) gave 1.2003 V at ss, 0.72 V and 200 uA, so the start, and not the window, moves it. With
  VO rising from VBAT, the divider's speed-up capacitors and its 1.3 Mohm resistors (about 1.2 us) still
  carry part of the rise into the old window, and the new start leaves the divider at rest at 1.2 V.
  This explanation has not been checked by a run of its own.

  The deck itself (commit e2c8354, scratch copies with the sign-off header) gives at tt, 0.72 V and 200
  uA a mean VO of 1.20095 V, a ripple of 20.92 mV, an efficiency of 65.47% with 19 fires in the window's
  32 slots (firing fraction 0.594) and the code at 0, in 468 CPU seconds, and at ff, 0.72 V and 200 uA
  1.20157 V, 23.04 mV, 62.98% with 21 fires (0.656) and the code at 0, in 423 CPU seconds. The code
  reads 0 from 1.8 us at both. The 65.47% at tt is above the 65% of the stretch row and 2.7 pp above the
  62.8% of the clean-clone run of commit 766ae4c, but the settled runs above give 22 fires in 32 slots
  at this point. With fewer fires the window draws part of its load's energy from the output
  capacitance, and a 1.6 us window moves its efficiency by about 1.5 pp in this way, so the stretch row
  is not shown to be met by this run.

  The agreement bench runs the same deck, so its transistor figures take the new window. The model
  starts with VO at 0 V and precharges it to VBAT, and on the model at tt, 0.78 V and 200 uA (agreement
  bench on commit 0180b55, ``signoff sim`` at tt) its code still spans 2 codes from 3.0 to 4.6 us, where
  it gives 43.30% against 46.01% from 4.4 to 6 us and 45.91% from 30 to 130 us. The row then read 1.70
  pp against the transistors' 45.00%. A scratch run of the model that started the cell at 1.2 V, as the
  deck does, still spanned 2 codes there (44.86%), because the model's VO only reached 1.05 V by the
  second clock edge. The model's window therefore opens 1.4 us after the deck's, from 4.4 to 6 us as
  before, with the same length (commit e2c8354). From the same run's slots the row reads 1.01 pp at tt.
  At ss (``signoff sim`` on commit e2c8354) the transistors give 45.06% and the model 44.21% from 4.4 to
  6 us, 0.86 pp, where the deck's own window would have given the model 43.37% with a span of 3 codes,
  1.70 pp.

Start of the VBAT ramp bench
  The ramp bench was also run with its windows moved 1 us earlier (0.72 V from 3.6 to 5 us, ramp from 5
  to 7 us, 0.86 V from 9.5 to 11 us, 11 us in all), with its start from 0.72 V kept and the search of
  commit cddd826 (``signoff sim`` at ss and ff with the bench so edited and not committed, pump cell
  extracted, other blocks schematic). Both windows held a code span of 0, and after the ramp the code
  read 31 from 8.5 us at ss and from 9.0 us at ff. At ff the ripples were 23.03 and 23.59 mV (change
  0.56 mV), the top plates and wells peaked at 1.3376 V and no terminal pair passed 1.6 V at the
  accepted points (highest 1.5434 V), in 1057 CPU seconds. At ss the 0.86 V ripple was 15.02 mV, but the
  0.72 V window read 19.09 mV with its peak at 3.78 us, 1.4 mV above the 17.7 mV of the steady runs at
  that point, and the ripple change rose to 4.07 mV against 3.36 mV in the clean-clone run of commit
  766ae4c (top plate 1.3414 V, highest pair 1.5278 V, 1233 CPU seconds). That window was not shown to be
  settled, so the bench keeps its 12 us and its windows. The steady bench's start from 1.2 V would
  settle it sooner, but its first stack would enter the ramp's top-plate and device-limit rows.

Cost of the whole-pump benches
  The figure is the sign-off run's CPU time over that of the steady deck of commit a7c1231 at tt, 0.78 V
  and 200 uA run alone in the same hour (616 CPU seconds at 04:34 on the day of these runs). The
  clean-clone CI run of commit 766ae4c took about 55 such decks, and almost all of it is the 272 us of
  whole-pump transient. The CPU seconds for one run of each whole-pump bench, from the runs of this
  section (pump cell extracted, other blocks schematic):

  ========== ==== ==================== ===================== ==================================
  Bench      Runs Before               After                 Run
  ========== ==== ==================== ===================== ==================================
  steady     28   565.2 (6 us)         452.5 (4.6 us)        tt, 0.78 V, 200 uA, side by side
  agreement  3    as steady            as steady             the steady deck at 0.78 V, 200 uA
  vbatstep   3    12 us, unchanged     12 us, unchanged      1057 (ff) and 1233 (ss) at 11 us
  startup    3    7 us, unchanged      7 us, unchanged       not run
  loadstep   3    7 us, unchanged      7 us, VO from 1.2 V   not run
  noload     1    8 us, unchanged      8 us, unchanged       not run
  ========== ==== ==================== ===================== ==================================

  The 31 runs of the steady deck are 186 of the 272 us. Taken in proportion to the simulated time, as
  the CI figure of 144 CPU seconds per microsecond is, the ratio of 0.80 on those runs gives 55 x (0.684
  x 0.80 + 0.316) = 47.5 decks, about 76 minutes in the fastest hour and 251 minutes in an hour 3.3
  times slower. That is far above the aim of 19 decks.

  The floor lies in the windows that the locked rows measure. Their windows alone, with no settling, are
  99.8 us: 31 windows of 1.6 us on the steady deck, three VBAT ramps of 1.4, 2 and 1.5 us, three
  start-ups of 7 us (the settling time is the figure), three load steps of 3.5 us and 4 us with no load.
  At the present cost for each simulated microsecond that is 55 x 99.8 / 272 = 20 decks, before any
  settling from reset, which takes at least the 31 slots (1.55 us) from code 31 to 0 at the new pace.
  The aim therefore needs fewer time points for each microsecond of the pump, and not only shorter runs.
  Three attempts have been recorded: xtrtol 3 with KLU (a quarter of the CPU, but three runs stopped
  with "timestep too small" and the no-load power moved by 7 uW, entry Solver tolerance with the
  controller's XSPICE devices), bridge edges of 1 ns (no fewer time points, same entry), and the steady
  bench's start from 1.2 V with the search's faster pace (0.80 of the steady deck, this section). The
  cause of the three timestep stops and of the no-load shift with xtrtol 3 has not been looked for
  again, so the sign-off runs keep reltol 2e-4 alone.

Load step before a settled code
  With the faster search and VO started at VBAT, the model's 50 uA state at ss, 0.72 V settled only at
  3.455 us (entry Settling from reset on the model), against the load step at 3.5 us, so the step could
  have met a code still climbing back from its dive. The load-step bench now starts like the steady
  bench, from a cell source at 1.2 V that falls to the corner's VBAT at 60 to 70 ns, and prints the
  code's span over the microsecond before the step. In the clean-clone CI run of commit c52b3f1 that
  span is 2 codes at ss (16 to 17) and 0 at tt and ff (31), and the least VO after the step is 1.172 V at
  ss, with VO never leaving the window (pump cell extracted, other blocks schematic).

Clock source, integration method and xtrtol 2
  155 of the 157 large step cuts sit at the clock source's breakpoints, so the pulse source was replaced
  by a behavioural source of the same 20 MHz clock with tanh edges of about 0.4 ns, which sets no
  breakpoint. Five decks of the steady bench cut to 1.5 us (tt, 0.78 V, 200 uA, VO precharged to VBAT,
  commit 0db5ed6 with the faster search and the 94-transistor driver, scratch configuration around
  signoff/cahrex.toml) were started together:

  ============================== =========== =============== ============== =============
  Deck                           CPU seconds Accepted points VO at 1.5 us   Input power
  ============================== =========== =============== ============== =============
  as signed off                  162.1       12,611          1.159139 V     993.3 uW
  clock without breakpoints      172.4       12,880          1.159133 V     988.2 uW
  xtrtol 2                       136.8       10,012          1.158919 V     991.2 uW
  gear integration               205.6       17,219          1.159051 V     987.2 uW
  clock without breakpoints and  145.0       10,077          1.159165 V     993.6 uW
  xtrtol 2
  ============================== =========== =============== ============== =============

  The points after a clock edge follow the drivers' and the comparator's edges and not the source's
  breakpoints, so the smooth clock saves nothing, and gear integration costs a quarter more. xtrtol 2
  saves 16% of the CPU and moves VO by 0.2 mV in this deck. It is not taken, because xtrtol 3 stopped
  three runs with "timestep too small" in a clean-clone CI run and the cause of those stops has not been
  found, and a stop fails the sign-off run. It stays the next lever, after a search for those stops.

Closing clean-clone run
  The clean-clone run of `.ci/run` on commit c52b3f1 (faster search, 94-transistor driver, steady and
  load-step benches from VO at 1.2 V) took 3410 s of wall time and 25,359 CPU seconds on 8 cores, with
  the spec check of signoff/cahrex.toml at 3149 s. The steady deck of commit a7c1231 at tt, 0.78 V and
  200 uA, run alone from a clean clone just before it, took 658 CPU seconds, so the run cost 38.5 decks
  against about 55 for commit 766ae4c. Its 229 us of whole-pump transient cost 111 CPU seconds for each
  microsecond, every other bench included.
