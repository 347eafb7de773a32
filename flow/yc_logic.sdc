# yc_logic constraints

# Reference and feedback at the top of the reference range (121.9 to 128.1 MHz)
set ref_period [expr {1000.0 / 128.1}]
set half_period [expr {2.0 * $ref_period}]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $ref_period [get_ports fb_clk]

# Divided clocks
# Each divider register drives a buffer that flow/clock_buffers.tcl inserts after synthesis.
# The generated clock sits on that buffer, because clock tree synthesis crashes on a
# generated clock at a divider's own output. The register's output serves until then.
proc divider_output {buffer register} {
  set pin [get_pins -quiet $buffer/X]
  if {[llength $pin] == 0} {
    set pin [get_pins $register/Q]
  }
  return $pin
}
create_generated_clock -name ref_half -source [get_ports ref_clk] -divide_by 2 \
  [divider_output ref_half_buffer {clk$_DFF_PN0_}]
create_generated_clock -name fb_half -source [get_ports fb_clk] -divide_by 2 \
  [divider_output fb_half_buffer {band_counter.fb_half$_DFF_PN0_}]

# ref/2 at the ref_clk pin, for the ports
create_clock -name host -period $half_period

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {ref_clk fb_clk ref_half fb_half}]
}

set_clock_uncertainty 0.1 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Feedback count into ref/2
# In lock, fb_clk and ref_clk run at one frequency and rise together, so the falling-edge
# count is timed against the ref/2 sampling edge as a synchronous path, with both trees
# propagated. The count then changes half a period (3.9 ns) before and after that edge.
# The 0.6 ns is the 0.1 ns of every clock plus 0.5 ns for the skew between the two clocks at
# these pins: the detector's phase error, the jitter and the difference of the two paths
# from the detector.
set_clock_uncertainty -from fb_clk -to ref_half -setup 0.6
set_clock_uncertainty -from fb_clk -to ref_half -hold 0.6

# Band-search count into ref/2
# fb_half and ref_half are unrelated while the band is searched. The count is Gray-coded and
# sampled by a two-flop synchroniser, so bound the skew between its bits well below one
# fb_half period (15 ns) and drop the hold check.
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks fb_half] -to [get_clocks ref_half]
set_false_path -hold -from [get_clocks fb_half] -to [get_clocks ref_half]

# Asynchronous inputs
# The comparators and rst_n change at any time and each enters through its own two-flop
# synchroniser, so bound only the wire into the first stage and drop the hold check.
set async_inputs [get_ports {cmp_hi cmp_lo cmp_gain[*] rst_n}]
set_input_delay 0 -clock host $async_inputs
set_max_delay -ignore_clock_latency 3.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# Register port and outputs
# A host is assumed to run on ref/2 as it would be seen at the ref_clk pin (the virtual clock
# host), to drive reg_* within 30% of the ref/2 period after its edge, and to sample
# reg_rdata, lock and drift_alarm with 30% of the period left. band, icp_trim, preset and
# pump_en drive static switches and get the same budget. Hold at both ends is 0 ns.
set port_budget [expr {0.3 * $half_period}]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -max $port_budget -clock host $register_inputs
set_input_delay -min 0 -clock host $register_inputs
set_output_delay -max $port_budget -clock host [all_outputs]
set_output_delay -min 0 -clock host [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
