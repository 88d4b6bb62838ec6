# ------------------------------------------------------------------------------
# Makefile   Limtank build, lock run and tests
# ------------------------------------------------------------------------------

PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist lock plots test signoff check clean

all: netlist lock

# Leaf netlists
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# Typical closed-loop run and its plot
lock: netlist
	signoff sim signoff/limtank.toml loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/limtank.sim.loop/spec/loop/tt/loop.csv doc/lock_transient.png

# Plots of the last full sign-off run
RUN := build/signoff/limtank/spec
plots:
	$(PYTHON) benches/plot_tuning.py $(RUN)/vco/tt/tuning_ghz.csv doc/tuning_curves.png \
	  "Tuning curves, tt, schematic view (vco bench)"
	$(PYTHON) benches/plot_lock.py $(RUN)/loop/tt/loop.csv doc/lock_transient.png

# Unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off, every configuration
signoff: netlist
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || exit $$?; done

# Everything that CI runs
check: test signoff

clean:
	rm -rf build
