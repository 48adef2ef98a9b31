BUILD := build
VVP := $(BUILD)/rtl/tapline_ctrl.vvp
CONFIG := signoff/tapline.toml
JOBS ?= $(shell nproc)
SIM := $(BUILD)/signoff

.PHONY: all rtl layout demo test unit signoff clean

all: rtl demo

rtl: $(VVP)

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

# Typical wake and pulses, the three widths and the wake plot
demo: rtl
	signoff sim $(CONFIG) wake --corner tt
	signoff sim $(CONFIG) pulses_typ --corner tt
	python3 -m pwm.plot $(SIM)/tapline.sim.wake/spec/wake/tt/wake.txt doc/wake_lock.png

unit:
	python3 -m pytest -q tests

signoff: rtl
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	signoff run -j $(JOBS) $(CONFIG)

test: rtl unit signoff

clean:
	rm -rf $(BUILD)
