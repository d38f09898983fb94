# Sequencer RTL: cosim library, Icarus benches, synthesis

.PHONY: cosim rtl-test rtl-synth rtl-spice

RTL_SOURCES := rtl/zapthermo_sequencer.sv rtl/zapthermo_clock_gate.sv
COSIM_SOURCES := $(RTL_SOURCES) rtl/zapthermo_sequencer_cosim.sv
COSIM_LIB := $(BUILD)/cosim/zapthermo_sequencer_cosim.so
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Cosim library
cosim: $(COSIM_LIB)

# vlnggen names the library after the first argument ending in .v and stops
# with a zero exit status on errors, so the wrapper is linked in under a .v
# name and the recipe checks for the library itself. The work folder is made
# fresh because vlnggen refuses to run next to an old inputs.h.
#
# The stock shim tests output bits with (1 << i), an int shift that returns
# wrong values for bits 31 and up of the 64-bit output (dn[3:0] and up,
# power_down in bit 63).
# vlnggen looks for its shim in ./src first, so we place a copy there with
# the shifts widened to 64 bits. The compiler's dependency file names the shim
# source that was really built; we check that rather than the compile lines,
# which make -s hides from vlnggen's inner make.
#
# The library is renamed into place, never copied over, so a channel bench
# that has it loaded keeps its old file through a rebuild.
$(COSIM_LIB): $(COSIM_SOURCES) rtl/rtl.mk $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp
	rm -rf $(BUILD)/cosim/work
	mkdir -p $(BUILD)/cosim/work
	cp -r $(NGSPICE_SCRIPTS)/src $(BUILD)/cosim/work/src
	sed -i 's/(1 << /(1ULL << /g' $(BUILD)/cosim/work/src/verilator_shim.cpp
	grep -q 'topp->name & (1ULL << i)' $(BUILD)/cosim/work/src/verilator_shim.cpp
	printf 'set num_threads=1\n' > $(BUILD)/cosim/work/.spiceinit
	ln -s $(abspath rtl/zapthermo_sequencer_cosim.sv) $(BUILD)/cosim/work/zapthermo_sequencer_cosim.v
	cd $(BUILD)/cosim/work && SPICE_USERINIT_DIR=$$PWD ngspice -- vlnggen -Wall \
	  --top-module zapthermo_sequencer_cosim \
	  zapthermo_sequencer_cosim.v $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	grep -qE '^verilator_shim\.o: \.\./src/verilator_shim\.cpp( |$$)' \
	  $(BUILD)/cosim/work/zapthermo_sequencer_cosim_obj_dir/verilator_shim.d \
	  || { cat $(BUILD)/cosim/work/vlnggen.log; echo "vlnggen did not take the shim in src"; exit 1; }
	test -f $(BUILD)/cosim/work/zapthermo_sequencer_cosim.so \
	  || { cat $(BUILD)/cosim/work/vlnggen.log; exit 1; }
	cp $(BUILD)/cosim/work/zapthermo_sequencer_cosim.so $@.tmp
	mv $@.tmp $@

# Icarus benches
rtl-test:
	mkdir -p $(BUILD)/rtl
	scripts/sequencer_bench.sh > $(BUILD)/rtl/bench.txt
	cat $(BUILD)/rtl/bench.txt
	grep -qx 'failures = 0' $(BUILD)/rtl/bench.txt
	grep -qx 'unknown_outputs = 0' $(BUILD)/rtl/bench.txt

# Synthesis
rtl-synth: $(BUILD)/rtl/zapthermo_sequencer.synth.v
	grep -E '^ +[0-9]+ +cells$$' $(BUILD)/rtl/synth.log

# The lpflow isolation cells are kept out because they belong to power-gated
# domains, which this block does not have. SYNTHESIS selects the kit's clock
# gate cell, which the Liberty read as a black box keeps through synthesis.
SYNTH_SCRIPT := read_liberty -lib $(SKY130_HD_LIB); \
  read_slang -D SYNTHESIS $(RTL_SOURCES); \
  synth -top zapthermo_sequencer; \
  dfflibmap -liberty $(SKY130_HD_LIB); \
  abc -liberty $(SKY130_HD_LIB) -dont_use sky130_fd_sc_hd__lpflow_*; \
  opt_clean; \
  stat -liberty $(SKY130_HD_LIB); \
  write_verilog -noattr $(BUILD)/rtl/zapthermo_sequencer.synth.v.tmp

$(BUILD)/rtl/zapthermo_sequencer.synth.v: $(RTL_SOURCES) rtl/rtl.mk
	mkdir -p $(BUILD)/rtl
	test -f $(SKY130_HD_LIB)
	yosys -q -l $(BUILD)/rtl/synth.log -p '$(SYNTH_SCRIPT)'
	grep -q 'Executing FSM_DETECT' $(BUILD)/rtl/synth.log
	! grep -q 'Found FSM state register' $(BUILD)/rtl/synth.log \
	  || { echo "synthesis recoded a state register; the RTL keeps binary codes"; exit 1; }
	grep -q 'sky130_fd_sc_hd__dlclkp_' $@.tmp \
	  || { echo "synthesis left no clock gate cell"; exit 1; }
	mv $@.tmp $@

# Gate-level netlist for the channel benches
# The synthesised netlist is flattened to one bit per net with no assigns, so
# the converter only maps named pins onto the kit's subcircuit port order.
rtl-spice: $(BUILD)/rtl/zapthermo_sequencer.spice $(BUILD)/rtl/zapthermo_sequencer_idle.ic

FLAT_SCRIPT := read_liberty -lib $(SKY130_HD_LIB); \
  read_verilog $(BUILD)/rtl/zapthermo_sequencer.synth.v; \
  hierarchy -top zapthermo_sequencer; \
  splitnets -ports -format _; \
  opt_clean -purge; \
  write_verilog -noattr -noexpr $(BUILD)/rtl/zapthermo_sequencer.flat.v

$(BUILD)/rtl/zapthermo_sequencer.spice: $(BUILD)/rtl/zapthermo_sequencer.synth.v python/zapthermo/gate_netlist.py | $(STAMP)
	yosys -q -p '$(FLAT_SCRIPT)'
	$(PY) -m zapthermo.gate_netlist $(BUILD)/rtl/zapthermo_sequencer.flat.v $@.tmp
	test "$$(grep -c ' sky130_fd_sc_hd__dlclkp_[0-9]*$$' $@.tmp)" -gt 0 \
	  || { echo "the gate-level netlist has no clock gate cell"; exit 1; }
	mv $@.tmp $@

# Initial conditions that start the gate-level sequencer idle after its wake
# count, for the fine-mode current bench
$(BUILD)/rtl/zapthermo_sequencer_idle.ic: $(BUILD)/rtl/zapthermo_sequencer.spice rtl/zapthermo_sequencer.sv python/zapthermo/initial_state.py | $(STAMP)
	$(PY) -m zapthermo.initial_state $(BUILD)/rtl/zapthermo_sequencer.spice rtl/zapthermo_sequencer.sv $@.tmp
	mv $@.tmp $@
