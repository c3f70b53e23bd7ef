# ------------------------------------------------------------------------
# Makefile  netlists, typical benches and the sign-off test
# ------------------------------------------------------------------------

CONFIG   := signoff/ribtankdriver.toml
CELLS    := coil tank driver output bias enclamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAIN     := sparams compression function iq
PYTHON   := $(if $(wildcard .venv/bin/python3),.venv/bin/python3,python3)

export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all netlists typical test pytest signoff pending clean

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
	@for bench in $(MAIN); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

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
