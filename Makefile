# Jasecho build, tests and sign-off

PDK_ROOT ?= /opt/pdk
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := ac18 noise18 thd6 power test1m settle echo burst loops startup psrr18 overload powerup \
	headroom release model logic flow

.PHONY: all typical check test signoff ctrl layout model deps clean settle-mismatch startecho-crossings \
	dcpoint datasheet

all: ctrl

# Python environment for the measurements and their tests
deps: $(VENV)/done
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# Control logic: Yosys onto sky130_fd_sc_hd, then a SPICE subcircuit on the kit's cell netlists
ctrl: build/ctrl/jasecho_ctrl.spice
build/ctrl/jasecho_ctrl.spice: rtl/jasecho_ctrl.sv rtl/synth.tcl rtl/netlist_spice.py
	mkdir -p build/ctrl
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl
	$(PYTHON) rtl/netlist_spice.py build/ctrl/jasecho_ctrl.json $(CELLS)/spice/sky130_fd_sc_hd.spice $@

# TIA core layout from the kit's device generators, and its picture in doc/
layout: build/layout/tia.gds
build/layout/tia.gds: layout/tia.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tia.tcl < /dev/null
doc/tia_layout.png: build/layout/tia.gds layout/render.py
	klayout -zz -r layout/render.py

# Behavioural model, compiled for ngspice's OSDI interface
model: build/model/jasecho.osdi
build/model/jasecho.osdi: model/jasecho.va
	mkdir -p build/model
	openvaf $< -o $@

# Main job: every bench once at the typical corner, all at once, each figure printed as
# its bench finishes. Mismatch samples are left out; they belong to the sign-off run.
typical: deps ctrl layout model
	@mkdir -p build/typical
	@$(MAKE) --no-print-directory --output-sync=line -j $(words $(BENCHES)) $(addprefix typical-,$(BENCHES))
	@! grep -l "not measured" $(addprefix build/typical/,$(addsuffix .log,$(BENCHES))) \
	  || { echo "a bench gave no figure; its log is named above"; exit 1; }

typical-%:
	@echo "$*: running at tt"
	@signoff sim signoff/jasecho.toml $* --corner tt --samples 0 -j 4 --out build/typical/$* \
	  > build/typical/$*.log 2>&1 || true
	@for run in build/typical/$*/spec/$*/*/; do \
	  figures=$$(cat $$run/post.log $$run/command.log 2>/dev/null | grep -E "^[a-z0-9_]+ = " | tr '\n' ' '); \
	  gates=$$(grep -hE "^gate_[a-z0-9]+ = " $$run/run.log 2>/dev/null | tr '\n' ' '); \
	  echo "$*: $$(basename $$run): $$gates$$figures"; \
	done
	@sed -n 's/^row /$*: row /p' build/typical/$*.log

test: deps ctrl
	$(VENV)/bin/python -m pytest -q tests

# Every configuration in signoff/, the included limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: deps ctrl layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Starting guesses for the DC points with reset low; rerun after a circuit change
dcpoint: deps ctrl layout
	$(PYTHON) benches/dcpoint.py

# Longer sweeps, outside CI; their results are recorded in the README
settle-mismatch: deps ctrl layout
	@mkdir -p build/sweeps
	signoff sim sweeps/settle_mismatch.toml settle --corner ss_cold --at gain_db=18 --samples 100 \
	  --out build/sweeps/settle_mismatch 2>&1 | tee build/sweeps/settle_mismatch.log

startecho-crossings: deps ctrl layout
	@mkdir -p build/sweeps
	signoff sim sweeps/startecho_crossings.toml startecho --at ramp_us=0.1,1,3,10 --samples 0 \
	  --out build/sweeps/startecho_crossings 2>&1 | tee build/sweeps/startecho_crossings.log

# What CI runs
check: test signoff
	@echo "Open rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Datasheet curves at tt, with both TIA views where the bench allows, and its table from the
# last `make check`.
# RUN names that sign-off run, for example RUN="2026-12-20, commit abc1234". A bench whose row
# fails still leaves its curves; the script fails on any file that a run did not write.
JOBS ?= 4
datasheet: deps ctrl layout model
	@test -n "$(RUN)" || { echo "give RUN, the date and commit of the sign-off run"; exit 1; }
	rm -rf build/datasheet
	$(VENV)/bin/pip install --no-cache-dir --quiet -r doc/requirements.txt
	for bench in model noise18 thd6 psrr18; do \
	  signoff sim signoff/jasecho.toml $$bench --corner tt --samples 0 -j $(JOBS) \
	    --out build/datasheet/extracted/$$bench > build/datasheet.extracted.$$bench.log 2>&1 || true; \
	done
	for view in extracted schematic; do \
	  flag=$$( [ $$view = schematic ] && echo --schematic ); \
	  signoff sim signoff/jasecho.toml settle --corner tt --at gain_db=18 --samples 0 -j $(JOBS) $$flag \
	    --out build/datasheet/$$view/settle > build/datasheet.$$view.settle.log 2>&1 || true; \
	done
	$(VENV)/bin/python doc/datasheet.py --run "$(RUN)"
