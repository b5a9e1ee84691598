# ELBA build, demo and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build
CELLS := elba_ota elba_bias elba_trimdac elba_fbnet
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlist layout layout-plot rtl flow system-gate demo test results datasheet crossings model-linearity model-noise model-calibration clean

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
# The model's figures are from the tt block runs, `signoff sim signoff/elba.toml BENCH --corner tt`:
# trim (trim_lsb_uv, vos_pre_uv), gain (err_g8_pct ... err_g64_pct), comparator (comparator_residual_uv,
# the mean of its two rail ends).
# NOISE_WHITE and NOISE_CORNER fit the noise bench's vn_1k_nv (28.42) and vn_100k_nv (8.73) with
# white^2 (1 + corner/f), which also gives its vn_int_uv (6.24).
TRIM_STEP_UV ?= 124.08
OFFSET_PRE_UV ?= 75.22
GAIN_ERROR_PCT ?= -0.13691 -0.23821 -0.3721 -0.60276
RESIDUAL_UV ?= -1.32
NOISE_WHITE ?= 8.30e-9
NOISE_CORNER ?= 10.7e3
MODEL_RECORD := $(PYTHON) -m elba.model_records --step-uv $(TRIM_STEP_UV) --offset-pre-uv $(OFFSET_PRE_UV) \
  --gain-error-pct $(GAIN_ERROR_PCT) --residual-uv $(RESIDUAL_UV) \
  --noise-white $(NOISE_WHITE) --noise-corner $(NOISE_CORNER) \
  --noise-source "fit to vn_1k_nv and vn_100k_nv of signoff sim signoff/elba.toml noise --corner tt" \
  --source "signoff sim signoff/elba.toml trim, gain and comparator --corner tt"

model-linearity model-noise model-calibration:
	$(MODEL_RECORD) $(@:model-%=%)

clean:
	rm -rf $(BUILD)
