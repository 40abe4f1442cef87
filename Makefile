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
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlist cosim sim mismatch test test-measure clean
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

sim: netlist cosim
ifeq ($(filter schematic extracted,$(VIEW)),)
	@echo "VIEW=$(VIEW): choose schematic or extracted"; exit 1
endif
	for bench in startup steady loadstep; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 $(SIM_VIEW_$(VIEW)) || exit 1; \
	done

# 30 fixed-seed mismatch samples of the steady bench at tt, 0.72 V, 200 uA (not part of CI)
mismatch: netlist cosim
	signoff sim $(CONFIG) steady --corner tt --samples 30 --at vdd=0.72 --at iload=200u \
	  --out build/signoff/mismatch

# known-answer tests of the project's own measurements
test-measure:
	python3 tests/run_cases.py tests/cases/*.sp

# what CI runs: every configuration, whole, then the open items
test: netlist cosim test-measure
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
