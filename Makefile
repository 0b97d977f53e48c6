#------------------------------------------------------------------------------
# Makefile    Build and logic targets of ricsar
#------------------------------------------------------------------------------
SHELL := /bin/bash

BUILD     := build
CTRL      := $(BUILD)/sar_ctrl
KIT_HD     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_SPICE  = $(KIT_HD)/spice/sky130_fd_sc_hd.spice
KIT_LIB    = $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_MODELS = $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
# The kit's functional cell models, for the clock gates that the RTL instantiates
IVERILOG   = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=
MAGICRC    = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT    := $(BUILD)/layout
PYTHON_KLAYOUT := $(or $(PYTHON_EXE),python3)

# abc fails on a long TMPDIR
export TMPDIR := /tmp

define need_tool
	@command -v $(1) > /dev/null || { echo "$(1) is not installed" >&2; exit 1; }
endef

define need_file
	@test -f "$(1)" || { echo "$(1) does not exist (is PDK_ROOT set?)" >&2; exit 1; }
endef

.PHONY: all convert test deps netlist logic-reset logic-conversion logic-model logic-gates test-netlist layout layout-png antenna crossings flow

#------------------------------------------------------------------------------
# The two commands of the README
#------------------------------------------------------------------------------
# Ten DC conversions of the whole converter on transistors at typical, codes
# against the ideal code
all: convert

convert: deps netlist layout
	$(call need_tool,signoff)
	signoff sim signoff/ricsar.toml converter --corner tt

# Unit tests of the measurement scripts and generators, and the controller's
# Icarus benches on its RTL, around the model and on its gate-level netlist
test: deps netlist
	python3 -m pytest -q tests
	$(MAKE) -s logic-reset logic-conversion logic-gates
	@$(MAKE) -s logic-model | tee $(CTRL)/model_tb.log
	@grep -qx 'failures = 0' $(CTRL)/model_tb.log || { echo "the controller bench around the model failed" >&2; exit 1; }

# Python packages that the benches and tests import
deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: requirements.txt
	$(call need_tool,python3)
	python3 -m pip install -q -r requirements.txt
	@mkdir -p $(BUILD)
	@touch $@

#------------------------------------------------------------------------------
# Gate-level netlist of sar_ctrl
#------------------------------------------------------------------------------
netlist: $(CTRL)/sar_ctrl.spice

$(CTRL)/sar_ctrl.spice: rtl/sar_ctrl.sv rtl/synth.tcl scripts/gate_netlist.py
	$(call need_tool,yosys)
	$(call need_tool,python3)
	$(call need_file,$(KIT_LIB))
	$(call need_file,$(KIT_SPICE))
	@mkdir -p $(CTRL)
	@rm -f $@ $(CTRL)/sar_ctrl.json
	SAR_CTRL_OUT=$(CTRL) yosys -q -l $(CTRL)/yosys.log -c rtl/synth.tcl
	python3 scripts/gate_netlist.py $(CTRL)/sar_ctrl.json --kit $(KIT_SPICE) --top sar_ctrl --output $@
	@cat $(CTRL)/sar_ctrl.stat

test-netlist:
	python3 -m pytest -q tests/test_gate_netlist.py

#------------------------------------------------------------------------------
# Icarus runs of the RTL
#------------------------------------------------------------------------------
logic-reset:
	$(call need_tool,iverilog)
	$(call need_tool,vvp)
	@mkdir -p $(CTRL)
	$(call need_file,$(KIT_HD)/verilog/sky130_fd_sc_hd.v)
	@$(IVERILOG) -o $(CTRL)/reset_tb.vvp $(KIT_MODELS) rtl/sar_ctrl.sv tests/sar_ctrl_reset_tb.sv
	@vvp -N $(CTRL)/reset_tb.vvp

logic-conversion:
	$(call need_tool,iverilog)
	$(call need_tool,vvp)
	@mkdir -p $(CTRL)
	$(call need_file,$(KIT_HD)/verilog/sky130_fd_sc_hd.v)
	@$(IVERILOG) -o $(CTRL)/conversion_tb.vvp $(KIT_MODELS) rtl/sar_ctrl.sv tests/sar_ctrl_conversion_tb.sv
	@vvp -N $(CTRL)/conversion_tb.vvp

# Typical parameters and noise seed of the controller bench around the model
MODEL_PARAMETERS := tests/cases/model/typical.par
MODEL_SEED       := 11

logic-model:
	$(call need_tool,iverilog)
	$(call need_tool,vvp)
	@mkdir -p $(CTRL)
	$(call need_file,$(KIT_HD)/verilog/sky130_fd_sc_hd.v)
	@$(IVERILOG) -o $(CTRL)/model_tb.vvp $(KIT_MODELS) rtl/sar_ctrl.sv rtl/ricsar_model.sv tests/sar_ctrl_model_tb.sv
	@vvp -N $(CTRL)/model_tb.vvp +model_parameters=$(MODEL_PARAMETERS) +model_seed=$(MODEL_SEED)

# Synthesised netlist on the kit's functional cell models
logic-gates: $(CTRL)/sar_ctrl.spice
	$(call need_tool,iverilog)
	$(call need_tool,vvp)
	$(call need_file,$(KIT_HD)/verilog/primitives.v)
	$(call need_file,$(KIT_HD)/verilog/sky130_fd_sc_hd.v)
	@$(IVERILOG) -o $(CTRL)/gates_tb.vvp $(KIT_MODELS) $(CTRL)/sar_ctrl.v tests/sar_ctrl_conversion_tb.sv 2> $(CTRL)/gates_tb.log
	@vvp -N $(CTRL)/gates_tb.vvp

#------------------------------------------------------------------------------
# Stock OpenROAD flow of sar_ctrl
#------------------------------------------------------------------------------
# Needs FLOW_HOME; the run and its reports go to build/flow
flow:
	$(call need_tool,python3)
	python3 benches/flow.py

#------------------------------------------------------------------------------
# Drawn cells
#------------------------------------------------------------------------------
# Magic writes each drawn cell, its subcells and its GDS into a folder of its
# own in build/layout
DRAWN := comparator cdac top_switch

layout: $(foreach cell,$(DRAWN),$(LAYOUT)/$(cell)/$(cell).mag)

define draw
	$(call need_tool,magic)
	$(call need_file,$(MAGICRC))
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(dir $@)magic.log 2>&1 \
		|| { grep -i "error\|conflict" $(dir $@)magic.log >&2; exit 1; }
	@test -f $@ || { grep -i "error" $(dir $@)magic.log >&2; exit 1; }
endef

$(LAYOUT)/comparator/comparator.mag: layout/comparator.tcl layout/paint.tcl
	$(draw)

$(LAYOUT)/cdac/cdac.mag: layout/cdac.tcl layout/paint.tcl
	$(draw)

$(LAYOUT)/top_switch/top_switch.mag: layout/top_switch.tcl layout/paint.tcl
	$(draw)

layout-png: $(foreach cell,$(DRAWN),doc/$(cell)_layout.png)

doc/%_layout.png: layout/layout_png.py layout
	$(PYTHON_KLAYOUT) layout/layout_png.py $(LAYOUT)/$*/$*.gds $@

# signoff runs no antenna rules on a drawn block, so Magic's antennacheck stands
# in. It extracts copies in build/antenna to keep .ext files out of build/layout.
ANTENNA := $(BUILD)/antenna

antenna:
	$(call need_tool,magic)
	$(call need_file,$(MAGICRC))
	@rm -rf $(ANTENNA)
	@status=0; for cell in $(DRAWN); do \
	  test -f $(LAYOUT)/$$cell/$$cell.mag || { echo "$(LAYOUT)/$$cell/$$cell.mag does not exist (run make layout)" >&2; exit 1; }; \
	  mkdir -p $(ANTENNA)/$$cell && cp $(LAYOUT)/$$cell/*.mag $(ANTENNA)/$$cell/; \
	  log=$(ANTENNA)/$$cell/magic.log; \
	  ( cd $(ANTENNA)/$$cell && ANTENNA_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) \
	      $(CURDIR)/layout/antenna.tcl < /dev/null > magic.log 2>&1 ) \
	    || { tail -n 20 $$log >&2; echo "magic failed, see $$log" >&2; exit 1; }; \
	  count=$$(sed -n 's/^antenna violations = //p' $$log); \
	  if [[ ! $$count =~ ^[0-9]+$$ ]]; then \
	    tail -n 20 $$log >&2; echo "no antenna count in $$log" >&2; exit 1; \
	  fi; \
	  echo "$$cell: antenna violations = $$count"; \
	  if (( count > 0 )); then \
	    grep -B 1 -A 3 "^Antenna violation" $$log | head -n 40 >&2; status=1; \
	  fi; \
	done; exit $$status

#------------------------------------------------------------------------------
# Crossings outside CI
#------------------------------------------------------------------------------
# Slow devices hot and fast devices cold, each at its own corner's supply, and
# fast devices hot at the low supply. Results go to build/crossings/; the
# datasheet records them.
CROSSINGS     := ss_cold:temp=85 ff_hot:temp=-40 ff_hot:vdd=1.7
CROSS_BENCHES := trim top_switch sampling_switch_ron bp_driver_settling

crossings: deps netlist layout
	$(call need_tool,signoff)
	@mkdir -p $(BUILD)/crossings
	@for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; at=$${crossing#*:}; name=$$corner-$${at/=/}; \
	  { signoff sim signoff/ricsar.toml $(CROSS_BENCHES) --corner $$corner --at $$at -j 2 \
	      --out $(BUILD)/crossings/$$name && \
	    signoff sim signoff/comparator.toml decision --corner $$corner --at $$at \
	      --out $(BUILD)/crossings/$$name-decision; } > $(BUILD)/crossings/$$name.txt 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; at=$${crossing#*:}; name=$$corner-$${at/=/}; \
	  echo "crossings: $$corner with $$at"; grep -E '^row' $(BUILD)/crossings/$$name.txt; \
	done; \
	exit $$status
