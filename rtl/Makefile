IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
BUILD    ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/rtl_build,$(abspath $(CURDIR)/../build/rtl))
HD_LIB   ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

export TMPDIR := /tmp

MASH_RTL = clodra_mash.sv
MASH_TB  = tb/tb_clodra_mash.sv

LOGIC_RTL = clodra_logic.sv clodra_regs.sv clodra_sequencer.sv clodra_search.sv \
            clodra_tap_counter.sv clodra_lock_detect.sv clodra_ramp.sv clodra_trim.sv $(MASH_RTL)
RESET_TB  = tb/tb_clodra_reset.sv
SMOKE_TB  = tb/tb_clodra_logic.sv

.PHONY: sim figures reset smoke lint synth clean

# MODULATOR BENCH AND RESET TEST
# The bench always finishes with its summary; a failed check or an unknown output fails sim.
sim: figures reset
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

# LOGIC
# The reset test stops with a fatal error on any unknown output, so vvp exits non-zero. Its summary
# is printed first either way, because the logic bench reads the count as a figure.
reset: $(BUILD)/tb_clodra_reset.vvp
	@status=0; $(VVP) -n $< > $(BUILD)/reset.log 2>&1 || status=$$?; \
	grep '^reset_\|^unknown\|FATAL' $(BUILD)/reset.log; \
	grep -q '^reset_unknowns = [0-9]*$$' $(BUILD)/reset.log || exit 1; \
	exit $$status

$(BUILD)/tb_clodra_reset.vvp: $(LOGIC_RTL) $(RESET_TB)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $(RESET_TB) $(LOGIC_RTL)

# Coarse behavioural loop, for development only; the logic's bench is the cocotb one.
smoke: $(BUILD)/tb_clodra_logic.vvp
	$(VVP) -n $< > $(BUILD)/smoke.log 2>&1
	cat $(BUILD)/smoke.log
	grep -q '^failures = 0$$' $(BUILD)/smoke.log

$(BUILD)/tb_clodra_logic.vvp: $(LOGIC_RTL) $(SMOKE_TB)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $(SMOKE_TB) $(LOGIC_RTL)

lint:
	verilator --lint-only -Wall $(MASH_RTL)
	verilator --lint-only -Wall --top-module clodra_logic $(LOGIC_RTL)

# SYNTHESIS
# Generic cells first, then the HD cells without the power-gating ones that the
# flow never places. The modulator alone, then the whole logic.
synth:
	mkdir -p $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth_generic.log \
	  -p "read_verilog -sv $(MASH_RTL); synth -top clodra_mash; check -assert; tee -o $(BUILD)/stat_generic.txt stat"
	$(YOSYS) -q -l $(BUILD)/synth_hd.log \
	  -p "read_liberty -lib $(HD_LIB); read_verilog -sv $(MASH_RTL); synth -top clodra_mash; \
	      dfflibmap -liberty $(HD_LIB); abc -liberty $(HD_LIB) -dont_use *lpflow*; opt_clean; \
	      check -assert; tee -o $(BUILD)/stat_hd.txt stat -liberty $(HD_LIB)"
	cat $(BUILD)/stat_generic.txt $(BUILD)/stat_hd.txt
	$(YOSYS) -q -l $(BUILD)/synth_logic_hd.log \
	  -p "read_liberty -lib $(HD_LIB); read_verilog -sv $(LOGIC_RTL); synth -flatten -top clodra_logic; \
	      dfflibmap -liberty $(HD_LIB); abc -liberty $(HD_LIB) -dont_use *lpflow*; opt_clean; \
	      check -assert; tee -o $(BUILD)/stat_logic_hd.txt stat -liberty $(HD_LIB)"
	cat $(BUILD)/stat_logic_hd.txt

clean:
	rm -rf $(BUILD)
