current_design clodra_logic

# CLOCKS
create_clock -name clk -period 20.0 [get_ports clk]

# The tap is the ring at f/4, counted on both edges. Its period is the top of the highest band with
# the divider's 20% margin, 1230 MHz at ss and 1846 MHz at ff (oscillator bench). The ring shares the
# logic's die and process, so each corner is timed against its own ring. The flow, which loads both
# corners at once, repairs against the slow corner's tap.
set tap_period 3.25
if {[info exists ::env(FLOW_CORNER)] && $::env(FLOW_CORNER) eq "fast"} {
  set tap_period 2.15
}
create_clock -name tap -period $tap_period [get_ports tap]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# REGISTER BUS
# The host's flops sit on the same reference and take up to 8 ns of the cycle with their wires,
# both ways, which leaves the decode and the read mux the middle 4 ns.
set bus_inputs [get_ports {addr[*] wdata[*] we re}]
set_input_delay -clock clk -max 8.0 $bus_inputs
set_input_delay -clock clk -min 0.5 $bus_inputs
set_output_delay -clock clk -max 8.0 [get_ports {rdata[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {rdata[*]}]

# The host releases the reset on its own reference flop, so recovery and removal are timed.
set_input_delay -clock clk -max 8.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# FROM THE PFD
# pol is taken at up's rising edge, so it settles within 2 ns of the reference edge.
set_input_delay -clock clk -max 2.0 [get_ports pol]
set_input_delay -clock clk -min 0.2 [get_ports pol]

# lwin is taken by a copy of the reference delayed by the 4 to 6 ns lock window.
set_input_delay -clock clk -max 7.0 [get_ports lwin]
set_input_delay -clock clk -min 3.0 [get_ports lwin]

# TO THE ANALOG BLOCKS
# The modulator changes n at the falling edge, and the divider takes it at the feedback edge, which
# may lead the next reference edge by up to the 6 ns lock window.
set_output_delay -clock clk -max 6.0 [get_ports {n[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {n[*]}]

# The ramp pump's pulse must switch within 4 ns of the reference edge, close to the PFD's pulses.
set ramp_outputs [get_ports {rup rdn code[*]}]
set_output_delay -clock clk -max 16.0 $ramp_outputs
set_output_delay -clock clk -min 0.0 $ramp_outputs

# Enables, presets, band and lock are static for many cycles. They must settle within half a cycle.
set static_outputs [get_ports {bias_en ring_en pfd_en bw_lo pre_lo pre_mid pre_hi out_en band[*] lock}]
set_output_delay -clock clk -max 10.0 $static_outputs
set_output_delay -clock clk -min 0.0 $static_outputs

# TAP COUNTER CROSSINGS
# count_en enters the tap domain through two flops on each edge, and counter_clear is released
# while count_en is low, so neither needs the tap's phase. Both keep a bound of one tap period.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks tap] $tap_period
set_false_path -hold -from [get_clocks clk] -to [get_clocks tap]

# The reference reads the counts two or more cycles after the counters have stopped, so they
# are bounded by one reference period and have no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks tap] -to [get_clocks clk] 20.0
set_false_path -hold -from [get_clocks tap] -to [get_clocks clk]
