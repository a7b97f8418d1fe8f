current_design bedro_ready

set clk_period 30517

# latch output q, 32.768 kHz
create_clock -name q -period $clk_period [get_ports q]
set_clock_uncertainty -setup 0.2 [get_clocks q]
set_clock_uncertainty -hold 0.05 [get_clocks q]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks q]
}

# gated clock out, a forwarded copy of q
create_generated_clock -name clk -source [get_ports q] -combinational [get_ports clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_output_delay [expr {0.2 * $clk_period}] -clock q [get_ports ready]

# rst_n is released by the two-stage synchroniser on q. Until its second stage
# rises, count, ready and the gate latch hold their reset value, so the
# release of rst_n needs no recovery or removal check. The en synchroniser leaves
# its reset while q is held low, half a period before the first edge of q.
set_false_path -from [get_ports rst_n]

# en is asynchronous to q and only the first stage of its synchroniser samples it, so it has no input
# delay. The second stage and the gate latch behind it are timed on q. The synchronised en reaches the
# latch just after the falling edge of q opens it, so that path is reported as time borrowed with a
# slack of zero, and the latch closes on the next rising edge, half a period later.
# run meets the analog enable of the reference and the latch, which has no clock.
set_false_path -to [get_ports run]
