BUILD := build
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
VVP := $(BUILD)/rtl/tapline_ctrl.vvp
MODEL := $(BUILD)/rtl/tapline_model.vvp
NETLIST := $(BUILD)/synth/tapline_ctrl.v
ROUTED := $(BUILD)/routed/tapline_ctrl.v
ROUTED_SPEF := $(BUILD)/routed/tapline_ctrl.spef
CONFIG := signoff/tapline.toml
JOBS ?= $(shell nproc)
SIM := $(BUILD)/signoff

.PHONY: all rtl layout demo typical test unit signoff convergence crossings jitter datasheet-plots clean

all: rtl layout demo

rtl: $(VVP) $(MODEL) $(NETLIST) $(ROUTED) $(ROUTED_SPEF) $(BUILD)/synth/tapline_ctrl.spice

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(BUILD)/layout/delay_line.gds $(BUILD)/layout/replica_bias.gds

layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	test -s $@

$(VVP): rtl/tapline_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(MODEL): rtl/tapline_model_frames.sv rtl/tapline_model.sv rtl/tapline_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s tapline_model_frames -o $@ $^

# The stock flow on sky130_fd_sc_hd, run once through routing and its final reports. Its
# synthesised netlist goes to the sleep testbench and its routed netlist and parasitics to the
# logic's power estimate. The flow runs on one core, and the job server of this make must not
# reach it.
FLOW_WORK := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/tapline_ctrl/base
$(NETLIST) $(ROUTED) $(ROUTED_SPEF) &: rtl/tapline_ctrl.sv flow/config.mk flow/constraint.sdc
	rm -rf $(FLOW_WORK)
	rm -f $(NETLIST) $(ROUTED) $(ROUTED_SPEF)
	mkdir -p $(FLOW_WORK) $(dir $(NETLIST)) $(dir $(ROUTED))
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp NUM_CORES=1 \
	  make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=1 finish > $(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -n 30 $(FLOW_WORK)/flow.log; echo "the stock flow failed, see $(FLOW_WORK)/flow.log"; exit 1; }
	for file in 1_2_yosys.v 6_final.v 6_final.spef; do \
	  test -s $(FLOW_RESULTS)/$$file || { echo "the stock flow left no $(FLOW_RESULTS)/$$file"; exit 1; }; \
	done
	cp $(FLOW_RESULTS)/1_2_yosys.v $(NETLIST)
	cp $(FLOW_RESULTS)/6_final.v $(ROUTED)
	cp $(FLOW_RESULTS)/6_final.spef $(ROUTED_SPEF)

# The synthesised logic on transistors, for the sleep testbench
$(BUILD)/synth/tapline_ctrl.spice: $(NETLIST) pwm/netlist.py
	python3 -m pwm.netlist $< $@

# Tap DNL and the model's SNDR of the 1 kHz sine at tt, and the spectrum plot
DEMO_SPECTRUM := $(SIM)/tapline.sim.taps/spec/taps/tt/spectrum.txt
demo: rtl layout
	signoff sim $(CONFIG) taps --corner tt --samples 0
	python3 -m pwm.plot spectrum $(DEMO_SPECTRUM) $(BUILD)/spectrum.png

# Wake, lock and the three frames on the whole circuit at tt, with the wake plot
typical: rtl layout
	signoff sim $(CONFIG) wake --corner tt
	python3 -m pwm.plot $(SIM)/tapline.sim.wake/spec/wake/tt/wake.txt $(BUILD)/wake_lock.png

# The datasheet's curves in doc/, from a finished `make test` (or SIGNOFF_RUN=another run
# folder) and the demo's spectrum
SIGNOFF_RUN ?= $(SIM)/tapline
datasheet-plots: demo
	python3 -m pwm.plot datasheet $(SIGNOFF_RUN) doc
	python3 -m pwm.plot $(SIGNOFF_RUN)/spec/wake/tt/wake.txt doc/wake_lock.png
	python3 -m pwm.plot spectrum $(DEMO_SPECTRUM) doc/spectrum.png

unit:
	python3 -m pytest -q tests

signoff: rtl layout
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	signoff run -j $(JOBS) signoff/delay_line.toml
	signoff run -j $(JOBS) signoff/replica_bias.toml
	signoff run -j $(JOBS) $(CONFIG)

test: rtl unit signoff

# Transient settings of the loop against a 25 ps, trtol 1 reference, at tt and ss_hot (outside CI).
# loop holds the sign-off settings.
CONVERGENCE := $(BUILD)/convergence
CANDIDATES := loop loop_step200_nobypass loop_nobypass loop_step200 loop_reltol2_step100 \
  loop_step200_nobypass_reltol2 loop_free loop_free_nobypass loop_reltol2 loop_reltol2_nobypass \
  loop_trtol1 loop_step50 loop_step25_bypass
convergence: rtl
	signoff sim benches/convergence/convergence.toml $(CANDIDATES) loop_reference --corner tt,ss_hot -j $(JOBS) --out $(CONVERGENCE)
	for corner in tt:1.8 ss_hot:1.62; do \
	  name=$${corner%:*}; vdd=$${corner#*:}; \
	  for candidate in $(CANDIDATES); do \
	    echo "$$name $$candidate against loop_reference"; \
	    python3 -m pwm.convergence $$vdd $(CONVERGENCE)/spec/loop_reference/$$name/loop.txt $(CONVERGENCE)/spec/$$candidate/$$name/loop.txt || exit 1; \
	  done; \
	done

# Block testbenches at the crossed corners (outside CI)
crossings: rtl layout
	signoff run benches/crossings/crossings.toml -j $(JOBS) --out $(BUILD)/crossings

# Edge jitter of the locked line at tt, estimated from the starving devices' noise (outside CI)
jitter: layout
	signoff sim $(CONFIG) jitter --corner tt --out $(BUILD)/jitter

clean:
	rm -rf $(BUILD)
