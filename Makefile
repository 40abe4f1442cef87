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

.PHONY: all netlist cosim sim test test-measure clean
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
sim: netlist cosim
ifneq ($(VIEW),schematic)
	@echo "VIEW=$(VIEW): only the schematic view exists, the drawn pump cell is pending"; exit 1
endif
	for bench in startup steady loadstep; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# the project's own measurement scripts against known-answer logs
test-measure:
	python3 tests/test_soa_count.py

# what CI runs: the measurement tests, every configuration, whole, then the open items
test: netlist cosim test-measure
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
