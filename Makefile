# ------------------------------------------------------------------------
# Makefile  netlists, typical benches and the sign-off test
# ------------------------------------------------------------------------

CONFIG   := signoff/ribtankdriver.toml
CELLS    := coil tank driver output bias enclamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAIN     := sparams compression function iq
BENCHES  := sparams compression function hbm iq offstate enleak twotone
CORNERS  := tt slow_cold slow_hot fast_cold fast_hot
PYTHON   := $(if $(wildcard .venv/bin/python3),.venv/bin/python3,python3)

export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all netlists typical corners test pytest signoff pending clean

all: typical

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

build/xschem/%.spice: design/%.sch $(wildcard design/*.sym) design/xschemrc | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile design/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $<" >&2; exit 1; }

build/xschem:
	mkdir -p $@

# ---------------------------------------------------------------- typical
typical: netlists
	@for bench in $(MAIN); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical.$$bench.log || \
	  { cat build/typical.$$bench.log; exit 1; }; done
	@echo; head -n 2 build/signoff/ribtankdriver.sim.sparams/spec/table.md
	@for bench in $(MAIN); do tail -n +3 build/signoff/ribtankdriver.sim.$$bench/spec/table.md; done

# ---------------------------------------------------------------- corners
# every bench at every corner, outside CI; doc/corner_runs.rst records it
corners: netlists
	@mkdir -p build/corners
	@for bench in $(BENCHES); do \
	  for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --out build/corners/$$bench.$$corner \
	      > build/corners/$$bench.$$corner.log 2>&1 & \
	  done; wait; done
	$(PYTHON) tools/corner_table.py build/corners > doc/corner_runs.rst

# ---------------------------------------------------------------- test
test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending"; cat signoff/pending

clean:
	rm -rf build
