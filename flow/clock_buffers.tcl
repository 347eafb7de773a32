# Clock buffers after the dividers

# Move every clock pin of the divided net behind a buffer, and leave the divider's own
# feedback on the register output. The buffer is a plain one because clock tree synthesis
# skips a net that a clock buffer already drives (CTS-0105).
proc buffer_divider {register buffer} {
  set net [get_nets -of_objects [get_pins $register/Q]]
  set clock_pins {}
  foreach pin [get_pins -of_objects $net -filter "direction == input"] {
    if {[get_property $pin name] in {CLK CLK_N}} {
      lappend clock_pins $pin
    }
  }
  set inserted [insert_buffer -net $net -load_pins $clock_pins \
    -buffer_cell sky130_fd_sc_hd__buf_4 -buffer_name $buffer]

  # insert_buffer appends a number to the name, and the SDC looks for the plain one
  [[ord::get_db_block] findInst [get_full_name $inserted]] rename $buffer
}

buffer_divider {clk$_DFF_PN0_} ref_half_buffer
buffer_divider {band_counter.fb_half$_DFF_PN0_} fb_half_buffer

# Define the generated clocks again on the buffers
delete_generated_clock [get_clocks {ref_half fb_half}]
source $::env(YC_SDC_FILE)
