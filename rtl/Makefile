IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
BUILD    ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/rtl_build,/tmp/clodra_rtl_$(shell id -u))
HD_LIB   ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

export TMPDIR := /tmp

MASH_RTL = clodra_mash.sv
MASH_TB  = tb/tb_clodra_mash.sv

.PHONY: sim figures lint synth clean

# MODULATOR BENCH
# The bench always finishes with its summary; a failed check or an unknown output fails sim.
sim: figures
	grep -q '^failures = 0$$' $(BUILD)/mash.log
	grep -q '^reset_unknowns = 0$$' $(BUILD)/mash.log

# signoff's bench: a failed check is a figure, so only a run that ends without its summary fails here
figures: $(BUILD)/tb_clodra_mash.vvp
	$(VVP) -n $< > $(BUILD)/mash.log 2>&1
	cat $(BUILD)/mash.log
	grep -q '^mash: [0-9]* passed, [0-9]* failed$$' $(BUILD)/mash.log

$(BUILD)/tb_clodra_mash.vvp: $(MASH_RTL) $(MASH_TB)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

lint:
	verilator --lint-only -Wall $(MASH_RTL)

# SYNTHESIS
# Generic cells first, then the HD cells without the power-gating ones that the
# flow never places.
synth:
	mkdir -p $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth_generic.log \
	  -p "read_verilog -sv $(MASH_RTL); synth -top clodra_mash; check -assert; tee -o $(BUILD)/stat_generic.txt stat"
	$(YOSYS) -q -l $(BUILD)/synth_hd.log \
	  -p "read_liberty -lib $(HD_LIB); read_verilog -sv $(MASH_RTL); synth -top clodra_mash; \
	      dfflibmap -liberty $(HD_LIB); abc -liberty $(HD_LIB) -dont_use *lpflow*; opt_clean; \
	      check -assert; tee -o $(BUILD)/stat_hd.txt stat -liberty $(HD_LIB)"
	cat $(BUILD)/stat_generic.txt $(BUILD)/stat_hd.txt

clean:
	rm -rf $(BUILD)
