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

The figures are from the closing clean-clone run of `.ci/run` on commit 766ae4c (2026-12-24, empty
HOME, 8 cores), with the solver at reltol 2e-4 and the controller's stand-in on VO at 74.4 kohm for the
19.36 uW that the flow reports (117.7 kohm for the 12.23 uW of its no-load activity in the noload
bench). signoff/cahrex.toml ended SIGNOFF PASS: all 65 spec items passed and all three planted faults
were caught. signoff/pumpcell.toml ended SIGNOFF PASS with its layout fault caught. The stretch row
efficiency_stretch is missed and printed, and signoff/pending lists only the project's own items.
Apart from the device-limit rows, the figures of the table below agree to the digits given with
those of the clean-clone run of commit ea9f7f1, except the low end of vo_mean mismatch, 1.194 V in
this run against 1.195 V recorded from that one. Between the two commits, what is simulated changed only in the benches' saved vectors
and the device-limit check; the other commits hold docs and two refactors, of the controller's RTL and
of the flow report's parser, whose controller bench and flow figures were checked to be unchanged. The
pump cell is extracted in all four slices (Magic, capacitance only, fingers
merged) and every other block is the schematic, so each whole-pump figure is labelled extracted. Each
row gives the worst figure over the corners (tt 0.78 V 27 C, ss 0.72 V 0 C, ff 0.86 V 70 C) and the
point where it occurs.

| Row | Limit | Worst | View | Where | Status |
|---|---|---|---|---|---|
| startup_settle | at most 10 us | 4.02 us | extracted | ss | met |
| startup_peak | at most 1.30 V | 1.216 V | extracted | tt | met |
| startup_release_level | at least 0.71 V | 0.7147 V | extracted | ss | met |
| vo_mean at the four points | 1.15 to 1.25 V | 1.201 to 1.207 V | extracted | every corner | met |
| vo_mean mismatch (3 samples at tt) | 1.15 to 1.25 V | 1.194 to 1.213 V | extracted | tt | met |
| ripple_vbat_low | at most 40 mV | 23.0 mV | extracted | ff | met |
| ripple_vbat_high | at most 40 mV | 23.5 mV | extracted | ff | met |
| ripple_change | at most 15 mV | 3.36 mV | extracted | ss | met |
| efficiency | at least 50% | 62.8% | extracted | tt | met |
| efficiency_stretch | at least 65% | 62.8% | extracted | tt | missed (stretch, printed) |
| loop_stability | at most 4 codes | 2 codes | extracted | 0.72 V, 50 uA | met |
| firing_fraction_slow | at most 0.83 | 0.6875 | extracted | ss | met |
| lowvbat_stretch (0.66 V) | 1.15 to 1.25 V | 1.1503 V | extracted | tt | met (stretch, printed) |
| top_plate_peak, well_peak | at most 1.6 V | 1.339 V | extracted | ss | met |
| device_limits_startup | 0 points above 1.6 V at the accepted time points | 0 (highest pair 1.534 V) | extracted | every corner (ff) | met |
| device_limits_vbatstep | 0 points above 1.6 V at the accepted time points | 0 (highest pair 1.543 V) | extracted | every corner (ff) | met |
| loadstep_droop | at least 1.00 V | 1.164 V | extracted | ss | met |
| loadstep_recovery | at most 3 us | 0 us (VO stays in the window) | extracted | every corner | met |
| noload_power | at most 100 uW | 63.4 uW | extracted | tt | met |
| model_agreement | at most 3 pp | 1.72 pp | model against extracted | ss | met |
| model_vo_mean (4 points) | 1.15 to 1.25 V | 1.1988 to 1.2063 V | model | ss, ff | met |
| model_code_span (4 points) | at most 4 codes | 2 codes | model | tt, 0.72 V, 200 uA | met |
| ctrl_bench | 0 failures | 0 | model and RTL (Icarus) | | met |
| ctrl_reset | 0 unknown outputs | 0 | RTL (Icarus) | | met |
| ctrl_route | 0 violations | 0 | routed (stock OpenROAD flow) | | met |
| ctrl_setup_slow, ctrl_hold_slow | at least 0 ns | 7.783, 0.421 ns | routed, slow Liberty, 5% derate | | met |
| ctrl_setup_fast, ctrl_hold_fast | at least 0 ns | 8.792, 0.120 ns | routed, fast Liberty, 5% derate | | met |
| strobe_gate_slow, strobe_gate_fast | at least 0 ns | 0.651, 0.210 ns | routed, 5% derate | | met |
| ctrl_power | at most 20 uW | 19.36 uW | routed, typical Liberty at 1.2 V | | met |
| logic_path_slot (ctrl_path) | at least 0 ns | 39.79 ns | kit cells as transistors | ss, 0.72 V | met |
| comparator_offset_sigma (30 samples at tt) | at most 3 mV | 2.55 mV | schematic | tt | met |

On the VBAT ramp the code's span is 0 in both windows at every corner, and at ff the code reads 0 at
6.5 us, 14 at 8 us, 30 at 9.5 us and 31 from 10 us (vbatstep bench, run of commit 7a1b3e0).

The datasheet (doc/datasheet.rst) gives every row with its least, typical and greatest figure, from
the run that it names, the clean-clone CI run of commit 31f3299, and the model sweep of commit e80a4ce.
Both come before the firing-level search, the comparator's cascodes and the device-limit check at the
accepted time points, and `make datasheet` has not been run again since, so where the datasheet and
the table above differ, the table holds the figures of the present design.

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

The closing clean-clone run of `.ci/run` (commit 766ae4c, empty HOME, 8 cores) took 88 minutes of
wall time (5269 s) and 654 CPU minutes, of which the spec check of signoff/cahrex.toml took 82 minutes
(4908 s). The locked rows and the agreement bench simulate 272 us of whole-pump transient
(28 steady runs of 6 us, three VBAT ramps of 12 us, three start-up and three load-step runs of 7 us, one no-load run of 8 us and three agreement runs of 6 us), so the run spends 144 CPU seconds for each simulated microsecond, counting every
other bench in the same CPU time. The earlier clean-clone runs took 80 minutes and 574 CPU minutes
(commit d970dba), 101 minutes (commit 31f3299) and 97 minutes and 724 CPU minutes (commit ea9f7f1,
the same circuits as this run without the kept vectors of the device-limit check). The last two
differ by 10% of CPU for the same circuits, well inside the spread that one commit showed a few hours
apart on this machine (574 against 823 CPU minutes, every deck 1.6 to 2 times slower), so the two runs
do not measure what the saved vectors cost. This run used 14% more CPU than the one of commit d970dba; the cause has
not been measured, and the comparator's cascodes and the firing-level search change the time points.

CI aims at 300 CPU minutes, so that a machine of half the speed still ends within the 120 minutes that
a run may take. It stays above that aim. Almost all of the time is device evaluation in the whole-pump
transients (85 to 88% of a steady run's CPU, the linear solver 7 to 9%). Three attempts to cut the time
points of a steady run without moving a figure were made (design notes, Solver tolerance with the
controller's XSPICE devices): xtrtol 3 with KLU saved a quarter of the CPU but stopped three tt runs
of a clean-clone run with "timestep too small" and moved the no-load power by 7 uW, so it was taken
out; bridge edges of 1 ns gave no fewer points; and a run without the device-limit check took the
same CPU. No window was shortened. The VBAT ramp runs 1 us longer than before, so that its 0.86 V window
measures a settled code (about 5 CPU minutes). The floor is therefore the locked rows' whole-pump
transient at about 160 CPU seconds per microsecond.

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
