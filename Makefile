# ELBA build, demo and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build
CELLS := elba_ota elba_bias elba_trimdac elba_fbnet
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlist layout layout-plot rtl flow system-gate demo test results datasheet crossings model-run model-linearity model-noise model-calibration clean

all: netlist rtl layout

include rtl/build.mk

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem, and undo in memory when several run at once
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/netlist "$$HOME/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o ../$(BUILD)/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# OTA core: GDS, and the extraction that the benches simulate
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(BUILD)/layout/elba_ota.spice

$(BUILD)/layout/elba_ota.gds: layout/elba_ota.tcl
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/magic.log 2>&1 || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

# signoff's own extraction, with its net names, then its parallel fingers merged
$(BUILD)/extracted/elba_ota.spice: $(BUILD)/layout/elba_ota.gds $(BUILD)/netlist/elba_ota.spice
	signoff extract signoff/elba_ota.toml elba_ota

$(BUILD)/layout/elba_ota.spice: $(BUILD)/extracted/elba_ota.spice elba/extracted_netlist.py
	$(PYTHON) -m elba.extracted_netlist $< $(BUILD)/netlist/elba_ota.spice elba_ota $@

# picture of the drawn OTA for the README; needs KLayout's Python module
PYTHON_EXE ?= python3
layout-plot: $(BUILD)/layout/elba_ota.gds
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) -m elba.plot_layout $< doc/plots/ota_layout.png

# elba_cal through the stock OpenROAD flow on sky130hd, with slack at the slow and fast corners
flow:
	sh flow/run_flow.sh

# the system bench at tt with the routed elba_cal in place of its RTL, outside CI
system-gate: all flow
	sweeps/system_gate.sh > doc/system_gate.md.new; status=$$?; mv doc/system_gate.md.new doc/system_gate.md; exit $$status

# whole circuit at the typical corner: calibration code, time to READY, offset and output
demo: all
	signoff sim signoff/elba.toml system --corner tt --samples 0

# unit tests of the measurements and the logic, then the whole sign-off of each configuration
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/elba.toml
	signoff run signoff/elba_ota.toml

# README results table from the last sign-off run; LABEL names that run
results:
	$(PYTHON) -m elba.results_table $(BUILD)/signoff/elba --label "$(LABEL)"

# datasheet tables and plots from a sign-off run; LABEL names that run
RUN ?= $(BUILD)/signoff/elba
datasheet:
	@test -n "$(LABEL)" || { echo "datasheet: give LABEL, the name of the run in $(RUN)"; exit 1; }
	$(PYTHON) -m elba.datasheet $(RUN) --label "$(LABEL)" --plots doc/plots

# the shortest bench of each block at the crossings of the ranges, outside CI; misses are written too
crossings: all
	sweeps/crossings.sh > doc/crossings.md.new; status=$$?; mv doc/crossings.md.new doc/crossings.md; exit $$status

# Records of the model too long for CI, written into doc/model_records.md, misses too.
# MODEL_RUN is one corner of a model bench run, and the records read the model's parameters from its log.
MODEL_RUN ?= $(BUILD)/signoff/elba/spec/model/tt
MODEL_RUN_OUT ?= $(BUILD)/records_run

model-linearity model-noise model-calibration:
	$(PYTHON) -m elba.model_records $(@:model-%=%) --run $(MODEL_RUN)

# model bench run at tt for the records
# signoff keeps no commit, so we write it to origin.txt once the run has emptied and filled the folder
model-run:
	@rm -f $(MODEL_RUN_OUT)/origin.txt
	commit=$$(git rev-parse HEAD) && changes=$$(git status --porcelain | wc -l) && \
	command="signoff sim signoff/elba.toml model --corner tt -j 2 --samples 0 --out $(MODEL_RUN_OUT)" && \
	$$command && \
	printf 'commit = %s\nuncommitted changes = %s\ncommand = %s\n' "$$commit" "$$changes" "$$command" > $(MODEL_RUN_OUT)/origin.txt

clean:
	rm -rf $(BUILD)
