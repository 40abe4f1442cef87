# Cahrex

Cahrex is a fully integrated, regulated step-up charge pump for IHP SG13G2. It makes a 1.2 V rail for
up to 200 uA, with at most 40 mV of ripple, from a 0.72 to 0.86 V urine-activated cell fed through
10 ohm, for a disposable nitrite-screening sensor chip. The gain of each pump cell is set by charge
redistribution: before a cell is stacked, its charged 100 pF flying capacitor CFLY shares charge with an
emptied binary-weighted array CREC, so the stacked level is VBAT (1 + CFLY/(CFLY + CREC)). Four
interleaved cells run from a 20 MHz slot clock on one 5-bit code, and a clocked comparator fires or
skips the armed cell in every slot.

## Block diagram

```
        10 ohm                                                    VO
 VBAT --/\/\--+-----------------------------+-------------------+----+---> load
              |                             |                   |    |     (400 pF + R)
        +-----+------+   +--------------+   |   +-----------+   |  decap
        | precharge  |   | pumpslice x4 |---+   | divider   |---+  800 pF
        | VBAT -> VO |   | pumpdrv      |       | rhigh and |
        +-----+------+   | pumpcell     |       | MIM       |
              |          |  CFLY, array |       +-----+-----+
              |          +--+------+----+             | VO/2
              |   arm, shr, |      ^ fire       +-----+------+   VREF 0.6 V
              |   rst, code |      +------------| comparator |<-- (bench)
              |          +--+------+----+ strobe| preamp +   |
              +--pre_n---| controller   |------>| StrongARM  |
                         | SystemVerilog|<------+------------+
 CLK 20 MHz ------------>| from VO      |   dec
 RST_N ----------------->+--------------+
```

## Results

The figures are from the closing clean-clone run of `.ci/run` on commit c52b3f1 (2026-12-25, empty
HOME, 8 cores), with the solver at reltol 2e-4 and the controller's stand-in on VO at 73.0 kohm for the
19.73 uW that the flow reports (122.9 kohm for the 11.72 uW of its no-load activity in the noload
bench). signoff/cahrex.toml ended SIGNOFF PASS: all 70 spec items passed and all four planted faults
were caught. signoff/pumpcell.toml ended SIGNOFF PASS with its layout fault caught. signoff/pending
lists only the project's own items. The pump cell is extracted in all four slices (Magic, capacitance
only, fingers merged) and every other block is the schematic, so each whole-pump figure is labelled
extracted. Each row gives the worst figure over the corners (tt 0.78 V 27 C, ss 0.72 V 0 C, ff 0.86 V
70 C) and the point where it occurs.

Against the run of commit 766ae4c the design has the strobe-upset fix and the faster search toward more
gain in the controller, and 94 in place of 102 transistors in each pump driver, and the steady and
load-step benches start from VO at 1.2 V. Start-up now settles by 3.41 us (4.02 before), the no-load
input power fell from 63.4 to 54.5 uW, and the code span at ss, 0.72 V, 50 uA rose from 2 to 4 codes,
which meets loop_stability with no code to spare (design notes, Search toward more gain after a fall of
VBAT). The efficiency of a 1.6 us window moves by up to 1.5 pp with the window's start, because one fire
more or less in its 32 slots shifts the energy drawn, so efficiency_stretch, printed met at 65.1%, is not
counted as met (design notes, Settling before the steady window).

| Row | Limit | Worst | View | Where | Status |
|---|---|---|---|---|---|
| startup_settle | at most 10 us | 3.41 us | extracted | ss | met |
| startup_peak | at most 1.30 V | 1.218 V | extracted | tt | met |
| startup_release_level | at least 0.71 V | 0.7146 V | extracted | ss | met |
| vo_mean at the four points | 1.15 to 1.25 V | 1.1998 to 1.2068 V | extracted | ss, ff | met |
| vo_mean mismatch (3 samples at tt) | 1.15 to 1.25 V | 1.1947 to 1.2122 V | extracted | tt | met |
| ripple_vbat_low | at most 40 mV | 22.8 mV | extracted | ff | met |
| ripple_vbat_high | at most 40 mV | 25.1 mV | extracted | ff | met |
| ripple_change | at most 15 mV | 3.28 mV | extracted | ss | met |
| efficiency | at least 50% | 62.9% | extracted | ff | met |
| efficiency_stretch | at least 65% | 65.1% | extracted | tt | printed met, not counted (stretch) |
| loop_stability | at most 4 codes | 4 codes | extracted | ss, 0.72 V, 50 uA | met |
| firing_fraction_slow | at most 0.83 | 0.6875 | extracted | ss | met |
| lowvbat_stretch (0.66 V) | 1.15 to 1.25 V | 1.1523 V | extracted | tt | met (stretch, printed) |
| top_plate_peak, well_peak | at most 1.6 V | 1.341 V | extracted | ss | met |
| device_limits_startup | 0 points above 1.6 V at the accepted time points | 0 (highest pair 1.537 V) | extracted | every corner (ff) | met |
| device_limits_vbatstep | 0 points above 1.6 V at the accepted time points | 0 (highest pair 1.544 V) | extracted | every corner (ff) | met |
| loadstep_droop | at least 1.00 V | 1.172 V | extracted | ss | met |
| loadstep_recovery | at most 3 us | 0 us (VO stays in the window) | extracted | every corner | met |
| noload_power | at most 100 uW | 54.5 uW | extracted | tt | met |
| model_agreement | at most 3 pp | 1.66 pp | model against extracted | tt | met |
| model_vo_mean (4 points) | 1.15 to 1.25 V | 1.1989 to 1.2064 V | model | ss, ff | met |
| model_code_span (4 points) | at most 4 codes | 2 codes | model | ss and tt, 0.72 V | met |
| model_vbatfall_droop, model_vbatfall_recovery | at least 1.00 V, at most 3 us | 1.133 V, 1.555 us | model | ss | met |
| model_vbatfall_droop_offset, model_vbatfall_recovery_offset (offset 9 mV lower) | at least 1.00 V, at most 3 us | 1.119 V (ff), 1.605 us (ss, ff) | model | ff, ss | met |
| ctrl_bench | 0 failures | 0 | model and RTL (Icarus) | | met |
| ctrl_reset | 0 unknown outputs, strobes back within three slots of an upset | 0 | RTL (Icarus) | | met |
| ctrl_route | 0 violations | 0 | routed (stock OpenROAD flow) | | met |
| ctrl_setup_slow, ctrl_hold_slow | at least 0 ns | 7.441, 0.368 ns | routed, slow Liberty, 5% derate | | met |
| ctrl_setup_fast, ctrl_hold_fast | at least 0 ns | 8.642, 0.098 ns | routed, fast Liberty, 5% derate | | met |
| strobe_gate_slow, strobe_gate_fast | at least 0 ns | 0.644, 0.209 ns | routed, 5% derate | | met |
| ctrl_power | at most 20 uW | 19.73 uW | routed, typical Liberty at 1.2 V | | met |
| logic_path_slot (ctrl_path) | at least 0 ns | 39.55 ns | kit cells as transistors | ss, 0.72 V | met |
| driver_gap_interlock | at least 0 ns | 0.084 ns | pump cell extracted, driver schematic | ff | met |
| comparator_offset_sigma (30 samples at tt) | at most 3 mV | 2.55 mV | schematic | tt | met |

In the same run both windows of the VBAT ramp held a code span of 0 at every corner, and in the load
step the code held within 2 codes over the microsecond before the step (16 to 17 at ss, 31 at tt and
ff).

The datasheet (doc/datasheet.rst) gives every row with its least, typical and greatest figure, from
the run that it names, the clean-clone CI run of commit 31f3299, and the model sweep of commit e80a4ce.
Both come before the firing-level search and its faster pace, the comparator's cascodes, the driver cut
and the device-limit check at the accepted time points, and `make datasheet` has not been run again
since, so where the datasheet and the table above differ, the table holds the figures of the present
design.

### No-load input power

The noload bench was run once at each VBAT at tt on commit 315ef75 (pump cell extracted, other blocks
schematic, reltol 2e-4, the controller's stand-in at 117.7 kohm for the flow's 12.23 uW with no load).
noload_power is stated at 0.78 V only.

| VBAT | Input power | Code in the window (4 to 8 us) |
|---|---|---|
| 0.72 V | 285.5 uW | 21 to 28 |
| 0.78 V | 63.4 uW | 31 |
| 0.86 V | 47.6 uW | 31 |

At 0.72 V code 31 gives too little gain to hold VO at 1.2 V against the pump's own loads, so the code
stays in the twenties and every fire empties the array's share of CFLY's charge to ground. A light-load
mode that would remove this loss waits for a review of its own.

### Mismatch, 30 samples

`make mismatch` ran once on commit cc2d15a (2026-12-23, 70 minutes on 8 cores): the steady bench at tt,
VBAT 0.72 V, 200 uA, 30 fixed-seed mismatch samples, pump cell extracted (fingers and MIM units merged, as in that commit) and the other
blocks schematic. 29 samples ran to the end. Sample 27 stopped with "timestep too small" at 4.658 us
(reltol 2e-4) and gave no figure. Over the other 29:

| Figure | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|
| mean VO | 1.1924 V (sample 5) | 1.2150 V (sample 9) | 1.2023 V | 6.4 mV |
| ripple | 16.4 mV (sample 18) | 20.7 mV (sample 29) | 19.2 mV | 1.2 mV |
| efficiency | 59.3% (sample 5) | 64.3% (sample 24) | 61.5% | 1.6 pp |
| settled code span | 0 | 2 (sample 9) | | |

Every one of the 29 is inside 1.15 to 1.25 V, 40 mV of ripple, 50% efficiency and 4 codes of span.

That run predates the controller's flow, when the controller's stand-in on VO was 72 kohm (20 uW); it
has not been repeated with the routed controller's stand-in or the firing-level search.

### Model sweep

`make model-sweep` ran once on commit e80a4ce (2026-12-24, 9 minutes), on the model at tt, ss and ff,
each with the parameters of that corner's block runs (pump cell extracted, the other blocks
schematic) and the controller's stand-in at 32.1 kohm. Every figure in this table comes from the model.
The ramp takes VBAT from 0.72 to 0.86 V in 2 ms at 200 uA and is measured in 16-slot windows. No corner
failed.

| Corner | Ramp mean VO | Ramp ripple | Ramp code | Efficiency at 0.72 V (10 / 50 / 200 uA) | Efficiency at 0.86 V (10 / 50 / 200 uA) |
|---|---|---|---|---|---|
| tt | 1.1971 to 1.2021 V | 15.8 to 23.3 mV | 1 to 29 | 4.6 / 21.9 / 59.1% | 7.7 / 21.6 / 33.8% |
| ss | 1.1970 to 1.2016 V | 14.2 to 21.0 mV | 0 to 23 | 4.7 / 22.2 / 60.0% | 7.1 / 19.7 / 34.4% |
| ff | 1.1976 to 1.2031 V | 18.9 to 27.2 mV | 0 to 27 | 5.0 / 23.1 / 60.3% | 7.8 / 21.8 / 35.6% |

Efficiency at light load is low, because every fire empties the array's charge to ground and the
controller's 44.8 uW of that commit is a large part of a light load. The sweep has not been repeated
with the firing-level search and the 74.4 kohm stand-in.

## CI cost

The closing clean-clone run of `.ci/run` (commit c52b3f1, empty HOME, 8 cores, started at 07:13 on
2026-12-25 with nothing else on the cores) took 57 minutes of wall time (3410 s) and 423 CPU minutes
(25,359 s, user and system), of which the spec check of signoff/cahrex.toml took 52 minutes (3149 s).
Because the machine's speed moves by 2 to 3 times from hour to hour, the cost is given in decks: the
steady deck of commit a7c1231 at tt, 0.78 V, 200 uA, run alone from a clean clone of that commit in
the same hour (started at 07:02), took 658 CPU seconds.

| Run | CPU minutes | Decks |
|---|---|---|
| clean-clone CI of commit 766ae4c (2026-12-24) | 654 | about 55 (deck about 12 CPU minutes in that hour) |
| clean-clone CI of commit c52b3f1 (this run) | 423 | 38.5 (deck 11.0 CPU minutes, same hour) |
| aim | | 19 |

The run simulates 229 us of whole-pump transient (28 steady runs of 4.6 us, three agreement runs of
the same deck, three VBAT ramps of 12 us, three start-up and three load-step runs of 7 us and one
no-load run of 8 us), at 111 CPU seconds for each simulated microsecond, counting every other bench in
the same CPU time. In an hour 3.3 times slower than this one the same run would take about 187
minutes, past the 120 that CI allows, so the aim of 19 decks (about 100 minutes at 3.3 times) is
missed and ci-time stays in signoff/pending.

Three levers were taken (design notes, Simulation cost, and Pump cell and drivers). The steady bench
starts with VO at 1.2 V and, with the search's faster pace toward more gain, measures from 3.0 instead
of 4.4 us, which cost 0.80 of its parent deck in a side-by-side run. The load step starts the same way.
The pump driver lost 8 of its 102 transistors, which cost 0.91 of the parent on a short deck. Four
levers were tried and not taken: the VBAT ramp's windows 1 us earlier (its 0.72 V window was not shown
settled at ss), a clock source without breakpoints (1.06 of the parent), gear integration (1.27), and
xtrtol 2 (0.84 of the parent), which waits for the cause of the "timestep too small" stops that xtrtol 3
gave in an earlier clean-clone run. signoff repeats three of the 31 runs of the steady deck under two
names (function_low at the corner's own VBAT against vo_mean, and the agreement run at tt), which the
project cannot merge.

The floor is the locked rows' windows. Without any settling they take 99.8 us of whole-pump transient,
about 20 decks at the present cost for each simulated microsecond, and settling from reset takes at
least 31 slots. Within the present verification plan the aim can only be reached with fewer time points
for each microsecond of the pump. A whole-pump slot holds about 464 accepted points, 87% of them in the
6 ns after the clock's rise and the 5 ns after its fall, where the drivers, the comparator and the
bridges switch, and device evaluation takes 86% of the CPU.

## Use

Two commands set up a fresh machine and run the work. The main job runs the whole pump on transistors
at one corner (start-up, steady operation and the load step):

    make sim CORNER=tt

The tests are what CI runs (`.ci/run` installs the packages first):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make sim CORNER=ss VIEW=extracted` | the same benches with the drawn pump cell from extraction (VIEW=schematic, the default, uses its schematic) |
| `make extract` | extracts the drawn pump cell through signoff and merges its transistors' fingers (build/extracted/pumpcell_merged.spice) |
| `make layout drc lvs` | builds the pump cell in Magic, checks DRC in Magic and in the kit's KLayout decks (one thread), and LVS in netgen |
| `make plot` | writes doc/pumpcell_layout.png from the built GDS |
| `make mismatch` | the steady bench at tt, 0.72 V, 200 uA with 30 fixed-seed mismatch samples (not part of CI) |
| `make vbatfall CORNER=ss` | the whole pump at one corner while VBAT steps down from 0.86 to 0.72 V in 200 ns at 200 uA (not part of CI) |
| `make logic` | the controller's self-checking bench around the model and its reset test in Icarus, then the stock OpenROAD flow, which prints the routing violations, the slack at the slow and fast corners and the power at the typical corner |
| `make model-sweep` | the model at tt, ss and ff with each corner's block runs: the 2 ms VBAT ramp at 200 uA, efficiency against load at 0.72 and 0.86 V, and the first 20 us after reset, written to build/model-sweep/CORNER/ (not part of CI) |
| `make datasheet RUN="..." MODEL_RUN="..."` | writes doc/datasheet.rst and its plots (doc/datasheet_*.png) from the last sign-off run (build/signoff/cahrex/spec, with the start-up waveforms) and the model sweep (build/model-sweep); RUN and MODEL_RUN name the runs that made them, and it stops, writing nothing, when an input is missing or garbled |
| `make test-measure` | the known-answer tests of the settle-time include, the warning count, the device-limit check at the accepted time points, the finger merger, the model's parameter extraction and figures, the flow report's parser and the datasheet generator |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VBAT | supply | cell, 0.72 to 0.86 V |
| VO | output | regulated 1.2 V rail |
| GND | ground | |
| CLK | input | 20 MHz clock |
| RST_N | input | power-on reset, held low until VO has settled at VBAT (at least 1 us after VBAT reaches 0.72 V) |
| VREF | input | 0.6 V reference |

## Operation

Time is divided into slots of one 50 ns clock period. A cell moves through charge, share, stack and
reset. In charge, CFLY sits between VBAT and ground. In share, its top plate is connected to the array
bus, on which only the code's bits are selected, and both settle at g VBAT with
g = CFLY/(CFLY + CREC). In stack, the bottom plate goes to VBAT and the top plate to VO. In reset, every
bit of the array is emptied to ground while CFLY charges again, so the code may change at any slot edge
and no cell keeps a code of its own.

The comparator is strobed with the clock. Its latched low decision (VO/2 below VREF) stacks the armed
cell within the same slot, and the controller then arms the next cell in the ring, which has shared in
that slot. The code search keeps a firing level in 4 bits. A fire adds 3 and a skip takes 5, so the
level holds still where five slots in eight fire, and it saturates at 0 and 15. When the level reaches
14 the code steps down (more gain) and the level restarts at 11, so the code steps toward more gain in
every slot while every slot fires, as after a fall of VBAT, and one skip takes the level to 6, from which
three fires are needed for the next step. In every slot in which the level falls to 1 or below the code
steps up (less gain). No step is asked toward an end that the code has reached. The hold gate that
clocks the code and the strobe's enable also opens while that enable is low, so an upset of it costs one
strobe. After RST_N the code is 31, the lowest gain, and the precharge switch holds VO at
VBAT.

| Block | Contents |
|---|---|
| pumpcell | CFLY of 74 MIM units (100.3 pF), array of 31 units (bits of 1, 2, 4, 8 and 16 units), every unit 30 um square (1.355 pF), six main switches, five selects, bus reset, well selectors for the two top-plate PMOS switches; drawn in Magic, 645.8 um by 324.4 um |
| pumpdrv | input inverters, state decode, break-before-make gating with interlocks on both bottom-plate switches and a replica sense of the top-plate charge switch, one AOI gate for each select, tapered drivers from VO and from the two wells, 25 fF MIM on two inner nodes that were kicked below ground, estimated wire loads; 94 transistors |
| comparator | dynamic preamplifier with a current-limiting tail, a 2 um by 4 um input pair and cascodes to its outputs, StrongARM latch, SR latch, FIRE gate held back 2 ns after the strobe |
| divider | two 1.3 Mohm rhigh resistors with MIM speed-up capacitors |
| precharge | 240 um PMOS from VBAT to VO, well and gate off-level on VO, pull-down drive from VBAT |
| decap | 800 pF of MIM on VO |
| cahrex_ctrl | reset synchroniser, strobe gate, ring of four cells, 4-bit firing level held in Gray code, code register; the kit's clock gate (sg13g2_lgcp_1) clocks the registers that hold in most slots and one kept kit buffer the seven on the free clock; 16 flip-flops, routed by the stock OpenROAD flow |
| cahrex_model | real-number model of the four cells, slot by slot, with the comparator, the divider, the source and the load, run in Icarus around the controller's RTL |

## Simulation set-up

The pump cell is simulated from its extracted layout (Magic, capacitance only) in all four slices,
with the fingers of each drawn transistor merged into one multi-finger device, as the schematic has
them (`make extract`, layout/merge_fingers.py); signoff matches that netlist to the schematic before
it simulates it. The other analog blocks are simulated as transistors with estimated wire loads and a bottom-plate load of
1% of each MIM capacitor whose bottom plate is on a signal net. A MIM whose bottom plate is on ground
(the decap, the divider's lower speed-up capacitor and the reference filter) gets none, because that
load would join ground to itself. The controller's RTL runs in ngspice through d_cosim with Verilator,
behind XSPICE bridges with 100 ps edges, and each of its outputs passes through the kit's sg13g2_buf_1
supplied from VO, so levels and edges follow VO during start-up. The controller's supply current is
not simulated from its gates: a 73.0 kohm resistor from VO to ground draws the 19.73 uW that the flow
reports for the routed controller at the typical corner (activity of an Icarus run of the routed
netlist in which five of every eight slots fire), and the noload bench sets it to 122.9 kohm for the
11.72 uW of the flow's no-load activity (one fire in eight, code at 31). The runs use reltol 2e-4. The kit's check of the sg13_lv terminal-pair
limits (1.6 V) is switched on in every run (spice/device_limits.lib sets SWSOA after the model
libraries). The kit's card prints a warning at every evaluation of a device, trial solutions of the
solver included, so the start-up and VBAT ramp benches print the count of those lines (soa_warnings)
and their rows hold the terminal-pair voltages of every transistor at the accepted time points, from
the saved node voltages (soa_overs, benches/soa_accepted.py), to 0. The load is 400 pF of MIM and a
resistor of 1.2 V over the load current. The benches feed VBAT through 10 ohm and CLK, RST_N and VREF
through 1 kohm. The steady and load-step benches start their cell source at 1.2 V, so that VO is at
1.2 V when the precharge switch opens, and lower it to the row's VBAT at 60 to 70 ns, while the code
starts from reset at 31. The steady bench runs 4.6 us and measures from 3.0 us, and the load step
comes at 3.5 us. The start-up, VBAT ramp and no-load benches start from VBAT. The VBAT ramp bench runs
12 us and measures its 0.86 V ripple from 10.5 us.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf blocks: pumpcell, pumpdrv, comparator, divider, precharge, decap |
| layout/ | Magic script that draws the pump cell, DRC and LVS scripts, the finger merger of its extraction, and the script that plots it (doc/pumpcell_layout.png) |
| spice/ | levels above the leaves: pumpslice, cahrex |
| rtl/ | controller (cahrex_ctrl) and its real-number model (cahrex_model) |
| flow/ | the controller's OpenROAD flow: configuration, constraints, track and routing settings, the timing and power script, the activity bench and the report's parser |
| cosim/ | one-vector wrapper of the controller for d_cosim |
| benches/ | ngspice testbenches, their shared set-up and settle-time include, the warning count, the device-limit check at the accepted time points, the model and agreement benches, and the controller's bench and reset test |
| tests/ | known-answer cases of the project's own measurements (tests/cases) and planted faults (tests/faults) |
| signoff/ | sign-off configuration, the copy of the locked limits, and the open items (pending) |
| doc/ | datasheet, its generator (datasheet.py) and template (datasheet.rst.in), design review, design notes and the plots |

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice with
d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts at FLOW_HOME, xschem,
Magic, netgen, KLayout, Python 3 and the IHP SG13G2 PDK under PDK_ROOT. `make datasheet` and
`make test-measure` draw plots with Debian's python3-matplotlib, which `.ci/run` installs; they run
/usr/bin/python3 (DATASHEET_PYTHON), because the package serves the system Python and not a python3
that PATH may give first. benches/soa_accepted.py, the device-limit check, reads the saved vectors
with NumPy in the python3 that PATH gives (this machine's Python 3.11 has it); without NumPy the
check stops with an error and its rows fail. `make test` runs `signoff run` on every
configuration in signoff/ (cahrex.toml, and pumpcell.toml for the drawn pump cell's DRC, LVS and
extraction) after the known-answer tests of the project's own measurements. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed is listed in signoff/pending, which CI prints.
