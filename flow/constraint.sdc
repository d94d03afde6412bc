current_design brusk_ctrl

# clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# div_out is 100 MHz when locked, but the search visits bands up to 2.92 GHz (121 MHz after the
# divide by 24), so the edge counter is timed at 125 MHz.
create_clock -name div_out -period 8.0 [get_ports div_out]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set analog_outputs [get_ports {en_bias en_vco kick hold cp_en band[*] locked}]
set monitors [get_ports {up_mon dn_mon}]

# The APB master runs on ref_clk and is given 3 ns of the period on each side, which leaves 4 ns
# for pslverr, the only path from inputs to outputs.
set_input_delay -clock ref_clk -max 3.0 $apb_inputs
set_input_delay -clock ref_clk -min 0.5 $apb_inputs
set_output_delay -clock ref_clk -max 3.0 $apb_outputs
set_output_delay -clock ref_clk -min 0.0 $apb_outputs

# rst_n comes from a reset synchroniser on ref_clk outside the block
set_input_delay -clock ref_clk -max 3.0 [get_ports rst_n]
set_input_delay -clock ref_clk -min 0.5 [get_ports rst_n]

# The analog controls are levels that the analog blocks do not clock. The 2 ns covers the route
# across the macro, so that every bit of band changes together within a fifth of the period.
set_output_delay -clock ref_clk -max 2.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# up_mon and dn_mon are phase detector pulses that start near the rising edge of ref_clk and can
# end at any time. A falling-edge flop samples them ahead of a two-flop synchroniser, so their paths
# keep a 2 ns bound and no hold check.
set_input_delay -clock ref_clk 0.0 $monitors
set_max_delay 2.0 -ignore_clock_latency -from $monitors
set_false_path -hold -from $monitors

# div_out comes from the oscillator, with no fixed phase to ref_clk, so the two are asynchronous.
# Only the Gray count crosses, one bit an edge, into a two-flop synchroniser. Its bits keep a bound
# under one div_out period, so that they cannot skew into two counts.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks div_out] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div_out] -to [get_clocks ref_clk]

# only rst_n crosses into div_out, and its release there is unsynchronised on purpose, because the
# first increment changes bit 0 alone
set_false_path -from [get_clocks ref_clk] -to [get_clocks div_out]
