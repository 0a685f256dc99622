# SEQUENCER VIEWS
SEQ_BUILD := build/seq
SEQ_RTL := rtl/citra_seq.sv
SEQ_COSIM_RTL := rtl/citra_seq_cosim.v
SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: seq seq-cosim seq-cells seq-lint seq-sim seq-flow seq-clean

seq: seq-cosim seq-cells

seq-cosim: $(SEQ_BUILD)/citra_seq_cosim.so

seq-cells: $(SEQ_BUILD)/citra_seq_cells.spice

# Verilator shared library for d_cosim
# vlnggen works in the current folder and returns 0 even when Verilator fails, so the rule checks for the library.
$(SEQ_BUILD)/citra_seq_cosim.so: $(SEQ_RTL) $(SEQ_COSIM_RTL)
	mkdir -p $(SEQ_BUILD)
	rm -rf $@ $(SEQ_BUILD)/citra_seq_cosim_obj_dir
	cd $(SEQ_BUILD) && ngspice vlnggen -- --top-module citra_seq_cosim ../../$(SEQ_COSIM_RTL) ../../$(SEQ_RTL) > vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(SEQ_BUILD)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# Kit-cell netlist for transistor-level benches
$(SEQ_BUILD)/citra_seq_synth.json: $(SEQ_RTL) syn/citra_seq.tcl $(SEQ_LIBERTY)
	mkdir -p $(SEQ_BUILD)
	yosys -q -l $(SEQ_BUILD)/yosys.log -c syn/citra_seq.tcl -- $(SEQ_RTL) $(SEQ_BUILD)/citra_seq_synth

$(SEQ_BUILD)/citra_seq_cells.spice: $(SEQ_BUILD)/citra_seq_synth.json syn/spice_netlist.tcl $(SEQ_KIT_SPICE)
	tclsh syn/spice_netlist.tcl $< $(SEQ_KIT_SPICE) $@

# Both simulators must accept the RTL
seq-lint:
	mkdir -p $(SEQ_BUILD)
	verilator --lint-only -Wall --top-module citra_seq_cosim $(SEQ_COSIM_RTL) $(SEQ_RTL)
	iverilog -g2012 -o $(SEQ_BUILD)/citra_seq_lint.vvp -s citra_seq_cosim $(SEQ_COSIM_RTL) $(SEQ_RTL)

# Self-checking bench and reset test in Icarus, as the seqsim bench runs them
seq-sim:
	mkdir -p $(SEQ_BUILD)/sim
	SIGNOFF_DIR=$(SEQ_BUILD)/sim $(PYTHON) -m measure.seqsim

# Stock OpenROAD flow to detailed route, timed at the slow and fast Liberty corners
seq-flow:
	flow/seqflow.sh

seq-clean:
	rm -rf $(SEQ_BUILD)
