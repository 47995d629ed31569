PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_VERILOG := $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
TCLSH ?= tclsh

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
SEQUENCER := build/rtl/sequencer.spice
COSIM := build/rtl/sequencer.vvp

.PHONY: all netlists run check test signoff crossings clean

all: netlists

netlists: $(CELL_NETLISTS) $(SEQUENCER) $(COSIM) spice/capacitors.spice benches/dac_pattern.spice \
  build/benches/clockgen_phases.spice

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

# The modulator bench runs the same netlist in Icarus; the kit's cell models
# draw warnings for their specify blocks, which Icarus does not use.
$(COSIM): $(SEQUENCER) rtl/cosim_wrapper.tcl
	$(TCLSH) rtl/cosim_wrapper.tcl build/rtl/sequencer.v > build/rtl/sequencer_cosim.v.tmp
	mv build/rtl/sequencer_cosim.v.tmp build/rtl/sequencer_cosim.v
	iverilog -g2012 -s sequencer_cosim -o $@ build/rtl/sequencer_cosim.v build/rtl/sequencer.v \
	  $(STDCELL_VERILOG) 2> build/rtl/iverilog.log || { cat build/rtl/iverilog.log; exit 1; }

# LOOP CAPACITORS
spice/capacitors.spice: spice/capacitors.tcl
	$(TCLSH) $< > $@.tmp
	mv $@.tmp $@

# SAMPLER TESTBENCH PATTERN
benches/dac_pattern.spice: benches/dac_pattern.tcl
	$(TCLSH) $< > $@.tmp
	mv $@.tmp $@

# CLOCK GENERATOR PHASE STAGES
# The sampler testbenches drive the generator's logic nodes and keep its own
# output stages, taken from the schematic's netlist at every build.
build/benches/clockgen_phases.spice: benches/clockgen_phases.tcl build/cells/clockgen.spice
	@mkdir -p build/benches
	$(TCLSH) $< build/cells/clockgen.spice > $@.tmp
	mv $@.tmp $@

# MAIN JOB
# The whole macro at tt; the bitstream is left in the bench's run folder.
run: netlists spice/capacitors.spice
	signoff sim signoff/tisma.toml modulator --corner tt --samples 0
	@echo "bitstream: build/signoff/tisma.sim.modulator/spec/modulator/tt/bitstream.txt"

# CHECKS
test:
	$(TCLSH) tests/all.tcl

# Every configuration starts at once, so that the whole-macro runs of each
# begin together; each one's log and verdict are printed when all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Every run starts at once. The sampler and power-down runs take the lowest
# priority (their commands in signoff/tisma.toml), so the three modulator
# runs, the longest, keep their cores and the others fill the rest.
SIGNOFF_JOBS ?= 48

signoff: netlists
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j $(SIGNOFF_JOBS) $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; name=$${entry#*:}; \
	  if wait $$pid; then result=0; else result=$$?; status=1; fi; \
	  cat build/logs/$$name.log; \
	  echo "$$name: $$(tail -n 1 build/logs/$$name.log) (exit $$result)"; \
	done; \
	test -n "$$pids" || { echo "no configuration in signoff/"; exit 1; }; \
	exit $$status

check: netlists test signoff

# CROSSINGS
# Each block's shortest bench at the crossings of the ranges, outside CI; make -j6 crossings.
CROSSING_CORNERS := ss_hot_low ss_cold_high ff_hot_low ff_cold_high ss_cold_passives_bcs ff_hot_passives_wcs
CROSSING_BENCHES := clockgen comparator dac ota1_loop ota2_loop ota1_step powerdown sampler

build/crossings/%.log: netlists benches/crossings.toml
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 --out build/crossings/$* > $@.tmp 2>&1
	mv $@.tmp $@

crossings: $(CROSSING_CORNERS:%=build/crossings/%.log)
	@grep -h '^row ' $^

clean:
	rm -rf build
