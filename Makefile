PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
TCLSH ?= tclsh

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
SEQUENCER := build/rtl/sequencer.spice

.PHONY: all netlists run check test signoff crossings clean

all: netlists

netlists: $(CELL_NETLISTS) $(SEQUENCER) spice/capacitors.spice benches/dac_pattern.spice

# LEAF CELLS
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# SEQUENCER
$(SEQUENCER): rtl/sequencer.sv rtl/synth.tcl rtl/verilog2spice.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp STDCELL_LIB=$(STDCELL_LIB) yosys -q -c rtl/synth.tcl
	$(TCLSH) rtl/verilog2spice.tcl -netlist build/rtl/sequencer.v -cells $(STDCELL_SPICE) \
	  -ports "clk pd d ready bs analog_pd analog_pd_b clock_enable reset reset_b" > $@.tmp
	mv $@.tmp $@

# LOOP CAPACITORS
spice/capacitors.spice: spice/capacitors.tcl
	$(TCLSH) $< > $@.tmp
	mv $@.tmp $@

# SAMPLER TESTBENCH PATTERN
benches/dac_pattern.spice: benches/dac_pattern.tcl
	$(TCLSH) $< > $@.tmp
	mv $@.tmp $@

# MAIN JOB
# The whole macro at tt; the bitstream is left in the bench's run folder.
run: netlists spice/capacitors.spice
	signoff sim signoff/tisma.toml modulator --corner tt --samples 0
	@echo "bitstream: build/signoff/tisma.sim.modulator/spec/modulator/tt/bitstream.txt"

# CHECKS
test:
	$(TCLSH) tests/all.tcl

signoff: netlists
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

check: netlists test signoff

# CROSSINGS OF THE RANGES
# Each block's short benches at the corners of benches/crossings.toml, outside CI.
CROSSING_BENCHES := ota1_loop ota2_loop ota1_step dac comparator
CROSSING_CORNERS := ss_hot_low,ss_cold_high,ff_hot_low,ff_cold_high,ss_cold_passives_bcs,ff_hot_passives_wcs

crossings: netlists
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2

clean:
	rm -rf build
