# Arbrix build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists cosim layout extract picture crossings test func envloop_agreement clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: netlists cosim layout extract

netlists: $(NETLISTS)

# Netlist one leaf and refuse a pin that missed its label, which xschem names netN
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@if grep -Eq '(^| )net[0-9]+( |$$)' $@; then \
	  echo "error: $< has an unlabelled pin"; grep -En '(^| )net[0-9]+( |$$)' $@; rm -f $@; exit 1; fi
	@grep -q '^\.subckt' $@ || { echo "error: $@ has no .subckt"; rm -f $@; exit 1; }

cosim: $(BUILD)/rtl/pa_ctrl.vvp

$(BUILD)/rtl/pa_ctrl.vvp: rtl/pa_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

layout: $(BUILD)/layout/ce_core.gds

# Draw the core from its schematic netlist with the kit's device generators
$(BUILD)/layout/ce_core.gds: layout/ce_core.tcl $(BUILD)/xschem/ce_core.spice
	rm -rf $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ce_core.tcl
	@test -s $@ || { echo "error: Magic wrote no $@"; exit 1; }

extract: $(BUILD)/extracted/ce_core.merged.spice

# Extract the core after the LVS match, then join its fingers for the testbenches
$(BUILD)/extracted/ce_core.merged.spice: $(BUILD)/layout/ce_core.gds layout/merge_fingers.tcl
	signoff extract layout/extract.toml ce_core
	tclsh layout/merge_fingers.tcl $(BUILD)/extracted/ce_core.spice $@

# Picture of the drawn core for the README, committed with this rule
picture: $(BUILD)/layout/ce_core.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/ce_core_layout.png

# Shortest benches at the crossings of the specification's ranges, outside CI
crossings: all
	tclsh bench/crossings.tcl

test: all
	tclsh tests/all.tcl

func: all
	signoff sim signoff/arbrix.toml func --corner tt

# Test-mode loop gain by AC analysis against the envloop transient, kept in doc/
envloop_agreement: all
	tclsh bench/envloop_agree.tcl

clean:
	rm -rf $(BUILD)

# Place and route pa_ctrl in the stock flow, outside signoff
.PHONY: flow
flow:
	PDK_ROOT=$(PDK_ROOT) tclsh flow/ctrl_flow.tcl

# Model AM-AM and AM-PM at 1% steps over the four corners, kept in doc/
.PHONY: model_curves
model_curves: all
	tclsh bench/model_curves.tcl doc/model_curves.txt

# OFDM error vector of the real-number model with the parameters of its block runs at tt, kept in doc/
.PHONY: evm
MODEL_TT := $(BUILD)/signoff/arbrix.sim.model/spec/model/tt/params.txt
EVM_PARAMS ?= $(MODEL_TT)

$(MODEL_TT): all
	signoff sim signoff/arbrix.toml model --corner tt --samples 0

evm: $(EVM_PARAMS)
	tclsh bench/evm.tcl $(BUILD)/evm $(EVM_PARAMS) doc/model_evm.txt

# Datasheet plots from the folder of a whole sign-off run, kept in doc/
RUN ?= $(BUILD)/signoff/arbrix

.PHONY: plots

plots:
	@command -v gnuplot >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	tclsh doc/plots/plots.tcl $(RUN) $(BUILD)/plots doc

# Linearity and core with the strap table's resistances in a copy of the extraction, outside CI
.PHONY: strap_run
TABLE ?= doc/design_notes.rst
STRAP_RECORD ?= doc/strap_run.txt

strap_run: all
	tclsh layout/strap_run.tcl $(TABLE) $(STRAP_RECORD)
