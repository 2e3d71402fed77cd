# LEPOD build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
BUILD := build
LEAVES := vco vcobuf spdiv outbuf sampler gmcell pulser lpf vwin pfd cp cmldiv2 divmux tspc15 tspc8 bias
SCHEMATICS := $(addprefix xschem/,$(addsuffix .sch,$(LEAVES)))
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/%.spice,$(SCHEMATICS))
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

.PHONY: all netlists deps test loop logic logic-synth phase-noise vco-extra clean

all: netlists $(BUILD)/.spiceinit

# Install the Python packages that the benches and tests import
deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: | $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check \
	  numpy scipy matplotlib pytest cocotb
	touch $@

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit; an empty HOME needs ~/.xschem first.
$(BUILD)/%.spice: xschem/%.sch | $(BUILD)
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set netlist_dir $(abspath $(BUILD))' $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }

# Copy the kit's OSDI set-up for runs outside signoff.
$(BUILD)/.spiceinit: | $(BUILD)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $@

$(BUILD):
	mkdir -p $@

test: all deps
	$(PYTHON) -m pytest -q tests

# Run the whole transistor loop at each corner, about an hour each, and plot its lock transient
LOOP_CORNERS := tt ss_hot ff_cold

loop: $(addprefix loop-,$(LOOP_CORNERS))

loop-%: all deps
	$(PYTHON) -m lepod.loopbench --corner $* --full --folder $(BUILD)/loop/$* \
	  --plot doc/lock_transient_$*.png > $(BUILD)/loop-$*.log

RTL := rtl/lepod_cnt_sampler.sv rtl/lepod_window.sv rtl/lepod_lock_detect.sv rtl/lepod_logic.sv

# Check that Yosys reads and maps the RTL, then run the logic bench in both simulators
logic-synth:
	yosys -q -p 'read_slang $(RTL) --top lepod_logic; synth -top lepod_logic'

logic: deps logic-synth
	$(PYTHON) -m lepod.logicbench

# Run the model bench at tt and plot its phase noise by source
phase-noise: all deps
	$(PYTHON) -m lepod.modelbench --corner tt --plot doc/phase_noise.png

# Run the oscillator's trim search, settling, pull, held-filter and drift runs at three
# corners, two at a time, each logged under build/vco_extra
VCO_EXTRA_CORNERS := tt ss_hot ff_cold

vco-extra: all deps
	$(MAKE) -k -j2 $(addprefix vco-extra-,$(VCO_EXTRA_CORNERS))

vco-extra-%: SHELL := /bin/bash
vco-extra-%:
	@mkdir -p $(BUILD)/vco_extra
	@echo "vco extra at $*, logged in $(BUILD)/vco_extra/$*.log"
	set -o pipefail; $(PYTHON) -m lepod.vcobench --extra --corner $* 2>&1 \
	  | tee $(BUILD)/vco_extra/$*.log | sed -u 's/^/$*: /'

clean:
	rm -rf $(BUILD)
