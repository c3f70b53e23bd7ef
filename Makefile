# ------------------------------------------------------------------------
# Makefile  netlists, typical benches and the sign-off test
# ------------------------------------------------------------------------

CONFIG   := signoff/ribtankdriver.toml
CELLS    := coil tank driver output bias enclamp supply clamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAIN     := sparams compression function iq
BENCHES  := sparams sparams_package sparams_board compression function hbm iq offstate enleak twotone \
            hbm_vcc hbm_rfin_vcc hbm_rfout powerup powerup_fast rf_package
CORNERS  := tt slow_cold slow_hot fast_cold fast_hot
VENV     := .venv
PYTHON   := $(VENV)/bin/python3

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists model typical corners test pytest signoff pending clean

all: typical

# ---------------------------------------------------------------- python
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

build/xschem/%.spice: design/%.sch $(wildcard design/*.sym) design/xschemrc | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile design/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $<" >&2; exit 1; }

build/xschem:
	mkdir -p $@

# ---------------------------------------------------------------- model
# the Verilog-A model, compiled by OpenVAF for signoff's [spice] osdi
MODEL_OSDI := build/model/ribtankdriver.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ribtankdriver.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ---------------------------------------------------------------- typical
typical: venv netlists
	@for bench in $(MAIN); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical.$$bench.log || \
	  { cat build/typical.$$bench.log; exit 1; }; done
	@echo; head -n 2 build/signoff/ribtankdriver.sim.sparams/spec/table.md
	@for bench in $(MAIN); do tail -n +3 build/signoff/ribtankdriver.sim.$$bench/spec/table.md; done

# ---------------------------------------------------------------- corners
# every bench at every corner, outside CI; doc/corner_runs.rst records it
corners: venv netlists
	@mkdir -p build/corners
	@for bench in $(BENCHES); do \
	  for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --out build/corners/$$bench.$$corner \
	      > build/corners/$$bench.$$corner.log 2>&1 & \
	  done; wait; done
	$(PYTHON) tools/corner_table.py build/corners > doc/corner_runs.rst

# ---------------------------------------------------------------- crossings
# the short benches once at each crossing corner, outside CI; doc/crossings.rst
# records them. hbm runs at the corner's own temperature instead of its rows'.
CROSS_CONFIG  := crossings/crossings.toml
CROSS_BENCHES := sparams sparams_package sparams_board hbm iq offstate enleak compression
CROSS_JOBS    := 6
CROSS_DIR     := build/crossings

.PHONY: crossings

crossings: venv netlists
	@rm -rf $(CROSS_DIR); mkdir -p $(CROSS_DIR)
	@$(PYTHON) tools/corner_table.py --config $(CROSS_CONFIG) --list > $(CROSS_DIR)/corners.txt
	@while read corner temp; do for bench in $(CROSS_BENCHES); do \
	  at=; [ $$bench = hbm ] && at="--at temp=$$temp"; \
	  echo "echo $$bench.$$corner; signoff sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0 -j 1 $$at" \
	    "--out $(CROSS_DIR)/$$bench.$$corner > $(CROSS_DIR)/$$bench.$$corner.log 2>&1"; \
	done; done < $(CROSS_DIR)/corners.txt > $(CROSS_DIR)/runs.txt
	@xargs -d '\n' -P $(CROSS_JOBS) -I RUN sh -c 'RUN || true' < $(CROSS_DIR)/runs.txt
	$(PYTHON) tools/corner_table.py --config $(CROSS_CONFIG) --benches "$(CROSS_BENCHES)" \
	  $(CROSS_DIR) > $(CROSS_DIR)/crossings.rst
	cp $(CROSS_DIR)/crossings.rst doc/crossings.rst

# ---------------------------------------------------------------- inductance
# K to 30 GHz in the package and on the board at every corner, capacitance
# added between the pins in the package, bypass loop inductance, paddle
# inductance and ground-wire coupling on the board, and the drawn loops of
# layout/loops.csv, outside CI; doc/inductance.rst records them
INDUCTANCE_GEOMETRY := layout/loops.csv
INDUCTANCE_DIR      := build/inductance
INDUCTANCE_JOBS     := 3
COUPLING_CONFIG     := benches/inductance/coupling.toml
COUPLING_NAMES      := c_ground c_vcc_vss c_vcc_out
COUPLING_CORNERS    := tt fast_cold
COUPLING_AT         := 0p,0.01p,0.02p,0.05p,0.1p,0.2p,0.3p,0.5p,1p,2p,5p,10p

.PHONY: inductance

# signoff exits 1 when a row misses, so the runs are judged by
# inductance_run.py from the figures that they leave.
inductance: venv netlists
	@rm -rf $(INDUCTANCE_DIR); mkdir -p $(INDUCTANCE_DIR)/wide $(INDUCTANCE_DIR)/coupling
	@for corner in $(CORNERS); do for bench in sparams_package sparams_board; do \
	  echo "signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 1" \
	    "--out $(INDUCTANCE_DIR)/wide/$$bench.$$corner > $(INDUCTANCE_DIR)/wide/$$bench.$$corner.log 2>&1"; \
	done; done > $(INDUCTANCE_DIR)/runs.txt
	@for corner in $(COUPLING_CORNERS); do for name in $(COUPLING_NAMES); do \
	  echo "signoff sim $(COUPLING_CONFIG) coupling --corner $$corner --samples 0 -j 1 --at $$name=$(COUPLING_AT)" \
	    "--out $(INDUCTANCE_DIR)/coupling/$$name.$$corner > $(INDUCTANCE_DIR)/coupling/$$name.$$corner.log 2>&1"; \
	done; done >> $(INDUCTANCE_DIR)/runs.txt
	@xargs -d '\n' -P $(INDUCTANCE_JOBS) -I RUN sh -c 'RUN || true' < $(INDUCTANCE_DIR)/runs.txt
	$(PYTHON) tools/inductance_run.py --geometry $(INDUCTANCE_GEOMETRY) --run-dir $(INDUCTANCE_DIR) \
	  --coupling-at $(COUPLING_AT) --doc doc/inductance.rst

# ---------------------------------------------------------------- rated input
# compression at 2.7 V at every corner, outside CI; doc/rated_input.rst
VCB_BOUNDS := -40=2.50 27=2.34 105=2.12

.PHONY: rated-input

rated-input: venv netlists
	@rm -rf build/rated; mkdir -p build/rated
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) compression --corner $$corner --at vdd=2.7 --samples 0 -j 1 \
	    --out build/rated/$$corner > build/rated/compression.$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) tools/rated_input.py build/rated $(VCB_BOUNDS:%=--bound=%) > doc/rated_input.rst

# ---------------------------------------------------------------- core compression
# compression at tt on the schematic and on the extracted core, outside CI
.PHONY: core-compression

core-compression: venv netlists layout
	@rm -rf build/core-compression; mkdir -p build/core-compression
	signoff sim $(CONFIG) compression --corner tt --samples 0 --schematic \
	  --out build/core-compression/schematic > build/core-compression/schematic.log 2>&1 & \
	signoff sim $(CONFIG) compression --corner tt --samples 0 \
	  --out build/core-compression/extracted > build/core-compression/extracted.log 2>&1 & \
	wait
	$(PYTHON) tools/core_compression.py build/core-compression/schematic build/core-compression/extracted \
	  > doc/core_compression.rst

# ---------------------------------------------------------------- core rc
# the sparams, package, board, compression and function benches at every
# corner with the core extracted with resistance, outside CI; doc/core_rc.rst records them
RC_CONFIG  := rc/core_rc.toml
RC_BENCHES := sparams sparams_package sparams_board compression function
RC_JOBS    := 3
RC_DIR     := build/core-rc

.PHONY: core-rc

core-rc: venv netlists
	@rm -rf $(RC_DIR); mkdir -p $(RC_DIR)
	@for bench in $(RC_BENCHES); do for corner in $(CORNERS); do \
	  echo "echo $$bench.$$corner; signoff sim $(RC_CONFIG) $$bench --corner $$corner --samples 0 -j 1" \
	    "--out $(RC_DIR)/$$bench.$$corner > $(RC_DIR)/$$bench.$$corner.log 2>&1"; \
	done; done > $(RC_DIR)/runs.txt
	@xargs -d '\n' -P $(RC_JOBS) -I RUN sh -c 'RUN || true' < $(RC_DIR)/runs.txt
	$(PYTHON) tools/corner_table.py --config $(RC_CONFIG) --record core-rc --benches "$(RC_BENCHES)" \
	  $(RC_DIR) > $(RC_DIR)/core_rc.rst
	cp $(RC_DIR)/core_rc.rst doc/core_rc.rst

# ---------------------------------------------------------------- layout record
# current density of every DC path at fast_hot P1dB, and the output emitters'
# wiring resistance from the core extracted with resistance, outside CI;
# doc/layout.rst records them
DENSITY_RUN := build/current-density
DENSITY_SIM := signoff sim $(CONFIG) compression --corner fast_hot --samples 0 -j 1 --out $(DENSITY_RUN)

.PHONY: layout-doc

layout-doc: venv netlists
	$(DENSITY_SIM) > $(DENSITY_RUN).log 2>&1 || true
	signoff extract $(RC_CONFIG) core
	$(PYTHON) tools/emitter_wiring.py build/extracted/core.spice --fill doc/layout.rst
	$(PYTHON) tools/current_density.py $(DENSITY_RUN) --name "$(DENSITY_SIM)" --fill doc/layout.rst

# ---------------------------------------------------------------- model curves
# the model testbench at every corner, outside CI: AM-AM plot, fitted cards
# and the fit table for the datasheet
MODEL_RUNS := build/model-curves

.PHONY: model-curves

model-curves: venv netlists
	@rm -rf $(MODEL_RUNS); mkdir -p $(MODEL_RUNS)
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1 \
	    --out $(MODEL_RUNS)/$$corner > $(MODEL_RUNS)/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) tools/model_curves.py $(MODEL_RUNS) --png doc/img/model_amam.png \
	  --cards model/cards.spice --table $(MODEL_RUNS)/model_fit.rst

# ---------------------------------------------------------------- datasheet
# the tank-loss runs, then the datasheet's tables and plots, outside CI.
# Every other figure and curve is read from the sign-off run of the last
# make test, and the model's fits from the last make model-curves.
DATASHEET_BLOCKS := build/datasheet/blocks
RUN_VALUES       := --run $(CONFIG) build/signoff/ribtankdriver/spec/values.csv \
                    --run signoff/core.toml build/signoff/core/spec/values.csv

.PHONY: datasheet

datasheet: venv netlists
	$(PYTHON) tools/datasheet.py run
	@mkdir -p $(DATASHEET_BLOCKS)
	$(PYTHON) tools/results_table.py --format rst $(RUN_VALUES) > $(DATASHEET_BLOCKS)/electrical.rst
	$(PYTHON) tools/datasheet.py tables --fill doc/datasheet.rst \
	  --block electrical=$(DATASHEET_BLOCKS)/electrical.rst --block model_fit=$(MODEL_RUNS)/model_fit.rst

# ---------------------------------------------------------------- avalanche
# M - 1 = 0.1 bound of npn13G2, from the model card and from ngspice
HBT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

.PHONY: avalanche

avalanche: venv
	@mkdir -p build/avalanche
	$(PYTHON) tools/avalanche_bound.py $(HBT_LIB)/sg13g2_hbt_mod.lib
	@for temp in -40 27 105; do \
	  { echo "* avalanche at $$temp C"; echo ".lib $(HBT_LIB)/cornerHBT.lib hbt_typ"; \
	    echo ".temp $$temp"; tail -n +2 benches/avalanche.sp; } > build/avalanche/avalanche.$$temp.sp; \
	  printf 'temp = %s C  ' $$temp; \
	  ngspice -b build/avalanche/avalanche.$$temp.sp 2>&1 | grep -i '^vcb_bound_v' || exit 1; \
	done

# ---------------------------------------------------------------- test
test: pytest pending signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv netlists model
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending"; cat signoff/pending

clean:
	rm -rf build

# ------------------------------------------------------------------------
# core layout  devices, Magic script and the core's netlist for LVS
# ------------------------------------------------------------------------

CORE_LEAVES  := driver output bias enclamp supply clamp
CORE_NETLIST := build/core/core.spice
KLAYOUT_ENV  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout core-netlist layout-image

layout: $(CORE_NETLIST)
	$(KLAYOUT_ENV) klayout -zz -r layout/devices.py
	$(KLAYOUT_ENV) klayout -zz -r layout/pad.py
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 || \
	  { tail -n 20 build/layout/magic.log; exit 1; }
	@grep -q '^core.tcl: wrote' build/layout/magic.log || { tail -n 20 build/layout/magic.log; exit 1; }

core-netlist: $(CORE_NETLIST)

# flat, with the extractor's names, so that probes read the same nets on the
# schematic and on the extracted core
$(CORE_NETLIST): design/core.spice $(CORE_LEAVES:%=build/xschem/%.spice) tools/flatten_core.py | venv
	@mkdir -p $(@D)
	$(PYTHON) tools/flatten_core.py design/core.spice $(CORE_LEAVES:%=build/xschem/%.spice) > $@

layout-image: layout
	$(KLAYOUT_ENV) klayout -zz -r layout/image.py

# the core is simulated from its drawn layout, and every configuration
# loads the compiled model
signoff typical corners crossings rated-input inductance core-compression core-rc layout-doc model-curves datasheet: layout model
