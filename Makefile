PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CORNER ?= tt
VIEW ?= schematic
CONFIG := signoff/cahrex.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
COSIM := build/cosim/cahrex_ctrl_cosim.so
# the model is for Icarus only, so Verilator gets the controller alone
RTL := rtl/cahrex_ctrl.sv
MODEL := rtl/cahrex_model.sv

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
LAYOUT := build/layout/pumpcell.gds
MERGED := build/extracted/pumpcell_merged.spice
PYTHON_EXE ?= python3
# debian's python3-matplotlib serves the system python, which need not be the python3 first on PATH
DATASHEET_PYTHON ?= /usr/bin/python3

.PHONY: all netlist cosim layout extract drc lvs plot sim mismatch vbatfall logic model-sweep datasheet test test-measure clean
.DELETE_ON_ERROR:

all: netlist cosim

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(abspath $(@D)) $< > $(@D)/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat $(@D)/$*.log; echo "no subcircuit $* in $@"; exit 1; }
	@! grep -qi 'symbol not found\|error' $(@D)/$*.log || { cat $(@D)/$*.log; exit 1; }

cosim: $(COSIM)

$(COSIM): cosim/cahrex_ctrl_cosim.v $(RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- -Wno-fatal $(addprefix $(CURDIR)/,$(RTL)) $(CURDIR)/cosim/cahrex_ctrl_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { cat $(@D)/vlnggen.log; exit 1; }

# whole pump at one corner, without the mismatch samples
SIM_VIEW_schematic := --schematic
SIM_VIEW_extracted :=

sim: netlist cosim layout extract
ifeq ($(filter schematic extracted,$(VIEW)),)
	@echo "VIEW=$(VIEW): choose schematic or extracted"; exit 1
endif
	for bench in startup steady loadstep; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 $(SIM_VIEW_$(VIEW)) || exit 1; \
	done

# 30 fixed-seed mismatch samples of the steady bench at tt, 0.72 V, 200 uA (not part of CI)
mismatch: netlist cosim layout extract
	signoff sim $(CONFIG) steady --corner tt --samples 30 --at vdd=0.72 --at iload=200u \
	  --out build/signoff/mismatch

# VBAT step-down from 0.86 to 0.72 V at 200 uA on the whole pump at one corner (not part of CI); its
# bench has no row, so it runs from a configuration written here around signoff/cahrex.toml
vbatfall: netlist cosim layout extract
	@mkdir -p build/vbatfall
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "vbatfall"\ndeck = "benches/vbatfall.sp"\nminutes = 180\nmay_fail = ["last_low", "last_high"]\n' \
	  > build/vbatfall/cahrex.toml
	signoff sim build/vbatfall/cahrex.toml vbatfall --corner $(CORNER) --samples 0 -j 1 \
	  --out build/signoff/vbatfall-$(CORNER)

# controller: the bench around the model and the reset test in Icarus, then the stock OpenROAD flow
logic:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/ctrl_bench.vvp $(RTL) $(MODEL) benches/ctrl_bench.sv
	vvp -n build/logic/ctrl_bench.vvp | tee build/logic/ctrl_bench.log
	@grep -q '^failures = 0$$' build/logic/ctrl_bench.log || { echo "ctrl_bench failed"; exit 1; }
	iverilog -g2012 -o build/logic/ctrl_reset.vvp $(RTL) benches/ctrl_reset.sv
	vvp -n build/logic/ctrl_reset.vvp | tee build/logic/ctrl_reset.log
	@grep -q '^unknowns = 0$$' build/logic/ctrl_reset.log || { echo "ctrl_reset failed"; exit 1; }
	rm -rf build/logic/flow
	SIGNOFF_DIR=$(CURDIR)/build/logic/flow sh flow/ctrl_flow.sh

# the model at tt, ss and ff with the parameters of each corner's block runs (not part of CI)
model-sweep: netlist cosim layout extract
	python3 benches/model_sweep.py

# known-answer tests of the project's own measurements
test-measure:
	python3 tests/run_cases.py tests/cases/*.sp
	python3 tests/test_soa_count.py
	python3 tests/test_soa_accepted.py
	python3 tests/test_merge_fingers.py
	python3 tests/test_model_runs.py
	python3 tests/test_flow_report.py
	$(DATASHEET_PYTHON) tests/test_datasheet.py

# pump cell layout; Magic exits 0 after a Tcl error, so the log and the GDS are checked
layout: $(LAYOUT)

$(LAYOUT): layout/pumpcell.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	$(MAGIC) layout/pumpcell.tcl < /dev/null > $(@D)/magic.log 2>&1
	@! grep -qi 'error' $(@D)/magic.log || { cat $(@D)/magic.log; exit 1; }
	@test -s $@ || { cat $(@D)/magic.log; echo "layout/pumpcell.tcl wrote no $@"; exit 1; }

# the pump cell that the whole-pump benches simulate: Magic's extraction through signoff, with each
# drawn multi-finger transistor merged into one device and the dummy units dropped (layout/merge_fingers.py)
extract: $(MERGED)

$(MERGED): $(LAYOUT) build/netlist/pumpcell.spice layout/merge_fingers.py
	signoff extract signoff/pumpcell.toml pumpcell
	python3 layout/merge_fingers.py build/extracted/pumpcell.spice $@

# Magic's full rules, then the kit's main and maximal KLayout decks on one thread
drc: layout
	$(MAGIC) layout/drc.tcl < /dev/null > build/layout/drc_magic.log 2>&1 || { tail -20 build/layout/drc_magic.log; exit 1; }
	@grep -q '^magic drc errors: 0$$' build/layout/drc_magic.log || { tail -20 build/layout/drc_magic.log; exit 1; }
	klayout -b -r $(KLAYOUT_DRC)/ihp-sg13g2.drc -rd input=$(abspath $(LAYOUT)) -rd topcell=pumpcell -rd threads=1 \
	  -rd run_mode=flat -rd no_recommended=false -rd report=$(CURDIR)/build/layout/drc_main.lyrdb > build/layout/drc_main.log 2>&1
	klayout -b -r $(KLAYOUT_DRC)/rule_decks/sg13g2_maximal.drc -rd input=$(abspath $(LAYOUT)) -rd topcell=pumpcell -rd threads=1 \
	  -rd run_mode=flat -rd report=$(CURDIR)/build/layout/drc_maximal.lyrdb > build/layout/drc_maximal.log 2>&1
	@for deck in main maximal; do \
	  grep -q 'completed' build/layout/drc_$$deck.log || { tail -5 build/layout/drc_$$deck.log; echo "KLayout $$deck deck did not finish"; exit 1; }; \
	  count=$$(grep -c '<item>' build/layout/drc_$$deck.lyrdb); \
	  echo "KLayout $$deck deck: $$count violations"; \
	  test "$$count" -eq 0 || exit 1; \
	done

# netgen against Magic's extraction; the dummy units, both plates on GND, are dropped as
# shorted devices first, because netgen keeps them
lvs: layout netlist
	$(MAGIC) layout/lvs.tcl < /dev/null > build/layout/extract.log 2>&1
	@test -s build/layout/pumpcell.lvs.spice || { tail -20 build/layout/extract.log; exit 1; }
	awk '!($$4 == "cap_cmim" && $$2 == $$3)' build/layout/pumpcell.lvs.spice > build/layout/pumpcell.layout.spice
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' build/netlist/pumpcell.spice > build/layout/pumpcell.schematic.spice
	cd build/layout && netgen -batch lvs "pumpcell.layout.spice pumpcell" "pumpcell.schematic.spice pumpcell" \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl lvs.out > netgen.log 2>&1
	@grep -q 'Final result: Circuits match uniquely' build/layout/lvs.out && ! grep -q 'Property errors' build/layout/lvs.out \
	  || { grep -B2 -A2 'delta=\|Final result\|Property errors' build/layout/lvs.out; exit 1; }
	@echo "netgen: circuits match uniquely, with no property error"

plot: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/pumpcell_layout.png

# doc/datasheet.rst and its plots from the last sign-off run and the model sweep; RUN names the run
# that made the sign-off figures and MODEL_RUN the one that made the sweep
ifneq ($(filter datasheet,$(MAKECMDGOALS)),)
ifeq ($(strip $(RUN)),)
$(error make datasheet RUN="clean-clone CI run of commit abc1234" MODEL_RUN="..." must name the runs that made the figures)
endif
ifeq ($(strip $(MODEL_RUN)),)
$(error make datasheet MODEL_RUN="make model-sweep on commit abc1234" must name the run that made the model sweep)
endif
endif

datasheet: layout extract
	$(DATASHEET_PYTHON) doc/datasheet.py --run '$(RUN)' --model-run '$(MODEL_RUN)'

# what CI runs: every configuration, whole, then the open items
test: netlist cosim layout extract test-measure
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
